#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# units.py    parallel transistor units merged for unseeded decks
# ------------------------------------------------------------------------------
"""Merge identical parallel transistors of a netlist into one instance with m.

The pump and bias draw their long devices as rows of unit transistors, so
that a seeded bench gives each unit its own threshold offset. Without
mismatch the units of a row share every node and parameter, and one
instance with m set to their count carries the same current and charge.
ngspice's rshunt then sits on the internal nodes of one instance instead
of every unit, which moves a 16-unit row by about 5 nA of its 15 uA (an
op of one row at tt).

Seeded netlists carry a delvtrand on every line, so no two of their lines
match and nothing is merged.
"""

import re
from pathlib import Path

MULTIPLIER = re.compile(r"(?i)^m=(\S+)$")


class UnitError(ValueError):
    pass


def multiplier(words):
    """The m of a transistor line, 1 when it has none."""
    found = [word for word in words if MULTIPLIER.match(word)]
    if len(found) > 1:
        raise UnitError(f"{words[0]} sets m twice")
    if not found:
        return 1
    value = MULTIPLIER.match(found[0])[1]
    if not value.isdigit() or int(value) < 1:
        raise UnitError(f"{words[0]} has m={value}, not a whole count")
    return int(value)


def merged(text):
    """The netlist with every group of identical transistors in one subcircuit as its first line with m summed.

    Transistors are lines named N (BSIM-CMG instances). A transistor
    followed by a continuation line is kept as it is. Returns the text and
    the number of lines removed.
    """
    lines = text.splitlines()
    out, groups, removed = [], {}, 0

    def flush():
        for shape, (index, name, total, joined) in groups.items():
            if joined:
                out[index] = " ".join([name, *shape, f"m={total}"])
        groups.clear()

    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.lower().startswith((".subckt", ".ends")):
            flush()
            out.append(line)
            continue
        if not line.startswith(("N", "n")) or following.startswith("+"):
            out.append(line)
            continue

        # transistor
        words = line.split()
        count = multiplier(words)
        shape = tuple(word for word in words[1:] if not MULTIPLIER.match(word))
        if shape in groups:
            first, name, total, _ = groups[shape]
            groups[shape] = (first, name, total + count, True)
            removed += 1
        else:
            groups[shape] = (len(out), words[0], count, False)
            out.append(line)
    flush()
    return "\n".join(out) + "\n", removed


def merged_file(netlist, folder, writer):
    """The merged copy of the netlist file, written by writer as cells_merged.spice in folder."""
    text, _ = merged(Path(netlist).read_text())
    path = Path(folder) / "cells_merged.spice"
    path.write_text(f"* Written by {writer} through tools/units.py from {netlist}\n" + text)
    return path
