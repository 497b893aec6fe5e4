# Corners and crossings

Made by `make crossings` (commit c649404-dirty). Each bench below ran once at the three sign-off corners and at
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
| channel_corners | within 3 | % | 0.5544 | 1.024 | 1.237 | 0.9176 | -2.738 | 0.9781 | -0.1657 | 1.805 |
| noise_g8 | at most 300 | uV rms | 211.3 | 170.3 | 247.3 | 228.3 | 278.9 | 185.6 | 193.6 | 217 |
| gain_cds_g1 | within 1 | % | -0.1061 | -0.1209 | 0.1079 | -0.07097 | -0.09742 | -0.1697 | -0.1054 | 0.05587 |
| gain_cds_g2 | within 1 | % | -0.0559 | -0.1149 | -0.01712 | -0.05934 | -0.04974 | -0.08438 | -0.09422 | -0.03895 |
| gain_cds_g4 | within 1 | % | -0.1407 | -0.1895 | -0.1249 | -0.1361 | -0.1476 | -0.1787 | -0.1913 | -0.1234 |
| gain_cds_g8 | within 1 | % | -0.09192 | -0.145 | -0.06385 | -0.07492 | -0.09087 | -0.1288 | -0.1273 | -0.07647 |
| gain_chain_g1 | within 3 | % | 1.198 | 0.9774 | 1.21 | 0.8105 | 0.4761 | 0.7047 | 0.8953 | 1.36 |
| gain_chain_g2 | within 3 | % | 0.9861 | 0.6826 | 0.7952 | 0.6533 | 0.3677 | 0.5003 | 0.4503 | 1.081 |
| gain_chain_g4 | within 3 | % | 0.5327 | 0.2395 | 0.3365 | 0.3302 | -0.09366 | 0.5749 | -0.246 | 0.9095 |
| gain_chain_g8 | within 3 | % | 0.2876 | 0.04293 | 0.6869 | 0.4116 | -0.1089 | 0.6562 | -0.4367 | 0.9295 |
| settling_g8 | within 0.2 | mV | 0.0016 | 0 | 0.0018 | 0.0011 | 0.1468 | -0.0004 | -0.0001 | 0.0013 |
| nonlinearity_g1 | at most 0.5 | % FS | 0.05176 | 0.04659 | 0.02741 | 0.04526 | 0.08265 | 0.01506 | 0.07445 | 0.01939 |
| power | at most 400 | uW | 218.9 | 195 | 247.2 | 193.9 | 199.3 | 246.6 | 194.7 | 247.5 |
| pm_pixel | at least 60 | deg | 83.26 | 85.19 | 81.21 | 83.54 | 81.29 | 83.28 | 84.32 | 82.64 |
| pm_transfer | at least 60 | deg | 74.75 | 78.34 | 71.55 | 75.72 | 71.79 | 74.42 | 76.61 | 73.89 |
| pm_amplify | at least 60 | deg | 89.78 | 104.8 | 88.52 | 93.09 | 89.7 | 88.82 | 102.9 | 89.03 |
| pm_reset | at least 60 | deg | 77.91 | 77.93 | 75.63 | 78.95 | 75.36 | 77.44 | 73.25 | 78.44 |
| pm_common_mode | at least 45 | deg | 89.87 | 88.32 | 89.67 | 89.58 | 89.75 | 89.75 | 86.6 | 89.87 |
| startup_cm | within 50 | mV | 59.61 MISSED | 73.37 MISSED | 50.42 MISSED | -59.02 MISSED | 47.94 | 80.66 MISSED | 90.71 MISSED | 36.3 |
| noise_g8_stretch | at most 200 | uV rms | 211.3 stretch, missed | 170.3 | 247.3 stretch, missed | 228.3 stretch, missed | 278.9 stretch, missed | 185.6 | 193.6 | 217 stretch, missed |
| psrr_stretch | at least 50 | dB | 61.81 | 63.36 | 60.42 | 56.96 | 57.87 | 62.29 | 63.49 | 61.29 |
| follower_a0_pixel | at least 56 | dB | 64.47 | 63.27 | 63.19 | 59.74 | 58.62 | 65.12 | 61.97 | 64.24 |
| follower_a0_transfer | at least 56 | dB | 64.6 | 63.32 | 63.34 | 58.72 | 57.59 | 65.77 | 62.21 | 64.47 |
| follower_headroom_pixel | at least 56 | dB | 64.2 | 61.46 | 63.47 | 55.58 MISSED | 54.53 MISSED | 65.1 | 60.89 | 64.7 |
| follower_headroom_transfer | at least 56 | dB | 64.22 | 61.2 | 63.21 | 54.1 MISSED | 52.94 MISSED | 65.68 | 60.92 | 64.32 |
| ota_tail_margin | at least 50 | mV | 92.05 | 72.99 | 110.3 | 61.83 | 106.4 | 119.8 | 72.99 | 110.3 |
| follower_cin_transfer | at most 2 | fF | 0.8134 | 1.237 | 0.6808 | 1.111 | 0.7126 | 0.6691 | 1.254 | 0.6772 |
| follower_settling | at most 1000 | ns | 650.8 | 648.7 | 681.7 | 827.2 | 690.1 | 508.2 | 576.6 | 765.7 |
| tgate_resistance | at most 10 | kOhm | 2.143 | 7.618 | 1.286 | 3.526 | 2.154 | 1.299 | 7.618 | 1.286 |
| tgate_hold_resistance | at most 10 | kOhm | 1.273 | 8.182 | 0.7713 | 2.201 | 1.301 | 0.7283 | 8.182 | 0.7713 |
| hold_droop | at most 0.2 | mV | 0.0165 | 0.0145 | 0.0185 | 0.0148 | 0.1302 | 0.0184 | 0.0182 | 0.0147 |
| xin_capacitance | at most 5 | fF | 4.088 | 4.416 | 3.659 | 4.165 | 3.387 | 4.051 | 4.397 | 3.695 |
| driver_edges | at most 2 | ns | 0.2918 | 0.3859 | 0.3327 | 0.4211 | 0.4283 | 0.2501 | 0.3859 | 0.3327 |
| ota_a0 | at least 70 | dB | 75.39 | 72.85 | 75.67 | 71.58 | 71.05 | 74.08 | 72.85 | 75.67 |
| ota_ugf | at least 5 | MHz | 13.12 | 20.34 | 12.16 | 11.33 | 12.35 | 15.76 | 25.26 | 10.66 |

## Gain spread

The channel and gain_chain rows read -2.74% to +1.80% over every corner and crossing above (limit within 2%).

## Missed

- startup_cm at tt: 59.61
- startup_cm at slow: 73.37
- startup_cm at fast: 50.42
- startup_cm at slow_hot: -59.02
- startup_cm at fast_cold: 80.66
- startup_cm at slow_passives_low: 90.71
- follower_headroom_pixel at slow_hot: 55.58
- follower_headroom_pixel at fast_low_supply: 54.53
- follower_headroom_transfer at slow_hot: 54.1
- follower_headroom_transfer at fast_low_supply: 52.94
- gain spread at all: -2.74 to +1.80%
