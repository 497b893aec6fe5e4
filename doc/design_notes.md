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

## Switches

- **Hold switch too leaky at low supply and hot.** A hold switch the size of `tgate` gave 0.36 mV of droop
  difference at ff, 1.62 V, 105 C, because the off pfet had only 0.42 V of reverse gate drive. The pfet of
  `tgate_hold` is now W = 10, L = 0.5 (about 7 times less leakage) and the nfet W = 3, for 8.2 kOhm at slow;
  `hold` reads 0.130 mV at that crossing.
- **Injection on the hold capacitors.** A plain transmission gate writing 1 pF changed the gain by 0.73 to 0.84%
  per write at tt and fast. A dummy pfet on the capacitor side of `tgate_hold`, gated by en, absorbs the channel
  charge of the main pfet and brings this within 0.16% per write at every corner.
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

## Noise

- **False operating point in .noise.** The CMFB control node has no DC path in any phase, and a first .noise run
  found the outputs at 0.16 V. The noise decks hold it through a large inductor at the level the refresh reaches.
- **Bank line filtered by the gain switches.** Taking the frozen bank charge at linep overstated the end-of-ph1
  event, since the gain switches filter linep above about 100 MHz. The bench takes the bank at its unit plates.

## Tools

- **d_cosim vector order.** ngspice lists a d_cosim vector most significant bit first, so the sequencer's inputs
  and outputs appear in reverse order in `benches/common/sequencer.sp`. With the natural order the clock reached
  the wrong bit and every output stayed low.
- **Parameters on a top-level xschem netlist.** xschem in batch mode writes no parameters on the .subckt line of
  the schematic that it netlists, so switch variants are separate fixed-size cells (`tgate`, `tgate_min`,
  `tgate_hold`).
- **Readout noise over the limit at fast.** The first `noise` run read 335.8 uV at fast against 300 uV, with
  the end-of-ph1 event (181 uV) and the F1 samples onto Cb (142 uV each) furthest over their budgets. Three
  attempts, each run with `noise` at fast:
  1. 1.8 pF MIM on each OTA output and 1.8 pF (was 1 pF) on the F1 output: 310.6 uV.
  2. 2.9 pF (was 2 pF) on the F2 output: 301.5 uV, with F2 settling in 558 ns at fast.
  3. 1 pF more on the F1 output (2.8 pF): 291.8 uV, met.
  The end-of-ph1 event barely moved (181 to 161 uV), so it is not set by the OTA output load. The thermal
  noise of the OTA's wide PMOS sources (W = 192, L = 2, high gm) is the next place to look.

## Open observations

- **Held output after rd opens.** `frames` prints the differential output 0.15 us after rd opens against its value
  in the valid window: it moves by -6.8 to -12.9 mV at gain 8 (tt), about 1.6 mV at the pixel. The matching rd
  switch on the minus bank line does not cancel this charge fully. The output is specified valid only until rd
  opens, so the column multiplexer must read inside the window; the cause is not yet traced.
- **Supply rejection.** `psrr` reads 27 to 35 dB at 100 kHz against the 50 dB stretch row. The bench holds the
  follower input at the reset level, so the ripple reaches the held output through F2 and the OTA while rd is
  closed; neither has been designed for supply rejection yet.
