# Avelog

Avelog is the baseband detector of an on-off-keyed wake-up receiver on SKY130, built at transistor level.
The differential envelope from the receiver's detector is converted to a class-A current by a source-degenerated PMOS pair and filtered by a fourth-order log-domain bandpass (50 Hz to 7 kHz, orthonormal ladder, four log-domain integrators on cap_mim_m3_1).
A current comparator slices the Manchester data at 1 kbit/s, with a hysteresis that follows the rms of the filtered signal.
At enable, the calibration logic shorts the detector inputs and trims the whole path with a 5-step successive-approximation search, then stops its clock.
The time constants are ratios of PTAT bias currents to MIM capacitors, so the corners hold over temperature without tuning, and cascoded mirrors distribute the bias from the reference.

```
inp --+ calsw +----+ iup,iun +-------+ vup,vun +---------------------+ b1,b3 +-----+ iyp,iyn +-----------+ cmpo +----------+--> data
      +-------| gm |-------->| lcomp |-------->| ldi1 ldi2 ldi3 ldi4 |------>| oex |-------->| cmp  tdac |----->| cal_ctrl |--> cal_done
inn --+       +----+         +-------+         +---------------------+       +-----+         +-----------+      +----------+--> trim[4:0]
                                                         ^ boost                 | irp,irn        ^ ihys            | cal, eq, trim
iref --> bias ---------------------------------------------+                    +------+  +-----+  |                 |
                                                                                 | absv |->| rms |--+                 |
clk, en, rst_n --> cal_ctrl                                                      +------+  +-----+                    |
```

doc/datasheet.rst is the reference manual of the IP, with its pins, operating conditions, calibration sequence, results and plots, which scripts/datasheet_plots.py draws with matplotlib from the run folders of a sign-off run.

## Results

The table comes from the `signoff run` of signoff/avelog.toml and signoff/ldi.toml in a clean-clone .ci/run of commit bd6dbc5 on 25 December 2026.
The four integrators are simulated from their extracted layout and every other block from its schematic.
The limits are the specification's; the last nine rows are the project's own.
The model rows come from the behavioural model, fitted at each corner to block runs of the same corner.
Rows not yet met are listed in signoff/pending, which CI prints with their reasons and recorded attempts.

| Row (bench) | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| detection_typical, detection (system) | 0 bit errors at 0 and -20 dB | 0 and 0 | 0 and 0 | 0 and 0 |
| supply_current (supply) | at most 2 uA | 1.529 uA | | |
| startup (startup) | at most 500 us | 385 us | 430 us | 377 us |
| calibration_time (calibration) | at most 2 ms | 1.812 ms, and on all 20 samples | 1.812 ms | 1.812 ms |
| offset_before_trim (calibration, 20 samples at typical) | at most 6 nA | 0.26 to 6.81 nA, 1 sample above 6 nA (missed); 0.88 nA without mismatch | 0.008 nA without mismatch | 1.72 nA without mismatch |
| offset_after_trim (calibration, 20 samples at typical) | at most 0.5 nA | 0.004 to 1.27 nA, 8 samples above 0.5 nA (missed); 0.63 nA without mismatch | 0.31 nA without mismatch | 0.02 nA without mismatch |
| passband_low (passband) | 40 to 65 Hz | 51.18 Hz | 41.30 Hz | 62.70 Hz |
| passband_high (passband) | 5.5 to 9 kHz | 6.84 kHz | 5.69 kHz | 8.23 kHz |
| thd_half_scale (linearity) | at most -46 dB | -52.2 dB | -51.5 dB | -52.7 dB |
| dynamic_range (linearity) | at least 46 dB | 45.6 dB (missed) | 44.1 dB (missed) | 46.8 dB |
| dynamic_range_stretch (linearity) | at least 52 dB, stretch | 45.6 dB | 44.1 dB | 46.8 dB |
| stability, least phase margin (stability) | at least 45 deg | 51.6 deg | 53.2 deg | 49.8 deg |
| model_agreement, upper corner of the model against the transistors (model) | at most 5% | 0.24% | 0.25% | 0.23% |
| model_range, model_range_stretch (model) | at least 30 dB, 40 dB stretch | 47 dB, -29 to +18 dB | 47 dB, -29 to +18 dB | 45 dB, -27 to +18 dB |
| logic_bench, logic_reset (logic, Icarus) | 0 | 0 and 0 | | |
| flow_setup_slack, flow_hold_slack (flow) | at least 0 ns | 30511 ns, 0.208 ns | | |
| flow_violations (flow) | 0 | 0 | | |
| detection_forced_code (system, trim forced one step either side) | 0 bit errors at -20 dB | 0 and 0 (codes 15 and 17) | | |
| rms_floor (rms) | at least 0.2 nA | 0.564 nA | 0.581 nA | 0.637 nA |
| rms_full_scale, rms_weak (rms, output over input rms) | 0.8 to 1.2 | 1.03, 1.08 | 0.92, 1.00 | 1.13, 1.20 |
| dc_rejection (dcrej) | at least 40 dB | 46.1 dB | 46.9 dB | 45.5 dB |
| dc_rejection_mismatch (dcrej, 8 samples at typical) | at least 40 dB | 28.7 to 52.9 dB (missed) | | |
| inversion_row, branch_row (oppoint) | IC at most 0.1, at least 0.1 of quiescent | 0.43, 0.0054 (missed) | 0.41, 0.0057 (missed) | 0.56, 0.0053 (missed) |
| leakage_row (oppoint) | at most 0.3% | | | 1.21% (missed) |
| row4_unity_gain (ldi_unity, signoff/ldi.toml) | 15.4 to 25.2 kHz | met | met | met |
| model_offset_margin (model, packet 20 dB below full scale after silence, slicer offset +-0.5 nA) | 0 bit errors | 0 | 1 (missed) | 0 |

signoff/ldi.toml gives SIGNOFF PASS: zero DRC errors in the KLayout and Magic decks and an LVS match for ldi1 to ldi4, whose areas are 71220, 67885, 38092 and 30464 um2.

Other figures of the same run:

- Full scale (1% THD at 1 kHz) is 49.2, 44.5 and 53.3 mV peak differential at typical, slow_cold and fast_hot, where the comparator sees 50.1, 39.8 and 62.8 nA peak, and the input-referred noise from 50 Hz to 7 kHz is 182, 197 and 172 uV rms.
  At full scale state 3 swings to about -0.98 of its quiescent at fast_hot while the other states stay within 0.27, so state 3 sets full scale.
- The system bench ends the search at trim code 16, 17 and 14 at typical, slow_cold and fast_hot.
- The startup bench times every bias branch against values from an 8 ms run; the integrator states settle 0.69, 4.1 and 2.1 ms after enable at typical, slow_cold and fast_hot, and their recovery is judged by the system bench.
- The calibration bench takes the offset before trim right after the search and the offset after trim 1.6 ms after cal_done, in one run a sample; its idle ihys is 0.076 to 0.453 nA over the 20 samples.

The calibration logic runs as an Icarus co-simulation of the RTL (d_cosim) in the calibration, startup and system benches and in the supply bench's whole-circuit runs.
The supply bench takes the logic's own current from the synthesised netlist alone, as kit transistors, on the same clock, enable and reset.
That .ci/run took 82.1 CPU minutes of user time and 13.1 minutes on 8 cores, with nothing beside it (doc/design_notes.rst has each bench's share).

## Behavioural model

model/avelog.py models the detector one block at a time: the transconductor's large-signal transfer v = R i + 2 V_s artanh(i / I_t) and its input-referred noise, the orthonormal ladder s (1 + s tau_i) x_i = sum a_ij x_j + b_i u with each state's class-A limit x_i >= -1, the rms converter (tau / 2) d(I^2)/dt = g^2 r^2 + I_f^2 - I^2, and the slicer's hysteresis fraction, trimmed offset and decision delay.
The model bench (benches/model_run.py) simulates, at each corner, the loaded filter's ac response with its four states and the .noise density of the whole path, and copies of gm, of the rms path and of the comparator with its trim DAC in a transient of their own.
model/fit.py takes every parameter from those runs, tau_i being the lag of each row's subtractor mirror, and the bench then runs the model and prints its figures; it reads no other bench's results.
The detection range is the widest span of on levels, in 1 dB steps from 50 dB below to 18 dB above the system bench's full scale, where a 1000-bit pattern with seeded noise of the .noise density decodes without error; the sweep ends where the inputs reach the ends of their range.
The bench also runs 4000 trim searches with that noise at each decision, and the system's packet 20 dB below full scale after 10 ms of silence with the slicer offset forced to +0.5 and -0.5 nA.
Its figures are in the Results table; the search under noise leaves more than 0.5 nA in 3.6%, 1.4% and 8.0% of the searches at typical, slow_cold and fast_hot in the clean-clone .ci/run of bd6dbc5 (trim_noise in signoff/pending).

## Calibration logic

These figures come from the logic and flow benches in the clean-clone .ci/run of bd6dbc5, the same as `signoff sim signoff/avelog.toml logic` and `signoff sim signoff/avelog.toml flow` gave on commit 0106066.
The logic bench runs in Icarus on the RTL and on the synthesised netlist, and the flow figures come from the routed layout with its extracted parasitics, timed at the slow and fast corners with a 5% derate.

| Figure (bench) | Limit | Value |
|---|---|---|
| failed checks, unknown outputs after reset (logic, RTL and netlist) | 0 | 0 and 0 on both |
| worst setup slack, worst hold slack (flow) | at least 0 ns | 30511.19 ns, 0.2083 ns |
| routing and antenna violations (flow) | 0 | 0 |
| standard-cell area without fill cells (flow) | | 1400.09 um2 |
| core area, die area (flow) | | 3771.12 um2, 4290.91 um2 |

## Drawn integrators

ldi1 to ldi4 are drawn in Magic by layout/ldi.tcl (`make layout`), from subcircuits that scripts/ldi_cells.py generates from cells/ldi.spice and its table of row sizes.
Each term's signal and replica devices, each mirror subtractor and the nmos mirror are common-centroid rows with dummies, and the state capacitor is an array of MIM units beside the transistors.
The filter benches simulate the extracted rows; doc/ldi_layout.png shows them, and doc/design_notes.rst records what was met on the way.

## Outside the sign-off

`make characterise` runs the overload bench, the packet 20 dB below full scale 10 ms after cal_done at fast_hot, three mismatch samples of the whole circuit, the linearity bench at 0.3 and 0.7 V common mode, and the passband's change from 1.62 to 1.98 V.
`make crossings` runs each block's shortest bench at four crossings of supply, temperature and passives; doc/crossings.rst tables them.
Their figures, including the misses, are in doc/design_notes.rst and signoff/pending.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| logic_inverted_decision | tests/faults/logic_inverted_decision.patch | logic_bench |
| absv_compensation_node | tests/faults/absv_compensation_node.patch | stability |
| layout_state_via | tests/faults/layout_state_via.patch | lvs of signoff/ldi.toml |
| rms_output_length | tests/faults/rms_output_length.patch | model_range: the rms converter's output units drawn 0.4 um long instead of 4 um raise ihys about thirty times, and the model decodes no level of its sweep |

Each run caught its fault in the clean-clone .ci/run of bd6dbc5.

## Supply by block

The supply bench reads each block's own supply pin and the bias currents into its pins through 0 V sources in a copy of the top level, from 3 to 4 ms after enable with no input (clean-clone .ci/run of bd6dbc5, typical, extracted integrators and schematic elsewhere).
Currents are in nA, and the budgets are those of the plan.
The expanders have no device on vdd: their outputs are sunk from the input diodes of the comparator and the absolute-value cell, so their current is counted in those rows.

| Block | Own supply | From bias | Total | Budget |
|---|---|---|---|---|
| bias, without its outputs | 72.2 | | 72.2 | 120 |
| gm | 0.0 | 102.6 | 102.6 | 300 |
| lcomp | 0.3 | 87.1 | 87.4 | 60 |
| ldi1 to ldi4 (12.8, 26.8, 180.1 and 741.6) | 732.3 | 229.0 | 961.3 | 500 |
| oex | 0 | 5.1 | 5.1 | 230 |
| absv, with the irp and irn outputs of oex | 62.7 | 5.1 | 67.9 | 40 |
| rms | 20.6 | 10.3 | 30.9 | 100 |
| cmp, with the iyp and iyn outputs of oex and the tdac sinks | 184.1 | 2.6 | 186.7 | 80 |
| tdac (no supply pin) | | 2.6 | 2.6 | 40 |
| calsw | 0.0 | | 0.0 | 0 |
| cal_ctrl | 2.3 | | 2.3 | 10 |
| iref (bench source) | 10.0 | | 10.0 | |
| total (idd_ua) | | | 1529 | 1480 |

The integrators and the compressors are over the plan's budget, because rows 3 and 4 run at four times their first current and the references at 40 nA for noise; the total is 49 nA over the plan's 1480 nA and 0.47 uA under the specification's 2 uA.
With en low the detector draws 24.6 nA (idd_standby_na), most of it in the logic, whose clock keeps running, and the 10 nA of iref; the logic's share is taken from its synthesised netlist on the kit's schematic cells, which carry no layout parasitics, so the logic's switching current is understated.
The idle hysteresis is 0.085 nA (ihys_idle_na).

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, Python 3 with numpy, scipy and matplotlib, and `signoff`, the sign-off command installed on the design machines.
`signoff run signoff/avelog.toml` judges every row of the specification at typical, slow_cold and fast_hot, and `signoff run signoff/ldi.toml` the DRC, LVS, extraction and one row of the drawn integrators.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises the calibration logic, builds its co-simulation, draws the integrators and runs the system bench at typical, at full scale and 20 dB below, through `signoff sim` (about 2.5 minutes a run with the logic co-simulated) |
| `make layout` | draws ldi1 to ldi4 in Magic into build/layout |
| `make characterise` | the runs outside the sign-off listed above, among them the overload bench (overload_recovery_ms) |
| `make crossings` | each block's shortest bench at the crossings of doc/crossings.rst |
| `make test` | CI: builds everything from source, runs pytest, runs `signoff run` whole on both configurations and prints signoff/pending (82.1 CPU minutes of user time and 13.1 minutes on 8 cores in the clean-clone .ci/run of bd6dbc5) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; ldi1 to ldi4 are generated from ldi.spice; bpf.spice and avelog.spice are interconnect only |
| rtl/ | cal_ctrl.sv, the calibration logic |
| scripts/ | synthesis script, the generator of build/cal_ctrl.spice, the generator of the drawn integrators' schematics and the script of their picture |
| layout/ | the Magic script that draws ldi1 to ldi4 |
| benches/ | signoff command benches and block decks |
| measure/ | corners, THD, dynamic range, noise groups and Manchester bit errors |
| model/ | the behavioural model (avelog.py), its fit to the block runs (fit.py), and the derivation of the orthonormal realisation and its bias currents |
| signoff/ | configuration, the locked limits and the pending list |
| characterise/ | configuration of the benches run outside the sign-off (`make characterise`) |
| flow/ | OpenROAD flow configuration of the calibration logic |
| tests/ | pytest of the measurement scripts and benches, the testbench of the calibration logic and its planted faults, and the cases they read |
| doc/ | datasheet with its plots, design review, design notes, the crossings and the picture of the drawn integrators |
