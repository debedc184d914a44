"""Shared pieces of the command benches: the filter testbench and ngspice runs."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
BIAS_PINS = ("ibuf1 ibuf2 ibuf3 ibuf4 ip3 im3 ip4 im4 id4 iq ig ir io "
             "icmp itdac iabs1 iabs2 irms1 irms2 irms3 irms4 ip1 ip2 im2 itp itn")
BPF_BIAS = ("itp itn iq ig ir ibuf1 ibuf2 ibuf3 ibuf4 ip1 ip2 im2 ip3 im3 ip4 im4 id4 io")
STATES = ["xf.x1.c", "xf.x2.c", "xf.x3.c", "xf.x4.c"]
CLOCK_HZ = 32768.0
CLOCK_EDGE_S = 20e-9
# A source point every nanosecond from 5 to 19 ns into each clock edge, where
# the kit cells switch. ngspice cuts its step to a tenth of the gap after each
# source point; without them it crossed the switching in steps of 2 to 3.4 ns
# and the flip-flops took wrong states (doc/design_notes.rst, the logic as
# transistors). Points every 2 ns were not enough; every 1 ns was enough at the
# three corners but not over mismatch, hence also trtol=1 in circuit_includes.
CLOCK_POINT_S = 1e-9
CLOCK_POINTS = (5e-9, 19e-9)
# The RTL ends the search 60 cycles after the reset release, 1.811 ms after en.
# The points stop 4 cycles later, because each pointed edge costs about 75 time
# points at trtol=1 and the clock gate is closed by then. A run whose search
# ends later was stepped coarsely and fails (check_search_end).
SEARCH_END_S = 1.811e-3
CALIBRATION_WINDOW_S = SEARCH_END_S + 4 / CLOCK_HZ
LOGIC_CELLS = ROOT / "build" / "cal_ctrl.spice"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_COSIM = ROOT / "build" / "cal_ctrl_cosim.vvp"
LOGIC_PINS = ("vdd vss clk rst_n en cmpo cal boost eq trim4 trim3 trim2 trim1 trim0 cal_done data").split()
LOGIC_INPUTS = ("clk", "rst_n", "en", "cmpo")
LOGIC_OUTPUTS = ("cal", "boost", "eq", "trim4", "trim3", "trim2", "trim1", "trim0", "cal_done", "data")
# two and2 inputs of the logic (1.6 fF each in the kit's Liberty) and its 2 fF wire
LOGIC_LOAD_F = 5.3e-15
# Bridge delays and edges of 1 ns, near those of the kit cells, in place of
# the XSPICE defaults. The logic's own delays come from the kit's unit-delay
# Verilog models.
BRIDGE_DELAY_S = 1e-9


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return dict(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
        )
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def setting(name, default=None):
    """The number in environment variable name, or default where it is unset."""
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise BenchError(f"{name} is not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text}") from None


def iref_amps(temp):
    return 10e-9 * (temp + 273.15) / 300.15


def mid_source(vdd, mid_hold):
    """Value of the source that holds the trim outputs at the mid code over mid_hold, (start, end) in s."""
    if mid_hold is None:
        return "0"
    start, end = mid_hold
    if not 0 < start < end:
        raise BenchError(f"mid-code hold from {start} to {end} s is not a time window")
    return (f"pwl(0 0 {start:.9g} 0 {start + CLOCK_EDGE_S:.9g} {vdd} {end:.9g} {vdd} "
            f"{end + CLOCK_EDGE_S:.9g} 0)")


def cosim_logic(vdd, folder, mid_hold=None, code_step=0):
    """The calibration logic as an Icarus co-simulation of the RTL, a subcircuit with the pins of cal_ctrl.

    Over mid_hold, (start, end) in s if given, the trim outputs hold the mid
    code while the logic keeps its own, and code_step (-1, 0 or 1) moves
    the trim outputs one step from the found code once cal_done is high.
    ngspice lowercases the model line, sim_args too, so the compiled logic
    is named from folder, where ngspice runs (see run), by a path that holds
    no capital letter; an absolute path under a folder with capitals left
    the co-simulator without its file and the run hung.
    """
    if not LOGIC_COSIM.exists():
        raise BenchError(f"{LOGIC_COSIM} is missing; run make cosim")
    compiled = os.path.relpath(LOGIC_COSIM, folder)
    if compiled != compiled.lower():
        raise BenchError(f"{compiled}, the compiled logic seen from {folder}, has capitals, "
                         "which ngspice would lowercase")
    if code_step not in (-1, 0, 1):
        raise BenchError(f"code step {code_step} is not -1, 0 or 1")
    digital_in = " ".join(f"{pin}_d" for pin in (*LOGIC_INPUTS, "mid", "up", "down"))
    digital_out = " ".join(f"{pin}_d" for pin in LOGIC_OUTPUTS)
    return f"""
.subckt cal_ctrl {' '.join(LOGIC_PINS)}
vmid mid vss {mid_source(vdd, mid_hold)}
vup up vss {vdd if code_step > 0 else 0}
vdown down vss {vdd if code_step < 0 else 0}
ccmpo cmpo vss {LOGIC_LOAD_F:.3g}
ain [{' '.join(LOGIC_INPUTS)} mid up down] [{digital_in}] logic_in
alogic [{digital_in}] [{digital_out}] logic_core
aout [{digital_out}] [{' '.join(LOGIC_OUTPUTS)}] logic_out
.model logic_in adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}
+ rise_delay={BRIDGE_DELAY_S:.3g} fall_delay={BRIDGE_DELAY_S:.3g}
.model logic_out dac_bridge out_low=0 out_high={vdd:.6g} out_undef=0
+ t_rise={BRIDGE_DELAY_S:.3g} t_fall={BRIDGE_DELAY_S:.3g}
.model logic_core d_cosim simulation="ivlng" sim_args=["{compiled}"]
.ends cal_ctrl
"""


def circuit_includes(env, top=True, logic="transistors", mid_hold=None, code_step=0):
    """Models, cells, the calibration logic and the interconnect levels.

    logic is "transistors" for the synthesised netlist on kit standard cells,
    "cosim" for the Icarus co-simulation, or None. With the logic as
    transistors the runs use trtol=1 in place of ngspice's 7, so that the
    truncation error holds the step short where the flip-flops switch: with
    the clock points alone, 4 of 20 mismatch samples still miscounted
    (doc/design_notes.rst). XSPICE sets trtol=1 itself under co-simulation.
    The default sparse solver is used, not KLU, which stalled on the
    extracted integrators with the logic as transistors (doc/design_notes.rst,
    KLU on the drawn integrators).
    """
    if logic not in ("transistors", "cosim", None):
        raise BenchError(f"no logic of kind {logic}")
    lines = [env["header"], env["netlist"]]
    if logic == "transistors":
        lines += [os.path.expandvars(KIT_CELLS), LOGIC_CELLS]
    lines.append(ROOT / "cells" / "bpf.spice")
    if top:
        lines.append(ROOT / "cells" / "avelog.spice")
    text = "\n".join(f".include {line}" for line in lines)
    if logic == "transistors":
        text += "\n.options trtol=1"
    if logic == "cosim":
        text += cosim_logic(env["vdd"], env["folder"], mid_hold, code_step)
    return text


def check_search_end(done_after_en):
    """Fail a run whose search ended after the finely stepped clock edges."""
    if done_after_en > CALIBRATION_WINDOW_S:
        raise BenchError(f"cal_done rose {done_after_en * 1e3:.4g} ms after en, after the clock "
                         f"points end at {CALIBRATION_WINDOW_S * 1e3:.4g} ms, where the logic "
                         f"is not stepped finely enough to trust its count")


def clock_source(vdd, stop, fine_until, delay=0.0, until=math.inf):
    """Clock of CLOCK_EDGE_S linear edges from 0 to vdd, as a PWL source named vclk on node clks.

    Up to fine_until, each edge carries extra points on its straight ramp, so the
    waveform is that of the pulse source but ngspice steps finely through it.
    From the first falling edge after until, the clock stays low.
    """
    if stop <= delay or fine_until < 0 or until <= delay:
        raise BenchError("clock window is empty")
    half = 1 / CLOCK_HZ / 2
    count = int(round((CLOCK_POINTS[1] - CLOCK_POINTS[0]) / CLOCK_POINT_S))
    fine = [CLOCK_POINTS[0] + index * CLOCK_POINT_S for index in range(count + 1)]
    points = [(0.0, 0.0)] if delay > 0 else []
    edge = 0
    while delay + edge * half < stop and not (edge % 2 == 0 and delay + edge * half > until):
        start = delay + edge * half
        low, high = (0.0, vdd) if edge % 2 == 0 else (vdd, 0.0)
        inner = fine if start < fine_until else []
        points.append((start, low))
        points += [(start + offset, low + (high - low) * offset / CLOCK_EDGE_S) for offset in inner]
        points.append((start + CLOCK_EDGE_S, high))
        edge += 1
    lines = "\n".join(f"+ {time:.10e} {value:.6g}" for time, value in points)
    return f"vclk clks 0 pwl(\n{lines}\n+ )"


def run(deck_text, name, folder, timeout_s=1800):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=timeout_s)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text and "meas" not in text:
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return text


def settle(env, make_body, name, stop_ms=20.0, start_volts=0.9):
    """Run the filter from a state near rest and return a nodeset of the settled circuit.

    The integrators leave the operating point ill-conditioned, so Newton finds
    saturated solutions from a cold start. A transient that starts near rest
    settles to the true one, and its node voltages seed the later analyses.
    The first half runs with the calibration boost, as the detector does after
    enable, so that the 50 Hz pair recovers from the start in a few ms.
    """
    folder = env["folder"]
    nodes = folder / f"{name}.nodes"
    # wrnodev lowercases its file name, unlike wrdata, so it is named from the
    # run folder, where ngspice runs, by a name without capitals
    if nodes.name != nodes.name.lower():
        raise BenchError(f"{nodes.name} has capitals, which wrnodev would lowercase")
    ics = " ".join(f"v({state})={start_volts}" for state in STATES)
    boost = f"pwl(0 {env['vdd']} {stop_ms / 2}m {env['vdd']} {stop_ms / 2 + 0.01}m 0)"
    deck = f"""* {name}: settle
{make_body(boost)}
.ic {ics}
.control
set num_threads=1
tran 5u {stop_ms}m uic
wrnodev {nodes.name}
.endc
.end
"""
    run(deck, name, folder)
    if not nodes.exists():
        raise BenchError(f"no node voltages from {name}")
    lines = [line.replace(".ic", ".nodeset", 1) for line in nodes.read_text().splitlines()
             if line.startswith(".ic")]
    if not lines:
        raise BenchError(f"empty node voltages from {name}")
    nodeset = folder / f"{name}.nodeset"
    nodeset.write_text("\n".join(lines) + "\n")
    return nodeset


def measure(module, *arguments):
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"measure.{module} failed: {result.stderr.strip()}")
    return dict(line.split(" = ") for line in result.stdout.strip().splitlines())
