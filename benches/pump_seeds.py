#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump_seeds.py    pump current of bias and pump over the seeds
# ------------------------------------------------------------------------------
"""Pump current at the window centre with bias and pump under mismatch.

The model bench calls seed_run() at its corner. Run alone, the script reads
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR as a command bench does and
prints its figures.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, ngspice  # noqa: E402
from tools.measure import MeasureError  # noqa: E402
from tools.mismatch import SEEDS, seeded_cell  # noqa: E402

DECK    = Path(__file__).resolve().parent / "pump_seeds.sp"
OP_DECK = Path(__file__).resolve().parent / "pump_seeds_op.sp"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

RAMP_NS    = 200.0
STOP_NS    = 400.0
# Attempts in turn: integration method and largest time step (ns) of a ramp,
# or None for the operating point
ATTEMPTS   = (("trap", 1.0), ("gear", 1.0), ("gear", 0.5), ("trap", 0.5), ("trap", 0.2), None)
AVERAGE_NS = 10.0     # last span, and the span before it for the settling check
SETTLED    = 0.002    # largest change of a current between the two spans

LEGS    = {"one": "lo", "four": "hi"}                 # cp_hi level
SIDES   = {"up": ("hi", "lo", "lo", "hi"),            # up, up_b, dn, dn_b
           "dn": ("lo", "hi", "hi", "lo")}
NOMINAL = 0                                           # copy without offsets
SCOPES  = {"bias": "xbias.", "cp": "xcp."}
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]
PRINTED   = re.compile(r"^\s*i\(vm_(\w+)\)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def tag(seed, legs, side):
    return f"s{seed}_{legs}_{side}"


def cells_text(netlist_text, seed):
    """The netlist, with a seeded copy of bias and of cp unless seed is NOMINAL."""
    parts = [netlist_text.rstrip() + "\n"]
    if seed != NOMINAL:
        parts += [seeded_cell(netlist_text, cell, seed, scope) for cell, scope in SCOPES.items()]
    return "\n".join(parts)


def copy_lines(seed, legs, side):
    """One bias and pump, loaded as in the core, with an ammeter into out."""
    name = tag(seed, legs, side)
    bias, pump = ("bias", "cp") if seed == NOMINAL else (f"bias_seed{seed}", f"cp_seed{seed}")
    switches = " ".join(SIDES[side])
    return [f"Xbias_{name} vdd 0 icp_{name} ild_{name} itrack_{name} {bias}",
            f"Nld_{name} ild_{name} ild_{name} 0 0 nmos_lvt l=40n nfin=8",
            f"Ntr_{name} itrack_{name} itrack_{name} 0 0 nmos_rvt l=40n nfin=32",
            f"Xcp_{name} vdd 0 icp_{name} {switches} {LEGS[legs]} hi o_{name} {pump}",
            f"Vm_{name} out o_{name} 0",
            f"Cw_icp_{name} icp_{name} 0 {{cwire}}",
            f"Cw_ild_{name} ild_{name} 0 {{cwire}}", ""]


def deck(header, cells, kit, data, seed, title, attempt=ATTEMPTS[0]):
    """The seed's ramp deck for an attempt of ATTEMPTS, or its operating-point deck for None."""
    names = [tag(seed, legs, side) for legs in LEGS for side in SIDES]
    pumps = [line for legs in LEGS for side in SIDES for line in copy_lines(seed, legs, side)]
    fields = {"title": f"{title}, seed {seed}", "header": header, "cells": cells, "kit": kit, "data": data,
              "vectors": " ".join(f"i(vm_{name})" for name in names), "pumps": "\n".join(pumps)}
    if attempt is None:
        return Template(OP_DECK.read_text()).substitute(fields)
    method, largest = attempt
    fields.update({"ramp": f"{RAMP_NS:g}n", "stop": f"{STOP_NS:g}n", "largest": f"{largest:g}n", "method": method})
    return Template(DECK.read_text()).substitute(fields)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settled_currents(waves, names):
    """Mean ammeter current (A) of each copy over the last AVERAGE_NS, which must have settled."""
    time = measure.vector(waves, "time")
    stop = time[-1]
    if stop < STOP_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"the run ends at {stop * 1e9:.4g} ns, before {STOP_NS:g} ns")
    last = (stop - AVERAGE_NS * 1e-9, stop)
    before = (stop - 2 * AVERAGE_NS * 1e-9, last[0])
    found = {}
    for name in names:
        current = measure.vector(waves, f"i(vm_{name})")
        now, earlier = (measure.average(time, current, *span) for span in (last, before))
        if not (math.isfinite(now) and math.isfinite(earlier)):
            raise MeasureError(f"{name} current is not a number")
        if not abs(now - earlier) <= SETTLED * abs(now):
            raise MeasureError(f"{name} current moved from {earlier * 1e6:.4g} to {now * 1e6:.4g} uA "
                               f"over its last {2 * AVERAGE_NS:g} ns")
        found[name] = now
    return found


def printed_currents(path, names):
    """Ammeter currents (A) from an operating point's print file, which must give each of names once."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no print file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise MeasureError(f"{path.name} line {number} is not a current: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: unreadable number {match[2]!r}") from None
        if match[1] in found or match[1] not in names or not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {match[1]} is unwanted, given twice or not a number")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return found


def copy_currents(printed):
    """(up, dn) current (A) of every seed and leg count, each into its own direction, which must be positive."""
    found = {}
    for seed in (NOMINAL,) + SEEDS:
        for legs in LEGS:
            up, down = -printed[tag(seed, legs, "up")], printed[tag(seed, legs, "dn")]
            for side, value in (("up", up), ("dn", down)):
                if not (math.isfinite(value) and value > 0):
                    raise MeasureError(f"seed {seed}, {legs} leg, {side} current is {value * 1e6:.4g} uA")
            found[(seed, legs)] = (up, down)
    return found


def extremes(ratios):
    """(lowest, its seed, highest, its seed) of a dict of seed to ratio."""
    if not ratios:
        raise MeasureError("no seed ratios")
    low = min(ratios, key=lambda seed: (ratios[seed], seed))
    high = max(ratios, key=lambda seed: (ratios[seed], -seed))
    return ratios[low], low, ratios[high], high


def sigma_pct(ratios):
    values = list(ratios.values())
    if len(values) < 2:
        raise MeasureError("a spread needs two seeds or more")
    mean = sum(values) / len(values)
    return 100 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean


def seed_figures(currents):
    """Nominal currents, seed spread and extremes of the mean of up and dn, for one leg and four.

    currents maps (seed, legs) to (up, dn). Ratios are to the copy without
    offsets, and a seed missing from currents fails.
    """
    figures = {}
    for legs in LEGS:
        nominal = currents.get((NOMINAL, legs))
        if nominal is None:
            raise MeasureError(f"no nominal {legs}-leg current")
        level = sum(nominal) / 2
        figures[f"icp_{legs}_nominal_ua"] = level * 1e6
        sides = {"up": {}, "dn": {}, "mean": {}}
        for seed in SEEDS:
            found = currents.get((seed, legs))
            if found is None:
                raise MeasureError(f"no {legs}-leg current for seed {seed}")
            sides["up"][seed] = found[0] / nominal[0]
            sides["dn"][seed] = found[1] / nominal[1]
            sides["mean"][seed] = sum(found) / 2 / level
        for side in ("up", "dn"):
            figures[f"icp_{legs}_{side}_sigma_pct"] = sigma_pct(sides[side])
        figures[f"icp_{legs}_sigma_pct"] = sigma_pct(sides["mean"])
        low, low_seed, high, high_seed = extremes(sides["mean"])
        figures.update({f"icp_{legs}_low": low, f"icp_{legs}_low_seed": low_seed,
                        f"icp_{legs}_high": high, f"icp_{legs}_high_seed": high_seed})
    return figures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def kit_file(folder):
    out = Path(folder) / "kit.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(out)] + KIT_CELLS,
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise MeasureError(f"kitcells.py failed: {done.stderr.strip()}")
    return out


def seed_run(header, netlist, folder, kit=None, title="corner"):
    """Figures of seed_figures and the runs' CPU seconds, from one deck a seed."""
    header, netlist, folder = (Path(path).resolve() for path in (header, netlist, folder))
    for path in (header, netlist, DECK, OP_DECK):
        if not path.exists():
            raise MeasureError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(kit) if kit else kit_file(folder)
    text = netlist.read_text()
    printed, cpu, retries = {}, 0.0, []
    for seed in (NOMINAL,) + SEEDS:
        name = f"pump_seed{seed}"
        cells = folder / f"{name}_cells.spice"
        cells.write_text(cells_text(text, seed))
        data = folder / f"{name}.txt"
        data.unlink(missing_ok=True)
        # Some seeds stop the supply ramp on the time step at -40 C, as in
        # snepll design failures 5.14, and the seeds that do are seldom those
        # whose operating point fails, so each attempt is tried in turn.
        names = [tag(seed, legs, side) for legs in LEGS for side in SIDES]
        for attempt in ATTEMPTS:
            data.unlink(missing_ok=True)
            try:
                _, used = ngspice.run(deck(header, cells, kit, data, seed, title, attempt), folder, name)
            except ngspice.SimulationError as error:
                if attempt == ATTEMPTS[-1]:
                    raise MeasureError(str(error)) from None
                retries.append(f"seed {seed} ({attempt[0]}, {attempt[1]:g} ns)")
                continue
            cpu += used
            if attempt is None:
                printed.update(printed_currents(data, names))
            else:
                printed.update(settled_currents(measure.read_wrdata(data), names))
            break
    figures = seed_figures(copy_currents(printed))
    figures["pump_seed_retries"] = len(retries)
    if retries:
        sys.stderr.write(f"pump_seeds: stopped on the time step and ran again: {', '.join(retries)}\n")
    return figures, cpu


def main():
    try:
        paths = [Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    figures, cpu = seed_run(*paths, title=os.environ.get("SIGNOFF_CORNER", "corner"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.stderr.write(f"pump_seeds: {problem}\n")
        sys.exit(1)
