# Photon transfer

The photodiode integrates its charge on the pixel node, so the conversion gain is q/C_pd, and the
full well of a setting is its pixel full scale over that gain. We take C_pd from an AC probe of the
pixel node at tt with the bench's photodiode capacitor, the channel's reset device (off, its well
on vrst) and the pixel follower's input loaded by its sampling switch and Cb. The probe reads the
susceptance at 100 kHz at the pixel levels below.

| Pixel level (V) | C_pd (fF) |
|---|---|
| 1.200 | 20.52 |
| 1.150 | 20.56 |
| 1.100 | 20.60 |
| 1.050 | 20.64 |
| 1.000 | 20.69 |
| 0.900 | 20.82 |
| 0.800 | 21.11 |

Each setting uses the mean of C_pd over its own swing, from the 1.2 V reset level down to its full
scale, which is the charge held over that swing divided by the swing.

## Transfer curve

The temporal noise is the photon shot noise of the collected charge with the readout noise in
quadrature. The total adds the line FPN from the gain and offset spreads at tt of the fpn record's runs.
The readout noise is the model's at tt. It is the sum of six sampling events, each from a .noise
run of the blocks that take part in it, referred to the pixel node by the model's gain to the node
where it is sampled. Photodiode reset is excluded. The noise bench's estimate, from .noise of the
whole channel in each sampling configuration, is given beside it.

| Gain | Full scale (mV) | C_pd over the swing (fF) | Conversion gain (uV/e-) | Full well (e-) | Read noise, model (uV rms) | Read noise, noise bench (uV rms) | Read noise, model (e- rms) | Dynamic range (dB) |
|---|---|---|---|---|---|---|---|---|
| 1 | 400 | 20.73 | 7.73 | 51757 | 652.3 | 651.5 | 84.40 | 55.8 |
| 2 | 400 | 20.73 | 7.73 | 51757 | 368.4 | 372.4 | 47.66 | 60.7 |
| 4 | 300 | 20.65 | 7.76 | 38671 | 252.8 | 258.7 | 32.58 | 61.5 |
| 8 | 150 | 20.58 | 7.79 | 19266 | 221.7 | 221.8 | 28.48 | 56.6 |

![Temporal and total noise against signal at tt](ptc.png)

Dynamic range is the full well over the model's read noise. FPN is left out of it, because a
flat-field correction removes it.

## Run

The record was made by `make ptc` on commit 07b6f7270bbb1720db599bc4b285626ec6514db7, with no uncommitted changes
besides the record pages when the runs started and when the record was written, with these runs:

- `signoff sim build/records/ptc/records.toml pixel_cap model_noise noise --corner tt --out build/records/ptc/runs -j 6` (11 min)
- gain and offset spreads from the fpn record's runs on commit 07b6f7270bbb1720db599bc4b285626ec6514db7, 48 samples at tt, seeds 1 to 48 (model blocks) and 1 to 48 (offset)
- spreads run: `signoff sim build/records/fpn/records.toml model_blocks offset --corner tt --out build/records/fpn/runs -j 6 --samples 48`
