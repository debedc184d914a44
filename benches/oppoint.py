"""Inversion and least current of the log-domain devices over a full-scale period, and leakage on rows 1 and 2."""

import os
import sys
from pathlib import Path

import numpy as np

from loads import LOADED_CELLS, loaded_testbench
from tb import ROOT, BenchError, environment, run, settle
from measure import MeasureError
from measure.oppoint import (JUNCTION, OPERATING_POINT, combine, device_vector, diffusions, fingers,
                             junction_current, least_fraction, read_records, subcircuits, worst_inversion)

TONE_HZ = 1e3

# Full scale is the 1% THD amplitude of the linearity bench, in V peak
# differential, from its `signoff sim` runs at each corner on commit 1fe5040
# (schematic). A search here would cost up to eight transients a corner.
FULL_SCALE_V = {"typical": 46.1e-3, "slow_cold": 41.12e-3, "fast_hot": 52.91e-3}

# The sine starts after REST_S at rest, whose last part gives each quiescent,
# and runs PERIODS periods; the last one is judged and the one before it shows
# how far the rms loop still moves.
REST_S = 1e-3
QUIESCENT_S = 0.4e-3
PERIODS = 10
STEP_S = 5e-6
MAX_STEP_S = 2e-6

# ngspice's own default, set so that the junction currents can be read without it
GMIN_S = 1e-12

# log-domain and translinear devices: group, class A, reason, device paths
# Units that share all four nodes with another (the expander units, the rms
# follower units) carry the same operating point and are read once. The
# absolute value and the squarer-divider swing their branches far below rest
# by design, so they are also left out of a second, class-A least current.
DEVICES = [
    ("row 1 terms", True, "the a12 cell: diode, cell and replica; the other two terms of row 1 are tied off",
     ["xf.x1.xp1", "xf.x1.xp2", "xf.x1.xp3"]),
    ("row 2 terms", True, "the a21 cell and a23 on two cells, the second in the damping slot",
     ["xf.x2.xp1", "xf.x2.xp2", "xf.x2.xp3", "xf.x2.xm1", "xf.x2.xm2", "xf.x2.xm3",
      "xf.x2.xd1", "xf.x2.xd2", "xf.x2.xd3"]),
    ("row 3 terms", True, "the a34 and a32 cells; the damping term of row 3 is tied off",
     ["xf.x3.xp1", "xf.x3.xp2", "xf.x3.xp3", "xf.x3.xm1", "xf.x3.xm2", "xf.x3.xm3"]),
    ("row 4 terms", True, "the input cell b4, the a43 cell and the damping a44",
     ["xf.x4.xp1", "xf.x4.xp2", "xf.x4.xp3", "xf.x4.xm1", "xf.x4.xm2", "xf.x4.xm3",
      "xf.x4.xd1", "xf.x4.xd2", "xf.x4.xd3"]),
    ("buffers", True, "each follower's gate-source voltage is the log of its state",
     ["xf.x1.xmf", "xf.x2.xmf", "xf.x3.xmf", "xf.x4.xmf"]),
    ("compressors", True, "the followers of lcomp that take the log of the gm currents, and the vq "
     "reference at their density", ["xf.xlc.xu1", "xf.xlc.xn1", "xf.xlc.xq1"]),
    ("expanders", True, "one of each group of oex units and the unit diode at vq",
     ["xf.xo.xd", "xf.xo.xa1", "xf.xo.xb1", "xf.xo.xf1", "xf.xo.xc1", "xf.xo.xe1", "xf.xo.xg1"]),
    ("absolute value", False, "the cross-coupled quad of absv and its output pair",
     ["xa.xma", "xa.xm3", "xa.xm4", "xa.xmb", "xa.xma2", "xa.xmb2"]),
    ("squarer-divider and low-pass", False, "the three translinear pairs of rms; the state of the "
     "low-pass is the gate of xm2 and xf2", ["xr.xm1", "xr.xm2", "xr.xd2", "xr.xf2", "xr.xf3a",
                                             "xr.xch"]),
]

# cells of the testbench whose devices are read, and their instances
PLACED = [("bpf", "xf"), ("absv", "xa"), ("rms", "xr")]

STATE_NETS = ["xf.x1.c", "xf.b1", "xf.x2.c", "xf.b2"]
A21_TERM = "xf.x2.xm1"

# 16 by 16 um, as row 2's term devices
CHECK_DEVICE = "w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58"
CHECK_VOLTS = 0.4
# drain and gate of the floor device, whose source sits at CHECK_VOLTS, for
# under a pA at typical, about 10^4 below the terms
FLOOR_VOLTS = (0.9, 0.55)


def with_filter(text):
    return "\n".join([text, (ROOT / "cells" / "bpf.spice").read_text()])


def circuit(text):
    """Drains and sources of the filter, absolute value and rms cells as the testbench places them."""
    found = []
    for cell, instance in PLACED:
        found += diffusions(text, cell, instance)
    return sorted(found)


def netlist_check(env):
    """Fingers and model of each probed device, and the junctions on the state nets, of the netlist simulated.

    A drawn cell renumbers its devices and splits some in parallel fingers,
    which fingers() finds from the schematic cell by their nets. Also tells
    whether the netlist simulated is the schematic itself.
    """
    simulated_text = with_filter(Path(env["netlist"]).read_text())
    schematic_text = with_filter("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LOADED_CELLS))
    simulated, schematic = subcircuits(simulated_text), subcircuits(schematic_text)
    top = {instance: cell for cell, instance in PLACED}
    models = {path: model for path, _, model, _ in circuit(schematic_text)}
    groups = {path: fingers(simulated, schematic, path, top) for _, _, _, paths in DEVICES for path in paths}
    junctions = [entry for entry in circuit(simulated_text) if entry[3] in STATE_NETS]
    bare = [net for net in STATE_NETS if net not in {entry[3] for entry in junctions}]
    if bare:
        raise BenchError(f"no diffusion found on {', '.join(bare)}")
    return groups, models, junctions, circuit(simulated_text) == circuit(schematic_text)


def tone(env, initial, amplitude, devices, junction_devices):
    folder = env["folder"]
    points = folder / "points.txt"
    junctions = folder / "junctions.txt"
    stop = REST_S + PERIODS / TONE_HZ
    point_vectors = [device_vector(path, quantity, model) for path, model in devices
                     for quantity in OPERATING_POINT]
    junction_vectors = [device_vector(path, quantity, model) for path, model in junction_devices
                        for quantity in JUNCTION]
    deck = f"""* operating points over a 1 kHz tone of {amplitude * 1e3:.4g} mV peak
{loaded_testbench(env, input_line=f"vin inp inm sin(0 {amplitude:.6e} {TONE_HZ:.6e} {REST_S:.6e})")}
.include {initial}
.options klu gmin={GMIN_S:.3g}
.control
set num_threads=1
save {' '.join(point_vectors + junction_vectors)}
tran {STEP_S:.3g} {stop:.6e} 0 {MAX_STEP_S:.3g} uic
linearize
wrdata {points} {' '.join(point_vectors)}
wrdata {junctions} {' '.join(junction_vectors)}
.endc
.end
"""
    run(deck, "tone", folder)
    return points, junctions


def model_check(env):
    """Junction leakage of one device as drawn, doubled and bare, and the same device's floor of IC.

    The floor is the inversion coefficient that the EKV form reads deep in
    weak inversion, which the kit's BSIM4 cards do not bring to zero. Drain
    and source of the first three sit at CHECK_VOLTS with the gate and body at
    0 V, so only the junctions conduct. Without areas BSIM4 falls back to a
    saturation current of 1e-14 A a junction, so a figure near that one is no
    leakage of the drawn device. The sidewall under the gate edge does not
    count, so doubling the areas and perimeters more than doubles the current.
    """
    folder = env["folder"]
    junctions = folder / "junction_check.txt"
    floor = folder / "floor_check.txt"
    doubled = " ".join(f"{key}={value}" if key in ("w", "l") else f"{key}={2 * float(value):.6g}"
                       for key, value in (pair.split("=") for pair in CHECK_DEVICE.split()))
    bare = " ".join(pair for pair in CHECK_DEVICE.split() if pair.split("=")[0] in ("w", "l"))
    paths = ["xdrawn", "xdoubled", "xbare"]
    junction_vectors = [device_vector(path, quantity) for path in paths for quantity in JUNCTION]
    floor_vectors = [device_vector("xfloor", quantity) for quantity in OPERATING_POINT]
    deck = f"""* junction leakage and weak-inversion floor of one device
.include {env['header']}
.options gmin={GMIN_S:.3g}
vj j 0 {CHECK_VOLTS}
xdrawn j 0 j 0 sky130_fd_pr__nfet_01v8 {CHECK_DEVICE}
xdoubled j 0 j 0 sky130_fd_pr__nfet_01v8 {doubled}
xbare j 0 j 0 sky130_fd_pr__nfet_01v8 {bare}
vfd fd 0 {FLOOR_VOLTS[0]}
vfg fg 0 {FLOOR_VOLTS[1]}
xfloor fd fg j 0 sky130_fd_pr__nfet_01v8 {CHECK_DEVICE}
.control
set num_threads=1
save {' '.join(junction_vectors + floor_vectors)}
tran 0.1u 1u
wrdata {junctions} {' '.join(junction_vectors)}
wrdata {floor} {' '.join(floor_vectors)}
.endc
.end
"""
    run(deck, "model_check", folder)
    _, records = read_records(junctions, paths, JUNCTION)
    leak = {path: float(junction_current(records[path], "d", GMIN_S)[-1]
                        + junction_current(records[path], "s", GMIN_S)[-1]) for path in paths}
    drawn, twice, bare = leak["xdrawn"], leak["xdoubled"], leak["xbare"]
    if not drawn < 0:
        raise BenchError(f"junctions with their areas give {drawn:.4g} A at {CHECK_VOLTS} V reverse bias")
    if not (twice / drawn > 1.5 and abs(drawn - bare) > 0.1 * abs(drawn)):
        raise BenchError(f"junction currents do not follow their areas: {drawn:.4g} A as drawn, "
                         f"{twice:.4g} A doubled, {bare:.4g} A without areas")
    time, records = read_records(floor, ["xfloor"], OPERATING_POINT)
    floor_current = float(records["xfloor"]["id"][-1])
    _, floor_inversion = worst_inversion(time, records, env["temp"], (time[0], time[-1]))
    return (drawn, twice, bare), (floor_current, floor_inversion)


def group_figures(time, records, temp_c, rest, window):
    """Worst inversion and least current of each group of DEVICES, as printable lines."""
    lines = []
    for group, _, _, paths in DEVICES:
        part = {path: records[path] for path in paths}
        inversion_device, inversion = worst_inversion(time, part, temp_c, window)
        least_device, least = least_fraction(time, part, rest, window)
        lines.append(f"* {group}: IC up to {inversion:.3g} ({inversion_device}), least current "
                     f"{least:.3g} of quiescent ({least_device})")
    return lines


def main():
    env = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in FULL_SCALE_V:
        raise BenchError(f"no full scale for corner '{corner}'")
    amplitude = FULL_SCALE_V[corner]
    folder = env["folder"]

    groups, models, junctions, schematic = netlist_check(env)
    devices = [(part, models[path]) for path, parts in groups.items() for part in parts]
    junction_devices = sorted({(path, model) for path, _, model, _ in junctions})

    nodeset = settle(env, lambda cal: loaded_testbench(env, cal=cal), "settle")
    initial = folder / "settled.ic"
    initial.write_text(nodeset.read_text().replace(".nodeset", ".ic"))
    points, junction_file = tone(env, initial, amplitude, devices, junction_devices)

    time, parts = read_records(points, [path for path, _ in devices], OPERATING_POINT)
    records = combine(parts, groups)
    end = time[-1]
    last = (end - 1 / TONE_HZ, end)
    before = (end - 2 / TONE_HZ, end - 1 / TONE_HZ)
    rest = (REST_S - QUIESCENT_S, REST_S)
    worst_device, worst = worst_inversion(time, records, env["temp"], last)
    least_device, least = least_fraction(time, records, rest, last)
    _, previous_worst = worst_inversion(time, records, env["temp"], before)
    _, previous_least = least_fraction(time, records, rest, before)
    class_a = {path: records[path] for _, kept, _, paths in DEVICES if kept for path in paths}
    class_a_device, class_a_least = least_fraction(time, class_a, rest, last)

    junction_time, junction_records = read_records(junction_file, [path for path, _ in junction_devices],
                                                   JUNCTION)
    rest_inside = (junction_time >= rest[0]) & (junction_time <= rest[1])
    leakage = {net: 0.0 for net in STATE_NETS}
    conductance = 0.0
    for path, terminal, _, net in junctions:
        record = junction_records[path]
        current = junction_current(record, terminal, GMIN_S)[rest_inside]
        leakage[net] += float(np.mean(np.abs(current)))
        reported = record["ibd" if terminal == "d" else "ibs"][rest_inside]
        conductance += float(np.mean(np.abs(reported - current)))
    a21 = float(np.mean(records[A21_TERM]["id"][(time >= rest[0]) & (time <= rest[1])]))
    total = sum(leakage.values())

    (drawn, twice, bare), (floor_current, floor_inversion) = model_check(env)

    drawn_rows = sorted({path.split(".")[1] for path, parts in groups.items() if parts != [path]})
    if schematic:
        print("* figures from the schematic: the netlist simulated holds the cells of cells/*.spice")
    else:
        print(f"* figures from {env['netlist']}, with the extracted rows of xf.{', xf.'.join(drawn_rows)} "
              f"and the schematic of the other cells")
    print(f"* 1 kHz sine of {amplitude * 1e3:.4g} mV peak differential, period {PERIODS} judged, "
          f"quiescents from {rest[0] * 1e3:.3g} to {rest[1] * 1e3:.3g} ms at rest")
    print(f"* worst inversion: {worst_device}, IC {worst:.4g}; {previous_worst:.4g} in the period before")
    print(f"* least branch: {least_device}, {least:.4g} of its quiescent; {previous_least:.4g} "
          f"in the period before")
    print(f"* least class-A branch (absolute value and rms left out): {class_a_device}, {class_a_least:.4g}")
    for line in group_figures(time, records, env["temp"], rest, last):
        print(line)
    for net, value in leakage.items():
        print(f"* junction leakage on {net}: {value * 1e12:.4g} pA")
    print(f"* gmin across the same {len(junctions)} junctions: {conductance * 1e12:.4g} pA, not counted")
    print(f"* a21 term {A21_TERM} at rest: {a21 * 1e9:.4g} nA")
    print(f"* junction check, 16 by 16 um nfet_01v8 at {CHECK_VOLTS} V: {drawn * 1e12:.4g} pA as drawn, "
          f"{twice * 1e12:.4g} pA doubled, {bare * 1e12:.3g} pA without areas")
    print(f"* weak-inversion floor of the form: IC {floor_inversion:.3g} on the same device at "
          f"{floor_current * 1e12:.3g} pA")
    print(f"worst_inversion = {worst:.4g}")
    print(f"least_branch_fraction = {least:.4g}")
    print(f"leakage_fraction_pct = {100 * total / a21:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        sys.exit(f"oppoint: {error}")
