* Gain 1 for lines 1 to 4, then 2, 4 and 8 from ph1 of lines 5, 7 and 9, as the
* sequencer applies a new gain code (20 us lines starting at 0).

vq_gain0 gain0 0 {vdd}
vq_gain1 q_gain1 0 pwl(0 0 82.2u 0 82.201u {vdd})
vq_gain2 q_gain2 0 pwl(0 0 122.2u 0 122.201u {vdd})
vq_gain3 q_gain3 0 pwl(0 0 162.2u 0 162.201u {vdd})
r_gain1 q_gain1 gain1 200
r_gain2 q_gain2 gain2 200
r_gain3 q_gain3 gain3 200
