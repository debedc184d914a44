"""Phase margin of every feedback loop, by double injection at a gate inside the loop."""

import re
import sys

import numpy as np

from tb import ROOT, STATES, BenchError, environment, iref_amps, run, settle

START_HZ = 0.1
STOP_HZ = 1e9
POINTS_PER_DECADE = 30

# cell, probe tag, devices whose gate is moved to the receiving side, driving node;
# a device is a name, or its drain where an extracted cell renumbers its devices
PROBES = [
    ("ldi", "buffer", [("drain", "b")], "ibuf"),
    ("lcomp", "up", ["xu2"], "iup"),
    ("lcomp", "un", ["xn2"], "iun"),
    ("lcomp", "vq", ["xq2"], "iq"),
    ("lcomp", "cq", ["xrk"], "ir"),
    ("absv", "follower", ["xs2"], "ib2"),
    ("absv", "return", ["xpb2"], "pb"),
    ("rms", "s1", ["xs1"], "ib4"),
    ("rms", "s2", ["xh2"], "iin2"),
    ("rms", "s3", ["xh3"], "ib"),
    ("rms", "state", ["xm2", "xf2"], "gc"),
    ("cmp", "equalise", ["xp1"], "sum"),
]

# cal and eq levels of each operating state
# cal, boost and eq; the boost ends before the search, so the comparator equalises unboosted
CONDITIONS = {"run": (False, False, False), "boost": (True, True, False), "equalise": (True, False, True)}

# The comparator's hysteresis loop is positive feedback by design, so it has no margin to judge.
LOOPS = [
    ("row 1 buffer", "xf.x1", "ldi", "buffer", "run"),
    ("row 2 buffer", "xf.x2", "ldi", "buffer", "run"),
    ("row 3 buffer", "xf.x3", "ldi", "buffer", "run"),
    ("row 4 buffer", "xf.x4", "ldi", "buffer", "run"),
    ("compressor of iup", "xf.xlc", "lcomp", "up", "run"),
    ("compressor of iun", "xf.xlc", "lcomp", "un", "run"),
    ("quiescent reference vq", "xf.xlc", "lcomp", "vq", "run"),
    ("integrator rest level cq", "xf.xlc", "lcomp", "cq", "run"),
    ("absv follower at s2", "xa", "absv", "follower", "run"),
    ("absv return of ib to x", "xa", "absv", "return", "run"),
    ("rms follower at s1", "xr", "rms", "s1", "run"),
    ("rms follower at s2", "xr", "rms", "s2", "run"),
    ("rms follower at s3", "xr", "rms", "s3", "run"),
    ("rms state loop through gc", "xr", "rms", "state", "run"),
    ("row 1 buffer during the calibration boost", "xf.x1", "ldi", "buffer", "boost"),
    ("row 2 buffer during the calibration boost", "xf.x2", "ldi", "buffer", "boost"),
    ("comparator equalise loop", "xc", "cmp", "equalise", "equalise"),
]


def split_cells(text):
    cells = {}
    for block in re.findall(r"^\.subckt\s.*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I):
        cells[block.split()[1].lower()] = block
    return cells


def probe_cells(cells, cell):
    """The cell itself, or each drawn row of it (ldi1 to ldi4 for ldi)."""
    if cell in cells:
        return [cell]
    rows = sorted(name for name in cells if re.fullmatch(rf"{cell}\d+", name))
    if not rows:
        raise BenchError(f"cell {cell} is not in the netlist")
    return rows


def receiving(fields, device, node):
    """Whether an instance line is one of the probe's devices: by name, or by drain and gate."""
    if isinstance(device, str):
        return fields[0].lower() == device
    return len(fields) > 3 and fields[1].lower() == device[1] and fields[2].lower() == node


def insert_probe(block, tag, devices, node):
    """Move the receiving gates to a new node, joined to the old one by a 0 V and a 0 A source."""
    loop_node = f"{node}_{tag}"
    lines = block.splitlines()
    found = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm":
            continue
        for number, device in enumerate(devices):
            if receiving(fields, device, node):
                if fields[2].lower() != node:
                    raise BenchError(f"gate of {fields[0]} is {fields[2]}, not {node}")
                fields[2] = loop_node
                lines[index] = " ".join(fields)
                found.add(number)
    if len(found) != len(devices):
        raise BenchError(f"devices {devices} not all found for probe {tag}")
    lines[-1:-1] = [f"vloop_{tag} {loop_node} {node} dc 0 ac 0",
                    f"iloop_{tag} 0 {loop_node} dc 0 ac 0"]
    return "\n".join(lines)


def probed_netlist(env):
    text = re.sub(r"\n\+", " ", open(env["netlist"]).read())
    cells = split_cells(text)
    for cell, tag, devices, node in PROBES:
        for name in probe_cells(cells, cell):
            cells[name] = insert_probe(cells[name], tag, devices, node)
    path = env["folder"] / "probed.spice"
    path.write_text("* cells with loop probes\n" + "\n\n".join(cells.values()) + "\n")
    return path


def analog_instances():
    """Every instance of the top level but the logic, on ground in place of vss."""
    text = (ROOT / "cells" / "avelog.spice").read_text()
    match = re.search(r"^\.subckt\s+avelog\b.*?$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise BenchError("no avelog subcircuit in cells/avelog.spice")
    lines = []
    for line in re.sub(r"\n\+", " ", match.group(1)).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[-1] == "cal_ctrl":
            continue
        lines.append(" ".join("0" if field == "vss" else field for field in fields))
    return "\n".join(lines)


def testbench(env, netlist, cal="0", eq="0"):
    """The analog top level with the logic outputs from sources; the boost starts at the level of cal."""
    vdd = env["vdd"]
    return f"""
.include {env['header']}
.include {netlist}
.include {ROOT / 'cells' / 'bpf.spice'}
vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}
ven en 0 {vdd}

* logic outputs, mid trim code
vcal cal 0 {cal}
vboost boost 0 {cal}
bdone cal_done 0 v = {vdd} - v(cal)
veq eq 0 {eq}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* inputs at the common mode through 100 kOhm
vcm cm 0 0.5
rp cm inp 100k
rn cm inn 100k

{analog_instances()}

* synchroniser input of the calibration logic
ccmpo cmpo 0 2f
"""


def control(env, folder):
    vdd = env["vdd"]
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    lines = ["set num_threads=1", "set wr_singlescale"]
    saves = []
    state = "run"
    for number, (_, path, cell, tag, wanted) in enumerate(LOOPS):
        if wanted != state:
            cal, boost, eq = CONDITIONS[wanted]
            lines += [f"alter @vcal[dc]={vdd if cal else 0}", f"alter @vboost[dc]={vdd if boost else 0}",
                      f"alter @veq[dc]={vdd if eq else 0}"]
            state = wanted
        probe = next(node for c, t, _, node in PROBES if (c, t) == (cell, tag))
        source = f"v.{path}.vloop_{tag}"
        current = f"i.{path}.iloop_{tag}"
        receiving = f"v({path}.{probe}_{tag})"
        saves += [name for name in (receiving, f"{source}#branch") if name not in saves]
        lines += [
            f"alter @{source}[acmag]=1",
            sweep,
            f"wrdata {folder / f'loop{number}_v.txt'} {receiving}",
            f"alter @{source}[acmag]=0",
            f"alter @{current}[acmag]=1",
            sweep,
            f"wrdata {folder / f'loop{number}_i.txt'} i({source})",
            f"alter @{current}[acmag]=0",
            "destroy all",
        ]
    return "\n".join(["save " + " ".join(saves)] + lines)


def complex_column(path):
    try:
        data = np.loadtxt(path)
    except OSError:
        raise BenchError(f"no data in {path.name}") from None
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10:
        raise BenchError(f"garbled data in {path.name}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_gain(folder, number):
    frequency, receiving = complex_column(folder / f"loop{number}_v.txt")
    other, current = complex_column(folder / f"loop{number}_i.txt")
    if len(other) != len(frequency):
        raise BenchError(f"sweeps of loop {number} differ")

    # double injection, exact for a bilateral break
    # (Middlebrook, Measurement of loop gain in feedback systems)
    voltage_ratio = (1 - receiving) / receiving
    current_ratio = current / (1 - current)
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return frequency, gain


def phase_margin(frequency, gain):
    """Worst margin over the downward unity crossings, or None when the gain never reaches 1."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise BenchError("loop gain is not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[-1] >= 1:
        raise BenchError(f"loop gain still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")
    crossings = []
    for k in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        span = np.log(magnitude[k + 1]) - np.log(magnitude[k])
        fraction = -np.log(magnitude[k]) / span
        at = np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k]))
        # the integrators of the filter shift the phase far below the crossing, so wrap the margin
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append(((margin + 180) % 360 - 180, at))
    if not crossings:
        return None, magnitude.max()
    return min(crossings), magnitude.max()


def state_holds(nodeset):
    """Tie each state capacitor to its settled voltage through 1e18 H for the operating point.

    Newton otherwise finds a saturated solution even from the nodeset. At the
    lowest frequency of the sweep the inductors are still 1e6 times the
    impedance of the capacitors, so the loop gains are unaffected.
    """
    settled = {}
    for line in nodeset.read_text().splitlines():
        match = re.match(r"\.nodeset v\((\S+)\) = (\S+)", line)
        if match:
            settled[match.group(1)] = float(match.group(2))
    lines = []
    for number, state in enumerate(STATES, 1):
        if state not in settled:
            raise BenchError(f"no settled voltage for {state}")
        lines += [f"lhold{number} {state} hold{number} 1e18",
                  f"vhold{number} hold{number} 0 {settled[state]}"]
    return "\n".join(lines)


def main():
    env = environment()
    folder = env["folder"]
    netlist = probed_netlist(env)
    nodeset = settle(env, lambda cal: testbench(env, netlist, cal=cal), "settle")

    deck = f"""* loop gains
{testbench(env, netlist)}
.include {nodeset}
{state_holds(nodeset)}
.control
{control(env, folder)}
.endc
.end
"""
    log = run(deck, "loops", folder)
    if "source stepping failed" in log or "Transient op" in log:
        raise BenchError("the operating point did not converge, see loops.log")

    for number, (name, *_) in enumerate(LOOPS):
        frequency, gain = loop_gain(folder, number)
        result, peak = phase_margin(frequency, gain)
        if result is None:
            print(f"* {name}: no unity-gain crossing, peak loop gain {peak:.3g}")
            continue
        margin, crossing = result
        print(f"* {name}: unity gain at {crossing:.4g} Hz")
        print(f"pm_deg = {margin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"stability: {error}")
