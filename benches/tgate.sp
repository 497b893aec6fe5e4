* On-resistance of the switch cells that carry a capacitor
.param vdd=1.8

vdd vdd 0 {vdd}
vphase phase_src 0 {vdd}
rphase phase_src phase 200
xdrive phase en en_b vdd 0 phase_driver

* BIAS
* 10 mV across each switch, centred on the swept level.
vlevel level 0 0.9
vtgate_a tgate_a level 5m
vtgate_b level tgate_b 5m
vhold_a hold_a level 5m
vhold_b level hold_b 5m

xtgate tgate_a tgate_b en en_b vdd 0 tgate
xhold hold_a hold_b en en_b vdd 0 tgate_hold

.control
set num_threads=1
dc vlevel 0.55 1.25 0.005
let r_tgate = 0.01/abs(i(vtgate_a))
let r_hold = 0.01/abs(i(vhold_a))
let r_tgate_kohm = vecmax(r_tgate)/1000
let r_hold_kohm = vecmax(r_hold)/1000
print r_tgate_kohm r_hold_kohm
.endc
.end
