Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the circuit.

Integrator latched at a rail
----------------------------

Started with its capacitor discharged, row 1 settled with its capacitor near 0 V and never recovered.
The buffer follower was cut off, so the log node no longer followed the capacitor and the loop through row 2 could not pull the state back.
Each integrator now has a start-up device from vdd to the capacitor, gated by the follower's drain, which rises only when the follower starves.
In a filter block run at typical (schematic, a scratch testbench outside signoff) the states then settle from 0 V, 0.9 V and 1.5 V alike.

Follower in triode at the top of the state range
------------------------------------------------

With the shunt of the flipped voltage follower at W/L = 1/4 its gate sat 0.04 V above the log node, so the follower left saturation as soon as the state moved up.
The quiescent log voltage was lowered from 0.46 V to about 0.38 V (a wide lower diode in the gate line) and the shunt made 0.42/8.

Operating point of the filter
-----------------------------

Newton, with gmin and source stepping, finds saturated solutions of the four integrators from a cold start, and .nodeset on the states alone does not help.
The AC benches therefore settle the filter in a 20 ms transient that starts near rest, write the node voltages with wrnodev, and start the operating point from them.

Width ratios in the expanders
-----------------------------

Ratios drawn as W = 1 against W = 8 gave 16 nA of output offset in a filter block run at typical (schematic, outside signoff), because the threshold of narrow nfet_01v8 differs from that of wide ones at these currents.
Every ratio in the expanders, the bias and the rms path is now built from repeated identical units.
The balancing current of the expanders uses the same unit as the expanders, so that drain-voltage effects track on both outputs.

Source slope of nfet_01v8 in weak inversion
--------------------------------------------

With the body grounded, d ln(I)/dVs is about -0.85/U at 1 to 10 nA in a dc sweep of one device at typical, not -1/U, and it drifts with the source voltage.
Every exponential of the filter (compressors, terms, expanders) is therefore a source-coupled nfet_01v8 at a similar source voltage, so the slope enters all of them alike and sets only the time constants, which the capacitors absorb.

Comparator node with low resistance
-----------------------------------

The output conductance of long nfets left the comparison node near 0.7 GOhm, and the trip point of the first stage alone gave about 4 nA of offset.
Low-threshold cascodes on both mirrors raised the gain to 5.6 V/nA and the systematic offset to 0.06 nA (block run of cmp at typical).

Current-starved output stage without a trip point
-------------------------------------------------

A current-starved inverter with equal limits on both sides had no defined trip point.
The output stages are now class-A stages with one NMOS limit each.

Trim DAC units running high
---------------------------

The DAC units sat at 1 V on the comparator pins against 0.38 V in their reference and ran 6% high.
Cascodes gated from the bias pin, with a matching replica above the reference, brought the step to 0.499 nA (block run of cmp and tdac at typical).

Rms converter latches and ripple
--------------------------------

The rms converter latched at the supply when its pair-3 follower ran out of range, and latched at zero with its source node near 0 V.
A clamp on the state node and a reference that holds that source node near 0.4 V remove both states.
A plain diode on that node moved 30 mV with the input and gave 18% ripple through the body effect, which a flipped voltage follower brought to 6.8% (benches/rms_block.sp at typical, schematic, outside signoff, before the later rms changes).
PMOS switches in the charge path did not conduct at slow_cold and were replaced by NMOS switches.

Bias pull-ups inverted
----------------------

The first bias cell pulled its PMOS roots to vdd while en was high, so every output was off.
The pull-ups are now gated by en directly.

Bench probing a top-level port through the instance
---------------------------------------------------

The first system run saved v(xdut.trim4), which does not exist because the trim outputs are top-level nodes, and the run was lost after its transient.
The bench now saves v(trim4) to v(trim0).

Passband at slow_cold after a cold settle
-----------------------------------------

The first passband run at slow_cold (`signoff sim`, schematic) gave corners of 2.6 kHz and 175 kHz, because the settling transient started the states 0.9 V from a rest point that lies elsewhere at 1.62 V and 0 C.
The 50 Hz pair then recovered at no more than a12 (174 per second in the scaled states), far slower than the 20 ms of the run.
The settling transient now runs its first half with the calibration boost, as the detector does after enable, and the capacitors were scaled so that typical sits near the middle of both windows (50.9 Hz and 7.13 kHz).

Flip-flops miscount in ngspice
------------------------------

The synthesised cal_ctrl passed in Icarus, on the RTL and on the gate-level netlist, but as transistors it ended the search after 35 cycles with a wrong code, and the outcome changed with every integration setting tried.
Only gear integration at reltol 1e-5 gave the right sequence, at 8.75 CPU minutes for 2 ms of the logic alone, and a whole-circuit run at that setting had not passed 1.8 ms after 19 CPU minutes.
The flow's timing report showed the cause: the worst hold check was the removal of the released reset on the state registers, 0.147 ns at the slow corner even with a clock tree, and the simulated netlist has none.
The state registers and the comparator synchroniser now take the released reset synchronously and keep only the raw rst_n and en as their asynchronous reset.
With that change and an estimated 2 fF wire load on every net of the generated netlist, the smoke bench at default integration gives cal_done 1.441 ms after en and the expected code 20. Without the wire loads it still does not finish the search.

Bias roots slow to start
------------------------

Each PMOS root gate holds a few pF of mirror gates, and its own 2.5 nA took more than a millisecond to pull it from vdd to its operating point after en rose, so the integrators started late and far from rest.
Each root now has a start-up pfet that pulls its gate down until two copies of the root current hold a sense node high against one reference unit.

Integrator states far from rest after enable
--------------------------------------------

From discharged capacitors the states started at modulations of thousands, and the search ran on a filter output 40 to 140 nA from rest.
Three measures were added: a floor device that sources into b once it falls about 0.1 V below vq, a preset that ties b to vq and opens the shunt from enable to the release of the logic's reset, and the root start-up above.
The preset lasts only two clock cycles, so the bias and gate line are barely up when it ends.
This preset was later replaced, see the preset entries below.

Leakage of an upper clamp
-------------------------

A low-threshold pfet that pulled the state capacitor down when the follower left its range leaked at fast_hot and moved the lower corner to 69.7 Hz in the passband bench (`signoff sim`, schematic). It was removed.

Whole-circuit runs too slow for the sign-off
--------------------------------------------

The system bench (`signoff sim`, schematic) took about 25 CPU minutes for its 28.6 ms at typical, with 40,705 time points saved.
Six such runs, twenty calibration samples and the start-up runs at three corners exceed the 30 minutes that CI aims at, so the system, supply, startup and calibration benches are kept in benches/whole.toml, run by make, and their rows stand in the pending list.
A slow_cold system run has not yet been timed to its end.

Absolute-value loops short of phase margin
------------------------------------------

The two loops of absv that pass through s2 had 38.3 deg at slow_cold and 39.4 deg at fast_hot with 0.13 pF of compensation in `signoff run` (schematic), because the pole at s2 (the 25 um follower at about 2.5 nA) sat near their crossover.
The compensation capacitor is now 0.5 pF, which gives 51.6, 49.2 and 47.1 deg at typical, slow_cold and fast_hot in the stability bench (`signoff sim` and `signoff run`, schematic), with crossover near 25 kHz at typical.

DC leak from unequal bias stacks
--------------------------------

The lower skirt of the passband flattened at -12 dB below the peak with a purely differential input.
In an AC run at typical (scratch deck outside signoff, schematic) the expander currents came out 89 nA for c3 x3 and 49 nA for c1 x1 against 70 and 32 nA drawn, because io1 was built from stacks of five bias units and io3 from stacks of two, and the deeper stacks run about 20% high.
The DC zero depends on c1 a23 = -c3 a21, so that error leaked straight through.
The state scaling now raises q1 until a23 = 2 a21, which makes c3 = 2 abs(c1) too, and both ratios are built from identical devices: a23 from two stacks of three bias units against one for a21, and every expander from one 5 nA unit, ten for c3 x3 and five each for c1 x1 and the balance, whose source sits at vq so that it matches the c1 units at rest.
The same run then gave 32.8 dB of DC rejection.
With the leak gone the lower corner read 67.8 Hz in the same scratch run, against 51.8 Hz in the passband bench before the repair (`signoff run`, schematic), since the leak had been flattening the skirt, so the capacitors of rows 1 and 2 were enlarged by 1.33 (passband bench at typical, `signoff sim`, schematic: 50.6 Hz and 6.97 kHz).

Output scale
------------

The comparator saw about 86 nA peak at the 1% THD amplitude where 50 nA is intended (peak gain 2.0 uA/V in the passband bench and 43 mV full scale in the linearity bench, `signoff run` at typical, schematic, before the repair).
With the unit expanders the peak gain is 1.22 uA/V (passband bench at typical, `signoff sim`, schematic) and full scale 40.6 mV peak (linearity bench at typical, `signoff sim`, schematic), so the comparator sees about 50 nA. The expander quiescents fell from about 210 to 140 nA as drawn.

Preset release kicked every state
---------------------------------

The preset held b at vq with the shunt of each buffer opened, so the follower's drain rose near vdd while the start-up device charged c.
When the preset ended the shunts closed with their gates near vdd, vq dipped 90 mV and rang up 280 mV, and the states left their class-A range.
Row 2 then saturated through the whole boost (whole-circuit scratch runs at typical, schematic, outside signoff).
Closing the shunt during the preset with b still held did not help, because the shunts then fought the vq reference and pulled it to 0.19 V.
The preset now holds c at cq, the output of a small loop in lcomp that copies the follower at its bias current against vq, while every buffer stays in its own loop, and the logic holds it for eight cycles after its reset is released.
In a whole-circuit scratch run at typical (schematic, outside signoff) the states then sat within 1 mV of vq when the preset ended.

Boost step outran the buffers
-----------------------------

Switched in at once, the boost added about 80 nA into the nodes of rows 1 to 3 and into vq within a few microseconds, faster than the 5 nA followers could slew, and b2 rose to 0.98 V in a whole-circuit scratch run at typical (schematic, outside signoff).
A 17 pF capacitor on the gate of the boosted root now ramps the boost over about 50 us, and the states stay within 30 mV of rest through the transition in the same scratch runs.

Rms state charged at done
-------------------------

With its charge path cut, or with the state cleared, while calibration ran, the rms loop restarted from an output near zero at done.
Its charge current, proportional to (iin / iout)^2, then had no bound and drove gc to about 1.4 V within microseconds, before the slow sense nodes caught up, and ihys reached 260 nA and decayed one e-fold in 2.7 ms (whole-circuit scratch runs at typical, schematic, outside signoff).
The loop now runs throughout, with five times its discharge until done, and a cascode limits the charge to about 16 nA, so gc rises at most 0.4 V/ms.
In a whole-circuit scratch run at typical the idle ihys stayed under 0.2 nA after done, and the supply bench gives 0.135 nA (`signoff run`, schematic).

Set-type flip-flops lost the mid code
-------------------------------------

In a whole-circuit scratch run at typical (schematic, outside signoff) the two set-type flip-flops of the trim and trial registers flipped to 0 at a falling clock edge after the reset release, and the search never ended.
Every register now resets to zero, with the code held as its offset from the mid code and the trial bit as a step count.

Flip-flops still miscount in ngspice
------------------------------------

With every register of the reset-to-zero type, the logic alone (scratch copies of benches/cal_ctrl_smoke.sp at typical, outside signoff, with the comparator output recorded from a whole-circuit scratch run as its input) still took extra steps or ended early at the default integration settings.
Traced at one failing edge, two count bits toggled twice within 3 ns of a single clock edge, with no second edge on the gated clock at the saved resolution.
The outcome changed with every setting tried: gear integration, reltol of 1e-4, trtol of 1, 5 and 10 fF wire loads, the clock gate at drive 2 or 4, and a clock buffer before or after the gate.
Only gear integration at reltol 1e-5 gave the right sequence (cal at 0.336 ms, done at 1.495 ms, code 14), at about ten CPU minutes for 2.3 ms of the logic alone.

Whole-circuit runs in the sign-off
----------------------------------

With the preset, the boost ramp and the rms limit in place, the system bench in `signoff run` (schematic) decoded all 24 bits at typical at full scale and 20 dB below, with the search ending at code 16 but cal_done late at 2.147 ms, because the logic as transistors took three extra steps.
At slow_cold the logic raised cal_done 26 us after enable and no packet was sliced, and at fast_hot cal_done never rose.
Each system run took about 17 CPU minutes at typical, 15 at slow_cold and 31 at fast_hot, with KLU.
The whole `signoff run` took 39 minutes on 8 cores (152 CPU minutes), over the 30 minutes that CI aims at, because the two fast_hot system runs alone take 31 minutes each and start after the shorter benches.
The .ci/run of that revision on a clean clone took 52 minutes (180 CPU minutes), part of it beside a calibration sample run on the same machine.

Cause of the miscount: coarse steps through the clock edges
-----------------------------------------------------------

The same scratch logic-alone deck (comparator output recorded from a whole-circuit run, typical, outside signoff), with every flip-flop output saved, showed the failing edges directly.
The step that crossed the switching of a 20 ns clock edge was 2 to 3.4 ns long; within that one step the gated clock rose and several flip-flops changed together, four of them before the gated clock had moved, and at a falling edge a count bit took its D input through both latches.
ngspice lands a step on each source breakpoint and cuts the next to a tenth of the gap to the following one, but a pulse edge has breakpoints only at its two ends, so the step grows back to nanoseconds by the middle of the ramp, where the cells switch, and Newton settles bistable latches in the wrong state.
Extra PWL points on the straight ramp, the same waveform, bound the step there:

- a point every 5 ns along the edge made it worse (done at 0.96 ms),
- every 2 ns from 6 to 18 ns into the edge, with gear, still miscounted,
- every 1 ns from 6 to 18 ns gave the right sequence (done 1.495 ms after the start, code 14, the same as gear at reltol 1e-5) at typical, slow_cold and fast_hot, with 15,800 time points against 6,400, and so did every 0.5 or 1 ns over the whole edge.

The whole-circuit benches now build their clock with benches/tb.py (clock_source): points every 1 ns from 5 to 19 ns into each edge, up to 2.5 ms after enable, and plain edges after that, when the clock gate has closed.
benches/cal_ctrl_smoke.sp uses the same points as a repeating PWL and gives cal_done 1.456 ms after en and code 20, as before; its earlier right answer at plain edges was luck of the step sequence.
The first calibration run with the new clock (`signoff sim ... calibration --corner typical --samples 0`, schematic) ended the search 1.445 ms after en, the count of the RTL.

Clock points alone were not enough over mismatch
------------------------------------------------

In the next `signoff run` (schematic), the system runs at all three corners ended the search 1.445 ms after en, but 4 of the 20 mismatch samples of the calibration bench still miscounted (done at 1.201 ms, late, or never).
Sample 11, rerun in a scratch copy with the flip-flop outputs saved, missed one toggle of count bit 1 at 0.70 ms, where the steps through the switching were still about 0.3 ns long.
The same deck to 0.8 ms counted right with points every 0.25 ns (11,300 time points against 5,100), with trtol=1 and the 1 ns points (6,000), or with reltol=1e-4 and the 1 ns points (6,200).
The whole-circuit decks now add trtol=1 (in place of ngspice's 7) to the 1 ns points; with it, samples 3, 9, 11 and 20 ended the search 1.445 ms after en in scratch copies of their first run.

Search decided on a filter still moving
---------------------------------------

At typical without mismatch the calibration bench (`signoff sim`, schematic) ends the search at code 15 with 0.69 nA left after trim, while its ramps put the balance near code 13.6.
A scratch copy of its first run with the filter outputs saved shows the filter's own output (fyp - fyn) at -4.45 nA on average from 0.8 to 1.0 ms after the start, -2.42 nA to 1.2 ms and -0.92 nA to 1.45 ms, and -0.91 nA after done, so the later decisions were made on an output still 1 to 3 nA from rest.
Not mended yet: the transient after the preset and the boost ramp must settle within the 8 cycles before the search, or the search must start later within the 2 ms allowed.

Sign-off time with every whole-circuit bench
--------------------------------------------

With trtol=1 and the system, supply, startup and calibration benches in the sign-off, the `signoff run` of .ci/run on a clean clone took 76 minutes on 8 cores (4559 s for the spec check), and the whole .ci/run 79 minutes, against the 30 minutes that CI aims at.
Wall time of each run, from its folder's file times, with eight runs sharing the eight cores: system 28 minutes at typical, 24 to 25 at slow_cold and 30 at fast_hot (six runs, 165 minutes; 62,002 time points at slow_cold and full scale); calibration 13 to 16 minutes a run, two transients of 3.22 ms each (23 runs, 336 minutes); startup 6 to 7 minutes a corner; supply 9 minutes; linearity 4 minutes a corner; passband, stability, logic and flow under 2 minutes each.
trtol=1 made the system runs about 60% slower than the 17 minutes of the earlier run at typical, and the calibration bench's 20 samples are now the largest share.
Not mended yet: the run must come down to 30 minutes on 8 cores.
In the same run every whole-circuit transient, over the three corners and the 20 samples, ended the search 1.445 ms after en, the count of the RTL.

Half step on the wrong side
---------------------------

The search keeps a bit while iyp wins, so it ends at the last code below the balance, and the half step must move the comparison point the other way.
It sank from the code node, on iyn, and moved the trip point during cal by +0.275 nA (benches/cmp_block.sp, block run at typical, outside signoff); it now sinks from the zero node, on iyp, and moves it by -0.275 nA.
The calibration bench at typical (`signoff sim`, schematic) still ended at code 15, with 0.69 nA after trim and 1.225 nA at the mid code, because the filter was still moving during the search (the section on the search decided on a filter still moving).

Preset that did not hold at slow_cold
-------------------------------------

At slow_cold the search ended at code 7 and the filter output sat 29 nA from rest after done.
A scratch copy of the calibration bench's first run (2.2 ms, outside signoff, schematic) showed two causes.
The nfet preset switch had under 0.1 V of overdrive at the 0.97 V rest level, so row 4's capacitor rose to 1.3 to 1.5 V during the preset while the others sat near the rest level.
The nfet follower that drives the rest level cq had its gate at vdd and still could not lift the four capacitors to 0.97 V within the preset.
Each preset switch now has an lvt pfet beside the nfet, and the rest-level follower is an lvt nfet.
In the same scratch run the states were within 6 mV of vq at the end of the preset, and the filter output was 1.3 nA at the first decision (0.8 ms) against -52 nA before.

Rest level left high by a start-up overshoot
--------------------------------------------

At typical and fast_hot, vq overshoots by about 70 mV in the first 0.1 ms after enable, and cq followed it up.
The follower could only source, so cq came back down through its bleed alone, and at the end of the preset it was still 38 mV above the rest level at typical and 21 mV at fast_hot.
The states were released 30 to 50 mV from rest, which is the filter output of -4.45 nA during the early decisions at typical (the section on the search deciding on a moving filter).
An lvt pfet follower with its gate on the same node now pulls cq down; between the two followers' thresholds both are off.
In scratch copies of the calibration bench's first run (schematic, outside signoff), the states were 3 to 6 mV below vq at the end of the preset, and the filter output at the first decision (0.8 ms) was 0.75 nA at typical, 0.16 nA at fast_hot and 1.3 nA at slow_cold, against -4.2, -2.8 and -52 nA before.
The release of the preset together with the boost still kicks the output by about 20 nA, which decays by 0.6 to 0.7 ms.

Degeneration resistor a third of its value
------------------------------------------

The gm degeneration was one res_high_po strip of 0.35 by 240 um, about 240 kOhm at the kit's 325 ohm per square, against the 700 kOhm its comment gave, so gm R / 2 was about 0.11.
It became four 275 um strips in series, 1.1 MOhm, the 1/gm of one input device at 50 nA (0.91 uS at typical); they are 250 um since the pair's wells moved to vdd (the section on the input pair at 0.3 V common mode).
In the linearity bench at typical (`signoff sim`, schematic) full scale rose from 40.0 to 57.0 mV peak and the peak gain fell from 1.21 to 0.88 uA/V, while dynamic range stayed at 40.0 dB.
The bench's peak modulations show why: at full scale row 3's state reaches about 0.88 of its quiescent while the gm outputs reach 0.33, so full scale is set by row 3, and the noise of the bias root and of the compressors' gate line, referred to the input through the lower gm, rose with it.

Filter benches on fixed voltages
--------------------------------

The passband, linearity and noise decks ended the expander outputs in fixed voltages.
They now load them with the comparator, the trim DAC at its mid code and the rms path, as in the detector, and read the output currents through 0 V sources (benches/loads.py).
The passband corners moved by less than 0.1 Hz and the full scale by 0.4 mV at typical.

Comparator output floating in standby
-------------------------------------

With en low the bias is off and nothing drove cmpo, the comparator output into the calibration logic.
In a scratch run at typical it floated between 0.3 and 0.6 V for 8 ms, and it was kicked to 1.94 V when started at mid supply, so the logic's standby current was undefined.
A minimum pfet gated by en now holds cmpo at vdd, and leaks a few pA while en is high against the 2.5 nA output pull-down.
The supply bench gives 22.95 nA with en low at typical (`signoff sim`, schematic): about 11 nA in the logic, whose clock keeps running, and 10 nA of iref.

Whole-circuit runs stepping through idle clock edges
----------------------------------------------------

The whole `signoff run` took 76 minutes on 8 cores.
A profile of the calibration bench's first run at typical (ngspice rusage at stops between phases, scratch copy outside signoff) put three quarters of its 256 s in device load, with about 75 time points for each clock edge carrying the 1 ns points and 28 for each plain edge at trtol=1.
Every whole-circuit run stepped through those points for about 1 ms after the search had ended, kept the clock running through the ramps and the packet, and the mid-code run of the calibration bench repeated the whole search in transistors.
The points now end 4 cycles after the search end of the RTL, and a run whose search ends later fails.
The system and startup benches stop the clock there, so only the supply bench runs the clock with its gate closed, for 2 ms after the search.
The mid-code run replays the first run's cal, equalize and done edges from sources with the trim held at code 16.
A system run at typical fell from 22.9 to 7.8 CPU minutes and the calibration bench at typical from 8.1 to 4.2, with the same done time, codes and bit errors (`signoff sim`, schematic).
Stepping through the search itself, about 120 s a run, is now the largest share; trtol cannot be changed within one ngspice transient.

Search trims the boosted filter
-------------------------------

With the states now at rest when the search starts, the calibration bench at typical (`signoff sim`, schematic, without mismatch) ends the search at the mid code 16, and the ramp after done finds 1.27 nA of offset there, where the search had seen the balance between codes 16 and 17.
The filter's own output is about 0.15 to 0.2 nA over the last decisions, with rows 1 and 2 boosted, and 0.91 to 1.0 nA once the boost has ended.
An error current of fixed size in rows 1 and 2 (leakage or a mirror error that does not scale with the terms) is 32 times smaller against the boosted terms, so the search trims an offset that the running filter does not have.
The earlier 0.69 nA after trim at code 15 came from a search biased by the moving filter, not from a better trim.
The figures of up to about 10 nA between the boosted and the running offsets that were given for the mismatch samples compared two mismatch draws (the section on two draws in one calibration sample below); within one draw the shift was -0.13 to -2.2 nA.
The boost now ends before the search (the section on decisions on the running filter below).

Mid-code ramp missing its trips
-------------------------------

The clean-clone .ci/run after the preset repair (schematic) decoded every bit at the three corners, and its `signoff run` took 40 minutes on 8 cores (2385 s for the spec check), against 76 before.
In the same run the calibration bench found the mid-code trips on only 9 of its 20 samples.
Its ramp of +-4 nA was centred where the search's code predicted the untrimmed trip, but the search decides on the boosted filter (the section on the search trimming the boosted filter), and on samples that ended at codes 3, 24 or 30 the true trips lay 5 to 10 nA from the prediction.
Scratch reruns of that run's mid-code decks with a wider ramp also showed up to 4 nA of hysteresis at the mid code.
The mid-code ramp now spans +-16 nA about zero, and the centre of its two trips still cancels the hysteresis and the comparator's delay.
In the clean-clone .ci/run with the new ramp (49 minutes on 8 cores, 2899 s for the spec check, schematic) the mid-code run found both trips on all 20 samples, with 0.37 to 11.6 nA and a hysteresis of 2.4 to 3.1 nA.
A scratch rerun of sample 11's mid-code deck from the run before, outside signoff and under another HOME, gave 4.4 nA where the clean-clone run gave 11.45 nA.
The two runs of a sample drew different mismatch, so the distance between the predicted and the true trips, and this rerun, compare two draws (the section on two draws in one calibration sample).

Two draws in one calibration sample
-----------------------------------

The calibration bench ran each sample twice, the search with the logic as transistors ahead of the analog blocks and the mid-code ramp with the logic's edges from sources.
The kit draws its mismatch in the order of the deck, so the two runs of one seed drew different mismatch, and the offset before trim was measured on another circuit than the search and the offset after trim.
Both runs are now one deck with the logic co-simulated in Icarus (d_cosim with the RTL), which differ only in a source that holds the trim outputs at the mid code and in the ramp's span.
The bench prints the filter's own output from 2.1 to 2.2 ms in both runs and fails if they differ by more than 0.5 nA.
Over the 20 samples at typical they agreed within 0.045 nA (`signoff sim`, schematic).

Logic co-simulated where a run judges the analog path
-----------------------------------------------------

The 23 calibration runs of the sign-off took 116 CPU minutes, most of it stepping the synthesised logic as transistors through the search.
The calibration and startup benches, and the system bench at slow_cold and fast_hot, now co-simulate the RTL in Icarus through XSPICE bridges with 1 ns edges.
Both runs of a calibration sample take 31 s of CPU, against 4.2 minutes for the first run alone before, and a startup run of 8 ms takes 14 s (`signoff sim`, schematic, typical).
The supply bench and the system bench at typical keep the logic as transistors, where the whole circuit is the point.
The linearity bench's amplitude search now starts near the last full scale and steps by 1.25, which saves about three of its transients.

Decisions on the running filter
-------------------------------

Within one draw the filter's own output shifted by -0.13 to -2.2 nA when the boost ended with the search (20 samples at typical, mean -1.1 nA), and the search could not see that shift.
In the waves of the calibration bench's first run at typical without mismatch, the filter's own output settled within about 0.3 ms after the boost ended while b1 and b2 drifted on, because the DC zero keeps the slow modes of rows 1 and 2 from the output.
The logic now has a boost output of its own, which ends 12 cycles (0.37 ms) before the search, so every decision is made on the running filter; the search ends 1.811 ms after enable against the 2 ms limit.
The calibration bench prints the boost shift and the drift from the last decision to rest for each sample.
In the 20 samples at typical the drift was -0.12 to 0.15 nA, and the offset after trim fell from 0.42 to 2.71 nA (19 samples, one without a trip) to 0.03 to 0.85 nA, with 5 samples above 0.5 nA (`signoff sim`, schematic).
This is the third recorded attempt on offset_after_trim, after the half step on the other side and the preset of the states.
The remaining misses come with trim codes 16 to 23 on samples whose offset is well inside the trim range, so they come from the decisions, not from the range.

Offset of the filter
--------------------

At the DC of the bandpass only row 2's errors reach the output, about 24 nA for 1 nA of error in row 2, and its mirror subtractor, cascoded nmos mirror and term cells were 16 um2 devices at 2.5 nA.
Row 2's devices are now 16 by 16 um, and the filter's own output over the 20 samples at typical fell from a sigma of 6.0 nA to 2.26 nA, with the offset before trim at 0.21 to 8.09 nA and one sample above 6 nA (`signoff sim`, schematic).
This is the second recorded attempt on offset_before_trim, after the balance of the expanders by construction.
Larger expander units (4 by 8 um) were tried as well and dropped: they raised the capacitance on the shared gate line io, which the rectified swing of the rms copies couples into every unit, and dynamic range fell from 44.9 to 41.2 dB with THD at half scale from -58.5 to -46.5 dB at typical.
The bigger term devices also loaded vq, and the phase margin of its loop fell to 41.9 deg; its compensation capacitor is now 0.4 pF, which gives 55.9 deg.

Noise of the shared references
------------------------------

In the .noise of the linearity bench at typical, root a (one 2.5 nA unit), the reference diodes, and the vq reference and gate line of the compressors gave about half of the 393 uV rms at the input.
Root a is now sixteen units (40 nA), and the gate line and the vq reference run at 40 nA on devices eight times wider, so their voltages stay where they were.
Dynamic range rose from 40.0 to 43.2 dB and the noise fell to 264 uV rms at typical, with THD at half scale at -49.2 dB (`signoff sim`, schematic).
This is the second recorded attempt on dynamic_range, after the degeneration.
The reference diodes on iref now give most of the root group's share, as the shot noise of the 10 nA that the pin sinks, and area does not lower it.

Rows 3 and 4 at four times their current
----------------------------------------

After the references, rows 3 and 4 gave 71% of the noise power, their capacitors being a tenth of those of rows 1 and 2.
Both rows now run at four times their first current, on four times the capacitance and the device widths, so the time constants hold and the noise power of the two rows is a quarter.
Dynamic range rose from 43.2 to 45.4 dB and the noise fell to 181 uV rms at typical, with THD at half scale at -56.8 dB (`signoff sim`, schematic).
This is the third recorded attempt on dynamic_range.
Full scale fell from 54.9 to 47.4 mV peak, because state 3 now reaches -0.92 of its quiescent at the lower amplitude, and with row 2's larger devices it is 45.2 mV and 44.9 dB.

State 3 scaled by 1.5
---------------------

Under the 1 kHz sine at full scale, state 3 swung to -0.92 of its quiescent while the others stayed within 0.25, so it alone sets full scale.
State 3 was scaled by 1.5 on its capacitor, in a23 (three stacks against one for a21), in a43 and in c3 (15 expander units against 5 and 10), which keeps the DC zero.
Full scale rose from 47.4 to 57.6 mV at typical with state 3 at -0.75, but the noise rose from 181 to 216 uV rms, so dynamic range gained only 0.16 dB, and THD at half scale rose from -56.8 to -47.1 dB, close to the limit at typical (`signoff sim`, schematic).
The scaling was not kept.

Boost sink kicked the reference
-------------------------------

The boost's 31 sink units hung on iref through a switch on their drains.
When the boost ended, their drains fell by about 1 V, and their gate-drain capacitance pulled iref down, so every root dipped by 25% for about 40 us.
With the boost now ending 0.54 ms after enable, that dip set the start-up at 590 us at typical.
The sink is now one short device on a gate line of its own, fed with 2.5 nA from root a, so its switching no longer reaches iref, and the start-up is 385 us at typical (`signoff sim`, schematic).

Rms follower starved at start-up
--------------------------------

The rms bias branch irms1 set the start-up at 2879 us at typical, and had not settled at slow_cold.
Its follower's gate gp rides one diode above s2 on iout, which is near zero at start-up, so the follower could not take its 2.5 nA and the branch left saturation until the rms state caught up.
A minimum nfet from vdd with its gate on the follower's drain now lifts gp only while the follower starves and its drain rises.
With it the start-up at typical was 1637 us, set then by the rest level and the states (`signoff sim`, schematic).
A floor clamp that sourced into the rms state from a replica was tried as well and dropped, because at idle it held the state in place of the rms loop, and the phase margin of the follower at s2 fell to 44.9 deg.

Packet start after the longer search
------------------------------------

With the search ending 1.811 ms after enable, the system bench's packet at 2.6 ms started less than a bit after cal_done.
It now starts at 2.9 ms, and the bench fails if the packet comes less than one bit after cal_done.

Larger row 2 and expander units for the offset
----------------------------------------------

With row 2 on 256 um2 devices, the filter's own output still gave most of the offset before trim: on the sample above 6 nA, 7.07 of the 7.28 nA came from the filter.
Two sizings were tried in `signoff sim` runs at typical (schematic) and not kept; each changes the deck, so its 20 samples draw other mismatch than those of the kept circuit.

- The expander units at 2 by 16 um (four times the area, the same gate-drain capacitance) with four diodes at 20 nA on io: the filter's own output had a sigma of 1.95 nA and the offset before trim was 0.27 to 7.28 nA, one sample above 6 nA, but full scale fell from 45.2 to 26.8 mV peak and dynamic range to 40.35 dB, because the larger gate capacitance from the source lines to io distorts every unit.
- The same expander units with row 2's subtractor, mirror and term devices at 32 by 20 um (640 um2, the longest the kit's models bin): the offset before trim was 0.07 to 5.79 nA, all 20 samples within 6 nA, and 3 samples above 0.5 nA after trim. But the lower passband corner rose from 52.7 to 57.5 Hz with the larger gate capacitance of row 2, the least phase margin fell from 52.7 to 45.0 deg, dynamic range fell to 42.35 dB, and without mismatch the boost shift grew from -3.1 to -9.9 nA and the offset after trim to 1.08 nA.

This is the third recorded attempt on offset_before_trim, after the balance of the expanders by construction and row 2 on 256 um2 devices; the row stays in signoff/pending with the kept circuit's figure.
A row 2 whose matching does not cost gate capacitance on the subtractor (a cascoded subtractor with its own pole well above the band, or a chopped or averaged trim) is the next step.

Recovery from a packet 20 dB above full scale
---------------------------------------------

The overload bench (`make characterise`) sends a packet at ten times the system bench's on-level and then three packets 20 dB below full scale, 10, 35 and 60 ms after its end.
At typical (`signoff sim characterise/avelog.toml overload`, schematic, on c943021 and again on e7dccf1) the packet 10 ms after lost 18 of its 24 bits and the later two decoded without error, so overload_recovery_ms is 35, a figure with the bench's spacing of 25 ms between packets.
A probe copy of that deck with the states saved (outside signoff) shows where the time goes:

- During the strong packet state 1 holds the packet's mean at 3.7 times its quiescent (b1 47 mV below vq).
  After the packet it drives state 2 to its class-A cut-off, 1.5% of its quiescent with b2 151 mV above vq, where b2 stops because the follower of row 2 runs out of drain room and its capacitor climbs to 1.74 V.
- Row 1 can then only slew back at the rate of its a12 term with state 2 at zero, and b1 took 22 ms to come back to 9 mV below vq.
  There the terms of row 2 balance, and b2 left its limit within 1 ms (49.0 ms), so the capacitor's climb cost about 1 ms, not the hold.
- The rms state stood at 0.90 V after the strong packet, against 0.65 V after calibration, and fell only to 0.77 V by 60 ms, so the hysteresis stayed above the weak packet's level for about 30 ms after the strong packet.

Neither is changed in the circuit yet: a clamp on the state of row 1 would clip the full-scale packet, whose mean already takes state 1 to twice its quiescent (system bench at typical), and a faster rms decay needs a detector of a charge current far below the discharge.
The recovery is stated in the README and kept in signoff/pending.

Upper corner below 5.5 kHz at slow_cold
---------------------------------------

The clean-clone .ci/run of 3dfdd1e, after the start-up and THD repairs (schematic), gave an upper corner of 6268, 5049 and 7726 Hz at typical, slow_cold and fast_hot, so slow_cold missed the 5.5 kHz limit; the lower corner was 52.7, 42.1 and 65.0 Hz.
Both corners move together over the corners with the PTAT currents, and the upper one sat 10% below the design's 7 kHz at typical while the lower one sat 5% above 50 Hz.
The capacitors of rows 3 and 4 are now 12% smaller in area (108.3 and 80.9 um sides), which puts the upper corner at 7100 Hz at typical and 5708 Hz at slow_cold, with the lower corner at 52.67 and 42.03 Hz (passband bench, `signoff sim`, schematic).
In the linearity bench at typical, full scale is now 46.1 mV peak with 177 uV rms of noise, dynamic range 45.3 dB and THD at half scale -57.2 dB, and the system bench's on-level follows that full scale.

Filter still settling after calibration at slow_cold
----------------------------------------------------

In the same clean-clone run the system bench at slow_cold lost 8 bits of the packet 20 dB below full scale: data stayed low from 11 to 19.7 ms.
A probe copy of that deck with 0 V sources on the filter outputs, and with no input at all, shows the filter's own output moving from -1.39 nA just after cal_done to +0.43 nA by 15 ms, against a peak of about 2.4 nA for the weak packet, so the trim is off by most of the signal for the first half of the packet.
In the same run state 1 stood 5 mV below vq while rows 1 and 2 were boosted and settled 4.5 mV above vq after the boost, with the 50 Hz section's time constant of several ms, so a longer boost would not bring it to its running level.
Removing the floor source (xcl) or the start-up device (xmk) from every row moved the drift by under 0.05 nA, and with row 2 on its first 32 um2 devices the output moved by 1.6 nA with another time course.
A copy of the passband deck at slow_cold (outside signoff), run at rest and then held boosted for 3 ms, put the boosted filter's own output 1.5 nA above the running one, about 0.25 nA of it the half step, with b1 6.7 mV above vq against 3.9 mV.
At the output only row 2's errors remain at DC, and in that run the drains of row 2's two pfet mirror outputs sat unlike their diodes: c 0.26 V above sp while running and 0.44 V while boosted, and vb, the input of the stacked nmos mirror, 0.21 V above sn while running and 0.66 V while boosted, as vb carries two diode voltages that rise with the 32 times larger current while c stays at its rest level; the difference between the two sides went from +0.05 to -0.22 V.
The error that the two output conductances leave therefore changes between the boosted and the running filter, which is the likely cause; the attempt below cut the loss of bits, which supports it without proving it.
Matched cascodes on both outputs find no room at slow_cold, where the pfet diodes of row 2 already take 0.9 V of the 1.62 V supply.
As a first attempt both outputs of every subtractor were ended in a like lvt pfet (w as the subtractor, l=1) with its gate on c, xsp2 through it as a diode into c and xsn2 through it into vb, so that both output drains sit one lvt gate voltage above c.
In `signoff sim` runs of that copy (schematic) the packet 20 dB below full scale at slow_cold lost 2 bits instead of 8, but the lower corner at slow_cold fell to 39.4 Hz, below the 40 Hz limit, since the outputs then have only 0.2 to 0.3 V of drain room at 1.62 V, and at typical the offset before trim was 0.27 to 8.91 nA with 2 samples above 6 nA and after trim 0.002 to 1.04 nA with 4 above 0.5 nA; it was not kept.
The detection row at slow_cold stays in signoff/pending with this one attempt recorded.

Sign-off time on a clean clone
------------------------------

Each clean-clone .ci/run below ran with an empty HOME under /usr/bin/time on this machine's 8 cores; the bench shares are the wall time of each run folder, from its command file to its last file, and each run is one ngspice thread.

- The review's run of the corners work: 229 CPU minutes of user time, 31 minutes.
- 3dfdd1e, the logic co-simulated where a run judges the analog path: 62.7 CPU minutes, 14.2 minutes, SIGNOFF FAIL on the upper corner at slow_cold and on detection at slow_cold 20 dB below full scale, neither of them on the pending list then.
- e7dccf1, the capacitors of rows 3 and 4 made smaller: 63.1 CPU minutes, 14.6 minutes, SIGNOFF OPEN, 164 tests passed.
  Shares: system 25.2 minutes (6 runs, of which the two at typical, with the logic as transistors, took 10.5 and 11.1), calibration 12.5 (23 runs), supply 12.5 (1 run, logic as transistors), linearity 7.1 (3), passband 2.9 (3), stability 1.7 (3), flow 1.0, startup 1.0 (3), logic under 0.1.
- bca0de7, the documents of e7dccf1 and no circuit change: 72.0 CPU minutes, 17.9 minutes, SIGNOFF OPEN with the same figures; three benches of another copy ran beside it on the same machine for about five of those minutes.
- 8ed3f7c, one attempt recorded and the measurement scripts' arguments shared, no circuit change: 67.2 CPU minutes, 14.8 minutes, SIGNOFF OPEN with the same misses, 164 tests passed.
- 55dd4b9, cloned under a temporary folder with capitals in its name: 53.1 CPU minutes, 22.8 minutes, SIGNOFF FAIL, because the co-simulated system run at slow_cold 20 dB below full scale hung until it was stopped by its process id (the section on the co-simulated logic below a folder with capitals).
- a494d59, cloned under a temporary folder with capitals: 70.0 CPU minutes, 16.7 minutes, SIGNOFF FAIL, because the passband, linearity and stability benches found no node voltages from their settling runs (the same section).
- 4a67d31, cloned under a temporary folder with capitals with a copy of the shared folder beside it, as CI does: 83.0 CPU minutes, 18.2 minutes, SIGNOFF OPEN with the same misses as e7dccf1, 166 tests passed.
  Shares: system 31.7 minutes (6 runs), calibration 17.9 (23), supply 15.4 (1), linearity 10.2 (3), passband 3.8 (3), stability 2.3 (3), startup 1.2 (3), flow 1.2 (1); every bench took about a quarter longer than in the run of e7dccf1 with the same decks, and the cause was not looked for.
- 1fe5040, the same tree as 4a67d31 with its records, as one commit on main: 72.1 CPU minutes, 17.4 minutes, SIGNOFF OPEN with the same figures as e7dccf1, 166 tests passed; benches of three other worktrees ran beside it for part of the time.
  Shares: system 30.0 minutes (6 runs, of which the two at typical took 12.9 and 12.4), calibration 19.4 (23), supply 14.8 (1), linearity 9.8 (3), passband 3.5 (3), stability 2.9 (3), flow 1.6 (1), startup 1.6 (3), logic under 0.1.

- 35e22e7, the filter on the drawn rows and the default solver: 86.8 CPU minutes, 21.1 minutes, SIGNOFF FAIL, because detection was met at every corner under its pending row, and row 4's unity-gain frequency at slow_cold fell below its first bounds after its capacitor grew; 221 tests passed.
- 9b00057, the DC rejection repair merged and row 4's bounds re-derived: 119.0 CPU minutes, 24.7 minutes, SIGNOFF OPEN and SIGNOFF PASS for signoff/ldi.toml, 233 tests passed.
  Shares: system 41.8 minutes (the two runs at typical with the logic as transistors 17.0 and 17.1), calibration 19.2, supply 18.9, passband 12.0 (the supply change at each corner), linearity 11.4, dcrej 4.5, oppoint 2.9, stability 2.7, startup 1.9, flow 1.3.
- 34e31e7, the system run at typical 20 dB below full scale co-simulated, the passband's supply change moved to `make characterise` and the supply window cut to 1 ms: 116.8 CPU minutes, 31.3 minutes, SIGNOFF OPEN and SIGNOFF PASS, 233 tests passed, with `make crossings JOBS=2` running beside it for about 25 of those minutes.
  Shares: system 36.3 minutes (24.0 for the run at typical and full scale), calibration 29.6, supply 24.5, linearity 16.2, dcrej 8.2, passband 6.7, oppoint 4.8, stability 3.9, startup 2.7, flow 2.2, every run about half as long again as in the run of 9b00057 with the same decks, from the runs beside it.
  From the shares of 9b00057 less the two changes, an undisturbed run of 34e31e7 would take about 92 CPU minutes; that is an estimate, not a measurement, and the 100 CPU minutes and 20 minutes on 8 cores are not shown for this tree.

- 9d491ac, the tree of 34e31e7 with its records, with nothing beside it: 135.2 CPU minutes, 31.1 minutes, SIGNOFF OPEN and SIGNOFF PASS, 233 tests passed.
  Shares: system 36.7 minutes (24.9 for the run at typical and full scale, with the logic as transistors), calibration 30.3, supply 24.5, linearity 13.8, dcrej 6.9, passband 5.8, oppoint 4.4, stability 4.4, startup 2.7, flow 1.7.
  Every bench took about half as long again as in the run of 9b00057 with the same decks, so the estimate of about 92 CPU minutes above did not hold on this machine that day.
  Since then every whole-circuit run co-simulates the logic, and the supply bench takes the logic's own current from the synthesised netlist alone, as kit transistors, on the same clock, enable and reset with cmpo held low: at typical (`signoff sim`, d81b745) that gave 1.551 uA and 2.31 nA for the logic, as before, and 24.2 nA with en low against 23.6, in 9.7 CPU minutes against 24.5.
- 2a10fe1, the circuits of 9d491ac with the logic co-simulated in every whole-circuit run and its supply current from the netlist alone, with nothing beside it: 77.7 CPU minutes of user time (1.7 of system time), 13.1 minutes, SIGNOFF OPEN and SIGNOFF PASS, 233 tests passed, every figure of the table as in the run of 34e31e7.
  Shares: calibration 23.7 minutes, linearity 12.0, system 10.8 (1.6 to 1.9 for each of its six runs), supply 9.1, passband 5.7, dcrej 5.2, oppoint 3.3, stability 3.1, startup 2.1, flow 1.5.
  On 2 cores this is about 39 minutes, within the 120 of CI.
  Each bench's minutes at each corner in that run (wall time of its run folders, one ngspice thread each):

  .. list-table::
     :header-rows: 1

     * - Bench
       - typical
       - slow_cold
       - fast_hot
       - mismatch samples at typical
     * - calibration
       - 1.09
       - 1.07
       - 1.10
       - 20.39 (20 runs)
     * - linearity
       - 3.99
       - 4.06
       - 3.65
       -
     * - system (two levels)
       - 3.69
       - 3.64
       - 3.29
       -
     * - supply
       - 9.12
       -
       -
       -
     * - passband
       - 2.12
       - 1.65
       - 1.62
       -
     * - dcrej
       - 0.52
       - 0.48
       - 0.50
       - 3.71 (8 runs)
     * - oppoint
       - 1.10
       - 1.13
       - 1.07
       -
     * - stability
       - 1.07
       - 0.94
       - 1.08
       -
     * - startup
       - 0.66
       - 0.75
       - 0.68
       -
     * - flow (its own corners)
       - 1.49
       -
       -
       -
- f7b9e6b, with the cascoded bias, the rms bench, the forced-code runs and the calibration bench's idle time for the rms copy: 102.0 CPU minutes of user time (1.8 of system time), 15.4 minutes, SIGNOFF OPEN and SIGNOFF PASS, 233 tests passed, so over the 100 CPU minutes.
  Shares: calibration 33.4 minutes, system 15.9 (5.0 of it the two forced-code runs), linearity 11.3, supply 9.5, dcrej 8.8, passband 6.0, oppoint 5.0, stability 4.0, startup 1.9, flow 1.5, rms 0.2.
  Each settling and calibration run took 20 to 90% longer than on 2a10fe1, most of it from the cascoded bias, whose weak cascode stacks and gates add slow nodes to every run.
  The calibration bench now measures both thresholds of a sample in one run (the section on the calibration sample in one run), which takes 60 s of CPU at typical against 94 s for its two runs.
- 40bb479, the calibration sample in one run with the trimmed threshold first: 90.1 CPU minutes of user time (1.6 of system time), 14.5 minutes, SIGNOFF OPEN and SIGNOFF PASS, 229 tests passed; its order of the two thresholds was then reversed (the section on the calibration sample in one run).
- 291d98a, the calibration sample in one run with the untrimmed threshold first: 89.3 CPU minutes of user time (1.6 of system time), 15.0 minutes, SIGNOFF OPEN and SIGNOFF PASS, 229 tests passed.
  Shares: calibration 20.0 minutes, system 15.8, linearity 12.1, supply 10.0, dcrej 7.8, passband 5.5, stability 5.0, oppoint 4.6, startup 2.2, flow 1.5, rms 0.2.
  On 2 cores this is about 45 minutes.
- 6436025, the same circuits and benches with the records of 291d98a: 86.8 CPU minutes of user time (1.6 of system time), 14.5 minutes, SIGNOFF OPEN and SIGNOFF PASS, 229 tests passed, with the same figures.
- 753b838, with the calibration bench taking the filter's rest before each ramp from its saved waves: 86.3 CPU minutes of user time (1.5 of system time), 14.1 minutes, SIGNOFF OPEN and SIGNOFF PASS, 229 tests passed, with the same figures as 291d98a. A run of 6272292 started before it was stopped after two minutes, when that change was committed, so it gave no figure.
- 1fb89b8, with the model bench and its planted fault, the logic bench's sequence checks, the flow's areas and the system bench's ihys probe: 85.6 CPU minutes of user time (1.7 of system time), 13.9 minutes, SIGNOFF OPEN and SIGNOFF PASS, 293 tests passed, with the circuits' figures of 291d98a.
  Shares: calibration 17.3 minutes, system 15.2, linearity 11.8, supply 8.1, dcrej 6.2, passband 5.8, stability 3.9, oppoint 3.6, model 2.6 (0.9 a corner), startup 1.9, flow 1.4; the three fault checks took 178 s of wall time.
- f9504c5, with the linearity bench's full scale refined by up to three more tones: 93.6 CPU minutes of user time (1.7 of system time), 14.6 minutes, SIGNOFF OPEN and SIGNOFF PASS, 293 tests passed.
  Shares: linearity 19.1 minutes, calibration 17.1, system 16.2, supply 8.9, dcrej 6.4, passband 5.6, stability 4.2, oppoint 3.5, model 2.5, startup 2.1, flow 1.2.
  On 2 cores this is about 47 minutes.
- cf5f87c, the documents of 1fb89b8: stopped by its process group after about two minutes, when the linearity bench's full scale was found to be low, so it gave no figure.
- bf61935, the documents and plots of f9504c5: 98.5 CPU minutes of user time (1.8 of system time), 15.3 minutes, SIGNOFF OPEN and SIGNOFF PASS, 293 tests passed, with the same table as f9504c5.
- bd6dbc5, with the refining tone taken as full scale: 82.1 CPU minutes of user time (1.6 of system time), 13.1 minutes, SIGNOFF OPEN and SIGNOFF PASS, 293 tests passed; the README's and the datasheet's tables and plots name this run.
  Shares: linearity 15.7 minutes, system 14.9, calibration 14.3, supply 7.7, passband 5.4, dcrej 5.3, stability 3.9, oppoint 3.1, model 2.4, startup 2.1, flow 1.2.
  The linearity bench's two fewer tones a corner account for about 2 CPU minutes of the difference from f9504c5; bf61935 ran the same work as f9504c5 in 98.5, and the rest of the difference is the spread of this figure from run to run on this machine, 5 to 10%.
- 0d2611d, the documents and plots of bd6dbc5: 80.6 CPU minutes of user time (1.5 of system time), 12.8 minutes, SIGNOFF OPEN and SIGNOFF PASS, 293 tests passed, with the same table as bd6dbc5.
- 93ccfb0, the model bench on the system bench's constants, the gm fit's check that its sweep reaches the tails, and the runs named in the documents: 77.5 CPU minutes of user time (1.5 of system time), 12.2 minutes, SIGNOFF OPEN and SIGNOFF PASS, 294 tests passed, with the same table as bd6dbc5; this run kept the caller's HOME.
- 106ab02, the documents of 93ccfb0 with power-up, data with no input and the view of the standby figure: 99.8 CPU minutes of user time (2.1 of system time), 15.7 minutes, SIGNOFF OPEN and SIGNOFF PASS, 294 tests passed, every planted fault caught (3 of 3 and 1 of 1), with the same table as bd6dbc5, with an empty HOME.
  It ran the same benches as 93ccfb0, which took 77.5, so the spread of this figure for the same work on this machine is now 29%, not the 5 to 10% seen before, and this run left 0.2 CPU minutes under the 100; the cause of the difference was not measured.
- 0369e48, the record of 106ab02, cloned with a copy of the shared folder beside it: 94.6 CPU minutes of user time (1.8 of system time), 14.8 minutes, SIGNOFF OPEN and SIGNOFF PASS, 294 tests passed, every planted fault caught (3 of 3 and 1 of 1), with the same table as bd6dbc5, with an empty HOME.
  The same work has now taken 77.5 to 99.8 CPU minutes in three runs, so the 100 has a margin of only a few minutes on a slow run.

The revisions from 3dfdd1e to 4a67d31 above were commits of a working tree that reached main as the one commit 1fe5040, so their hashes are not in the history.

On a machine with 2 cores the run of e7dccf1 would take somewhat over 32 minutes and that of 4a67d31 about 42, since the supply run and the two system runs at typical, about 11 to 13 minutes each, can run side by side with the rest.

Co-simulated logic below a folder with capitals
-----------------------------------------------

ngspice lowercases the whole model line of the co-simulation, sim_args too, so the compiled logic was named by an absolute path that no longer existed when the clone sat below a folder with capitals, such as one made by mktemp.
Icarus then had no file, the bridge counts did not match, and the run hung without a time point (clean-clone .ci/run of 55dd4b9).
The benches now name the compiled logic by its path from the run folder, where ngspice runs, and fail at once if that path holds a capital.
A system run at slow_cold in a clone below /tmp/CapTest decoded every bit at full scale (`signoff sim`, schematic).
The next clean-clone run (a494d59) showed that wrnodev lowercases its file name as well, unlike wrdata, so the settling runs of the passband, linearity and stability benches wrote their node voltages to a folder that did not exist.
The settling run now names that file from the run folder, and fails at once on a name with capitals.

Operating-point bench on the netlist that signoff gives
-------------------------------------------------------

The operating-point bench reads drain current, gm, gmbs and the junction currents of single devices by name, which an extracted cell renumbers.
Its first version therefore included the schematic cells itself, and `signoff sim` refused its figures because the command never read $SIGNOFF_NETLIST.
The bench now simulates that netlist like every other bench, finds every probed device in it and prints whether it holds the cells of ``cells/*.spice``.
While no cell has a layout it does, and the figures below are from the schematic.
Once an integrator is drawn the probes of that cell are not found and the bench fails, so its rows will need the schematic run or probes named after extraction.
Each corner takes about 51 s of CPU time (50.5, 52.2 and 51.1 s of user time at typical, slow_cold and fast_hot).

Inversion read from the kit's BSIM4 cards
-----------------------------------------

The bench takes the inversion coefficient from (gm + gmbs) U_T / I_D, which is gm n U_T / I_D with n = (gm + gmbs) / gm and equals 2 / (1 + sqrt(1 + 4 IC)).
The signal of every log-domain cell enters at its source, so the source transconductance is the one that matters, and no slope factor is needed from elsewhere.
On the kit's cards this efficiency does not reach 1 in weak inversion (the section on the source slope of nfet_01v8), so a 16 by 16 um nfet_01v8 at 0.06 to 10 pA still reads IC 0.076, 0.077 and 0.081 at slow_cold, typical and fast_hot.
Over a full-scale period the largest figure was 0.479, 0.459 and 0.478 at typical, slow_cold and fast_hot, each time on xf.x3.xp2, the a34 cell of row 3 (oppoint bench, `signoff sim` on d33f280, schematic).
Its current goes as x4 over x3, so it rises as state 3 falls towards cut-off, and the records of the fast_hot run show 12.8 times its quiescent at that point.
Row 1's terms, the least loaded group, reach 0.16 to 0.17, so no listed device meets the 0.1 of the inversion row on this form.
Not mended: more headroom for state 3 (the section on state 3 scaled by 1.5) and wider term devices in row 3 would lower the true inversion of these cells, but the form's floor leaves little room below 0.1, and the row would be better judged on the efficiency referred to the same device deep in weak inversion.

Branches below a tenth of their quiescent at full scale
-------------------------------------------------------

In the same runs the least drain current, as a fraction of the same device at rest, was 0.0055, 0.0059 and 0.0055, on xr.xch, the charge device of the rms converter, whose current goes as (iin / iout)^2 and nearly vanishes at each zero of the rectified input.
The class-AB quad of absv follows at 0.009 to 0.016, as the branch that does not carry the input falls to Im^2 over the other.
Both fall that far by design, so the bench also prints the least class-A branch, which was xf.x2.xp2, the a23 cell, at 0.065, 0.116 and 0.053, with the a43 cell and the c3 expander units of oex close behind.
All three are driven by state 3, which swings to -0.93 of its quiescent at full scale, so the same state sets full scale and the least class-A current.
Not mended: with state 3 scaled by 1.5 the linearity bench found it at -0.75 at the new full scale (the section on state 3 scaled by 1.5), which would leave these cells near a quarter of their quiescent at the noise cost recorded there, and the rms converter and absv would need a bound of their own, such as a floor against Im.

Junction leakage on the nodes of rows 1 and 2
---------------------------------------------

The bench sums the magnitude of every drain and source junction current on c and b of rows 1 and 2, found by flattening the netlist, at rest, less the gmin that ngspice places across each junction.
At fast_hot this is 15.2 pA, 1.158% of the 1.31 nA a21 term, against 0.012% at typical and 0.0003% at slow_cold (oppoint bench, `signoff sim` on d33f280, schematic).
Of it, 13.0 pA sits on b1 and b2, mostly from the sources of the 16 um term devices at 1.73 pA each, among them the tied-off damping term of row 2, and from the seven expander units on b1.
The follower's shunt absorbs a current drawn from b, so the leakage that integrates on the states is that of the c nodes, 2.17 pA or 0.17%.
On every run the bench also checks one device. A 16 by 16 um nfet_01v8 at 0.4 V leaks 3.46 pA at fast_hot with its junction areas, 8.37 pA with them doubled and 0.02 pA without them, which is BSIM4's fallback of 1e-14 A a junction.
The gmin of 1e-12 S puts a further 16.5 to 17.7 pA across the same 32 junctions at every corner, which the bench does not count but every simulation of the filter carries.
Not mended: removing the tied-off terms and folding the 16 um terms on b1 and b2 around a shared source would take roughly 5 pA off those nodes, which still leaves the row near 0.8%, so the row as written rests on b, whose leakage does not reach the states.

Weak packets on mismatch samples and after an idle time
-------------------------------------------------------

The system bench, run outside the sign-off (the `make characterise` runs, `signoff sim` on 9abb86e, schematic), sent the packet 20 dB below full scale on three fixed-seed mismatch samples at typical, with the logic as transistors.
The samples ended the search at codes 15, 12 and 8 and lost 0, 8 and 0 bits; the run without mismatch ended at code 17 with no error.
The same packet started 10 ms after cal_done at fast_hot, the case of leakage returning after the boost, decoded without error without mismatch (code 16), and on samples 1 and 3 (codes 14 and 7).
On sample 2 (code 11) data rose at cal_done and stayed high to the end of the run.
A probe copy of that sample's deck (schematic) held the idle hysteresis at 0.10 to 0.17 nA, so the hysteresis did not hide the packet.
Instead the expander copies of the states kept moving after cal_done: state 1 from 8.84 nA at 1.0 ms to 10.1 nA at 20 ms, and state 2 from 8.96 to 7.2 nA.
This is the slow settling of the 50 Hz pair from its boosted level that also costs the packet 20 dB below full scale at slow_cold (the section on the filter still settling after calibration at slow_cold), here enlarged by the sample's row 2 mismatch.
Not mended, and both cases are in signoff/pending.

The same runs on 0469ab1, with the drawn integrators and the logic co-simulated (`make characterise`, extracted rows), draw other samples, since the deck has changed.
At typical the samples ended at codes 12, 20 and 11 and lost 0, 18 and 0 bits: on sample 2 data fell low at the seventh bit and stayed there.
After 10 ms at fast_hot the run without mismatch (code 14) decoded every bit, but the samples (codes 11, 18 and 10) lost 2 bits each, the first two preamble bits on samples 1 and 3 and bits 11 and 12 on sample 2, and the run without mismatch with its code forced one step down lost the first two as well.
Data idled high before the packet in every run but that of sample 2, so the offset left 10 ms after the search is positive at fast_hot, and it adds to the packet's DC that the 50 Hz section passes at the first bits.
The state probes of the run without mismatch (one expander unit on each state) show where it comes from: from cal_done to the packet, state 3 rose from 6.88 to 7.02 nA and state 1 from 6.99 to 7.06 nA while state 2 fell from 7.36 to 7.00 nA, so the comparator's inputs, ten units of state 3 against five of state 1, moved by about +1.1 nA, two steps of the trim.
The 50 Hz section is still relaxing from its boosted equilibrium when the search decides, with a time constant of several ms that the 2 ms of calibration cannot wait out, and its natural response reaches the output although its DC does not.
The cause is the one found at slow_cold (the section on the filter still settling after calibration at slow_cold), an equilibrium of rows 1 and 2 that moves with the boost.

Idle hysteresis on the samples with the largest trim
----------------------------------------------------

The rms path takes its copy of the filter output from its own expander units, ahead of the trim, so it carries the path offset untrimmed.
On the samples above with the largest trim, the idle hysteresis stayed small: 0.095 nA just before the packet on sample 2 at fast_hot (code 11), against 0.110 nA without mismatch, and 0.006 nA from cal_done to the packet on sample 3 at typical (code 8), while the rms state was still charging (probe copies of the `make characterise` decks, schematic).
Against the 5 nA peak of the weak packet at the comparator, neither sets the detection.
The trim is not applied ahead of the split, and the item stays open in signoff/pending with these figures.

Shared trim on the rms copy
---------------------------

The calibration bench reads the rms copy into absv (irp - irn) and ihys through 0 V sources, averaged from 6.72 to 7.22 ms, 4 ms after the end of its ramp.
The rms state charges from where calibration left it and reaches its floor about 1.5 ms after done, so ihys before the ramp, 0.3 ms after done, was 0.006 nA at typical without mismatch (copies of the bench with ihys and the rms state in their waves, `signoff sim`, extracted integrators, other blocks schematic).
In the later window the copy's offset is -0.12 nA and ihys 0.107 nA without mismatch, and over 19 samples at typical the copy's offset is -1.32 to 1.58 nA and ihys 0.074 to 0.498 nA, with 0.397 and 0.274 nA on samples 17 and 19, whose codes 3 and 4 are the largest trim (`signoff sim` on 33fa984, extracted integrators, other blocks schematic).
Without mismatch at slow_cold and fast_hot the copy's offset is 0.05 and -0.17 nA and ihys 0.095 and 0.118 nA (`signoff sim` on 33fa984, extracted integrators, other blocks schematic).

To apply the search's code to the copy as well, tdac sank a copy of its output at 0.4 scale from irp and irn on 36f5a5e.
A zero of 16 units sank from irp and binary code units from irn behind switches on the same trim bits, on a reference of five units that two units of ref fed through a pfet pair, so each copy unit carried 0.2 nA.
The comparator pair, the search and its half step were unchanged, and the copy took no half step, because ihys is off until done.
A trim of the expanders' balance current would give the same ratio by construction, but the balance units would need a gate line and a diode of their own, which no longer cancel against the c1 and c3 units at rest, and the DAC would need units of 0.1 nA at that diode.

Over 19 samples at typical (`signoff sim` on 36f5a5e, extracted integrators, other blocks schematic) the searches ended at the codes of the kept circuit, with 7.45 nA before trim on sample 17 at code 3.
The copy's offset at the mid code, -1.30 to 1.57 nA, followed the comparator's trim at only -0.07 nA per nA, not at the -0.4 that the ratio of the expanders gives.
The shared code raised the copy's rms offset from 0.76 to 1.36 nA, and the idle ihys was 0.072 to 0.537 nA (mean 0.194) against 0.072 to 0.542 nA (mean 0.199) in the same runs at the mid code, lower on 9 of the 17 samples whose code moved.
On the samples with the largest trim it fell from 0.406 to 0.087 nA on sample 17 (code 3) and from 0.286 to 0.210 nA on sample 19 (code 4), and rose from 0.244 to 0.537 nA on sample 9 (code 5).
The code cancels what the comparator sees during the search, which besides the states that both pairs share holds the comparator pair's own expander units and input mirrors and the drift of the states after the search, while the copy has its own four units against four.
Nor does ihys follow the copy's offset alone. It was 0.087 nA with 1.31 nA of copy offset on sample 17 and 0.537 nA with 2.04 nA on sample 9, which points to an offset of absv's input mirrors of the same order behind the copy.
With the copy's trim the system bench at typical decoded every bit at full scale and 20 dB below (code 16), and the supply at typical was 1.564 uA against 1.551 uA without it, 10.3 nA more in absv's input diodes and 2.1 nA in the copy's reference (`signoff sim` on 36f5a5e and on 33fa984, extracted integrators, other blocks schematic).

The copy's trim was taken out again on 33fa984.
A trim that nulls the copy needs a search of its own on the rms path, behind absv's input mirrors.
The logic runs one search, and five more steps of six cycles would end calibration about 0.9 ms later, beyond the specification's 2 ms.

Scratch reruns of a sign-off deck
---------------------------------

A scratch rerun of a deck from a `signoff sim` folder, with the same header and seed, drew another mismatch than the run it was copied from: sample 2 of the run after idle ended at code 20 in the rerun and at code 11 in `signoff sim`, with the state probes 0.3 to 3 nA apart from 0.3 ms on.
`signoff` runs ngspice with its own start-up file (SPICE_USERINIT_DIR pointing at the run's spice folder), which sets ngbehavior=hsa among others, and the draw follows it.
With SPICE_USERINIT_DIR set to that folder the rerun reproduced the run's state probes exactly, and every probe copy above was run that way.

Input pair out of saturation at 0.3 V common mode
-------------------------------------------------

The linearity bench at 0.3 V input common mode (`make characterise`, `signoff sim` on 9abb86e, schematic) found no full scale at typical and fast_hot: at typical the THD was still 1.14% at 14.4 mV peak, where the search stops, and it fell only in proportion to the amplitude, as second order does.
At slow_cold it gave 43.52 dB, and at 0.7 V the three corners gave 45.3, 43.71 and 46.26 dB, as at 0.5 V.
The settled nodes showed the cause: at typical the sources of the pfet_01v8_lvt pair sat at 0.691 V and its drains, the inputs of the compressors, at 0.597 V, so the pair had 94 mV of source-drain voltage, under the four thermal voltages that weak-inversion saturation needs.
The drain level is the gate voltage of each compressor's shunt (xu2, xn2), which carried the follower current on w=1 l=4.
The shunts are now w=8 l=1, which lowers that level by about 125 mV at typical without moving the compressors' log voltage, set by the followers on the gate line.
After the change (`signoff sim` of the linearity bench, schematic) 0.3 V gave 45.25 dB at typical and 43.72 dB at slow_cold, and 0.5 V gave 45.24, 43.71 and 46.22 dB at typical, slow_cold and fast_hot, with THD at half scale of -53.74, -53.82 and -54.44 dB (before: -57.2, -55.9 and -50.3 dB).
The passband at 0.5 V gave 52.73, 42.07 and 64.96 Hz and 7.10, 5.71 and 8.76 kHz, and the least phase margin at typical was 52.3 deg.
Not mended at fast_hot: at 0.3 V it gave 38.46 dB, with full scale at 22.1 mV and THD at half scale of -46.21 dB.
There the pair's sources sit at 0.53 V and the followers' sources at 0.316 V, and the 214 mV between them must hold the pair and the compressor's follower xu1 both in saturation, about 120 mV each at 70 C, so no shunt size serves both.
This is the first recorded attempt on the common-mode linearity, and the item stays in signoff/pending.

The second attempt puts the pair's wells on vdd instead of on its sources, so that the body effect lifts the sources above the compressors, and shortens the four degeneration strips from 275 to 250 um, 1.0 MOhm.
With its well on vdd a source sees gm + gmbs, 1.12 uS against a gm of 0.95 uS in an operating point of one device at 50 nA, 0.5 V and typical (scratch ngspice deck outside signoff, schematic), and the shorter strips keep the pair's transconductance: the passband bench's peak gain at 0.5 V and typical went from 1.0416 to 1.0379 uA/V.
In the linearity bench at 0.3 V and fast_hot the settled sources rose from 0.530 to 0.775 V, with the drains still at 0.414 V and the followers' sources at 0.316 V, so the pair now has 361 mV of source-drain voltage and the follower xu1 keeps 97 mV; at typical, where 0.3 V already gave the figures of 0.5 V, xu1 has 88 mV.
The dynamic range there went from 37.48 to 46.77 dB, full scale from 20.41 to 53.08 mV peak, noise from 192.9 to 172.2 uV rms, and THD at half scale from -46.21 to -53.44 dB.
These figures and those below come from `signoff sim` of each bench before and after the change on the same netlists, schematic with the extracted integrators; on the integrators' schematics the same case had given 38.46 dB.
At typical the change keeps what worked: at 0.5 V the dynamic range went from 45.3 to 45.29 dB and the THD at half scale from -53.17 to -52.99 dB, 0.3 V gives 45.28 dB and -52.77 dB, 0.7 V gives 45.31 dB and -52.9 dB, the passband stays at 51.84 Hz and 7007.4 to 7007.5 Hz, and the least phase margin stays at 50.9 deg, on the vq reference.
At 0.7 V and slow_cold, where the tails have least room below 1.62 V, the same scratch operating point puts the source at 1.291 V against 1.210 V with its own well, 0.33 V below the supply (schematic); the linearity bench has not been run at slow_cold since the change.
This is the second recorded attempt on the common-mode linearity, and it meets the dynamic range row at 0.3 V and fast_hot.
Both ends then ran at every corner (`make characterise` linearity runs on 1fbd5b5, schematic with the extracted integrators): 0.3 V gave 45.28, 44.08 and 46.77 dB of dynamic range at typical, slow_cold and fast_hot with THD at half scale of -52.77, -52.65 and -53.44 dB, and 0.7 V gave 45.31, 43.97 and 46.97 dB with -52.9, -51.95 and -52.88 dB.
Every figure is within 0.11 dB of the same corner at 0.5 V, so the input common mode no longer sets the dynamic range, and what is missed at typical and slow_cold is the dynamic range row itself.

Drawn integrators
-----------------

The four integrators are drawn in Magic by layout/ldi.tcl (`make layout`), from the subcircuits ldi1 to ldi4 that scripts/ldi_cells.py writes from cells/ldi.spice and its own table of the rows' sizes.
Each device is the kit's generator cell with its own guard ring: a substrate tap ring on vss under every nfet and an n-well with its tap ring on vdd under every pfet, joined by a metal1 rail along each row.
The signal and replica devices of each term group are drawn in halves in an ABBA row, with the halves of the group's diode on either side and a dummy at each end; the two mirror subtractors and the nmos mirror are ABBA rows between dummies.
From the bottom, the six rows hold the buffer, start-up, preset and cascode devices with the nmos mirror and the compensation capacitor, the three term groups, the preset pfets with the subtractor of sp, and the subtractor of sn.
Every terminal rises in metal2 to a metal3 track of its net above its row, and the tracks of one net in different rows meet on a metal4 spine.
The state capacitor stands beside the transistors as equal units of at most 30 um on a side, the largest the generator draws, on one metal3 bottom plane, with their top plates joined by metal4 columns.

.. figure:: ldi_layout.png

   ldi1 (top) to ldi4 (bottom), from the GDS that `make layout` wrote in the clean clone of 4e7c0fb, pictured by scripts/ldi_picture.py (metal1 to metal4, poly, diffusion, n-well and MIM).

`signoff run signoff/ldi.toml` in that clone gave zero DRC errors in the KLayout and Magic decks and an LVS match for all four cells, with areas of 77824, 80876, 38712 and 30207 um2 and extracted wiring capacitance of 1284, 1772, 1042 and 937 fF (extracted layout).
On c the extracted capacitance is 652, 589, 296 and 191 fF, against the schematic's estimated 20 fF, on state capacitors of 66.4, 55.8, 23.7 and 13.3 pF (the kit's 2 fF/um2 and 0.19 fF/um of perimeter).
On sp and sn it is 89 to 142 fF and on b 90 to 127 fF, against the estimated 5 and 15 fF.

Generated devices placed on one another
---------------------------------------

The first script placed 69 of the 87 devices of ldi1, and Magic printed "Can't place a cell on an exact copy of itself" 43 times.
The generator puts each new device at the box, and the box still stood on a device of the same size, so the new one was refused and the move that followed shifted the old one.
The script now sets the box to each device's place before it calls the generator.

Contact rules of the first drawn integrators
--------------------------------------------

The first DRC run (`signoff run signoff/ldi.toml --only drc,lvs`, before 1ac69b6) passed LVS and failed DRC on every cell.
Via2 drawn as 0.32 um squares left the metal3 enclosure at 0.06 um (via2.5 asks 0.085 on two adjacent edges), so via2 is now 0.4 um.
On the 0.15 um devices (the preset inverter) the via1 pads of source and drain came 0.12 um apart and the generator's lower gate contact had 0.067 um2 of metal1 (met1.6 asks 0.083).
The pads now sit 0.045 um outward of the contact strips and the metal2 stubs start at their inner edges, and the lower gate contact of a device under 0.3 um long is widened to 0.4 um.
A track with a single riser was 0.16 um2 of metal3 (met3.6 asks 0.24), so every track is now at least 1 um long.

Row 4 slower on the extracted layout
------------------------------------

The first full run of signoff/ldi.toml (before 1ac69b6) gave row 4 a unity-gain frequency of 19.52, 16.11 and 23.29 kHz at typical, slow_cold and fast_hot on the extracted layout, against 21.96, 17.74 and 26.50 kHz on the schematic (`signoff sim --schematic`), so slow_cold missed the row's 17.0 kHz.
In ngspice copies of that run's deck (outside signoff), the extracted netlist without its wiring capacitance gave 20.57 kHz at typical, and the schematic with the subtractor pfets split into halves gave the same 20.57 kHz and the same low-frequency gain, 7.21 against 7.69 dB; splitting the term devices or the nmos mirror alone moved the figure by under 0.3%.
The halves of the subtractor are 4 um wide in rows 3 and 4, in another model bin than the schematic's 8 um device, and the binned output conductance changes the error between the mirror that drives c and the one that drives vb, whose drain voltages differ by 0.43 V, which shifts the effective damping.
Splitting the replicas but not their diode had cost another 1.3% at typical (19.52 against 19.78 kHz, extracted layout), so the diodes are drawn in halves too.
The shift from the subtractor halves is a property of the drawn devices and stays; it moves the filter, as the section on the filter corners below shows.
The wiring part came from Magic's metal4 to metal3 overlap capacitance, which it counts over the whole top plate of each MIM unit although the plate lies between the two: 0.67 pF of 0.71 pF on c in ldi4.
The top plates are now contacted by a via3 strip a tenth of their width (the generator's contact coverage), which took that capacitance to 0.16 pF.
With the diode halves beside the replicas and the narrower contacts, the clean-clone run of 1ac69b6 gave 20.64, 17.11 and 24.57 kHz, and that of 4e7c0fb, with six rows in place of four, 20.75, 17.18 and 24.72 kHz, inside the row's 17.0 to 27.8 kHz with 1.1% to spare at slow_cold (extracted layout).

Filter corners on the drawn integrators
---------------------------------------

A scratch copy of the clean clone of 4e7c0fb, with cells/bpf.spice instantiating ldi1 to ldi4 and signoff/avelog.toml giving them their layouts, ran the passband bench through `signoff sim` on the extracted integrators (the other blocks schematic).
The lower corner was 50.49, 40.31 and 62.27 Hz at typical, slow_cold and fast_hot, and the upper corner 7404, 6051 and 9003 Hz, against 52.7, 42.0 and 64.9 Hz and 7.10, 5.71 and 8.77 kHz in the clean-clone .ci/run of 1fe5040 (schematic); an unchanged clone of 1ac69b6 gave 5708 Hz at slow_cold with the same command.
Both corners move outward, as more damping on state 4 would move them, which is consistent with row 4's 0.48 dB lower gain from the subtractor halves: the upper corner at fast_hot misses the specification's 9 kHz by 3 Hz, and the lower corner at slow_cold is 0.8% above its 40 Hz.
The four-row floorplan of 1ac69b6 had given 8983 Hz at fast_hot and 40.28 Hz at slow_cold in the same scratch run, so the six rows, with less wiring on most nets, moved the upper corner by 0.2%.
The filter's sizes were not changed in that scratch run.

Once the filter benches took the drawn rows (3d956fd, with the wider compressor shunts), the passband bench gave 50.5, 40.3 and 62.3 Hz and 7404, 6056 and 9014 Hz (`signoff sim`, extracted integrators), so the upper corner missed at fast_hot.
The capacitors of rows 3 and 4 are now 5% larger in area and those of rows 1 and 2 2.3% smaller, and the same bench gave 51.78, 41.31 and 63.84 Hz and 7013, 5733 and 8522 Hz at typical, slow_cold and fast_hot (`signoff sim`, extracted integrators), 3.3% and 1.8% inside the lower limits and 4.2% and 5.3% inside the upper ones.

Sign-off time of the drawn integrators
--------------------------------------

In the clean clone of 4e7c0fb, with an empty HOME and a copy of the shared folder beside it, `make layout` took 8.9 s (8.4 s of user time) and `signoff run signoff/ldi.toml` 15.6 s (28.6 s of user time), with SIGNOFF PASS: DRC 15 s, LVS and extraction 5 s each, and the row's three AC runs 6 s.
The same DRC took 42 to 54 s in earlier runs while other work loaded the machine.
`make test JOBS=2` in the same clone, building everything from source and running pytest and both configurations, took 34.1 minutes and 66.1 CPU minutes of user time: 166 tests passed, signoff/avelog.toml gave SIGNOFF OPEN with the misses of 1fe5040, and signoff/ldi.toml SIGNOFF PASS.

KLU on the drawn integrators
----------------------------

With the filter on the extracted rows, the supply bench at typical, whose logic runs as transistors, timed out after 30 minutes (`signoff sim`, 3d956fd), where the schematic had taken 14.8.
Scratch copies of its deck, cut to 50 us and 0.3 ms and run with signoff's start-up file, pointed at the solver: 50 us took 13.5 s without the extracted coupling capacitors and 12.2 s without those on the state nodes c, but was not done after 6 minutes with all of them and KLU, while the default sparse solver ran the whole deck's 50 us in 15.8 s and 0.3 ms in 67 s, against 65 s for the schematic rows with the same solver and 50 s with KLU.
No single capacitor or pair of nets was the cause, since removing the coupling of c to any one of ibuf, sp, cq or vss left the run as slow.
The co-simulated system run at slow_cold took 80 s without KLU against 83 s with it, so the whole-circuit decks now use the default solver.

DC rejection of the bandpass
----------------------------

The dcrej bench drives inp and inm in opposite phase about 0.5 V, each through its 100 kOhm, loads the expanders as the passband bench does, and prints dc_rejection_db, the peak gain over the gain at 0.1 Hz.
The row dc_rejection holds it to at least 40 dB at the three corners, and dc_rejection_mismatch over 8 fixed-seed mismatch samples at typical.
The circuit of 1fe5040 gave 37.24, 37.82 and 37.00 dB at typical, slow_cold and fast_hot, and 28.3 to 41.4 dB over 4 samples at typical (`signoff sim`, schematic).
The earlier scratch figure of 32.8 dB drove inm at a fixed voltage, so it held a common-mode part.

The DC zero holds only while c3 a21 = -c1 a23, counted in the gains that the devices actually have.
An AC probe at 0.1 Hz with 0 V sources on row 2's terms, its mirror outputs and the expander groups (scratch copy of the dcrej deck, typical, schematic) put the leak at 1.43% of the peak gain, made of:

- 1.04% from the source slopes. The a23 term ran at 2.1 nA on the same 16 by 16 um devices as a21 at 1.0 nA, and d ln I / dVs of nfet_01v8 falls with the current density even at these currents (0.886 of 1/U at 0.85 nA and 0.843 at 6.2 nA on 16 by 16 um, in a dc sweep of single devices at typical), while the c3 and c1 expander units run at nearly equal densities.
- 0.46% from row 2's mirrors, whose two outputs sit at different drain voltages.
- 0.35% from ip2 against im2, two stacks at a higher drain voltage than one.
- 0.28% from the balance units on iyn.

The first attempt gave a23 two terms at the density of a21: row 2's unused damping slot, with its inputs swapped, carries the second half of a23 on the same bias line.
DC rejection rose to 50.64, 48.49 and 52.14 dB at the three corners, but over 10 samples at typical it was 21.0 to 54.9 dB (`signoff sim`, schematic).
Probes of those samples, run with the same .spiceinit as signoff (without it, a rerun draws other mismatch), showed the spread to come from three sources, each of a few percent:

- the ratio of the ip2 and im2 stacks, 1 by 8 um pfets, about 3% sigma;
- the c3 and c1 expander units, 2 by 4 um, about 1.9% sigma from a spread of 3.5% per unit (60 devices in one mismatch run at typical);
- the source slopes again, because mismatch moves the rest points of the states. Offsets of rows 2 and 4 and of gm put b1 up to 52 mV and b3 up to 16 mV above vq on the worst sample, and the expander units (slope 0.81 of 1/U) and the terms (0.87 to 0.89) then weigh x1 against x3 differently, by about 0.27% for each mV between b1 and b3.

The second attempt joins ip2 and im2, so that every term of row 2 hangs on one gate line and the ratio is set by the term devices alone.
With the same nominal figures, the 10 samples gave 27.1 to 47.9 dB (`signoff sim`, schematic).
Two ways of wiring it failed on the way.
The join was first a switch in bias and the damping slot took ip2 on a second pin, which the supply bench rejects, because it reads each bias pin of a block through its own 0 V source.
A positive term of twice the width in place of two terms gave 40.5, 36.2 and 47.4 dB at the three corners, because one 32 um device does not match two 16 um ones.
The join is now two metal links (res_generic_m1) in bpf, from ip2 to im2 and to the damping slot's line.
In the sign-off's deck, which draws other mismatch than the runs above, the 8 samples give 27.4 to 50.3 dB, 7 of them below 40 dB, and the three corners 50.64, 48.49 and 52.14 dB (`signoff sim`, schematic).
The passband moved from 52.7 to 52.45 Hz and 7.10 to 7.09 kHz at typical, from 42.0 to 41.82 Hz and 5.71 to 5.70 kHz at slow_cold, and from 64.9 to 64.61 Hz and 8.77 to 8.75 kHz at fast_hot, the least phase margin is 52.8, 55.0 and 51.7 deg against 52.8, 55.2 and 52.7, and the supply current at typical is 1.519 uA against 1.508 (passband, stability and supply benches, `signoff sim`, schematic, before the bias cascodes).
The system bench decoded every bit at fast_hot at full scale and 20 dB below (trim code 16), at slow_cold at full scale (code 19) and at typical 20 dB below (code 17) (`signoff sim`, schematic); typical at full scale, slow_cold 20 dB below and the calibration bench were not rerun.

The third attempt matched the slopes: row 2's term devices at 1.68 by 20 um run at the density of the expander units, whose slope they then share (0.811 against 0.814 of 1/U in the same dc sweep).
Over the 10 samples it gave 26.0 to 43.4 dB (`signoff sim`, schematic), worse, because the smaller devices mismatch by about 1.7% each, and it was not kept.

DC rejection is therefore met at the three corners without mismatch and missed over the samples, with a sigma of the leak of about 2 to 3% of the peak gain, where 40 dB on every sample would need about 0.4%.
That is a sixth of the spread left by the expander units and the slopes at offset rest points, and would take some 36 times the area of the expander units, whose gate capacitance on io already limited the larger units tried for the offset (the section on larger row 2 and expander units), together with smaller offsets in rows 2 and 4.
A DC path that does not rest on matching, such as a servo around the filter below a few hertz, is the next step.

Cascoded bias
-------------

The passband bench also runs the corner's process and temperature at 1.62 and 1.98 V, from decks that differ only in the supply, and prints the change of each corner between them (f_low_supply_change_pct and f_high_supply_change_pct).
With the plain mirrors, which the circuit still has (commit 10d4972, `signoff sim`, schematic), the lower corner rose by 12.15, 13.75 and 10.53% at the process and temperature of typical, slow_cold and fast_hot, and the upper one by 10.63, 11.98 and 9.03%.
In a scratch op of the bias alone at slow_cold, its outputs rose by 3.7 to 4.5% over that range, and by 0.3 to 0.8% once the roots' drains were held, so most of the bias's share came from the nfet roots, whose drains followed vdd through pa, pb and pg.
The rest of the change is the filter's own, mostly the drain voltages of the term devices and subtractor mirrors, which sit a diode below vdd.

A cascoded bias was built and measured, and then taken out again (the end of this section).
In it every root had an nfet cascode whose gate ncas sat on a weak diode stack (six devices of 1 by 20 um at 2.5 nA), and every output of pa and pg hung from its mirror through a pfet cascode whose gate pc hung one weak pfet stack below vdd.
At slow_cold and 1.62 V the roots kept 0.13 to 0.14 V of drain and the output mirrors 0.23 to 0.27 V, and every output cascode kept at least 0.17 V except that of ir, whose pin sits at 1.37 V on the rest-level follower of lcomp, where the cascode ran at 0.02 V and the current was set by its mirror (settling nodes of the passband bench, schematic).
The stacks of rows 1 and 2 had no output cascode, because their 3 to 10 long devices in series moved by only 0.3 to 0.4% once the root was held, and a cascode gate set for the resting current leaves them little room under the boost.

Four failures were met on the way, each in `signoff sim` runs (schematic):

- With the roots cascoded, every corner fell by about 7%, since the plain roots had run high with drains of 0.6 to 1.2 V against the 0.35 to 0.45 V of the reference diodes (settling nodes of the passband bench over the corners and supplies), and slow_cold missed both windows (39.4 Hz and 5.36 kHz).
  The capacitors of rows 1 and 2 were made 2.8% and those of rows 3 and 4 3.9% smaller in side, from the model's corners, which put both corners near the middle of their windows again.
- With cascodes on the stacks of rows 1 and 2, the start-up bench gave 1821 us at typical and 6010 us at slow_cold, because it takes the root of a branch from the device that drives the pin, and with a cascode there it judged ip1, ip2 and im2 through the tail of the boost against their resting values.
  Those stacks then drove their pins directly, as above.
- The cascode gates started from the far side: ncas from ground and pc from vdd, each moved by its 2.5 nA across some pF of cascode gates.
  At slow_cold the outputs of pa were starved for about 1.5 ms and the start-up took 6007 us.
  While en was low, ncas was then held at vdd and pc at ground, so that the cascodes conduct fully from the start and their gates fall back to the operating point with the weak stacks, and the start-up at slow_cold fell to 437.8 us.
- Held that way, the weak stacks conducted hard from the holding devices, and the supply bench gave 1312 nA with en low against 26.26 nA with the plain mirrors.
  Each weak stack then got a switch that opened while en was low.

The figures before and after, from `signoff sim` runs (schematic), are the plain mirrors of commit 10d4972 against the cascoded bias with the resized capacitors (commit ef29e72).
The supply changes are those of the passband bench between 1.62 and 1.98 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, before
     - typical, after
     - slow_cold, before
     - slow_cold, after
     - fast_hot, before
     - fast_hot, after
   * - lower corner (Hz)
     - 52.45
     - 51.69
     - 41.82
     - 41.75
     - 64.61
     - 63.09
   * - upper corner (kHz)
     - 7.088
     - 7.080
     - 5.701
     - 5.785
     - 8.748
     - 8.662
   * - lower corner supply change (%)
     - 12.15
     - 8.92
     - 13.75
     - 10.17
     - 10.53
     - 7.65
   * - upper corner supply change (%)
     - 10.63
     - 6.76
     - 11.98
     - 7.63
     - 9.03
     - 5.76
   * - dynamic range (dB)
     - 45.28
     - 45.27
     - 43.60
     - 43.43
     -
     -
   * - THD at half scale (dB)
     - -57.57
     - -60.37
     - -54.69
     - -57.74
     -
     -
   * - comparator peak (nA)
     - 46.81
     - 44.19
     - 36.32
     - 34.02
     -
     -
   * - least phase margin (deg)
     - 52.8
     - 52.7
     - 55.0
     - 54.7
     - 51.7
     - 52.6
   * - start-up (us)
     - 384.8
     - 390.0
     - 429.6
     - 437.8
     -
     - 381.2
   * - states settled (us)
     - 3829
     - 3778
     - 6070
     - 5978
     -
     - 1008
   * - supply current (uA)
     - 1.519
     - 1.407
     -
     -
     -
     -
   * - supply current, en low (nA)
     - 26.26
     - 22.83
     -
     -
     -
     -
   * - DC rejection (dB)
     - 50.64
     - 50.59
     - 48.49
     - 48.48
     - 52.14
     - 52.02

Over the 8 mismatch samples at typical the DC rejection was 26.7 to 49.2 dB with the cascoded bias, 6 of them below 40 dB, a draw of its own because the deck had changed.
The bias and the comparator peak at full scale ran about 6% lower, since the plain roots ran high, and dynamic range at slow_cold lost 0.17 dB.
The system bench stalled on the cascoded bias.
At fast_hot and full scale, the run of commit 10d4972 decoded every bit with trim code 16 in under five minutes, while that of ef29e72 had not finished after 30 CPU minutes.
Scratch copies of the same deck, cut short, took 6.6 s for the first 0.6 ms on 10d4972 and did not reach 40 us, with en still low, within 60 s on ef29e72, with or without the devices that hold the cascode gates and the switches of the weak stacks.
The system bench starts every node at 0 V with vdd already up (uic), unlike the start-up bench, whose supply ramps and which ran in about 23 s.
The cause was not found within the time of this work, so the cascoded bias was taken out and the circuit keeps the plain mirrors, whose corners the passband bench now reports over the supply range.
The calibration bench was not run on the cascoded bias.

Cascoded bias without KLU
-------------------------

The system bench's stall on the cascoded bias (the section on its failures above) came with KLU, which also stalled on the drawn rows (the section on KLU on the drawn integrators).
With the default solver, the drawn rows and the bias of ef29e72 with its capacitors scaled alike, the system run at fast_hot and full scale decoded without error (code 14), and the passband bench gave 51.02 Hz and 7006 Hz at typical and 62.43 Hz and 8436 Hz at fast_hot, with a change from 1.62 to 1.98 V of 8.8% and 4.2% at typical and 7.7% and 3.6% at fast_hot, against 12.1% and 8.0% and 10.5% and 6.8% with the plain bias (`signoff sim`, extracted rows, scratch worktree of 369f7ca).
At slow_cold the settling run at 1.98 V had not finished after 8 minutes and was stopped, so the cascoded bias stayed out then; the section on the cascoded bias on the drawn rows finds the cause and puts it in.

Rms bench on an old copy scale
------------------------------

The rms block bench still drove absv with 30 nA of rest current a side and a 25 nA full scale, the levels of the half-scale copy of the first cut, while oex now gives the rms path a 0.4-scale copy of 20 nA a side and 20 nA peak at full scale.
It now runs at those levels as the rms bench of the sign-off, with the floor at zero input and the output over the input's rms at full scale and 20 dB below as rows (`signoff sim` on 13257ce, schematic).
The floor is 0.564, 0.581 and 0.637 nA at typical, slow_cold and fast_hot, against 0.615 nA at typical on the old levels, and the ratios are 1.03, 0.92 and 1.13 at full scale and 1.08, 1.00 and 1.20 at 20 dB below.

Co-simulated inputs counted from the first
------------------------------------------

The first run of the forced-code case never raised cal_done, because d_cosim fills a vector input from its most significant bit: the first of the bridged inputs lands on the top bit.
Widening the co-simulation wrapper's input by the two step controls therefore moved clk, rst_n, en and cmpo onto other bits of the vector, and the logic saw its mid-code control as its clock.
The wrapper now takes its seven inputs as clk to down from bit 6 to bit 0, and the packet 20 dB below full scale then decoded without error at codes 15 and 17, one step either side of the found 16 (`signoff sim` of the system bench at typical, schematic).

Cascoded bias on the drawn rows
-------------------------------

The settling run at slow_cold and 1.98 V that kept the cascoded bias out (the section on the cascoded bias without KLU) was run alone from the run folder of the passband bench, with signoff's start-up file, on the bias of commit ef29e72 and the drawn rows of 2a10fe1.
Its first millisecond took 39.7 s for 794 time points, where each settling run at 1.62 V takes about 4200 points for its whole 20 ms.
From about 0.3 ms on, rows 3 and 4 swung in a cycle of about 120 us, state 3 between 0.23 and 1.67 V, state 4 between 0.52 and 1.95 V and the buffer lines ibuf3 and ibuf4 by about 1 V, while the bias's own nodes pa, ncas and pc stood still.
The median step was 0.73 us against the 5 us limit, so the 20 ms would take some 16,000 points and over ten minutes.
Started from the nodes settled at 1.62 V with the boost off, the same deck at 1.98 V broke into bursts of the same swing every 250 us.
With only the cascodes of the four buffer lines ibuf1 to ibuf4 taken out, the first millisecond took 338 points at a median step of 5 us, and the whole settling run 4150 points and 50 s, with the states at rest.
The stability bench at typical gives the buffer loops of rows 3 and 4 the same phase margin with and without those cascodes (64.0 and 52.6 deg against 63.9 and 52.7), so the cycle is a large-signal one of the upper section, and its mechanism was not followed further.

With the buffer lines plain, the first settling run of the passband bench at fast_hot had not finished after 4.5 minutes and was stopped.
The first millisecond at 0.3 V common mode took 1457 points and 51.9 s: the rest-level line ir swung between 0.17 and 1.42 V with a period of 2.4 us, and cq between 0.50 and 0.83 V, while the states stood still.
The cascode on ir raises the impedance at the gates of the complementary follower that drives cq, and at typical it had already cut the phase margin of the rest-level loop from 65.6 to 59.6 deg.
Without it the same settling run took 4149 points and 32.6 s, and the margin at typical is 65.7 deg.

The buffer lines and ir now hang from their mirrors directly, since their currents set the level shift of each buffer and the rest level of the states and not the corners; every other output of pa and pg keeps its cascode.
On the drawn rows, whose capacitors were sized for the plain mirrors, the cascoded bias put the corners at slow_cold at 38.92 Hz and 5345 Hz, below both windows, since it runs about 6% below the plain mirrors (the section on the cascoded bias).
Rather than smaller capacitors in the drawn rows, the four units of the reference diode are now 8.6 um long against the roots' 8 um, which raises every branch by 7.5%.

The figures below are `signoff sim` runs of 2a10fe1 with the plain bias and of the same tree with this bias, one run for each figure and bias, on the extracted rows with the other blocks as schematics, at typical unless the figure names a corner.
The supply changes are those of the passband bench with SIGNOFF_SUPPLY_CHANGE=1, from 1.62 to 1.98 V at the corner's process and temperature, and slow_cold_high_supply is the corner of `make crossings` at ss, 0 C and 1.98 V.
The calibration bench ran without mismatch (--samples 0); the sign-off's 20 samples and three corners are 23 such runs, at the 68 to 75 s of CPU time that one took here about 26 to 29 CPU minutes on either bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - plain bias
     - cascoded bias
   * - lower corner at typical, slow_cold and fast_hot (Hz)
     - 51.84, 41.34, 63.96
     - 51.18, 41.30, 62.70
   * - upper corner at typical, slow_cold and fast_hot (Hz)
     - 7007, 5729, 8515
     - 6837, 5686, 8231
   * - lower corner's supply change at typical, slow_cold and fast_hot (%)
     - 12.14, 13.43, 10.50
     - 8.85, 9.875, 7.644
   * - upper corner's supply change at typical, slow_cold and fast_hot (%)
     - 7.975, 9.294, 6.793
     - 4.066, 4.955, 3.399
   * - least phase margin at typical, fast_hot and slow_cold_high_supply (deg)
     - 50.9, 49.1, 52.1
     - 51.6, 49.8, 51.7
   * - start-up, bias and states (us)
     - 384.8, 685.9
     - 384.8, 687.9
   * - supply current, running and en low
     - 1.551 uA, 24.2 nA
     - 1.529 uA, 24.64 nA
   * - bit errors and trim code, full scale and 20 dB below
     - 0 and 16, 0 and 16
     - 0 and 16, 0 and 16
   * - bit errors and trim code at full scale, fast_hot and slow_cold
     - not run
     - 0 and 14, 0 and 17
   * - DC rejection without mismatch (dB)
     - 46.09
     - 46.08
   * - calibration time, trim code, offset before and after trim, without mismatch
     - 1.812 ms, 16, 0.893 nA, 0.674 nA
     - 1.812 ms, 16, 0.881 nA, 0.661 nA
   * - dynamic range, THD 6 dB below full scale, comparator peak
     - 45.3 dB, -53.17 dB, 48.72 nA
     - 45.15 dB, -52.48 dB, 48.01 nA
   * - CPU time of passband at typical and slow_cold, stability, start-up, supply, both system runs at typical, linearity and calibration (user minutes)
     - 33.1
     - 31.2

Those runs took 33.1 and 31.2 CPU minutes in all, with other work on the machine beside both, and their decks need the same number of time points within 2% (the settling, system, supply and start-up runs), so the cascoded bias costs the sign-off no time.
Over the three corners the supply change falls by 2.9 to 3.6 points for the lower corner and 3.4 to 4.3 points for the upper one; what remains is the filter's own (the section on the cascoded bias).
The upper corner at typical sits 2.4% lower than with the plain mirrors and the one at fast_hot 3.3% lower, all within their windows.

Calibration sample in one run
-----------------------------

Each calibration sample ran the whole search twice, the second time with the trim outputs held at the mid code, only to measure the untrimmed threshold on the same mismatch draw.
With the cascoded bias the 23 calibration runs of the sign-off took 33.4 CPU minutes, and the whole clean-clone run of f7b9e6b 102.0.
Now one run holds the co-simulated logic's trim outputs at the mid code from 2.0 ms, after the search, until the untrimmed ramp of +-16 nA has ended at 3.22 ms, as before; the outputs then return to the found code, and a ramp of +-4 nA from 3.47 ms measures the trimmed threshold, after which the run idles to 7.22 ms for the rms copy and ihys as before.
One sample takes about 60 s of CPU at typical against 94 s for the two runs (`signoff sim`, schematic with the extracted integrators).
On the first six samples at typical the codes, the offset before trim and the idle ihys are those of the two runs, while the trimmed threshold, now taken 1.25 ms later as the 50 Hz section still relaxes from the boost, moved the offset after trim by -0.21 to +0.20 nA (0.130, 0.171, 0.004, 0.188, 0.292 and 0.569 nA against 0.204, 0.382, 0.010, 0.128, 0.174 and 0.367 nA), and without mismatch from 0.662 to 0.628 nA.
A first version took the trimmed threshold first and the untrimmed one after it, which moved the offset before trim by -1.0 to +0.4 nA over the 20 samples at typical; the untrimmed threshold is what the search has to reach, so it is taken right after the search.
The bench prints the relaxation between the two ramps as filter_drift_na, up to about 1 nA on some samples, instead of failing a run whose filter moves by more than 0.5 nA, since within one run such a move is the circuit's and not a second draw.

Behavioural model
-----------------

The model bench (benches/model_run.py, bench model) runs three decks at each corner and fits model/avelog.py to them.
The loaded filter settles as in the passband bench and then gives its ac response, with each state's buffer output against vq, and the .noise density of the whole path.
Copies of gm with its compressors, of absv and rms, and of the comparator with its trim DAC run in a transient of their own on PTAT currents at the bias block's design values: a slow triangle across the pair's whole range, a step of the rms copy, and a triangle of iyp - iyn at codes 16 and 24 and at code 16 with the half step of calibration.
The figures of this section come from `signoff sim signoff/avelog.toml model` at the three corners on 1fb89b8, with extracted integrators and every other block schematic, unless named otherwise; the clean-clone runs of 1fb89b8 and bd6dbc5 gave the same.

The first fit took each row's terms from s x_i = sum a_ij x_j over 5 Hz to 30 kHz.
Rows 1 and 2 left residuals of 50 to 75%, and the model's upper corner was 5.2 kHz against the transistors' 6.84 kHz at typical.
Two effects were found by probing the capacitor nodes as well as the buffers (scratch ac runs of the bench's deck, outside signoff).
The buffer outputs of rows 1 and 2 carry a feedthrough of the term currents that other rows draw from them through the follower's output resistance, so b1 over c1 rises from 0.81 below 300 Hz to 6.6 at 3 kHz.
Each row's terms also reach its capacitor through the subtractor mirrors, whose poles at nA lie near 2 to 3 kHz in rows 1 and 2 and near 50 and 130 kHz in rows 3 and 4.
A ladder of ideal integrators refined against every state's response still put the upper corner 6.3% low (6405 Hz).
The model now gives each row a first-order mirror lag, s (1 + s tau_i) x_i = sum a_ij x_j, takes rows 1 and 2 from 5 to 300 Hz for the first guess, and refines the ladder, its diagonal, b_4, c_1, c_3 and the four lags against the states and the output together.
The upper corner then agrees within 0.24% at typical (6853 against 6837 Hz), and the fitted lags are 81, 54, 3.3 and 1.2 us.

The search of the model is that of the logic, on the thresholds of the comparator copies.
The half step of calibration (-0.27 nA at typical) centres the residual, so the search ends at code 16 with 0.12 nA left at typical.
Without the half step in the model the residual was one-sided, up to a whole step, data idled high, and a pattern starting with a 0 lost its first bit.

The detection range is the widest span of levels, in 1 dB steps from 50 dB below the system bench's full scale (46.1 mV) to 18 dB above it, over which a 1000-bit pattern (the 8-bit preamble and 992 seeded bits) decodes without error.
The sweep ends where each input reaches an end of its 0.3 to 0.7 V range about 0.5 V, and the range reaches that end at every corner.
Noise enters the input as seeded Gaussian noise of the .noise density, held flat beyond its 20 Hz to 20 kHz span; it gives 0.22 nA rms at the comparator at typical, as the .noise output does.

Block copies beside the settling filter made that run about 90 s of CPU longer, most of it two copies of the bias block; in a run of their own on PTAT currents they take about 9 s.

Trim search under noise
-----------------------

The model bench runs 4000 searches at each corner with the comparator input noise of the .noise run (0.17 to 0.24 nA rms) at each decision, offsets spread over 15 trim steps either way.
3.6%, 1.4% and 8.0% of them leave more than 0.5 nA at typical, slow_cold and fast_hot, against none without noise (largest residual 0.27, 0.24 and 0.32 nA).
In scratch runs of the model at typical (outside signoff) a majority of three samples at each decision cut the share to 1.2% with adjacent clock cycles and to 0.4% with samples two cycles apart.
Either needs one or four more cycles in each of the five steps, and the search already ends 1.81 ms after en, with about six cycles left before 2 ms; the whole-circuit benches also start their packet one bit after that time.
The search is therefore not changed, and the share stays in signoff/pending as trim_noise.
The transistor benches cannot show this share, since devices are silent in transient.

Weak packet after silence against offset
----------------------------------------

The model case of the packet 20 dB below full scale after 10 ms of silence, with the slicer offset forced to +0.5 and -0.5 nA, decodes at typical and fast_hot.
At slow_cold it loses the second bit at -0.5 nA.
The first off half of the preamble sits at about -0.5 to -0.6 nA while the 50 Hz section still holds the packet's DC, and ihys is still near its 0.1 nA floor, so the lower threshold at -0.64 nA leaves about 0.15 nA against 0.17 nA rms of noise.
Row model_offset_margin stands in signoff/pending with this figure.

Planted fault of the model
--------------------------

The first choice was the degeneration strips drawn ten times too long, which cut the pair's gain by about five.
The model bench then gave 33 to 35 dB of detection range against 45 to 47, above the 30 dB of model_range, so that slip was not caught by a row and was not kept (`signoff sim` of the model bench on a patched copy, three corners).
The strips' noise and gain move together with the range's lower end, and the sweep's top is fixed by the input range.
The output units of the rms converter drawn 10 um wide instead of 1 um were tried next, meant as ten times the hysteresis, which closes the model's detection range to 2 dB at typical in a scratch run of the model with its rms gain scaled by ten.
On the transistors those units carried only 1.6 times their current, since the kit's 1 um and 10 um pfets sit in different model bins with different thresholds, and the range rose to 47 dB, so that slip was not kept either.
The planted fault is the three output units drawn 0.4 um long instead of 4 um.
The rms copy's gain then rose from 0.153 to 5.07 and its floor from 0.085 to 4.7 nA, and the model decoded no level of the sweep without error (range 0 dB at typical, `signoff sim` of the model bench on a patched copy).

Full scale from the search's bracket
------------------------------------

The linearity bench interpolated the 1% THD amplitude in log-log between the two search tones that bracket it, 44 and 55 mV at every corner.
Its own tone at that amplitude read 0.69, 0.94 and 0.66% THD at typical, slow_cold and fast_hot in the clean-clone .ci/run of 1fb89b8 (its lines became visible when the bench began to print every tone), because THD rises faster than a power law between the two.
The bench now adds up to three tones at the interpolated amplitude, each narrowing the bracket, and takes as full scale the first that reads within 0.1% of 1%, with its swing figures.
In the clean-clone .ci/run of f9504c5 it interpolated once more after that tone and repeated the tone at the new amplitude for the swing, which gave 44.11 and 46.84 dB at slow_cold and fast_hot and cost one more tone a corner.
In the clean-clone .ci/run of bd6dbc5 full scale is 49.2, 44.5 and 53.3 mV peak at typical, slow_cold and fast_hot (0.92, 0.94 and 0.96% THD), against 46.5, 44.5 and 50.7 mV before, and the dynamic range 45.64, 44.06 and 46.81 dB against 45.14, 44.06 and 46.37, so the row is still missed at typical and slow_cold; thd_half_scale is -52.2, -51.5 and -52.7 dB.
The linearity bench took 15.7 minutes of run-folder time in that run against 11.8 in that of 1fb89b8.
