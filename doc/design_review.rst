Design review
=============

The plan was reviewed before circuit design by reading and arithmetic, and the faults below were fixed in it.
A second reading of the plan added R1 to R4. The last column names the run that covers each case, or says plainly that none does yet.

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
     - The system bench starts with the state capacitors discharged. The startup bench reports every bias branch and state, and is missed (row 2 saturates during the boost).
   * - DR3
     - A plain 5-step search leaves up to a whole step of residual, and a comparator parked at a rail decides late.
     - blocking
     - 0.25 nA half step while cal is high, equalise at the start of each 6-cycle step.
     - Block run of cmp (resolve time 6.7 to 10.2 us after eq at 0.25 nA). The calibration bench is written but not yet in the sign-off.
   * - DR4
     - Offsets of row 2 reach the output at 1 to 2 nA sigma and lie outside a comparator-only trim.
     - blocking
     - calsw shorts the gm inputs while cal is high, so the search trims the whole path.
     - System bench (trim_code). The calibration bench is written but not yet in the sign-off.
   * - DR5
     - The first preamble bit at -20 dB is lost to offsets beyond -0.6 nA.
     - serious
     - Net slicer offset budgeted at 0.35 nA, hysteresis fraction 0.15.
     - System bench at -20 dB. The forced-code runs are not built yet.
   * - DR6
     - A calibration bench without the output stage passes offsets that the trimmed path still carries.
     - serious
     - calsw has one function and the calibration bench holds the whole chain.
     - Not covered yet (the calibration bench, which holds the whole chain, is not yet in the sign-off).
   * - DR7
     - The expanders did not fit their budget, and the rms floor fell below the smallest current.
     - serious
     - One balanced expander pair with a fixed balancing current and a half-scale copy.
     - Supply bench (missed). The rms floor at fast_hot is not run yet.
   * - DR8
     - The system run was too long for the CI budget.
     - serious
     - The filter settles during calibration, so a system run is 28.6 ms.
     - The system bench runtime is recorded in the design notes.
   * - DR9
     - Junction leakage on the row 1 and row 2 nodes is a few percent of their smallest currents at fast_hot.
     - serious
     - Small diffusion on those nodes, and the whole-path trim runs at the temperature of use.
     - Not covered yet (leakage report and calibration at fast_hot missing).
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
