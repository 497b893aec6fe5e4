# carmine-column datasheet

carmine-column reads one pixel of a line sensor into a differential voltage on SKY130, with 1.8 V devices only.
A unity-gain follower (F1) buffers the pixel node and writes its reset and signal levels onto a 1 pF MIM capacitor
Cb. A second follower (F2) copies each level to Cr or Cs and later reads it into the input bank of a fully
differential switched-capacitor stage, which takes the difference with a gain of 1, 2, 4 or 8. During ph1 the
stage stores its OTA offset across the input and feedback capacitors and puts the feedback capacitors' output
plates on refp and refn, so a dark pixel reads -0.6 V and light moves the output toward +0.6 V. The CDS of line n
runs while line n+1 integrates, so the only dead time is the pixel reset.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 105 C |
| ibias | input | 10 uA reference current into the bias cell |
| vrst | input | 1.2 V, pixel reset level, xin precharge and well of the reset pfet |
| pix | inout | pixel node: photodiode current on about 20.7 fF, 22.5 fF with the reset device and F1 ([ptc.md](ptc.md)) |
| refp, refn | input | 0.55 V and 1.15 V, set the dark output refp - refn = -0.6 V |
| vcm | input | 0.85 V, output common mode and minus-bank reference |
| rst, samp, pre, rd_b, wr_r, wr_s, rd_r, rd_s, rd, ph1e, ph1, ph2 | input | full-swing phases from the sequencer |
| gain0 to gain3 | input | unit groups of 1, 1, 2 and 4 Cu on the plus bank line (thermometer) |
| outp, outn | output | 1.2 V differential full scale around vcm, into the column hold of the readout |

The sequencer `carmine_sequencer` has a 40 MHz clock `clk`, an active-low reset `rst_n` that is asserted
asynchronously and released through a two-flop synchroniser, a two-bit `gain_code` (0 to 3 for gains 1, 2, 4 and
8), the twelve phases, `gain[3:0]`, a `line_start` strobe, and the readout's controls below.

| Port | Width | Use |
|---|---|---|
| hold | 1 | plate-A switches of every column hold (high = closed) |
| hold_e | 1 | plate-B switches to vref, open 50 ns before hold |
| sel | 64 | one-hot column token, moved on the falling clock edge |
| ro_read | 1 | output driver reads the selected column; low resets the driver |
| ro_valid | 1 | ADC sample strobe, last clock of each column |

The readout `carmine_readout` (spice/carmine_readout.spice) has the ports vdd, vss, ibias (10 uA into its own
bias cell), vref (0.45 V, plate B of the hold capacitors and input common mode of the output driver), vocm
(0.85 V, output common mode), padp and padn, then ro_read, hold and hold_e from the sequencer, the 64 channels'
outputs (outp0, outn0 to outp63, outn63) and sel0 to sel63. It drives the pads into 15 pF at each pin, then
50 Ohm to the ADC's 15 pF.

## Timing

A line is 20 us, 800 clocks of 25 ns at 40 MHz. Each output is registered and high on the clocks below (tick 0 is
the first clock of a line). Every channel phase starts and ends on an even clock, so the channel keeps its 50 ns
grid; the column scan uses every clock.

| Phase | High on ticks | Time (us) | Action |
|---|---|---|---|
| rst | 0 to 39 | 0.0 to 1.0 | pixel reset to vrst |
| samp | 44 to 77, 604 to 637 | 1.1 to 1.95, 15.1 to 15.95 | Cb takes the reset level, then the signal level; the two falling edges bound the 14 us CDS interval, each inside a read of the column scan |
| pre | 82 and 83, 162 and 163, 562 to 569, 644 and 645 | | xin to vrst before each read of a capacitor |
| rd_r, rd, ph1, ph1e | 86 to 159, 86 to 157, 86 to 157, 86 to 155 | 2.15 to 4.0 | F2 reads Cr of the previous line into the bank, OTA offset storage, new gain groups from tick 88 |
| ph2 | 162 to 83 of the next line | 4.05 to 2.1 | loop closed on the held reset charge |
| rd_s, rd | 166 to 559, 166 to 557 | 4.15 to 14.0 | F2 reads Cs; 4 us after rd_s closes a full-scale output is within 0.11 mV of the value that the column hold freezes at 13.80 us, and it is valid until rd opens at 13.95 us |
| hold, hold_e | 166 to 553, 166 to 551 | 4.15 to 13.85, 13.80 | the column holds track the stage outputs; plate B's switch opens first |
| rd_b, wr_r | 572 to 599, 572 to 597 | 14.3 to 15.0 | F2 copies the reset level from Cb to Cr |
| rd_b, wr_s | 648 to 679, 648 to 677 | 16.2 to 17.0 | F2 copies the signal level from Cb to Cs |

pre lasts 200 ns before the reset copy because F2 arrives there from the previous line's signal, which an
over-range line leaves below 0.7 V, and must settle before xin floats. Every write switch opens 50 ns before its
read switch.

The column scan reads the 64 held results of a line from 13.90 us of that line to 0.30 us of the next, 100 ns a
column. No scan runs in the first line after reset, whose hold carries no valid result.

| Output | High for column k | Time (us) | Action |
|---|---|---|---|
| ro_read | ticks 557 + 4k to 559 + 4k | 13.925 + 0.1k to 14.0 + 0.1k | low for the first clock of each column, which resets the output driver |
| ro_valid | tick 559 + 4k | 13.975 + 0.1k to 14.0 + 0.1k | the ADC takes the pads at its end |
| sel[k] | from the falling edge in tick 556 + 4k to the one in tick 560 + 4k | 13.9125 + 0.1k to 14.0125 + 0.1k | one-hot token, moved on the falling edge 12.5 ns from either edge of ro_read |

The phases of each pair below must never be high together, and at least 50 ns (two clocks) must separate the fall
of one from the rise of the other. The sequencer's self-checking testbench reads this table and checks every pair on
every clock, so a pair added here is checked.

| First phase | Second phase | Hazard of an overlap |
|---|---|---|
| rst | samp | the reset sample misses the reset switch's kick and kT/C, which CDS then cannot cancel |
| samp | rd_b | F1 drives xin and F2 through Cb while Cb samples |
| samp | pre | the charge that pre draws from vrst reaches the floating pix through the reset device's well while Cb samples it |
| pre | rd_b | pre shorts Cb to vrst |
| pre | rd_r | pre shorts Cr to vrst |
| pre | rd_s | pre shorts Cs to vrst |
| pre | rd | F2 drives the bank line toward vrst and moves the output |
| rd_b | rd_r | Cb and Cr share charge on xin |
| rd_b | rd_s | Cb and Cs share charge on xin |
| rd_r | rd_s | Cr and Cs share charge on xin |
| rd_b | rd | F2 drives Cb's level onto the bank line and moves the output |
| wr_r | wr_s | F2's output joins Cr to Cs |
| wr_r | rd_r | Cr joins F2's output to its own input |
| wr_s | rd_s | Cs joins F2's output to its own input |
| ph1 | ph2 | the Cf plates short ref+ and ref- to the OTA outputs |
| ph1e | ph2 | the input shorts discharge Cf and lose the stored offset |

Other pairs need no gap. The write switches share no node with Cb, and each write lies inside an rd_b, which the
samp and rd_b pair already keeps clear of samp. rd overlaps both ph1 and ph2 by design.

### Power-up

The sequencer must be held in reset (rst_n low) until vdd and vrst are up and settled. rst_n acts at once, without
a clock edge, so every phase is low and the gain groups hold gain 1 from power-up, before the clock runs. Its
release passes a two-flop synchroniser, so the first line starts on the third rising clock edge that sees rst_n
high. The first line after reset converts nothing, and the first valid output is that of the second line. A
sequencer that runs the phases through the supply ramp resets line 1's pixel at a partial vrst, and at 1.62 V and
105 C the clipped first conversion leaves the output common mode 63 mV from vcm at the end of line 2 (the
startup_cm_slow_hot row below, unmet and out of reach in the circuit). The startup_held rows run the condition
itself: the sequencer held in reset with its clock stopped until 1 us after a 2 us ramp of the supply and
references, then running.

## Gain settings

A gain code belongs to the line whose exposure starts with it. The sequencer captures it as that line's rst
begins and applies it at tick 88 (2.2 us), inside the ph1 of the next line, where that line is converted, so the bank
groups never move while a charge is held.

<!-- gains: generated by carmine/datasheet_runs.py -->
Readout noise from the `noise` bench in the .ci/run on a clean clone of commit 76d0a03.

| gain_code | gain[3:0] | Gain | Pixel full scale | Noise at tt | Noise at fast |
|---|---|---|---|---|---|
| 0 | 0001 | 1 | 0.4 V | 709.2 uV rms | 870.2 uV rms |
| 1 | 0011 | 2 | 0.4 V | 395.3 uV rms | 478.4 uV rms |
| 2 | 0111 | 4 | 0.3 V | 263.8 uV rms | 311.1 uV rms |
| 3 | 1111 | 8 | 0.15 V | 220.4 uV rms | 254.1 uV rms |
<!-- end of gains -->

The noise is an estimate from .noise in each sampling configuration plus the sampling kT/C, because
ngspice has no periodic noise analysis. The end-of-ph1 event grows as the gain falls, because the bank's noise is
divided by a smaller gain when it is referred to the pixel node.

## Performance

Every row of the specification and the project's own rows, with the figures of one whole sign-off run. "extracted
core" marks rows whose benches simulate the CDS-gain core from its extracted layout (capacitance only); the
followers, sampling capacitors, reset device and bias are schematics with junction areas and estimated wire
loads. "model" marks figures of the Python model, and "RTL" those of the sequencer's logic and flow.

<!-- rows: generated by carmine/datasheet.py -->
Figures from the .ci/run on a clean clone of commit 76d0a03. Typical is the value at tt, the mean where tt gives several. The worst value is the one nearest its limit, or furthest past it.

| Row | What it is | Limit | Min | Typical | Max | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|---|
| channel_typical | whole channel, several lines at gain 8 from the sequencer: each line's output step against 8 times its measured pixel step | -3 to 3 % | 0.387 | 0.5355 | 0.7277 | tt | extracted core | met |
| channel_corners | whole channel, one pipelined line at gain 8: output step against 8 times the pixel step | -3 to 3 % | 0.3739 | 0.549 | 1.332 | fast | extracted core | met |
| noise_g8 | readout noise at gain 8 referred to the pixel node, photodiode reset excluded (.noise estimate plus sampling kT/C) | at most 300 uV rms | 191.9 | 220.4 | 254.1 | fast | extracted core | met |
| offset_g8 | residual offset at gain 8 referred to the pixel node, against the ref- zero level, no trim: mean and 3 sigma | -2 to 2 mV | -0.378 | mean 0.3568, 3 sigma 0.7348 (24 samples) | 1.674 | fast | extracted core | met |
| gain_cds_g1 | CDS stage gain against its capacitor ratio, gain 1 | -1 to 1 % | -0.163 | -0.1363 | 0.000783 | slow | extracted core | met |
| gain_cds_g2 | CDS stage gain against its capacitor ratio, gain 2 | -1 to 1 % | -0.185 | -0.1118 | -0.06549 | slow | extracted core | met |
| gain_cds_g4 | CDS stage gain against its capacitor ratio, gain 4 | -1 to 1 % | -0.2621 | -0.1933 | -0.1698 | slow | extracted core | met |
| gain_cds_g8 | CDS stage gain against its capacitor ratio, gain 8 | -1 to 1 % | -0.184 | -0.103 | -0.07486 | slow | extracted core | met |
| gain_chain_g1 | gain from pixel node to output against 1 | -3 to 3 % | 1.201 | 1.429 | 1.429 | tt | extracted core | met |
| gain_chain_g2 | gain from pixel node to output against 2 | -3 to 3 % | 1.13 | 1.455 | 1.455 | tt | extracted core | met |
| gain_chain_g4 | gain from pixel node to output against 4 | -3 to 3 % | 0.8992 | 1.067 | 1.067 | tt | extracted core | met |
| gain_chain_g8 | gain from pixel node to output against 8 | -3 to 3 % | 0.5769 | 0.706 | 0.9571 | fast | extracted core | met |
| gain_ratio_sigma | sigma of the gain-8 to gain-1 ratio under mismatch, as a fraction of its mean | at most 0.003 | 0.0002429 | 0.0002429 (sigma/mean of 24 samples) | 0.0003267 | slow | extracted core | met |
| settling_g8 | differential output 4 us after the signal reaches the bank (rd_s closes), less its final value, full-scale step at gain 8 | -0.2 to 0.2 mV | -0.0532 | -0.0027 | 0.0109 | slow | extracted core | met |
| nonlinearity_g1 | largest deviation from the best-fit line, pixel node to output over the 0.4 V swing at gain 1, in % of 1.2 V | at most 0.5 % FS | 0.01102 | 0.03615 | 0.03637 | slow | extracted core | met |
| power | power per channel over a whole line, bias reference included | at most 400 uW | 219.9 | 219.9 | 219.9 | tt | extracted core | met |
| pm_pixel | pixel follower loop phase margin, worst over its loads | at least 60 deg | 81.31 | 83.32 | 85.22 | fast | extracted core | met |
| pm_transfer | transfer follower loop phase margin, worst over its loads | at least 60 deg | 71.63 | 74.8 | 78.37 | fast | extracted core | met |
| pm_amplify | OTA differential loop phase margin in the amplify phase, mux-line load | at least 60 deg | 88.37 | 89.9 | 108.3 | fast | extracted core | met |
| pm_reset | OTA differential loop phase margin in the reset phase (offset storage) | at least 60 deg | 61.16 | 77.36 | 77.36 | slow | extracted core | met |
| pm_common_mode | common-mode feedback loop phase margin | at least 45 deg | 79.28 | 88.45 | 88.59 | slow | extracted core | met |
| startup_cm | output common mode against vcm at the end of the second line after a supply ramp from zero | -50 to 50 mV | -16.5 | -4.925 | 11.39 | fast | extracted core | met |
| model_agreement | model against transistors on pixel-to-output gain error at gain 8, parameters from block runs at the same corner | -0.2 to 0.2 pp | -0.0597 | -0.014 | -0.014 | fast | model | met |
| logic_failures | self-checking sequencer bench against its reference model | at most 0 | 0 | 0 | 0 | tt | RTL | met |
| logic_unknowns | reset test in Icarus: outputs that are unknown after reset | at most 0 | 0 | 0 | 0 | tt | RTL | met |
| flow_violations | sequencer through the stock flow: routing, DRC and antenna violations | at most 0 | 0 | 0 | 0 | tt | RTL | met |
| flow_setup_slack | worst setup slack at the slow and fast library corners with a 5% derate | at least 0 ns | 7.707 | 7.707 | 7.707 | tt | RTL | met |
| flow_hold_slack | worst hold slack at the slow and fast library corners with a 5% derate | at least 0 ns | 0.121 | 0.121 | 0.121 | tt | RTL | met |
| core_gain_g8 | drawn CDS-gain core alone, extracted: gain at gain 8 against its capacitor ratio | -1 to 1 % | -0.1839 | -0.0907 | -0.068 | slow | extracted core | met |
| channel_slow_hot | whole channel at gain 8, slow and hot: output step against 8 times the pixel step | -3 to 3 % | 0.4375 | not at tt | 0.5921 | slow temp=105 | extracted core | met |
| channel_fast_low_supply | whole channel at gain 8, fast and hot at low supply: output step against 8 times the pixel step | -3 to 3 % | -0.4706 | not at tt | -0.05477 | fast vdd=1.62 | extracted core | met |
| gain_chain_g8_slow_hot | gain from pixel node to output against 8, slow and hot | -3 to 3 % | 0.6712 | not at tt | 0.6712 | slow temp=105 | extracted core | met |
| follower_a0_pixel_slow_hot | pixel follower open-loop gain over inputs 0.8 to 1.2 V, slow and hot | at least 56 dB | 59.56 | not at tt | 59.56 | slow temp=105 | schematic | met |
| follower_a0_transfer_slow_hot | transfer follower open-loop gain over inputs 0.8 to 1.2 V, slow and hot | at least 56 dB | 58.62 | not at tt | 58.62 | slow temp=105 | schematic | met |
| follower_a0_pixel_fast_low_supply | pixel follower open-loop gain over inputs 0.8 to 1.2 V, fast and hot at low supply | at least 56 dB | 58.35 | not at tt | 58.35 | fast vdd=1.62 | schematic | met |
| follower_a0_transfer_fast_low_supply | transfer follower open-loop gain over inputs 0.8 to 1.2 V, fast and hot at low supply | at least 56 dB | 57.44 | not at tt | 57.44 | fast vdd=1.62 | schematic | met |
| ota_a0_slow_hot | OTA differential gain over the whole output range, slow and hot | at least 70 dB | 71.58 | not at tt | 71.58 | slow temp=105 | schematic | met |
| ota_a0_fast_low_supply | OTA differential gain over the whole output range, fast and hot at low supply | at least 70 dB | 71 | not at tt | 71 | fast vdd=1.62 | schematic | met |
| settling_g8_fast_low_supply | settling of a full-scale step at gain 8, 4 us after rd_s closes, fast and hot at low supply | -0.2 to 0.2 mV | -0.0253 | not at tt | -0.0253 | fast vdd=1.62 | extracted core | met |
| settling_g8_slow_hot | settling of a full-scale step at gain 8, 4 us after rd_s closes, slow and hot | -0.2 to 0.2 mV | -0.0983 | not at tt | -0.0983 | slow temp=105 | extracted core | met |
| settling_g8_typical_hot_low_supply | settling of a full-scale step at gain 8, 4 us after rd_s closes, typical and hot at low supply | -0.2 to 0.2 mV | -0.1042 | not at tt | -0.1042 | tt temp=105 vdd=1.62 | extracted core | met |
| noise_g8_fast_low_supply | readout noise at gain 8 referred to the pixel node, fast and hot at low supply | at most 300 uV rms | 280 | not at tt | 280 | fast vdd=1.62 | extracted core | met |
| startup_cm_slow_hot | output common mode against vcm at the end of the second line after a supply ramp, slow and hot | -50 to 50 mV | -63.92 | not at tt | -63.92 | slow temp=105 | extracted core | unmet |
| startup_held_cm_slow_hot | output common mode against vcm at the end of the second line, sequencer held in reset until the supply is up, slow and hot | -50 to 50 mV | -15.47 | not at tt | -15.47 | slow temp=105 | extracted core | met |
| startup_held_pixel_follower_slow_hot | pixel follower output against pix at the end of the second line, sequencer held in reset, slow and hot | -20 to 20 mV | -2.823 | not at tt | -2.823 | slow temp=105 | extracted core | met |
| startup_held_transfer_follower_slow_hot | transfer follower output against xin at the end of the second line, sequencer held in reset, slow and hot | -20 to 20 mV | -3.72 | not at tt | -3.72 | slow temp=105 | extracted core | met |
| follower_a0_pixel | pixel follower open-loop gain, worst over inputs 0.8 to 1.2 V | at least 56 dB | 63.12 | 64.39 | 64.39 | fast | schematic | met |
| follower_a0_transfer | transfer follower open-loop gain, worst over inputs 0.8 to 1.2 V | at least 56 dB | 63.27 | 64.57 | 64.57 | slow | schematic | met |
| follower_headroom_pixel | pixel follower open-loop gain with 1.25 V in (reset level plus the reset switch's kick) | at least 56 dB | 61.34 | not at tt | 61.34 | slow | schematic | met |
| follower_headroom_transfer | transfer follower open-loop gain with 1.25 V in | at least 56 dB | 61.14 | not at tt | 61.14 | slow | schematic | met |
| ota_tail_margin | OTA tail Vds over its Vdsat at gain 8 full scale | at least 50 mV | 72.99 | not at tt | 72.99 | slow | schematic | met |
| follower_cin_transfer | effective input capacitance of the transfer follower | at most 2 fF | 0.6843 | 0.8162 | 1.239 | slow | schematic | met |
| follower_settling | transfer follower settling to 0.01% of a 0.4 V step into the eight bank units (about 4.2 pF) | at most 1000 ns | 653.9 | 654 | 684.6 | fast | schematic | met |
| tgate_resistance | on-resistance of the general switch over 0.55 to 1.25 V | at most 10 kOhm | 7.618 | not at tt | 7.618 | slow | schematic | met |
| tgate_hold_resistance | on-resistance of the hold switch over 0.55 to 1.25 V | at most 10 kOhm | 8.182 | not at tt | 8.182 | slow | schematic | met |
| hold_droop | droop difference between Cr and Cs over their hold, dark and full swing | at most 0.2 mV | 0.0189 | not at tt | 0.0189 | fast | schematic | met |
| xin_capacitance | total capacitance of the transfer follower input node with its switches and wire | at most 5 fF | 4.294 | 4.334 | 4.346 | slow | schematic | met |
| driver_edges | slowest 10 to 90% edge of a phase driver into six switches | at most 2 ns | 0.2918 | 0.2918 | 0.3859 | slow | schematic | met |
| ota_a0 | OTA differential gain, worst over outputs 0.55 to 1.15 V | at least 70 dB | 72.85 | 75.38 | 75.67 | slow | schematic | met |
| ota_ugf | OTA unity-gain frequency into the real load | at least 5 MHz | 14.89 | 15.71 | 20.98 | fast | schematic | met |
| cds_interval | measured pixel step against the pixel slope times the interval between the falling edges of samp | -0.5 to 0.5 % | 0.4633 | 0.4633 | 0.4633 | tt | extracted core | met |
| channel_gain_change | the line set for gain 1 between lines at gain 8, converted at its own gain: output step against its pixel step | -3 to 3 % | -0.3143 | -0.3143 | -0.3143 | tt | extracted core | met |
| startup_pixel_follower | pixel follower output against pix at the end of the second line after a supply ramp from zero | -20 to 20 mV | -8.264 | -3.738 | 1.808 | slow | extracted core | met |
| startup_transfer_follower | transfer follower output against xin at the end of the second line after a supply ramp from zero | -20 to 20 mV | -8.712 | -4.538 | 0.645 | slow | extracted core | met |
| startup_held_cm | output common mode against vcm at the end of the second line, sequencer held in reset until vdd and vrst are up | -50 to 50 mV | -14.7 | -7.888 | -0.1794 | fast | extracted core | met |
| startup_held_pixel_follower | pixel follower output against pix at the end of the second line, sequencer held in reset until the supply is up | -20 to 20 mV | -8.264 | -3.738 | 1.809 | slow | extracted core | met |
| startup_held_transfer_follower | transfer follower output against xin at the end of the second line, sequencer held in reset until the supply is up | -20 to 20 mV | -8.71 | -4.537 | 0.653 | slow | extracted core | met |
| startup_held_phases | rst, ph1 and ph2 while the sequencer is held in reset with its clock stopped, supply ramping | at most 0.1 V | 0.0000002639 | 0.00003014 | 0.00005206 | fast | extracted core | met |
| pixel_swing_g1 | top pixel step of the linearity bench, the 0.4 V swing | 400 to 420 mV | 408.2 | 409.7 | 411.3 | slow | extracted core | met |
| pixel_full_scale_g8 | pixel step of the full-scale line at gain 8 | 150 to 157.5 mV | 153.7 | 153.7 | 153.8 | slow | extracted core | met |
| pixel_full_scale_g8_frames | pixel step of the full-scale line at gain 8 in the frames bench | 150 to 157.5 mV | 153.7 | 153.7 | 153.7 | tt | extracted core | met |
| pixel_steps_gain_chain | each pixel step of the gain_chain bench (20% and 80% of full scale at each gain) against its named level | 0 to 5 % | 2.322 | 2.901 | 3.653 | fast | extracted core | met |
| pixel_small_step | pixel step of the 10 mV line at gain 8 over the dark line's step, which is leakage when hot | 10 to 10.5 mV | 10.14 | 10.28 | 10.28 | fast | extracted core | met |
| pixel_overrange_step | pixel step of the 0.5 V over-range line at gain 8 | 500 to 525 mV | 508 | 511.5 | 514.9 | slow | extracted core | met |
| pixel_after_overrange_step | pixel step of the line after the over-range line | 30 to 40 mV | 35.93 | 35.97 | 36.04 | fast | extracted core | met |
| line_after_overrange | a 35 mV line just after a 0.5 V over-range line at gain 8, held within the 2% gain spread: output step against 8 times its pixel step | -2 to 2 % | 0.5871 | 0.5871 | 1.354 | fast | extracted core | met |
| line_after_overrange_fast_low_supply | a 35 mV line just after a 0.5 V over-range line at gain 8, fast and hot at low supply | -2 to 2 % | -0.2811 | not at tt | -0.2811 | fast vdd=1.62 | extracted core | met |
| line_after_overrange_slow_hot | a 35 mV line just after a 0.5 V over-range line at gain 8, slow and hot | -2 to 2 % | 0.4137 | not at tt | 0.4137 | slow temp=105 | extracted core | met |
| model_pixel_follower_gain | pixel follower gain against 1 between the two gain-8 signal levels, from its DC transfer (56 dB of loop gain in the gain budget) | -0.16 to 0.16 % | -0.1054 | -0.0795 | -0.0778 | fast | model | met |
| model_transfer_follower_gain | transfer follower gain against 1 between the two gain-8 signal levels, from its DC transfer (56 dB of loop gain in the gain budget) | -0.16 to 0.16 % | -0.0967 | -0.0839 | -0.0839 | slow | model | met |
| model_chain_step_low | pixel step of the model bench's transistor chain at 20% of the gain-8 full scale, against its named 30 mV | 30 to 31.5 mV | 30.8 | 30.83 | 30.94 | fast | model | met |
| model_chain_step_high | pixel step of the model bench's transistor chain at 80% of the gain-8 full scale, against its named 120 mV | 120 to 126 mV | 123 | 123.1 | 123.1 | tt | model | met |
| model_stage_g8 | the model's stage gain at gain 8 (n Cu/Cf with the loop gain, capacitors from the extracted netlist, A0 from the OTA run) against the gain_cds block run | -0.2 to 0.2 % | 0.004 | 0.0122 | 0.0436 | slow | model | met |
| hold_droop_readout | held differential charge of one column hold over 10.3 us among a full-scale neighbour scan, as voltage across Ch | -0.3 to 0.3 mV | -0.03103 | not at tt | -0.03103 | fast | schematic | met |
| hold_droop_readout_fast_low_supply | held differential charge over 10.3 us among a full-scale neighbour scan, fast and hot at low supply | -0.3 to 0.3 mV | -0.03083 | not at tt | -0.03083 | fast vdd=1.62 | schematic | met |
| readout_select_ohm | plate-A select switch plus plate-B select switch, one side, over plate A at vocm +- 0.3 V | at most 2300 Ohm | 1887 | not at tt | 1887 | slow | schematic | met |
| readout_bus_off_ff | off capacitance of one plate-B select switch on the input bus | at most 3 fF | 1.432 | 1.57 | 1.686 | slow | schematic | met |
| pm_readout | phase margin of the read loop at feedback factors 0.4 and 0.6 into the pad load, select switches as 1.15 kOhm each | at least 60 deg | 52.44 | 62.33 | 70.48 | slow | schematic | unmet |
| pm_readout_cm | phase margin of the output driver's common-mode loop | at least 45 deg | 64.56 | 67.71 | 69.76 | fast | schematic | met |
| readout_ugf | output driver unity-gain frequency in the read loop at a feedback factor of 0.4 | at least 57 MHz | 63.91 | 63.91 | 65.89 | tt | schematic | met |
| readout_a0 | output driver differential gain, worst over outputs vocm +- 0.3 V | at least 60 dB | 59.68 | 65.45 | 65.54 | fast | schematic | unmet |
| readout_supply | output driver supply current over full-scale reads | at most 3.5 mA | 1.428 | 2.22 | 2.822 | fast | schematic | met |
| readout_gap | gap between ro_rst and ro_sel at both edges of ro_read | at least 1 ns | 1.559 | 2.117 | 3.219 | fast | schematic | met |
| readout_settling | a held full-scale channel read after a full-scale neighbour of the other sign, against the same level after an equal neighbour, sel early and late | -0.3 to 0.3 mV | -0.0023 | 0.0001 | 0.0025 | slow | schematic | met |
| readout_gain | pad difference between the two held full scales against 1.2 V | -0.5 to 0.5 % | -0.2477 | -0.1242 | -0.1077 | fast | schematic | met |
| readout_offset | pad difference of a dark held channel, common to the 64 channels of one output | -5 to 5 mV | -0.001765 | 0.000948 | 0.00109 | slow | schematic | met |
| readout_nonlinearity | largest deviation of five held levels from their straight line at the pads, in % of 1.2 V | at most 0.05 % FS | 0.0001013 | 0.0007266 | 0.0007498 | tt | schematic | met |
| channel_readout_typical | whole channel and readout from the sequencer at gain 8: pad difference at the ADC sample, lit less dark, against 8 times the pixel step | -3 to 3 % | 0.4826 | 0.4826 | 0.4826 | tt | extracted core | met |
| pixel_full_scale_settling | pixel step of the full-scale line of the settling bench | 150 to 157.5 mV | 153.7 | 153.7 | 153.8 | slow | extracted core | met |
| noise_g8_stretch | readout noise at gain 8, stretch | at most 200 uV rms | 191.9 | 220.4 | 254.1 | fast | extracted core | stretch missed |
| psrr_stretch | differential supply rejection at 100 kHz, gain 8, referred to the pixel node | at least 50 dB | 50.51 | 53.14 | 58.61 | fast | extracted core | stretch met |
<!-- end of rows -->

startup_cm_slow_hot is unmet after three recorded attempts (doc/design_notes.md, OTA and bias). noise_g8_stretch
is a stretch goal and is missed.

## Curves

<!-- curves: generated by carmine/datasheet_runs.py -->
The curves below are drawn by `make datasheet` from the `gain_chain`, `settling` and `noise` runs of the .ci/run on a clean clone of commit 76d0a03.
<!-- end of curves -->

Output step against pixel step at each gain, from `gain_chain` at tt (two steps a gain, 20% and 80% of full scale,
each taken from the zero level of its pair; lines are the ideal gains):

![output against pixel step at each gain](gain_steps_tt.png)

Readout noise by sampling event at gain 8, from `noise` at tt and fast:

![noise by event](noise_events.png)

Settling of a full-scale step at gain 8 in the whole channel, with Cs read through rd_s and F2, from `settling` at
tt. The error is taken against the output where the column hold freezes it, 13.79 us into the line (the grey band is
the 0.2 mV row):

![settling at gain 8](settling_g8.png)

Photon transfer at each gain from the model (doc/ptc.md):

![photon transfer](ptc.png)

The drawn CDS-gain core:

![layout of the CDS-gain core](cds_core_layout.png)


## Model

The model in `carmine/model.py` takes the chain's gain as the product of the slopes of its passes between two
pixel levels (20% and 80% of full scale) along the signal's path: F1, the hold on Cb, the xin share of the copy,
F2, the hold on Cs, the xin share of the read, F2 again, and the stage's n Cu/Cf with its finite loop gain. The
reset level takes Cr in place of Cs, and the difference of the two paths gives the model's offset. The `model`
bench measures each block at the corner it is given: the followers' DC transfers with their loads, the holds and
shares of Cb, Cr and Cs at eleven levels on the same switches, drivers and F2, the stage's gain at each setting and
the OTA's gain. It then runs the transistor chain at gain 8, and model_agreement holds the two within 0.2 pp. The
followers' own gain errors between the gain-8 levels are held to the 0.16% of the gain budget by the rows
model_pixel_follower_gain and model_transfer_follower_gain.

<!-- model: generated by carmine/datasheet_runs.py -->
Gain error of the model at each setting, against the transistor chain at gain 8, from the `model` bench in the .ci/run on a clean clone of commit 76d0a03.

| Corner | Model, gain 1 | gain 2 | gain 4 | gain 8 | Transistors, gain 8 | Difference |
|---|---|---|---|---|---|---|
| tt | +0.68% | +0.64% | +0.68% | +0.68% | +0.69% | -0.014 pp |
| slow | +0.67% | +0.64% | +0.52% | +0.57% | +0.62% | -0.052 pp |
| fast | +0.36% | +0.32% | +0.53% | +0.97% | +1.03% | -0.060 pp |
<!-- end of model -->

The model also gives the offsets, the six noise events, line fixed-pattern noise, the photon transfer curve and
linearity from the followers' DC transfers. Its records, too long for CI, are in [fpn.md](fpn.md),
[linearity.md](linearity.md) and [ptc.md](ptc.md), each with the run that made it.

## Sequencer

The sequencer has a self-checking Icarus testbench (`benches/sequencer_check.sv`) around a reference model of the
line timing and the column scan written from the timing tables above, not from the RTL. It compares every output a
quarter clock after both clock edges, so an output that moves on the wrong edge fails, takes the pairs of phases
that must not overlap from the table above and checks their 50 ns gaps, checks that every samp, wr_r and wr_s edge
inside a scan falls inside a read, changes the gain code for single lines in both directions, resets the sequencer
at tick 0, inside ph1, in mid-line with a changed code and inside a scan, and checks its d_cosim wrapper, which
also makes the channel benches' 40 MHz clock, against the named ports. A reset test (`benches/sequencer_reset.sv`)
fails on any unknown output or on an output that is not at its reset level, with the clock stopped or running and
once with the clock stopped inside a read. The stock OpenROAD flow for sky130hd (`flow/`) places and routes it on
a 130 x 130 um die at 25 ns, with the token's half-cycle paths from the falling edge constrained, and times it
with a 5% derate at the ss (1.60 V) and ff (1.95 V) libraries at -40 C, where the flow repairs it, and at their hot
libraries after routing. KLayout DRC runs with its front-end rules.

<!-- sequencer: generated by carmine/datasheet_runs.py -->
From the `sequencer` and `flow` benches in the .ci/run on a clean clone of commit 76d0a03.

| Check | Figure |
|---|---|
| failures against the reference model | 0 |
| unknown outputs after reset | 0 |
| routing, DRC, antenna, slew, capacitance and fanout violations | 0 (routing 0, DRC 0, antenna 0, slew 0, capacitance 0, fanout 0) |
| worst setup slack, derated, max RC at slow and min RC at fast | 7.707 ns |
| worst hold slack, derated, max RC at slow and min RC at fast | 0.121 ns |
<!-- end of sequencer -->

The slow libraries are timed on a max-RC extraction and the fast ones on a min-RC extraction, both from the
kit's OpenRCX rules. No Liberty file of the kit matches 1.62 V or 1.98 V, so the slow corner is timed at 1.60 V,
which is pessimistic, and the fast one at 1.95 V, which is slightly optimistic for hold at 1.98 V.

## Changes from the 3.3 V original

The channel follows the readout of the paper on a linear CMOS photosensor with 3 um pixels for push-broom
satellite imaging (0.25 um CMOS, Elsevier, 2003), sections 2.2 (pixel buffering and sampling) and 2.3 (CDS and gain
amplifier). What changed in the move to SKY130's 1.8 V devices, and why:

| Item | 3.3 V original | carmine-column | Reason |
|---|---|---|---|
| Supply | 3.3 V | 1.62 to 1.98 V | the 1.8 V devices of SKY130 only |
| Pixel reset and swing | reset up to 3 V, 2 V swing, followers at their best over 1 to 2.5 V | reset 1.2 V, 0.4 V swing | the followers' nfet_01v8_lvt pairs and lvt mirrors need the node between 0.8 and 1.25 V at ss, 1.62 V |
| Full well at the pixel | 250 ke- on 20.7 fF | 56 ke- on 22.5 fF at gains 1 and 2 ([ptc.md](ptc.md)) | the swing is five times smaller on a node of about the same size |
| Output range | +/-1 V differential | 1.2 V differential around 0.85 V | two OTA outputs between 0.55 and 1.15 V at 1.62 V |
| Cb, Cr, Cs | n-MOSFET gate capacitors | 1 pF MIM (cap_mim_m3_1) with lvt transmission-gate switches, whose read switches on xin take a standard-Vt pfet | an nfet gate near 0.8 V is close to threshold at ss, where its capacitance moves with the level; the MIM is linear and lies above the devices, and at ss, 1.62 V a standard-vt gate does not conduct across the middle of the range; on xin the standard-Vt pfet's drain leaks from its well about what the lvt nfet's drain leaks to the substrate, so Cs holds while it is read hot |
| Followers | cascoded differential pairs, gain about 0.995 | lvt pairs with cascodes whose gates follow the tail, cascoded mirror, F2's body on its tail | at 1.8 V the plain pair reached only 27 to 37 dB; the cascodes give 56 dB at every corner |
| Gain bank | selectable input capacitors | binary-weighted MIM groups of 1, 1, 2, 4 units of 16 um, Cf of 15.78 um, common centroid | the fixed Cf centres the chain's mean gain error |
| Pixel reset | adjacent pfet | pfet_01v8 with minimum drain and its well on vrst | no bias across the drain junction of a dark pixel |
| Readout | 16 pixels share each CDS-gain stage; 64:1 multiplexers feed four 10 MS/s drivers | one pixel a stage, output held for a mux line | the multiplexer and driver are later work |
