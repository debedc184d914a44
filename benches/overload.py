"""Recovery of the detector from a packet 20 dB above full scale, judged on packets 20 dB below."""

import sys

import numpy as np

from system import BIT_S, DECISION_DELAY_S, EN_RISE_S, FULL_SCALE_V, PACKET_START_S, SEED, envelope_pwl, testbench
from tb import CALIBRATION_WINDOW_S, BenchError, check_search_end, environment, measure, run
from measure import manchester

STRONG_DB = 20.0
WEAK_DB = -20.0
GAP_S = 10e-3
WEAK_PACKETS = 3
SPACE_S = 1e-3
SAVED = "v(data) v(cal_done)"


def packets_pwl(bits, starts, levels):
    """One PWL of several packets, each from envelope_pwl without its leading rest point."""
    points = []
    for start, volts in zip(starts, levels):
        pairs = envelope_pwl(bits, volts, start=start).split()
        points += pairs if not points else pairs[2:]
    return " ".join(points)


def recovery(strong_end, packets):
    """Time from the end of the strong packet to the start of the first later packet decoded without error.

    packets holds (start, bit errors) of the weak packets, with None for a
    packet whose data never toggled.
    """
    if not packets:
        raise BenchError("no weak packets to judge")
    clean = [start for start, errors in packets if errors == 0 and start > strong_end]
    if not clean:
        raise BenchError("none of the weak packets decoded without error")
    return min(clean) - strong_end


def main():
    env = environment()
    folder = env["folder"]
    vdd = env["vdd"]
    bits = manchester.sent_bits(SEED)
    length = len(bits) * BIT_S
    strong_end = PACKET_START_S + length
    weak_starts = [strong_end + GAP_S + index * (length + SPACE_S) for index in range(WEAK_PACKETS)]
    starts = [PACKET_START_S, *weak_starts]
    levels = [FULL_SCALE_V * 10 ** (STRONG_DB / 20)] + [FULL_SCALE_V * 10 ** (WEAK_DB / 20)] * WEAK_PACKETS
    stop = weak_starts[-1] + length + BIT_S

    # the system testbench with the sequence in place of its single packet
    body = testbench(env, levels[0], bits, stop, clock_until=EN_RISE_S + CALIBRATION_WINDOW_S, logic="cosim",
                     envelope=packets_pwl(bits, starts, levels))

    waves = folder / "overload.txt"
    deck = f"""* overload: one packet at {STRONG_DB:+g} dB, then {WEAK_PACKETS} at {WEAK_DB:+g} dB
{body}
.control
set num_threads=1
save {SAVED}
tran 2u {stop:.6e} uic
wrdata {waves} {SAVED}
.endc
.end
"""
    run(deck, "overload", folder, timeout_s=6000)
    try:
        data = np.loadtxt(waves)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {waves.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or data[-1, 0] < 0.99 * stop:
        raise BenchError(f"{waves.name} is incomplete")
    time = data[:, 0]
    done = data[:, 3] > vdd / 2
    rising = np.nonzero((time[1:] > EN_RISE_S) & done[1:] & ~done[:-1])[0]
    if not len(rising):
        raise BenchError("cal_done never rose after enable")
    check_search_end(time[rising[0] + 1] - EN_RISE_S)

    packets = []
    for start in starts:
        # data stuck at one level through a packet is a packet lost, not a failed bench
        try:
            figures = measure("manchester", waves, "--threshold", vdd / 2, "--start", start,
                              "--period", BIT_S, "--delay", DECISION_DELAY_S, "--bits", bits)
        except BenchError as error:
            if "no edges" not in str(error):
                raise
            print(f"* packet at {start * 1e3:.4g} ms: data without edges")
            packets.append((start, None))
            continue
        errors = int(figures["bit_errors"])
        print(f"* packet at {start * 1e3:.4g} ms: {errors} bit errors of {len(bits)}")
        packets.append((start, errors))
    print(f"overload_recovery_ms = {recovery(strong_end, packets[1:]) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"overload: {error}")
