#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfd_check.py    PFD and lock detector design check
# ------------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import corners, ngspice  # noqa: E402
from tools.netlist import netlist  # noqa: E402

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# The lock detector's ramp current comes from a capacitor switched at the
# reference, so the cycle is the reference period and ref is high for half
# of it.
PERIOD = 3.2e-9
HIGH   = 1.6e-9
EDGE   = 15e-12
START  = 300e-12
LOAD   = 1e-15
BIAS_V = 0.27      # start of the copy devices' gate, where it settles at tt

# A cycle runs from 0.3 period before its ref edge to 0.7 after it, and the
# lock flag is read just before the end, after the slowest sampling clock.
READ   = 0.70

ZERO_ERRORS  = [0.0, 0.0, 1e-12, -1e-12, 0.0]
COARSE_STEP  = 6e-12
COARSE_RANGE = (24e-12, 108e-12)
FINE_STEP    = 1e-12
FINE_SPAN    = 4e-12

LEVEL        = "nominal"

# TA gain from the ta bench on the schematic (signoff run, one run per
# corner, TA cells as of this file). The window at the TA input is the
# window at the PFD divided by it.
TA_GAIN = {
    "tt": 3.628,
    "ss": 3.629,
    "ff": 4.131,
}

KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
PROBES    = ["up", "up_b", "dn", "dn_b", "lock", "sample", "bias", "ref"]
VECTORS   = "v(up) v(up_b) v(dn) v(dn_b) v(lock) v(xlockdet.sample) v(xlockdet.bias_n) v(ref)"


class CheckError(Exception):
    pass


def edge_times(count, start=START, period=None):
    period = PERIOD if period is None else period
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
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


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
            values = [float(word) for word in words]
        except ValueError as error:
            raise CheckError(f"waveform file {path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"waveform file {path} line {number} holds a value that is not a number")
        for column, value in zip(columns, values):
            column.append(value)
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

def deck(name, corner, model_card, errors):
    vdd = corner["vdd"]
    rises = edge_times(len(errors))
    divs = [rise + error for rise, error in zip(rises, errors)]
    stop = rises[-1] + PERIOD
    nets = ["ref_src", "div_src", "ref", "div", "up", "up_b", "dn", "dn_b", "lock"]
    return "\n".join([
        f"* pfd_check {name}",
        f".include {model_card}",
        ".include kit.spice",
        ".include pfd.spice",
        ".include lockdet.spice",
        f".param vdd={vdd} rscale={corner['rscale']} cscale={corner['cscale']} cwire={corner['cwire']}",
        f".temp {corner['temp']}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vref ref_src 0 PWL({square_source(rises, HIGH, vdd, invert=True)})",
        f"Vdiv div_src 0 PWL({square_source(divs, HIGH, vdd, invert=True)})",
        "Xref_drv vss vdd ref_src ref INVx2_ASAP7_75t_R",
        "Xdiv_drv vss vdd div_src div INVx2_ASAP7_75t_R",
        "",
        # ref stands in for the core's ref_clk, which clocks the switched capacitor.
        "Xpfd vdd vss ref div up up_b dn dn_b pfd",
        "Xlockdet vdd vss up dn ref lock lockdet",
        *[f"Cload_{net} {net} vss {{{LOAD}*cscale}}" for net in ("up", "up_b", "dn", "dn_b", "lock")],
        *[f"Cw_{net} {net} vss {{cwire}}" for net in nets],
        f".ic v(xlockdet.bias_n)={BIAS_V}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # uic, because the operating point of the PFD latches is not unique and
        # the DC solve can fail; the first cycle is never measured
        f"tran 1p {stop:.4e} 0 1p uic",
        f"wrdata waves.txt {VECTORS}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, corner, model_card, errors):
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    _, cpu = ngspice.run(deck(name, corner, model_card, errors), folder, name)
    return read_waves(waves, PROBES), cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def cycle_figures(waves, errors, vdd):
    level = vdd / 2
    clocks = crossings(waves["time"], waves["sample"], level, True)
    figures = []
    for index, (rise, error) in enumerate(zip(edge_times(len(errors)), errors)):
        low, high = rise - (1 - READ) * PERIOD, rise + READ * PERIOD
        up = pulse(waves["time"], waves["up"], level, low, high)
        dn = pulse(waves["time"], waves["dn"], level, low, high)

        # A pulse too short for the ramp gives no clock, and the flop would
        # then hold the last cycle's flag. The first cycle starts from
        # initial conditions with the ramp discharged, which clocks the flop
        # once before any pulse, so its count starts at its first pulse. At
        # ff the switched capacitor has delivered no ramp current yet in that
        # cycle and the flop may not be clocked at all, so the first cycle,
        # whose error is zero in every plan, may give no flag.
        start = min(up[0], dn[0]) if index == 0 else low
        count = sum(1 for clock in clocks if start <= clock < high - 0.02 * PERIOD)
        first_unclocked = index == 0 and count == 0 and error == 0
        if count != 1 and not first_unclocked:
            raise CheckError(f"lock detector clocked {count} times in the cycle at {rise * 1e12:.0f} ps")

        locked = None if first_unclocked else value_at(waves["time"], waves["lock"], high - 0.02 * PERIOD) > level
        bias = value_at(waves["time"], waves["bias"], rise)
        figures.append({"error": error, "up": up[1] - up[0], "dn": dn[1] - dn[0], "inside": locked,
                        "bias": bias})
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
    """Cycles for each (current, sign) group, smallest error first after an in-window cycle.

    The kit flop decides about 2 ps later after an in-window sample than after
    an out-of-window one, so every group starts in window and rises
    monotonically to measure the in-to-out flip alone.
    """
    errors, levels = [], []
    for (level, sign), magnitudes in groups.items():
        errors += [0.0] + [sign * magnitude for magnitude in sorted(magnitudes)]
        levels += [level] * (len(magnitudes) + 1)
    return errors, levels


def coarse_plan():
    groups = {(LEVEL, sign): sweep(*COARSE_RANGE, COARSE_STEP) for sign in (1, -1)}
    errors, levels = group_plan(groups)
    return list(ZERO_ERRORS) + errors, [LEVEL] * len(ZERO_ERRORS) + levels


def fine_plan(edges):
    return group_plan({key: sweep(edge - FINE_SPAN, edge + FINE_SPAN, FINE_STEP) for key, edge in edges.items()})


def edges_of(figures, levels):
    edges = {}
    for sign in (1, -1):
        chosen = [item for item, item_level in zip(figures, levels)
                  if item_level == LEVEL and item["error"] * sign > 0]
        edges[(LEVEL, sign)] = window_edge([abs(item["error"]) for item in chosen],
                                           [item["inside"] for item in chosen])
    return edges


def mean_of(figures, levels, level, key):
    values = [item[key] for item, item_level in zip(figures, levels) if item_level == level]
    if not values:
        raise CheckError(f"no cycles in the {level} group")
    return sum(values) / len(values)


def input_referred(edges, gain):
    """Widest and narrowest window edge over both signs, divided by the TA gain."""
    if not edges:
        raise CheckError("no window edges to refer to the TA input")
    if gain <= 0:
        raise CheckError(f"TA gain {gain} is not positive")
    return max(edges.values()) / gain, min(edges.values()) / gain


def check(name, corner, model_card, run):
    vdd = corner["vdd"]
    errors, levels = coarse_plan()
    waves, cpu_coarse = simulate(run, "coarse", corner, model_card, errors)
    coarse = cycle_figures(waves, errors, vdd)
    edges = edges_of(coarse, levels)

    fine_errors, fine_levels = fine_plan(edges)
    fine_waves, cpu_fine = simulate(run, "fine", corner, model_card, fine_errors)
    fine = cycle_figures(fine_waves, fine_errors, vdd)
    edges = edges_of(fine, fine_levels)

    figures = pulse_summary(coarse[1:len(ZERO_ERRORS)])
    settle = START + PERIOD
    tail = [index for index, time in enumerate(waves["time"]) if time >= settle]
    part = {key: [values[index] for index in tail] for key, values in waves.items()}
    figures["skew_up_ps"] = complement_skew(part["time"], part["up"], part["up_b"], vdd / 2) * 1e12
    figures["skew_dn_ps"] = complement_skew(part["time"], part["dn"], part["dn_b"], vdd / 2) * 1e12

    # One window serves both modes, so it is printed once at the PFD.
    figures["window_pfd_plus_ps"] = edges[(LEVEL, 1)] * 1e12
    figures["window_pfd_minus_ps"] = edges[(LEVEL, -1)] * 1e12
    figures["bias_n_volts"] = mean_of(fine, fine_levels, LEVEL, "bias")

    if name in TA_GAIN:
        widest, narrowest = input_referred(edges, TA_GAIN[name])
        figures["ta_gain"] = TA_GAIN[name]
        figures["window_ta_input_widest_ps"] = widest * 1e12
        figures["window_ta_input_narrowest_ps"] = narrowest * 1e12
    figures["cpu_s"] = cpu_coarse + cpu_fine
    return figures


def prepare(run):
    run.mkdir(parents=True, exist_ok=True)
    for cell in ("pfd", "lockdet"):
        netlist(cell, run)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(run / "kit.spice"), *KIT_CELLS],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"kitcells.py failed: {done.stderr.strip()}")


def main(arguments):
    try:
        table = corners.all_corners()
    except corners.CornerError as error:
        print(f"pfd_check failed: {error}", file=sys.stderr)
        return 1
    parser = argparse.ArgumentParser(description="PFD and lock detector design check")
    parser.add_argument("--corner", choices=sorted(table), default="tt")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "pfd")
    options = parser.parse_args(arguments)

    run = options.run / options.corner
    try:
        model_card = corners.models(table[options.corner], os.environ.get("PDK_ROOT", "/opt/pdk"))
        prepare(run)
        figures = check(options.corner, table[options.corner], model_card, run)
    except (CheckError, ngspice.SimulationError, corners.CornerError, RuntimeError, OSError) as error:
        print(f"pfd_check failed at {options.corner}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name:30s} = {value:.3f}")
    if options.corner not in TA_GAIN:
        print(f"no TA gain was measured at {options.corner}, so the window is given at the PFD only",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
