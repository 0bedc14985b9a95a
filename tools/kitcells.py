#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kitcells.py    ASAP7 kit cells, flattened to transistors and capacitance
# ------------------------------------------------------------------------------
"""Copy kit cells into one ngspice file, one flat subcircuit each.

Each kit cell is its transistors, coupling capacitors and one parasitic
subcircuit (PM_...) a net, which holds that net's capacitors to ground and
a network of 0.00001 to 20 Ohm resistors between its pins. The design takes
extraction as capacitance only, so each cell is flattened and every node
that a resistor joins is merged into one: the cell keeps all of its
capacitance and none of its wire resistance. That also removes the
10 uOhm resistors that once stalled the transient with tens of cells in a
deck. What the merge does to a gate delay has not been measured apart.

The kit's netlists also name transistors M..., but ngspice takes the
BSIM-CMG OSDI model only on instances named N..., so each M line becomes N
and loses its W (the model sizes by nfin).
"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


def subcircuits(text):
    """Every subcircuit as (name, lower-case ports, split body lines), keyed by its lower-case name."""
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"(?m)[ \t]+\$.*$", "", text)
    found = {}
    for part in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        body = re.split(r"(?im)^\.ends\b.*$", part)[0].splitlines()
        words = body[0].split()
        lines = [line.split() for line in body[1:] if line.strip() and line.lstrip()[0] not in "*."]
        found[words[0].lower()] = (words[0], [port.lower() for port in words[1:]], lines)
    return found


SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}


def value(word):
    """A kit element value: a number with an optional a, f or p suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afp]?)", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a kit element value")
    return float(match[1]) * SCALE[match[2]]


class Nodes:
    """Union of nodes joined by resistors; a cell port names its set."""

    def __init__(self, ports):
        self.ports, self.parent = set(ports), {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.ports and b in self.ports:
            raise ValueError(f"a resistor network joins the ports {a} and {b}")
        if b in self.ports:
            a, b = b, a
        self.parent[b] = a


def flattened(name, library):
    """One kit cell as a flat subcircuit of N devices and summed capacitors."""
    key = name.lower()
    if key not in library:
        raise KeyError(f"no subcircuit {name} in {KIT}")
    title, ports, lines = library[key]
    nodes = Nodes(ports)
    devices, capacitors, resistors = [], [], []
    for number, words in enumerate(lines):
        kind = words[0][0].lower()
        if kind == "m":
            devices.append(words)
        elif kind == "c":
            capacitors.append((words[1].lower(), words[2].lower(), value(words[3])))
        elif kind == "x":
            child = words[-1].lower()
            if child not in library:
                raise KeyError(f"no subcircuit {child} in {KIT}")
            _, inner, body = library[child]
            if len(inner) != len(words) - 2:
                raise ValueError(f"{words[0]} in {title} gives {len(words) - 2} nodes to {child}, "
                                 f"which has {len(inner)}")
            outer = dict(zip(inner, (word.lower() for word in words[1:-1])))

            def mapped(node, number=number, outer=outer):
                return outer.get(node.lower(), f"p{number}_{node.lower()}")
            for element in body:
                if element[0][0].lower() == "c":
                    capacitors.append((mapped(element[1]), mapped(element[2]), value(element[3])))
                elif element[0][0].lower() == "r":
                    resistors.append((mapped(element[1]), mapped(element[2])))
                else:
                    raise ValueError(f"{child} holds {element[0]}, not only R and C")
        else:
            raise ValueError(f"{title} holds {words[0]}, not only M, C and X")
    for a, b in resistors:
        nodes.join(a, b)

    out = [f".subckt {title} {' '.join(ports)}"]
    for words in devices:
        terminals = [nodes.find(node.lower()) for node in words[1:5]]
        sizes = [word for word in words[6:] if not re.match(r"(?i)w=", word)]
        out.append(" ".join(["N" + words[0][1:]] + terminals + [words[5]] + sizes))
    live = {node for words in out[1:] for node in words.split()[1:5]} | set(ports)
    summed = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = sorted((nodes.find(a), nodes.find(b)))
        if a != b:
            summed[a, b] += farads
    dangling = {node for pair in summed for node in pair} - live
    if dangling:
        raise ValueError(f"{title} leaves capacitor-only nodes {sorted(dangling)} after merging")
    for index, ((a, b), farads) in enumerate(sorted(summed.items())):
        out.append(f"c{index} {a} {b} {farads * 1e15:.6g}f")
    return "\n".join(out) + "\n.ends\n"


def cells(names, library):
    """Flat subcircuits of the named cells, each once, in the order given."""
    unique = list(dict.fromkeys(name.lower() for name in names))
    return "".join(flattened(name, library) for name in unique)


def kit_file(netlist, folder, names, error):
    """The named kit cells that the netlist lacks, copied to folder/kit.spice.

    The copy runs as this script in its own process, and a failure raises
    error, the calling bench's own exception.
    """
    text = Path(netlist).read_text()
    missing = [name for name in names if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    out = Path(folder) / "kit.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if not missing:
        out.write_text("* every kit cell is in the netlist\n")
        return out
    done = subprocess.run([sys.executable, str(Path(__file__).resolve()), str(out)] + missing,
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise error(f"kitcells.py failed: {done.stderr.strip()}")
    return out


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: kitcells.py OUT.spice CELL ...")
    out, names = Path(arguments[0]), arguments[1:]
    text = cells(names, subcircuits(KIT.read_text()))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* Generated by tools/kitcells.py from {KIT.name}, wire resistance merged: "
                   f"{' '.join(names)}\n" + text)


if __name__ == "__main__":
    main(sys.argv[1:])
