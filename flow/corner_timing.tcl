# sar_ctrl timing at one corner

# Load the routed block and one corner's cells
read_db $::env(DAECAL_ODB)
read_liberty $::env(DAECAL_LIBERTY)

# Read the constraints before the parasitics, because a load set after read_spef is timed wrongly
set ::clock_tree_built 1
source $::env(DAECAL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(DAECAL_SPEF)

# Report the worst endpoints of every path group
report_checks -path_delay max -format end -group_path_count 5 -digits 4
report_checks -path_delay min -format end -group_path_count 5 -digits 4

# Count electrical and antenna violations
# The report sets up the limit checks, without which OpenSTA crashes in the fanout count.
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
check_antennas

# Print the worst paths in full
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
