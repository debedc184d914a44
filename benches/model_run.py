"""Block runs at one corner, the behavioural model's parameters fitted to them, and the model's figures."""

import sys

import numpy as np

from loads import loaded_testbench
from system import BIT_S, DECISION_DELAY_S, FULL_SCALE_V
from tb import CLOCK_HZ, BenchError, environment, run, settle
from measure import MeasureError, manchester
from measure.corners import corners
from measure.wrdata import read
from model import avelog, fit

BLOCK_RUN_S = 20e-3
# gm copy swept through its whole range, slowly enough to be a dc sweep
SWEEP_V = 0.4
SWEEP_S = (2e-3, 12e-3)
# rms copy: zero input, then a dc difference at the 0.4-scale copy's full-scale rms
RMS_REST_A = 20e-9
RMS_STEP_A = 14e-9
RMS_STEP_S = 10e-3
RMS_FLOOR_S = (8e-3, 10e-3)
# comparator copies: a triangle of iyp - iyn at 2 nA/ms, then two steps
CMP_REST_A = 50e-9
CMP_SPAN_NA = 8.0
CMP_RAMP_S = (1e-3, 9e-3, 17e-3)
CMP_STEPS_S = (18e-3, 19e-3)
CMP_HYSTERESIS_A = 2e-9
# copies: name, trim code and cal; the third takes the half step of the search.
# Each runs with ihys on, which moves both thresholds alike; without it the
# slow ramp held the comparator near its trip point and doubled the run.
CMP_COPIES = (("mid", 16, False), ("step", 24, False), ("cal", 16, True))
# The copies take the bias block's design currents in its 2.5 nA units, PTAT
# from the 10 nA reference as the block benches do. A copy of the bias block
# beside the settling filter cost about 30 s of CPU a run.
BIAS_UNIT_A = 2.5e-9
BLOCK_BIAS_UNITS = dict(itp=20, itn=20, iq=16, ig=16, ir=2, iabs1=1, iabs2=1, irms1=1, irms2=1, irms3=1, irms4=1)
STATE_NODES = ["xf.b1", "xf.b2", "xf.b3", "xf.b4"]
# every term and expander unit takes its state against the quiescent log voltage
REFERENCE_NODE = "xf.vq"
OUTPUT_TRANSRESISTANCE = 1e6
# model runs
STEP_S = 10e-6
PACKET_START_S = 1e-3
PATTERN_BITS = 1000
PATTERN_SEED = 1
NOISE_SEED = 2
# Levels of the on level against the system bench's full scale. The sweep ends
# where each input pin reaches an end of its 0.3 to 0.7 V range about the 0.5 V
# common mode, an on level of 0.4 V.
LEVELS_DB = (-50, 18)
LEVEL_STEP_DB = 1.0
# trim searches with the path's noise: offsets spread over the trim range, in
# trim steps, one decision every STEP_CYCLES of the clock as in the RTL,
# searches a millisecond apart
SEARCHES = 4000
SEARCH_SEED = 3
OFFSET_SPREAD_STEPS = 15
STEP_CYCLES = 6
SEARCH_CYCLES = 32
TRIM_LIMIT_A = 0.5e-9
# the packet of the system bench 20 dB below full scale after silence, with the
# slicer's offset forced either way
SILENCE_S = 10e-3
OFFSET_LEVEL_DB = -20
FORCED_OFFSETS_A = (0.5e-9, -0.5e-9)
OFFSET_SEED = 4
NOISE_SWEEP = "dec 40 20 20k"
AC_SWEEP = "dec 40 5 200k"


def ptat(node, units):
    return f"bk{node} vdd k_{node} i = {units * BIAS_UNIT_A:.4g} * (temper + 273.15) / 300.15"


def code_pins(code):
    return " ".join("k_high" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def blocks(env):
    """Copies of gm with its compressors, of the rms path and of the comparator with its trim."""
    start, stop = SWEEP_S
    half = SWEEP_V / 2
    sweep_p = f"pwl(0 0.5 {start} {0.5 - half} {stop} {0.5 + half} {stop + start} 0.5)"
    sweep_n = f"pwl(0 0.5 {start} {0.5 + half} {stop} {0.5 - half} {stop + start} 0.5)"
    step_end = RMS_STEP_S + 20e-6
    rest, step = RMS_REST_A, RMS_STEP_A
    low, top, down = CMP_RAMP_S
    rise, fall = CMP_STEPS_S
    span = CMP_SPAN_NA
    ramp = (f"pwl(0 {-span} {low} {-span} {top} {span} {down} {-span} {rise} {-span} "
            f"{rise + 20e-6} {span} {fall} {span} {fall + 20e-6} {-span})")
    lines = ["* bias of the copies, the bias block's units from iref"]
    lines += [ptat(pin, units) for pin, units in BLOCK_BIAS_UNITS.items()]
    lines.append(f"""
* gm into its compressors
vkgp k_gp 0 {sweep_p}
vkgn k_gn 0 {sweep_n}
xkgm vdd 0 k_gp k_gn k_itp k_itn k_up k_un gm
vkup k_up k_upc 0
vkun k_un k_unc 0
xklc vdd 0 k_upc k_unc k_vup k_vun k_vq k_cq k_iq k_ig k_ir lcomp

* absolute value and rms converter from a step of the copy
ikrp k_rp 0 pwl(0 {rest} {RMS_STEP_S} {rest} {step_end} {rest + step / 2})
ikrn k_rn 0 pwl(0 {rest} {RMS_STEP_S} {rest} {step_end} {rest - step / 2})
xkab vdd 0 k_rp k_rn k_a1 k_a2 k_iabs1 k_iabs2 absv
xkrms vdd 0 k_a1 k_a2 done k_hys k_irms1 k_irms2 k_irms3 k_irms4 rms
vkhys k_hys k_hysd 0
xkhd k_hysd k_hysd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator and trim copies on a ramp of iyp - iyn in nA
vkhigh k_high 0 {env["vdd"]}
vkd k_d 0 {ramp}""")
    for name, code, cal in CMP_COPIES:
        lines += [ptat(f"{name}_icmp", 1), ptat(f"{name}_itdac", 1)]
        lines.append(f"""bk{name}p k_{name}_yp 0 i = {CMP_REST_A} + 0.5n * v(k_d)
bk{name}n k_{name}_yn 0 i = {CMP_REST_A} - 0.5n * v(k_d)
ik{name}h vdd k_{name}_h {CMP_HYSTERESIS_A}
xk{name}c k_{name}_yp k_{name}_yn k_{name}_h 0 k_{name}_o k_{name}_icmp en vdd 0 cmp
xk{name}t k_{name}_yp k_{name}_yn {code_pins(code)} {"k_high" if cal else "0"} k_{name}_itdac 0 tdac
ck{name}o k_{name}_o 0 2f""")
    return "\n".join(lines)


def block_runs(env):
    """The block copies in a transient of their own, which writes gm.txt, rms.txt and cmp.txt."""
    folder = env["folder"]
    vdd = env["vdd"]
    outputs = " ".join(f"v(k_{name}_o)" for name, *_ in CMP_COPIES)
    deck = f"""* model: block copies
.include {env['header']}
.include {env['netlist']}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdone done 0 {vdd}
{blocks(env)}
.control
set num_threads=1
tran 5u {BLOCK_RUN_S}
wrdata {folder / 'gm.txt'} v(k_gp)-v(k_gn) i(vkup) i(vkun)
wrdata {folder / 'rms.txt'} i(vkhys)
wrdata {folder / 'cmp.txt'} v(k_d) {outputs}
.endc
.end
"""
    run(deck, "blocks", folder)


def small_signal(env, nodeset):
    """States, outputs and noise of the loaded filter, each per volt of input."""
    folder = env["folder"]
    states = " ".join(f"real(v({node}) - v({REFERENCE_NODE})) imag(v({node}) - v({REFERENCE_NODE}))"
                      for node in STATE_NODES)
    deck = f"""* model: ac and noise of the loaded filter
{loaded_testbench(env, 0.5, input_line="vin inp inm dc 0 ac 1")}
hp outp 0 vyp 1meg
hn outn 0 vyn 1meg
.include {nodeset}
.control
set num_threads=1
ac {AC_SWEEP}
let y = i(vyp) - i(vyn)
let r = i(vrp) - i(vrn)
wrdata {folder / 'ac.txt'} {states} real(y) imag(y) real(r) imag(r)
destroy all
noise v(outp, outn) vin {NOISE_SWEEP}
setplot noise1
wrdata {folder / 'noise.txt'} inoise_spectrum onoise_spectrum
.endc
.end
"""
    run(deck, "small_signal", folder)


def simulate(env):
    nodeset = settle(env, lambda cal: loaded_testbench(env, 0.5, cal=cal), "settle")
    small_signal(env, nodeset)
    block_runs(env)


def read_columns(path, count):
    try:
        scale, values = read(path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if values.shape[1] != count:
        raise BenchError(f"{path.name} holds {values.shape[1]} vectors, not {count}")
    return scale, values.T


def fit_blocks(env):
    folder = env["folder"]
    vdd, temp = env["vdd"], env["temp"]

    time, (voltage, current_up, current_un) = read_columns(folder / "gm.txt", 3)
    rising = (time >= SWEEP_S[0]) & (time <= SWEEP_S[1])
    order = np.argsort(voltage[rising])
    voltage, unique = np.unique(voltage[rising][order], return_index=True)
    frequency, (input_noise, output_noise) = read_columns(folder / "noise.txt", 2)
    gm = fit.transconductor(voltage, current_up[rising][order][unique], current_un[rising][order][unique],
                            frequency, input_noise)

    scale, values = read_columns(folder / "ac.txt", 12)
    states = values[0:8:2] + 1j * values[1:8:2]
    output = values[8] + 1j * values[9]
    copy = values[10] + 1j * values[11]
    filter_model = fit.bandpass(scale, states, output, copy, gm.transconductance, temp)

    time, (ihys,) = read_columns(folder / "rms.txt", 1)
    rms = fit.rms_converter(time, ihys, RMS_STEP_S, RMS_STEP_A, RMS_FLOOR_S)

    time, (difference, *outputs) = read_columns(folder / "cmp.txt", 1 + len(CMP_COPIES))
    codes = [code for _, code, _ in CMP_COPIES[:2]]
    measured = fit.slicer(time, difference * 1e-9, outputs, codes, vdd, CMP_HYSTERESIS_A, CMP_RAMP_S, CMP_STEPS_S)
    return dict(gm=gm, bandpass=filter_model, rms=rms, measured=measured, ac=(scale, np.abs(output)),
                output_noise=(frequency, output_noise / OUTPUT_TRANSRESISTANCE))


def print_parameters(blocks, slicer, code):
    gm, bandpass, rms, measured = blocks["gm"], blocks["bandpass"], blocks["rms"], blocks["measured"]
    print(f"* transconductor: R {gm.resistance / 1e6:.4g} MOhm, V_s {gm.slope_v * 1e3:.4g} mV, "
          f"I_t {gm.tail_a * 1e9:.4g} nA, offset {gm.offset_v * 1e3:.3g} mV, gm {gm.transconductance * 1e6:.4g} uS")
    for row in range(4):
        terms = " ".join(f"{value:10.4g}" for value in bandpass.a[row])
        print(f"* A row {row + 1} (1/s): {terms}   b {bandpass.b[row]:.4g} 1/(A s)")
    print(f"* mirror lags (us): {' '.join(f'{value * 1e6:.3g}' for value in bandpass.lag_s)}")
    print(f"* c_y (nA): {' '.join(f'{value * 1e9:.4g}' for value in bandpass.c_out)}   "
          f"c_r (nA): {' '.join(f'{value * 1e9:.4g}' for value in bandpass.c_rms)}")
    print(f"* rms: gain {rms.gain:.4g}, floor {rms.floor_a * 1e9:.4g} nA, tau {rms.tau_s * 1e3:.4g} ms")
    print(f"* slicer: hysteresis fraction {slicer.fraction:.4g}, offset at code {measured['code']} "
          f"{measured['offset_a'] * 1e9:.4g} nA, trim step {measured['step_a'] * 1e9:.4g} nA, "
          f"half step {measured['half_step_a'] * 1e9:.4g} nA, "
          f"found code {code}, trimmed offset {slicer.offset_a * 1e9:.4g} nA, "
          f"delay {slicer.delay_s * 1e6:.4g} us")


def agreement(blocks):
    frequency, magnitude = blocks["ac"]
    transistors = corners(frequency, magnitude)
    gm = blocks["gm"].transconductance
    model = corners(frequency, np.abs(blocks["bandpass"].response(frequency)) * gm)
    print(f"* transistors: {transistors['f_low_hz']:.4g} Hz to {transistors['f_high_hz']:.4g} Hz, "
          f"model: {model['f_low_hz']:.4g} Hz to {model['f_high_hz']:.4g} Hz")
    print(f"f_high_transistors_hz = {transistors['f_high_hz']:.5g}")
    print(f"f_high_model_hz = {model['f_high_hz']:.5g}")
    print(f"f_low_error_pct = {abs(model['f_low_hz'] / transistors['f_low_hz'] - 1) * 100:.4g}")
    print(f"fhigh_error_pct = {abs(model['f_high_hz'] / transistors['f_high_hz'] - 1) * 100:.4g}")


def pattern():
    """The packet's preamble, then seeded random bits, PATTERN_BITS in all."""
    count = PATTERN_BITS - len(manchester.PREAMBLE)
    return manchester.PREAMBLE + "".join(str(bit) for bit in np.random.default_rng(PATTERN_SEED).integers(0, 2, count))


def detection_range(detector):
    bits = pattern()
    count = int(round((PACKET_START_S + (PATTERN_BITS + 1) * BIT_S) / STEP_S))
    levels = np.arange(LEVELS_DB[0], LEVELS_DB[1] + 0.5 * LEVEL_STEP_DB, LEVEL_STEP_DB)
    envelope = avelog.manchester_envelope(bits, FULL_SCALE_V, PACKET_START_S, STEP_S, count)
    noise = detector.transconductor.noise((len(levels), count), STEP_S, np.random.default_rng(NOISE_SEED))
    voltage = envelope * 10 ** (levels[:, None] / 20) + noise
    data, _, _ = detector.run(voltage, STEP_S)
    errors = avelog.count_errors(detector.delayed(data, STEP_S), STEP_S, bits, PACKET_START_S, DECISION_DELAY_S)
    print(f"* {PATTERN_BITS}-bit pattern, input noise {np.std(noise) * 1e6:.4g} uV rms "
          "(seeded, from the .noise density of the whole path)")
    print("* bit errors by level: " + " ".join(f"{level:g}:{error}" for level, error in zip(levels, errors)))
    span = avelog.error_free_range(levels, errors)
    if span is None:
        print("range_db = 0")
        return
    low, high = span
    if high >= levels[-1]:
        print(f"* the range reaches the top of the sweep, {levels[-1]:g} dB")
    if low <= levels[0]:
        print(f"* the range reaches the bottom of the sweep, {levels[0]:g} dB")
    print(f"range_low_db = {low:g}")
    print(f"range_high_db = {high:g}")
    print(f"range_db = {high - low:g}")


def trim_noise(blocks):
    """Share of searches, with the path's noise at each decision, that leave more than TRIM_LIMIT_A of offset."""
    measured = blocks["measured"]
    frequency, density = blocks["output_noise"]
    rng = np.random.default_rng(SEARCH_SEED)
    record = avelog.coloured_noise(frequency, density, (SEARCHES, SEARCH_CYCLES), 1 / CLOCK_HZ, rng)
    reach = OFFSET_SPREAD_STEPS * abs(measured["step_a"])
    offsets = rng.uniform(-reach, reach, SEARCHES)
    residual = np.zeros(SEARCHES)
    quiet = np.zeros(SEARCHES)
    for index, offset in enumerate(offsets):
        shifted = dict(measured, offset_a=offset)

        def calibrating(code):
            return fit.threshold_at(shifted, code, calibrating=True)
        noisy = avelog.trim_search(calibrating, lambda step, level: record[index, step * STEP_CYCLES] > level)
        ideal = avelog.trim_search(calibrating, lambda step, level: 0.0 > level)
        residual[index] = abs(fit.threshold_at(shifted, noisy))
        quiet[index] = abs(fit.threshold_at(shifted, ideal))
    noise = np.std(record)
    print(f"* trim searches: {SEARCHES}, comparator input noise {noise * 1e9:.3g} nA rms (seeded, from .noise), "
          f"without noise the largest residual is {quiet.max() * 1e9:.3g} nA")
    print(f"trim_noise_fraction = {np.mean(residual > TRIM_LIMIT_A):.4g}")
    print(f"trim_noise_largest_na = {residual.max() * 1e9:.4g}")


def offset_case(detector):
    """Bit errors of the system's packet after silence with the slicer offset forced either way."""
    bits = manchester.sent_bits(1)
    start = SILENCE_S
    count = int(round((start + (len(bits) + 1) * BIT_S) / STEP_S))
    envelope = avelog.manchester_envelope(bits, FULL_SCALE_V * 10 ** (OFFSET_LEVEL_DB / 20), start, STEP_S, count)
    noise = detector.transconductor.noise((1, count), STEP_S, np.random.default_rng(OFFSET_SEED))
    worst = 0
    for offset in FORCED_OFFSETS_A:
        forced = avelog.Detector(detector.transconductor, detector.bandpass, detector.rms,
                                 avelog.Slicer(detector.slicer.fraction, offset, detector.slicer.delay_s))
        data, _, _ = forced.run(envelope + noise, STEP_S)
        errors = int(avelog.count_errors(forced.delayed(data, STEP_S), STEP_S, bits, start, DECISION_DELAY_S)[0])
        print(f"* offset {offset * 1e9:+.2g} nA: {errors} bit errors")
        worst = max(worst, errors)
    print(f"offset_bit_errors = {worst}")


def main():
    env = environment()
    simulate(env)
    blocks = fit_blocks(env)
    slicer, code = fit.trimmed_slicer(blocks["measured"], avelog.trim_search)
    print_parameters(blocks, slicer, code)
    detector = avelog.Detector(blocks["gm"], blocks["bandpass"], blocks["rms"], slicer)
    agreement(blocks)
    detection_range(detector)
    trim_noise(blocks)
    offset_case(detector)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, avelog.ModelError) as error:
        sys.exit(f"model: {error}")
