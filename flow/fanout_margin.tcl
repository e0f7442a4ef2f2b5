# Fanout margin in global placement

# Keep two loads of the SDC's fanout limit spare on the nets that global placement buffers, so that
# antenna diodes added after routing leave them within the limit. With one load spare, one net of
# the controller still reached 11. The diode counts as a load, and
# most nets of a buffer tree are long enough to need one. The later steps read the SDC as the
# floorplan wrote it, with the limit of 10.
set_max_fanout 8 [current_design]
