# Corners and crossings

Made by `make crossings` (commit e3847d7; the tree also held uncommitted sequencer and readout files that none of
these benches reads). Each bench below ran once at the three sign-off corners and at the five crossings that the
specification's ranges allow, on the schematic, with the drawn core extracted where it has a layout. Mismatch rows
(offset_g8, gain_ratio_sigma) and the whole-channel frames bench are not part of this run. A row with a crossing
setting of its own (`at`) is signed off by `signoff run` and not repeated here. Each cell holds the worst value at
that corner.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 105 C | low |
| slow_hot | ss | 1.62 V | 105 C | high |
| fast_low_supply | ff | 1.62 V | 105 C | low |
| fast_cold | ff | 1.98 V | -40 C | low |
| slow_passives_low | ss | 1.62 V | -40 C | low |
| fast_passives_high | ff | 1.98 V | 105 C | high |

Benches: `follower`, `tgate`, `hold`, `xin`, `driver`, `ota`, `gain_cds`, `settling`, `stability`, `startup`, `noise`, `psrr`, `power`, `gain_chain`, `line`, `linearity`.

| Row | Limit | Unit | tt | slow | fast | slow_hot | fast_low_supply | fast_cold | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|---|---|---|---|
| channel_corners | within 3 | % | 0.3619 | 0.3658 | 0.7709 | 0.2435 | -0.9973 | 0.7545 | -0.5166 | 1.317 |
| noise_g8 | at most 300 | uV rms | 221.8 | 181.9 | 251.7 | 240.3 | 284.4 | 189.9 | 206.6 | 220.4 |
| gain_cds_g1 | within 1 | % | -0.1912 | -0.2062 | -0.09331 | -0.1668 | -0.1942 | -0.2941 | -0.2325 | -0.09838 |
| gain_cds_g2 | within 1 | % | -0.1911 | -0.2255 | -0.1642 | -0.1693 | -0.1907 | -0.2172 | -0.2349 | -0.1551 |
| gain_cds_g4 | within 1 | % | -0.2686 | -0.2965 | -0.2505 | -0.2375 | -0.2819 | -0.315 | -0.3276 | -0.2293 |
| gain_cds_g8 | within 1 | % | -0.1622 | -0.2063 | -0.1514 | -0.1448 | -0.1761 | -0.2074 | -0.2284 | -0.1547 |
| gain_chain_g1 | within 3 | % | 1.086 | 1.008 | 0.7232 | 0.8408 | 0.2421 | 0.5391 | 0.5697 | 1.192 |
| gain_chain_g2 | within 3 | % | 1.06 | 1.005 | 0.6469 | 0.8694 | 0.2507 | 0.5702 | 0.603 | 1.139 |
| gain_chain_g4 | within 3 | % | 0.7005 | 0.6532 | 0.4113 | 0.5492 | -0.1649 | 0.6817 | 0.034 | 0.924 |
| gain_chain_g8 | within 3 | % | 0.3157 | 0.307 | 0.5458 | 0.4105 | -0.3455 | 0.6399 | -0.3159 | 0.9233 |
| settling_g8 | within 0.2 | mV | 0.0002 | 0.0016 | -0.0009 | 0.0043 | 0.0714 | -0.0017 | 0.0003 | -0.0008 |
| nonlinearity_g1 | at most 0.5 | % FS | 0.04692 | 0.04256 | 0.01516 | 0.03361 | 0.06385 | 0.04022 | 0.05917 | 0.0119 |
| power | at most 400 | uW | 219.9 | 195.9 | 248.2 | 194.5 | 200.2 | 248.1 | 195.5 | 248.4 |
| pm_pixel | at least 60 | deg | 83.32 | 85.22 | 81.31 | 83.59 | 81.4 | 83.34 | 84.36 | 82.72 |
| pm_transfer | at least 60 | deg | 74.8 | 78.37 | 71.63 | 75.77 | 71.87 | 74.47 | 76.64 | 73.95 |
| pm_amplify | at least 60 | deg | 89.94 | 106.2 | 88.65 | 93.61 | 89.88 | 88.93 | 104.3 | 89.14 |
| pm_reset | at least 60 | deg | 78 | 78.22 | 75.75 | 79.03 | 75.47 | 77.54 | 73.57 | 78.53 |
| pm_common_mode | at least 45 | deg | 89.07 | 84.18 | 89 | 87.99 | 88.81 | 88.99 | 81.49 | 89.37 |
| startup_cm | within 50 | mV | 5.483 | 17.6 | -0.9299 | -62.77 MISSED | -1.525 | 15.85 | 20.1 | -2.781 |
| noise_g8_stretch | at most 200 | uV rms | 221.8 stretch, missed | 181.9 | 251.7 stretch, missed | 240.3 stretch, missed | 284.4 stretch, missed | 189.9 | 206.6 stretch, missed | 220.4 stretch, missed |
| psrr_stretch | at least 50 | dB | 60.65 | 62.63 | 59.71 | 56.94 | 57.51 | 60.91 | 62.71 | 60.35 |
| follower_a0_pixel | at least 56 | dB | 64.39 | 63.18 | 63.12 | 59.56 | 58.35 | 65.06 | 61.86 | 64.2 |
| follower_a0_transfer | at least 56 | dB | 64.57 | 63.27 | 63.3 | 58.62 | 57.44 | 65.74 | 62.16 | 64.45 |
| follower_headroom_pixel | at least 56 | dB | 64.11 | 61.34 | 63.38 | 55.3 MISSED | 54.13 MISSED | 65.03 | 60.76 | 64.64 |
| follower_headroom_transfer | at least 56 | dB | 64.18 | 61.14 | 63.17 | 53.95 MISSED | 52.72 MISSED | 65.65 | 60.85 | 64.3 |
| ota_tail_margin | at least 50 | mV | 92.05 | 72.99 | 110.3 | 61.83 | 106.4 | 119.8 | 72.99 | 110.3 |
| follower_cin_transfer | at most 2 | fF | 0.8162 | 1.239 | 0.6843 | 1.114 | 0.7159 | 0.6726 | 1.257 | 0.6807 |
| follower_settling | at most 1000 | ns | 654 | 653.9 | 684.6 | 831.2 | 693.4 | 510.3 | 580.4 | 768.5 |
| tgate_resistance | at most 10 | kOhm | 2.143 | 7.618 | 1.286 | 3.526 | 2.154 | 1.299 | 7.618 | 1.286 |
| tgate_hold_resistance | at most 10 | kOhm | 1.273 | 8.182 | 0.7713 | 2.201 | 1.301 | 0.7283 | 8.182 | 0.7713 |
| hold_droop | at most 0.2 | mV | 0.0155 | 0.0145 | 0.0185 | 0.0147 | 0.0299 | 0.0184 | 0.0182 | 0.0147 |
| xin_capacitance | at most 5 | fF | 4.274 | 4.5 | 3.782 | 4.345 | 3.488 | 4.27 | 4.476 | 3.831 |
| driver_edges | at most 2 | ns | 0.2918 | 0.3859 | 0.3327 | 0.4211 | 0.4283 | 0.2501 | 0.3859 | 0.3327 |
| ota_a0 | at least 70 | dB | 75.39 | 72.85 | 75.67 | 71.58 | 71.05 | 74.08 | 72.85 | 75.68 |
| ota_ugf | at least 5 | MHz | 12.63 | 20.37 | 11.58 | 11.38 | 11.91 | 15.01 | 25.3 | 10.11 |
| startup_pixel_follower | within 20 | mV | -3.738 | -8.264 | 1.807 | -2.823 | 1.418 | -4.497 | -10.26 | 3.981 |
| startup_transfer_follower | within 20 | mV | -4.601 | -8.762 | 0.568 | -3.854 | -0.077 | -5.305 | -10.71 | 2.75 |
| pixel_swing_g1 | 400 to 420 | mV | 409.7 | 408.2 | 411.4 | 408.8 | 411.3 | 411.8 | 413.1 | 409.3 |
| pixel_full_scale_g8 | 150 to 157.5 | mV | 153.7 | 153.7 | 153.8 | 153.8 | 153.7 | 153.8 | 153.8 | 153.7 |
| pixel_steps_gain_chain | 0 to 5 | % | 3.27 | 2.997 | 3.65 | 2.396 | 2.993 | 3.653 | 3.653 | 2.94 |
| pixel_small_step | 10 to 10.5 | mV | 10.28 | 10.27 | 10.14 | 10.15 | 10.03 | 10.29 | 10.28 | 10.18 |
| pixel_overrange_step | 500 to 525 | mV | 511.3 | 507.7 | 514.7 | 513.8 | 516 | 510.8 | 504.2 | 516.5 |
| pixel_after_overrange_step | 30 to 40 | mV | 35.97 | 35.93 | 36.04 | 35.84 | 35.89 | 36.02 | 35.99 | 35.94 |
| line_after_overrange | within 2 | % | 0.2971 | 0.3695 | 0.9232 | 0.1472 | -0.7478 | 1.047 | -0.3485 | 1.429 |

## Gain spread

The channel and gain_chain rows read -1.00% to +1.32% over every corner and crossing above (limit within 2%).

## Missed

- startup_cm at slow_hot: -62.77 (the bench runs the phases through the 2 us supply ramp, so line 1's pixel is reset at 0.6 V and its conversion clips, and at 1.62 V the clipped outputs sit at the middle of the rails, 0.79 V; kept as the row startup_cm_slow_hot, unmet after three recorded attempts)
- follower_headroom_pixel at slow_hot: 55.3 (hot, not at -40 C, is where this case is tightest: at 1.62 V the output cascode M4C and the mirror M4 share the 0.37 V above a 1.25 V output, and at 105 C the cascode's Vdsat is 35 to 45 mV higher, so it keeps about 70 mV over it and its gm/gds falls from 46 to 19 (operating points of F2 at slow, slow_hot and fast_low_supply); the channel never takes either follower to 1.25 V, since the highest input is the dark reset level near 1.21 V, and over 0.8 to 1.2 V the same crossings keep 57.4 dB or more; listed, not mended)
- follower_headroom_pixel at fast_low_supply: 54.13 (hot, not at -40 C, is where this case is tightest: at 1.62 V the output cascode M4C and the mirror M4 share the 0.37 V above a 1.25 V output, and at 105 C the cascode's Vdsat is 35 to 45 mV higher, so it keeps about 70 mV over it and its gm/gds falls from 46 to 19 (operating points of F2 at slow, slow_hot and fast_low_supply); the channel never takes either follower to 1.25 V, since the highest input is the dark reset level near 1.21 V, and over 0.8 to 1.2 V the same crossings keep 57.4 dB or more; listed, not mended)
- follower_headroom_transfer at slow_hot: 53.95 (as for the pixel follower)
- follower_headroom_transfer at fast_low_supply: 52.72 (as for the pixel follower)
