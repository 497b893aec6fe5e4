# Line fixed-pattern noise

Every column of a line has its own channel, so a uniform scene leaves a column-to-column spread
in the output. Referred to the pixel node, the spread at a signal S below the reset level is

    FPN(S) = sqrt(sigma_offset^2 + (S sigma_gain)^2)

where sigma_gain is the relative spread of the chain gain and sigma_offset that of the residual
offset. Both come from fixed-seed mismatch runs at the typical corner (tt, 1.8 V, 27 C).

- The gain spread is the model's. Each sample runs the block runs of the model bench (followers,
  holds, xin shares, the OTA and the capacitors of the extracted core) and the model composes the
  chain gain between 20% and 80% of full scale at each setting.
- The offset spread is a transistor figure. The offset bench converts a dark pixel through the whole
  channel at gain 8 and refers the output to the pixel node.

## Spreads

| Gain | Mean gain error (%) | Sigma of gain error (%) |
|---|---|---|
| 1 | +0.444 | 0.0420 |
| 2 | +0.410 | 0.0387 |
| 4 | +0.463 | 0.0354 |
| 8 | +0.431 | 0.0678 |

The residual offset at gain 8 has a mean of 374 uV and a sigma of 204.8 uV at the pixel node.
The mean is common to every column and does not add to the FPN.

## FPN at the pixel node

| Gain | Full scale (mV) | Dark (uV) | Half scale (uV) | Full scale (uV) | Dark (% FS) | Half scale (% FS) | Full scale (% FS) |
|---|---|---|---|---|---|---|---|
| 1 | 400 | 204.8 | 221.4 | 264.8 | 0.0512 | 0.0553 | 0.0662 |
| 2 | 400 | 204.8 | 219.0 | 256.9 | 0.0512 | 0.0548 | 0.0642 |
| 4 | 300 | 204.8 | 211.6 | 230.7 | 0.0683 | 0.0705 | 0.0769 |
| 8 | 150 | 204.8 | 211.1 | 228.7 | 0.1366 | 0.1407 | 0.1524 |

![Line FPN against signal](fpn.png)

## Limits of the record

- The offset was simulated at gain 8 only, and its sigma is applied at every gain. Parts of the
  offset that arise after the bank (the ph1e shorts, the OTA's finite gain) are fixed at the output,
  so at lower gains they weigh more at the pixel node and the dark FPN there may be larger than shown.
- The gain spread comes from block runs composed by the model, not from the transistor chain.
  The bench writes Cb from F1 and Cr and Cs from F2 through their own switches and drivers, around
  one xin, over every level on the same devices, and the signal level passes Cb and then Cs.
  The losses of those two holds add to a sigma of 0.025% at gain 8, against 0.064% for the gain-8 error
  without them. The two losses correlate at 0.38, and the gain-8 and gain-1 errors at 0.20.
- The gain and offset spreads come from separate mismatch draws, one in the model bench's block runs
  and one in the offset bench's channel, so the record cannot show a correlation between a column's
  gain and its offset. The formula above takes them as independent.
- Sigmas are sample standard deviations over the samples named below.

## Run

The record was made by `make fpn` on commit 07b6f7270bbb1720db599bc4b285626ec6514db7, with no uncommitted changes
besides the record pages when the runs started and when the record was written, with these runs:

- `signoff sim build/records/fpn/records.toml model_blocks offset --corner tt --out build/records/fpn/runs -j 6 --samples 48` (30 min)
- 48 samples at tt, seeds 1 to 48 for the model blocks and 1 to 48 for the offset bench
