"""Average supply current of the whole detector after calibration, by block, and in standby."""

import os
import re
import sys

import numpy as np

from tb import (CALIBRATION_WINDOW_S, KIT_CELLS, LOGIC_CELLS, LOGIC_LOAD_F, LOGIC_OUTPUTS, LOGIC_PINS, ROOT,
                BenchError, clock_source, environment, iref_amps, run)
from system import EN_RISE_S, testbench

SETTLED_S = 3e-3
WINDOW_S = 1e-3
STANDBY_SETTLED_S = 1e-3
STANDBY_WINDOW_S = 1e-3
SUM_TOLERANCE = 1e-3
# The whole circuit runs with the logic co-simulated, and the logic's own
# current comes from the synthesised netlist alone on the same clock, enable
# and reset, with cmpo held low. With the logic as transistors in the whole
# circuit the two runs took about 25 CPU minutes.
LOGIC_BLOCK = "logic"
# hysteresis current, read in the comparator's input diode
IHYS = "@m.xdut.xc.xnh.msky130_fd_pr__nfet_01v8[id]"

# blocks with their own vdd pin, by instance
TOP_SUPPLIES = {"xsw": "calsw", "xb": "bias", "xa": "absv", "xr": "rms", "xc": "cmp", "xl": "logic"}
FILTER_SUPPLIES = {"xgm": "gm", "xlc": "lcomp", "x1": "ldi1", "x2": "ldi2", "x3": "ldi3", "x4": "ldi4",
                   "xo": "oex"}
FILTER_BLOCKS = tuple(FILTER_SUPPLIES.values())
# The trim dac has no vdd pin. Its current arrives through the bias output itdac.
NO_SUPPLY = {"xt": "tdac"}
BIAS = "xb"
FILTER = "xf"
BIAS_INPUTS = ("vdd", "vss", "iref", "en", "cal")


def subcircuit_ports(*paths):
    ports = {}
    for path in paths:
        for line in joined_lines(path.read_text()):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line, ports):
    """Instance name, its nodes, its cell, the cell's port names and the parameters, of one x line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    name, nodes, cell = plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower()
    if cell not in ports:
        raise BenchError(f"{name}: no subcircuit {cell}")
    if len(nodes) != len(ports[cell]):
        raise BenchError(f"{name}: {len(nodes)} nodes against {len(ports[cell])} ports of {cell}")
    return name, nodes, cell, ports[cell], parameters


def split_supplies(text, subcircuit, supplies, ports, fed=(), no_supply=None, feeders=(), keep=()):
    """Copy of one subcircuit with a 0 V source in each block's vdd pin and in each pin fed by the bias.

    supplies maps an instance to its block. Instances in no_supply have no vdd
    pin, the pins of feeders on the fed nets are left alone, and instances in
    keep are left whole. Returns the copy, the vdd sources
    as {block: source}, the bias sources as {(net, block): source}, and the
    nodes of each kept instance.
    """
    no_supply = no_supply or {}
    lines = joined_lines(text)
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] == [".subckt", subcircuit]]
    if len(heads) != 1:
        raise BenchError(f"{len(heads)} definitions of {subcircuit}")
    supply_sources, bias_sources, kept, found = {}, {}, {}, set()
    added = []
    index = heads[0] + 1
    while not lines[index].lower().startswith(".ends"):
        line = lines[index]
        if not line.lower().startswith("x"):
            index += 1
            continue
        name, nodes, cell, cell_ports, parameters = instance(line, ports)
        found.add(name)
        if name in keep:
            kept[name] = (nodes, cell_ports)
            index += 1
            continue
        if name in supplies:
            block = supplies[name]
            places = [place for place, node in enumerate(nodes) if node == "vdd"]
            if len(places) != 1 or cell_ports[places[0]] != "vdd":
                raise BenchError(f"{name}: vdd is not one pin named vdd")
            nodes[places[0]] = f"vdd_{block}"
            supply_sources[block] = f"vsupply_{block}"
            added.append(f"vsupply_{block} vdd vdd_{block} 0")
        elif name in no_supply:
            block = no_supply[name]
            if "vdd" in nodes:
                raise BenchError(f"{name} has a vdd pin")
        else:
            raise BenchError(f"{subcircuit}: instance {name} is in no block")
        for place, node in enumerate(nodes):
            if node in fed and name not in feeders:
                source = f"vbias_{node}_{block}"
                if (node, block) in bias_sources:
                    raise BenchError(f"{name}: bias net {node} on two pins")
                bias_sources[(node, block)] = source
                added.append(f"{source} {node} {node}_{block} 0")
                nodes[place] = f"{node}_{block}"
        lines[index] = " ".join([name, *nodes, cell, *parameters])
        index += 1
    missing = (set(supplies) | set(no_supply) | set(feeders) | set(keep)) - found
    if missing:
        raise BenchError(f"{subcircuit}: no instance {', '.join(sorted(missing))}")
    lines[index:index] = ["", "* supply split", *added]
    return "\n".join(lines) + "\n", supply_sources, bias_sources, kept


def split_circuit(folder):
    """Top level and filter with split supplies, written to folder, and the sources to read.

    Sources are named by their path from the testbench, for i() vectors.
    """
    cells = sorted((ROOT / "cells").glob("*.spice"))
    ports = subcircuit_ports(*cells, LOGIC_CELLS)

    top_text = (ROOT / "cells" / "avelog.spice").read_text()
    bias_nodes = [line for line in joined_lines(top_text) if line.lower().startswith(f"{BIAS} ")]
    if len(bias_nodes) != 1:
        raise BenchError(f"{len(bias_nodes)} bias instances in avelog")
    _, nodes, _, bias_ports, _ = instance(bias_nodes[0], ports)
    fed = {node for node, port in zip(nodes, bias_ports) if port not in BIAS_INPUTS}
    top, top_supplies, top_bias, kept = split_supplies(
        top_text, "avelog", TOP_SUPPLIES, ports, fed, NO_SUPPLY, feeders=(BIAS,), keep=(FILTER,))

    filter_nodes, filter_ports = kept[FILTER]
    filter_fed = {port for node, port in zip(filter_nodes, filter_ports) if node in fed}
    bpf, filter_supplies, filter_bias, _ = split_supplies(
        (ROOT / "cells" / "bpf.spice").read_text(), "bpf", FILTER_SUPPLIES, ports, filter_fed)

    filter_received = {net for net, _ in filter_bias}
    received = {net for net, _ in top_bias} | {
        node for node, port in zip(filter_nodes, filter_ports) if port in filter_received}
    if fed - received:
        raise BenchError(f"bias outputs {', '.join(sorted(fed - received))} reach no block")

    (folder / "avelog_split.spice").write_text(top)
    (folder / "bpf_split.spice").write_text(bpf)
    supply = {block: f"i(v.xdut.{source})" for block, source in top_supplies.items()}
    supply.update({block: f"i(v.xdut.xf.{source})" for block, source in filter_supplies.items()})
    bias = {key: f"i(v.xdut.{source})" for key, source in top_bias.items()}
    bias.update({key: f"i(v.xdut.xf.{source})" for key, source in filter_bias.items()})
    return supply, bias


def split_testbench(text, folder):
    """The testbench with the split top level and filter in place of the signed-off ones."""
    for name in ("bpf", "avelog"):
        line = f".include {ROOT / 'cells' / name}.spice"
        if text.count(line + "\n") != 1:
            raise BenchError(f"{name}.spice is not included once")
        text = text.replace(line + "\n", f".include {folder / name}_split.spice\n")
    return text


def standby_testbench(text):
    text, count = re.subn(r"^ven ens 0 pwl\(.*\)$", "ven ens 0 0", text, flags=re.M)
    if count != 1:
        raise BenchError("no enable source to hold low")
    return text


def measures(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise BenchError(f"measure {name} failed")
        values[name] = float(found.group(1))
    return values


def average_lines(vectors, start, stop):
    return "\n".join(f"meas tran {name} avg {vector} from={start:.6e} to={stop:.6e}"
                     for name, vector in vectors.items())


def block_table(currents, idd, iref):
    """Block currents in uA from the measured source currents, checked against idd."""
    supply = {block: value for (kind, block), value in currents.items() if kind == "supply"}
    total = sum(supply.values()) + iref
    if abs(total - idd) > SUM_TOLERANCE * abs(idd):
        raise BenchError(f"blocks add up to {total * 1e6:.6g} uA against idd {idd * 1e6:.6g} uA")
    fed = {}
    for (kind, key), value in currents.items():
        if kind == "bias":
            fed[key[1]] = fed.get(key[1], 0.0) + value
    figures = {f"supply_{block}_ua": value * 1e6 for block, value in sorted(supply.items())}
    figures["supply_filter_ua"] = sum(supply[block] for block in FILTER_BLOCKS) * 1e6
    figures["supply_iref_ua"] = iref * 1e6
    figures.update({f"bias_to_{block}_ua": value * 1e6 for block, value in sorted(fed.items())})
    figures["bias_to_filter_ua"] = sum(fed.get(block, 0.0) for block in FILTER_BLOCKS) * 1e6
    figures["bias_own_ua"] = (supply["bias"] - sum(fed.values())) * 1e6
    return figures


def logic_current(env, stop, settled, enabled, name):
    """Average supply current of the synthesised logic alone from settled to stop, in A."""
    vdd = env["vdd"]
    enable = f"pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + 20e-9} {vdd})" if enabled else "0"
    pins = {"vdd": "vdd", "vss": "0", "clk": "clk", "rst_n": "rst_n", "en": "en", "cmpo": "cmpo"}
    nodes = " ".join(pins.get(pin, pin) for pin in LOGIC_PINS)
    loads = "\n".join(f"c{pin} {pin} 0 {LOGIC_LOAD_F:.3g}" for pin in LOGIC_OUTPUTS)
    deck = f"""* calibration logic alone, en {'raised' if enabled else 'low'}
.include {env['header']}
.include {os.path.expandvars(KIT_CELLS)}
.include {LOGIC_CELLS}
.options trtol=1
vlogic vdd 0 {vdd}
{clock_source(vdd, stop, EN_RISE_S + CALIBRATION_WINDOW_S if enabled else 0)}
rclk clks clk 1k
ven ens 0 {enable}
ren ens en 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k
vcmpo cmpo 0 0
xl {nodes} cal_ctrl
{loads}
.control
set num_threads=1
save i(vlogic)
tran 2u {stop:.6e} uic
meas tran idd_avg avg i(vlogic) from={settled:.6e} to={stop:.6e}
.endc
.end
"""
    return -measures(run(deck, name, env["folder"]), ["idd_avg"])["idd_avg"]


def main():
    env = environment()
    folder = env["folder"]
    supply, bias = split_circuit(folder)
    vectors = {f"s_{block}": vector for block, vector in supply.items()}
    vectors.update({f"b_{net}_{block}": vector for (net, block), vector in bias.items()})

    waves = folder / "supply.txt"
    stop = SETTLED_S + WINDOW_S
    body = split_testbench(testbench(env, 0.0, "", stop, logic="cosim"), folder)
    deck = f"""* supply current by block, no input
{body}
.control
set num_threads=1
save i(vdd) v(cal_done) {IHYS} {' '.join(vectors.values())}
tran 2u {stop:.6e} uic
meas tran idd_avg avg i(vdd) from={SETTLED_S:.6e} to={stop:.6e}
meas tran ihys_avg avg {IHYS} from={SETTLED_S:.6e} to={stop:.6e}
{average_lines(vectors, SETTLED_S, stop)}
wrdata {waves} v(cal_done)
.endc
.end
"""
    log = run(deck, "supply", folder)
    done = np.loadtxt(waves)
    if not (done[done[:, 0] >= SETTLED_S, 1] > env["vdd"] / 2).all():
        raise BenchError("cal_done is not high over the averaging window")
    values = measures(log, ["idd_avg", "ihys_avg", *vectors])
    currents = {("supply", block): values[f"s_{block}"] for block in supply}
    currents.update({("bias", key): values[f"b_{key[0]}_{key[1]}"] for key in bias})
    if abs(currents[("supply", LOGIC_BLOCK)]) > 1e-12:
        raise BenchError(f"the co-simulated logic draws {currents[('supply', LOGIC_BLOCK)]:.4g} A")
    logic = logic_current(env, stop, SETTLED_S, True, "logic")
    currents[("supply", LOGIC_BLOCK)] = logic
    idd = -values["idd_avg"] + logic
    table = block_table(currents, idd, iref_amps(env["temp"]))

    standby_stop = STANDBY_SETTLED_S + STANDBY_WINDOW_S
    deck = f"""* supply current with en held low
{standby_testbench(split_testbench(testbench(env, 0.0, "", standby_stop, logic="cosim"), folder))}
.control
set num_threads=1
save i(vdd)
tran 2u {standby_stop:.6e} uic
meas tran idd_avg avg i(vdd) from={STANDBY_SETTLED_S:.6e} to={standby_stop:.6e}
.endc
.end
"""
    standby = -measures(run(deck, "standby", folder), ["idd_avg"])["idd_avg"]
    standby += logic_current(env, standby_stop, STANDBY_SETTLED_S, False, "logic_standby")

    print(f"ihys_idle_na = {values['ihys_avg'] * 1e9:.4g}")
    print(f"idd_ua = {idd * 1e6:.4g}")
    for name, value in table.items():
        print(f"{name} = {value:.4g}")
    print(f"idd_standby_na = {standby * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"supply: {error}")
