#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# duty.py    output duty before and after trim under mismatch
# ------------------------------------------------------------------------------
"""Duty bench: outbuf and dutydet under 20 fixed mismatch seeds, trim search replayed.

DUTY_SEEDS (default all twenty) and DUTY_FREQUENCIES_GHZ (default
6.25,6.875) choose the runs while designing.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import kitcells, ngspice  # noqa: E402
from tools.measure import MeasureError, read_wrdata, vector  # noqa: E402
from tools.mismatch import SEEDS, seeded_cell  # noqa: E402

HERE = Path(__file__).resolve().parent
CODES_DECK  = HERE / "duty_codes.sp"
DECIDE_DECK = HERE / "duty_decide.sp"
REPLAY      = HERE / "duty_replay.sv"
RTL         = [ROOT / "rtl" / "snepll_pkg.sv", ROOT / "rtl" / "snepll_duty_trim.sv"]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# 5.0 GHz is left out to keep the bench in its budget. The buffer's fixed
# skew is a smaller share of the longer period there, so both errors are
# smaller than at 6.25 GHz (seed 1 at tt: 0.92 against 1.15% untrimmed).
FREQUENCIES_GHZ = (6.25, 6.875)
CODES           = 32
PRESET_CODE     = 16
SETTLE_CYCLES   = 1          # output cycles after each code change before the measured one
EDGE            = 15e-12
LOAD            = 20e-15     # serializer gate load on clk_t and clk_c
STEP            = 1e-12
CLOCK_AT        = 0.1e-9     # cmp_clk source rise in the decision deck
CLOCK_HIGH      = 0.1e-9
READ_AT         = 0.33e-9    # cmp_out after cmp_clk has fallen, held by the latch
PARALLEL        = 2

KIT_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R")
WIRES     = ["ring1", "ring", "clk_t", "clk_c", "clk1", "cmp_clk", "swap1", "cmp_swap", "cmp_out"]
WIRES    += [f"{kind}{k}" for k in range(5) for kind in ("tn", "t")]


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------

def window(times, values, start, stop):
    """Samples of values inside [start, stop], with both ends interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.size < 2:
        raise MeasureError("a window needs matching time and value columns of two or more points")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                           f"({times[0]:.4e} to {times[-1]:.4e} s)")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return t, v


def clear_start(times, values, start, period):
    """The start within a quarter period of start that lies farthest from any crossing of values.

    A window whose ends sit on a crossing could count it at one end and miss
    it at the other.
    """
    t, v = window(times, values, max(times[0], start - period / 2), min(times[-1], start + 1.5 * period))
    signs = v > 0
    edges = np.nonzero(signs[1:] != signs[:-1])[0]
    crossings = t[edges] + (t[edges + 1] - t[edges]) * v[edges] / (v[edges] - v[edges + 1])
    if crossings.size == 0:
        return start
    candidates = np.linspace(start - period / 4, start + period / 4, 51)
    distance = [min(np.min(np.abs(crossings - candidate)), np.min(np.abs(crossings - candidate - period)))
                for candidate in candidates]
    return float(candidates[int(np.argmax(distance))])


def high_share(times, values, start, period):
    """Share of one period near start in which values is above zero, and its crossings.

    Exactly one rising and one falling crossing must lie in the period, so a
    stuck output, a glitch or a clock at another frequency fails.
    """
    start = clear_start(times, values, start, period)
    t, v = window(times, values, start, start + period)
    high, rises, falls = 0.0, [], []
    for i in range(1, t.size):
        before, after, span = v[i - 1], v[i], t[i] - t[i - 1]
        if before > 0 and after > 0:
            high += span
        elif before > 0 or after > 0:
            when = t[i - 1] + span * before / (before - after)
            if after > 0:
                rises.append(when)
                high += t[i] - when
            else:
                falls.append(when)
                high += when - t[i - 1]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"expected one rising and one falling crossing in the period from {start:.4e} s, "
                           f"got {len(rises)} and {len(falls)}")
    return high / period, rises[0], falls[0]


def mean_level(times, values, start, period):
    t, v = window(times, values, start, start + period)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / period)


def code_figures(times, clk_t, clk_c, start, period, vdd):
    """Duty of one measured period.

    duty is the share of the period in which clk_t is above clk_c, timed at
    the pair's crossings, because the serializer launches one bit at each of
    them. duty_t is clk_t alone at half the supply. mean_t and mean_c are
    the averages that the detector's filters settle to, and fall_at and
    rise_at place clk_t's fall and clk_c's rise in the source's period.
    """
    clk_t, clk_c = np.asarray(clk_t, float), np.asarray(clk_c, float)
    duty, _, _ = high_share(times, clk_t - clk_c, start, period)
    duty_t, _, fall_t = high_share(times, clk_t - vdd / 2, start, period)
    duty_c, rise_c, _ = high_share(times, clk_c - vdd / 2, start, period)
    return {"duty": duty, "duty_t": duty_t, "duty_c": duty_c,
            "mean_t": mean_level(times, clk_t, start, period),
            "mean_c": mean_level(times, clk_c, start, period),
            "fall_at": fall_t % period, "rise_at": rise_c % period}


def code_table(waves, vdd, period, codes=CODES, settle=SETTLE_CYCLES):
    """Figures of every code from a run that holds each code for settle + 1 periods."""
    times = vector(waves, "time")
    clk_t, clk_c = vector(waves, "v(clk_t)"), vector(waves, "v(clk_c)")
    table = {}
    for code in range(codes):
        start = code_start(code, period, settle) + settle * period
        table[code] = code_figures(times, clk_t, clk_c, start, period, vdd)
    return table


def code_start(code, period, settle=SETTLE_CYCLES):
    """Time at which the trim bits of code are driven, a quarter period into a source cycle."""
    return (code * (settle + 1) + 0.25) * period


def first_node_starts(figures, period, vdd, tau):
    """Levels of the first filter nodes when clk_t is high and clk_c low at time zero.

    The source rises at time zero, so clk_t falls at fall_at and clk_c rises
    at rise_at. Each first node crosses its average near the middle of a
    phase and moves at its RC slope, so it is placed where that line puts it.
    """
    if tau <= 0:
        raise MeasureError(f"filter time constant {tau} s is not positive")
    mean_t, mean_c = figures["mean_t"], figures["mean_c"]
    early_t = figures["fall_at"] - figures["duty_t"] * period / 2
    early_c = figures["rise_at"] - (1 - figures["duty_c"]) * period / 2
    return mean_t - (vdd - mean_t) / tau * early_t, mean_c + mean_c / tau * early_c


def filter_constant(netlist_text, rscale, cscale, cwire):
    """R1 times C1 of the detector's first section on clk_t, read from its subcircuit."""
    body = re.search(r"(?ims)^\.subckt\s+dutydet\s.*?^\.ends", netlist_text)
    if not body:
        raise MeasureError("the netlist holds no dutydet subcircuit")
    units = {"": 1.0, "k": 1e3, "f": 1e-15, "p": 1e-12}
    found = {}
    for name, node, scale in (("R1", "clk_t", rscale), ("C1", "ft1", cscale)):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kfp]?)\*[rc]scale\}}", body[0])
        if not match:
            raise MeasureError(f"dutydet's {name} is not a scaled value in the form the bench reads")
        found[name] = float(match[1]) * units[match[2].lower()] * scale
    return found["R1"] * (found["C1"] + cwire)


def trim_steps(duties):
    """Smallest and largest step between neighbouring codes."""
    codes = sorted(duties)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError("trim steps need duty at two or more consecutive codes")
    steps = [duties[b] - duties[a] for a, b in zip(codes, codes[1:])]
    return min(steps), max(steps)


def worst(errors):
    """Largest error by magnitude and its key, from a dict of key to signed error."""
    if not errors:
        raise MeasureError("no results to pick the worst from")
    key = max(errors, key=lambda name: abs(errors[name]))
    return errors[key], key


def decision(level, vdd):
    """Comparator output read as a bit, refusing levels near mid-rail."""
    if not -0.05 * vdd <= level <= 1.05 * vdd:
        raise MeasureError(f"cmp_out at {level:.3f} V is outside the supply")
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"cmp_out at {level:.3f} V is not a logic level")
    return 1 if level >= 0.5 * vdd else 0


# ------------------------------------------------------------------------------
# Search replay
# ------------------------------------------------------------------------------

def table_text(decisions):
    """$readmemb text of 64 entries, straight codes first, x where none is known."""
    lines = []
    for swap in (0, 1):
        for code in range(CODES):
            value = decisions.get((code, swap))
            if value not in (None, 0, 1):
                raise MeasureError(f"decision at code {code}, swap {swap} is {value!r}, not a bit")
            lines.append("x" if value is None else str(value))
    return "\n".join(lines) + "\n"


def replay_result(text):
    """('need', code, swap) or ('final', code, first pass) from the replay's output."""
    if "replay error" in text:
        raise MeasureError(text.strip().splitlines()[0] if text.strip() else "replay failed")
    need = re.search(r"(?m)^need trim=(\d+) swap=([01])\s*$", text)
    final = re.search(r"(?m)^final trim=(\d+) first=(\d+)\s*$", text)
    if need and final:
        raise MeasureError("the replay both asked for a decision and finished")
    if need:
        return "need", int(need[1]), int(need[2])
    if final:
        return "final", int(final[1]), int(final[2])
    raise MeasureError("the replay printed neither a needed decision nor a final code")


def compile_replay(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("iverilog and vvp are needed for the search replay")
    binary = Path(folder) / "duty_replay.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in RTL + [REPLAY]],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise MeasureError(f"iverilog failed on the replay: {(done.stdout + done.stderr)[-1000:]}")
    return binary


def replay(binary, decisions, path):
    """One run of the RTL on the decisions known so far."""
    path = Path(path)
    path.write_text(table_text(decisions))
    done = subprocess.run(["vvp", "-n", str(binary), f"+decisions={path}"], capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed on the replay: {(done.stdout + done.stderr)[-1000:]}")
    return replay_result(done.stdout)


def search(binary, decide, path):
    """Final code of the RTL's search, asking decide(code, swap) for each decision it needs."""
    decisions = {}
    for _ in range(2 * 5 + 1):
        result = replay(binary, decisions, path)
        if result[0] == "final":
            return result[1], result[2], decisions
        _, code, swap = result
        if (code, swap) in decisions:
            raise MeasureError(f"the replay asked again for code {code}, swap {swap}")
        decisions[(code, swap)] = decide(code, swap)
    raise MeasureError("the replay needed more than ten decisions")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def corner_settings(environ=None):
    environ = os.environ if environ is None else environ
    found = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("folder", "SIGNOFF_DIR")):
        if not environ.get(name):
            raise MeasureError(f"{name} is not set")
        found[key] = Path(environ[name]).resolve()
    for key in ("vdd", "rscale", "cscale", "cwire"):
        name = f"SIGNOFF_{key.upper()}"
        try:
            found[key] = float(environ[name])
        except KeyError:
            raise MeasureError(f"{name} is not set") from None
        except ValueError:
            raise MeasureError(f"{name} is not a number: {environ[name]!r}") from None
    found["name"] = environ.get("SIGNOFF_CORNER", "corner")
    for key in ("header", "netlist"):
        if not found[key].exists():
            raise MeasureError(f"missing {found[key]}")
    return found


def kit_file(netlist, folder):
    return kitcells.kit_file(netlist, folder, KIT_CELLS, MeasureError)


def cells_file(corner, folder, seed):
    """outbuf and dutydet for one seed (None for the nominal cells), and their subcircuit names."""
    folder = Path(folder)
    if seed is None:
        path = folder / "duty_nominal.spice"
        path.write_text("* nominal cells come from the netlist\n")
        return path, "outbuf", "dutydet"
    text = Path(corner["netlist"]).read_text()
    path = folder / f"duty_seed{seed}.spice"
    path.write_text(seeded_cell(text, "outbuf", seed, "xoutbuf.") + seeded_cell(text, "dutydet", seed, "xdutydet."))
    return path, f"outbuf_seed{seed}", f"dutydet_seed{seed}"


def bit_lines(levels_by_time, vdd):
    """Trim bit sources from a list of (time, code), each through a kit inverter pair."""
    lines = []
    for k in range(5):
        points, level = [], None
        for when, code in levels_by_time:
            new = vdd if code >> k & 1 else 0.0
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points.append(f"{when:.6e} {level} {when + EDGE:.6e} {new}")
            level = new
        lines += [f"Vt{k} ts{k} 0 pwl({' '.join(points)})",
                  f"Xt{k}a 0 vdd ts{k} tn{k} INVx2_ASAP7_75t_R",
                  f"Xt{k}b 0 vdd tn{k} t{k} INVx2_ASAP7_75t_R"]
    return "\n".join(lines)


def common_fields(corner, context, cells, period):
    path, outbuf, dutydet = cells
    return {"header": corner["header"], "netlist": corner["netlist"], "kit": context["kit"], "cells": path,
            "outbuf": outbuf, "dutydet": dutydet, "edge": f"{EDGE:.6e}", "period": f"{period:.6e}",
            "source_high": f"{period / 2 - EDGE:.6e}", "load": LOAD, "step": f"{STEP:.3e}",
            "wires": "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in WIRES)}


def codes_run(corner, context, cells, period, tag):
    """Figures of every code at one period from one transient."""
    folder = context["folder"]
    data = folder / f"{tag}.txt"
    if data.exists():
        data.unlink()
    stop = code_start(CODES, period) + period / 4 + 5 * STEP
    fields = common_fields(corner, context, cells, period)
    fields.update({"title": f"{tag}, {corner['name']}", "data": data, "stop": f"{stop:.6e}",
                   "bits": bit_lines([(code_start(code, period), code) for code in range(CODES)], corner["vdd"])})
    _, cpu, _ = run_retried(Template(CODES_DECK.read_text()).substitute(fields), folder, tag)
    return code_table(read_wrdata(data), corner["vdd"], period), cpu


def run_retried(text, folder, tag):
    """Log, CPU seconds and retry count of a deck whose failed operating point is tried once more.

    The retry starts from gmin stepping alone (noopiter). The unseeded cells'
    duty run at ff needs it at the source inverter's output.
    """
    try:
        log, cpu = ngspice.run(text, folder, tag)
        return log, cpu, 0
    except ngspice.SimulationError as error:
        if "op failed" not in str(error).lower() or ".options method=trap\n" not in text:
            raise
    log, cpu = ngspice.run(text.replace(".options method=trap\n", ".options method=trap noopiter\n", 1),
                           folder, f"{tag}_retry")
    return log, cpu, 1


def decide_run(corner, context, cells, period, figures, code, swap, tag):
    """cmp_out for one code and swap, from filters preset to the code's averages."""
    vdd = corner["vdd"]
    fields = common_fields(corner, context, cells, period)

    start_t, start_c = first_node_starts(figures, period, vdd, context["tau"])
    fields.update({"title": f"{tag}, {corner['name']}", "start_t": f"{start_t:.6f}", "start_c": f"{start_c:.6f}",
                   "bits": bit_lines([(0.0, code)], vdd), "swap": vdd * swap,
                   "clock_at": f"{CLOCK_AT:.6e}", "clock_high": f"{CLOCK_HIGH:.6e}",
                   "read_at": f"{READ_AT:.6e}", "stop": f"{READ_AT + 20 * STEP:.6e}", "half": vdd / 2, "vdd": vdd,
                   "mean_t": f"{figures['mean_t']:.6f}", "mean_c": f"{figures['mean_c']:.6f}"})
    log, cpu, retried = run_retried(Template(DECIDE_DECK.read_text()).substitute(fields), context["folder"], tag)
    found = ngspice.measures(log, ["input_p", "input_n", "decided", "strobe", "resolved"])
    return {"bit": decision(found["decided"], vdd), "input_v": found["input_p"] - found["input_n"],
            "resolve_s": found["resolved"] - found["strobe"], "retried": retried}, cpu


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def seed_run(corner, context, seed, frequency_ghz):
    """Duty at every code, the replayed search and its final code, for one seed and frequency."""
    period = 1e-9 / frequency_ghz
    label = "nominal" if seed is None else f"seed{seed}"
    tag = f"duty_{label}_{frequency_ghz:g}g".replace(".", "p")
    cells = cells_file(corner, context["folder"], seed)
    table, cpu = codes_run(corner, context, cells, period, tag)
    used = {"cpu": cpu}
    inputs = {}

    def decide(code, swap):
        found, seconds = decide_run(corner, context, cells, period, table[code], code, swap,
                                    f"{tag}_code{code}_swap{swap}")
        used["cpu"] += seconds
        inputs[(code, swap)] = found
        return found["bit"]

    final, first, decisions = search(context["replay"], decide, context["folder"] / f"{tag}_decisions.txt")
    preset = max(abs(found["input_v"] - (1 - 2 * swap) * (table[code]["mean_t"] - table[code]["mean_c"]))
                 for (code, swap), found in inputs.items())
    duties = {code: row["duty"] for code, row in table.items()}
    smallest, largest = trim_steps(duties)
    return {"seed": seed, "frequency_ghz": frequency_ghz, "table": table, "final": final, "first": first,
            "decisions": decisions, "inputs": inputs, "preset_error": preset,
            "resolve": max(found["resolve_s"] for found in inputs.values()),
            "retries": sum(found["retried"] for found in inputs.values()), "untrimmed": duties[PRESET_CODE] - 0.5,
            "trimmed": duties[final] - 0.5, "step_min": smallest, "step_max": largest, "cpu": used["cpu"]}


def summary(results):
    """Judged figures over every seed and frequency, each worst with its seed and frequency."""
    if not results:
        raise MeasureError("no seed results")
    by_run = {(result["seed"], result["frequency_ghz"]): result for result in results}
    figures = {}
    for name, error in (("trimmed", lambda result: result["trimmed"]),
                        ("untrimmed", lambda result: result["untrimmed"]),
                        ("single_trimmed", lambda result: result["table"][result["final"]]["duty_t"] - 0.5)):
        value, (seed, frequency) = worst({run: error(result) for run, result in by_run.items()})
        figures[f"{name}_error_pct"] = 100 * abs(value)
        figures[f"{name}_signed_pct"] = 100 * value
        figures[f"{name}_worst_seed"] = seed
        figures[f"{name}_worst_ghz"] = frequency
    finals = [result["final"] for result in results]
    figures.update({
        "step_min_pct": 100 * min(result["step_min"] for result in results),
        "step_max_pct": 100 * max(result["step_max"] for result in results),
        "preset_error_mv": 1e3 * max(result["preset_error"] for result in results),
        "resolve_max_ps": 1e12 * max(result["resolve"] for result in results),
        "op_retries": sum(result["retries"] for result in results),
        "final_code_min": min(finals),
        "final_code_max": max(finals),
    })
    return figures


def nominal_codes(corner, folder, frequency_ghz=6.25):
    """Figures of every code for the unseeded cells at one frequency, for the model's fit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    context = {"folder": folder, "kit": kit_file(corner["netlist"], folder)}
    cells = cells_file(corner, folder, None)
    tag = f"duty_nominal_{frequency_ghz:g}g".replace(".", "p")
    return codes_run(corner, context, cells, 1e-9 / frequency_ghz, tag)


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def choices(name, default, kind):
    text = os.environ.get(name)
    if not text:
        return default
    try:
        return tuple(kind(word) for word in text.split(","))
    except ValueError:
        raise MeasureError(f"{name} is not a comma-separated list: {text!r}") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = corner_settings()
    folder = corner["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    seeds = choices("DUTY_SEEDS", SEEDS, int)
    frequencies = choices("DUTY_FREQUENCIES_GHZ", FREQUENCIES_GHZ, float)
    context = {"folder": folder, "kit": kit_file(corner["netlist"], folder), "replay": compile_replay(folder),
               "tau": filter_constant(corner["netlist"].read_text(), corner["rscale"], corner["cscale"],
                                      corner["cwire"])}

    # A failed run stops the others, so no figure comes from part of the seeds.
    stop = threading.Event()
    jobs = [(seed, frequency) for frequency in frequencies for seed in seeds]

    def job(seed, frequency):
        if stop.is_set():
            raise MeasureError("stopped, because a run in parallel failed")
        try:
            return seed_run(corner, context, seed, frequency)
        except Exception:
            stop.set()
            raise

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(job, seed, frequency) for seed, frequency in jobs]
        results = [future.result() for future in futures]

    for result in results:
        sys.stderr.write(f"duty: seed{result['seed']} at {result['frequency_ghz']:g} GHz: "
                         f"code {result['final']} (first pass {result['first']}), "
                         f"duty {100 * (0.5 + result['untrimmed']):.3f}% untrimmed, "
                         f"{100 * (0.5 + result['trimmed']):.3f}% trimmed, {result['cpu']:.1f} CPU-s\n")
    for name, value in summary(results).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, OSError, subprocess.SubprocessError) as failure:
        print(f"duty bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
