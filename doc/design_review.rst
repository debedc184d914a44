Design review
=============

The plan was reviewed before circuit design by reading and arithmetic, and the faults below were fixed in it.
A second reading of the plan added R1 to R4, and a review of the first cut of the circuits added the RV rows.
RV1 to RV13 come from the review of the first cut, RV14 to RV22 from the review of the corners work and RV23 from a reading of the datasheet; RV5 and RV20 are not fixed in the circuit. The last column names the run that covers each case, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A class-A copy of the output makes the rms loop return the quiescent current, so ihys hardly moves between idle and -20 dB and the comparator never toggles.
     - blocking
     - Class-AB absolute value (absv) ahead of the squarer-divider.
     - The rms bench in the sign-off (benches/rms_block.sp, absv and rms alone): rows rms_full_scale and rms_weak hold the output within 20% of the input's rms at full scale and 20 dB below at every corner (`signoff sim` on 13257ce with the bench's levels brought to the 0.4-scale copy, schematic: 0.92 to 1.13 and 1.00 to 1.20). The detection rows at -20 dB.
   * - DR2
     - The 50 Hz pole pair still holds tens of nA at the comparator when cal_done rises.
     - blocking
     - Rows 1 and 2 draw their coupling currents from one root that is 32 times larger while cal is high.
     - The system bench in the sign-off starts with the state capacitors discharged, and decodes every bit at typical and fast_hot. The startup bench is in the sign-off, and its row is not met.
   * - DR3
     - A plain 5-step search leaves up to a whole step of residual, and a comparator parked at a rail decides late.
     - blocking
     - 0.25 nA half step while cal is high, equalise at the start of each 6-cycle step.
     - Block run of cmp, benches/cmp_block.sp outside signoff (resolve time 6.7 to 10.2 us after eq at 0.25 nA). The calibration bench is in the sign-off; its offset rows are not met (RV9 and RV2 are open).
   * - DR4
     - Offsets of row 2 reach the output at 1 to 2 nA sigma and lie outside a comparator-only trim.
     - blocking
     - calsw shorts the gm inputs while cal is high, so the search trims the whole path.
     - System bench (trim_code) and calibration bench, both in the sign-off; the offset rows are not met.
   * - DR5
     - The first preamble bit at -20 dB is lost to offsets beyond -0.6 nA.
     - serious
     - Net slicer offset budgeted at 0.35 nA, hysteresis fraction 0.15.
     - System bench at -20 dB, and row detection_forced_code: the packet 20 dB below full scale with the trim forced one step either side of the found code (codes 15 and 17 against 16) decodes without error at typical (`signoff sim` on ed3a1bc with the forcing bench, schematic). The model case after silence (row model_offset_margin of the model bench: the packet 20 dB below full scale after 10 ms of silence, slicer offset forced to +0.5 and -0.5 nA, with the path's noise) decodes at typical and fast_hot and loses one bit at -0.5 nA at slow_cold, where the first off half of the preamble sits about 0.15 nA inside the lower threshold (`signoff sim` on 1fb89b8, model fitted to extracted integrators and schematic elsewhere); listed in signoff/pending.
   * - DR6
     - A calibration bench without the output stage passes offsets that the trimmed path still carries.
     - serious
     - calsw has one function and the calibration bench holds the whole chain.
     - The calibration bench, which holds the whole chain, is in the sign-off; its offset rows are not met.
   * - DR7
     - The expanders did not fit their budget, and the rms floor fell below the smallest current.
     - serious
     - One balanced expander pair with a fixed balancing current and a half-scale copy.
     - Supply bench (1.551 uA at typical, clean-clone .ci/run of 2a10fe1, met), and row rms_floor of the rms bench, at least 0.2 nA at every corner (0.564, 0.581 and 0.637 nA at typical, slow_cold and fast_hot, `signoff sim` on 13257ce with the bench's levels brought to the 0.4-scale copy, schematic).
   * - DR8
     - The system run was too long for the CI budget.
     - serious
     - The filter settles during calibration, so a system run is 28.6 ms.
     - The system bench runtime is recorded in the design notes.
   * - DR9
     - Junction leakage on the row 1 and row 2 nodes is a few percent of their smallest currents at fast_hot.
     - serious
     - Small diffusion on those nodes, and the whole-path trim runs at the temperature of use.
     - The calibration bench runs at fast_hot in the sign-off, and the oppoint bench prints the junction leakage on the nodes of rows 1 and 2 at fast_hot (leakage_row, missed at 1.16% of the a21 term with b1 and b2 counted, 0.17% on the state nodes c; `signoff sim` on d33f280, schematic).
   * - R1
     - Leakage of row 2 does not scale with the boost, so it is hidden during the search and returns within a few ms after cal_done.
     - serious
     - Hold row 2 leakage below 0.3% of its a21 current and test a -20 dB packet 10 ms after cal_done at fast_hot.
     - The leakage row of the oppoint bench, and a packet 20 dB below full scale 10 ms after cal_done at fast_hot (`make characterise`, `signoff sim` on 9abb86e, schematic): no error without mismatch and on two of three mismatch samples; on the third, data stayed high from cal_done as states 1 and 2 settled from the boost. Listed as detection_after_idle.
   * - R2
     - Noise of the whole path is not in the residual budget, and ngspice transients carry no device noise.
     - serious
     - Add the noise term and run many searches in the model with the .noise figure.
     - The model bench runs 4000 searches at each corner with the comparator input noise of the .noise run (0.17 to 0.24 nA rms) at each decision: 3.6%, 1.4% and 8.0% leave more than 0.5 nA at typical, slow_cold and fast_hot, none without noise (`signoff sim` on 1fb89b8). A majority of three samples at each decision would cut it to 1.2 or 0.4% at typical in scratch runs of the model, but needs one or four more clock cycles a step, which the 2 ms calibration time does not leave, so the search is unchanged; listed as trim_noise.
   * - R3
     - The half-scale rms copy keeps the untrimmed path offset, which raises ihys at idle.
     - serious
     - Apply the path trim ahead of the split.
     - Not applied. A 0.4-scale copy of the trim on the rms copy was built and measured (36f5a5e), but the copy's offset follows the comparator's code at only -0.07 nA per nA, so it raised the copy's rms offset over 19 samples from 0.76 to 1.36 nA and left the idle hysteresis as it was; it was not kept. The calibration bench prints the copy's offset and the idle ihys of every sample: 0.074 to 0.498 nA over 19 samples at typical, 0.397 and 0.274 nA on the two with the largest trim, and 0.107 nA without mismatch (`signoff sim` on 33fa984, extracted integrators, other blocks schematic), against the 5 nA peak of a weak packet. Listed as rms_copy_offset.
   * - R4
     - At 0.7 V input common mode and 1.62 V a standard PMOS pair has no headroom for its tail.
     - serious
     - Input pair of pfet_01v8_lvt, tails as separate bias outputs so the degeneration carries no DC.
     - The passband bench runs at 0.3, 0.5 and 0.7 V common mode at every corner. The linearity bench at 0.3 and 0.7 V (`make characterise`) found the pair short of drain voltage at 0.3 V; with wider compressor shunts and the pair's wells on vdd, 0.3 V gives 46.77 dB at fast_hot (`signoff sim` on 5c7ce96, schematic with the extracted integrators), against 38.46 dB with the shunts alone. The figures of both ends at every corner are in doc/design_notes.rst.
   * - RV1
     - The rms state was charged by the start-up transients and held ihys at 112 nA, twice the full-scale signal, for several ms after calibration.
     - blocking
     - The rms loop runs throughout with five times its discharge until done, and a cascode limits its charge current to about 16 nA.
     - Supply bench (ihys_idle_na, in the sign-off at typical).
   * - RV2
     - Row 2 saturated through the calibration boost, so the search decided on a moving filter.
     - blocking
     - The states are preset to rest for eight cycles, with each capacitor held at a copied rest level while its buffer stays in its loop, and the boost is ramped over about 50 us. The preset switches carry an lvt pfet, and the rest level is driven by a complementary lvt follower, so the preset holds at slow_cold and after a start-up overshoot of vq.
     - System bench (trim_code and bit_errors): codes 17, 19 and 16 and no bit error at typical and fast_hot and at full scale at slow_cold (clean-clone .ci/run of 1fe5040, schematic). The calibration bench prints each state's distance from its value at the end of the run (state_distance_mv_1 to 4) and the filter output at the last decision and at done. Still open: at slow_cold the filter's own output moves by about 1.8 nA for some 15 ms after calibration, and the packet 20 dB below full scale loses 8 bits there (signoff/pending, detection).
   * - RV3
     - The system bench ran 4.7 dB below full scale, and the comparator saw 86 nA at full scale instead of 50 nA.
     - serious
     - Expanders scaled so that full scale gives about 50 nA at the comparator, and the system bench's on-level set to the full scale of the linearity bench at typical.
     - Linearity bench, comparator_peak_na: 47.1 nA at typical, 37.0 at slow_cold and 59.6 at fast_hot, with the system bench's on-level at the typical full scale of 46.1 mV (clean-clone .ci/run of 1fe5040, schematic).
   * - RV4
     - The response flattened 12 dB below the peak at DC, from unequal bias stacks in the ratios c1 a23 and c3 a21.
     - serious
     - a23 = 2 a21 and c3 = 2 abs(c1) from identical devices.
     - The passband bench's AC data of the clean-clone .ci/run of 3dfdd1e, read outside signoff, lies 47.0, 51.0 and 42.4 dB below the peak at 5 Hz at typical, slow_cold and fast_hot (schematic). The dcrej bench prints dc_rejection_db with a purely differential input: with a23 on two cells at the density of a21 and every term of row 2 on one gate line, 50.64, 48.49 and 52.14 dB at typical, slow_cold and fast_hot (schematic) and 46.09 dB at typical on the drawn rows (`signoff sim`, extracted integrators); over 8 mismatch samples 27.4 to 50.3 dB (schematic), listed as dc_rejection_mismatch.
   * - RV5
     - Dynamic range was 6 to 8 dB short of 46 dB, and it was not known which stage limits full scale or noise.
     - serious
     - Not fixed at every corner. The degeneration (RV11) did not raise it; the quieter references (RV14) and rows 3 and 4 at four times their current (RV16) took it from 40.0 to 45.3 dB at typical.
     - Linearity bench: peak modulations at full scale, the noise power by group and the ten largest noise contributors. The dynamic_range row is met at fast_hot (46.6 dB) and not at typical (45.3) or slow_cold (43.7) (clean-clone .ci/run of 1fe5040, schematic); it stays in signoff/pending after three recorded attempts.
   * - RV6
     - The startup bench took each final value from the last 50 us of a 3 ms run while b2 still moved, so a drifting branch could read as settled.
     - serious
     - The run lasts 8 ms, every bias branch is timed against its value at the end of it, and the states' settling is printed beside it (states_settle_us).
     - Startup bench, settle_us and states_settle_us: 384, 429 and 377 us for the bias branches and 3.2, 5.9 and 0.75 ms for the states at typical, slow_cold and fast_hot (clean-clone .ci/run of 1fe5040, schematic).
   * - RV7
     - The passband, linearity and noise decks ended the expander outputs in fixed voltages.
     - minor
     - Each deck loads the outputs with the comparator, trim DAC and rms path of the detector and reads their currents through 0 V sources.
     - Passband and linearity benches in the sign-off (benches/loads.py).
   * - RV8
     - The supply current of each block was not known.
     - minor
     - The supply bench reads every block's supply and bias pins through 0 V sources in a copy of the top level, and fails if they do not add up to the total.
     - Supply bench, in the sign-off at typical; the table is in the README.
   * - RV9
     - The half step of the search sank from the iyn side, so the search ended one half to one and a half steps below the balance.
     - serious
     - The half step sinks from the iyp side (the zero node of tdac) while cal is high.
     - benches/cmp_block.sp (block run, outside signoff): the trip point during cal moves by -0.275 nA, was +0.275. Calibration bench: 0.41 nA after trim at typical without mismatch, and 0.07 to 0.75 nA over the 20 samples, 4 of them above 0.5 nA (clean-clone .ci/run of 1fe5040, schematic).
   * - RV10
     - The expanders were unbalanced by 2 nA at rest with no mismatch at all.
     - serious
     - Every expander branch, the balance included, is a repeated unit at one bias current, and the balance units sit at vq.
     - Calibration bench, filter_offset_na: 0.47 nA at typical without mismatch (clean-clone .ci/run of 1fe5040, schematic).
   * - RV11
     - The gm degeneration was about 240 kOhm, a third of the value its comment gave, so the pair was barely degenerated.
     - serious
     - Four res_high_po strips in series from the kit's sheet resistance, 1.1 MOhm and gm R / 2 = 0.5 at first; 1.0 MOhm since the pair's wells moved to vdd, where each source sees gm + gmbs.
     - Linearity and passband benches (full scale 46.1 mV peak at typical, clean-clone .ci/run of 1fe5040, schematic).
   * - RV12
     - With en low, cmpo floated into the logic's inputs.
     - minor
     - A pfet gated by en holds cmpo at vdd.
     - Supply bench, idd_standby_na (26.3 nA at typical, clean-clone .ci/run of 1fe5040, schematic).
   * - RV13
     - The whole sign-off took 76 minutes on 8 cores, against 30.
     - serious
     - Clock points and the clock itself end 4 cycles after the search, except in the supply bench; since RV21 the calibration, startup and corner system runs co-simulate the logic.
     - The clean-clone .ci/run of 1fe5040 took 17.4 minutes on 8 cores (doc/design_notes.rst, "Sign-off time on a clean clone").
   * - RV14
     - Root a, the reference diodes, and the vq reference and gate line gave about half of the 393 uV rms of input noise at typical, and carry no signal.
     - serious
     - Root a at sixteen units (40 nA), gate line and vq reference at 40 nA on devices eight times wider.
     - Linearity bench, noise power by group: at typical the roots and reference diodes give 28.2% and vq with the gate line 7.8% of 172.9 uV rms, most of the first now the shot noise of the 10 nA on iref (clean-clone .ci/run of 1fe5040, schematic).
   * - RV15
     - Under the sine at full scale state 3 reached -0.89 of its quiescent while the other states stayed within 0.26, and no bench printed the states under the packet.
     - serious
     - The linearity bench prints each state's lowest and highest modulation under the sine and the system bench under the packet. State 3 scaled by 1.5 was tried and not kept, because the noise rose with full scale and THD at half scale rose to -47.1 dB (doc/design_notes.rst).
     - Linearity and system benches, modulation figures (clean-clone .ci/run of 1fe5040, schematic): under the sine at full scale at typical, state 3 from -0.93 to 0.94 and the others within 0.27; under the full-scale packet at typical, state 1 from -0.03 to 1.05, state 2 from -0.28 to 1.02, state 3 from -0.43 to 1.05 and state 4 from -0.73 to 0.98.
   * - RV16
     - Rows 3 and 4 had a tenth of the capacitance of rows 1 and 2, and row 4's nmos mirror alone gave 14% of the noise power.
     - serious
     - Rows 3 and 4 at four times their current, capacitance and device widths.
     - Linearity bench, dynamic_range: 45.3, 43.7 and 46.6 dB at typical, slow_cold and fast_hot, with rows 3 and 4 at 11.4% and 28.5% of the noise power at typical (clean-clone .ci/run of 1fe5040, schematic); still missed at typical and slow_cold (RV5).
   * - RV17
     - The two calibration runs of a sample drew different mismatch, so the offset before trim was measured on another circuit.
     - serious
     - Both thresholds of a sample are measured in one run: the trimmed one first, then the untrimmed one with the co-simulated logic's trim outputs held at the mid code.
     - Calibration bench, by construction; on 1fe5040, with two runs of one deck, filter_rest_trimmed_na and filter_rest_untrimmed_na agreed within 0.044 nA over the 20 samples at typical (clean-clone .ci/run, schematic).
   * - RV18
     - The filter's own output had a sigma of 4 to 6 nA over the samples, beyond the trim range on some, and shifted by about -1 nA when the boost ended, which the search could not see.
     - serious
     - Row 2's subtractor, mirror and term devices at 256 um2, and the boost ends 12 cycles before the search on its own logic output.
     - Calibration bench (clean-clone .ci/run of 1fe5040, schematic): the filter's own output has a sigma of 2.27 nA over the 20 samples at typical, the boost shift is -4.76 to 0.88 nA and the drift after the last decision -0.12 to 0.15 nA; offset before trim 0.17 to 8.13 nA (1 sample above 6 nA) and after trim 0.07 to 0.75 nA (4 above 0.5 nA), both still in signoff/pending after three recorded attempts each.
   * - RV19
     - The rms follower's gate gp could not rise while iout was near zero, so the bias branch irms1 left saturation for about 2.9 ms after enable.
     - serious
     - A minimum nfet from vdd, gated by the follower's drain, lifts gp while the follower starves.
     - Startup bench, settle_us: 384, 429 and 377 us at typical, slow_cold and fast_hot (clean-clone .ci/run of 1fe5040, schematic).
   * - RV20
     - After a packet 20 dB above full scale, a packet 20 dB below lost 13 of its 24 bits.
     - serious
     - Not fixed in the circuit. A probe copy of the overload deck showed the flat level to be state 2 at its class-A cut-off (1.5% of its quiescent) while state 1 slews back from 3.7 times its quiescent; the capacitor of row 2 climbed to 1.74 V, but b2 left its limit within 1 ms of the balance of row 2's terms, so a clamp on it would gain about 1 ms. A clamp on state 1 would clip the full-scale packet, which takes state 1 to twice its quiescent, and the rms decay is unchanged (doc/design_notes.rst). The overload bench prints overload_recovery_ms, run by `make characterise`, and the item is in signoff/pending.
     - Overload bench, overload_recovery_ms = 35 at typical: the packet 10 ms after the strong one lost 18 of its 24 bits, and those 35 and 60 ms after it decoded without error (`signoff sim` in the clean clone of e7dccf1, schematic).
   * - RV21
     - The whole .ci/run took 229 CPU minutes, about two hours on 2 cores.
     - serious
     - The calibration logic is co-simulated in Icarus in every whole-circuit run, the supply bench takes the logic's own current from the synthesised netlist alone, and the linearity bench's amplitude search is shorter.
     - The clean-clone .ci/run of 1fe5040 took 72.1 CPU minutes of user time and 17.4 minutes on 8 cores; with the drawn integrators and the logic as transistors in the supply bench and the system run at typical, that of 9d491ac took 135.2 CPU minutes, and the figure of d81b745, without them, is in doc/design_notes.rst, "Sign-off time on a clean clone".
   * - RV22
     - THD at half scale was -44.5 dB at fast_hot, mostly second harmonic.
     - serious
     - Measured again after RV14 to RV16, with state 3 left at its scale.
     - Linearity bench, thd_half_scale: -57.2, -55.9 and -50.3 dB at typical, slow_cold and fast_hot (clean-clone .ci/run of 1fe5040, schematic).
   * - RV23
     - The datasheet omitted holding en or rst_n low at power-up, and overstated data's idle level and the standby current's accuracy.
     - serious
     - Pin table, Operation and the README's standby sentence corrected.
     - None; documents only.
