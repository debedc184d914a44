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

The figures below come from one run of `signoff run signoff/avelog.toml` and are all from the schematic (no block is drawn yet).
The limits are the specification's.
Rows not yet met, and benches not yet in the configuration, are listed in signoff/pending, which CI prints.

| Row (bench) | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| passband_low (passband) | 40 to 65 Hz | 51.8 Hz | 42.0 Hz | 63.9 Hz |
| passband_high (passband) | 5.5 to 9 kHz | 7.10 kHz | 5.73 kHz | 8.67 kHz |
| thd_half_scale (linearity) | at most -46 dB | -48.2 dB | -47.9 dB | -51.9 dB |
| dynamic_range (linearity) | at least 46 dB | 39.9 dB (missed) | 37.8 dB (missed) | 41.9 dB (missed) |
| stability, least phase margin (stability) | at least 45 deg | 51.6 deg | 49.2 deg | 47.1 deg |
| logic_bench, logic_reset (logic, Icarus) | 0 | 0 and 0 | | |
| flow_setup_slack, flow_hold_slack (flow) | at least 0 ns | 30510 ns, 0.147 ns | | |
| flow_violations (flow) | 0 | 0 | | |

The passband bench runs each corner at 0.3, 0.5 and 0.7 V input common mode, and the three agree within 0.01 Hz.
Full scale (1% THD at 1 kHz) is 43 mV peak differential at typical, and the input-referred noise from 50 Hz to 7 kHz is about 300 uV rms, mostly from the bias roots and the gate line of the compressors.
The least margins are those of the two absolute-value loops, which cross unity gain near 25 kHz at typical. The stability figures come from `signoff sim signoff/avelog.toml stability` at each corner after the absolute-value compensation was raised to 0.5 pF.

The whole-circuit benches (system, supply, startup, calibration) are written and run by `make` from benches/whole.toml, but are not yet in the sign-off, because a whole-circuit run takes about 25 CPU minutes and the trim search does not yet see a settled filter (row 2 saturates during the calibration boost).
With the logic counting right, `make` (system at typical) gives cal_done 1.445 ms after en and trim code 25, with 10 bit errors at full scale and 24 at -20 dB: the sliced data is stuck for about 12 ms after calibration while the 50 Hz section recovers, and every bit after that is right at full scale.
The supply and start-up benches last gave 4.06 uA and 2903 us at typical, before the logic fix.
The behavioural model is not built yet.

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the sign-off command installed on the design machines.
`signoff run signoff/avelog.toml` judges every row of the specification at typical, slow_cold and fast_hot.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises the calibration logic and runs the whole circuit at typical, at full scale and 20 dB below, printing its figures (benches/whole.toml, about 25 CPU minutes a run) |
| `make test` | CI: builds everything from source, runs pytest, runs `signoff run` whole and prints signoff/pending |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; bpf.spice and avelog.spice are interconnect only |
| rtl/ | cal_ctrl.sv, the calibration logic |
| scripts/ | synthesis script and the generator of build/cal_ctrl.spice |
| benches/ | signoff command benches, block decks, and whole.toml for the whole-circuit benches not yet in the sign-off |
| measure/ | corners, THD, dynamic range and Manchester bit errors |
| model/ | derivation of the orthonormal realisation and its bias currents |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
