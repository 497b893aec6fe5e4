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
sequencer (`rtl/carmine_sequencer.sv`) makes the phases on a 20 MHz clock, 400 clocks a line.

## Results

Every figure below is from one full sign-off run, `signoff run signoff/carmine.toml` on commit 0c75058, worst
over the tt, slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 105 C) corners unless the row names one corner. The
interval check was added to the frames bench after that run, and its figure is from `make sim` on the commit that
added it; no later commit changes a circuit. Every figure is from the schematic, with junction areas and
estimated wire loads. No layout exists yet, so no figure is extracted, and no figure is from the model.

| Row | Figure | Limit | Corner | Bench | From | Status |
|---|---|---|---|---|---|---|
| channel_typical, line error at gain 8 | +0.32 to +0.99% | within 3% | tt | frames | schematic | met |
| channel_corners, line error at gain 8 | +1.93% | within 3% | fast | line | schematic | met |
| noise_g8, readout noise (.noise estimate plus kT/C) | 291.8 uV rms | 300 | fast | noise | schematic | met |
| offset_g8, mean and 3 sigma, 24 samples | 1.40 mV | 2 | fast | offset | schematic | met |
| gain_cds_g1 to g8, against the capacitor ratio | -0.41% | within 1% | tt | gain_cds | schematic | met |
| gain_chain_g1 to g8, pixel to output | +2.25% | within 3% | fast | gain_chain | schematic | met |
| gain_ratio_sigma, gain 8 over gain 1, 24 samples | 0.069% | 0.3% | slow | gain_ratio | schematic | met |
| settling_g8, 4 us after rd_s closes | 0.014 mV | 0.2 mV | fast | settling | schematic | met |
| nonlinearity_g1 | 0.095% FS | 0.5% FS | slow | linearity | schematic | met |
| power | 213.7 uW | 400 uW | tt | power | schematic | met |
| pm_pixel, pm_transfer | 77.2, 71.3 deg | 60 deg | fast | stability | schematic | met |
| pm_amplify, pm_reset | 89.0, 76.9 deg | 60 deg | fast | stability | schematic | met |
| pm_common_mode | 89.6 deg | 45 deg | fast | stability | schematic | met |
| startup_cm | 14.4 mV | 50 mV | slow | startup | schematic | met |
| cds_interval, pixel step against slope times the samp interval (14.0 us) | +0.22% | within 0.5% | tt | frames | schematic | met |
| noise_g8_stretch | 291.8 uV rms | 200 | fast | noise | schematic | missed (stretch) |
| psrr_stretch, at 100 kHz | 27.2 dB | 50 dB | slow | psrr | schematic | missed (stretch) |
| follower_a0_pixel, follower_a0_transfer | 35.9, 35.1 dB | 56 dB | slow, fast | follower | schematic | missed, pending |
| model_agreement, logic_*, flow_* | | | | |  | not built, pending |

The block rows that the design review asked for (switch resistance at slow, hold droop at fast, xin
capacitance, follower and OTA figures) are met except the follower gain; `signoff run` prints them all. What is
not met or not built is listed, with its reason, in `signoff/pending`, which `make check` prints.

## Sign-off

The project needs the `signoff` command on the path; it is the project's sign-off, and only a last line of SIGNOFF
PASS is signed off. `signoff run signoff/carmine.toml` judges the channel's benches against the locked limits in
`signoff/carmine.limits.toml` at every corner and mismatch sample, with the drawn core simulated from its
extraction and the followers, sampling capacitors, reset device and bias from their schematics, and plants the
CMFB fault. `signoff run signoff/cds_core.toml` checks the drawn core alone: DRC in KLayout and Magic, LVS against
its schematic, its gain on the extracted layout, and the planted layout fault. While rows stand in
`signoff/pending` a run ends in SIGNOFF OPEN.

## Use

```
make sim         # frames bench at typical: whole channel from the sequencer, prints each line, writes doc/frames_tt.png
make crossings   # each block's shortest bench at the corners and crossings, writes doc/crossings.md (not in CI)
make layout_png  # draws doc/cds_core_layout.png from the core's GDS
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
| `benches/` | ngspice decks, the noise command bench and the psrr fit; `common/` holds levels, phases and loads |
| `carmine/` | measurement code: figure parsing, sine fit, noise integration, the frames plot, the crossings table |
| `tests/` | pytest for the measurement code, `cases/` with its own inputs, and `faults/` with the planted fault patches |
| `signoff/` | `carmine.toml` (the channel, kind models) and `cds_core.toml` (the drawn core, kind analog), each with its locked limits, and `pending` |
| `doc/` | design review table, design notes, the crossings table, plots |

## Ports of carmine_channel

| Port | Use |
|---|---|
| vdd, vss | 1.62 to 1.98 V supply |
| ibias | 10 uA reference into the channel |
| vrst | pixel reset level (1.2 V), xin precharge, well of the reset pfet |
| pix | pixel node (photodiode and about 20.7 fF) |
| refp, refn | 0.55 V and 1.15 V, feedback capacitor plates in ph1 |
| vcm | 0.85 V, output common mode and bank reference |
| rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2 | full-swing phases from the sequencer |
| gain0 to gain3 | unit groups of 1, 1, 2 and 4 Cu on the plus bank line |
| outp, outn | differential output, valid from 4 us after rd_s closes until rd opens |

## Run time

Seconds of each bench in the full sign-off run above, summed over its runs, one ngspice thread a run on an 8-core
machine running up to eight at once (so a little above CPU time). The whole run took 6 min 18 s of wall time and
47 CPU minutes, planted fault included; on two cores it would take about 25 minutes.

| Bench | Runs | Seconds a run | Seconds |
|---|---|---|---|
| offset (24 samples at 3 corners) | 72 | 12 | 882 |
| gain_ratio (24 samples at 3 corners) | 72 | 12 | 828 |
| line (sequencer in d_cosim) | 3 | 125 | 376 |
| frames (sequencer in d_cosim) | 1 | 263 | 263 |
| gain_chain | 3 | 42 | 127 |
| linearity | 3 | 33 | 99 |
| noise | 3 | 25 | 74 |
| gain_cds | 3 | 19 | 56 |
| follower, psrr, startup, stability, settling | 15 | 10 | 128 |
| power, driver, ota, xin, hold, tgate | 12 | under 9 | 28 |
