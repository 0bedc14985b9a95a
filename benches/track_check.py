#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# track_check.py    tracking path currents and rest points under mismatch
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ngspice  # noqa: E402
from tools.mismatch import SEEDS, seeded_cell  # noqa: E402
from tuning import MeasureError, environment, read_columns  # noqa: E402

DECK = Path(__file__).resolve().parent / "track_check.sp"
PRESET_DECK = Path(__file__).resolve().parent / "track_preset.sp"
SEED_DECK = Path(__file__).resolve().parent / "track_seeds.sp"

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

# mismatch
COLD, HOT    = -40.0, 125.0
SEED_STEP    = 0.010      # V, vctrl step of the seeded sweeps
REACH_OFFSET = 0.060      # V, vctrl from the centre while vtrack is driven to its reach
REACH_STEP   = 0.010      # V, vtrack step of the reach sweeps
BIAS_LEG     = 64e-9      # A, the bias block's leg for the leaf
LEVELS       = ("low", "preset", "high")
NODESET      = {"vref": "centre", "tail": 0.15, "d1": "high", "d2": "high", "nm": 0.2}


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


def reach_up(block):
    """Highest vtrack that the leaf still drives up to: its current falls through zero there.

    The sweep's end counts as reached when the current is still positive, and
    its start when the leaf sinks from the outset.
    """
    if block[0][1] <= 0:
        return block[0][0]
    for (x0, y0), (x1, y1) in zip(block, block[1:]):
        if y1 <= 0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    return block[-1][0]


def reach_down(block):
    """Lowest vtrack that the leaf still drives down to, as reach_up from the top."""
    mirrored = [(-x, -y) for x, y in reversed(block)]
    return -reach_up(mirrored)


def rest_point(block, centre):
    """vctrl less the centre where the output current rises through zero, in mV.

    A leaf whose current keeps one sign over the whole sweep rests beyond it,
    and the sweep's end on that side is returned as the bound that it is.
    """
    try:
        return (zero_crossing(block) - centre) * 1e3
    except MeasureError:
        if all(y > 0 for _, y in block):
            return (block[0][0] - centre) * 1e3
        if all(y < 0 for _, y in block):
            return (block[-1][0] - centre) * 1e3
        raise MeasureError("the output current changes sign but never rises through zero") from None


def seed_figures(sweeps, centre):
    """Figures of each seed from its sweeps: rest points (mV) at each vtrack level,
    reach (V) and largest running current (nA)."""
    kinds = ("rest", "up", "down")
    if any(len(sweeps[kind]) != len(SEEDS) for kind in kinds):
        raise MeasureError(f"sweeps for {[len(sweeps[kind]) for kind in kinds]} seeds, not {len(SEEDS)}")
    found = {}
    for seed, levels, rising, falling in zip(SEEDS, *(sweeps[kind] for kind in kinds)):
        found[seed] = {"rest_mv": [rest_point(block, centre) for block in levels], "reach_high_v": reach_up(rising[0]),
                       "reach_low_v": reach_down(falling[0]),
                       "largest_na": largest(levels) * 1e9}
    return found


def seed_summary(found):
    """Worst seed of each figure, and which seed it was."""
    if not found:
        raise MeasureError("no seeds")
    summary = {}
    for k, level in enumerate(LEVELS):
        seed = max(found, key=lambda s: abs(found[s]["rest_mv"][k]))
        summary[f"rest_{level}_mv"] = (found[seed]["rest_mv"][k], seed)
    bound = SWING * 1e3 - 1e-6
    beyond = [s for s in found if any(abs(value) >= bound for value in found[s]["rest_mv"])]
    summary["beyond_count"] = (len(beyond), beyond[0] if beyond else None)
    for name, pick in (("reach_high_v", min), ("reach_low_v", max), ("largest_na", max)):
        seed = pick(found, key=lambda s: found[s][name])
        summary[name] = (found[seed][name], seed)
    return summary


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


def seed_loop(header, netlist, vdd, folder, temp, title="corner"):
    """Every seed's figures at one temperature, and the runs' CPU seconds.

    Each seed has its own deck, because twenty copies of the leaf in one deck
    did not find their operating point.
    """
    for path in (header, netlist, SEED_DECK):
        if not path.exists():
            raise MeasureError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    centre = 0.5 * vdd
    tag = {COLD: "cold", HOT: "hot"}.get(temp, f"t{temp:g}")
    text = netlist.read_text()
    sweeps = {name: [] for name in ("rest", "up", "down")}
    cpu = 0.0
    for seed in SEEDS:
        name = f"track_seed{seed}_{tag}"
        cells = folder / f"{name}.spice"
        cells.write_text(seeded_cell(text, "track", seed))
        files = {kind: folder / f"{name}_{kind}.data" for kind in sweeps}
        for path in files.values():
            if path.exists():
                path.unlink()
        values = {"centre": centre, "high": centre + SWING}
        nodeset = [f"v(xtrack.{net})={values.get(value, value):.4f}" for net, value in NODESET.items()
                   if re.search(rf"\s{net}\s", text)]
        fields = {
            "title": f"{title}, seed{seed}, {temp:g} C", "header": header, "cells": cells, "temp": f"{temp:g}",
            "vdd": f"{vdd:.4f}", "centre": f"{centre:.4f}", "cell": f"track_seed{seed}",
            "bias": f"{BIAS_LEG:.4g}", "nodeset": " ".join(nodeset),
            "low": f"{centre - SWING:.4f}", "high": f"{centre + SWING:.4f}", "step": f"{SEED_STEP}",
            "track_low": f"{TRACK_EDGE:.4f}", "track_high": f"{vdd - TRACK_EDGE:.4f}",
            "track_step": f"{centre - TRACK_EDGE:.4f}", "reach_step": f"{REACH_STEP}",
            "reach_up": f"{centre + REACH_OFFSET:.4f}", "reach_down": f"{centre - REACH_OFFSET:.4f}",
            **files,
        }
        try:
            _, used = ngspice.run(Template(SEED_DECK.read_text()).substitute(fields), folder, name)
        except ngspice.SimulationError as error:
            raise MeasureError(str(error)) from None
        cpu += used
        sweeps["rest"].append(read_sweeps(files["rest"], len(LEVELS)))
        for kind in ("up", "down"):
            sweeps[kind].append(read_sweeps(files[kind], 1))
    return seed_figures(sweeps, centre), cpu


DIGITS = {"held_leak_na": 5, "slew_v_per_s": 3, "preset_ns": 1, "integrator_pf": 3}
SEED_DIGITS = {"mv": 2, "v": 4, "na": 4, "count": 0}
PRINTED = {"largest": "iout", "beyond": "rest_beyond"}


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    cscale = float(environment("SIGNOFF_CSCALE"))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    figures, cpu = measure(header, netlist, vdd, cscale, folder, corner)
    for name, value in figures.items():
        print(f"{name} = {value:.{DIGITS.get(name, 4)}f}")

    # seeds at both temperature extremes
    rests, currents = [], []
    for tag, temp in (("cold", COLD), ("hot", HOT)):
        found, used = seed_loop(header, netlist, vdd, folder, temp, corner)
        cpu += used
        summary = seed_summary(found)
        for name, (value, seed) in summary.items():
            stem, unit = name.rsplit("_", 1)
            printed = f"{PRINTED.get(stem, stem)}_{tag}_{unit}"
            print(f"{printed} = {value:.{SEED_DIGITS[unit]}f}")
            if seed is not None:
                sys.stderr.write(f"track_check: {printed} from seed{seed}\n")
        rests += [abs(summary[f"rest_{level}_mv"][0]) for level in LEVELS]
        currents.append(summary["largest_na"][0])
    print(f"rest_worst_mv = {max(rests):.2f}")
    print(f"iout_worst_na = {max(currents):.3f}")
    print(f"slew_worst_v_per_s = {max(currents) * 1e-9 / (figures['integrator_pf'] * 1e-12):.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.stderr.write(f"track_check: {problem}\n")
        sys.exit(1)
