# carmine-column

carmine-column is a one-channel readout for a line-scan image sensor on SKY130, with 1.8 V devices only. It takes
the pixel node to a differential output through correlated double sampling with a programmable gain of 1, 2, 4
or 8. It carries to SKY130 the 3.3 V readout of the paper on a linear CMOS photosensor with 3 um pixels for
push-broom satellite imaging (0.25 um CMOS, Elsevier, 2003), sections 2.2 to 2.5.

```
 ibias ──► bias ──► nbias, pbias, ncas, pcas, vcmfb (to every amplifier)

 vrst ─┤reset├─ pix ──► F1 ──samp──► Cb ──rd_b──┐
      (pfet, well       │                        ├── xin ──► F2 ──┬─wr_r──► Cr
       on vrst)         │            Cr ──rd_r───┤    ▲           ├─wr_s──► Cs
 I_ph, C_pd ────────────┘            Cs ──rd_s───┘   pre (vrst)   └─rd──► plus bank ───► inn ┐
                                                             vcm ──rd──► minus bank ──► inp ┴─ OTA ──► outp, outn
                                                                              SC CMFB on vcm, vcmfb ┘
```

The pixel follower F1 writes each level onto Cb, the transfer follower F2 copies it to Cr (reset) or Cs (signal)
and later reads it into the input bank of a fully differential switched-capacitor stage. During ph1 the stage
stores the OTA offset across its input and feedback capacitors and puts the feedback capacitors' output plates on
refp and refn, so a dark pixel reads refp - refn = -0.6 V and light moves the output toward +0.6 V. A SystemVerilog
sequencer (`rtl/carmine_sequencer.sv`) makes the phases on a 20 MHz clock, 400 clocks a line. A gain code belongs
to the line whose rst follows it. The sequencer captures it as that rst starts and applies it in the next line's
ph1, where that line is converted.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 2d183d3 (`signoff run` on both
configurations), worst over the tt, slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 105 C) corners unless the row
names a corner or a crossing. The CDS-gain core (OTA, CMFB, both banks with Cf, the stage switches and their
drivers) is simulated from its extracted layout (capacitance only) in every row that passes through it, marked
"extracted core"; the followers, sampling capacitors, reset device and bias are schematics with junction areas and
estimated wire loads. signoff's own table calls a row "schematic" whenever any of its cells is one. No figure is
from the model, which is not built yet. The same rows at five more crossings of the specification's ranges are
in [doc/crossings.md](doc/crossings.md), made by `make crossings` on commit ad44670, whose circuits are those of
2d183d3.

| Row | Figure | Limit | Corner | Bench | From | Status |
|---|---|---|---|---|---|---|
| channel_typical, line error at gain 8 (5 lines) | -0.03 to +0.33% | within 3% | tt | frames | extracted core | met |
| channel_gain_change, the gain-1 line between gain-8 lines | -0.76% | within 3% | tt | frames | extracted core | met |
| channel_corners, full scale and 10 mV lines | +0.03 to +0.94% | within 3% | fast | line | extracted core | met |
| channel_slow_hot (ss, 1.62 V, 105 C) | +0.17 to +0.19% | within 3% | slow, 105 C | line | extracted core | met |
| channel_fast_low_supply (ff, 1.62 V, 105 C) | -0.75% (10 mV line), -0.53% (full scale) | within 3% | fast, 1.62 V | line | extracted core | met |
| noise_g8 (.noise estimate plus kT/C) | 249.6 uV rms | 300 | fast | noise | extracted core | met |
| noise_g8_fast_low_supply | 281.2 uV rms | 300 | fast, 1.62 V | noise | extracted core | met |
| offset_g8, mean and 3 sigma, 24 samples | 1.67 mV | 2 mV | fast | offset | extracted core | met |
| gain_cds_g1 to g8, against the capacitor ratio | -0.30% | within 1% | slow | gain_cds | extracted core | met |
| core_gain_g8, the drawn core alone | -0.19% | within 1% | slow | gain_cds (cds_core) | extracted | met |
| gain_chain_g1 to g8, pixel to output | +1.00% | within 3% | tt | gain_chain | extracted core | met |
| gain_chain_g8_slow_hot | +0.33% | within 3% | slow, 105 C | gain_chain | extracted core | met |
| gain_ratio_sigma, gain 8 over gain 1, 24 samples | 0.036% | 0.3% | slow | gain_ratio | extracted core | met |
| settling_g8, 4 us after rd_s closes | 0.0016 mV | 0.2 mV | slow | settling | extracted core | met |
| settling_g8_fast_low_supply | 0.071 mV | 0.2 mV | fast, 1.62 V | settling | extracted core | met |
| nonlinearity_g1 | 0.041% FS | 0.5% FS | tt | linearity | extracted core | met |
| power | 220.0 uW | 400 uW | tt | power | extracted core | met |
| pm_pixel, pm_transfer | 81.3, 71.6 deg | 60 deg | fast | stability | schematic | met |
| pm_amplify, pm_reset | 88.7, 75.8 deg | 60 deg | fast | stability | extracted core | met |
| pm_common_mode | 84.2 deg | 45 deg | slow | stability | extracted core | met |
| startup_cm | 17.6 mV | 50 mV | slow | startup | extracted core | met |
| startup_pixel_follower, startup_transfer_follower | -8.3, -8.8 mV | within 20 mV | slow | startup | schematic | met |
| startup_cm_slow_hot | -62.8 mV | 50 mV | slow, 105 C | startup | extracted core | missed, pending |
| follower_a0_pixel, follower_a0_transfer | 63.1, 63.3 dB | 56 dB | fast, slow | follower | schematic | met |
| follower A0 at the hot crossings | 57.4 dB | 56 dB | fast, 1.62 V | follower | schematic | met |
| follower_headroom_pixel, _transfer (1.25 V in) | 61.3, 61.1 dB | 56 dB | slow | follower | schematic | met |
| ota_a0 over 0.532 to 1.168 V | 72.9 dB (71.1 dB at fast, 1.62 V) | 70 dB | slow | ota | schematic | met |
| ota_tail_margin | 73.0 mV | 50 mV | slow | ota | schematic | met |
| noise_g8_stretch | 249.6 uV rms | 200 | fast | noise | extracted core | missed (stretch) |
| psrr_stretch, at 100 kHz | 59.7 dB | 50 dB | fast | psrr | extracted core | met (stretch) |
| model_agreement, logic_*, flow_* | | | | | | not built, pending |

Over the corners and crossings of doc/crossings.md the channel and gain_chain rows read -0.75% to +1.34%, inside
the 2% spread that the gain budget allows itself. startup_cm_slow_hot stays unmet after three recorded attempts.
Its bench runs the line phases through the supply ramp, so line 1's pixel is reset at 0.6 V and its conversion
clips, and at 1.62 V a clipped output pair sits 62 mV below vcm, where no CMFB can move it. doc/design_notes.md
gives the attempts. With the phases started 1 us after the ramp, as a sequencer held in reset until the supply is
up would start them, the same crossing read -18 mV in a scratch run of `startup` that the design notes describe.

The drawn core passes its own configuration: zero DRC errors in KLayout and in Magic, an LVS match, and the
planted layout fault caught by LVS (SIGNOFF PASS). The block rows that the design review asked for (switch
resistance at slow, hold droop at fast, xin capacitance, follower settling and input capacitance, phase-driver
edges, OTA unity-gain frequency) are all met; `signoff run` prints them. What is not met or not built is listed,
with its reason, in `signoff/pending`, which `make check` prints.

![layout of the CDS-gain core](doc/cds_core_layout.png)

## Sign-off

The project needs the `signoff` command on the path; it is the project's sign-off, and only a last line of SIGNOFF
PASS is signed off. `signoff run signoff/carmine.toml` judges the channel's benches against the locked limits in
`signoff/carmine.limits.toml` at every corner and mismatch sample, with the drawn core simulated from its
extraction and the followers, sampling capacitors, reset device and bias from their schematics. It also runs the
model bench against the transistor chain, the sequencer's self-checking Icarus bench and reset test, and the
sequencer through the stock OpenROAD flow, and plants three faults: the CMFB refresh capacitors charged to vss
(caught by startup_cm), the transfer follower's mirror at minimum length (caught by the model's
model_transfer_follower_gain) and ph1 and ph2 without their gap (caught by logic_failures).
`signoff run signoff/cds_core.toml` checks the drawn core alone: DRC in KLayout and Magic, LVS against its
schematic, its gain on the extracted layout, and the planted layout fault. While rows stand in `signoff/pending`
a run ends in SIGNOFF OPEN.

## Use

```
make sim         # frames bench at typical: whole channel from the sequencer, prints each line, writes doc/frames_tt.png
make crossings   # each block's shortest bench at the corners and crossings, writes doc/crossings.md (not in CI)
make layout_png  # draws doc/cds_core_layout.png from the core's GDS
make datasheet RUN="..."  # the datasheet's tables and curves from the last whole signoff run, naming that run
make fpn         # model record: line fixed-pattern noise from block mismatch runs (not in CI)
make linearity   # model record: linearity over the swing at every gain (not in CI)
make ptc         # model record: photon transfer curve at each gain (not in CI)
make check       # what CI runs: netlists, layout, tests, signoff run on every configuration, the pending list
```

`make` builds the netlists from the xschem schematics into `build/netlist/`, draws the core with Magic into
`build/layout/cds_core.gds` (the GDS is built, never committed), compiles the sequencer for ngspice's d_cosim into
`build/sequencer.vvp`, and makes a Python environment in `build/venv` with numpy, scipy, pytest and matplotlib.
The machine must have ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` and `signoff`. `.ci/run` installs the plain utilities and runs `make check`.

![output step against pixel step](doc/frames_tt.png)

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (pixel_follower, transfer_follower, tgate, tgate_min, tgate_hold, phase_driver, cds_ota, cds_cmfb, cds_bank, bias), the drawn core's schematic `cds_core`, the symbols it places, and an rc file that adds this folder to the kit's |
| `layout/` | `cds_core.tcl`, the Magic script that draws the CDS-gain core, and `render.py`, which draws doc/cds_core_layout.png from its GDS |
| `spice/` | `carmine_channel`, the channel above the cells |
| `rtl/` | phase sequencer |
| `flow/` | the sequencer's configuration, constraints and hooks for the stock OpenROAD flow on sky130hd |
| `benches/` | ngspice decks; the noise, model, sequencer and flow command benches; the psrr fit; `common/` holds levels, phases and loads, `records/` the decks of the model's records |
| `carmine/` | the model (`model.py`), its records, the datasheet table and curves, and the measurement code: figure parsing, ngspice runs, sine fit, noise integration, the frames plot, the crossings table |
| `tests/` | pytest for the model and the measurement code, `cases/` with its own inputs, and `faults/` with the planted fault patches |
| `signoff/` | `carmine.toml` (the channel, kind models) and `cds_core.toml` (the drawn core, kind analog), each with its locked limits, and `pending` |
| `doc/` | datasheet, design review table, design notes, the crossings table, the model's records, plots |

## Ports and timing

The ports of `carmine_channel` and of the sequencer, the line timing, the gain settings and the power-up
condition are in the [datasheet](doc/datasheet.md).

## Run time

Seconds of each bench in the `.ci/run` of the results above, from each run's files (deck written to log closed)
and summed over its runs, one ngspice thread a run, up to eight at once on an otherwise idle 8-core machine. The
whole `.ci/run` took 20.6 minutes of wall time, and the benches 131 minutes together, so on two cores it would
take about 70 minutes. The mismatch benches run two to three times slower than on the first cut's schematic core.

| Bench | Runs | Seconds a run | Seconds |
|---|---|---|---|
| offset (24 samples at 3 corners) | 72 | 27 | 1941 |
| gain_ratio (24 samples at 3 corners) | 72 | 25 | 1804 |
| line (sequencer in d_cosim, 3 corners and 2 crossing rows) | 5 | 315 | 1577 |
| frames (sequencer in d_cosim) | 1 | 609 | 609 |
| follower | 5 | 93 | 466 |
| noise | 4 | 103 | 411 |
| gain_chain | 4 | 76 | 305 |
| linearity | 3 | 64 | 191 |
| stability | 3 | 58 | 174 |
| gain_cds, settling, psrr, startup, power | 15 | 24 | 366 |
| xin, ota, driver, hold, tgate | 13 | under 2 | 17 |

The drawn core's own configuration (DRC, LVS, extraction, core_gain_g8 at three corners and the layout fault) adds
about three minutes.
