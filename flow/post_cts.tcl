# TIMING AFTER THE TREE
# Port budgets count from the mean clock arrival at the registers, which exists
# only now, so the SDC is read again before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
estimate_parasitics -placement
