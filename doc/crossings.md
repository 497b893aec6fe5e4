# Corners and crossings

Made by `make crossings` (commit ad44670). Each bench below ran once at the three sign-off corners and at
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
| channel_corners | within 3 | % | 0.3305 | 0.4238 | 0.9378 | 0.1851 | -0.7529 | 0.8233 | -0.4213 | 1.336 |
| noise_g8 | at most 300 | uV rms | 220.5 | 181 | 249.6 | 239.2 | 281.2 | 188.2 | 205.2 | 219.1 |
| gain_cds_g1 | within 1 | % | -0.1912 | -0.2062 | -0.09331 | -0.1668 | -0.1942 | -0.2945 | -0.2325 | -0.09838 |
| gain_cds_g2 | within 1 | % | -0.1911 | -0.2255 | -0.1642 | -0.1693 | -0.1907 | -0.2172 | -0.2349 | -0.1551 |
| gain_cds_g4 | within 1 | % | -0.2686 | -0.2965 | -0.2505 | -0.2375 | -0.2819 | -0.315 | -0.3276 | -0.2293 |
| gain_cds_g8 | within 1 | % | -0.1622 | -0.2063 | -0.1514 | -0.1448 | -0.1761 | -0.2074 | -0.2284 | -0.1547 |
| gain_chain_g1 | within 3 | % | 1.003 | 0.786 | 0.8212 | 0.6469 | 0.3257 | 0.5249 | 0.6506 | 1.085 |
| gain_chain_g2 | within 3 | % | 0.9981 | 0.7416 | 0.7313 | 0.6581 | 0.3375 | 0.5377 | 0.6201 | 1.014 |
| gain_chain_g4 | within 3 | % | 0.5015 | 0.3892 | 0.4327 | 0.4155 | -0.1245 | 0.6435 | 0.005566 | 0.8728 |
| gain_chain_g8 | within 3 | % | 0.3218 | 0.1722 | 0.5287 | 0.3341 | -0.4062 | 0.562 | -0.3514 | 0.9323 |
| settling_g8 | within 0.2 | mV | 0.0002 | 0.0016 | -0.0009 | 0.0043 | 0.0714 | -0.0017 | 0.0003 | -0.0008 |
| nonlinearity_g1 | at most 0.5 | % FS | 0.04084 | 0.03407 | 0.03398 | 0.02961 | 0.06262 | 0.02933 | 0.05687 | 0.01118 |
| power | at most 400 | uW | 220 | 195.9 | 248.2 | 194.6 | 200.3 | 248.3 | 195.6 | 248.5 |
| pm_pixel | at least 60 | deg | 83.32 | 85.22 | 81.31 | 83.59 | 81.4 | 83.34 | 84.36 | 82.72 |
| pm_transfer | at least 60 | deg | 74.8 | 78.37 | 71.63 | 75.77 | 71.87 | 74.47 | 76.64 | 73.95 |
| pm_amplify | at least 60 | deg | 89.94 | 106.2 | 88.65 | 93.61 | 89.88 | 88.93 | 104.3 | 89.14 |
| pm_reset | at least 60 | deg | 78 | 78.22 | 75.75 | 79.03 | 75.47 | 77.54 | 73.57 | 78.53 |
| pm_common_mode | at least 45 | deg | 89.07 | 84.18 | 89 | 87.99 | 88.81 | 88.99 | 81.49 | 89.37 |
| startup_cm | within 50 | mV | 5.478 | 17.56 | -0.9064 | -62.77 MISSED | -1.504 | 15.82 | 20.05 | -2.754 |
| noise_g8_stretch | at most 200 | uV rms | 220.5 stretch, missed | 181 | 249.6 stretch, missed | 239.2 stretch, missed | 281.2 stretch, missed | 188.2 | 205.2 stretch, missed | 219.1 stretch, missed |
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
| startup_pixel_follower | within 20 | mV | -3.737 | -8.264 | 1.808 | -2.822 | 1.42 | -4.496 | -10.26 | 3.982 |
| startup_transfer_follower | within 20 | mV | -4.601 | -8.761 | 0.571 | -3.851 | -0.071 | -5.304 | -10.71 | 2.75 |

## Gain spread

The channel and gain_chain rows read -0.75% to +1.34% over every corner and crossing above (limit within 2%).

## Missed

- startup_cm at slow_hot: -62.77 (the bench runs the phases through the 2 us supply ramp, so line 1's pixel is reset at 0.6 V and its conversion clips, and at 1.62 V the clipped outputs sit at the middle of the rails, 0.79 V; kept as the row startup_cm_slow_hot, unmet after three recorded attempts)
- follower_headroom_pixel at slow_hot: 55.3 (the row holds the headroom case where it is tightest, ss, 1.62 V, -40 C; hot, the gain with 1.25 V in (the reset kick, above the 0.8 to 1.2 V range of the gain rows) falls to 53 to 56 dB)
- follower_headroom_pixel at fast_low_supply: 54.13 (the row holds the headroom case where it is tightest, ss, 1.62 V, -40 C; hot, the gain with 1.25 V in (the reset kick, above the 0.8 to 1.2 V range of the gain rows) falls to 53 to 56 dB)
- follower_headroom_transfer at slow_hot: 53.95 (as for the pixel follower)
- follower_headroom_transfer at fast_low_supply: 52.72 (as for the pixel follower)
