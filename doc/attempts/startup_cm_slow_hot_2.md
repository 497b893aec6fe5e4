# startup_cm_slow_hot, attempt 2: OTA sources above the tail

Case: `startup` at ss, 1.62 V, 105 C, output common mode against vcm at the end of line 2 after a 2 us supply
ramp, limit within 50 mV.

Change: the OTA's PMOS sources from 30 to 50 uA (MP1 and MP2 at W = 480), above the 40 uA tail, so the clipped side
keeps a current for the CMFB to set (schematic core).

Result: +7.7 mV, met, but ota_a0 fell to 48.9 dB against its 70 dB row, because the sinks carry three times their
current. Dropped.
