#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# track_check.py    tracking path output current, running and held
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ngspice  # noqa: E402
from tuning import MeasureError, environment, read_columns  # noqa: E402

DECK = Path(__file__).resolve().parent / "track_check.sp"
PRESET_DECK = Path(__file__).resolve().parent / "track_preset.sp"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SWING        = 0.15       # V, vctrl each side of the window centre
VCTRL_STEP   = 0.005      # V
TRACK_EDGE   = 0.10       # V from each rail, vtrack
GM_SPAN      = 0.010      # V each side of the centre for the slope
PRESET_START = 20e-9      # s, preset edge
PRESET_STOP  = 3e-6       # s
PRESET_STEP  = 1e-9       # s
SETTLED      = 0.002      # V from vref


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_sweeps(path, count):
    """Blocks of (vctrl, current), one for each vtrack level of a nested sweep."""
    if not path.exists():
        raise MeasureError(f"ngspice wrote no data file {path.name}")
    blocks, block = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path.name} line {number} has {len(words)} columns, not 2")
        try:
            x, y = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
        if block and x < block[-1][0]:
            blocks.append(block)
            block = []
        block.append((x, y))
    if block:
        blocks.append(block)
    if len(blocks) != count or any(len(b) < 3 for b in blocks):
        raise MeasureError(f"{path.name} holds {len(blocks)} sweeps, not {count}")
    return blocks


def at(block, vctrl):
    for (x0, y0), (x1, y1) in zip(block, block[1:]):
        if x0 - 1e-9 <= vctrl <= x1 + 1e-9:
            return y0 + (y1 - y0) * (vctrl - x0) / (x1 - x0)
    raise MeasureError(f"vctrl {vctrl:.4f} V is outside the sweep")


def slope(block, centre):
    return (at(block, centre + GM_SPAN) - at(block, centre - GM_SPAN)) / (2 * GM_SPAN)


def zero_crossing(block):
    """vctrl where the output current changes sign from sinking to sourcing."""
    for (x0, y0), (x1, y1) in zip(block, block[1:]):
        if y0 <= 0 < y1:
            return x0 + (x1 - x0) * (0 - y0) / (y1 - y0)
    raise MeasureError("the output current does not rise through zero with vctrl")


def largest(blocks):
    return max(abs(y) for block in blocks for _, y in block)


def settling_time(times, vtrack, vref, start):
    """Time after start at which vtrack last comes within SETTLED of vref."""
    if not len(times) == len(vtrack) == len(vref) or len(times) < 2:
        raise MeasureError("preset waveform has fewer than two samples or unequal columns")
    if abs(vtrack[-1] - vref[-1]) > SETTLED:
        raise MeasureError(f"vtrack ends {abs(vtrack[-1] - vref[-1]) * 1e3:.1f} mV from vref")
    outside = [t for t, a, b in zip(times, vtrack, vref) if abs(a - b) > SETTLED]
    if not outside or outside[-1] < start:
        raise MeasureError("vtrack was already at vref before the preset")
    return outside[-1] - start


def integrator_farads(netlist_text, cscale):
    """The integrating capacitor on vtrack, read from the cell's netlist."""
    body = re.search(r"(?ims)^\.subckt\s+track\s.*?^\.ends", netlist_text)
    if not body:
        raise MeasureError("the netlist holds no track subcircuit")
    found = re.findall(r"(?im)^C\w*\s+vtrack\s+vss\s+\{([0-9.]+)p\*cscale\}", body[0])
    if len(found) != 1:
        raise MeasureError(f"{len(found)} scaled capacitors from vtrack to vss, not 1")
    return float(found[0]) * 1e-12 * cscale


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(header, netlist, vdd, cscale, folder, title="corner"):
    """Figures of the leaf at one corner, by name, and the runs' CPU seconds."""
    for path in (header, netlist, DECK, PRESET_DECK):
        if not path.exists():
            raise MeasureError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)

    centre = 0.5 * vdd
    files = {"running": folder / "track_running.data", "held": folder / "track_held.data"}
    for path in files.values():
        if path.exists():
            path.unlink()
    fields = {
        "title": title,
        "header": header, "netlist": netlist, "vdd": f"{vdd:.4f}", "centre": f"{centre:.4f}",
        "low": f"{centre - SWING:.4f}", "high": f"{centre + SWING:.4f}", "step": f"{VCTRL_STEP}",
        "track_low": f"{TRACK_EDGE:.4f}", "track_high": f"{vdd - TRACK_EDGE:.4f}",
        "track_step": f"{centre - TRACK_EDGE:.4f}",
        "running": files["running"], "held": files["held"],
    }
    try:
        _, cpu = ngspice.run(Template(DECK.read_text()).substitute(fields), folder, "track_check")
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None

    # preset from the bottom of the range
    data = folder / "track_preset.data"
    if data.exists():
        data.unlink()
    fields.update({"start": f"{PRESET_START:.4g}", "edge": f"{PRESET_START + 50e-12:.4g}",
                   "from": f"{TRACK_EDGE:.4f}", "step": f"{PRESET_STEP:.3g}",
                   "stop": f"{PRESET_STOP:.4g}", "data": data})
    try:
        _, used = ngspice.run(Template(PRESET_DECK.read_text()).substitute(fields), folder,
                              "track_preset")
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None
    cpu += used
    preset_columns = read_columns(data, 4)

    # blocks are vtrack at its low end, the preset and its high end
    running = read_sweeps(files["running"], 3)
    held = read_sweeps(files["held"], 3)
    low_end, preset, high_end = running
    farads = integrator_farads(netlist.read_text(), cscale)
    times, vtrack, vref = preset_columns[0], preset_columns[1], preset_columns[3]
    figures = {
        "source_na": at(preset, centre + SWING) * 1e9,
        "sink_na": -at(preset, centre - SWING) * 1e9,
        "source_at_top_na": at(high_end, centre + SWING) * 1e9,
        "sink_at_bottom_na": -at(low_end, centre - SWING) * 1e9,
        "gm_ns": slope(preset, centre) * 1e9,
        "offset_mv": (zero_crossing(preset) - centre) * 1e3,
        "held_leak_na": largest(held) * 1e9,
        "slew_v_per_s": largest(running) / farads,
        "preset_ns": settling_time(times, vtrack, vref, PRESET_START) * 1e9,
        "integrator_pf": farads * 1e12,
    }
    return figures, cpu


DIGITS = {"held_leak_na": 5, "slew_v_per_s": 3, "preset_ns": 1, "integrator_pf": 3}


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    cscale = float(environment("SIGNOFF_CSCALE"))
    figures, cpu = measure(header, netlist, vdd, cscale, folder, os.environ.get("SIGNOFF_CORNER", "corner"))
    for name, value in figures.items():
        print(f"{name} = {value:.{DIGITS.get(name, 4)}f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.stderr.write(f"track_check: {problem}\n")
        sys.exit(1)
