# carmine-column

carmine-column is a line-scan image sensor readout on SKY130, with 1.8 V devices only: a channel that takes the
pixel node to a differential output through correlated double sampling with a programmable gain of 1, 2, 4 or 8,
and a column readout that holds each channel's result and reads 64 channels through one output driver at
10 MS/s. The channel carries to SKY130 the 3.3 V readout of the paper on a linear CMOS photosensor with 3 um pixels
for push-broom satellite imaging (0.25 um CMOS, Elsevier, 2003), sections 2.2 to 2.5. The readout is a first cut,
met at typical.

```
 ibias ──► bias ──► nbias, pbias, ncas, pcas, vcmfb (to every amplifier)

 vrst ─┤reset├─ pix ──► F1 ──samp──► Cb ──rd_b──┐
      (pfet, well       │                        ├── xin ──► F2 ──┬─wr_r──► Cr
       on vrst)         │            Cr ──rd_r───┤    ▲           ├─wr_s──► Cs
 I_ph, C_pd ────────────┘            Cs ──rd_s───┘   pre (vrst)   └─rd──► plus bank ───► inn ┐
                                                             vcm ──rd──► minus bank ──► inp ┴─ OTA ──► outp, outn
                                                                              SC CMFB on vcm, vcmfb ┘

 channel k  outp ──hold──► A ┤Ch├ B ◄──hold_e── vref       (column_hold, one per channel,
            outn ──hold──► A ┤Ch├ B ◄──hold_e── vref        A clamped to vocm while Ch waits)
                           │          │
                  sel_k and ro_sel  sel_k and ro_sel
                           │          │
 64 columns ───── padp, padn        bus_ip, bus_in ──► output_driver ──► padp, padn ── 15 pF ── 50 Ohm ── 15 pF
                  (plate A)         (plate B)          (ro_rst ties the inputs to vref and joins the outputs)
```

The pixel follower F1 writes each level onto Cb, the transfer follower F2 copies it to Cr (reset) or Cs (signal)
and later reads it into the input bank of a fully differential switched-capacitor stage. During ph1 the stage
stores the OTA offset across its input and feedback capacitors and puts the feedback capacitors' output plates on
refp and refn, so a dark pixel reads refp - refn = -0.6 V and light moves the output toward +0.6 V. The column hold
tracks the stage outputs from 4.15 to 13.85 us of the line and keeps the result on a 1 pF pair. From 13.90 us the
scan reads the 64 holds, 100 ns each: the output driver is reset for one clock, then the selected pair is placed
around it for three, and the pads settle to the held difference. A SystemVerilog sequencer
(`rtl/carmine_sequencer.sv`) makes the phases and the scan on a 40 MHz clock, 800 clocks a line. Its reset acts at
once and is released on the clock, so every phase stays low while the supply comes up. A gain code belongs to the
line whose rst follows it. The sequencer captures it as that rst starts and applies it in the next line's ph1,
where that line is converted.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 76d0a03 (`signoff run` on both
configurations), worst over the tt, slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 105 C) corners unless the row
names a corner or a crossing. The [datasheet](doc/datasheet.md) gives every row with its minimum, typical and
maximum, generated from the same run. The CDS-gain core (OTA, CMFB, both banks with Cf, the stage switches and
their drivers) is simulated from its extracted layout (capacitance only) in every row that passes through it,
marked "extracted core"; the followers, sampling capacitors, reset device and bias are schematics with junction
areas and estimated wire loads. signoff's own table calls a row "schematic" whenever any of its cells is one.
"model" marks figures of the Python model, whose block runs are made in the same bench at the same corner. The same
rows at five more crossings of the specification's ranges are in [doc/crossings.md](doc/crossings.md), made by
`make crossings` on commit 1bf61e6, whose circuits are those of 76d0a03. There pm_reset misses at ss, 1.62 V, -40 C
with low resistors and capacitors (57.1 deg against 60), which stands in `signoff/pending`, and startup_cm misses
at slow_hot, the row startup_cm_slow_hot below; the follower headroom rows, judged at slow with their reason, read
52.7 to 55.3 dB at the two hot crossings at 1.62 V. The `.ci/run` of 76d0a03 ended in SIGNOFF OPEN for the channel,
whose only open rows are the pending ones below, and SIGNOFF PASS for the drawn core; the sequencer bench caught
all four planted faults.

| Row | Figure | Limit | Corner | Bench | From | Status |
|---|---|---|---|---|---|---|
| channel_typical, line error at gain 8 (5 lines) | +0.39 to +0.73% | within 3% | tt | frames | extracted core | met |
| channel_gain_change, the gain-1 line between gain-8 lines | -0.31% | within 3% | tt | frames | extracted core | met |
| channel_corners, full scale and 10 mV lines | +1.33% | within 3% | fast | line | extracted core | met |
| channel_fast_low_supply (ff, 1.62 V, 105 C) | -0.47% | within 3% | fast, 1.62 V | line | extracted core | met |
| line_after_overrange, 35 mV line after a 0.5 V line | +1.35% | within 2% | fast | line | extracted core | met |
| line_after_overrange at ff, 1.62 V, 105 C and ss, 1.62 V, 105 C | -0.28%, +0.41% | within 2% | crossings | line | extracted core | met |
| noise_g8 (.noise estimate plus kT/C) | 254.1 uV rms | 300 | fast | noise | extracted core | met |
| noise_g8_fast_low_supply | 280.0 uV rms | 300 | fast, 1.62 V | noise | extracted core | met |
| offset_g8, mean and 3 sigma, 24 samples | 1.67 mV | 2 mV | fast | offset | extracted core | met |
| gain_cds_g1 to g8, against the capacitor ratio | -0.26% | within 1% | slow | gain_cds | extracted core | met |
| gain_chain_g1 to g8, pixel to output | +1.46% | within 3% | tt | gain_chain | extracted core | met |
| gain_ratio_sigma, gain 8 over gain 1, 24 samples | 0.033% | 0.3% | slow | gain_ratio | extracted core | met |
| settling_g8, full-scale line 4 us after rd_s closes, Cs read through rd_s and F2 | -0.053 mV | 0.2 mV | slow | settling | extracted core | met |
| settling_g8 at ff, 1.62 V, 105 C, ss, 1.62 V, 105 C and tt, 1.62 V, 105 C | -0.025, -0.098, -0.104 mV | 0.2 mV | crossings | settling | extracted core | met |
| nonlinearity_g1 | 0.036% FS | 0.5% FS | slow | linearity | extracted core | met |
| power | 219.9 uW | 400 uW | tt | power | extracted core | met |
| pm_pixel to pm_common_mode | 61.2 deg (pm_reset) | 60 deg (45 for CM) | slow | stability | extracted core | met |
| startup_cm | -16.5 mV | 50 mV | fast | startup | extracted core | met |
| startup_cm_slow_hot | -63.9 mV | 50 mV | slow, 105 C | startup | extracted core | unmet, out of reach |
| startup_held_cm, sequencer held in reset until the supply is up | -15.5 mV | 50 mV | slow, 105 C | startup_held | extracted core | met |
| startup_held followers | -8.7 mV (transfer) | 20 mV | slow | startup_held | extracted core | met |
| pixel_swing_g1, top step of linearity | 408.2 to 411.3 mV | 400 to 420 mV | every corner | linearity | schematic | met |
| pixel_full_scale_g8 (line and frames) | 153.7 to 153.8 mV | 150 to 157.5 mV | every corner | line, frames | schematic | met |
| pixel_steps_gain_chain, eight steps against their names | +2.3 to +3.7% | 0 to +5% | every corner | gain_chain | schematic | met |
| model_agreement, model less transistors at gain 8 | -0.014, -0.052, -0.060 pp | within 0.2 pp | tt, slow, fast | model | model | met |
| model_stage_g8, model's stage gain against the gain_cds run | +0.044% | within 0.2% | slow | model | model | met |
| logic_failures, logic_unknowns | 0, 0 | 0 | | sequencer | RTL | met |
| flow_violations (routing, DRC, antenna, slew, capacitance, fanout) | 0 | 0 | | flow | RTL | met |
| flow_setup_slack (max RC), flow_hold_slack (min RC), 5% derate | 7.707, 0.121 ns | 0 ns | | flow | RTL | met |
| noise_g8_stretch | 254.1 uV rms | 200 | fast | noise | extracted core | missed (stretch) |
| psrr_stretch, at 100 kHz | 50.5 dB | 50 dB | fast | psrr | extracted core | met (stretch) |
| channel_readout_typical, lit less dark column at the pads against 8 times the pixel step | +0.48% | within 3% | tt | readout_chain | extracted core | met, first cut, typical |
| readout_settling, full scale after an opposite against an equal neighbour, sel 0.7 ns early and late | 0.0025 mV | 0.3 mV | slow | readout | schematic | met |
| readout_gain, readout_offset, readout_nonlinearity | -0.25%, -0.0018 mV, 0.0008% FS | 0.5%, 5 mV, 0.05% FS | fast, slow, tt | readout | schematic | met |
| hold_droop_readout over 10.3 us, at fast and ff, 1.62 V, 105 C | -0.031 mV | 0.3 mV | fast | column_hold | schematic | met |
| readout_select_ohm, readout_bus_off_ff | 1887 Ohm, 1.69 fF | 2300 Ohm, 3 fF | slow | column_hold | schematic | met |
| pm_readout, read loop at feedback factors 0.4 and 0.6 | 52.4 deg | 60 deg | slow | readout_loop | schematic | unmet, pending (first cut) |
| pm_readout_cm, readout_ugf | 64.6 deg, 63.9 MHz | 45 deg, 57 MHz | fast, tt | readout_loop | schematic | met |
| readout_a0 over vocm +- 0.3 V | 59.7 dB | 60 dB | fast | readout_driver | schematic | unmet, pending (first cut) |
| readout_supply, readout_gap | 2.82 mA, 1.56 ns | 3.5 mA, 1 ns | fast | readout_driver | schematic | met |

Readout noise at the lower gains, printed by the noise bench without a row, is 709.2, 395.3 and 263.8 uV rms at
gains 1, 2 and 4 at tt (870.2, 478.4 and 311.1 uV rms at fast). startup_cm_slow_hot
stays unmet and out of reach after three recorded attempts, which the row carries as out_of_reach. Its bench runs
the line phases through the supply ramp, so line 1's pixel is reset at 0.6 V and its conversion clips, and at
1.62 V a clipped output pair sits 64 mV below vcm, where no CMFB can move it. doc/design_notes.md gives the
attempts. The datasheet's power-up condition, the sequencer held in reset with its clock stopped until the supply
and references are up, is run by `startup_held`, whose rows hold at every corner and at that crossing.

The readout is a first cut. Its readout bench reads 16 of the 64 holds (each pattern once with sel 0.7 ns early and
once late) at every corner, and readout_chain runs two channels, the 64 holds, the driver and the sequencer from
reset to the read of the first scan, at typical only, because it takes most of a CI run's time. The driver misses
its read-loop margin at slow and its gain at fast (pending with their causes). readout_noise,
readout_channel_offset, startup_readout_cm, channel_readout and offset_g8_scan are not built yet and stand in
`signoff/pending`. With the column hold as its load the channel keeps every locked row; the settling row now takes
its final value where the hold freezes its charge (doc/design_notes.md, Readout).

The settling bench runs the whole channel at gain 8, so the stage is fed from Cs through rd_s and F2 for the whole
of ph2, as in use. It also prints the drift of the dark line's output over the same interval as dark_drift_mv,
without a row, because the specification's settling row is for a full-scale step: -0.29 mV at worst (ff, 1.62 V,
105 C), most of it from the 1 pS that ngspice puts across every junction (doc/design_notes.md, Switches).

Every bench that names a pixel level sets its photocurrent from C_pd measured in its own first line and prints
the steps that it reached, each held within 0 to +5% of its name by a pixel row. The pixel node is about 20.7 fF
at tt with the reset device and F1, and C_pd reads 17.8 to 23.9 fF over the corners in the benches' own first lines.

The model's records, too long for CI, are made by `make fpn`, `make linearity` and `make ptc` on commit 07b6f72,
each of which refuses a tree with uncommitted changes: line fixed-pattern noise from 48 mismatch samples
([doc/fpn.md](doc/fpn.md)), linearity at every gain and corner beside the transistor figure at gain 1
([doc/linearity.md](doc/linearity.md)), and the photon transfer curve with C_pd measured at the pixel node over
each gain's own swing and the model's own read noise ([doc/ptc.md](doc/ptc.md)).

The drawn core passes its own configuration: zero DRC errors in KLayout and in Magic, an LVS match, and the
planted layout fault caught by LVS (SIGNOFF PASS). The block rows that the design review asked for (switch
resistance at slow, hold droop at fast, xin capacitance, follower gain, headroom, settling and input capacitance,
phase-driver edges, OTA gain and unity-gain frequency) are all met; the datasheet gives each. What is not met is
listed, with its reason, in `signoff/pending`, which `make check` prints.

![layout of the CDS-gain core](doc/cds_core_layout.png)

## Sign-off

The project needs the `signoff` command on the path; it is the project's sign-off, and only a last line of SIGNOFF
PASS is signed off. `signoff run signoff/carmine.toml` judges the channel's benches against the locked limits in
`signoff/carmine.limits.toml` at every corner and mismatch sample, with the drawn core simulated from its
extraction and the followers, sampling capacitors, reset device and bias from their schematics. It also runs the
model bench against the transistor chain, the sequencer's self-checking Icarus bench and reset test, and the
sequencer through the stock OpenROAD flow, the readout's block benches and its readout and readout_chain benches,
and plants four faults: the CMFB refresh capacitors charged to vss (caught by startup_cm), the transfer follower's
mirror at minimum length (caught by the model's model_transfer_follower_gain), ph1 and ph2 without their gap
(caught by logic_failures) and a column hold whose select gate takes sel without ro_sel (caught by
readout_settling).
`signoff run signoff/cds_core.toml` checks the drawn core alone: DRC in KLayout and Magic, LVS against its
schematic, its gain on the extracted layout, and the planted layout fault. While rows stand in `signoff/pending`
a run ends in SIGNOFF OPEN. `signoff run signoff/carmine.toml --release` applies the release bars, under which
only a row with out_of_reach may stand unmet. On a clean clone of 557b0b3 it ended in SIGNOFF OPEN with exit 0,
with startup_cm_slow_hot, which carries the records of its three attempts, the only open row.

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
The machine must have ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and the
stock flow under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and `signoff`. `.ci/run` installs the plain
utilities and runs `make check`.

![output step against pixel step](doc/frames_tt.png)

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (pixel_follower, transfer_follower, tgate, tgate_min, tgate_hold, phase_driver, cds_ota, cds_cmfb, cds_bank, bias), the readout's cells (column_hold, output_driver), the drawn core's schematic `cds_core`, the symbols it places, and an rc file that adds this folder to the kit's |
| `layout/` | `cds_core.tcl`, the Magic script that draws the CDS-gain core, and `render.py`, which draws doc/cds_core_layout.png from its GDS |
| `spice/` | `carmine_channel`, the channel above the cells, and `carmine_readout`, 64 column holds on their buses with the output driver, written by `carmine/readout_netlist.py` |
| `rtl/` | phase sequencer and column scan |
| `flow/` | the sequencer's configuration, constraints and hooks for the stock OpenROAD flow on sky130hd |
| `benches/` | ngspice decks; the noise, model, sequencer and flow command benches; the psrr fit; `common/` holds levels, phases and loads, `records/` the decks of the model's records |
| `carmine/` | the model (`model.py`), its records, the datasheet table and curves, and the measurement code: figure parsing, ngspice runs, sine fit, noise integration, the frames plot, the crossings table |
| `tests/` | pytest for the model and the measurement code, `cases/` with its own inputs, and `faults/` with the planted fault patches |
| `signoff/` | `carmine.toml` (the channel, kind models) and `cds_core.toml` (the drawn core, kind analog), each with its locked limits, and `pending` |
| `doc/` | datasheet, design review table, design notes, the crossings table, the model's records, plots |

## Ports and timing

The ports of `carmine_channel`, `carmine_readout` and the sequencer, the line timing with the column scan, the
gain settings and the power-up condition are in the [datasheet](doc/datasheet.md).

## Run time

Seconds of each bench in the `.ci/run` on a clean clone of commit 76d0a03, from each run's files (deck or
command written to log closed) and summed over its runs, one ngspice thread a run, up to eight at once on an
otherwise idle 8-core machine. The two configurations run side by side. The whole `.ci/run` took 38.9 minutes of
wall time (the channel's benches 25.6 minutes, its four planted faults 12.2 minutes after them), and the benches
147 CPU-minutes together, so the 30-minute aim is missed. The two readout benches alone take 32 CPU-minutes, and
every channel bench carries a column hold as its load. The `flow` bench's KLayout DRC stage, with the front-end
rules on one thread, took 423 of its 565 s. The benches that run the sequencer in d_cosim take its clock from
inside the wrapper, not from an analog clock source, whose breakpoints made them several times slower
(doc/design_notes.md, Tools).

| Bench | Runs | Seconds a run | Seconds |
|---|---|---|---|
| gain_ratio (24 samples at 3 corners) | 72 | 20 | 1420 |
| offset (24 samples at 3 corners) | 72 | 19 | 1347 |
| readout (64 holds, 16 read, 3 corners) | 3 | 408 | 1224 |
| line (sequencer in d_cosim, 3 corners and 2 crossing runs) | 5 | 150 | 749 |
| readout_chain (two channels, 64 holds and the sequencer, typical) | 1 | 701 | 701 |
| noise (gains 1 to 8 at tt and fast, gain 8 elsewhere) | 4 | 149 | 595 |
| flow (two threads) | 1 | 565 | 565 |
| model (block runs with the transistor chain beside them) | 3 | 128 | 384 |
| follower | 5 | 69 | 347 |
| gain_chain | 4 | 64 | 255 |
| settling (whole channel, 3 corners and 3 crossing runs) | 6 | 34 | 201 |
| frames (sequencer in d_cosim) | 1 | 177 | 177 |
| linearity, startup_held, stability, gain_cds, psrr, startup, power | 21 | 35 | 724 |
| column_hold, readout_driver, readout_loop | 10 | 12 | 117 |
| ota, sequencer, driver, xin, hold, tgate | 14 | under 7 | 22 |

The drawn core's own configuration (DRC, LVS, extraction, core_gain_g8 at three corners and the layout fault)
runs beside the channel's, and its checks add up to about two minutes (123 s).
