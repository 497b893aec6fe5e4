# Corners and crossings

Made by `make crossings` (commit 1bf61e6). Each bench below ran once at the three sign-off corners and at
the five crossings that the specification's ranges allow, on the schematic, with the drawn core extracted
where it has a layout. Mismatch rows (offset_g8, gain_ratio_sigma) and the whole-channel frames bench are
not part of this run. A row with a crossing setting of its own (`at`) is signed off by `signoff run` and
not repeated here. Each cell holds the worst value at that corner.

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
| channel_corners | within 3 | % | 0.724 | 0.6467 | 1.332 | 0.5921 | -0.4706 | 1.095 | -0.1638 | 1.556 |
| noise_g8 | at most 300 | uV rms | 220.4 | 191.9 | 254.1 | 233.6 | 280 | 192.9 | 217.4 | 222.5 |
| gain_cds_g1 | within 1 | % | -0.1363 | -0.163 | 0.000783 | -0.08893 | -0.07631 | -0.212 | -0.1872 | -0.01425 |
| gain_cds_g2 | within 1 | % | -0.1118 | -0.185 | -0.06549 | -0.09128 | -0.08155 | -0.155 | -0.195 | -0.06892 |
| gain_cds_g4 | within 1 | % | -0.1933 | -0.2621 | -0.1698 | -0.1675 | -0.1769 | -0.2485 | -0.2922 | -0.1468 |
| gain_cds_g8 | within 1 | % | -0.103 | -0.184 | -0.07486 | -0.09261 | -0.08375 | -0.1502 | -0.1919 | -0.07396 |
| gain_chain_g1 | within 3 | % | 1.429 | 1.281 | 1.201 | 1.221 | 0.8927 | 0.948 | 0.8574 | 1.529 |
| gain_chain_g2 | within 3 | % | 1.455 | 1.264 | 1.13 | 1.228 | 0.8838 | 1.021 | 0.877 | 1.47 |
| gain_chain_g4 | within 3 | % | 1.067 | 0.9064 | 0.8992 | 0.8971 | 0.4703 | 1.098 | 0.364 | 1.347 |
| gain_chain_g8 | within 3 | % | 0.706 | 0.5769 | 0.9571 | 0.6712 | -0.001274 | 1.098 | 0.000927 | 1.327 |
| settling_g8 | within 0.2 | mV | -0.0027 | -0.0532 | 0.0109 | -0.0983 | -0.0253 | 0.0709 | -0.0662 | 0.0055 |
| nonlinearity_g1 | at most 0.5 | % FS | 0.03615 | 0.03637 | 0.01102 | 0.02887 | 0.06338 | 0.03265 | 0.05217 | 0.01196 |
| power | at most 400 | uW | 219.9 | 195.9 | 250.1 | 194.4 | 200.9 | 248.1 | 195.5 | 250.3 |
| pm_pixel | at least 60 | deg | 83.32 | 85.22 | 81.31 | 83.59 | 81.4 | 83.34 | 84.36 | 82.72 |
| pm_transfer | at least 60 | deg | 74.8 | 78.37 | 71.63 | 75.77 | 71.87 | 74.47 | 76.64 | 73.95 |
| pm_amplify | at least 60 | deg | 89.9 | 108.3 | 88.37 | 94.28 | 89.8 | 88.68 | 105.9 | 88.95 |
| pm_reset | at least 60 | deg | 77.36 | 61.16 | 73.73 | 78.28 | 74.5 | 75.84 | 57.14 MISSED | 77.1 |
| pm_common_mode | at least 45 | deg | 88.45 | 79.28 | 88.59 | 86.41 | 88.09 | 88.51 | 76.72 | 89.03 |
| startup_cm | within 50 | mV | -4.925 | 11.39 | -16.5 | -63.92 MISSED | -13.87 | 6.115 | 12.46 | -15.07 |
| noise_g8_stretch | at most 200 | uV rms | 220.4 stretch, missed | 191.9 | 254.1 stretch, missed | 233.6 stretch, missed | 280 stretch, missed | 192.9 | 217.4 stretch, missed | 222.5 stretch, missed |
| psrr_stretch | at least 50 | dB | 53.14 | 58.61 | 50.51 | 54.28 | 50.86 | 52.42 | 57.22 | 51.94 |
| follower_a0_pixel | at least 56 | dB | 64.39 | 63.18 | 63.12 | 59.56 | 58.35 | 65.06 | 61.86 | 64.2 |
| follower_a0_transfer | at least 56 | dB | 64.57 | 63.27 | 63.3 | 58.62 | 57.44 | 65.74 | 62.16 | 64.45 |
| follower_headroom_pixel | at least 56 | dB | 64.11 | 61.34 | 63.38 | 55.3 MISSED | 54.13 MISSED | 65.03 | 60.76 | 64.64 |
| follower_headroom_transfer | at least 56 | dB | 64.18 | 61.14 | 63.17 | 53.95 MISSED | 52.72 MISSED | 65.65 | 60.85 | 64.3 |
| ota_tail_margin | at least 50 | mV | 92.05 | 72.99 | 110.3 | 61.83 | 106.4 | 119.8 | 72.99 | 110.3 |
| follower_cin_transfer | at most 2 | fF | 0.8162 | 1.239 | 0.6843 | 1.114 | 0.7159 | 0.6726 | 1.257 | 0.6807 |
| follower_settling | at most 1000 | ns | 654 | 653.9 | 684.6 | 831.2 | 693.4 | 510.3 | 580.4 | 768.5 |
| tgate_resistance | at most 10 | kOhm | 2.143 | 7.618 | 1.286 | 3.526 | 2.154 | 1.299 | 7.618 | 1.286 |
| tgate_hold_resistance | at most 10 | kOhm | 1.273 | 8.182 | 0.7713 | 2.201 | 1.301 | 0.7283 | 8.182 | 0.7713 |
| hold_droop | at most 0.2 | mV | 0.0165 | 0.0144 | 0.0189 | 0.0143 | 0.0278 | 0.0184 | 0.0183 | 0.0152 |
| xin_capacitance | at most 5 | fF | 4.334 | 4.346 | 4.294 | 4.388 | 4.052 | 4.383 | 4.356 | 4.276 |
| driver_edges | at most 2 | ns | 0.2918 | 0.3859 | 0.3327 | 0.4211 | 0.4283 | 0.2501 | 0.3859 | 0.3327 |
| ota_a0 | at least 70 | dB | 75.38 | 72.85 | 75.67 | 71.58 | 71 | 74.08 | 72.85 | 75.67 |
| ota_ugf | at least 5 | MHz | 15.71 | 20.98 | 14.89 | 13.8 | 15.52 | 19.3 | 25.73 | 11.93 |
| startup_pixel_follower | within 20 | mV | -3.738 | -8.264 | 1.808 | -2.823 | 1.418 | -4.497 | -10.26 | 3.981 |
| startup_transfer_follower | within 20 | mV | -4.538 | -8.712 | 0.645 | -3.722 | 0.211 | -5.249 | -10.65 | 2.804 |
| pixel_swing_g1 | 400 to 420 | mV | 409.7 | 408.2 | 411.3 | 408.8 | 411.3 | 411.8 | 413 | 409.3 |
| pixel_full_scale_g8 | 150 to 157.5 | mV | 153.7 | 153.7 | 153.8 | 153.8 | 153.7 | 153.8 | 153.8 | 153.7 |
| pixel_steps_gain_chain | 0 to 5 | % | 3.267 | 2.993 | 3.653 | 2.395 | 3.003 | 3.647 | 3.647 | 2.947 |
| pixel_small_step | 10 to 10.5 | mV | 10.28 | 10.27 | 10.14 | 10.16 | 10.03 | 10.3 | 10.28 | 10.18 |
| pixel_overrange_step | 500 to 525 | mV | 511.5 | 508 | 514.9 | 514 | 516.2 | 511 | 504.5 | 516.6 |
| pixel_after_overrange_step | 30 to 40 | mV | 35.97 | 35.93 | 36.04 | 35.84 | 35.89 | 36.02 | 35.98 | 35.94 |
| line_after_overrange | within 2 | % | 0.5871 | 0.65 | 1.354 | 0.4137 | -0.2811 | 1.396 | 0.001147 | 1.643 |
| pixel_full_scale_settling | 150 to 157.5 | mV | 153.7 | 153.7 | 153.8 | 153.8 | 153.7 | 153.8 | 153.8 | 153.7 |

## Gain spread

The channel and gain_chain rows read -0.47% to +1.56% over every corner and crossing above (limit within 2%).

## Missed

- pm_reset at slow_passives_low: 57.14 (the column hold is open in the reset phase, so the OTA's reset loop sees little load, and low capacitors take away more of it; kept in signoff/pending, because a row's `at` cannot set a corner's resistors and capacitors)
- startup_cm at slow_hot: -63.92 (the bench runs the phases through the 2 us supply ramp, so line 1's pixel is reset at 0.6 V and its conversion clips, and at 1.62 V the clipped outputs sit at the middle of the rails, 0.79 V; kept as the row startup_cm_slow_hot, unmet after three recorded attempts)
- follower_headroom_pixel at slow_hot: 55.3 (hot, not at -40 C, is where this case is tightest: at 1.62 V the output cascode M4C and the mirror M4 share the 0.37 V above a 1.25 V output, and at 105 C the cascode's Vdsat is 35 to 45 mV higher, so it keeps about 70 mV over it and its gm/gds falls from 46 to 19 (operating points of F2 at slow, slow_hot and fast_low_supply); the channel never takes either follower to 1.25 V, since the highest input is the dark reset level near 1.21 V, and over 0.8 to 1.2 V the same crossings keep 57.4 dB or more; listed, not mended)
- follower_headroom_pixel at fast_low_supply: 54.13 (hot, not at -40 C, is where this case is tightest: at 1.62 V the output cascode M4C and the mirror M4 share the 0.37 V above a 1.25 V output, and at 105 C the cascode's Vdsat is 35 to 45 mV higher, so it keeps about 70 mV over it and its gm/gds falls from 46 to 19 (operating points of F2 at slow, slow_hot and fast_low_supply); the channel never takes either follower to 1.25 V, since the highest input is the dark reset level near 1.21 V, and over 0.8 to 1.2 V the same crossings keep 57.4 dB or more; listed, not mended)
- follower_headroom_transfer at slow_hot: 53.95 (as for the pixel follower)
- follower_headroom_transfer at fast_low_supply: 52.72 (as for the pixel follower)
