import argparse
import math
import sys

import numpy as np

from measure import MeasureError, run_command
from measure.wrdata import read_vector


def noise_rms(frequency, density, f_low=50.0, f_high=7000.0):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("frequency and density must be vectors of equal length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise data contains a non-finite value")
    if np.any(density < 0):
        raise MeasureError("noise density must not be negative")
    if not 0 <= f_low < f_high:
        raise MeasureError("noise band must have 0 <= f_low < f_high")

    order = np.argsort(frequency, kind="stable")
    frequency = frequency[order]
    power = density[order] ** 2
    if np.any(np.diff(frequency) == 0):
        raise MeasureError("repeated frequency point")
    if frequency[0] > f_low or frequency[-1] < f_high:
        raise MeasureError(f"noise data spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                           f"not the band {f_low:g} to {f_high:g} Hz")

    # band edges interpolated, linear in frequency
    inside = (frequency > f_low) & (frequency < f_high)
    band = np.concatenate(([f_low], frequency[inside], [f_high]))
    band_power = np.concatenate((np.interp([f_low], frequency, power), power[inside],
                                 np.interp([f_high], frequency, power)))
    total = np.sum(np.diff(band) * (band_power[1:] + band_power[:-1]) / 2)
    return float(math.sqrt(total))


def dynamic_range(fullscale_peak, frequency, density, f_low=50.0, f_high=7000.0):
    if not fullscale_peak > 0:
        raise MeasureError("full-scale amplitude must be positive")
    noise = noise_rms(frequency, density, f_low, f_high)
    if noise == 0:
        raise MeasureError("integrated noise is zero")
    fullscale_rms = fullscale_peak / math.sqrt(2)
    return {
        "noise_uv_rms": noise * 1e6,
        "fullscale_mv_rms": fullscale_rms * 1e3,
        "dr_db": 20 * math.log10(fullscale_rms / noise),
    }


def amplitude_at_thd(pairs, target_pct=1.0):
    """Interpolate the amplitude at target THD from (amplitude, thd_pct) pairs."""
    points = sorted((float(amplitude), float(distortion)) for amplitude, distortion in pairs)
    if len(points) < 2:
        raise MeasureError("at least two (amplitude, thd) points are needed")
    for amplitude, distortion in points:
        if not (math.isfinite(amplitude) and math.isfinite(distortion)):
            raise MeasureError("search point contains a non-finite value")
        if amplitude <= 0 or distortion <= 0:
            raise MeasureError("amplitudes and THD must be positive for log interpolation")
    for (first, _), (second, _) in zip(points, points[1:]):
        if first == second:
            raise MeasureError(f"amplitude {first:g} appears twice")

    # the lowest amplitude where THD rises through the target sets full scale
    for (a_low, d_low), (a_high, d_high) in zip(points, points[1:]):
        if d_low <= target_pct <= d_high and d_low < d_high:
            slope = math.log(a_high / a_low) / math.log(d_high / d_low)
            return a_low * math.exp(slope * math.log(target_pct / d_low))
    raise MeasureError(f"{target_pct:g}% THD is not bracketed by the search points")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.dynrange",
        description="Dynamic range from the full-scale amplitude and the input noise.")
    parser.add_argument("file", help="wrdata file of frequency and inoise_spectrum")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--fullscale-peak", type=float, help="full-scale sine peak in V")
    source.add_argument("--search", metavar="PAIRS",
                        help="file of amplitude (V peak) and thd_pct, one pair a line")
    parser.add_argument("--target-pct", type=float, default=1.0,
                        help="THD at full scale in percent (default 1)")
    parser.add_argument("--f-low", type=float, default=50.0, help="band start in Hz")
    parser.add_argument("--f-high", type=float, default=7000.0, help="band end in Hz")
    parser.add_argument("--column", type=int, default=0, help="vector index (default 0)")
    parser.add_argument("--header", action="store_true", help="skip leading text lines")
    arguments = parser.parse_args(argv)

    frequency, density = read_vector(arguments.file, arguments.column, arguments.header)
    figures = {}
    fullscale = arguments.fullscale_peak
    if arguments.search is not None:
        amplitude, distortion = read_vector(arguments.search, 0, arguments.header)
        fullscale = amplitude_at_thd(zip(amplitude, distortion), arguments.target_pct)
        figures["fullscale_v_peak"] = fullscale
    figures.update(dynamic_range(fullscale, frequency, density,
                                 arguments.f_low, arguments.f_high))
    return figures


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.dynrange"))
