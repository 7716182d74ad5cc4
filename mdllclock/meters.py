"""Zero-volt meters in the supply pins of the upper levels, and each block's supply current from them.

ngspice 45 gives port currents (.probe) only for instances at the top of the deck, never for the blocks
inside the IP's instance, so a bench meters a copy of the upper levels instead.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import waves

SUPPLIES = ("vcc", "vdd")


@dataclass(frozen=True)
class Meter:
    block: str      # instance path below the IP, as xring.xmux
    cell: str
    supply: str
    vector: str     # ngspice branch current, positive into the block
    column: str     # plain name for wrdata


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_parts(line):
    """Instance name, node list and cell name of an X line (parameters after the cell are kept apart)."""
    tokens = line.split()
    named = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if named < 3:
        raise ValueError(f"an instance needs a node and a cell: {line!r}")
    return tokens[0], tokens[1:named - 1], tokens[named - 1], tokens[named:]


def metered(text, cells, supplies=SUPPLIES):
    """The netlist with each instance inside the named subcircuits fed through its own zero-volt meter
    on every supply pin. Returns the text and, per metered cell, its instances as (name, cell, supplies)."""
    output, found, current = [], {}, None
    wanted = {cell.lower() for cell in cells}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower() if len(words) > 1 and words[1].lower() in wanted else None
            if current:
                found[current] = []
            output.append(line)
            continue
        if keyword == ".ends":
            current = None
        if not current or not keyword.startswith("x"):
            output.append(line)
            continue
        name, nodes, cell, rest = instance_parts(line)
        name = name.lower()
        pins = [supply for supply in supplies if supply in (node.lower() for node in nodes)]
        if not pins:
            raise ValueError(f"{name} in {current} has no supply pin")
        nodes = [f"{node.lower()}_{name}" if node.lower() in pins else node for node in nodes]
        output.append(" ".join([name, *nodes, cell, *rest]))
        output += [f"V{supply}_{name} {supply} {supply}_{name} 0" for supply in pins]
        found[current].append((name, cell.lower(), tuple(pins)))
    missing = wanted - set(found)
    if missing:
        raise ValueError("no subcircuit " + ", ".join(sorted(missing)) + " in the netlist")
    return "\n".join(output) + "\n", found


def meters(found, top, instance):
    """The meters of every leaf block below the IP instance, from what metered() found.

    top is the IP's cell and instance its name in the bench (xdut). A block whose cell is metered
    itself is broken down into its own blocks.
    """
    result = []

    def walk(cell, path):
        for name, child, pins in found[cell]:
            block = f"{path}.{name}" if path else name
            if child in found:
                walk(child, block)
                continue
            for supply in pins:
                parent = f"{instance}.{path}" if path else instance
                result.append(Meter(block, child, supply, f"i(v.{parent}.v{supply}_{name})",
                                    f"i_{supply}_{block.replace('.', '_')}"))

    if top not in found:
        raise ValueError(f"{top} is not metered")
    walk(top, "")
    return result


def save_line(meter_list):
    """The control line that saves the meters, ahead of the analysis."""
    return "save " + " ".join(meter.vector for meter in meter_list)


def let_lines(meter_list):
    """The control lines that give the meters plain names for wrdata, after the analysis."""
    return [f"let {meter.column} = {meter.vector}" for meter in meter_list]


def mean(time, value, t0, t1):
    """Time average of a waveform over [t0, t1]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (math.isfinite(t0) and math.isfinite(t1) and t0 < t1):
        raise ValueError("the window must satisfy t0 < t1")
    if len(time) < 2 or t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"the window {t0:.4g} to {t1:.4g} s lies outside the data")
    inside = (time > t0) & (time < t1)
    window = np.concatenate(([t0], time[inside], [t1]))
    return float(np.trapezoid(np.interp(window, time, value), window) / (t1 - t0))


@dataclass(frozen=True)
class Row:
    block: str
    cell: str
    currents: dict   # A by supply
    power: float     # W


def block_table(data, meter_list, volts, t0, t1):
    """Mean current of every block on every supply over [t0, t1], and its power, from wrdata columns."""
    if not meter_list:
        raise ValueError("no meters")
    currents, cells = {}, {}
    for meter in meter_list:
        if meter.supply not in volts:
            raise ValueError(f"no voltage for supply {meter.supply}")
        column = data[waves.find_name(data, meter.column)]
        currents.setdefault(meter.block, {})[meter.supply] = mean(data["time"], column, t0, t1)
        cells[meter.block] = meter.cell
    return [Row(block, cells[block], drawn, sum(current * volts[supply] for supply, current in drawn.items()))
            for block, drawn in currents.items()]


def format_table(rows, supplies=SUPPLIES):
    """The table as plain text, in mA and mW, largest power first."""
    lines = [f"{'block':<14} {'cell':<10} " + " ".join(f"{supply + ' mA':>9}" for supply in supplies) + f" {'mW':>8}"]
    for row in sorted(rows, key=lambda item: item.power, reverse=True):
        lines.append(f"{row.block:<14} {row.cell:<10} "
                     + " ".join(f"{row.currents.get(supply, 0.0) * 1e3:9.4f}" for supply in supplies)
                     + f" {row.power * 1e3:8.4f}")
    return "\n".join(lines)
