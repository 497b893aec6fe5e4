# Design notes

Each design failure met while the channel was built, with its cause and the fix. Figures name the bench and
corner that gave them.

## Followers

- **A0 does not grow with channel length.** Pairs of L = 2 to 16 um stayed near 45 dB in `follower`. The output
  resistance of nfet_01v8_lvt in these models is set by its DIBL term, so the Early voltage stays near 20 V from
  L = 4 to 16 um and the intrinsic gain is capped near 240 at the 0.6 V of Vds that a follower gives its output
  device. The 56 dB budget is out of reach in this topology; the pairs were sized for input capacitance instead.
- **Input device in triode at 1.2 V at slow.** A narrow lvt mirror (W = 1, L = 4) needed 1.33 V of Vsg. Widening
  the mirror to W = 12 (F1) and 24 (F2) leaves at least 0.14 V of saturation margin at slow.
- **No place to break the follower loop.** The inverting input is inside the cell. A metal feedback wire
  (res_generic_m1, about 18 Ohm) was added, and the loop-gain bench injects across it.
- **Resonant loop gain in the first stability runs.** The AC injections coupled between copies through a shared
  nbias diode and phase driver. Each copy in the bench now has its own.
- **Tail near triode at 0.8 V.** The lvt pair's Vgs of about 0.62 V leaves 0.15 to 0.19 V on a tail whose Vdsat
  is 0.185 V, which costs common-mode rejection at the bottom of the range.

- **Tail-gate filter resistor turned off.** A long nfet used as the resistor of the follower tail-gate filter had
  its gate on nbias, so once the filtered node settled at nbias its Vgs was zero, it turned off, and the tail
  current collapsed (unity-gain frequency 0.2 MHz). It is now res_high_po_0p35 (about 224 kOhm), which `noise`
  shows making its kT/C noise.
- **Sampled follower noise.** F1 sampled about 7 kT/C and F2 about 11 kT/C at first, from the small pair's
  flicker noise and from nbias-diode and tail noise that is no longer cancelled above the mirror pole. The
  tail-gate RC filter, a larger F1 pair (W = 2, L = 0.8) and output MIMs of 1 pF (F1) and 2 pF (F2), which narrow
  the noise band, bring them to about 3.1 and 5.0 kT/C. F2's settling to 0.01% went from 257 to 545 ns at fast,
  still inside 1 us.
- **Pair area sets input capacitance.** With the pair bulk on vss only the gate-source charge is bootstrapped, and
  the effective input is about 0.25 Cox W L. F2's pair stays at W = 1, L = 0.4 to keep xin under 5 fF.

The followers were then redesigned to keep their loop gain by construction (third recorded attempt on the follower
gain rows, which are now met at every corner and crossing):

- **Pair DIBL.** The pair is cascoded by lvt devices whose gate (`cg`) sits a standard-Vt diode step (MCB, fed from
  the mirror gate by MPB) above the tail, so the pair's Vds stays near 0.15 to 0.2 V at every level. `follower`
  reads 57.6 dB or more at every corner and crossing, worst at ff, 1.62 V, 105 C.
- **Mirror sets A0 once the pair is cascoded.** At 1.62 V with a 1.2 V output the mirror and its output cascode
  share 0.42 V. A narrower output cascode gave 47 to 53 dB at the hot low-supply crossings, so both are wide
  low-density lvt devices.
- **Level-dependent mirror offset.** The first bias of the mirror's output cascode hung from `cg`, so the output
  device's Vsd followed the level and the diode's did not. out - in moved from 5.7 to -0.7 mV over 0.8 to 1.2 V,
  1.6% a pass at tt and 2% at ff, 1.62 V, 105 C, while the loop gain at 1 Hz read 62 dB. The cascode gate now
  comes from a diode (MPD) at the cascode's density below a 190 kOhm drop, which holds the output device near
  Vsd = 0.2 V. out - in moves by less than 0.6 mV over the range.
- **Kit diode stalls the transient.** The isolated p-well under F2's pair (on its tail) was first modelled by
  sky130_fd_pr__diode_pw2nd_05v5. That diode, its nvt variant and the parasitic pw2dn model each stop ngspice with
  "timestep too small", even alone and reverse biased. The 60 fF junction is a MIM from the tail to vdd instead.
- **F2 input capacitance at slow.** A 24 um pair read 2.2 fF (xin 5.22 fF) at slow, where the tail sinks leave
  saturation at 0.8 V and -40 C and the tail stops following the gate. The 16 um pair reads 1.23 fF (xin 4.42 fF).
- **Cascode bias headroom.** `cg` sits one Vds above the output, which starved MPB at 1.2 V and 1.62 V. Cascodes at
  half the pair's current density keep `cg` low.
- **F1 noise with a weak-inversion mirror.** F1's sampled noise rose 5% at fast. Its second output MIM grew from
  22.4 to 30 um, which brought it back under the first cut's figure.
- **No level shift.** A source-follower level shift between the diode drain and the mirror gates closes a local
  two-pole loop through a 20 fF node, and the wide short mirror diode leaves 0.16 V (F2) and 0.24 V (F1) beyond
  the 50 mV of the headroom condition at ss, 1.62 V, -40 C with 1.25 V in, so none is used.
- **No start-up from a supply ramp.** `cg` takes its current from MPB, whose gate is the mirror gate, so a
  follower with no current keeps `cg` at its tail and its cascodes off. After the ramp in `startup` at slow both
  followers sat in that state for the whole run: F1 read 0.06 V with pix at 1.2 V at the end of line 2, and `cg`
  0.22 V. startup_cm still passed there, because Cr and Cs held the same wrong level. Hot, leakage starts them
  within a line. A first fix mirrored a little of the MPD branch into `cg` from R3's foot, but `cg` rises above that
  node at the top of the input range, so the device ran backwards: `psrr` fell from 62.8 to 48.8 dB at slow and the
  channel rows moved by up to -1.2% hot. Now MSK, a W = 0.42, L = 10 nfet on the tail-gate bias, sinks about 0.2 uA
  from the mirror diode, so M3 and MPB conduct whatever the loop does. The output side gets the same current through
  M4, which the loop balances with a fixed offset of about 1 mV (F1) and 0.5 mV (F2). (W = 0.42, L = 20 stops
  ngspice at ss with a model warning.) `startup` prints each follower's output against its input at the end of
  line 2, held by the rows startup_pixel_follower and startup_transfer_follower; a scratch run with MSK read -8.3
  and -8.8 mV at slow against 20 mV, and `psrr` read 62.6 dB there.

## Switches

- **Hold switch too leaky at low supply and hot.** A hold switch the size of `tgate` gave 0.36 mV of droop
  difference at ff, 1.62 V, 105 C, because the off pfet had only 0.42 V of reverse gate drive. The pfet of
  `tgate_hold` is now W = 10, L = 0.5 (about 7 times less leakage) and the nfet W = 3, for 8.2 kOhm at slow;
  `hold` reads 0.130 mV at that crossing.
- **Injection on the hold capacitors.** A plain transmission gate writing 1 pF changed the gain by 0.73 to 0.84%
  per write at tt and fast. A dummy pfet on the capacitor side of `tgate_hold`, gated by en, absorbs the channel
  charge of the main pfet and brings this within 0.16% per write at every corner.
- **Leaky read switches on xin.** At ff, 1.62 V, 105 C the lvt pfet of `tgate_min` at L = 0.35 passes about 7 pA
  with 0.17 V across it when off, against 0.2 pA at L = 0.5 (an operating-point run of the device alone). Cb
  held its reset sample through rd_b while xin sat at the previous line's signal, so Cb lost 90 uV more after a
  full-scale line than after a dark one. The pfet was made L = 0.5, and later replaced by a standard-Vt device
  (next note).
- **Cs drooped while F2 read it.** Hot, a settled full-scale output at gain 8 kept rising until the column hold
  froze it, because Cs lost charge through the junctions of the switches on xin and Cs for the whole of rd_s.
  The settling bench fed F2 from a source in place of Cs and could not see it, and `hold` stops before the read.
  Reading Cs in the whole channel, the output 4 us after rd_s closes, less the frozen output, read -0.29 mV at
  fast, -0.31 mV at ff, 1.62 V, 105 C, -0.34 mV at ss, 1.62 V, 105 C and -0.37 mV at tt, 1.62 V, 105 C. In
  operating points at 1.2 V and ff, 1.62 V, 105 C, each lvt nfet drain of `tgate_min` leaked 2.8 pA to the
  substrate and each lvt pfet drain only 0.7 pA in from its well, so the five read-switch drains on the node lost
  10.4 pA (wr_s 0.7 pA more), about 11 uV/us on 1 pF and 8.2 times that at the output. A standard-Vt pfet drain
  of the same size leaks 1.52 pA at 105 C against the nfet's 1.59 pA, so `tgate_min` now has one. At L = 0.5 it
  met the settling rows, but its on-resistance at 1.2 V rose from 22 to 49 kOhm at ff, 1.62 V, 105 C and
  noise_g8 read 316 uV there; at L = 0.15 it is 13 kOhm, noise reads 280.0 uV (288.6 uV before), and off it
  passes 0.05 pA with 0.17 V across it. The settling bench now reads the full-scale line in the whole channel,
  within -0.104 to +0.071 mV over the three corners and six crossings (signoff sim runs while the fix was made).
- **Leakage that the simulator adds.** ngspice puts its gmin of 1 pS across every junction, which is 1.2 pA of
  each nfet drain's 2.8 pA above, and 3.8 pA of the 4.9 pA that the mended node still loses at ff, 1.62 V, 105 C.
  The devices have no such path. The benches keep the default gmin, so their droops are pessimistic. With gmin =
  1e-15 the settling bench read +0.055 mV at ff, 1.62 V, 105 C and -0.037 mV at tt, 1.62 V, 105 C (-0.233 and
  -0.305 mV with the lvt pfets, so the fault was the kit's junctions, not gmin). The dark line, with Cs near 1.2
  V, drifts most: -0.29 mV at ff, 1.62 V, 105 C and -0.14 mV at slow, -0.11 and 0.00 mV with gmin = 1e-15. The
  bench prints it as dark_drift_mv without a row, because the specification's settling row is for a full-scale
  step.
- **Phase driver oversized.** Its first edges were 0.14 ns, which only raised injection. It was cut to W = 1 and
  0.5 um devices, which still switch in under 0.45 ns at every corner (`driver`).
## Chain gain

- **Three follower passes lose 7%.** The first `line` run read -7.0% at tt, -9.5% at slow and -6.4% at fast
  against the 3% row. A trace of the levels showed each pass (F1 onto Cb, F2 copy, F2 read) losing 2.3 to 3.3%,
  and a run with ideal followers in their place lost only 1.9% in all. The followers' A0 of 35 to 37 dB is the
  cause, and no size of the specified pair reaches the 56 dB budget (see above). The bank's Cf is therefore
  9.59 x 9.59 um against 10 x 10 um units, a fixed Cu/Cf of 1.086 that centres the chain gain. `gain_cds`
  compares the stage against this real ratio. After the change `line` reads -1.76% (slow), +0.99% (tt) and
  +1.66% (fast).
- **Cf back toward the unit.** With the cascoded followers the chain loses 1.6 to 3.2% instead of 6 to 10%, and the
  old Cu/Cf of 1.086 read +4.8 to +6.5% in `line`. Cf is 15.78 um against 16 um units (Cu/Cf = 1.026), which
  centres the full-scale figures of the three corners and six crossing settings that were run.
- **Dark pixel step when hot.** At 105 C leakage moves the dark pixel by 0.4 to 0.5 mV over the interval, which
  `line` and `frames` divided into as though it were zero: a 10 mV step read 5% low for that alone. Each gain is now
  taken between the dark line and the lit one, step against step.
- **Small step after a full-scale line.** At ff, 1.62 V, 105 C a 10 mV line that follows a full-scale one read
  -2.71% in `line`, against -0.96% for the same line after a dark one: 0.17 mV more was lost at the reset copy onto
  Cr. A trace of six lines split it in two. Cb leaked 90 uV through rd_b to xin, which sat 0.17 V lower at the
  previous line's signal (see the read switches above). The other 84 uV came from pre: it lasted one clock, and
  F2, arriving from the previous line's signal, still had its tail 1 mV away from where the same copy after a dark
  line had it when xin was left to float. Through the bootstrapped gate of F2's pair, xin then drifts by some 50 mV in the 50 ns before rd_b closes,
  and the part of that charge that depends on F2's state was shared into Cb. pre now lasts two clocks before the
  reset copy (14.05 to 14.15 us), one clock after rd_s opens. With both changes the same trace read -0.69% after
  the full-scale line, -1.00% after a dark one and -0.47% for the full-scale line itself. pre was first also widened before ph1, where it then rose with the
  falling edge of samp and moved the reset sample on Cb by 0.1 mV through vrst, so that one keeps its clock gap.
  `line` keeps its 10 mV line after the full-scale one.
- **Pixel levels set for one capacitance.** Every bench sized its photocurrent for 20.7 fF (1.4786 pA a mV), but
  the pixel node was a 2.9 um MIM, which with F1's gate and the reset drain made about 26 fF at slow, 22.5 fF at tt
  and 19.5 fF at fast. `linearity` therefore covered 317 mV of the 0.4 V swing at slow, and the gain-8 full-scale
  lines about 119 mV of 150 mV. The MIM is now 2.75 um (benches/common/pixel.sp, 20.5 to 21.1 fF over 0.8 to 1.2 V
  at tt in the pixel_cap deck), and every bench that names a pixel level sets its photocurrent in its own first
  line. A VCCS carries the photocurrent, its control source is the step that each line must reach, and line 1
  integrates the current that 20.7 fF would need. The deck stops after line 1's second sample, scales the VCCS by
  the step that line reached with 2.5% to spare, and resumes. The measured steps then read +2.3 to +3.7% over their
  names at tt, slow and fast (`linearity`, `gain_chain`, `line`, `frames` in single `signoff sim` runs while the
  benches were built), and project rows hold each one within 0 to +5%. The 0.5 V over-range line aims 2% higher,
  because C_pd grows below the 0.8 V end of the swing, where the calibration does not look.
- **Small step over leakage.** At fast the 10 mV line read 10.6 mV, because the dark pixel moves 0.45 to 0.59 mV
  over the interval from leakage. Its row takes the step over the dark line's step, as the gain figures do.
- **Line after an over-range line.** After a 0.5 V line at gain 8, the 35 mV line of `line` read +1.16% at slow,
  against +0.25% after a 0.1 V line, and -0.86% at ff, 1.62 V, 105 C, a spread of 2.02% for that line alone. The
  -2.0% that the review saw at ff, 1.62 V, 105 C in a frames pattern of its own did not come back with this bench
  (there the memory is only +0.09%), and the memory sits at slow instead. A trace of every pass split it out at the
  copy onto Cr. F2 reads the over-range level (0.66 V) for 10 us with its tail at 0.07 V and was still slewing
  when the two-clock pre opened, so the floating xin rose 57 mV (20 mV after a 10 mV line) and rd_b shared that
  charge into Cb, which lifted the reset level copied onto Cr by 0.31 mV. pre now lasts four clocks (14.05 to
  14.25 us), and rd_b and wr_r close at 14.3 us, about twice the 110 ns that F2 needs at slow. The line then read
  +0.43% at slow, +0.26% at tt, +0.72% at fast and -0.77% at ff, 1.62 V, 105 C (runs of a copy of `line` that
  only adds saved nodes), a spread of 1.49%. The 0.18 to 0.25% left over the control at slow and tt is shared by
  the copy and F2's read, while the mirror cascode gate pcg still recovers. The case is the row
  line_after_overrange at every corner, with both hot crossings as rows of their own.
- **First conversion after the operating point.** `gain_cds` read -196% and then -1.7% at gain 1 because its
  first line started from the operating point, where the switched-capacitor CMFB holds no charge and needs two
  refreshes. Every bench now discards its first line or two, as the channel itself does after reset (the first
  valid output is that of the second line).
- **Bank line read while it still moved.** `gain_ratio` read a sigma of 0.41% because it took the bank-line level
  at 3.9 us, while ph1 was still moving it by a fraction of a millivolt. It is now read just before rd opens
  (3.94 and 13.94 us of the line), and the sigma is 0.064% over 24 samples at tt.

## OTA and bias

- **Standard-vt PMOS cascode at L = 1.** Its Vsg of about 1.13 V put pcas near 0.34 V at tt and below zero at slow,
  and the sources gave 19 uA instead of 30. The cascodes are lvt, and the pbias diode is cascoded at the OTA's
  cascode density.
- **Narrow nbias mirrors.** W = 1, L = 2 branches ran 1.8 to 2.4 uA instead of 2.5 from the narrow-width threshold
  shift, which moved vcmfb 13 to 26 mV. The 2.5 uA branches are W = 2, L = 4.
- **lvt PMOS sources.** Their output resistance near saturation at -40 C gave 64.6 dB at an output of 1.15 V. The
  sources are pfet_01v8, about 400 kOhm at the same Vsd.
- **Replica out of scale.** After the source finger width changed, the vcmfb replica carried 10 uA instead of 5 and
  the output common mode fell to 0.62 to 0.70 V. Every replica device is now a whole number of fingers of its
  OTA device, one sixth of a half circuit.
- **Replica tail at another Vds.** At 1.6 V of Vds it drew 6% more than the real tail at 0.3 V, which left the
  common mode 12 mV high. Its width was trimmed from 2.5 to 2.35 um; the common mode is within 1.5 mV at every
  corner.
- **Sink fingers in an invalid model bin.** The CMFB-controlled sinks were W = 6 um in six 1 um fingers at L = 2,
  where the nfet_01v8 bin gives a negative Pclm. ngspice stops on it unless its model check is off, as it is in
  the sign-off runs. The sinks and their replica now have 1.2 um fingers, and a hand run of the whole channel
  passes the model check.
- **Summing nodes off their level in the AC benches.** In ph2 at fast the summing nodes have no DC path, switch
  leakage pulled them to 0.26 V, and the amplify loop crossed at 41 kHz. The stability and noise decks give
  these nodes 1e6 H or larger inductors to the level that the reset leaves, which are open at every analysed
  frequency. The CMFB control node is held at the level that the refresh reaches, through 10 MOhm in
  `stability` (a pole near 160 kHz, far below the 6 MHz crossing of the common-mode loop) and through a large
  inductor in `noise`.

- **OTA gain at the top of the output range.** Over outputs of 0.532 to 1.168 V (full scale plus the 3% gain
  tolerance) the first cut read 66.8 dB at ff, 1.62 V, 105 C and 67.5 dB at ss, 1.62 V, 105 C in `ota`. The lvt
  PMOS cascode kept only 0.18 V of Vsd and the input pair's output conductance loaded the fold node. pcas was raised
  (narrower pcas diode, W = 1), the PMOS sources went to L = 3 and the NMOS cascodes to L = 1.5. The worst case is
  now 71.0 dB at ff, 1.62 V, 105 C.
- **OTA tail near triode.** With the input common mode 67 mV below vcm at gain 8 full scale, the tail kept 22 mV
  over its Vdsat at slow and 1 mV at ss, 1.62 V, 105 C. A wider input pair (W = 90, L = 1.5, six fingers) has less
  Vgs, which leaves the tail 73 mV at slow and 62 mV at ss, 1.62 V, 105 C (`ota` prints tail_margin_mv). The tail
  keeps the nbias density of the followers, so its own Vdsat did not move.
- **Long PMOS cascodes cost phase margin.** L = 3 cascodes took pm_reset from 77 to 56 degrees at fast, so they
  stay at L = 2.
- **Common-mode start-up on the extracted core.** The cmfb node of the drawn core carries about 80 fF of wiring
  and the sink gates, so each refresh takes a smaller share of the common-mode error, and startup_cm read 42 mV
  at slow and 50.5 mV with the passives low. The refresh capacitors went from 300 to 600 fF (17 um), which brings
  them to 18 and 21 mV.
- **Overloaded first line at ss, 1.62 V, 105 C.** startup_cm_slow_hot reads -62.3 mV against 50 mV. `startup`
  runs the line phases through the 2 us supply ramp, so rst opens when vrst has reached 0.6 V and line 1's pixel
  is reset there. F1 is off at that level when Cb takes the reset sample, and leakage then lifts pix to 0.70 V,
  where F1 follows it. Line 1's conversion in line 2 is far past full scale, and the stage clips with outp at vss
  and outn at 1.575 V. The common mode is then the middle of the output rails, 0.788 V, because the side whose
  PMOS cascode is cut off carries no current that any CMFB can set. Three recorded attempts, each run with
  `startup` at that crossing:
  1. CMFB refresh capacitors from 300 to 600 fF: -62.3 mV on the extracted core (the entry above).
  2. OTA sources from 30 to 50 uA (MP1 and MP2 at W = 480), above the 40 uA tail, so the clipped side keeps a
     current for the CMFB to set: +7.7 mV, but ota_a0 falls to 48.9 dB, because the sinks carry three times
     their current (schematic core).
  3. An nfet from vdd to each output with its gate on ncas, which holds the clipped output near 0.14 V: -3.5 mV,
     but the clamps conduct at the bottom of the output range and ota_a0 falls to 62.2 dB (schematic core).
  Holding the common mode through an overload costs the OTA the gain that its locked 70 dB row needs, so the row
  stays unmet with its best figure. With the phases started 1 us after the ramp, as a sequencer held in reset
  until the supply is up would start them, the same crossing reads -18.2 mV and line 2 holds a valid dark level
  (a scratch run of `startup` with the phase sources delayed by 3 us). The datasheet states that condition, and
  `startup_held` now runs it: the sequencer in d_cosim with rst_n low and its clock stopped until 1 us after the
  ramp. There the common mode reads -16.2 mV at ss, 1.62 V, 105 C and -0.7 to -16.0 mV at tt, slow and fast, with
  both followers within 9 mV of their inputs (single `signoff sim` runs at each corner while the bench was built).
  startup_cm_slow_hot carries its three attempts as out_of_reach.
- **Slow common-mode start-up with long devices.** L = 4 sources with L = 3 sinks left 413 mV of common-mode error
  after the first line and 45.7 mV after the second, because the refresh charges larger gates on pbias and cmfb.
  L = 3 sources with L = 2 sinks read 9.7 mV at fast in `startup`.

## Noise

- **False operating point in .noise.** The CMFB control node has no DC path in any phase, and a first .noise run
  found the outputs at 0.16 V. The noise decks hold it through a large inductor at the level the refresh reaches.
- **End-of-ph1 event split.** The bench now groups the sources of that event by instance. At fast the first
  cut's 161 uV was the OTA 103, F2 85, the ph1e shorts 47, the bank and xin switches 51, the bias 40, the ref
  switches 9 and the rest 23 uV. Every term falls with the summing-node capacitance, so the unit went from 10 to
  16 um (about 520 fF, Cf scaled alike), which brought the event to 108 uV at fast on the schematic. More input-pair
  current made the bias term grow, and 3.2 pF output capacitors bought only 3 uV. On the extracted core the core's
  devices are renumbered, so the bench prints the core as one source there.
- **xin read from leakage.** The noise bench took the xin shares from the magnitude at 1 kHz, which read 64 fF at
  ff, 1.62 V, 105 C, where the off switches' leakage dominates. The capacitance is now the imaginary part of the
  node admittance at 100 kHz, 3.9 to 5.0 fF against 3.9 to 4.6 fF in `xin`.
- **Floating pixel in the F1 samples.** pix floats on C_pd during samp, so F1's own noise returns to its input
  through Cgs. One run at fast of the Cb deck with pix held by a voltage source read 93.2 uV on Cb against 112.6 uV
  with pix floating, so the bench's floating pixel carries this feedback into noise_g8.
- **Bank line filtered by the gain switches.** Taking the frozen bank charge at linep overstated the end-of-ph1
  event, since the gain switches filter linep above about 100 MHz. The bench takes the bank at its unit plates.

## Layout

- **Finger width.** The kit's MOSFET generator takes the width of one finger. The first LVS run shorted devices
  that had been given the total width; the script passes W/nf.
- **DRC.** Via1 and via2 needed landing pads for their one-direction enclosures, short devices' gate pads and the
  metal3 collector pads were under minimum area, and one via4 lacked metal5 enclosure. Same-net landing pads left a
  metal2 notch, which is now filled.
- **Gain of the first drawn core.** core_gain_g8 read -3.3% on the first extraction. Parallel stubs of the ph1e
  shorts ran along the summing nodes, the CMFB sense capacitors sat next to the summing-node collectors, summing
  lines crossed units of the other side, and a vss trunk was crossed by inn's stubs only. The shorts now take the
  summing node from below with a jog, the sense capacitors moved 15 um away, the array rows keep plus units on one
  side, and the channel tracks are symmetric with empty neighbours. core_gain_g8 reads -0.08 to -0.18%.
- **Links over the dummy ring.** Summing-node links over the dummy rows added about 50 fF to vss on each node. They
  were replaced by two drops joined in the routing channel.
- **Common mode kicked when rd opens.** On the extracted core the output common mode stepped up about 27 mV at tt
  each time rd opened, which took startup_cm to 50 to 91 mV at every corner in the first crossings run; the
  schematic showed no step. The rd enable trunk ran beside pbias (16.6 fF) and the CMFB refresh plates (6.3 fF
  each). Runs of the extracted netlist with those couplings deleted showed about 20 mV from pbias and 10 mV from
  the plates. The script now packs every switch enable and phase input in a group of tracks of its own, two empty
  tracks above the analog trunks, and the step is gone (-0.6 mV).
- **Output wiring.** outn picked up 55 fF from the rd enable trunks. The outputs now take the top tracks of the
  channel. Each output still carries about 320 fF of wiring, mostly to vss.

## Model

- **Where the chain's gain goes.** The model bench splits the gain-8 chain into its passes (the `model` runs at tt,
  slow and fast of the `.ci/run` named in the README). Each follower loses 0.08 to 0.11%, close to its 56 dB budget
  line. Each xin share loses 0.51 to 0.82%, against 0.55% in the gain budget, most at fast, where the off switches'
  junctions on xin are largest. Each hold, the level left on Cb or Cs once its sampling or write switch opens, loses
  0.15 to 0.48% to signal-dependent injection, most at slow. The gain budget gave injection 0.3% for the whole
  chain, and the two holds take 0.3 to 1.0%. The fixed Cu/Cf of 1.028 returns about 2.6%, so the chain reads within
  0.6% at every corner.
- **One hold for every capacitor.** The first model bench simulated each capacitor level on its own copy of a hold
  node, with one copy standing for Cb, Cr and Cs. At the corners it agreed with the transistors within 0.07 pp, but
  under mismatch every level had its own devices, and a first `make fpn` record (48 samples at tt, on the
  uncommitted bench) read a gain-8 sigma of 0.38%, nearly all from the two hold terms, against 0.035% in doc/fpn.md
  now and 0.031% at tt for the transistors' gain-8 to gain-1 ratio. The bench now holds Cb, Cr and Cs with their own
  switches and drivers around one xin and one F2, sweeps the level on those same devices, and follows the signal
  level through Cb and Cs and the reset level through Cb and Cr, as the line does. A shared driver for the three
  write switches had slowed their edges and raised each hold loss from 0.41 to 0.50% at tt (two `signoff sim` runs
  of `model` at tt while the bench was built).
- **DC sweeps under signoff's start-up file.** With `ngbehavior=hsa` a DC sweep of the two followers took 52 s for
  141 points, where a plain ngspice run took 1.3 s. The model sweeps 61 points of 10 mV, and interpolates each
  transfer with a local cubic, which keeps its slope between the points.
- **A degraded follower.** With the transfer follower's mirror at minimum length (the planted fault
  transfer_mirror_min_length, in one `signoff sim` of `model` at the three corners on a copy of the tree that
  introduced the model_transfer_follower_gain row, with the patch applied), F2's gain from its DC transfer reads
  -4.26% (tt), -10.4% (slow) and +15.4% (fast) against 1. The model predicted -8.68% and -18.9% at gain 8 where the
  transistors read -5.80% and -16.2%, about 2.8 pp apart, and at fast a level left the range of the block runs, so
  the model predicted nothing there. Which term overstates the loss of a follower with so little loop gain is not
  traced. The fault is caught by model_transfer_follower_gain at every corner, and model_agreement misses as well.

- **Stage term from the capacitors.** The model's stage gain is n Cu/Cf with the loop gain, the MIMs and wiring
  on inn and inp read from the extracted netlist and A0 averaged over each setting's output span in an OTA run.
  The extracted core adds 24.5 fF a unit between inn and the bank plates, 23.3 fF between inn and cfp and 20 fF
  between the two summing nodes, which together put the stage ratio 0.086% above the MIM ratio alone. The model
  then reads 0.06 to 0.13% above the `gain_cds` run; a small-signal AC run of the core in ph2 at tt read 8.2114,
  between the model (8.2150) and the transient run (8.2091).
- **Noise input on the supply.** The block .noise runs stopped when vdd was their input source ("Noise input
  source vdd has no AC value", then no convergence). Each run now has its own AC source, which reaches the probed
  node through 1 aF.
- **Levels shared onto xin moved with the time step.** With the default reltol each level shared onto xin moved by
  up to 40 uV between time steps of 1 and 10 ns, and the transistor chain's gain error at tt went from 0.2245% to
  0.3410% at reltol = 1e-5 (1e-4 still left 39 uV). The chain and hold runs use reltol = 1e-5 and print their
  levels with ten digits, which takes the chain from about 35 to 83 s at tt.
- **Reset level falls with the line's light.** The photocurrent already flows between the end of rst and the first
  sample, so the 30 and 123 mV lines reset at 1.2076 and 1.2011 V at tt. The model takes each line's own reset
  and signal levels from the chain.
- **Holds read for too short a time.** Reading Cs for 0.7 us in the hold run missed the droop over the line's 9.75
  us read, about 0.04% of gain at tt. The hold run now reads Cr for 1.75 us and Cs for 9.75 us, written by F1
  and F2 through the channel's own switches and drivers.
- **Model above the transistors at fast.** The model reads 0.10 pp (tt), 0.02 pp (slow) and 0.15 pp (fast) above
  the transistor chain at gain 8 in single runs of `model` while it was built. In the line Cb holds the reset level
  for 12 us and Cr and Cs hold theirs for 7 us before they are read, longer than in the hold run, so a droop that
  depends on the signal at 105 C is one candidate. It is not traced.
- **Records refused their own pages.** `make linearity` refused the tree once `make fpn` had written doc/fpn.md.
  The records ignore their six pages, so one clean commit makes all three.

## Sequencer

- **Reset needed a clock.** The synchronous rst_n left every flop unknown until the first clock edge, so while the
  supply ramps and the clock is not running, ph1 and ph2 or rst and samp could power up high together. rst_n now
  clears the flops at once and is released through two flops, so the first line starts two clocks later than
  before; the line and frames benches release it 0.1 us earlier to keep their lines at 0.5 us.
- **Reference model without the release delay.** The bench's reference model started a line on the first rising
  edge with rst_n high. It now waits the two edges of the release, and a check 10 ns after rst_n falls catches a
  reset that waits for a clock.
- **No falling edge on a declared reset.** An rst_n set in its declaration gives Icarus no falling edge, so the
  asynchronous flops stayed unknown with the clock stopped (34 unknowns). The testbenches leave rst_n unknown until
  they drive it, as at power-up.
- **No fanout limit.** The kit's Liberty sets no fanout limit, so a fanout count judged nothing. The constraints
  set 10 and clock-tree synthesis clusters at most 10 sinks; before the flow repaired to it, the routed design had
  five nets over that limit, one of them driving 29 pins.

- **Clock root over the fanout limit at 40 MHz.** With the 64-bit token the clock root drove 16 buffers against the
  limit of 10 on the first flow run at 25 ns. `CTS_BUF_DISTANCE = 40` spreads the tree; the die grew from 90 x 90
  to 130 x 130 um.
- **Icarus ports wider than 32 bits.** d_cosim with Icarus passes each Verilog port as one 32-bit word, so with one
  85-bit output port rst never came out in a 3 us run. The wrapper gives the outputs in three ports of at most 32
  bits, which the d_cosim instance still lists as one vector.

## Readout

- **Held levels set by .ic read 0.6% high.** The first readout bench set each pair's plate B by .ic with plate A
  on vocm, as if Ch alone held the charge, and read a gain of 1.0062 at tt. Plate B also carries about 6 fF of
  switch junctions and wire, and a real hold leaves plate B at vref less the clamp's step divided between Ch and
  that capacitance; the .ic state held 0.6% more charge than a hold would. The bench now lets every hold track
  ideal stage outputs from the operating point and opens hold_e and hold before the scan, and reads 0.599 V for a
  0.6 V pair in a four-column copy at tt.
- **Readout supply on a node of its own.** With 64 columns every column read about 20 mV, the logic of the holds and
  of the driver sat at 0.75 V, and the vdd source delivered only the 10 uA of ibias. The readout's .subckt line
  ended in `... ibias vdd vss` after 194 other ports, and ngspice, which holds a parameter named vdd for the
  corner, bound that port to a node called `{vdd}`; with 16 columns the same netlist ran correctly. The supplies
  and references now come first on the line. The first 64-column runs took 8 to 14 minutes for 2 us, because the
  logic sat between its states.
- **Stage output kicked as the hold opens.** With the column hold as the stage's load, settling_g8 read -0.52 mV
  at tt against its 0.2 mV limit, where it had read 0.0016 mV into the 2 pF mux line. The output had settled to
  0.1 uV of its value at 13.75 us; the hold's own switch kicks it by 0.5 mV as it opens at 13.85 us, and the bench
  took its final value at 13.90 us. hold_e has frozen the held charge at 13.80 us, so the bench now takes the
  final value at 13.79 us, where the readout takes it. offset, gain_chain, linearity, line and frames still read
  the output at 13.9 or 13.94 us, after the kick (about 0.06 mV at the pixel at gain 8).
- **Reset-phase margin with the hold open.** The column hold is open in the reset phase, so the OTA's reset loop sees
  less load than behind the 2 pF mux line: pm_reset fell from 78.2 to 61.2 degrees at slow (limit 60). `make
  crossings` then read 57.1 degrees at ss, 1.62 V, -40 C with low resistors and capacitors, where the hold and the
  bank give still less load. It is not mended, and stays in signoff/pending: a row's `at` sets only deck
  parameters, so signoff run cannot hold that crossing as a row.
- **Clamp of plate A too weak at slow.** A single nfet clamp had too little gate drive at vocm = 0.85 V at slow,
  and plate A had not settled when the droop was taken. The clamp is an lvt transmission gate.
- **Read-loop margin at slow.** The driver's output stage is biased from replica stacks that do not track its
  devices: the standing current is 0.39 mA a side at slow against 0.79 mA at tt and 1.09 mA at fast, and the read
  loop has 52.4 degrees at a feedback factor of 0.6 at slow. An earlier sizing met slow (61.0 degrees) but lost its
  PMOS cascode's headroom at fast. Open: a replica that tracks the output devices.
- **Driver gain at fast.** The PMOS cascode of the first stage sat 0.31 V below vdd at fast. Output PMOS at
  L = 0.5 um and a wider cascode took A0 from 47 to 59.7 dB at fast (56.9 dB at 1.62 V), still short of 60 dB. Open.
- **Driver transient under the default integration.** The driver bench took about 550 s at tt and over 16 minutes
  at fast with trapezoidal integration, and about 20 s with `method=gear`, which the two driver benches use.

## Tools

- **d_cosim vector order.** ngspice lists a d_cosim vector most significant bit first, so the sequencer's inputs
  and outputs appear in reverse order in `benches/common/sequencer.sp`. With the natural order the clock reached
  the wrong bit and every output stayed low.
- **Parameters on a top-level xschem netlist.** xschem in batch mode writes no parameters on the .subckt line of
  the schematic that it netlists, so switch variants are separate fixed-size cells (`tgate`, `tgate_min`,
  `tgate_hold`).
- **Cell symbols not found.** The core's schematic instantiates the leaf cells by symbol, and xschem with the kit's
  rc file alone does not search this folder, so every instance netlisted as missing. `xschem/xschemrc` sources the
  kit's file and adds the folder, and the Makefile fails a netlist that reports a missing symbol.
- **Stale core netlist in LVS.** The core's netlist carries its children's subcircuits, but was rebuilt only when
  its own schematic changed, so LVS compared the layout's new Cf with the old one. It now depends on every
  schematic.
- **Crossing rows repeated at every corner.** A row with `at` runs at that setting on whatever corner a
  `signoff sim` names, so a crossings run over eight corners tripled the `line` runs. `make crossings` writes its
  own configuration without those rows.
- **Hand-run decks.** signoff's start-up file sets `ngbehavior=hsa`; a hand run without it read the OTA tail
  margin as 11 mV where signoff read 22 mV.
- **Stock DRC deck without its front-end rules.** The flow's KLayout deck for sky130hd sets `FEOL = false` and
  four threads. The `flow` bench runs a copy with every rule on one thread, which added about 80 s on the 90 x 90
  um die, and the routed sequencer has no DRC item with them.
- **DRC stage taken as hung.** A clean-clone `.ci/run` failed the three flow rows because `flow` killed its KLayout
  DRC stage after 600 s. The stage had not hung: alone on an idle machine it took 833 s and gave no violation. On
  the 130 x 130 um die of the 40 MHz sequencer the front-end rules evaluate licon.12's derived gate layer twice,
  about 300 s each on one thread. The stage limit is now 2400 s and the bench's 45 minutes.
- **Readout noise over the limit at fast.** The first `noise` run read 335.8 uV at fast against 300 uV, with
  the end-of-ph1 event (181 uV) and the F1 samples onto Cb (142 uV each) furthest over their budgets. Three
  attempts, each run with `noise` at fast:
  1. 1.8 pF MIM on each OTA output and 1.8 pF (was 1 pF) on the F1 output: 310.6 uV.
  2. 2.9 pF (was 2 pF) on the F2 output: 301.5 uV, with F2 settling in 558 ns at fast.
  3. 1 pF more on the F1 output (2.8 pF): 291.8 uV, met.
  The end-of-ph1 event barely moved (181 to 161 uV), so it is not set by the OTA output load. The thermal
  noise of the OTA's wide PMOS sources (W = 192, L = 2, high gm) is the next place to look.

- **Benches with the sequencer were seven times slower.** `line` cost about 4.4 s of CPU a microsecond of line
  and `linearity`, with PWL phases, about 0.6 s, in the clean-clone `.ci/run` of 07b6f72. The over-range lines
  took `line` from 94.5 to 134.5 us, and with `startup_held` the run grew to 231 CPU-minutes and 36.7 minutes on
  8 cores. A d_osc clock in place of the analog clock source stopped ngspice with "time reversal in Icarus Shim
  VPI", and `set xtrtol=7` showed no clear gain. Cause, from 40 us runs of `line` at tt on an idle machine: the
  same deck with PWL phases took 17 s, with PWL phases and the analog clock source driving only a resistor
  68 s, and with the sequencer 81 s. The cost was the clock source's four breakpoints in every 50 ns, after each
  of which ngspice restarts with a step a tenth of the gap to the next; 5 ns edges in place of 1 ns gave 69 s. A
  clock from a d_source file failed with the same time reversal as d_osc: d_cosim runs Icarus up to each
  step's end, and when the step is then cut short at a sequencer output that falls inside it, the next call
  asks Icarus for an earlier time. Fix: the 20 MHz clock is made inside the d_cosim wrapper, gated by a
  clk_run input, and the d_cosim output delay is 30 ns, longer than the benches' 20 ns largest step, so an
  output inside a step is sent on at its own time plus the delay and never cuts the step. The wrapper's edges
  sit 30 ns earlier, so the phases still move at 2.5 ns + k 50 ns (samp's falling edges at 2.503 and 16.503 us
  as before), and rst_n is released at 0.35 us. The 40 us run then took 26 s with no time reversal.
- **Line results moved with the time step.** With the new clock, the held outputs of `line` at tt moved by 0.9 to
  3.4 mV between a largest step of 20 ns and of 5 ns at the default reltol, so
  the 10 mV line's gain error went from -0.48% to +1.85% and the full-scale line's from +0.29% to +0.63% (the
  analog clock's dense steps read +0.18% on average over the two in the clean-clone run of 99b77ec). At
  reltol = 1e-4 the outputs move by 0.2 mV or less between the two steps: +0.20 and -0.04% for the 10 mV line,
  +0.36 and +0.35% at full scale. `line`, `frames` and `startup_held` run at reltol = 1e-4; on an idle machine
  a run of `line` at tt took 86 s of CPU (54 s at the default reltol), `frames` 108 s and `startup_held` 31 s.
  `linearity`, with PWL phases at the default reltol, reads 0.047% at tt and 0.035% at reltol = 1e-4 (limit
  0.5% of 1.2 V); it was left at the default.

- **Release run on a shared machine.** The one `signoff run --release`, on a clean clone of 07b6f72 while the
  model's records ran beside it, voided every `line` row at the sign-off corners: those runs passed the bench's
  20-minute time-out, where an idle `.ci/run` takes about 10 minutes a run. The same run failed
  startup_cm_slow_hot's out_of_reach, which held three sentences where signoff takes the files of the attempts'
  records. The records are now doc/attempts/ and `line` has 30 minutes. The release run on a clean clone of
  557b0b3, where a `line` run takes under two minutes, ended in SIGNOFF OPEN with exit 0 and only that row open.

- **lvt PMOS below 0.35 um.** pfet_01v8_lvt has no model below L = 0.35 um, so the lvt PMOS of the readout's
  switches and output stage are 0.35 um or longer.
- **Readout schematics placed by scripts.** The first cut's column_hold and output_driver schematics were written
  out by placement scripts outside the project (the driver's xschem netlist was compared with the script's device
  list, device for device), and are edited as xschem files from now on. Like the older cells they join many pins by labels; redrawing them with wires is open.

## Open observations

- **Held output after rd opens.** `frames` prints the differential output 0.15 us after rd opens against its value
  in the valid window: it moves by -3.7 to -6.0 mV at gain 8 (tt, in the clean-clone `.ci/run` of 2d183d3), under
  1 mV at the pixel, down from -6.8 to -12.9 mV in the first cut. The matching rd switch on the minus bank line does
  not cancel this charge fully. The output is specified valid only until rd opens, so the column multiplexer must
  read inside the window; the cause is not yet traced.
- **Supply rejection.** `psrr` read 27 to 35 dB at 100 kHz in the first cut. With the cascoded followers and the
  present OTA it reads 56.9 to 62.7 dB over the corners and crossings of doc/crossings.md, over the 50 dB stretch
  row, although neither block was sized for supply rejection and no run has split the ripple by path.
