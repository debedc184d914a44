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
A plain diode on that node moved 30 mV with the input and gave 18% ripple through the body effect, which a flipped voltage follower brought to 6.8%.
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
Row 2 still saturates with its capacitor near vdd during the calibration boost and recovers only after the boost ends, so the trim search does not yet see the filter at rest.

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
