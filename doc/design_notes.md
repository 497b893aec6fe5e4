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
