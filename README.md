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

The figures below come from one run of `signoff run signoff/avelog.toml` on this revision and are all from the schematic (no block is drawn yet).
The limits are the specification's.
Rows not yet met, and benches not yet in the configuration, are listed in signoff/pending, which CI prints.

| Row (bench) | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| detection_typical, detection (system) | 0 bit errors at 0 and -20 dB | 0 and 0 | no result (the logic raised cal_done 26 us after enable) | no result (cal_done never rose) |
| supply_current (supply) | at most 2 uA | 0.754 uA | | |
| passband_low (passband) | 40 to 65 Hz | 50.5 Hz | 41.4 Hz | 60.6 Hz |
| passband_high (passband) | 5.5 to 9 kHz | 6.96 kHz | 5.61 kHz | 8.50 kHz |
| thd_half_scale (linearity) | at most -46 dB | -47.8 dB | -47.8 dB | -44.8 dB (missed) |
| dynamic_range (linearity) | at least 46 dB | 39.8 dB (missed) | 37.8 dB (missed) | 39.9 dB (missed) |
| stability, least phase margin (stability) | at least 45 deg | 52.6 deg | 55.3 deg | 50.0 deg |
| logic_bench, logic_reset (logic, Icarus) | 0 | 0 and 0 | | |
| flow_setup_slack, flow_hold_slack (flow) | at least 0 ns | 30512 ns, 0.212 ns | | |
| flow_violations (flow) | 0 | 0 | | |

The passband bench runs each corner at 0.3, 0.5 and 0.7 V input common mode, and the three agree within 0.01 Hz.
In the same run, full scale (1% THD at 1 kHz) is 40.4 mV peak differential at typical, where the comparator sees about 50 nA, and the input-referred noise from 50 Hz to 7 kHz is about 290 uV rms, mostly from the bias roots and the gate line of the compressors.
In its system runs at typical the search ended at trim code 16, but cal_done rose 2.147 ms after enable instead of 1.46 ms: the synthesised logic, simulated as transistors, took three extra search steps (see doc/design_notes.rst), so the calibration time is not yet shown by these runs.
Its supply bench also gives an idle hysteresis current of 0.135 nA at typical.

The start-up and calibration benches are in the sign-off.
At typical (`signoff sim`, schematic) the calibration bench gives cal_done 1.445 ms after enable at trim code 15, an offset of 1.225 nA at the mid code and 0.69 nA after trim, and a filter output offset of 0.91 nA; the start-up bench gives 2828 us against 500 us, set by the rms bias branch.
The behavioural model is not built yet.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the sign-off command installed on the design machines.
`signoff run signoff/avelog.toml` judges every row of the specification at typical, slow_cold and fast_hot.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises the calibration logic and runs the system bench at typical, at full scale and 20 dB below, through `signoff sim` (about 15 CPU minutes a run) |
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
