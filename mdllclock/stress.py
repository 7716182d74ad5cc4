"""Peak VCE and VBC of every npn in a deck, through one .meas pair per device."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

NPN_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
GROUND = {"0", "gnd"}
INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)", re.IGNORECASE)


@dataclass(frozen=True)
class Npn:
    path: str
    collector: str
    base: str
    emitter: str


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$ ", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def parse(lines):
    """Subcircuits (name to ports and instances) and the top level's instances, outside any .control."""
    subcircuits, top, current, control = {}, [], None, False
    for line in lines:
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit {words[1]} inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no open subcircuit")
            current = None
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"instance without nodes: {line}")
            instance = (keyword, nodes[:-1], nodes[-1])
            (subcircuits[current][1] if current else top).append(instance)
    if current is not None:
        raise ValueError(f"subcircuit {current} is never closed")
    return subcircuits, top


def npns(text):
    """Every npn reached from the top level, with the full ngspice names of its collector, base and emitter."""
    subcircuits, top = parse(logical_lines(text))
    found = []

    def walk(instances, prefix, nets):
        for name, nodes, model in instances:
            path = prefix + name
            if model in NPN_MODELS:
                if len(nodes) < 3:
                    raise ValueError(f"npn {path} has fewer than three terminals")
                found.append(Npn(path, *(nets(node) for node in nodes[:3])))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise ValueError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                outer = dict(zip(ports, (nets(node) for node in nodes)))
                walk(body, path + ".", lambda node, outer=outer, path=path:
                     outer.get(node) or (node if node in GROUND else f"{path}.{node}"))

    walk(top, "", lambda node: node)
    return found


def read_deck(path, root):
    """A deck's text with every file that it includes, resolved as ngspice resolves it."""
    path = Path(path)
    parts = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(2).endswith((".lib", ".osdi")):
            parts.append(read_deck(resolve(match.group(2), path.parent, root), root))
        else:
            parts.append(line)
    return "\n".join(parts)


def resolve(name, folder, root):
    """An include's file, its environment variables (the kit's $PDK_ROOT) expanded, from the root or the folder."""
    name = os.path.expandvars(name)
    if "$" in name:
        raise FileNotFoundError(f"{name} names an unset environment variable")
    for base in (Path(root), Path(folder)):
        candidate = (base / name).resolve()
        if candidate.is_file():
            return candidate
    raise FileNotFoundError(f"{name} is found neither under {root} nor under {folder}")


def measures(devices):
    """Lines giving each device's peak VCE and VBC over every transient of the deck. A unit-gain VCVS
    copies each difference onto its own node, because .meas takes no differential vector."""
    lines = []
    for index, npn in enumerate(devices):
        for kind, plus, minus in (("vce", npn.collector, npn.emitter), ("vbc", npn.base, npn.collector)):
            name = f"{kind}_{index:04d}"
            lines += [f"E{name} stress_{name} 0 {plus} {minus} 1", f".meas tran {name} max v(stress_{name})"]
    return lines


MEASURE = re.compile(r"^\s*(vce|vbc)_(\d{4})\s*=\s*(\S+)", re.MULTILINE)
FAILED = re.compile(r"\b(vce|vbc)_(\d{4})\b.*\bfailed", re.IGNORECASE)


def peaks(log, devices):
    """The largest VCE and VBC of each device over the run, from its log; a device with no figure fails."""
    failed = FAILED.search(log)
    if failed:
        raise ValueError(f"measure {failed.group(1)}_{failed.group(2)} failed")
    worst = {}
    for kind, index, value in MEASURE.findall(log):
        number = float(value)
        key = (kind, int(index))
        worst[key] = max(worst.get(key, number), number)
    missing = [devices[index].path for index in range(len(devices))
               if ("vce", index) not in worst or ("vbc", index) not in worst]
    if missing:
        raise ValueError(f"no peak for {len(missing)} npn, first {missing[0]}")
    return [(npn, worst[("vce", index)], worst[("vbc", index)]) for index, npn in enumerate(devices)]
