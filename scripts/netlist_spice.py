#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

KIT = "sky130_fd_sc_hd"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_kit_pins(path):
    """Pin order of every .subckt in a kit SPICE library."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    name = name.lstrip("\\").replace(KIT + "__", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def port_bits(name, port):
    """(bit id, node name) for each bit of a port, most significant first."""
    bits = port["bits"]
    if len(bits) == 1:
        return [(bits[0], spice_name(name))]
    offset = port.get("offset", 0)
    indices = [offset + i for i in range(len(bits))]
    if port.get("upto"):
        indices.reverse()
    pairs = sorted(zip(indices, bits), reverse=True)
    return [(bit, f"{spice_name(name)}{index}") for index, bit in pairs]


def convert(netlist, top, kit_pins):
    module = netlist["modules"].get(top)
    if module is None:
        raise ValueError(f"module {top} not in the netlist")

    names = {}
    ports = []
    for name, port in module["ports"].items():
        for bit, node in port_bits(name, port):
            if isinstance(bit, str):
                raise ValueError(f"port {name} is tied to constant {bit}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {node} share one node")
            names[bit] = node
            ports.append(node)
    if "vdd" in ports or "vss" in ports:
        raise ValueError("a signal port is named vdd or vss")

    # internal nodes named after public wires where possible
    taken = set(ports) | {"vdd", "vss"}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            node = spice_name(name if len(net["bits"]) == 1 else f"{name}_{position}")
            if not node or node in taken or net.get("hide_name"):
                node = f"n{bit}"
            names[bit] = node
            taken.add(node)

    directions = {
        kind: {pin: port.get("direction") for pin, port in definition.get("ports", {}).items()}
        for kind, definition in netlist["modules"].items()
    }

    lines = []
    instances = set()
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit_pins:
            raise ValueError(f"cell {name} has type {kind}, which is not a {KIT} cell")
        if name.startswith("$"):
            instance = f"X{spice_name(kind)}_{len(lines)}"
        else:
            instance = "X" + spice_name(name)
        if instance in instances:
            instance = f"{instance}_{len(lines)}"
        instances.add(instance)

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if directions.get(kind, {}).get(pin) != "output":
                    raise ValueError(f"input {pin} of cell {name} is not connected")
                nodes.append(f"{instance[1:]}_{pin.lower()}_open")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"pin {pin} of cell {name} is tied to constant {bits}")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        for pin in cell["connections"]:
            if pin not in kit_pins[kind]:
                raise ValueError(f"cell {name} connects {pin}, which {kind} does not have")
        lines.append(" ".join([instance] + nodes + [kind]))

    return ports, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist from the Yosys write_json command")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="cal_ctrl")
    parser.add_argument("--cells", help="kit SPICE library with the cell subcircuits")
    parser.add_argument("--wire-load-ff", type=float, default=2.0,
                        help="estimated wire load on every net, in fF (0 for none)")
    arguments = parser.parse_args()

    cells = arguments.cells or os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", KIT, "spice", f"{KIT}.spice")
    try:
        kit_pins = read_kit_pins(cells)
        with open(arguments.netlist) as handle:
            netlist = json.load(handle)
        ports, lines = convert(netlist, arguments.top, kit_pins)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"netlist_spice: {error}")
    if not lines:
        sys.exit(f"netlist_spice: module {arguments.top} has no cells")

    text = [
        f"* generated by scripts/netlist_spice.py from {os.path.basename(arguments.netlist)}, not to be edited",
        f"* {len(lines)} {KIT} cells, pins in the order of {os.path.basename(cells)}",
        "",
        " ".join([".subckt", arguments.top, "vdd", "vss"] + ports),
    ]
    text += lines

    # the kit's cell netlists carry no parasitics, and without a load on each net
    # the flip-flops race in ngspice at its default tolerances
    if arguments.wire_load_ff > 0:
        nets = sorted({node for line in lines for node in line.split()[1:-1]} - {"vdd", "vss"})
        text += ["", "* estimated wire loads"]
        text += [f"cw_{net} {net} vss {arguments.wire_load_ff:g}f" for net in nets]
    text += [".ends", ""]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main()
