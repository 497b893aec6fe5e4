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
     - All switches are nfet_01v8_lvt and pfet_01v8_lvt gates sized at slow,
       except the pfets of the read switches on xin (R42).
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
       output; the ``sequencer`` bench (logic_failures) checks on every
       clock that the gain groups move only inside ph1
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

Second round
------------

The first cut was read netlist by netlist, each block's shortest bench was
run once at the crossings that the specification's ranges allow, and the
changed plan was reviewed again. A later reading of the plan alone added the
three cases at the end of the table (C1 to C3), which overlap R20 to R22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The plain follower pairs reach 35 to 37 dB at the sign-off corners
       and 27 to 32 dB at 105 C and 1.62 V, so three passes lose 6 to 10%,
       and a fixed Cf trim centres the loss but not its spread.
     - breaks the channel rows at the crossings
     - Pair drains cascoded by devices whose gates ride a diode step above
       the tail, F2's body on its tail, Cf returned to 15.78 um against
       16 um units.
     - follower_a0_* rows at every corner and at both hot low-supply
       settings; channel_slow_hot, channel_fast_low_supply,
       gain_chain_g8_slow_hot; doc/crossings.md
   * - R16
     - The OTA loses gain above an output of about 1.15 V at 1.62 V and
       105 C, and the settling bench drove the output 9% past full scale.
     - breaks settling_g8 at a crossing
     - pcas raised, longer PMOS sources and NMOS cascodes; the settling step
       is set from the bank's real ratio so the output ends at +0.6 V.
     - ota_a0 over 0.532 to 1.168 V with ota_a0_slow_hot and
       ota_a0_fast_low_supply (71.1 dB); settling_g8_fast_low_supply
       (0.072 mV)
   * - R17
     - The noise bench read xin's capacitance from the magnitude at 1 kHz,
       where leakage dominates at 105 C (64 fF against 3.5 fF).
     - false figure on a binding row
     - Capacitance from the imaginary part of the admittance at 100 kHz,
       printed as c_xin_ff beside the ``xin`` bench.
     - noise_g8_fast_low_supply
   * - R18
     - noise_g8 read 291.8 uV at fast with 8 uV of margin before extraction;
       the end-of-ph1 event (161 uV) was the largest term.
     - risk to the extracted row
     - The event is split by source; the unit went to 16 um with Cf alike.
     - noise_g8 at every corner on the extracted core (247.2 uV at fast,
       end-of-ph1 event 102 uV) and noise_g8_fast_low_supply (278.8 uV)
   * - R19
     - The stability bench built its own copy of the CDS stage.
     - the extracted core's stability is never shown
     - The core brings its loops out split (outp and fbp, outn and fbn,
       cmfb and cmfb_ota), joined one level up; the bench breaks them there.
     - pm_amplify, pm_reset, pm_common_mode on the extracted core
   * - R20
     - The gain code was applied at the conversion line's ph1, so a code set
       for a dim line converted the bright line before it.
     - breaks the function for the user
     - The sequencer captures the code as a line's rst starts and applies it
       in the next line's ph1.
     - ``frames`` sets gain 1 for one line between gain-8 lines
       (channel_gain_change and channel_typical); the ``sequencer`` bench
       (logic_failures) changes the code for single lines in both
       directions and checks the gain applied in each conversion
   * - R21
     - F1's noise is budgeted for a driven input, but pix floats on C_pd
       during samp.
     - risk to noise_g8
     - The noise bench floats pix on C_pd.
     - one recorded run at fast: 112.6 uV on Cb with pix floating against
       93.2 uV with pix held (doc/design_notes.md, Noise)
   * - R22
     - A plain mirror-loaded pair cannot give F2 56 dB and 2 fF of input
       capacitance together.
     - breaks the chain rows
     - As R15, with F2's pair body on its tail.
     - follower_a0_transfer and follower_cin_transfer rows; ``xin`` row;
       both at every corner and in doc/crossings.md
   * - R23
     - With the body on the tail and a cascode added, the diode-side input
       device has about -0.06 V of saturation margin at ss, 1.62 V, -40 C
       and 1.25 V in.
     - breaks the follower gain at slow
     - A wide short mirror diode leaves 0.16 V (F2) and 0.24 V (F1) beyond
       the 50 mV margin, so no level shift is needed.
     - follower_headroom_pixel and follower_headroom_transfer at slow
   * - R24
     - Once the pair is cascoded the mirror sets A0, near 52 dB at 105 C.
     - risk to the follower rows
     - The mirror output is cascoded, with a gate that holds its Vsd near
       0.2 V.
     - follower_a0_*_slow_hot and follower_a0_*_fast_low_supply
   * - R25
     - Once the core is drawn a patch to the CMFB schematic changes nothing
       that is simulated.
     - breaks the planted fault
     - The CMFB fault patches the layout script and the schematic alike;
       the layout fault lives in signoff/cds_core.toml; the channel
       instantiates the listed cds_core.
     - cmfb_refresh_to_vss (startup_cm) in signoff/carmine.toml;
       bank_unit_to_group2 (lvs) in signoff/cds_core.toml
   * - R26
     - The OTA tail has 0.18 V against a 0.185 V Vdsat at gain 8 full scale.
     - risk to the OTA rows
     - A wider input pair with less Vgs gives the tail 73 mV of margin at
       slow; vcm stays at 0.85 V.
     - ota_tail_margin at slow; ota_a0 and gain_cds at every corner
   * - R27
     - A 270 uV pre-layout target needs an end-of-ph1 event of 118 uV.
     - risk to the schedule
     - Target 285 uV with 150 uV for that event, and the levers that cost no
       headroom first.
     - noise_g8 at fast on the extracted core
   * - C1
     - F1's noise feeds back through its Cgs onto a floating pix, a factor
       of about 1 + Cgs/(2 C_pd) that a driven-input bench hides.
     - risk to noise_g8
     - As R21.
     - as R21
   * - C2
     - F2's plain topology cannot give 56 dB and 2 fF of input together.
     - breaks the chain rows
     - As R15 and R22.
     - as R22
   * - C3
     - A new gain code is applied to the line before the one it was set
       for.
     - breaks the function for the user
     - As R20.
     - as R20

Third round
-----------

The crossings run of the drawn core and a start-up run that printed every
follower's state gave three more cases. The timing of pre changed with the
second, and the table below holds what that change was checked against.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a supply ramp at ss, 1.62 V, -40 C both followers stay without
       current, because their cascode gates take current from their own
       mirror. startup_cm still passes, since Cr and Cs hold the same wrong
       level.
     - breaks the function after power-up
     - A small sink on each follower's mirror diode, on the tail-gate bias
       (MSK), keeps the mirror and the cascode-gate feed conducting.
     - startup_pixel_follower and startup_transfer_follower at every
       corner
   * - S2
     - A 10 mV line after a full-scale one reads -2.71% at ff, 1.62 V, 105 C:
       Cb leaks through the off lvt pfet of rd_b to xin, which sits at the
       previous line's signal, and pre opens before F2 has settled from that
       signal, so xin floats with a charge that depends on it.
     - breaks the 2% gain spread
     - Read switches on xin with a pfet of L = 0.5; pre lasts two clocks
       before the reset copy, from 14.05 us, one clock after rd_s opens.
       Widening the pre before ph1 as well was tried and dropped, because it
       then rose with the falling edge of samp.
     - channel_fast_low_supply, whose 10 mV line follows a full-scale one,
       and the crossings table; the ``sequencer`` bench holds pre to its two
       clocks and their gaps to the read switches
   * - S3
     - When the line phases run through the supply ramp, line 1's pixel is
       reset at 0.6 V and its conversion clips, so at 1.62 V the output common
       mode at the end of line 2 is the middle of the rails, -62 mV from vcm
       at ss, 105 C.
     - out of reach in the circuit
     - A CMFB cannot set a clipped side; both circuits that hold it cost the
       OTA gain row. The sequencer must stay in reset until the supply and
       vrst are up, which a run with delayed phases shows reading -18 mV.
     - startup_cm_slow_hot, listed unmet with three recorded attempts

Fourth round
------------

The built channel was read again at every corner, with runs of its own at the
hot crossings, and the model, the sequencer and the records were read against
what their documents say.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The benches sized their photocurrents for 20.7 fF, but the pixel node
       was about 26 fF at slow, 22.5 fF at tt and 19.5 fF at fast, so
       ``linearity`` covered 317 mV of the 0.4 V swing at slow and the gain-8
       full-scale lines reached about 119 mV there.
     - rows judged short of the level they name
     - The pixel MIM is 2.75 um (about 20.7 fF at tt in total). Each bench
       that names a level measures C_pd in its first line and scales its
       photocurrent, then prints the steps it reached.
     - pixel_swing_g1, pixel_full_scale_g8, pixel_full_scale_g8_frames,
       pixel_steps_gain_chain, pixel_small_step, pixel_overrange_step and
       pixel_after_overrange_step at every corner they run
   * - R29
     - The model's stage term was the transistor stage's closed-loop gain, so
       model_agreement mostly tested the passes before the stage. Its noise
       events and offset functions were called by nothing, and the photon
       transfer record took its read noise from the noise bench.
     - the model did not compute what its documents say
     - Stage gain from n Cu/Cf with the loop gain, the capacitors read from
       the extracted netlist and A0 from an OTA run; readout noise as the sum
       of six block .noise runs, each referred to the pixel node once; holds
       written by F1 and F2 through the channel's switches; unused code
       removed.
     - model_agreement, model_stage_g8 and the stage gain against the
       ``gain_cds`` run at each setting, printed by ``model``; the
       known-answer tests of the model; both read noises side by side in the
       photon transfer record
   * - R30
     - The sequencer's reset was synchronous, so with the supply ramping and
       the clock stopped its flops powered up at random and ph1 and ph2 or
       rst and samp could be high together.
     - breaks the power-up condition
     - rst_n is asserted asynchronously and released through two flops.
     - logic_unknowns and logic_failures (the reset test with the clock
       stopped), startup_held_phases
   * - R31
     - The bench kept its own list of phases that must not overlap and
       missed pre against samp; its mid-line reset kept the same gain code;
       nothing checked the d_cosim wrapper's bit order.
     - a timing change could pass unseen
     - The datasheet lists the pairs and the bench reads that table; resets at
       tick 0, inside ph1 and mid-line with changed codes; the wrapper's vector
       is compared with the named ports on every clock.
     - logic_failures
   * - R32
     - The hold slack of 0.14 ns at fast came from a nominal-RC extraction,
       and flow_violations left out slew, capacitance and fanout.
     - risk to the flow rows
     - Hold is timed at the fast libraries on a min-RC extraction and setup at
       the slow ones on max RC; slew, capacitance and fanout are counted
       against limits set in the constraints.
     - flow_violations, flow_setup_slack, flow_hold_slack
   * - R33
     - After a 0.5 V over-range line at gain 8, a 39 mV line read -2.0% at
       ff, 1.62 V, 105 C in a frames pattern of the review's own. The
       ``line`` bench's 35 mV line after a 0.5 V line read -0.86% there but
       +1.16% at slow, a spread of 2.02%: F2 was still slewing up from the
       over-range level when pre opened, and the floating xin carried the
       charge into Cb and then Cr.
     - risk to the 2% gain spread
     - pre lasts four clocks before the reset copy, and rd_b and wr_r close
       at 14.3 us.
     - line_after_overrange at every corner, with rows of its own at both
       hot crossings; logic_failures holds the new timing
   * - R34
     - startup_cm_slow_hot reads the common mode of a clipped first
       conversion, which the rails bound, and no row ran the power-up
       condition that the datasheet gives instead.
     - a claim without a run
     - out_of_reach on the row with its three attempts; ``startup_held``
       runs the sequencer held in reset with its clock stopped until the
       supply is up.
     - startup_held_cm, startup_held_pixel_follower and
       startup_held_transfer_follower at every corner and at ss, 1.62 V,
       105 C; startup_cm_slow_hot, printed unmet
   * - R35
     - The crossings record said that the follower headroom rows sit where
       the case is tightest, but the hot crossings read 52.7 to 55.3 dB
       against 61 dB at slow.
     - a false statement in a record
     - Listed as misses with their cause: hot, the output cascode keeps about
       70 mV over its Vdsat at 1.25 V out and 1.62 V. The channel never takes
       a follower to 1.25 V (the highest input is the dark reset level near
       1.21 V). Not mended.
     - ``make crossings``, the follower headroom rows' reason
   * - R36
     - The fixed-pattern, photon transfer and linearity records ran on trees
       with uncommitted changes, and the fixed-pattern text was written by
       later code than the commit it named.
     - records that cannot be reproduced
     - Each record refuses a tree with uncommitted changes other than its own
       pages, when its runs start and when its page is written, and names its
       commit. All three were rerun on one clean commit.
     - each record's commit line, and the tree tests of the records

Fifth round: the column readout
-------------------------------

The plan for the readout (a hold capacitor pair per channel, a 64:1 scan read
by a flip-around output driver into the ADC's load, and the scan in the
sequencer) was reviewed before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - Both select switches sit in series with Ch inside the read loop. At
       the size of the channel's tgate they reach 7.6 kOhm at slow and put a
       pole near the loop's crossover; widening both to 2.3 kOhm puts 1.7 pF
       on the input bus.
     - breaks the read loop
     - Plate A's switch is a wide lvt transmission gate, whose off
       capacitance sits on the output bus; plate B's is a single nfet at
       vref; the driver has a PMOS input pair. 1.89 kOhm in all at slow, 1.7
       fF off on the input bus.
     - readout_select_ohm at slow, readout_bus_off_ff, pm_readout (with the
       select switches as 1.15 kOhm each, not yet the cell itself),
       readout_settling
   * - R38
     - With a one-clock reset, sel changes on the edge where ro_read
       changes, and a zero-delay bench passes an early or late sel.
     - breaks the function
     - The token moves on the falling edge in the middle of the reset clock;
       the flow constrains that half-cycle path; the readout bench runs sel
       0.7 ns early and late, the spread that the routed sequencer gives.
     - readout_settling with skewed sel; flow_setup_slack and
       flow_hold_slack at 40 MHz; logic_failures
   * - R39
     - A floating pair drifts toward its buses through the off switches at
       ff, 1.62 V, 105 C, by an amount that depends on the neighbours.
     - breaks hold_droop_readout
     - Plate A is clamped to vocm from after the hold until its read, and
       plate B's select nfet is standard-Vt, which leaks about a third of an
       lvt device hot.
     - hold_droop_readout at fast and at ff, 1.62 V, 105 C
   * - R40
     - The pad node carries about 31 pF at 40 MHz, and an output gm of 5 mS
       leaves 46 degrees at a feedback factor of 0.6.
     - breaks pm_readout
     - Class-AB output stage with its Miller capacitors returned to the
       cascode sources. Met at tt, fast and ff, 1.62 V; 52.4 degrees at slow,
       where the output stage's standing current falls to 0.39 mA.
     - pm_readout at feedback factors 0.4 and 0.6 (pending at slow)
   * - R41
     - samp fell at 16.00 us, where the scan resets the driver for a column,
       so the kick of the joined pads reached the signal sample and not the
       reset sample.
     - risk to offset_g8 and fixed-pattern noise
     - Both samp phases end at 1.95 and 15.95 us, inside a read; the
       sequencer bench checks that every samp, wr_r and wr_s edge inside a
       scan falls inside a read.
     - logic_failures; offset_g8_scan not yet built (pending)
   * - R42
     - Hot, Cs drooped about 11 uV/us while F2 read it, so a settled
       full-scale gain-8 output moved 0.37 mV.
     - breaks settling_g8 hot
     - Standard-Vt pfets in ``tgate_min`` balance its nfet's junction leakage.
     - settling_g8 rows, Cs read in the channel
