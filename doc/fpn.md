# Line fixed-pattern noise

Every column of a line has its own channel, so a uniform scene leaves a column-to-column spread
in the output. Referred to the pixel node, the spread at a signal S below the reset level is

    FPN(S) = sqrt(sigma_offset^2 + (S sigma_gain)^2)

where sigma_gain is the relative spread of the chain gain and sigma_offset that of the residual
offset. Both come from fixed-seed mismatch runs at the typical corner (tt, 1.8 V, 27 C).

- The gain spread is the model's. Each sample runs the block benches of the model bench (followers,
  holds, xin shares and the CDS stage, with the extracted core) and the model composes the chain
  gain between 20% and 80% of full scale at each setting.
- The offset spread is a transistor figure. The offset bench converts a dark pixel through the whole
  channel at gain 8 and refers the output to the pixel node.

## Spreads

| Gain | Mean gain error (%) | Sigma of gain error (%) |
|---|---|---|
| 1 | +0.854 | 0.0600 |
| 2 | +0.861 | 0.0553 |
| 4 | +0.590 | 0.0452 |
| 8 | +0.349 | 0.0352 |

The residual offset at gain 8 has a mean of 375 uV and a sigma of 204.8 uV at the pixel node.
The mean is common to every column and does not add to the FPN.

## FPN at the pixel node

| Gain | Full scale (mV) | Dark (uV) | Half scale (uV) | Full scale (uV) | Dark (% FS) | Half scale (% FS) | Full scale (% FS) |
|---|---|---|---|---|---|---|---|
| 1 | 400 | 204.8 | 237.3 | 315.5 | 0.0512 | 0.0593 | 0.0789 |
| 2 | 400 | 204.8 | 232.8 | 301.6 | 0.0512 | 0.0582 | 0.0754 |
| 4 | 300 | 204.8 | 215.7 | 245.6 | 0.0683 | 0.0719 | 0.0819 |
| 8 | 150 | 204.8 | 206.5 | 211.5 | 0.1365 | 0.1376 | 0.1410 |

![Line FPN against signal](fpn.png)

## Limits of the record

- The offset was simulated at gain 8 only, and its sigma is applied at every gain. Parts of the
  offset that arise after the bank (the ph1e shorts, the OTA's finite gain) are fixed at the output,
  so at lower gains they weigh more at the pixel node and the dark FPN there may be larger than shown.
- The gain spread comes from block runs composed by the model, not from the transistor chain.
  The bench simulates Cb, Cr and Cs with their own switches around one xin and one F2, over every
  level on the same devices, and the signal level passes Cb and then Cs. The losses of those two
  holds add to a sigma of 0.023% at gain 8, against 0.028% for the gain-8 error
  without them. The two losses correlate at 0.42, and the gain-8 and gain-1 errors at 0.36.
- Sigmas are sample standard deviations over the samples named below.

## Run

The record was made by `make fpn` on tree 808ca30 (read as the runs started),
with these runs:

- `signoff sim build/records/fpn/records.toml model_blocks offset --corner tt --out build/records/fpn/runs -j 3 --samples 48` (35 min)
- 48 samples at tt, seeds 1 to 48 for the model blocks and 1 to 48 for the offset bench
