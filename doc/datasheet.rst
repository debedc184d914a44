Avelog baseband detector
========================

Avelog is the baseband detector of an on-off-keyed wake-up receiver on SKY130, built at transistor level.
It takes the differential envelope voltage from the receiver's detector and delivers the sliced Manchester data at 1 kbit/s, a calibration-done flag and the 5-bit trim code that its calibration found.
The whole detector draws 1.53 uA at typical (supply bench in the clean-clone .ci/run of bd6dbc5, extracted integrators, every other block schematic).

A source-degenerated PMOS pair (gm) converts the envelope to a class-A differential current.
Log compressors (lcomp) feed it to a fourth-order log-domain Butterworth bandpass from 50 Hz to 7 kHz, an orthonormal ladder of four log-domain integrators (ldi1 to ldi4) on cap_mim_m3_1.
Each time constant is the ratio of a PTAT bias current to a MIM capacitor, so the corners hold over temperature without tuning.
The output expanders (oex) turn states 3 and 1 into the current pair iyp and iyn, which a current comparator (cmp) slices.
The comparator's hysteresis ihys follows the rms of the filtered signal, taken from a 0.4-scale copy of the output by a class-AB absolute-value stage (absv) and a translinear rms converter (rms), with ihys at 0.3 of the converter's output.
A 5-bit trim DAC (tdac) adds a current of (code - 16) x 0.5 nA between the comparator inputs.
At enable the calibration logic (cal_ctrl) shorts the detector inputs (calsw), trims the whole path by a successive-approximation search and then stops its own clock.
Cascoded mirrors distribute the bias from the reference current iref.

::

   inp --+ calsw +----+ iup,iun +-------+ vup,vun +---------------------+ b1,b3 +-----+ iyp,iyn +-----------+ cmpo +----------+--> data
         +-------| gm |-------->| lcomp |-------->| ldi1 ldi2 ldi3 ldi4 |------>| oex |-------->| cmp  tdac |----->| cal_ctrl |--> cal_done
   inn --+       +----+         +-------+         +---------------------+       +-----+         +-----------+      +----------+--> trim[4:0]
                                                            ^ boost                 | irp,irn        ^ ihys            | cal, eq, trim
   iref --> bias ---------------------------------------------+                    +------+  +-----+  |                 |
                                                                                    | absv |->| rms |--+                 |
   clk, en, rst_n --> cal_ctrl                                                      +------+  +-----+                    |

Pins
----

The pins are those of the top-level subcircuit avelog, in its order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - differential envelope voltage, each leg through 100 kOhm from the receiver's detector
   * - iref
     - input
     - reference current, 10 nA PTAT at 27 C, sunk by the pin
   * - clk
     - input
     - 32.768 kHz clock of the calibration logic
   * - en
     - input
     - enable, active high; powers the analog blocks and starts a calibration
   * - rst_n
     - input
     - reset of the calibration logic, asynchronous and active low; hold low, or hold en low, while the supply comes up
   * - data
     - output
     - sliced data, held low until cal_done; with no input after cal_done it can idle high or toggle
   * - cal_done
     - output
     - calibration done, high from the end of the search until en falls
   * - trim4 to trim0
     - output
     - trim code found by the search, trim4 the most significant bit; 16 adds no current

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - reference current iref, 10 nA x T / 300.15 K
     - 9.10
     - 10.0
     - 11.43
     - nA
   * - clock frequency
     -
     - 32.768
     -
     - kHz
   * - source resistance of each input leg
     -
     - 100
     -
     - kOhm
   * - input common mode
     - 0.3
     - 0.5
     - 0.7
     - V
   * - data rate, Manchester code
     -
     - 1
     -
     - kbit/s

The sign-off corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low).
The benches drive clk, en and rst_n through 1 kOhm with 20 ns edges.

Full scale is the peak of the 1 kHz differential input at 1% THD.
It is 49.2, 44.5 and 53.3 mV peak at typical, slow_cold and fast_hot, where the comparator sees 50.1, 39.8 and 62.8 nA peak (clean-clone .ci/run of bd6dbc5, extracted integrators, every other block schematic).

Operation
---------

With en low the bias is off, the comparator output is held at vdd and the logic is held in reset.
The detector then draws 24.6 nA at typical, most of it in the logic, whose clock keeps running, and the 10 nA of iref (supply bench in the same run of bd6dbc5, with the logic's share from its synthesised netlist on the kit's schematic cells, which carry no layout parasitics, so the logic's switching current is understated).
Raising en starts the bias and a calibration.
The logic has no power-on reset, so en or rst_n must be held low until the supply is within its range.
If both are high while the supply comes up, the flip-flops wake in unknown states, and if cal_done wakes high the clock gate stays closed, so neither the preset of the integrator states, which the filter needs to reach its rest point, nor the calibration runs until en or rst_n falls.
After cal_done the comparator slices iyp - iyn against plus or minus ihys, and data follows the on and off half bits of a packet's envelope.
With no input, ihys sits near its floor, and data can idle high or toggle until a packet arrives.
A falling en resets the logic, and the next rising en calibrates again.

Calibration sequence
~~~~~~~~~~~~~~~~~~~~

The logic releases its internal reset two rising edges of clk after en rises, and counts clock cycles from then on.
Until cal rises the integrator states are preset to rest.
While cal is high the detector inputs are shorted together, ihys is off, the trim DAC adds a half step of 0.25 nA, and for the first 8 of those cycles (boost) the coupling currents of rows 1 and 2 are 32 times their running value, so that the 50 Hz section settles.
Each step of the search equalises the comparator for one cycle, decides its trim bit on the comparator output, synchronised through two flip-flops, and keeps or clears the bit.
At the end of the fifth step cal falls, cal_done rises and the clock gate closes.

.. list-table:: Calibration sequence of cal_ctrl, in rising edges of clk after en
   :header-rows: 1
   :widths: 22 18 14 46

   * - Phase
     - Edges
     - Cycles
     - Outputs and internal signals
   * - reset release
     - 1 to 2
     - 2
     - preset held, cal low
   * - preset
     - 2 to 10
     - 8
     - preset held, cal low, trim at 16
   * - boost
     - 10 to 18
     - 8
     - cal and boost high
   * - settle
     - 18 to 30
     - 12
     - cal high, boost low; the search starts 28 cycles after the reset release
   * - search, bits 4 to 0
     - 30 to 60
     - 5 x 6
     - eq high for the first cycle of each step; one trim bit decided at edges 36, 42, 48, 54 and 60
   * - done
     - 60
     -
     - cal low, cal_done high, clock gated

cal_done therefore rises on the 60th rising edge of clk after en, 59 to 60 clock periods (1.801 to 1.831 ms) after en depending on the clock's phase.
In the benches the first clock edge comes 11 us after en, so the RTL's count ends 1.811 ms after en, and the calibration bench measures 1.812 ms at every corner (clean-clone .ci/run of bd6dbc5, extracted integrators, every other block schematic).

.. figure:: calibration.png

   Trim code and cal_done during calibration in the system bench at typical, 20 dB below full scale.

Results
-------

The table comes from the `signoff run` of the sign-off configurations in a clean-clone .ci/run of commit bd6dbc5 on 25 December 2026, with the four integrators simulated from their extracted layout and every other block from its schematic.
The limits are the specification's, and the rows from detection_forced_code on are the project's own.
A missed row is marked, and each stands in the project's pending list with its reason and the attempts recorded.

.. list-table:: Results by corner
   :header-rows: 1
   :widths: 27 19 22 16 16

   * - Row (bench)
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - detection_typical, detection (system)
     - 0 bit errors at 0 and -20 dB
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - supply_current (supply)
     - at most 2 uA
     - 1.529 uA
     -
     -
   * - startup (startup)
     - at most 500 us
     - 385 us
     - 430 us
     - 377 us
   * - calibration_time (calibration)
     - at most 2 ms
     - 1.812 ms, and on all 20 samples
     - 1.812 ms
     - 1.812 ms
   * - offset_before_trim (calibration, 20 samples at typical)
     - at most 6 nA
     - 0.26 to 6.81 nA, 1 sample above 6 nA (missed); 0.88 nA without mismatch
     - 0.008 nA without mismatch
     - 1.72 nA without mismatch
   * - offset_after_trim (calibration, 20 samples at typical)
     - at most 0.5 nA
     - 0.004 to 1.27 nA, 8 samples above 0.5 nA (missed); 0.63 nA without mismatch
     - 0.31 nA without mismatch
     - 0.02 nA without mismatch
   * - passband_low (passband)
     - 40 to 65 Hz
     - 51.18 Hz
     - 41.30 Hz
     - 62.70 Hz
   * - passband_high (passband)
     - 5.5 to 9 kHz
     - 6.84 kHz
     - 5.69 kHz
     - 8.23 kHz
   * - thd_half_scale (linearity)
     - at most -46 dB
     - -52.2 dB
     - -51.5 dB
     - -52.7 dB
   * - dynamic_range (linearity)
     - at least 46 dB
     - 45.6 dB (missed)
     - 44.1 dB (missed)
     - 46.8 dB
   * - dynamic_range_stretch (linearity)
     - at least 52 dB, stretch
     - 45.6 dB
     - 44.1 dB
     - 46.8 dB
   * - stability, least phase margin (stability)
     - at least 45 deg
     - 51.6 deg
     - 53.2 deg
     - 49.8 deg
   * - model_agreement, model.fhigh_error_pct (model)
     - at most 5%
     - 0.24%
     - 0.25%
     - 0.23%
   * - model_range, model_range_stretch, model.range_db (model)
     - at least 30 dB, 40 dB stretch
     - 47 dB, -29 to +18 dB
     - 47 dB, -29 to +18 dB
     - 45 dB, -27 to +18 dB
   * - logic_bench, logic_reset (logic, Icarus)
     - 0
     - 0 and 0
     -
     -
   * - flow_setup_slack, flow_hold_slack (flow)
     - at least 0 ns
     - 30511 ns, 0.208 ns
     -
     -
   * - area of cal_ctrl, standard cells without fill, core, die (flow)
     -
     - 1400, 3771 and 4291 um2
     -
     -
   * - flow_violations (flow)
     - 0
     - 0
     -
     -
   * - detection_forced_code (system, trim forced one step either side)
     - 0 bit errors at -20 dB
     - 0 and 0 (codes 15 and 17)
     -
     -
   * - rms_floor (rms)
     - at least 0.2 nA
     - 0.564 nA
     - 0.581 nA
     - 0.637 nA
   * - rms_full_scale, rms_weak (rms, output over input rms)
     - 0.8 to 1.2
     - 1.03, 1.08
     - 0.92, 1.00
     - 1.13, 1.20
   * - dc_rejection (dcrej)
     - at least 40 dB
     - 46.1 dB
     - 46.9 dB
     - 45.5 dB
   * - dc_rejection_mismatch (dcrej, 8 samples at typical)
     - at least 40 dB
     - 28.7 to 52.9 dB (missed)
     -
     -
   * - inversion_row, branch_row (oppoint)
     - IC at most 0.1, at least 0.1 of quiescent
     - 0.43, 0.0054 (missed)
     - 0.41, 0.0057 (missed)
     - 0.56, 0.0053 (missed)
   * - leakage_row (oppoint)
     - at most 0.3%
     -
     -
     - 1.21% (missed)
   * - row4_unity_gain (ldi_unity, drawn integrators)
     - 15.4 to 25.2 kHz
     - met
     - met
     - met
   * - model_offset_margin (model, packet 20 dB below full scale after 10 ms of silence, slicer offset forced to +0.5 and -0.5 nA)
     - 0 bit errors
     - 0
     - 1 (missed)
     - 0

In the same run the input-referred noise from 50 Hz to 7 kHz is 182, 197 and 172 uV rms at typical, slow_cold and fast_hot, and the system bench ends the search at trim codes 16, 17 and 14.
The idle ihys is 0.076 to 0.453 nA over the 20 calibration samples at typical.
In the same run the drawn integrators ldi1 to ldi4 have no DRC error in the KLayout and Magic decks and match their schematics in LVS, with areas of 71220, 67885, 38092 and 30464 um2, and their configuration ends in SIGNOFF PASS.

Behavioural model
-----------------

model/avelog.py is a behavioural model of the detector for runs too long for the transistors, such as long patterns, detection range and many trim searches.
It has one class a block, each with the equation it implements:

- Transconductor: v - v_os = R i + 2 V_s artanh(i / I_t), with output u = 2 i and the input-referred noise density of the whole path.
- Bandpass: s (1 + s tau_i) x_i = sum_j a_ij x_j + b_i u, with y = c_1 x_1 + c_3 x_3 at the comparator and a 0.4-scale copy r for the rms path. x_i is the modulation of the currents on state i, so each state stops at its class-A limit x_i = -1, and tau_i is the lag of the row's subtractor mirror.
- RmsConverter: (tau / 2) d(I^2)/dt = g^2 r^2 + I_f^2 - I^2, with I the hysteresis current ihys.
- Slicer: the output rises above o + h ihys and falls below o - h ihys after a decision delay, where o is the threshold left by the logic's search with its half step.

The model bench fits every parameter at each corner to block runs of the same corner and the same netlist (the loaded filter's ac response and .noise, and copies of gm, of the rms path and of the comparator with its trim DAC), runs the model and compares its upper corner with the transistors'.
The fitted parameters of the clean-clone .ci/run of bd6dbc5 are below; the filter is fitted to the extracted integrators.

.. list-table:: Fitted parameters of the model
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - R, V_s, I_t of the transconductor
     - 1.57 MOhm, 44.1 mV, 50.0 nA
     - 1.70 MOhm, 42.7 mV, 45.5 nA
     - 1.41 MOhm, 46.8 mV, 57.1 nA
   * - small-signal transconductance du/dv
     - 0.601 uS
     - 0.560 uS
     - 0.655 uS
   * - a12 a21, a23 a32, a34 a43 (1/s^2)
     - 1.00e5, 1.28e7, 1.62e9
     - 6.65e4, 8.67e6, 1.11e9
     - 1.45e5, 1.87e7, 2.33e9
   * - a44 (1/s)
     - -5.82e4
     - -4.76e4
     - -6.99e4
   * - c_1, c_3 (nA per unit modulation)
     - -21.2, 42.0
     - -17.9, 35.6
     - -25.8, 51.3
   * - rms gain g, floor I_f, tau
     - 0.153, 0.085 nA, 4.4 ms
     - 0.129, 0.087 nA, 4.8 ms
     - 0.177, 0.096 nA, 3.9 ms
   * - hysteresis fraction h, decision delay
     - 1.21, 33 us
     - 1.17, 32 us
     - 1.23, 34 us
   * - trim step, half step, threshold at code 16
     - 0.499, -0.271, 0.122 nA
     - 0.454, -0.244, 0.070 nA
     - 0.570, -0.317, 0.184 nA
   * - upper corner, model and transistors
     - 6853 and 6837 Hz
     - 5700 and 5686 Hz
     - 8249 and 8231 Hz

With the noise of the whole path at each decision, 3.6%, 1.4% and 8.0% of 4000 model searches leave more than 0.5 nA after trim at typical, slow_cold and fast_hot, against none without noise.

Supply current by block
-----------------------

The supply bench reads each block's own supply pin, and the bias currents into its pins, through 0 V sources in a copy of the top level, from 3 to 4 ms after enable with no input (clean-clone .ci/run of bd6dbc5, typical, extracted integrators and schematic elsewhere).
Currents are in nA, and the budgets are those of the design plan.
The expanders have no device on vdd, since their outputs are sunk from the input diodes of the comparator and the absolute-value cell, so their current is counted in those rows.

.. list-table:: Supply current by block at typical (nA)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Block
     - Own supply
     - From bias
     - Total
     - Budget
   * - bias, without its outputs
     - 72.2
     -
     - 72.2
     - 120
   * - gm
     - 0.0
     - 102.6
     - 102.6
     - 300
   * - lcomp
     - 0.3
     - 87.1
     - 87.4
     - 60
   * - ldi1 to ldi4 (12.8, 26.8, 180.1 and 741.6)
     - 732.3
     - 229.0
     - 961.3
     - 500
   * - oex
     - 0
     - 5.1
     - 5.1
     - 230
   * - absv, with the irp and irn outputs of oex
     - 62.7
     - 5.1
     - 67.9
     - 40
   * - rms
     - 20.6
     - 10.3
     - 30.9
     - 100
   * - cmp, with the iyp and iyn outputs of oex and the tdac sinks
     - 184.1
     - 2.6
     - 186.7
     - 80
   * - tdac (no supply pin)
     -
     - 2.6
     - 2.6
     - 40
   * - calsw
     - 0.0
     -
     - 0.0
     - 0
   * - cal_ctrl
     - 2.3
     -
     - 2.3
     - 10
   * - iref (bench source)
     - 10.0
     -
     - 10.0
     -
   * - total (idd_ua)
     -
     -
     - 1529
     - 1480

The integrators and the compressors are over their budgets, because rows 3 and 4 run at four times their first current and the references at 40 nA for noise.
The total is 49 nA over the plan's 1480 nA and 0.47 uA under the specification's 2 uA.

Characteristics
---------------

The plots are drawn by scripts/datasheet_plots.py from the run folders of a sign-off run (`python3 scripts/datasheet_plots.py build/signoff/avelog --label COMMIT`).
Each prints in its lower right corner the run that made it and whether the integrators were simulated from their extracted layout or from their schematics.
Those below were drawn from the run folders of the clean-clone .ci/run of bd6dbc5.

.. figure:: passband.png

   Passband of gm, filter and expanders into their loads at 0.5 V input common mode, iyp - iyn per input normalised to its peak, against the ideal Butterworth bandpass with corners at 50 Hz and 7 kHz.

.. figure:: thd.png

   THD of iyp - iyn against the peak of a 1 kHz differential input, from the linearity bench's transients at each corner.
   The dotted lines mark full scale, where the THD reaches 1%.

.. figure:: noise.png

   Input-referred noise density from .noise, with the band from 50 Hz to 7 kHz shaded.

.. figure:: detection.png

   The whole detector at typical with a packet 20 dB below full scale (system bench).
   The filter output iyp - iyn is rebuilt from copies of one expander unit on states 1 and 3, ten units on state 3 against five on state 1 and five balance units at state 1's rest before the packet.
   ihys is read on a copy of the comparator's ihys diode.

.. figure:: offsets.png

   Comparator offset before trim, at the mid code, and after trim over the mismatch samples of the calibration bench at typical, with the specification's limits of 6 and 0.5 nA dashed.

.. figure:: ldi_layout.png

   The drawn integrators ldi1 to ldi4 from build/layout (scripts/ldi_picture.py), each term's signal and replica devices in common-centroid rows with dummies and the state capacitor as an array of MIM units.
