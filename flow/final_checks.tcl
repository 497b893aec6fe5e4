# LIBRARY CORNERS
# The flow repairs at the cold ends, which were the worse ones on this design.
# Both temperature ends of each side are judged here, each side on its own extraction.
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set views {
  slow_cold {sky130_fd_sc_hd__ss_n40C_1v60.lib max}
  slow_hot {sky130_fd_sc_hd__ss_100C_1v60.lib max}
  fast_cold {sky130_fd_sc_hd__ff_n40C_1v95.lib min}
  fast_hot {sky130_fd_sc_hd__ff_100C_1v95.lib min}
}
define_corners {*}[dict keys $views]
dict for {corner view} $views {
  read_liberty -corner $corner $liberty/[lindex $view 0]
}

# EXTRACTION
# The flow's own SPEF is nominal RC. Setup at slow is judged on max RC and hold at
# fast on min RC, each from the kit's OpenRCX rules for that end.
read_db $::env(FINAL_ODB)
foreach rc {min max} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES_[string toupper $rc])
  write_spef $::env(PARASITICS_DIR)/6_final_$rc.spef
}
dict for {corner view} $views {
  read_spef -corner $corner $::env(PARASITICS_DIR)/6_final_[lindex $view 1].spef
}

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# RESULTS
puts "result routed [design_is_routed]"
puts "result constrained [check_setup -verbose]"
dict for {corner view} $views {
  puts "result parasitics $corner [lindex $view 1]"
  puts "result setup_slack_ns $corner [sta::worst_slack -corner $corner -max]"
  puts "result hold_slack_ns $corner [sta::worst_slack -corner $corner -min]"
}

# Limits and violations over all four views
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "result max_slew_limit [sta::max_slew_check_limit]"
puts "result max_capacitance_limit [sta::max_capacitance_check_limit]"
puts "result max_fanout_limit [sta::max_fanout_check_limit]"
puts "result max_slew [sta::max_slew_violation_count]"
puts "result max_capacitance [sta::max_capacitance_violation_count]"
puts "result max_fanout [sta::max_fanout_violation_count]"

report_checks -path_delay max -corner slow_cold -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast_cold -format full_clock_expanded -digits 3
# Token registers to sel, launched on the falling edge
report_checks -path_delay max -corner slow_cold -to $tokens -format full_clock_expanded -digits 3
puts "result antenna [check_antennas -report_file $::env(ANTENNA_REPORT)]"
