#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfd_check.py    PFD and lock detector design check
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# ------------------------------------------------------------------------------
# Corners and stimulus
# ------------------------------------------------------------------------------

CORNERS = {
    "tt": {"models": "TT", "vdd": 0.700, "temp": 25,  "rscale": 1.0, "cscale": 1.0},
    "ss": {"models": "SS", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
    "ff": {"models": "FF", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
}
CWIRE  = 0.15e-15
PERIOD = 500e-12
HIGH   = 200e-12
EDGE   = 15e-12
START  = 300e-12
LOAD   = 1e-15

# A cycle runs from 0.3 period before its ref edge to 0.7 after it, and the
# lock flag is read just before the end, after the slowest sampling clock.
READ   = 0.70

ZERO_ERRORS   = [0.0, 0.0, 1e-12, -1e-12, 0.0]
COARSE_STEP   = 6e-12
COARSE_RANGES = {0: (16e-12, 70e-12), 1: (50e-12, 122e-12)}
FINE_STEP     = 1e-12
FINE_SPAN     = 4e-12
MODES         = {0: "bypass", 1: "ta"}

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {PDK}/models/osdi/bsimcmg.osdi
"""

LOG_FAULTS = re.compile(r"(?im)^.*(\berror\b|aborted|timestep too small|singular matrix|"
                        r"no such vector|could not find|unknown subckt|cannot open).*$")


class CheckError(Exception):
    pass


def edge_times(count, start=START, period=PERIOD):
    return [start + index * period for index in range(count)]


def square_source(rises, high, vdd, edge=EDGE, invert=False):
    """PWL text for pulses that rise at the given 50% times and stay high for high."""
    low, top = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise in rises:
        for middle, level_from, level_to in ((rise, low, top), (rise + high, top, low)):
            points.append((middle - edge / 2, level_from))
            points.append((middle + edge / 2, level_to))
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CheckError("source edges overlap, so the cycle plan is too dense")
    return " ".join(f"{time:.4e} {level:.4f}" for time, level in points)


def step_source(levels, vdd, starts, edge=EDGE, invert=False):
    """PWL text for a logic level that changes only at the given times."""
    value = lambda bit: vdd * (1 - bit) if invert else vdd * bit
    points = [(0.0, value(levels[0]))]
    for level_before, level, start in zip(levels, levels[1:], starts[1:]):
        if level != level_before:
            points.append((start - edge / 2, value(level_before)))
            points.append((start + edge / 2, value(level)))
    return " ".join(f"{time:.4e} {level:.4f}" for time, level in points)


def sweep(low, high, step):
    count = int(round((high - low) / step))
    return [low + index * step for index in range(count + 1)]


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------

def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CheckError(f"no waveform file {path}: {error}") from error
    header = lines[0].split() if lines else []
    if len(header) != len(names) + 1:
        raise CheckError(f"waveform file {path} has columns {header}, expected time and {names}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise CheckError(f"waveform file {path} line {number} is garbled")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError as error:
            raise CheckError(f"waveform file {path} line {number}: {error}") from error
    if len(columns[0]) < 2:
        raise CheckError(f"waveform file {path} holds no data")
    return {"time": columns[0], **{name: column for name, column in zip(names, columns[1:])}}


def crossings(time, value, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def first_between(times, low, high):
    return next((time for time in times if low <= time < high), None)


def pulse(time, value, level, low, high):
    """Rise and fall time of the first pulse that rises inside [low, high)."""
    rise = first_between(crossings(time, value, level, True), low, high)
    if rise is None:
        raise CheckError(f"no pulse rises between {low * 1e12:.0f} and {high * 1e12:.0f} ps")
    fall = first_between(crossings(time, value, level, False), rise, high)
    if fall is None:
        raise CheckError(f"pulse rising at {rise * 1e12:.1f} ps does not fall before {high * 1e12:.0f} ps")
    return rise, fall


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise CheckError(f"no sample at {when * 1e12:.0f} ps")
    index = next(index for index, sample in enumerate(time) if sample >= when)
    if index == 0:
        return value[0]
    fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + fraction * (value[index] - value[index - 1])


def window_edge(magnitudes, inside):
    """Error magnitude where the detector turns from in window to out of window."""
    if len(magnitudes) != len(inside) or not magnitudes:
        raise CheckError("window sweep is empty or its flags do not match")
    pairs = sorted(zip(magnitudes, inside))
    flags = [flag for _, flag in pairs]
    if all(flags) or not any(flags):
        raise CheckError("window edge lies outside the sweep")
    turn = flags.index(False)
    if any(flags[turn:]) or not all(flags[:turn]):
        raise CheckError("lock flag is not monotonic over the sweep")
    return (pairs[turn - 1][0] + pairs[turn][0]) / 2


def complement_skew(time, true, complement, level):
    """Largest time between matching edges of a signal and its complement."""
    worst = 0.0
    for rising in (True, False):
        edges = crossings(time, true, level, rising)
        others = crossings(time, complement, level, not rising)
        if len(edges) != len(others):
            raise CheckError("signal and complement have different edge counts")
        for edge, other in zip(edges, others):
            worst = max(worst, abs(edge - other))
    return worst


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def deck(corner, errors, modes, title):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    rises = edge_times(len(errors))
    divs = [rise + error for rise, error in zip(rises, errors)]
    starts = [rise - (1 - READ) * PERIOD for rise in rises]
    stop = rises[-1] + PERIOD
    netlist = ROOT / "build" / "netlist"
    nets = ["ref", "div", "ta_en", "up", "up_b", "dn", "dn_b", "lock"]
    return "\n".join([
        f"* pfd_check {title} {corner}",
        f".include {PDK}/models/ngspice/7nm_{settings['models']}.pm",
        ".include kit.spice",
        f".include {netlist}/pfd.spice",
        f".include {netlist}/lockdet.spice",
        f".param vdd={vdd} rscale={settings['rscale']} cscale={settings['cscale']} cwire={CWIRE}",
        f".temp {settings['temp']}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vref ref_src 0 PWL({square_source(rises, HIGH, vdd, invert=True)})",
        f"Vdiv div_src 0 PWL({square_source(divs, HIGH, vdd, invert=True)})",
        f"Vta ta_src 0 PWL({step_source(modes, vdd, starts, invert=True)})",
        "Xref_drv vss vdd ref_src ref INVx2_ASAP7_75t_R",
        "Xdiv_drv vss vdd div_src div INVx2_ASAP7_75t_R",
        "Xta_drv vss vdd ta_src ta_en INVx1_ASAP7_75t_R",
        "",
        "Xpfd vdd vss ref div up up_b dn dn_b pfd",
        "Xlockdet vdd vss up dn ta_en lock lockdet",
        *[f"Cload_{net} {net} vss {{{LOAD}*cscale}}" for net in ("up", "up_b", "dn", "dn_b", "lock")],
        *[f"Cw_{net} {net} vss {{cwire}}" for net in nets],
        "",
        # uic, because the operating point of the PFD latches is not unique and
        # the DC solve can fail; the first cycle is never measured
        f".tran 1p {stop:.4e} 0 1p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(up) v(up_b) v(dn) v(dn_b) v(lock)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def check_log(text):
    fault = LOG_FAULTS.search(text)
    if fault:
        raise CheckError(f"ngspice reported: {fault.group(0).strip()}")
    if "wrdata" not in text and "No. of Data Rows" not in text:
        raise CheckError("ngspice log shows no completed transient")


def simulate(run, corner, errors, modes, title):
    folder = run / f"{title}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "kit.spice").write_text((run / "kit.spice").read_text())
    (folder / "deck.cir").write_text(deck(corner, errors, modes, title))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0:
        raise CheckError(f"ngspice exited with {done.returncode}, see {folder / 'deck.log'}")
    check_log(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_waves(waves, ["up", "up_b", "dn", "dn_b", "lock"]), cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def cycle_figures(waves, errors, vdd):
    level = vdd / 2
    figures = []
    for rise, error in zip(edge_times(len(errors)), errors):
        low, high = rise - (1 - READ) * PERIOD, rise + READ * PERIOD
        up = pulse(waves["time"], waves["up"], level, low, high)
        dn = pulse(waves["time"], waves["dn"], level, low, high)
        locked = value_at(waves["time"], waves["lock"], high - 0.02 * PERIOD) > level
        figures.append({"error": error, "up": up[1] - up[0], "dn": dn[1] - dn[0], "inside": locked})
    return figures


def pulse_summary(figures):
    """Reset pulse, zero-error balance and the sign at +-1 ps from the first cycles."""
    zero = [item for item in figures if item["error"] == 0]
    plus = [item for item in figures if item["error"] == 1e-12]
    minus = [item for item in figures if item["error"] == -1e-12]
    if not zero or not plus or not minus:
        raise CheckError("cycles at zero and +-1 ps error are missing")
    return {
        "reset_pulse_ps":         min(min(item["up"], item["dn"]) for item in zero) * 1e12,
        "up_width_ps":            sum(item["up"] for item in zero) / len(zero) * 1e12,
        "dn_width_ps":            sum(item["dn"] for item in zero) / len(zero) * 1e12,
        "up_dn_mismatch_ps":      max(abs(item["up"] - item["dn"]) for item in zero) * 1e12,
        "up_minus_dn_plus1_ps":   (plus[0]["up"] - plus[0]["dn"]) * 1e12,
        "up_minus_dn_minus1_ps":  (minus[0]["up"] - minus[0]["dn"]) * 1e12,
    }


def group_plan(groups):
    """Cycles for each (mode, sign) group, smallest error first after an in-window cycle.

    The kit flop decides about 2 ps later after an in-window sample than after an
    out-of-window one, so every group starts in window and rises monotonically to
    measure the in-to-out flip alone.
    """
    errors, modes = [], []
    for (mode, sign), magnitudes in groups.items():
        errors += [0.0] + [sign * magnitude for magnitude in sorted(magnitudes)]
        modes += [mode] * (len(magnitudes) + 1)
    return errors, modes


def coarse_plan():
    groups = {(mode, sign): sweep(low, high, COARSE_STEP)
              for mode, (low, high) in COARSE_RANGES.items() for sign in (1, -1)}
    errors, modes = group_plan(groups)
    return list(ZERO_ERRORS) + errors, [0] * len(ZERO_ERRORS) + modes


def edges_of(figures):
    edges = {}
    for mode in MODES:
        for sign in (1, -1):
            chosen = [item for item, item_mode in figures if item_mode == mode and item["error"] * sign > 0]
            edges[(mode, sign)] = window_edge([abs(item["error"]) for item in chosen],
                                              [item["inside"] for item in chosen])
    return edges


def fine_plan(edges):
    return group_plan({key: sweep(edge - FINE_SPAN, edge + FINE_SPAN, FINE_STEP) for key, edge in edges.items()})


def check(corner, run):
    vdd = CORNERS[corner]["vdd"]
    errors, modes = coarse_plan()
    waves, cpu_coarse = simulate(run, corner, errors, modes, "coarse")
    coarse = cycle_figures(waves, errors, vdd)
    edges = edges_of(list(zip(coarse, modes)))

    errors, modes = fine_plan(edges)
    fine_waves, cpu_fine = simulate(run, corner, errors, modes, "fine")
    edges = edges_of(list(zip(cycle_figures(fine_waves, errors, vdd), modes)))

    figures = pulse_summary(coarse[1:len(ZERO_ERRORS)])
    settle = START + PERIOD
    tail = [index for index, time in enumerate(waves["time"]) if time >= settle]
    part = {name: [values[index] for index in tail] for name, values in waves.items()}
    return {
        **figures,
        "skew_up_ps":             complement_skew(part["time"], part["up"], part["up_b"], vdd / 2) * 1e12,
        "skew_dn_ps":             complement_skew(part["time"], part["dn"], part["dn_b"], vdd / 2) * 1e12,
        "window_bypass_plus_ps":  edges[(0, 1)] * 1e12,
        "window_bypass_minus_ps": edges[(0, -1)] * 1e12,
        "window_ta_plus_ps":      edges[(1, 1)] * 1e12,
        "window_ta_minus_ps":     edges[(1, -1)] * 1e12,
        "cpu_s":                  cpu_coarse + cpu_fine,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="PFD and lock detector design check")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "pfd")
    options = parser.parse_args(arguments)

    try:
        options.run.mkdir(parents=True, exist_ok=True)
        for command in (["python3", str(ROOT / "tools" / "netlist.py"), "pfd", "lockdet"],
                        ["python3", str(ROOT / "tools" / "kitcells.py"), str(options.run / "kit.spice"),
                         "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]):
            done = subprocess.run(command, capture_output=True, text=True)
            if done.returncode != 0:
                raise CheckError(f"{Path(command[1]).name} failed: {done.stderr.strip()}")
        figures = check(options.corner, options.run)
    except CheckError as error:
        print(f"pfd_check failed at {options.corner}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name:24s} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
