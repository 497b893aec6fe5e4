# Photon transfer

The photodiode integrates its charge on the pixel node, so the conversion gain is q/C_pd, and the
full well of a setting is its pixel full scale over that gain. We take C_pd from an AC probe of the
pixel node at tt with the bench's photodiode capacitor, the channel's reset device (off, its well
on vrst) and the pixel follower's input loaded by its sampling switch and Cb. The probe reads the
susceptance at 100 kHz at five pixel levels. The conversion gain uses the mean over the swing, which
is the charge held over the swing divided by the swing.

| Pixel level (V) | C_pd (fF) |
|---|---|
| 1.200 | 22.31 |
| 1.100 | 22.38 |
| 1.000 | 22.48 |
| 0.900 | 22.61 |
| 0.800 | 22.90 |

The mean over the swing is 22.52 fF, so the conversion gain is 7.12 uV/e-.

## Transfer curve

The temporal noise is the photon shot noise of the collected charge with the readout noise in
quadrature. The total adds the line FPN from the gain and offset spreads at tt of the fpn record's runs.
Readout noise is the noise bench's estimate at tt from .noise in each sampling configuration plus
sampling kT/C, referred to the pixel node with photodiode reset excluded, at each gain.

| Gain | Full scale (mV) | Full well (e-) | Read noise (uV rms) | Read noise (e- rms) | Dynamic range (dB) |
|---|---|---|---|---|---|
| 1 | 400 | 56215 | 651.0 | 91.49 | 55.8 |
| 2 | 400 | 56215 | 371.6 | 52.22 | 60.6 |
| 4 | 300 | 42161 | 257.6 | 36.20 | 61.3 |
| 8 | 150 | 21081 | 220.5 | 30.99 | 56.7 |

![Temporal and total noise against signal at tt](ptc.png)

Dynamic range is the full well over the read noise. FPN is left out of it, because a flat-field
correction removes it.

## Run

The record was made by `make ptc` on tree 808ca30 with uncommitted changes (read as the runs started),
with these runs:

- `signoff sim build/records/ptc/records.toml pixel_cap noise --corner tt --out build/records/ptc/runs -j 3` (6 min)
- gain and offset spreads from the fpn record's runs on tree 808ca30, 48 samples at tt, seeds 1 to 48 (model blocks) and 1 to 48 (offset)
- spreads run: `signoff sim build/records/fpn/records.toml model_blocks offset --corner tt --out build/records/fpn/runs -j 3 --samples 48`
