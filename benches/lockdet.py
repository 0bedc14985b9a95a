#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lockdet.py    lock window over the mismatch seeds
# ------------------------------------------------------------------------------

import os
import re
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ta  # noqa: E402
from tools import mismatch, ngspice  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

PERIOD_PS   = 3200.0
FIRST_PS    = 400.0
EDGE_PS     = 15.0
READ        = 0.6      # share of the period after the ref edge where the flag is read
WARM_CYCLES = 3
START_V     = {}
LOAD_F      = 1e-15
MAX_STEP    = "5p"
PROBE       = []

# Error sweep at the PFD, each sign rising from an in-window cycle. The kit
# flop decides about 2 ps later after an in-window sample, so every sweep
# starts in window and only its in-to-out flip is read.
SWEEP_PS    = (30.0, 100.0, 2.0)

KIT_CELLS   = ["INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
CELLS       = ("pfd", "lockdet")
TA_OFFSETS  = [-ta.SLOPE_PS, 0, ta.SLOPE_PS]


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
        raise BenchError(f"already out of window at {errors[0]:g} ps, below the sweep")
    if inside[-1]:
        raise BenchError(f"still in window at {errors[-1]:g} ps, above the sweep")
    turn = inside.index(False)
    if any(inside[turn:]):
        raise BenchError("the flag returns to in window within the sweep")
    return (errors[turn - 1] + errors[turn]) / 2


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

def plan():
    """Errors of every cycle (ps) and the index ranges of the two sweeps."""
    low, high, step = SWEEP_PS
    count = int(round((high - low) / step))
    magnitudes = [low + index * step for index in range(count + 1)]
    errors = [0.0] * WARM_CYCLES
    spans = {}
    for sign in (1, -1):
        errors.append(0.0)
        start = len(errors)
        errors += [sign * value for value in magnitudes]
        spans[sign] = range(start, len(errors))
    return errors, spans


def source(rises, vdd):
    """Inverted pulse text, high for half a period, so that the kit inverter gives positive pulses."""
    points = ["0 {:.4f}".format(vdd)]
    for rise in rises:
        for middle, before, after in ((rise, vdd, 0.0), (rise + PERIOD_PS / 2, 0.0, vdd)):
            points.append(f"{middle - EDGE_PS / 2:.3f}p {before:.4f}")
            points.append(f"{middle + EDGE_PS / 2:.3f}p {after:.4f}")
    return " ".join(points)


def deck(title, header, netlist, kit, vdd, cell, errors):
    """Text of one run: cell is the seeded lockdet subcircuit text (empty for the nominal cell)."""
    rises = [FIRST_PS + index * PERIOD_PS for index in range(len(errors))]
    divs = [rise + error for rise, error in zip(rises, errors)]
    half = f"{vdd / 2:.4f}"
    measures = []
    for index, rise in enumerate(rises):
        begin, read = rise - 0.3 * PERIOD_PS, rise + READ * PERIOD_PS
        measures.append(f".meas tran flag{index} find v(lock_sample) at={read:.3f}p")
        measures.append(f".meas tran clock{index} when v(xlock.sample)={half} rise=1 td={begin:.3f}p")
    name = re.search(r"(?im)^\.subckt\s+(\S+)", cell)[1] if cell else "lockdet"
    ports = re.search(r"(?im)^\.subckt\s+lockdet\s+(.*)$", Path(netlist).read_text())[1].split()
    clock, start = "ref_clk", ""
    if "iref" in ports:
        clock = "iref"
        start = ("Iset gate 0 20u\nNin gate gate vdd vdd pmos_lvt l=40n nfin=20\n"
                 "Nout iref gate vdd vdd pmos_lvt l=40n nfin=20\n")
    text = (ROOT / "benches" / "lockdet.sp").read_text()
    return string.Template(text).substitute(
        title=title, header=header, netlist=netlist, kit=kit, cell=cell, lockdet=name,
        clock=clock, start=start + "".join(f".ic v({node})={value:.4f}\n" for node, value in START_V.items()), ref=source(rises, vdd), div=source(divs, vdd),
        load=f"{LOAD_F:g}", probe=" ".join(PROBE), written=f"wrdata probe.txt {' '.join(PROBE)}" if PROBE else "", measures="\n".join(measures), stop=f"{rises[-1] + PERIOD_PS:.0f}p", step=MAX_STEP)


# ------------------------------------------------------------------------------
# Run and parse
# ------------------------------------------------------------------------------

def flags(log, errors, vdd):
    """In-window flag of every cycle, after checking that the flop was clocked once in it."""
    names = [f"{kind}{index}" for index in range(len(errors)) for kind in ("flag", "clock")]
    try:
        values = ngspice.measures(log, names)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    found = []
    for index in range(len(errors)):
        rise = (FIRST_PS + index * PERIOD_PS) * 1e-12
        clock = values[f"clock{index}"]
        if not rise - 0.3 * PERIOD_PS * 1e-12 <= clock < rise + READ * PERIOD_PS * 1e-12:
            raise BenchError(f"the lock detector was not clocked in cycle {index}")
        found.append(values[f"flag{index}"] > vdd / 2)
    return found


def window(inside, errors, spans):
    """Window at the PFD (ps), the narrower of the two signs."""
    if not all(inside[:WARM_CYCLES]):
        raise BenchError("out of window at zero error")
    edges = [flip([abs(errors[index]) for index in span], [inside[index] for index in span])
             for span in spans.values()]
    return min(edges)


def kit_file(netlist, folder):
    """Kit cells that the netlist lacks, written to folder/kit.spice."""
    text = Path(netlist).read_text()
    missing = [cell for cell in KIT_CELLS if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]
    out = Path(folder) / "kit.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if not missing:
        out.write_text("* every kit cell is in the netlist\n")
        return out
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(out)] + missing,
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise BenchError(f"kitcells.py failed: {done.stderr.strip()}")
    return out


def check_netlist(netlist):
    text = Path(netlist).read_text()
    for cell in CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise BenchError(f"the netlist {netlist} holds no subcircuit {cell}")
    return text


def run_window(title, header, netlist, vdd, folder, cell=""):
    """Window at the PFD (ps) of one lock detector, and the CPU seconds."""
    kit = kit_file(netlist, folder)
    errors, spans = plan()
    log, cpu = ngspice.run(deck(title, header, netlist, kit, vdd, cell, errors), folder, title, minutes=10)
    return window(flags(log, errors, vdd), errors, spans), cpu


def seed_windows(header, netlist, vdd, folder):
    """Window at the PFD (ps) for each mismatch seed, the narrower sign, and the CPU seconds."""
    text = check_netlist(netlist)
    windows, total = {}, 0.0
    for seed in mismatch.SEEDS:
        cell = mismatch.seeded_cell(text, "lockdet", seed, scope="xlockdet.")
        windows[seed], cpu = run_window(f"seed{seed}", header, netlist, vdd, folder, cell)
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
    nominal, cpu_nominal = run_window("nominal", header, netlist, vdd, folder)
    windows, cpu_seeds = seed_windows(header, netlist, vdd, folder)
    for seed, value in windows.items():
        print(f"# seed {seed:2d}  window {value:6.1f} ps at the PFD  {value / gain:6.2f} ps at the TA input")

    figures = {"ta_gain": gain, "window_nominal_ps": nominal / gain, "window_nominal_pfd_ps": nominal}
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
