# startup_cm_slow_hot, attempt 3: output clamps on ncas

Case: `startup` at ss, 1.62 V, 105 C, output common mode against vcm at the end of line 2 after a 2 us supply
ramp, limit within 50 mV.

Change: an nfet from vdd to each OTA output with its gate on ncas, which holds a clipped output near 0.14 V
(schematic core).

Result: -3.5 mV, met, but the clamps conduct at the bottom of the output range and ota_a0 fell to 62.2 dB against
its 70 dB row. Dropped.

Conclusion of the three attempts: holding the common mode through an overload costs the OTA the gain that its
locked row needs, so the row stays unmet with its best figure. The datasheet's power-up condition, the sequencer
held in reset until the supply and references are up, is run by the startup_held rows instead.
