Design review
=============

The plan was reviewed before circuit design by reading and arithmetic, and the faults below were fixed in it.
A second reading of the plan added R1 to R4, and a review of the first cut of the circuits added the RV rows.
Only the RV rows fixed so far are listed. The last column names the run that covers each case, or says plainly that none does yet.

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
     - benches/rms_block.sp (block run, outside signoff). The detection row at -20 dB once the system bench is met.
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
     - System bench at -20 dB. The forced-code runs are not built yet.
   * - DR6
     - A calibration bench without the output stage passes offsets that the trimmed path still carries.
     - serious
     - calsw has one function and the calibration bench holds the whole chain.
     - The calibration bench, which holds the whole chain, is in the sign-off; its offset rows are not met.
   * - DR7
     - The expanders did not fit their budget, and the rms floor fell below the smallest current.
     - serious
     - One balanced expander pair with a fixed balancing current and a half-scale copy.
     - Supply bench (0.754 uA at typical in `signoff run`, schematic, met). The rms floor at fast_hot is not run yet.
   * - DR8
     - The system run was too long for the CI budget.
     - serious
     - The filter settles during calibration, so a system run is 28.6 ms.
     - The system bench runtime is recorded in the design notes.
   * - DR9
     - Junction leakage on the row 1 and row 2 nodes is a few percent of their smallest currents at fast_hot.
     - serious
     - Small diffusion on those nodes, and the whole-path trim runs at the temperature of use.
     - The calibration bench runs at fast_hot in the sign-off; the leakage report is not built yet.
   * - R1
     - Leakage of row 2 does not scale with the boost, so it is hidden during the search and returns within a few ms after cal_done.
     - serious
     - Hold row 2 leakage below 0.3% of its a21 current and test a -20 dB packet 10 ms after cal_done at fast_hot.
     - Not covered yet, listed as detection_after_idle.
   * - R2
     - Noise of the whole path is not in the residual budget, and ngspice transients carry no device noise.
     - serious
     - Add the noise term and run many searches in the model with the .noise figure.
     - Not covered yet, listed as trim_noise.
   * - R3
     - The half-scale rms copy keeps the untrimmed path offset, which raises ihys at idle.
     - serious
     - Apply the path trim ahead of the split.
     - Still open, listed as rms_copy_offset.
   * - R4
     - At 0.7 V input common mode and 1.62 V a standard PMOS pair has no headroom for its tail.
     - serious
     - Input pair of pfet_01v8_lvt, tails as separate bias outputs so the degeneration carries no DC.
     - The passband bench runs at 0.3, 0.5 and 0.7 V common mode at every corner and is met at all nine. Linearity at both ends is not run yet.
   * - RV1
     - The rms state was charged by the start-up transients and held ihys at 112 nA, twice the full-scale signal, for several ms after calibration.
     - blocking
     - The rms loop runs throughout with five times its discharge until done, and a cascode limits its charge current to about 16 nA.
     - Supply bench (ihys_idle_na, in the sign-off at typical).
   * - RV2
     - Row 2 saturated through the calibration boost, so the search decided on a moving filter.
     - blocking
     - The states are preset to rest for eight cycles, with each capacitor held at a copied rest level while its buffer stays in its loop, and the boost is ramped over about 50 us. The preset switches carry an lvt pfet, and the rest level is driven by a complementary lvt follower, so the preset holds at slow_cold and after a start-up overshoot of vq.
     - System bench (trim_code and bit_errors): 0 bit errors at 0 and -20 dB at slow_cold, code 18, where the first cut had 4 and 24 at code 7 (`signoff sim`, schematic). The calibration bench prints each state's distance from its value at the end of the run (state_distance_mv_1 to 4) and the filter output at the last decision and at done. Still open: the search trims the boosted filter, whose own output differs from the running one by about 0.8 nA at typical (doc/design_notes.rst).
   * - RV3
     - The system bench ran 4.7 dB below full scale, and the comparator saw 86 nA at full scale instead of 50 nA.
     - serious
     - Expanders scaled so that full scale gives about 50 nA at the comparator, and the system bench's on-level set to the full scale of the linearity bench at typical (57.0 mV since RV11).
     - Linearity bench, comparator_peak_na: 48.2 nA at typical, 37.8 at slow_cold and 52.5 at fast_hot (`signoff sim`, schematic).
   * - RV4
     - The response flattened 12 dB below the peak at DC, from unequal bias stacks in the ratios c1 a23 and c3 a21.
     - serious
     - a23 = 2 a21 and c3 = 2 |c1| from identical devices.
     - A scratch AC run at typical (schematic, outside signoff) gave 32.8 dB. The dc_rejection_db row of at least 40 dB is not built yet.
   * - RV5
     - Dynamic range was 6 to 8 dB short of 46 dB, and it was not known which stage limits full scale or noise.
     - serious
     - Not fixed. The degeneration (RV11) did not raise it, because row 3's state sets full scale and the noise of the bias root and the compressors' gate line rose with the lower gm.
     - Linearity bench: peak modulations at full scale (gm outputs 0.33, row 3 0.88 at typical) and the ten largest noise contributors as comment lines. The dynamic_range row is not met (40.0 dB at typical, `signoff sim`, schematic).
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
     - benches/cmp_block.sp (block run, outside signoff): the trip point during cal moves by -0.275 nA, was +0.275. In the calibration bench at typical (`signoff sim`, schematic) the search still ends at code 15 with 0.69 nA after trim, because the filter output still moves by 1 to 3 nA during the search (RV2).
   * - RV10
     - The expanders were unbalanced by 2 nA at rest with no mismatch at all.
     - serious
     - Every expander branch, the balance included, is a repeated unit at one bias current, and the balance units sit at vq.
     - Calibration bench, in the sign-off (filter_offset_na, 0.91 nA at typical without mismatch in `signoff sim`, schematic).
   * - RV11
     - The gm degeneration was about 240 kOhm, a third of the value its comment gave, so the pair was barely degenerated.
     - serious
     - Four res_high_po strips in series, 1.1 MOhm from the kit's sheet resistance, gm R / 2 = 0.5.
     - Linearity and passband benches (full scale 57.0 mV peak at typical, `signoff sim`, schematic).
   * - RV12
     - With en low, cmpo floated into the logic's inputs.
     - minor
     - A pfet gated by en holds cmpo at vdd.
     - Supply bench, idd_standby_na (22.95 nA at typical, `signoff sim`, schematic).
   * - RV13
     - The whole sign-off took 76 minutes on 8 cores, against 30.
     - serious
     - Clock points and the clock itself end 4 cycles after the search, except in the supply bench, and the mid-code calibration run replays the logic's edges from sources.
     - CPU time of the system and calibration benches at typical in doc/design_notes.rst. No .ci/run has yet shown whether the whole run fits 30 minutes.
