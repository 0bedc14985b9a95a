#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lockdet.py    lock window over the mismatch seeds
# ------------------------------------------------------------------------------

import os
import re
import statistics
import string
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ta  # noqa: E402
from tools import kitcells, mismatch, ngspice  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

PERIOD_PS    = 3200.0
FIRST_PS     = 400.0
EDGE_PS      = 15.0
READ         = 0.6      # share of the period after the ref edge where the flag is read
LOAD_F       = 1e-15
MAX_STEP     = "3p"     # 4 ps stopped the solver at an ff edge

# The nominal cell starts with bias_n at START_V and settles for NOMINAL_WARM
# cycles. Each seed starts from the nominal cell's settled bias_n.
START_V      = 0.27
NOMINAL_WARM = 3
SEED_WARM    = 2

# Error sweep of the nominal cell at the PFD, each sign rising from an
# in-window cycle. The kit flop decides about 2 ps later after an in-window
# sample, so every sweep starts in window and only its in-to-out flip is read.
# The steps are 2 ps where the window is designed to lie (12 to 20 ps at the
# TA input) and coarse beyond, where only the failure needs a number.
SWEEP_PS     = [30.0, 40.0] + [46.0 + 2.0 * step for step in range(14)] + [78.0, 88.0, 100.0, 116.0]

# Each seed runs one cycle of each sign at PROBE_PS, well inside its window.
PROBE_PS     = 20.0

# The reach of a cycle (flop clock less the last fall of up or dn, plus the
# error) is the same for every error of one cell. Over the nominal sweep it
# must agree within REACH_SPREAD_PS, which allows for the 3 ps time step and
# for bias_n drifting by a few millivolts as the start pulses lengthen.
REACH_SPREAD_PS = 4.0

KIT_CELLS    = ["DFFHQNx1_ASAP7_75t_R"]
CELLS        = ("pfd", "lockdet")
TA_OFFSETS   = [-ta.SLOPE_PS, 0, ta.SLOPE_PS]
SIGNS        = (1, -1)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def flip(errors, inside):
    """Error where the flag turns from in window to out of window, midway between the two cycles."""
    if len(errors) != len(inside) or len(errors) < 2:
        raise BenchError("the sweep is empty or its flags do not match its errors")
    if any(later <= earlier for earlier, later in zip(errors, errors[1:])):
        raise BenchError("the sweep does not rise")
    if not inside[0]:
        raise BenchError(f"already out of window at {errors[0]:g} ps, the bottom of the sweep")
    if inside[-1]:
        raise BenchError(f"still in window at {errors[-1]:g} ps, the top of the sweep")
    turn = inside.index(False)
    if any(inside[turn:]):
        raise BenchError("the flag returns to in window within the sweep")
    return (errors[turn - 1] + errors[turn]) / 2


def reach(cycle):
    """Error (ps) at which the last fall of up or dn would meet the flop clock of this cycle."""
    return cycle["clock"] - cycle["fall"] + abs(cycle["error"])


def setup_offset(errors, cycles, edge):
    """Flip less the reach of the in-window cycles of one sweep: the flop's own sampling offset."""
    reaches = [reach(cycle) for error, cycle in zip(errors, cycles) if cycle["inside"] and abs(error) < edge]
    if not reaches:
        raise BenchError("no in-window cycle below the flip to time the flop")
    if max(reaches) - min(reaches) > REACH_SPREAD_PS:
        raise BenchError(f"the reach moves by {max(reaches) - min(reaches):.2f} ps over the sweep, "
                         f"more than {REACH_SPREAD_PS} ps")
    return edge - statistics.mean(reaches)


def worst(windows, gain):
    """Narrowest and widest window at the TA input, each with its seed."""
    if not windows:
        raise BenchError("no seed gave a window")
    if not gain > 0:
        raise BenchError(f"TA gain {gain} is not positive")
    low = min(windows, key=lambda seed: windows[seed])
    high = max(windows, key=lambda seed: windows[seed])
    return {"window_min_ps": windows[low] / gain, "window_min_seed": low,
            "window_max_ps": windows[high] / gain, "window_max_seed": high}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sweep_plan():
    """Errors (ps) of the nominal run and the cycle indices of each sign's sweep."""
    errors, spans = [0.0] * NOMINAL_WARM, {}
    for sign in SIGNS:
        errors.append(0.0)
        start = len(errors)
        errors += [sign * value for value in SWEEP_PS]
        spans[sign] = range(start, len(errors))
    return errors, spans


def seed_plan():
    errors = [0.0] * SEED_WARM + [sign * PROBE_PS for sign in SIGNS]
    return errors, {sign: [SEED_WARM + index] for index, sign in enumerate(SIGNS)}


def rises_of(errors):
    return [FIRST_PS + index * PERIOD_PS for index in range(len(errors))]


def source(rises, vdd):
    """Inverted pulse text, high for half a period, so that the driving inverter gives positive pulses."""
    points = [f"0 {vdd:.4f}"]
    for rise in rises:
        for middle, before, after in ((rise, vdd, 0.0), (rise + PERIOD_PS / 2, 0.0, vdd)):
            points.append(f"{middle - EDGE_PS / 2:.3f}p {before:.4f}")
            points.append(f"{middle + EDGE_PS / 2:.3f}p {after:.4f}")
    return " ".join(points)


def deck(title, header, netlist, kit, vdd, cell, errors, bias):
    """Text of one run. cell is a seeded lockdet subcircuit, or empty for the nominal cell."""
    rises = rises_of(errors)
    divs = [rise + error for rise, error in zip(rises, errors)]
    half = f"{vdd / 2:.4f}"
    measures = []
    for index, rise in enumerate(rises):
        begin, read = rise - 0.3 * PERIOD_PS, rise + READ * PERIOD_PS
        measures += [
            f".meas tran flag{index} find v(lock_sample) at={read:.3f}p",
            f".meas tran clock{index} when v(xlock.sample)={half} rise=1 td={begin:.3f}p",
            f".meas tran rise{index} when v(xlock.any)={half} rise=1 td={begin:.3f}p",
            f".meas tran fall{index} when v(xlock.any)={half} fall=1 td={begin:.3f}p",
        ]
    measures.append(f".meas tran bias find v(xlock.bias_n) at={rises[-1] + READ * PERIOD_PS:.3f}p")
    name = re.search(r"(?im)^\.subckt\s+(\S+)", cell)[1] if cell else "lockdet"
    text = (ROOT / "benches" / "lockdet.sp").read_text()
    return string.Template(text).substitute(
        title=title, header=header, netlist=netlist, kit=kit, cell=cell, lockdet=name,
        ref=source(rises, vdd), div=source(divs, vdd), load=f"{LOAD_F:g}", bias=f"{bias:.4f}",
        measures="\n".join(measures), stop=f"{rises[-1] + (READ + 0.05) * PERIOD_PS:.0f}p", step=MAX_STEP)


# ------------------------------------------------------------------------------
# Run and parse
# ------------------------------------------------------------------------------

def cycles_of(log, errors, vdd, first):
    """Flag and edge times (ps) of every cycle from first on, checking that the flop was clocked once in it."""
    names = [f"{kind}{index}" for index in range(first, len(errors)) for kind in ("flag", "clock", "rise", "fall")]
    try:
        values = ngspice.measures(log, names)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    found = []
    for index, rise in enumerate(rises_of(errors)):
        if index < first:
            continue
        times = {kind: values[f"{kind}{index}"] * 1e12 for kind in ("clock", "rise", "fall")}
        if not rise - 0.3 * PERIOD_PS <= times["rise"] < times["clock"] < rise + READ * PERIOD_PS:
            raise BenchError(f"the lock detector was not clocked after up or dn in cycle {index}")
        if not times["rise"] < times["fall"] < rise + READ * PERIOD_PS:
            raise BenchError(f"up or dn did not fall in cycle {index}")
        found.append({"error": errors[index], "inside": values[f"flag{index}"] > vdd / 2, **times})
    return found


def bias_of(log):
    try:
        value = ngspice.measures(log, ["bias"])["bias"]
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    if not 0 < value < 1:
        raise BenchError(f"bias_n settled at {value:.3g} V")
    return value


def kit_file(netlist, folder):
    return kitcells.kit_file(netlist, folder, KIT_CELLS, BenchError)


def check_netlist(netlist):
    text = Path(netlist).read_text()
    for cell in CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise BenchError(f"the netlist {netlist} holds no subcircuit {cell}")
    return text


def calibrate(header, netlist, vdd, folder):
    """Nominal cell: window at the PFD for each sign, the flop's offset for each sign, bias_n, CPU seconds."""
    kit = kit_file(netlist, folder)
    errors, spans = sweep_plan()
    log, cpu = ngspice.run(deck("nominal", header, netlist, kit, vdd, "", errors, START_V), folder, "nominal",
                           minutes=15)
    cycles = cycles_of(log, errors, vdd, NOMINAL_WARM - 1)
    shift = NOMINAL_WARM - 1
    if not cycles[0]["inside"]:
        raise BenchError("the nominal cell is out of window at zero error")
    edges, offsets = {}, {}
    for sign, span in spans.items():
        chosen = [cycles[index - shift] for index in span]
        magnitudes = [abs(errors[index]) for index in span]
        edges[sign] = flip(magnitudes, [cycle["inside"] for cycle in chosen])
        offsets[sign] = setup_offset(magnitudes, chosen, edges[sign])
    return {"edges": edges, "offsets": offsets, "bias": bias_of(log)}, cpu


def seed_window(seed, text, header, netlist, kit, vdd, folder, calibration):
    """Window at the PFD (ps) of one seed, the narrower sign, and the CPU seconds."""
    cell = mismatch.seeded_cell(text, "lockdet", seed, scope="xlockdet.")
    errors, picks = seed_plan()
    log, cpu = ngspice.run(deck(f"seed{seed}", header, netlist, kit, vdd, cell, errors, calibration["bias"]),
                           folder, f"seed{seed}", minutes=10)
    cycles = cycles_of(log, errors, vdd, SEED_WARM - 1)
    if not cycles[0]["inside"]:
        raise BenchError(f"seed {seed} is out of window at zero error")
    edges = []
    for sign, (index,) in picks.items():
        cycle = cycles[index - SEED_WARM + 1]
        if not cycle["inside"]:
            raise BenchError(f"seed {seed} is out of window at {PROBE_PS:g} ps, below the probe")
        edges.append(reach(cycle) + calibration["offsets"][sign])
    return min(edges), cpu


def seed_windows(header, netlist, vdd, folder, calibration=None):
    """Window at the PFD (ps) for each mismatch seed, the narrower sign, and the CPU seconds.

    Each seed is timed in one cycle of each sign, and its window is that
    cycle's reach plus the flop offset found on the nominal cell's sweep,
    which this runs first unless calibration is given.
    """
    text = check_netlist(netlist)
    total = 0.0
    if calibration is None:
        calibration, total = calibrate(header, netlist, vdd, folder)
    kit = kit_file(netlist, folder)
    windows = {}
    for seed in mismatch.SEEDS:
        windows[seed], cpu = seed_window(seed, text, header, netlist, kit, vdd, folder, calibration)
        total += cpu
    return windows, total


def ta_gain(header, netlist, vdd, folder):
    """TA gain at the corner over 2 ps each way, and the CPU seconds."""
    includes = [Path(header), Path(netlist), ROOT / "spice" / "ta.spice"]
    try:
        table, _, _, cpu = ta.simulate("ta_gain", TA_OFFSETS, 1, includes, Path(folder))
        return ta.slope(table), cpu
    except ta.BenchError as error:
        raise BenchError(f"TA gain: {error}") from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    check_netlist(netlist)

    gain, cpu_gain = ta_gain(header, netlist, vdd, folder)
    calibration, cpu_nominal = calibrate(header, netlist, vdd, folder)
    windows, cpu_seeds = seed_windows(header, netlist, vdd, folder, calibration)
    for seed, value in windows.items():
        print(f"# seed {seed:2d}  window {value:6.2f} ps at the PFD  {value / gain:6.2f} ps at the TA input")

    nominal = min(calibration["edges"].values())
    figures = {"ta_gain": gain, "window_nominal_ps": nominal / gain, "window_nominal_pfd_ps": nominal,
               "window_pfd_up_ps": calibration["edges"][1], "window_pfd_dn_ps": calibration["edges"][-1]}
    figures |= worst(windows, gain)
    figures["cpu_s"] = cpu_gain + cpu_nominal + cpu_seeds
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ngspice.SimulationError, OSError) as failure:
        print(f"lockdet bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
