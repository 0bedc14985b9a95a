#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detector.py    static phase error, spur and lock window under mismatch
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tools import kitcells, measure, ngspice  # noqa: E402
from tools.measure import MeasureError  # noqa: E402
from tools.mismatch import SEEDS, seeded_cell  # noqa: E402
import lockdet  # noqa: E402
import tuning  # noqa: E402

DECK = ROOT / "benches" / "detector.sp"
BIAS_DECK = ROOT / "benches" / "detector_bias.sp"
ANALOG = ROOT / "spice" / "snepll_analog.spice"
TA = ROOT / "spice" / "ta.spice"
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

FREF       = 312.5e6
PERIOD     = 1 / FREF
FIRST_EDGE = 1.0e-9      # s, first reference edge at the source
EDGE_TIME  = 15e-12      # s, source ramp
STEP_MAX   = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 2e-12}   # s, by corner
POINT_V    = 0.1         # V, outer points from the window centre
OFFSET     = 4e-12       # s, divider offset each way at the TA input
SETTLE     = 0           # cycles after each change before a measured cycle
STRETCH    = 2.5e-9      # s, edge-free time in which vctrl moves to the next point
PARALLEL   = 3           # ngspice runs at once

TA_MODE, BYPASS = "ta", "bypass"
MODES = {TA_MODE: (1, 0), BYPASS: (0, 1)}      # ta_en, cp_hi

# ------------------------------------------------------------------------------
# Limits of the method
# ------------------------------------------------------------------------------

# The solve is linear between the two offsets, so a zero far outside them
# is refused: beyond the TA's linear range in TA mode, beyond where the
# PFD's charge stays straight in bypass.
REACH      = {TA_MODE: 25e-12, BYPASS: 60e-12}   # s, largest zero at the TA input


# ------------------------------------------------------------------------------
# Cycle schedule
# ------------------------------------------------------------------------------

def schedule(levels, offsets=(-OFFSET, OFFSET), settle=SETTLE):
    """Segments of one deck, each (start, stop, edge, offset, level, forced, measured).

    A cycle segment is one reference period with its rising edge a quarter
    period in, and measured = (point, side) for the cycle that counts. The
    first cycle is forced at the first point. Each later point is reached
    in an edge-free forced stretch, because the first cycle after a
    release already repeats the settled charge within 0.1%.
    """
    plan = [(PERIOD, offsets[0], levels[0], True, None)]
    for point, level in enumerate(levels):
        if point:
            plan.append((STRETCH, None, level, True, None))
        for side, offset in enumerate(offsets):
            plan += [(PERIOD, offset, level, False, None)] * settle
            plan.append((PERIOD, offset, level, False, (point, side)))
    segments, start = [], FIRST_EDGE - PERIOD / 4
    for length, offset, level, forced, measured in plan:
        edge = None if offset is None else start + PERIOD / 4
        segments.append((start, start + length, edge, offset, level, forced, measured))
        start += length
    return segments


def clock_source(name, node, edges, vdd):
    """A clock as a B-source, the tanh of the sine of a phase piecewise linear in time.

    The phase has knots a quarter period either side of each rising edge,
    where the sine is flat, so a moved edge only stretches the flat parts.
    PWL sources stopped this deck with "timestep too small" at their
    corners, and this source has none. The tanh's gain gives 10 to 90% in
    EDGE_TIME.
    """
    quarter = PERIOD / 4
    knots = []
    for index, edge in enumerate(edges):
        knots += [(edge - quarter, index - 0.25), (edge + quarter, index + 0.25)]
    gain = 2 * math.atanh(0.8) / (2 * math.pi * FREF * EDGE_TIME)
    words = [word for time, phase in knots for word in (f"{time:.6e}", f"{phase:g}")]
    lines = [f"{name} {node} 0 v={vdd / 2:g}*(1+tanh({gain:.6g}*sin(2*pi*pwl(time,"]
    for start in range(0, len(words), 8):
        lines.append("+ " + ", ".join(words[start:start + 8]) + ("," if start + 8 < len(words) else ")))))"))
    return "\n".join(lines)


def smooth_steps(first, steps, width):
    """An expression of time: first, then each (time, level) reached through a tanh of the given width."""
    terms, level = [f"{first:.5f}"], first
    for time, new in steps:
        terms.append(f"{(new - level) / 2:.5f}*(1+tanh((time-{time:.6e})/{width:.3e}))")
        level = new
    return "+\n+ ".join(terms)


def forcing(segments):
    """Expressions of hold and of the point's level.

    hold is 1 over the forced segments and turns with a 20 ps tanh, 0.5 ns
    inside their ends, so it is below 1e-20 in every measured cycle and
    the forcing draws no current there. The point moves 1 ns into a
    stretch.
    """
    edge, inset, move, width = 20e-12, 0.5e-9, 1e-9, 100e-12
    hold, point = [], []
    for index, (start, stop, _, _, level, forced, _) in enumerate(segments):
        before = segments[index - 1] if index else None
        after = segments[index + 1] if index + 1 < len(segments) else None
        if forced and before and not before[5]:
            hold.append((start + inset, 1.0))
        if forced and before and before[4] != level:
            point.append((start + move, level))
        if forced and (after is None or not after[5]):
            hold.append((stop - inset, 0.0))
    return smooth_steps(1.0, hold, edge), smooth_steps(segments[0][4], point, width)


# ------------------------------------------------------------------------------
# Seeded netlist
# ------------------------------------------------------------------------------

def subckt(text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*", text)
    if not body:
        raise MeasureError(f"no {name} subcircuit")
    return body[0]


def instances(body):
    """(instance, cell) of every X line of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", body)
    return [(line.split()[0], line.split()[-1]) for line in joined.splitlines() if line[:1] in ("X", "x")]


def renamed(body, old, new, cells, extra_port=None, pump=None):
    """A subcircuit copy named new, each instance using cells[instance]."""
    joined = re.sub(r"\n\+", " ", body)
    out = []
    for line in joined.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            words[1] = new
            if extra_port:
                words.append(extra_port)
        elif words and words[0].lower() in cells:
            if pump and words[0].lower() == pump[0]:
                words[-2] = pump[1]
            words[-1] = cells[words[0].lower()]
        out.append(" ".join(words) if words else line)
    return "\n".join(out) + "\n"


def cell_copy(netlist_text, cell, seed, scope, name):
    """The cell under a new name, seeded unless seed is 0 (the nominal copy)."""
    if seed:
        return seeded_cell(netlist_text, cell, seed, scope, name)
    body = subckt(netlist_text, cell).splitlines()
    body[0] = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", body[0])
    return "\n".join(body[:-1] + [".ends"]) + "\n"


def seeded_core(netlist_text, seed):
    """Every cell of the detector seeded by its instance path, under names of this seed alone.

    Seed 0 gives the nominal copy. The pump's output leaves the copy on its
    own port, pump_out, so that the deck can meter its current before it
    reaches vctrl.
    """
    analog, ta = ANALOG.read_text(), TA.read_text()
    detector, chain = subckt(analog, "snepll_detector"), subckt(ta, "ta")
    parts, names = [], {}
    for instance, cell in instances(detector):
        key = instance.lower()
        if cell.lower() == "ta":
            continue
        if cell.endswith("_ASAP7_75t_R"):
            names[key] = cell
            continue
        names[key] = f"{cell}_s{seed}_{key}"
        parts.append(cell_copy(netlist_text, cell, seed, f"{key}.", names[key]))
    ta_names = {}
    ta_key = next(instance.lower() for instance, cell in instances(detector) if cell.lower() == "ta")
    for instance, cell in instances(chain):
        key = instance.lower()
        ta_names[key] = f"{cell}_s{seed}_{ta_key}_{key}"
        parts.append(cell_copy(netlist_text, cell, seed, f"{ta_key}.{key}.", ta_names[key]))
    names[ta_key] = f"ta_s{seed}"
    parts.append(renamed(chain, "ta", names[ta_key], ta_names))
    pump = next((instance.lower(), cell) for instance, cell in instances(detector) if cell.lower() == "cp")
    parts.append(renamed(detector, "snepll_detector", f"snepll_detector_s{seed}", names,
                         extra_port="pump_out", pump=(pump[0], "pump_out")))
    return "\n".join(parts)


def kit_file(netlist_text, folder):
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    used = set(KIT_CELLS) | set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", ANALOG.read_text()))
    wanted = sorted(name for name in used if name.lower() not in defined)
    library = kitcells.subcircuits(kitcells.KIT.read_text())
    path = folder / "kit.spice"
    path.write_text("* Written by benches/detector.py through tools/kitcells.py\n" + kitcells.cells(wanted, library))
    return path


def starting(state):
    return ".nodeset" + "".join(f"\n+ v({node})={value:.6g}" for node, value in sorted(state.items()))


def read_state(path):
    """Node voltages at the first time point of a run that wrote every node."""
    waves = measure.read_wrdata(path)
    state = {name: float(values[0]) for name, values in waves.items()
             if name != "time" and not re.search(r"[#%()]", name)}
    if "vctrl" not in state or "xdet.xlf.zero" not in state:
        raise MeasureError(f"{path.name} holds no filter nodes")
    return state


def bias_state(mode, setup, stop):
    """Operating point of the nominal bias and idle pump alone, under the names of the detector deck.

    The whole deck found no operating point with the pump in 16-unit
    mirrors, so this one is its nodeset.
    """
    folder, vdd = setup["folder"], setup["vdd"]
    name, data = f"detector_bias_{mode}", folder / f"detector_bias_{mode}.txt"
    data.unlink(missing_ok=True)
    fields = {"title": f"{mode} mode", "header": setup["header"], "netlist": setup["netlist"], "kit": setup["kit"],
              "cells": folder / "detector_s0.spice", "cp_hi": f"{MODES[mode][1] * vdd:.4f}",
              "start": f"{setup['segments'][0][4]:.5f}", "bias": "bias_s0_xbias", "pump": "cp_s0_xcp", "data": data}
    try:
        ngspice.run(Template(BIAS_DECK.read_text()).substitute(fields), folder, name, minutes=10, stop=stop)
    except ngspice.Stopped:
        raise
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None
    if not data.exists():
        raise MeasureError(f"the bias operating point wrote no {data.name}")
    return bias_nodes(data.read_text(), data.name)


def bias_nodes(text, name):
    """{node: volts} of a printed bias and pump operating point, under the detector deck's names."""
    renames = {"icp": "xdet.icp", "iref_lock": "xdet.iref_lock", "itrack": "itrack"}
    state = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([\w.\[\]]+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        node = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{name}: {node} is not a number ({match[2]!r})") from None
        if node.startswith(("xbias.", "xcp.")):
            state["xdet." + node] = value
        elif node in renames:
            state[renames[node]] = value
    if not any(node.startswith("xdet.xcp.") for node in state) or "xdet.icp" not in state:
        raise MeasureError(f"{name} holds no pump or bias node")
    return state


def nodeset(vdd, extra=None):
    """The PFD and TA in their reset state with both inputs low, and extra ({node: volts}).

    Without it the operating point put the PFD's up latch near mid-supply
    at one seed and failed at another.
    """
    levels = {f"xpfd.{side}{node}": value for side in ("u", "d")
              for node, value in (("a", 0), ("b", 1), ("c", 0), ("p_n" if side == "u" else "n_n", 1),
                                  ("p_x" if side == "u" else "n_x", 0), ("p_y" if side == "u" else "n_y", 1))}
    levels |= {"up": 0, "dn": 0, "up_b": 1, "dn_b": 1, "ta_ref": 0, "ta_div": 0}
    levels |= {f"xta.{chain}{index}": index % 2 for chain in ("r", "d") for index in range(10)}
    levels |= {"xta.en_r": 1, "xta.en_d": 1, "xta.enb_r": 0, "xta.enb_d": 0}
    volts = {f"xdet.{node}": value * vdd for node, value in levels.items()} | (extra or {})
    return ".nodeset" + "".join(f"\n+ v({node})={value:.6g}" for node, value in volts.items())


def deck(seed, mode, header, netlist, kit, cells, vdd, data, segments, step, state=None, stop=None, bias=None):
    """The deck of one seed and mode, from its operating point.

    state ({node: volts}) is the nominal copy's operating point, given as
    a nodeset, and bias that of the nominal bias and pump alone, for the
    nominal copy. With stop the run ends there and writes every node.
    """
    ta_en, cp_hi = MODES[mode]
    cycles = [segment for segment in segments if segment[2] is not None]
    references = [segment[2] for segment in cycles]
    dividers = [segment[2] + segment[3] for segment in cycles]
    hold, point = forcing(segments)
    fields = {
        "title": f"seed {seed}, {mode} mode", "header": header, "netlist": netlist, "kit": kit, "cells": cells,
        "ta_en": f"{ta_en * vdd:.4f}", "cp_hi": f"{cp_hi * vdd:.4f}",
        "reference": clock_source("bref", "ref_src", references, vdd),
        "divider": clock_source("bdiv", "div_src", dividers, vdd),
        "detector": f"snepll_detector_s{seed}", "points": point, "hold": hold,
        "start": f"{segments[0][4]:.5f}", "step": f"{step:.3g}",
        "stop": f"{stop or segments[-1][1]:.6e}", "data": data,
        "saved": "all" if stop else "v(xdet.ref_buf) v(div) v(vctrl) i(vmeter)",
        "nodeset": starting(state) if state else nodeset(vdd, bias),
    }
    return Template(DECK.read_text()).substitute(fields)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def trapezoid(time, value):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def part(time, value, start, stop):
    """Samples from start to stop, with both ends interpolated in."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def cycle_figures(waves, start, stop, vdd):
    """Net pump charge (C), offset at the TA input (s) and the fref component of vctrl (complex V) in one cycle.

    The charge is positive into vctrl. The offset is the divider's rising
    edge less the reference's, both at the TA's inputs, so a late divider
    is positive. vctrl is taken less the straight line through its ends,
    so a slow drift adds nothing.
    """
    time = measure.vector(waves, "time")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run ends at {time[-1]:.4e} s, before the cycle ending at {stop:.4e} s")
    _, current = part(time, measure.vector(waves, "i(vmeter)"), start, stop)
    span, vctrl = part(time, measure.vector(waves, "v(vctrl)"), start, stop)
    charge = trapezoid(span, current)

    edges = []
    for name in ("v(xdet.ref_buf)", "v(div)"):
        inside = measure.crossings(*part(time, measure.vector(waves, name), start, stop), vdd / 2, "rise")
        if len(inside) != 1:
            raise MeasureError(f"{name} rises {len(inside)} times in the cycle from {start:.4e} s, not once")
        edges.append(inside[0])

    line = vctrl[0] + (vctrl[-1] - vctrl[0]) * (span - start) / (stop - start)
    turn = np.exp(-2j * math.pi * (span - start) / (stop - start))
    fundamental = 2 / (stop - start) * (trapezoid(span, (vctrl - line) * turn.real)
                                        + 1j * trapezoid(span, (vctrl - line) * turn.imag))
    return charge, edges[1] - edges[0], fundamental


def zero_charge(low, high, reach=REACH[TA_MODE]):
    """Offset of zero net charge and the fref component there, linear between two cycles.

    low and high are (charge, offset, component) of the cycles with the
    earlier and the later divider. More divider delay must bring more up
    charge; a flat or falling pair is refused, because a swapped edge or
    sign would show so.
    """
    (q_low, t_low, a_low), (q_high, t_high, a_high) = low, high
    if not t_high > t_low:
        raise MeasureError(f"the offsets {t_low * 1e12:.3f} and {t_high * 1e12:.3f} ps are not in order")
    if not q_high > q_low:
        raise MeasureError(f"the charge falls from {q_low:.4e} to {q_high:.4e} C as the divider is delayed")
    share = -q_low / (q_high - q_low)
    zero = t_low + share * (t_high - t_low)
    if abs(zero) > reach:
        raise MeasureError(f"zero charge at {zero * 1e12:.2f} ps lies beyond {reach * 1e12:.0f} ps")
    return zero, a_low + share * (a_high - a_low)


def spur_dbc(kvco, ripple, fref=FREF):
    """Reference spur (dBc) of a ripple amplitude (V) at fref on an oscillator of gain kvco (Hz/V)."""
    if kvco <= 0 or ripple <= 0:
        raise MeasureError(f"the spur needs a positive gain and ripple, not {kvco:.4g} Hz/V and {ripple:.4g} V")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def worst(results):
    """The key of the largest |spe| in {(seed, point): (spe, component)}, and that entry."""
    if not results:
        raise MeasureError("no seed gave a static phase error")
    key = max(results, key=lambda item: abs(results[item][0]))
    return key, results[key]


def seed_solves(waves, segments, vdd, reach=REACH[TA_MODE]):
    """{point: (spe, component)} of one deck's measured cycles."""
    found = {}
    for start, stop, _, _, _, _, measured in segments:
        if measured:
            found.setdefault(measured[0], {})[measured[1]] = cycle_figures(waves, start, stop, vdd)
    return {point: zero_charge(sides[0], sides[1], reach) for point, sides in sorted(found.items())}


def kvco_in_use(points, curves, centre):
    """Largest slope (GHz/V) of the chosen band at the lock point of any N, and that N.

    curves hold each band's frequency (GHz) at the vctrl points, and the
    band is the one that the search chooses at the window centre. The slope
    is that of the sweep's segment holding the lock point.
    """
    chosen = tuning.service(points, curves, centre)
    found = {}
    for ratio, (band, _, _) in chosen.items():
        volts = tuning.vctrl_for(points, curves[band], ratio * tuning.FREF_GHZ)
        index = int(np.clip(np.searchsorted(points, volts), 1, len(points) - 1))
        found[ratio] = (curves[band][index] - curves[band][index - 1]) / (points[index] - points[index - 1])
    ratio = max(found, key=found.get)
    if not found[ratio] > 0:
        raise MeasureError(f"the ring's gain at N = {ratio} is {found[ratio]:.3f} GHz/V")
    return found[ratio], ratio


def margins(windows, spe):
    """{seed: window less that seed's worst |spe|} with windows and spe at the TA input."""
    seeds = sorted({seed for seed, _ in spe})
    missing = [seed for seed in seeds if seed not in windows]
    if missing:
        raise MeasureError(f"no lock window for seed {missing[0]}")
    return {seed: windows[seed] - max(abs(value[0]) for key, value in spe.items() if key[0] == seed)
            for seed in seeds}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run_deck(seed, mode, setup, state, stop):
    """{point: (spe, component)} of one seed in one mode, and the run's CPU seconds.

    Seed 0 is the nominal copy, run only to its operating point from that
    of its bias and pump (and state, the other mode's, if given), and gives
    ({node: volts}, CPU seconds) instead.
    """
    bias = None if seed else (state or {}) | bias_state(mode, setup, stop)
    state = state if seed else None
    folder, vdd = setup["folder"], setup["vdd"]
    name = f"detector_s{seed}_{mode}"
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    text = deck(seed, mode, setup["header"], setup["netlist"], setup["kit"], folder / f"detector_s{seed}.spice",
                vdd, data, setup["segments"], setup["step"], state=state, stop=None if seed else 2 * setup["step"],
                bias=bias)
    try:
        _, cpu = ngspice.run(text, folder, name, minutes=30, stop=stop)
    except ngspice.Stopped:
        raise
    except ngspice.SimulationError as error:
        if not seed or "op failed" not in str(error).lower():
            raise MeasureError(str(error)) from None
        cpu = retried_deck(text, folder, name, stop)
        setup["retries"].append((seed, mode))
    if not seed:
        return read_state(data), cpu
    waves = measure.read_wrdata(data)
    return seed_solves(waves, setup["segments"], vdd, REACH[mode]), cpu


def without_nodeset(text):
    return re.sub(r"(?m)^\.nodeset\n(?:\+.*\n)*", "", text)


def retried_deck(text, folder, name, stop):
    """CPU seconds of a seed's deck run again without the nominal nodeset.

    With the split bias, seed 12 at tt found no operating point from the
    nominal copy's state, and found one with no nodeset at all.
    """
    bare = without_nodeset(text)
    if bare == text:
        raise MeasureError(f"{name}: no operating point, and the deck holds no nodeset to leave out")
    try:
        _, cpu = ngspice.run(bare, folder, f"{name}_retry", minutes=30, stop=stop)
    except ngspice.Stopped:
        raise
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None
    return cpu


def run_band(band, setup, stop):
    if stop.is_set():
        raise ngspice.Stopped(f"tuning band {band} not started, because a run in parallel failed")
    return tuning.simulate(band, setup["header"], setup["netlist"], setup["tuning_kit"], setup["vdd"],
                           setup["sweep"], setup["tuning"])


def lock_windows(setup, stop):
    """{seed: window at the TA input (ps)}, the TA gain and the CPU seconds, from the lock detector alone."""
    if stop.is_set():
        raise ngspice.Stopped("the lock windows were not started, because a run in parallel failed")
    folder = setup["folder"] / "lockdet"
    at_pfd, cpu = lockdet.seed_windows(setup["header"], setup["netlist"], setup["vdd"], folder)
    gain, used = lockdet.ta_gain(setup["header"], setup["netlist"], setup["vdd"], folder)
    if not gain > 1:
        raise MeasureError(f"the TA gain is {gain:.3f}")
    return {seed: width / gain for seed, width in at_pfd.items()}, gain, cpu + used


def simulate_all(setup, seeds):
    """Every seed in both modes, every band's tuning curve and the lock windows, PARALLEL runs at once.

    The lock windows run one seed after another from the start, beside the
    rest. Their failure is returned in their place, so that the static
    error and the spur are still printed and only the window's figures are
    missing. The nominal copy's operating point in each mode comes first and
    is the nodeset of each seed's own, which did not converge from the PFD
    and TA nodeset alone at every seed. The bypass copy starts from the TA
    copy's, because from its own bias point alone it did not converge. The first error is raised, not a
    run that it stopped.
    """
    stop = threading.Event()

    def guarded(job, *arguments):
        try:
            return job(*arguments, stop)
        except Exception:
            stop.set()
            raise

    def first_error(futures):
        errors = [future.exception() for future in futures if future.exception()]
        real = [error for error in errors if not isinstance(error, ngspice.Stopped)]
        if errors:
            raise (real or errors)[0]

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        windows = pool.submit(lock_windows, setup, stop)
        nominal = {TA_MODE: pool.submit(guarded, run_deck, 0, TA_MODE, setup, None)}
        first_error(list(nominal.values()))
        nominal[BYPASS] = pool.submit(guarded, run_deck, 0, BYPASS, setup, nominal[TA_MODE].result()[0])
        first_error(list(nominal.values()))
        states = {mode: future.result()[0] for mode, future in nominal.items()}
        decks = {(seed, mode): pool.submit(guarded, run_deck, seed, mode, setup, states[mode])
                 for seed in seeds for mode in MODES}
        bands = [pool.submit(guarded, run_band, band, setup) for band in range(tuning.BANDS)]
        first_error(list(decks.values()) + bands)
        results = {key: future.result() for key, future in decks.items()}
        sweeps = [future.result() for future in bands]
        failed = windows.exception()
    cpu = sum(future.result()[1] for future in nominal.values())
    if failed and not isinstance(failed, (MeasureError, lockdet.BenchError, ngspice.SimulationError)):
        raise failed
    return results, sweeps, failed or windows.result(), cpu


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    if corner not in STEP_MAX:
        raise MeasureError(f"no time step is set for the corner {corner}")
    for path in (header, netlist, DECK, ANALOG, TA):
        if not path.exists():
            raise MeasureError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    centre = vdd / 2
    levels = [centre, centre - POINT_V, centre + POINT_V]

    # seeded cells and the tuning sweep
    for seed in (0,) + SEEDS:
        (folder / f"detector_s{seed}.spice").write_text(
            f"* Written by benches/detector.py: the detector's cells, seed {seed or 'none'}\n"
            + seeded_core(text, seed))
    (folder / "tuning").mkdir(exist_ok=True)
    setup = {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "kit": kit_file(text, folder),
             "segments": schedule(levels), "step": STEP_MAX[corner], "tuning": folder / "tuning",
             "tuning_kit": tuning.kit_file(netlist, folder / "tuning"), "sweep": tuning.sweep_points(vdd),
             "retries": []}
    results, sweeps, lock, cpu_nominal = simulate_all(setup, SEEDS)
    if isinstance(lock, Exception):
        sys.stderr.write(f"detector: no lock windows, so no window figures: {lock}\n")
        windows, gain, cpu_windows = {}, None, 0.0
    else:
        windows, gain, cpu_windows = lock
    cpu_decks = cpu_nominal + sum(used for _, used in results.values())
    cpu_tuning = sum(used for _, used in sweeps)

    # static error, spur and margin
    spe = {mode: {(seed, point): (solve[0] * 1e12, solve[1]) for (seed, kind), (solves, _) in results.items()
                  if kind == mode for point, solve in solves.items()} for mode in MODES}
    (worst_seed, worst_point), (error, component) = worst(spe[TA_MODE])
    (bypass_seed, bypass_point), (bypass_error, _) = worst(spe[BYPASS])
    curves = [[f / 1e9 for f, _ in sweep] for sweep, _ in sweeps]
    kvco, ratio = kvco_in_use(setup["sweep"], curves, centre)
    spur = spur_dbc(kvco * 1e9, abs(component))
    spare = margins(windows, spe[TA_MODE]) if windows else {}

    with open(folder / "detector.csv", "w") as table:
        table.write("seed,point_mv,spe_ta_ps,spe_bypass_ps,window_ps,margin_ps\n")
        for seed in SEEDS:
            for point, level in enumerate(levels):
                window = f"{windows[seed]:.3f},{spare[seed]:.3f}" if windows else ","
                table.write(f"{seed},{(level - centre) * 1e3:+.0f},{spe[TA_MODE][seed, point][0]:.3f},"
                            f"{spe[BYPASS][seed, point][0]:.3f},{window}\n")

    print(f"spe_ps = {abs(error):.3f}")
    print(f"spe_signed_ps = {error:.3f}")
    print(f"spe_seed = {worst_seed}")
    print(f"spe_point_mv = {(levels[worst_point] - centre) * 1e3:.0f}")
    print(f"bypass_spe_ps = {abs(bypass_error):.3f}")
    print(f"bypass_spe_seed = {bypass_seed}")
    print(f"bypass_spe_point_mv = {(levels[bypass_point] - centre) * 1e3:.0f}")
    print(f"v1_uv = {abs(component) * 1e6:.4f}")
    print(f"kvco_max_ghz_per_v = {kvco:.4f}")
    print(f"kvco_max_n = {ratio}")
    print(f"spur_dbc = {spur:.2f}")
    if windows:
        margin_seed = min(spare, key=spare.get)
        print(f"ta_gain = {gain:.4f}")
        print(f"window_min_ps = {min(windows[seed] for seed in SEEDS):.3f}")
        print(f"window_margin_ps = {spare[margin_seed]:.3f}")
        print(f"window_margin_seed = {margin_seed}")
    print(f"op_retries = {len(setup['retries'])}")
    print(f"cpu_decks_s = {cpu_decks:.1f}")
    print(f"cpu_tuning_s = {cpu_tuning:.1f}")
    print(f"cpu_windows_s = {cpu_windows:.1f}")
    print(f"cpu_s = {cpu_decks + cpu_tuning + cpu_windows:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, lockdet.BenchError, ngspice.SimulationError, OSError) as problem:
        sys.stderr.write(f"detector: {problem}\n")
        sys.exit(1)
