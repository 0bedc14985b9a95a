#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist.py    xschem leaf cells to SPICE with wire loads
# ------------------------------------------------------------------------------
"""Netlist leaf-cell schematics into build/netlist/CELL.spice.

xschem writes the subcircuit. This step then adds one capacitor of {cwire}
from every internal net of the cell to vss, because the specification puts
an estimated wire load on every local net. Port nets are loaded by the level
above, so each net carries exactly one.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "0", "gnd"}


def internal_nets(subckt_lines, ports):
    nets = []
    for line in subckt_lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind in "nrcl":
            nodes = words[1:5] if kind == "n" else words[1:3]
        elif kind == "x":
            nodes = [word for word in words[1:-1] if "=" not in word]
        else:
            raise ValueError(f"unexpected element in leaf cell: {line}")
        for node in nodes:
            if node.lower() not in SUPPLIES and node not in ports and node not in nets:
                nets.append(node)
    return nets


def with_wire_loads(text, cell):
    lines = text.splitlines()
    header = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if header is None or end is None:
        raise ValueError(f"xschem wrote no .subckt {cell}")
    ports = lines[header].split()[2:]
    body = lines[header + 1:end]
    loads = [f"Cwire_{net} {net} vss {{cwire}}" for net in internal_nets(body, ports)]
    note = ["* Netlisted from cells/%s.sch by tools/netlist.py, which added the Cwire_ loads." % cell]
    return "\n".join(note + lines[header:end] + ["* wire loads"] + loads + lines[end:]) + "\n"


def netlist(cell, out_dir):
    schematic = ROOT / "cells" / f"{cell}.sch"
    if not schematic.exists():
        raise FileNotFoundError(f"no schematic {schematic}")
    (Path(os.environ.get("HOME", "/tmp")) / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                   "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", work, str(schematic)]
        done = subprocess.run(command, capture_output=True, text=True, cwd=work)
        written = Path(work) / f"{cell}.spice"
        if done.returncode != 0 or not written.exists():
            raise RuntimeError(f"xschem failed on {cell}: {done.stderr.strip()}")
        text = with_wire_loads(written.read_text(), cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{cell}.spice").write_text(text)


def main(cells):
    if not cells:
        sys.exit("usage: netlist.py CELL ...")
    for cell in cells:
        netlist(cell, ROOT / "build" / "netlist")


if __name__ == "__main__":
    main(sys.argv[1:])
