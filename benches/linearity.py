"""Input-referred noise, the 1 kHz amplitude at 1% THD, and the THD 6 dB below it."""

import sys

import numpy as np

from tb import BenchError, environment, filter_testbench, run, settle
from measure import MeasureError
from measure.dynrange import amplitude_at_thd, dynamic_range
from measure.thd import thd
from measure.wrdata import read_vector

TONE_HZ = 1e3
SEARCH_START_V = 0.02
MAX_TRANSIENTS = 8
RUN_PERIODS = 10
MEASURED_PERIODS = 4


def noise(env, nodeset):
    folder = env["folder"]
    spectrum = folder / "noise.txt"
    deck = f"""* input-referred noise
{filter_testbench(env, input_line="vin inp inm dc 0 ac 1")}
hp outp 0 vyp 1meg
hn outn 0 vyn 1meg
.include {nodeset}
.control
set num_threads=1
noise v(outp, outn) vin dec 40 20 20k
setplot noise1
wrdata {spectrum} inoise_spectrum
.endc
.end
"""
    run(deck, "noise", folder)
    return read_vector(spectrum)


def distortion(env, initial, amplitude, index):
    """THD of the differential output current for a differential input sine of this peak."""
    folder = env["folder"]
    wave = folder / f"tone{index}.txt"
    stop = RUN_PERIODS / TONE_HZ
    deck = f"""* 1 kHz tone of {amplitude * 1e3:.4g} mV peak
{filter_testbench(env, input_line=f"vin inp inm sin(0 {amplitude:.6e} {TONE_HZ:.6e})")}
.include {initial}
.control
set num_threads=1
tran 0.5u {stop:.6e} 0 0.5u uic
let y = i(vyp) - i(vyn)
wrdata {wave} y
.endc
.end
"""
    run(deck, f"tone{index}", folder)
    time, value = read_vector(wave)
    return thd(time, value, TONE_HZ, MEASURED_PERIODS)["thd_pct"]


def main():
    env = environment()
    folder = env["folder"]
    nodeset = settle(env, lambda cal: filter_testbench(env, cal=cal), "settle")
    initial = folder / "settled.ic"
    initial.write_text(nodeset.read_text().replace(".nodeset", ".ic"))

    frequency, density = noise(env, nodeset)

    # amplitude search, doubling or halving until 1% is bracketed, then one log step between
    pairs = []
    amplitude = SEARCH_START_V
    for index in range(MAX_TRANSIENTS - 1):
        pct = distortion(env, initial, amplitude, index)
        pairs.append((amplitude, pct))
        print(f"* {amplitude * 1e3:.4g} mV peak: THD {pct:.4g}%")
        below = [a for a, p in pairs if p < 1.0]
        above = [a for a, p in pairs if p >= 1.0]
        if below and above:
            low, high = max(below), min(above)
            if high / low < 1.15:
                break
            amplitude = float(np.sqrt(low * high))
        else:
            amplitude = amplitude * 2 if not above else amplitude / 2
    full_scale = amplitude_at_thd(pairs)
    figures = dynamic_range(full_scale, frequency, density)

    half = distortion(env, initial, full_scale / 2, MAX_TRANSIENTS - 1)
    print(f"* full scale {full_scale * 1e3:.4g} mV peak, noise {figures['noise_uv_rms']:.4g} uV rms")
    print(f"dr_db = {figures['dr_db']:.4g}")
    print(f"thd_m6_db = {20 * np.log10(half / 100):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        sys.exit(f"linearity: {error}")
