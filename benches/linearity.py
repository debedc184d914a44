"""Input-referred noise, the 1 kHz amplitude at 1% THD, and the THD 6 dB below it."""

import sys

import numpy as np

from loads import GM_DEVICES, loaded_testbench, state_probes
from tb import BenchError, environment, run, setting, settle
from measure import MeasureError
from measure.contributors import contributors
from measure.dynrange import amplitude_at_thd, dynamic_range
from measure.excursion import excursions
from measure.noise_groups import group_shares
from measure.peak import modulation, peak_deviation
from measure.thd import thd
from measure.wrdata import read, read_vector

TONE_HZ = 1e3
# The search starts near the full scale of the last schematic runs and steps
# by SEARCH_STEP, whose bracket the log-log interpolation spans to within a
# percent or two of amplitude. A corner far from the first guess costs one
# more transient a step.
SEARCH_START_V = 0.055
SEARCH_STEP = 1.25
MAX_TRANSIENTS = 8
REFINED_INDEX = MAX_TRANSIENTS + 1
REFINED_TONES = 3
REFINED_TOLERANCE = 0.1
RUN_PERIODS = 10
MEASURED_PERIODS = 4
NOISE_BAND_HZ = (50, 7000)
CONTRIBUTORS = 10


def noise(env, nodeset):
    """Input-referred spectrum, and each device's share over the band from a second run."""
    folder = env["folder"]
    spectrum = folder / "noise.txt"
    low, high = NOISE_BAND_HZ
    deck = f"""* input-referred noise
{loaded_testbench(env, env["common_mode"], input_line="vin inp inm dc 0 ac 1")}
hp outp 0 vyp 1meg
hn outn 0 vyn 1meg
.include {nodeset}
.control
set num_threads=1
noise v(outp, outn) vin dec 40 20 20k
setplot noise1
wrdata {spectrum} inoise_spectrum
destroy all
noise v(outp, outn) vin dec 40 {low} {high} 1
setplot noise2
print all
.endc
.end
"""
    log = run(deck, "noise", folder)
    frequency, density = read_vector(spectrum)
    total, ranked = contributors(log)
    return frequency, density, total, ranked, group_shares(total, ranked)


def tone(env, initial, amplitude, index, vectors):
    """Transient of a differential input sine of this peak; returns the time and the vectors."""
    folder = env["folder"]
    wave = folder / f"tone{index}.txt"
    stop = RUN_PERIODS / TONE_HZ
    saved = " ".join(["i(vyp)", "i(vyn)"] + [vector for vector in vectors if vector.startswith("@")]
                     + [vector[2:-1] + "#branch" for vector in vectors if vector.startswith("i(vstate")])
    deck = f"""* 1 kHz tone of {amplitude * 1e3:.4g} mV peak
{loaded_testbench(env, env["common_mode"], input_line=f"vin inp inm sin(0 {amplitude:.6e} {TONE_HZ:.6e})")}
{state_probes()}
.include {initial}
.options klu
.control
set num_threads=1
save {saved}
tran 1u {stop:.6e} 0 1u uic
let y = i(vyp) - i(vyn)
wrdata {wave} y {" ".join(vectors)}
.endc
.end
"""
    run(deck, f"tone{index}", folder)
    scale, values = read(wave)
    if values.shape[1] != 1 + len(vectors):
        raise BenchError(f"{wave.name} holds {values.shape[1]} vectors, expected {1 + len(vectors)}")
    return scale, values


def distortion(time, output, amplitude):
    """THD of the differential output current, printed with the input's peak."""
    pct = thd(time, output, TONE_HZ, MEASURED_PERIODS)["thd_pct"]
    print(f"* {amplitude * 1e3:.4g} mV peak: THD {pct:.4g}%")
    return pct


def tone_distortion(env, initial, amplitude, index):
    time, values = tone(env, initial, amplitude, index, [])
    return distortion(time, values[:, 0], amplitude)


def swing_tone(env, initial, amplitude, index):
    """THD, peak differential current at the comparator, and the modulation of gm and the states.

    Each modulation comes as its peak, its most negative and its most positive value.
    """
    states = [f"i(vstate{number})" for number in range(1, 5)]
    time, values = tone(env, initial, amplitude, index, GM_DEVICES + states)
    pct = distortion(time, values[:, 0], amplitude)
    swing = peak_deviation(time, values[:, 0], TONE_HZ, MEASURED_PERIODS)["peak"]
    names = ["gm output p", "gm output n"] + [f"state x{number}" for number in range(1, 5)]
    modulations = {}
    for column, name in enumerate(names, 1):
        # ngspice gives a pfet's drain current positive, unlike a source's branch current
        current = values[:, column] * np.sign(np.mean(values[:, column]))
        sides = excursions(time, current, TONE_HZ, MEASURED_PERIODS)
        modulations[name] = (modulation(time, current, TONE_HZ, MEASURED_PERIODS),
                             sides["low"], sides["high"])
    return pct, swing, modulations


def input_common_mode():
    """0.5 V, or SIGNOFF_COMMON_MODE within the pin table's 0.3 to 0.7 V."""
    value = setting("SIGNOFF_COMMON_MODE", 0.5)
    if not 0.3 <= value <= 0.7:
        raise BenchError(f"SIGNOFF_COMMON_MODE {value} V is outside 0.3 to 0.7 V")
    return value


def main():
    env = environment()
    env["common_mode"] = input_common_mode()
    folder = env["folder"]
    print(f"* input common mode {env['common_mode']} V")
    nodeset = settle(env, lambda cal: loaded_testbench(env, env["common_mode"], cal=cal), "settle")
    initial = folder / "settled.ic"
    initial.write_text(nodeset.read_text().replace(".nodeset", ".ic"))

    frequency, density, band_total, ranked, shares = noise(env, nodeset)

    # amplitude search, stepping until 1% is bracketed within one step
    pairs = []
    amplitude = SEARCH_START_V
    for index in range(MAX_TRANSIENTS - 1):
        pct = tone_distortion(env, initial, amplitude, index)
        pairs.append((amplitude, pct))
        below = [a for a, p in pairs if p < 1.0]
        above = [a for a, p in pairs if p >= 1.0]
        if below and above:
            low, high = max(below), min(above)
            if high / low < SEARCH_STEP * 1.01:
                break
            amplitude = float(np.sqrt(low * high))
        else:
            amplitude = amplitude * SEARCH_STEP if not above else amplitude / SEARCH_STEP
    # THD rises steeply and not as a power law between two search steps, so
    # tones at the interpolated amplitude narrow the bracket until one reads
    # within REFINED_TOLERANCE of 1%, and that tone is full scale; from the
    # search alone the full-scale tone read 0.69% at typical
    full_scale = None
    for index in range(REFINED_TONES):
        refined = amplitude_at_thd(pairs)
        pct, swing, modulations = swing_tone(env, initial, refined, REFINED_INDEX + index)
        pairs.append((refined, pct))
        if abs(pct - 1.0) < REFINED_TOLERANCE:
            full_scale = refined
            break
    if full_scale is None:
        full_scale = amplitude_at_thd(pairs)
        _, swing, modulations = swing_tone(env, initial, full_scale, MAX_TRANSIENTS)
    figures = dynamic_range(full_scale, frequency, density)

    half = tone_distortion(env, initial, full_scale / 2, MAX_TRANSIENTS - 1)
    print(f"* full scale {full_scale * 1e3:.4g} mV peak, noise {figures['noise_uv_rms']:.4g} uV rms")
    for name, (peak, low, high) in modulations.items():
        print(f"* modulation of {name} at full scale: peak {peak:.3g}, from {low:.3g} to {high:.3g}")
    print(f"* noise power by group, {NOISE_BAND_HZ[0]} Hz to {NOISE_BAND_HZ[1]} Hz, "
          f"of {band_total * 1e6:.4g} uV rms at the input")
    for group, share in shares.items():
        print(f"* {group} {share:.3g}%")
    print(f"* largest noise contributors, {NOISE_BAND_HZ[0]} Hz to {NOISE_BAND_HZ[1]} Hz")
    for name, value in ranked[:CONTRIBUTORS]:
        print(f"* {name} {value * 1e6:.4g} uV rms, {100 * (value / band_total) ** 2:.3g}% of the power")
    print(f"dr_db = {figures['dr_db']:.4g}")
    print(f"thd_m6_db = {20 * np.log10(half / 100):.4g}")
    print(f"comparator_peak_na = {swing * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        sys.exit(f"linearity: {error}")
