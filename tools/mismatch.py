# ------------------------------------------------------------------------------
# mismatch.py    seeded threshold offsets for subcircuit copies
# ------------------------------------------------------------------------------

import random
import re

from tools.measure import MeasureError

SEEDS = tuple(range(1, 21))
SIGMA = 0.010      # V, delvtrand of every device


def offsets(devices, seed, scope=""):
    """A delvtrand for each device, drawn from the seed, the scope and the device's name.

    Each device has its own generator, so a seed gives a device the same
    offset at every corner and temperature, whatever the order of the lines.
    A scope names one instance, so two instances of a cell draw apart.
    """
    return {name: random.Random(f"seed{seed}/{scope}{name}").gauss(0.0, SIGMA) for name in devices}


def seeded_cell(netlist_text, cell, seed, scope="", name=None):
    """The subcircuit cell renamed (default cell_seedN), with a delvtrand on every transistor."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends[^\n]*", netlist_text)
    if not body:
        raise MeasureError(f"the netlist holds no {cell} subcircuit")
    lines = body[0].splitlines()
    if any("delvtrand" in line.lower() for line in lines):
        raise MeasureError(f"the {cell} subcircuit already sets delvtrand")
    devices = [line.split()[0] for line in lines if line[:1] in "Nn"]
    if not devices:
        raise MeasureError(f"the {cell} subcircuit holds no transistor")
    if len(set(devices)) != len(devices):
        raise MeasureError(f"two transistors of the {cell} subcircuit share a name")
    drawn = offsets(devices, seed, scope)
    new = name or f"{cell}_seed{seed}"
    out = []
    for line in lines:
        if line[:1] in "Nn":
            line = f"{line} delvtrand={drawn[line.split()[0]]:.6f}"
        elif line.lower().startswith(".subckt"):
            line = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new}", line)
        elif line.lower().startswith(".ends"):
            line = ".ends"
        out.append(line)
    return "\n".join(out) + "\n"
