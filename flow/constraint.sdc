current_design carmine_sequencer

source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.15 [get_ports clk]

# PORT DRIVE AND LOAD
# Each output drives the input of one phase driver or one column select across the channel.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs] ;# pF

set tokens [get_ports {sel[*]}]
set phases {}
foreach port [all_outputs] {
  if {![string match {sel\[*} [get_full_name $port]]} { lappend phases $port }
}

# FANOUT
# The library sets slew and capacitance limits but no fanout limit. The flow repairs to
# this one and the final checks count against it.
set_max_fanout 10 [current_design]

# PORT BUDGETS
# rst_n and gain_code come from control registers on clk. They get half a period to cross
# the chip and no credit for their clock-to-output time. Every phase edge must reach its
# phase driver within 10 ns of the clock, so the 50 ns gap between phases stays above 40 ns.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 12.5 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 15 $phases
set_output_delay {*}$outside -min 0 $phases

# HALF-CYCLE PATHS
# sel leaves registers on the falling edge and is captured here on the next rising edge,
# 12.5 ns later. It must reach the column selects within 10 ns of the falling edge, so it
# settles at least 2.5 ns from either edge of ro_read, whose budget above is also 10 ns.
set_output_delay {*}$outside -max 2.5 $tokens
set_output_delay {*}$outside -min 0 $tokens

# DERATE
# With neither -cell_delay nor -net_delay, each factor applies to cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
