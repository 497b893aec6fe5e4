* Gain 8: all four unit groups on the plus bank line for the whole run.

vq_gain0 gain0 0 {vdd}
vq_gain1 gain1 0 {vdd}
vq_gain2 gain2 0 {vdd}
vq_gain3 gain3 0 {vdd}
