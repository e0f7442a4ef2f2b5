# Fanout margin in global placement

# Keep one load of the SDC's fanout limit spare on the nets that global placement buffers, so that
# an antenna diode added after routing leaves them within the limit. The diode counts as a load, and
# most nets of a buffer tree are long enough to need one. The later steps read the SDC as the
# floorplan wrote it, with the limit of 10.
set_max_fanout 9 [current_design]
