# Corners and crossings

Made by `make crossings` (commit 12cc700, values rendered again with the reasons of the misses). Each bench below ran once at the three sign-off corners and at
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
| channel_corners | within 3 | % | 0.4749 | 1.023 | 0.8592 | 0.6799 | -2.711 | 0.9783 | -0.2239 | 1.457 |
| noise_g8 | at most 300 | uV rms | 211.2 | 170.2 | 247.2 | 228.2 | 278.8 | 185.4 | 193.4 | 216.9 |
| gain_cds_g1 | within 1 | % | -0.192 | -0.206 | -0.09354 | -0.1667 | -0.194 | -0.291 | -0.2327 | -0.0988 |
| gain_cds_g2 | within 1 | % | -0.1908 | -0.2254 | -0.1639 | -0.1692 | -0.1911 | -0.2179 | -0.2348 | -0.1551 |
| gain_cds_g4 | within 1 | % | -0.2683 | -0.2964 | -0.2552 | -0.2377 | -0.2819 | -0.315 | -0.3277 | -0.2296 |
| gain_cds_g8 | within 1 | % | -0.1613 | -0.2065 | -0.1589 | -0.1448 | -0.1756 | -0.2066 | -0.2283 | -0.1462 |
| gain_chain_g1 | within 3 | % | 1.094 | 0.8861 | 0.9882 | 0.7293 | 0.3723 | 0.6206 | 0.7562 | 1.193 |
| gain_chain_g2 | within 3 | % | 0.8361 | 0.5612 | 0.6562 | 0.5513 | 0.2223 | 0.3687 | 0.3088 | 0.9615 |
| gain_chain_g4 | within 3 | % | 0.3969 | 0.1262 | 0.1953 | 0.2303 | -0.2405 | 0.4253 | -0.3739 | 0.8013 |
| gain_chain_g8 | within 3 | % | 0.2419 | -0.01438 | 0.5867 | 0.3298 | -0.1976 | 0.5412 | -0.5265 | 0.8599 |
| settling_g8 | within 0.2 | mV | 0.0002 | 0.0015 | -0.001 | 0.0043 | 0.0715 | -0.0016 | 0.0003 | -0.0009 |
| nonlinearity_g1 | at most 0.5 | % FS | 0.04715 | 0.04572 | 0.03105 | 0.04352 | 0.0794 | 0.0124 | 0.07196 | 0.02159 |
| power | at most 400 | uW | 219.2 | 195.3 | 247.3 | 194 | 199.5 | 247.2 | 195 | 247.5 |
| pm_pixel | at least 60 | deg | 83.26 | 85.19 | 81.21 | 83.54 | 81.29 | 83.28 | 84.32 | 82.64 |
| pm_transfer | at least 60 | deg | 74.75 | 78.34 | 71.55 | 75.72 | 71.79 | 74.42 | 76.61 | 73.89 |
| pm_amplify | at least 60 | deg | 89.94 | 106.2 | 88.65 | 93.61 | 89.88 | 88.93 | 104.3 | 89.14 |
| pm_reset | at least 60 | deg | 78 | 78.22 | 75.75 | 79.04 | 75.47 | 77.54 | 73.59 | 78.53 |
| pm_common_mode | at least 45 | deg | 89.07 | 84.18 | 89 | 87.99 | 88.81 | 88.99 | 81.49 | 89.37 |
| startup_cm | within 50 | mV | 7.655 | 18.26 | -0.4196 | -62.34 MISSED | -0.8314 | 18.44 | 21.23 | -2.411 |
| noise_g8_stretch | at most 200 | uV rms | 211.2 stretch, missed | 170.2 | 247.2 stretch, missed | 228.2 stretch, missed | 278.8 stretch, missed | 185.4 | 193.4 | 216.9 stretch, missed |
| psrr_stretch | at least 50 | dB | 60.57 | 62.79 | 59.57 | 57.11 | 57.76 | 60.69 | 62.83 | 60.26 |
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
| ota_a0 | at least 70 | dB | 75.39 | 72.85 | 75.67 | 71.58 | 71.05 | 74.08 | 72.85 | 75.68 |
| ota_ugf | at least 5 | MHz | 12.63 | 20.37 | 11.58 | 11.38 | 11.91 | 15.01 | 25.3 | 10.11 |

## Gain spread

The channel and gain_chain rows read -2.71% to +1.46% over every corner and crossing above (limit within 2%).

## Missed

- startup_cm at slow_hot: -62.34 (the bench runs the phases through the 2 us supply ramp; hot, line 1's pixel is not reset before the ramp ends, drifts by leakage, and its conversion clips at -1.58 V, which drags the common mode while it is held; kept as the row startup_cm_slow_hot and listed in signoff/pending)
- follower_headroom_pixel at slow_hot: 55.58 (the row holds the headroom case where it is tightest, ss, 1.62 V, -40 C; hot, the gain with 1.25 V in (the reset kick, above the 0.8 to 1.2 V range of the gain rows) falls to 53 to 56 dB)
- follower_headroom_pixel at fast_low_supply: 54.53 (the row holds the headroom case where it is tightest, ss, 1.62 V, -40 C; hot, the gain with 1.25 V in (the reset kick, above the 0.8 to 1.2 V range of the gain rows) falls to 53 to 56 dB)
- follower_headroom_transfer at slow_hot: 54.1 (as for the pixel follower)
- follower_headroom_transfer at fast_low_supply: 52.94 (as for the pixel follower)
- gain spread at all: -2.71 to +1.46% (the 10 mV line after a full-scale line at ff, 1.62 V, 105 C: F2's copy onto Cr starts from the previous line's level and keeps about 0.15 mV after its 0.75 us; the row itself (3%) is met)
