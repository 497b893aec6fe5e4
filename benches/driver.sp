* Phase driver edges into six tgate loads
.param vdd=1.8

vdd vdd 0 {vdd}
vlevel level 0 0.9

* PHASE INPUT
vphase phase_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 40n 100n)
rphase phase_src phase 200
xdrive phase en en_b vdd 0 phase_driver

* LOADS
xload1 level level en en_b vdd 0 tgate
xload2 level level en en_b vdd 0 tgate
xload3 level level en en_b vdd 0 tgate
xload4 level level en en_b vdd 0 tgate
xload5 level level en en_b vdd 0 tgate
xload6 level level en en_b vdd 0 tgate

.control
set num_threads=1
tran 10p 100n
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran en_rise trig v(en) val=$&low rise=1 targ v(en) val=$&high rise=1
meas tran en_fall trig v(en) val=$&high fall=1 targ v(en) val=$&low fall=1
meas tran en_b_rise trig v(en_b) val=$&low rise=1 targ v(en_b) val=$&high rise=1
meas tran en_b_fall trig v(en_b) val=$&high fall=1 targ v(en_b) val=$&low fall=1
let edge_ns = 1e9*max(max(en_rise, en_fall), max(en_b_rise, en_b_fall))
print edge_ns
.endc
.end
