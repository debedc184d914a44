import re

import numpy as np

from measure import MeasureError
from measure.wrdata import read

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
OPERATING_POINT = ("id", "gm", "gmbs")
JUNCTION = ("ibd", "ibs", "vbs", "vds")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def inversion_coefficient(gm, gmbs, current, temp_c):
    """EKV inversion coefficient of a source-input device from its own operating point.

    The efficiency (gm + gmbs) U_T / I_D is gm n U_T / I_D with n = (gm + gmbs) / gm,
    and equals 2 / (1 + sqrt(1 + 4 IC)), so IC = (1 - e) / e^2. The signal of
    a log-domain cell enters at the source, whose transconductance is
    gm + gmbs, so this form needs no slope factor from elsewhere.
    """
    gm, gmbs, current = (np.asarray(value, dtype=float) for value in (gm, gmbs, current))
    if not (np.all(np.isfinite(gm)) and np.all(np.isfinite(gmbs)) and np.all(np.isfinite(current))):
        raise MeasureError("operating point holds a non-finite value")
    if np.any(current <= 0):
        raise MeasureError("drain current is not positive")
    if np.any(gm <= 0) or np.any(gm + gmbs <= 0):
        raise MeasureError("transconductance is not positive")
    efficiency = (gm + gmbs) * thermal_voltage(temp_c) / current
    return (1 - efficiency) / efficiency ** 2


def device_vector(path, quantity, model="sky130_fd_pr__nfet_01v8"):
    """ngspice name of a quantity of a kit MOS, whose BSIM4 card sits inside the kit's subcircuit."""
    return f"@m.{path}.m{model}[{quantity}]"


def read_records(path, devices, quantities):
    """Time and, for each device, a dict of its quantities, from a wrdata file in device-major order."""
    time, values = read(path)
    expected = len(devices) * len(quantities)
    if values.shape[1] != expected:
        raise MeasureError(f"{path}: {values.shape[1]} vectors, expected {expected} "
                           f"({len(devices)} devices of {len(quantities)} quantities)")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not a monotonic record")
    records = {}
    for index, device in enumerate(devices):
        columns = values[:, index * len(quantities):(index + 1) * len(quantities)]
        records[device] = {quantity: columns[:, offset] for offset, quantity in enumerate(quantities)}
    return time, records


def _inside(time, window):
    start, end = window
    if not start < end:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s is not inside the record")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s holds fewer than 2 points")
    return inside


def worst_inversion(time, records, temp_c, window):
    """Largest inversion coefficient over the window: the device and its value."""
    if not records:
        raise MeasureError("no devices")
    inside = _inside(time, window)
    largest = {}
    for device, record in records.items():
        try:
            coefficient = inversion_coefficient(record["gm"][inside], record["gmbs"][inside],
                                                record["id"][inside], temp_c)
        except MeasureError as error:
            raise MeasureError(f"{device}: {error}") from None
        largest[device] = float(np.max(coefficient))
    device = max(largest, key=largest.get)
    return device, largest[device]


def least_fraction(time, records, rest, during):
    """Smallest drain current over during, as a fraction of the same device's mean over rest."""
    if not records:
        raise MeasureError("no devices")
    rest_inside = _inside(time, rest)
    during_inside = _inside(time, during)
    least = {}
    for device, record in records.items():
        current = np.asarray(record["id"], dtype=float)
        if not np.all(np.isfinite(current)):
            raise MeasureError(f"{device}: drain current holds a non-finite value")
        quiescent = np.trapezoid(current[rest_inside], time[rest_inside]) / (
            time[rest_inside][-1] - time[rest_inside][0])
        if not quiescent > 0:
            raise MeasureError(f"{device}: quiescent {quiescent:.6g} A is not a positive current")
        least[device] = float(np.min(current[during_inside]) / quiescent)
    device = min(least, key=least.get)
    return device, least[device]


def junction_current(record, terminal, gmin):
    """Junction current of a drain or source diffusion, less the simulator's gmin across it.

    ngspice adds gmin in parallel with each BSIM4 junction and reports it
    within ibd and ibs. Voltages are those of the device's own polarity.
    """
    if terminal == "d":
        current, voltage = record["ibd"], record["vbs"] - record["vds"]
    elif terminal == "s":
        current, voltage = record["ibs"], record["vbs"]
    else:
        raise MeasureError(f"terminal {terminal} has no junction")
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError("junction record holds a non-finite value")
    return current - gmin * voltage


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line without a line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines of every subcircuit in a SPICE text."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {tokens[1]} starts inside {current}")
            current = tokens[1]
            cells[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(tokens)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return cells


def diffusions(text, cell, instance):
    """Every drain and source of a kit MOS below instance of cell, as (device, terminal, model, net).

    Nets are named as ngspice names them from the top level (xf.x1.c); a port
    of cell keeps the name of the port.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    found = []

    def expand(name, prefix, nets):
        for tokens in cells[name][1]:
            if not tokens[0].startswith("x"):
                continue
            positional = [token for token in tokens[1:] if "=" not in token]
            model, nodes = positional[-1], positional[:-1]
            path = f"{prefix}{tokens[0]}"
            mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{path} has {len(mapped)} nodes, {model} has {len(ports)} ports")
                expand(model, f"{path}.", dict(zip(ports, mapped)))
            elif KIT_MOS.fullmatch(model):
                if len(mapped) != 4:
                    raise MeasureError(f"{path} has {len(mapped)} nodes, a MOS has 4")
                drain, _, source, _ = mapped
                found.extend([(path, "d", model, drain), (path, "s", model, source)])
            elif not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"{path}: no subcircuit {model}")

    ports = cells[cell][0]
    expand(cell, f"{instance}.", {port: port for port in ports})
    return found


def _mos_terms(tokens):
    positional = [token for token in tokens[1:] if "=" not in token]
    sizes = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return tuple(positional[:-1]), positional[-1], sizes


def _width(sizes, name):
    try:
        return float(sizes["w"])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} has no readable width") from None


def fingers(simulated, schematic, path, top):
    """Devices of the simulated netlist that make up one schematic device, by path.

    simulated and schematic are subcircuits() of the two texts, and top maps
    the first instance of the path to its cell. Where the simulated cell holds
    the device by name, that is the answer. A drawn cell renumbers its devices
    and splits some into parallel fingers, so the device is then found by its
    nets and model, which must name exactly one schematic device, and the
    fingers' widths must add up to its width within 1%.
    """
    names = path.split(".")
    if names[0] not in top:
        raise MeasureError(f"{path}: no cell for instance {names[0]}")
    cell = top[names[0]]
    for instance in names[1:-1]:
        if cell not in simulated:
            raise MeasureError(f"{path}: no subcircuit {cell} in the netlist simulated")
        lines = [tokens for tokens in simulated[cell][1] if tokens[0] == instance]
        if len(lines) != 1:
            raise MeasureError(f"{path}: {len(lines)} instances {instance} in {cell}")
        cell = _mos_terms(lines[0])[1]
    device = names[-1]
    if cell not in simulated:
        raise MeasureError(f"{path}: no subcircuit {cell} in the netlist simulated")
    if any(tokens[0] == device for tokens in simulated[cell][1]):
        return [path]
    if cell not in schematic:
        raise MeasureError(f"{path}: no schematic of {cell}")
    own = [tokens for tokens in schematic[cell][1] if tokens[0] == device]
    if len(own) != 1:
        raise MeasureError(f"{path}: {len(own)} devices {device} in the schematic of {cell}")
    nets, model, sizes = _mos_terms(own[0])
    if not KIT_MOS.fullmatch(model):
        raise MeasureError(f"{path}: {model} is not a kit MOS")
    twins = [tokens[0] for tokens in schematic[cell][1] if tokens[0] != device
             and tokens[0].startswith("x") and _mos_terms(tokens)[:2] == (nets, model)]
    if twins:
        raise MeasureError(f"{path}: {', '.join(twins)} share its nets and model")
    found = [tokens for tokens in simulated[cell][1]
             if tokens[0].startswith("x") and _mos_terms(tokens)[:2] == (nets, model)]
    if not found:
        raise MeasureError(f"{path}: no device on {' '.join(nets)} in the drawn {cell}")
    total = sum(_width(_mos_terms(tokens)[2], tokens[0]) for tokens in found)
    if abs(total / _width(sizes, device) - 1) > 0.01:
        raise MeasureError(f"{path}: fingers {total:.4g} um wide against {sizes['w']} um")
    prefix = ".".join(names[:-1])
    return [f"{prefix}.{tokens[0]}" for tokens in found]


def combine(records, groups):
    """One record per schematic device: the sum of its fingers' currents and transconductances."""
    combined = {}
    for device, parts in groups.items():
        missing = [part for part in parts if part not in records]
        if missing:
            raise MeasureError(f"{device}: no record of {', '.join(missing)}")
        combined[device] = {quantity: sum(np.asarray(records[part][quantity], dtype=float) for part in parts)
                            for quantity in OPERATING_POINT}
    return combined
