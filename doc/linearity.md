# Linearity

The CDS stage is a capacitor ratio and is linear to first order, so the curvature of the channel
comes from the followers, the holds on Cb, Cr and Cs and the two xin shares of each level. The model
takes each of these as its large-signal transfer from the block runs of the model bench at the
corner, passes 41 pixel steps through the whole path and fits a line to the output. Steps span the
full scale of each setting (400 mV at gain 1, 400 mV at gain 2, 300 mV at gain 4, 150 mV at gain 8).

We give the largest deviation from that line in % of the 1.2 V output swing. The gain 1 column
beside it is the only transistor figure of this record. It comes from the linearity bench, which runs
the whole channel at gain 1 for six steps from 0 to 400 mV and fits its own line. The specification
holds that figure within 0.5% of the 1.2 V output full scale, the unit in which the nonlinearity_g1
row states it.

The model takes the stage as linear at each setting (its gain from the capacitors and the OTA's
gain between the two steps), so the OTA's gain over the output range and any charge injection that
depends on the signal are outside its curves.

## Nonlinearity

| Corner | Model g1 (% of 1.2 V) | Model g2 (% of 1.2 V) | Model g4 (% of 1.2 V) | Model g8 (% of 1.2 V) | Transistors g1 (% of 1.2 V) |
|---|---|---|---|---|---|
| tt | 0.0279 | 0.0559 | 0.0456 | 0.0415 | 0.0469 |
| slow | 0.0317 | 0.0634 | 0.0233 | 0.0218 | 0.0426 |
| fast | 0.0665 | 0.1330 | 0.1388 | 0.0462 | 0.0152 |
| worst | 0.0665 | 0.1330 | 0.1388 | 0.0462 | 0.0469 |

The curves at tt are plotted below. Those at slow and fast are in the table only.

![Deviation from the best-fit line at tt](linearity.png)

## Run

The record was made by `make linearity` on commit 07b6f7270bbb1720db599bc4b285626ec6514db7, with no uncommitted changes
besides the record pages when the runs started and when the record was written, with these runs:

- `signoff sim build/records/linearity/records.toml model_blocks linearity --corner tt,slow,fast --out build/records/linearity/runs -j 6` (3 min)
- corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 105 C), nominal devices with no mismatch
