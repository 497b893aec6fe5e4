# LIBRARY CORNERS
# The flow repairs at the cold ends, which were the worse ones on this design.
# Both temperature ends of each side are judged here.
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set views {
  slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
  slow_hot sky130_fd_sc_hd__ss_100C_1v60.lib
  fast_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
  fast_hot sky130_fd_sc_hd__ff_100C_1v95.lib
}
define_corners {*}[dict keys $views]
dict for {corner file} $views {
  read_liberty -corner $corner $liberty/$file
}

# ROUTED DESIGN
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# RESULTS
puts "result routed [design_is_routed]"
puts "result constrained [check_setup -verbose]"
dict for {corner file} $views {
  puts "result setup_slack_ns $corner [sta::worst_slack -corner $corner -max]"
  puts "result hold_slack_ns $corner [sta::worst_slack -corner $corner -min]"
}
report_checks -path_delay max -corner slow_cold -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast_cold -format full_clock_expanded -digits 3
puts "result antenna [check_antennas -report_file $::env(ANTENNA_REPORT)]"
