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
                                                         ^ boost while cal       | irp,irn        ^ ihys            | cal, eq, trim
iref --> bias ---------------------------------------------+                    +------+  +-----+  |                 |
                                                                                 | absv |->| rms |--+                 |
clk, en, rst_n --> cal_ctrl                                                      +------+  +-----+                    |
```

## Results

The table comes from the `signoff run signoff/avelog.toml` of a clean-clone .ci/run of the first cut, before the repairs of its review described in doc/design_review.rst, and is all from the schematic (no block is drawn yet).
Figures measured since those repairs, with `signoff sim` on the schematic, follow the table; the clean-clone .ci/run of this revision is not recorded here.
The limits are the specification's.
Rows not yet met are listed in signoff/pending, which CI prints.

| Row (bench) | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| detection_typical, detection (system) | 0 bit errors at 0 and -20 dB | 0 and 0 | 4 and 24 (missed) | 0 and 0 |
| supply_current (supply) | at most 2 uA | 0.720 uA | | |
| startup (startup) | at most 500 us | 2830 us (missed) | no figure: irms1 not settled in 3 ms | 1879 us (missed) |
| calibration_time (calibration) | at most 2 ms | 1.445 ms, and on all 20 samples | 1.445 ms | 1.445 ms |
| offset_before_trim (calibration, 20 samples at typical) | at most 6 nA | 0.14 to 7.20 nA on 17 samples, 3 without a trip in the ramp (missed); 1.225 nA without mismatch | | 1.72 nA without mismatch |
| offset_after_trim (calibration, 20 samples at typical) | at most 0.5 nA | 0.07 to 2.97 nA on 16 samples, 6 of them within 0.5 nA, 4 without a trip (missed); 0.69 nA without mismatch | no trip in the ramp | 1.09 nA without mismatch |
| passband_low (passband) | 40 to 65 Hz | 50.5 Hz | 41.4 Hz | 60.6 Hz |
| passband_high (passband) | 5.5 to 9 kHz | 6.96 kHz | 5.61 kHz | 8.50 kHz |
| thd_half_scale (linearity) | at most -46 dB | -47.8 dB | -47.8 dB | -44.8 dB (missed) |
| dynamic_range (linearity) | at least 46 dB | 39.8 dB (missed) | 37.8 dB (missed) | 39.9 dB (missed) |
| stability, least phase margin (stability) | at least 45 deg | 52.6 deg | 55.3 deg | 50.0 deg |
| logic_bench, logic_reset (logic, Icarus) | 0 | 0 and 0 | | |
| flow_setup_slack, flow_hold_slack (flow) | at least 0 ns | 30512 ns, 0.212 ns | | |
| flow_violations (flow) | 0 | 0 | | |

Since the repairs (`signoff sim`, schematic): the degeneration of 1.1 MOhm raised full scale to 57.0, 57.2 and 48.3 mV peak at typical, slow_cold and fast_hot, with the comparator peak at full scale 48.2, 37.8 and 52.5 nA, dynamic range 40.0, 38.5 and 39.8 dB and THD at half scale -47.7, -47.2 and -44.5 dB.
The passband corners moved by less than 0.2 Hz with the product's loads on the expander outputs.
A clean-clone .ci/run after the preset repair confirmed the bit errors below and gave 0.42 to 2.71 nA after trim on 19 of the 20 samples at typical, and a start-up of 2879 us at typical and 2011 us at fast_hot (signoff/pending has the rest).
The system bench decodes every bit at 0 and -20 dB at all three corners, with the search ending at code 16 at typical and fast_hot and 18 at slow_cold.
The calibration bench at typical without mismatch ends the search at code 16 with 1.27 nA after trim, and the supply bench gives 0.7196 uA, 0.158 nA of idle hysteresis and 22.95 nA with en low.

The passband bench runs each corner at 0.3, 0.5 and 0.7 V input common mode, and the three agree within 0.01 Hz.
In the first-cut run, full scale (1% THD at 1 kHz) was 40.4 mV peak differential at typical, where the comparator sees about 50 nA, and the input-referred noise from 50 Hz to 7 kHz is about 290 uV rms, mostly from the bias roots and the gate line of the compressors.
The synthesised logic, simulated as transistors, ended the search 1.445 ms after enable in every whole-circuit run, as in Icarus; the system runs ended at trim code 15 at typical and fast_hot and at code 7 at slow_cold.
The supply bench gives an idle hysteresis current of 0.158 nA at typical.
The calibration bench also prints the filter's own output offset after done: 0.91 nA at typical, 29.4 nA at slow_cold and 1.42 nA at fast_hot without mismatch, and 0.71 to 15.7 nA over the samples.
The behavioural model is not built yet.

## Supply by block

The supply bench reads each block's own supply pin and the bias currents into its pins through 0 V sources in a copy of the top level (`signoff sim signoff/avelog.toml supply --corner typical`, schematic, after calibration with no input).
Currents are in nA, and the budgets are those of the plan.
The expanders have no device on vdd: their outputs are sunk from the input diodes of the comparator and the absolute-value cell, so their current is counted in those rows.

| Block | Own supply | From bias | Total | Budget |
|---|---|---|---|---|
| bias, without its outputs | 23.8 | | 23.8 | 120 |
| gm | 0.0 | 104.3 | 104.3 | 300 |
| lcomp | 0.3 | 15.8 | 16.1 | 60 |
| ldi, rows 1 to 4 (14.2, 29.1, 52.4 and 176.9) | 202.9 | 69.6 | 272.5 | 500 |
| oex | 0 | 5.3 | 5.3 | 230 |
| absv, with the irp and irn outputs of oex | 63.9 | 5.3 | 69.2 | 40 |
| rms | 14.0 | 10.6 | 24.6 | 100 |
| cmp, with the iyp and iyn outputs of oex and the tdac sinks | 186.4 | 2.7 | 189.1 | 80 |
| tdac (no supply pin) | | 2.6 | 2.6 | 40 |
| calsw | 0.02 | | 0.02 | 0 |
| cal_ctrl | 2.2 | | 2.2 | 10 |
| iref (bench source) | 10.0 | | 10.0 | |
| total (idd_ua) | | | 719.6 | 1480 |

With en low the detector draws 22.95 nA (idd_standby_na), about 11 nA of it in the logic, whose clock keeps running, and 10 nA in iref.
These figures were taken before the rest-level follower of the compressor cell was changed; that change draws no current once cq has settled.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the sign-off command installed on the design machines.
`signoff run signoff/avelog.toml` judges every row of the specification at typical, slow_cold and fast_hot.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises the calibration logic and runs the system bench at typical, at full scale and 20 dB below, through `signoff sim` (about 8 CPU minutes a run at typical) |
| `make test` | CI: builds everything from source, runs pytest, runs `signoff run` whole and prints signoff/pending |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; bpf.spice and avelog.spice are interconnect only |
| rtl/ | cal_ctrl.sv, the calibration logic |
| scripts/ | synthesis script and the generator of build/cal_ctrl.spice |
| benches/ | signoff command benches and block decks |
| measure/ | corners, THD, dynamic range and Manchester bit errors |
| model/ | derivation of the orthonormal realisation and its bias currents |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
