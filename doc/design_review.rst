Design review of the channel plan
=================================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the locked limits. Each finding
below names a failing case, how bad it is, what was changed, and the bench or
run that covers it. Bench names are those of ``signoff/carmine.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow (ss, 1.62 V, -40 C) a standard-vt transmission gate is off
       across the middle of the 0.55 to 1.25 V range, so samp and wr cannot
       charge 1 pF and a 100 kOhm ph1 short puts a pole inside the reset loop.
     - breaks the function at slow
     - All switches are nfet_01v8_lvt and pfet_01v8_lvt gates sized at slow.
       Hold switches are longer (``tgate_hold``).
     - ``tgate`` resistance rows at slow, ``hold`` droop row at fast,
       pm_reset at slow
   * - R2
     - A pfet_01v8 mirror needs about 1.15 V of Vsg at slow, which puts the
       follower input device in triode at the 1.2 V reset level.
     - breaks the function at slow
     - Both follower mirrors are pfet_01v8_lvt.
     - ``follower`` A0 rows over 0.8 to 1.2 V at every corner
   * - R3
     - Each level shares charge with xin twice. With 8 to 11 fF on xin the
       chain loses 1.8 to 2.4% and gain_chain fails at fast.
     - breaks gain_chain and the channel rows
     - Minimum switches on xin (``tgate_min``), transfer follower input at
       most 2 fF, xin at most 5 fF with its wire estimate.
     - ``xin`` capacitance row, gain_chain at every corner
   * - R4
     - Follower A0 was set at slow only, and it falls about 4 dB by 105 C.
     - breaks gain_chain at fast
     - A0 of at least 56 dB is required at every corner.
     - ``follower`` A0 rows at all three corners
   * - R5
     - With the reset pfet drain in a well at vdd, junction leakage at 105 C
       raises the dark pixel 1.0 to 1.4 mV over the 14 us interval.
     - breaks offset_g8 at fast
     - The reset pfet has minimum drain and its n-well on vrst.
     - offset_g8 at fast with junction areas and the 14 us interval
   * - R6
     - The plan did not say which OTA input the bank drives. The wrong choice
       sends one output below zero at gain 8 full scale.
     - breaks the function
     - Bank on inn, Cf from inn to outp precharged to refp, Cf from inp to
       outn precharged to refn.
     - gain_cds and frames print the zero level (near -0.6 V) and light
       moving toward +0.6 V
   * - R7
     - An SC CMFB without a reference control level leaves the output common
       mode wherever the controlled device needs, which follows the corner.
     - breaks the output range
     - The refresh capacitors charge between vcm and vcmfb from the bias cell.
     - startup_cm and pm_common_mode; frames prints the output common mode
   * - R8
     - Cb tracks the pixel until samp opens at 2.0 us, so the interval is
       14 us, and a reference of I times 15 us reads 6.7% low.
     - breaks the channel rows as planned
     - Every pixel step is measured on pix at the two falling edges of samp.
     - frames checks the step against the pixel slope times the measured
       interval (row cds_interval); line, gain_chain and linearity measure
       steps the same way
   * - R9
     - A gain change at the line boundary, with the bank line floating, moves
       7 Cu of charge into the held output.
     - breaks the function
     - The sequencer registers the gain code and moves gain0 to gain3 only
       inside ph1.
     - frames ends with a change from gain 8 to gain 1 and prints the held
       output; the sequencer bench is not built yet (pending)
   * - R10
     - The OTA ran open loop between ph1e and ph2, and the one-sided charge
       of rd rails the outputs.
     - breaks settling_g8
     - ph2 closes at 4.05 us with rd open, and the minus bank line has its
       own rd switch.
     - settling_g8 driven by the real phase sequence, timed from rd_s
   * - R11
     - With the real 2.18 pF load and gm lower at 105 C, a 4 MHz OTA gives a
       0.49 us time constant and misses 4 us.
     - breaks settling_g8 at fast
     - OTA unity-gain frequency of at least 5 MHz into the real load at fast.
     - settling_g8 at fast, ``ota`` bench
   * - R12
     - rd opening with the loop closed passes about 1 fC into Cf, which moves
       the held output 5 mV at gain 8.
     - breaks offset_g8 at fast
     - The matching rd switch on the minus line makes that charge common
       mode. The output is valid from settling until rd opens, and every
       write switch opens one clock before its read switch.
     - frames prints the held output just after rd opens against the valid
       window
   * - R13
     - At the planned run times CI needed 14,050 CPU seconds.
     - breaks the CI time
     - Mismatch benches run from PWL phases with 24 samples, faults sit on
       short benches, and the CPU table is kept.
     - the README records CPU seconds per bench from one whole CI run
   * - R14
     - The ph1 entry of the noise budget was bare kT/C of 1.8 pF.
     - risk to margin
     - Budget corrected to 108 uV at fast, 265 uV in total.
     - noise_g8 at fast
