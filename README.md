# Avelog

Avelog is the baseband detector of an on-off-keyed wake-up receiver on SKY130, built at transistor level.
The differential envelope from the receiver's detector is converted to a class-A current by a source-degenerated PMOS pair and filtered by a fourth-order log-domain bandpass (50 Hz to 7 kHz, orthonormal ladder, four log-domain integrators on cap_mim_m3_1).
A current comparator slices the Manchester data at 1 kbit/s, with a hysteresis that follows the rms of the filtered signal.
At enable, the calibration logic shorts the detector inputs and trims the whole path with a 5-step successive-approximation search, then stops its clock.
The time constants are ratios of PTAT bias currents to MIM capacitors, so the corners hold over temperature without tuning.

```
inp --+ calsw +----+ iup,iun +-------+ vup,vun +---------------------+ b1,b3 +-----+ iyp,iyn +-----------+ cmpo +----------+--> data
      +-------| gm |-------->| lcomp |-------->| ldi1 ldi2 ldi3 ldi4 |------>| oex |-------->| cmp  tdac |----->| cal_ctrl |--> cal_done
inn --+       +----+         +-------+         +---------------------+       +-----+         +-----------+      +----------+--> trim[4:0]
                                                         ^ boost                 | irp,irn        ^ ihys            | cal, eq, trim
iref --> bias ---------------------------------------------+                    +------+  +-----+  |                 |
                                                                                 | absv |->| rms |--+                 |
clk, en, rst_n --> cal_ctrl                                                      +------+  +-----+                    |
```

## Results

The table comes from the `signoff run signoff/avelog.toml` of a clean-clone .ci/run of commit 1fe5040 on 25 December 2026, and is all from the schematic (no block is drawn yet).
The limits are the specification's.
Rows not yet met are listed in signoff/pending, which CI prints with their reasons and recorded attempts; the behavioural model is not built yet, so its two rows have no figure.

| Row (bench) | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| detection_typical, detection (system) | 0 bit errors at 0 and -20 dB | 0 and 0 | 0 and 8 (missed) | 0 and 0 |
| supply_current (supply) | at most 2 uA | 1.508 uA | | |
| startup (startup) | at most 500 us | 384 us | 429 us | 377 us |
| calibration_time (calibration) | at most 2 ms | 1.812 ms, and on all 20 samples | 1.812 ms | 1.812 ms |
| offset_before_trim (calibration, 20 samples at typical) | at most 6 nA | 0.17 to 8.13 nA, 1 sample above 6 nA (missed); 0.10 nA without mismatch | 0.91 nA without mismatch | 1.06 nA without mismatch |
| offset_after_trim (calibration, 20 samples at typical) | at most 0.5 nA | 0.07 to 0.75 nA, 4 samples above 0.5 nA (missed); 0.41 nA without mismatch | 0.27 nA without mismatch | 0.81 nA without mismatch |
| passband_low (passband) | 40 to 65 Hz | 52.7 Hz | 42.0 Hz | 64.9 Hz |
| passband_high (passband) | 5.5 to 9 kHz | 7.10 kHz | 5.71 kHz | 8.77 kHz |
| thd_half_scale (linearity) | at most -46 dB | -57.2 dB | -55.9 dB | -50.3 dB |
| dynamic_range (linearity) | at least 46 dB | 45.3 dB (missed) | 43.7 dB (missed) | 46.6 dB |
| dynamic_range_stretch (linearity) | at least 52 dB, stretch | 45.3 dB | 43.7 dB | 46.6 dB |
| stability, least phase margin (stability) | at least 45 deg | 52.8 deg | 55.2 deg | 52.7 deg |
| logic_bench, logic_reset (logic, Icarus) | 0 | 0 and 0 | | |
| flow_setup_slack, flow_hold_slack (flow) | at least 0 ns | 30511 ns, 0.208 ns | | |
| flow_violations (flow) | 0 | 0 | | |

Other figures of the same run, all from the schematic:

- Full scale (1% THD at 1 kHz) is 46.1, 41.1 and 52.9 mV peak differential at typical, slow_cold and fast_hot, where the comparator sees 47.1, 37.0 and 59.6 nA peak, and the input-referred noise from 50 Hz to 7 kHz is 177, 190 and 176 uV rms.
  At full scale state 3 swings to -0.93 of its quiescent at typical while the other states stay within 0.27, so state 3 sets full scale.
  The linearity bench prints the share of each group of devices in the noise power: at typical the roots and reference diodes give 28%, row 4 29%, row 3 11% and the compressors 11%.
- The system bench ends the search at trim code 17, 19 and 16 at typical, slow_cold and fast_hot.
  At slow_cold the filter's own output is still moving by about 1.8 nA for some 15 ms after calibration, and the packet 20 dB below full scale loses 8 bits (doc/design_notes.rst, "Filter still settling after calibration at slow_cold").
- The calibration bench runs both ramps of a sample in one deck, so that they share the mismatch draw; over the 20 samples the filter's own output before the two ramps agreed within 0.044 nA, with a sigma of 2.27 nA over the samples.
- The startup bench times every bias branch against values from an 8 ms run; the integrator states settle 3.2, 5.9 and 0.75 ms after enable at typical, slow_cold and fast_hot, and their recovery is judged by the system bench.
- The passband bench runs each corner at 0.3, 0.5 and 0.7 V input common mode, and the three agree within 0.01 Hz on the lower corner and 0.6 Hz on the upper one.

The calibration logic runs as an Icarus co-simulation of the RTL (d_cosim) in the calibration and startup benches and in the system bench at slow_cold and fast_hot.
The supply bench and the system bench at typical step the synthesised logic as transistors, where the whole circuit is the point.
That .ci/run took 72.1 CPU minutes of user time and 17.4 minutes on 8 cores (doc/design_notes.rst has each bench's share).

The overload bench, outside the sign-off (`make characterise`), sends a packet 20 dB above full scale and then three packets 20 dB below, 10, 35 and 60 ms after its end.
At typical (`signoff sim characterise/avelog.toml overload` in the clean clone of e7dccf1, schematic) the first weak packet lost 18 of its 24 bits and the other two decoded without error: overload_recovery_ms = 35.
The recovery is set by state 1, which slews back from 3.7 times its quiescent while state 2 is cut off, and by the decay of the rms state; neither is changed in the circuit yet, and the item is in signoff/pending.

## Supply by block

The supply bench reads each block's own supply pin and the bias currents into its pins through 0 V sources in a copy of the top level, after calibration with no input (clean-clone .ci/run of 1fe5040, typical, schematic).
Currents are in nA, and the budgets are those of the plan.
The expanders have no device on vdd: their outputs are sunk from the input diodes of the comparator and the absolute-value cell, so their current is counted in those rows.

| Block | Own supply | From bias | Total | Budget |
|---|---|---|---|---|
| bias, without its outputs | 65.8 | | 65.8 | 120 |
| gm | 0.0 | 104.3 | 104.3 | 300 |
| lcomp | 0.3 | 89.7 | 90.0 | 60 |
| ldi, rows 1 to 4 (12.5, 28.0, 190.7 and 729.4) | 725.1 | 235.5 | 960.6 | 500 |
| oex | 0 | 5.3 | 5.3 | 230 |
| absv, with the irp and irn outputs of oex | 60.0 | 5.3 | 65.3 | 40 |
| rms | 9.0 | 10.6 | 19.6 | 100 |
| cmp, with the iyp and iyn outputs of oex and the tdac sinks | 179.7 | 2.7 | 182.4 | 80 |
| tdac (no supply pin) | | 2.6 | 2.6 | 40 |
| calsw | 0.02 | | 0.02 | 0 |
| cal_ctrl | 2.3 | | 2.3 | 10 |
| iref (bench source) | 10.0 | | 10.0 | |
| total (idd_ua) | | | 1508 | 1480 |

The integrators and the compressors are over the plan's budget, because rows 3 and 4 run at four times their first current and the references at 40 nA for noise; the total is 28 nA over the plan's 1480 nA and 0.49 uA under the specification's 2 uA.
With en low the detector draws 26.3 nA (idd_standby_na), most of it in the logic, whose clock keeps running, and the 10 nA of iref.
The idle hysteresis is 0.100 nA (ihys_idle_na), so the rms output rests at about 0.33 nA.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the sign-off command installed on the design machines.
`signoff run signoff/avelog.toml` judges every row of the specification at typical, slow_cold and fast_hot.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises the calibration logic, builds its co-simulation and runs the system bench at typical, at full scale and 20 dB below, through `signoff sim` (12.9 and 12.4 minutes for the two runs, with the logic as transistors, in the clean-clone .ci/run of 1fe5040) |
| `make characterise` | the overload bench at typical (overload_recovery_ms), outside the sign-off; about 3 minutes in the `signoff sim` run on 55dd4b9 |
| `make test` | CI: builds everything from source, runs pytest, runs `signoff run` whole and prints signoff/pending (72.1 CPU minutes of user time and 17.4 minutes on 8 cores in the clean-clone .ci/run of 1fe5040) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; bpf.spice and avelog.spice are interconnect only |
| rtl/ | cal_ctrl.sv, the calibration logic |
| scripts/ | synthesis script and the generator of build/cal_ctrl.spice |
| benches/ | signoff command benches and block decks |
| measure/ | corners, THD, dynamic range, noise groups and Manchester bit errors |
| model/ | derivation of the orthonormal realisation and its bias currents |
| signoff/ | configuration, the locked limits and the pending list |
| characterise/ | configuration of the benches run outside the sign-off (`make characterise`) |
| flow/ | OpenROAD flow configuration of the calibration logic |
| tests/ | pytest of the measurement scripts and benches, the testbench of the calibration logic and its planted faults, and the cases they read |
| doc/ | design review and design notes |
