# Linearity

The CDS stage is a capacitor ratio and is linear to first order, so the curvature of the channel
comes from the followers, the holds on Cb, Cr and Cs and the two xin shares of each level. The model
takes each of these as its large-signal transfer from the block runs of the model bench at the
corner, passes 41 pixel steps through the whole path and fits a line to the output. Steps span the
full scale of each setting (400 mV at gain 1, 400 mV at gain 2, 300 mV at gain 4, 150 mV at gain 8).

We give the largest deviation from that line in % of the 1.2 V output swing. The gain 1 column
beside it is the only transistor figure of this record. It comes from the linearity bench, which runs
the whole channel at gain 1 for six steps from 0 to 400 mV and fits its own line. The specification
holds that figure within 0.5% of full scale.

The model takes the stage as linear, so the OTA's gain over its output range and any charge
injection that depends on the signal are outside its figures.

## Nonlinearity

| Corner | Model g1 (%) | Model g2 (%) | Model g4 (%) | Model g8 (%) | Transistors g1 (%) |
|---|---|---|---|---|---|
| tt | 0.0277 | 0.0553 | 0.1262 | 0.0211 | 0.0408 |
| slow | 0.0364 | 0.0727 | 0.1025 | 0.0134 | 0.0341 |
| fast | 0.0191 | 0.0383 | 0.0641 | 0.0634 | 0.0340 |
| worst | 0.0364 | 0.0727 | 0.1262 | 0.0634 | 0.0408 |

The curves at tt are plotted below. Those at slow and fast are in the table only.

![Deviation from the best-fit line at tt](linearity.png)

## Run

The record was made by `make linearity` on tree 808ca30 with uncommitted changes (read as the runs started),
with these runs:

- `signoff sim build/records/linearity/records.toml model_blocks linearity --corner tt,slow,fast --out build/records/linearity/runs -j 3` (3 min)
- corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 105 C), nominal devices with no mismatch
