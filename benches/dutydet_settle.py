#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dutydet_settle.py    duty detector settling time after a trim step
# ------------------------------------------------------------------------------
"""Design check of the duty detector's decision time at one corner, not a sign-off bench.

It reads build/netlist/outbuf.spice and dutydet.spice, so run tools/netlist.py
on both cells first.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import corners, ngspice  # noqa: E402

DECK = Path(__file__).resolve().parent / "dutydet_settle.sp"

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

REFERENCE  = 1 / 312.5e6  # s, one decision clock
PERIOD     = 160e-12      # s, 6.25 GHz output
EDGE       = 15e-12
LOAD       = 20e-15
STEP_AT    = 2.023e-9     # s, falling reference edge that launches the step
PRESET     = 30           # output periods of the preset run
AVERAGE    = 20           # output periods averaged
CYCLES     = 48           # reference cycles read after the step
TAIL       = 8            # last samples that must lie inside the band
BAND       = 0.001        # of vdd, 0.1% of duty at the comparator input

# The reference period is 20 output periods, so every logic edge keeps one
# phase of the output source. It is placed 8 ps from the source's own
# breakpoints, because a cmp_clk edge that fell on one stopped ngspice with a
# time step too small.

# The logic's longest step: the last trial of the straight pass (every bit
# kept) to the first trial of the swapped pass, with cmp_swap rising on the
# same edge.
FROM_CODE, FROM_SWAP = 31, 0
TO_CODE, TO_SWAP     = 16, 1

KIT_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Settling arithmetic
# ------------------------------------------------------------------------------

def target(mean_t, mean_c, swapped):
    """Settled comparator input, inp minus inn, for the filter averages."""
    difference = mean_t - mean_c
    return -difference if swapped else difference


def settled_cycle(samples, final, band, tail=TAIL):
    """First cycle from which every sample lies within band of final.

    samples maps reference cycles after the step to inp minus inn.
    """
    if len(samples) < tail + 1:
        raise CheckError(f"settling needs more than {tail} samples, got {len(samples)}")
    if band <= 0:
        raise CheckError(f"band of {band} V is not positive")
    cycles = sorted(samples)
    outside = [k for k in cycles if abs(samples[k] - final) > band]
    if not outside:
        return cycles[0]
    last = outside[-1]
    if last in cycles[-tail:]:
        raise CheckError(f"input still {1e3 * (samples[last] - final):+.3f} mV from its final value "
                         f"at cycle {last}, within the last {tail} samples of the run")
    return cycles[cycles.index(last) + 1]


def first_order_ns(cycles, step, band):
    """Time constant of the one pole that settles from step to band in cycles."""
    if abs(step) <= band:
        raise CheckError(f"step of {1e3 * step:.3f} mV is inside the band")
    return cycles * REFERENCE * 1e9 / math.log(abs(step) / band)


def decision(level, vdd):
    """Comparator output level read as a bit, refusing levels near mid-rail."""
    if 0.2 * vdd < level < 0.8 * vdd:
        raise CheckError(f"cmp_out at {level:.3f} V is not a logic level")
    return 1 if level >= 0.5 * vdd else 0


def decided_cycle(decisions, expected):
    """First strobe from which every decision equals expected.

    decisions maps reference cycles after the step to bits.
    """
    if not decisions:
        raise CheckError("no decisions to read")
    cycles = sorted(decisions)
    if decisions[cycles[-1]] != expected:
        raise CheckError(f"last decision at cycle {cycles[-1]} is {decisions[cycles[-1]]}, expected {expected}")
    wrong = [k for k in cycles if decisions[k] != expected]
    return cycles[0] if not wrong else cycles[cycles.index(wrong[-1]) + 1]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def measure(log, names):
    return ngspice.measures(log, names)


def deck(corner, folder, settings):
    vdd = corner["vdd"]
    before, after, step_at = settings["from_code"], settings["to_code"], settings["step_at"]
    bits = []
    for k in range(5):
        levels = [vdd if code >> k & 1 else 0 for code in (before, after)]
        bits += [f"Vt{k} ts{k} 0 pwl(0 {levels[0]} {step_at:.6e} {levels[0]} {step_at + EDGE:.6e} {levels[1]})",
                 f"Xt{k}a 0 vdd ts{k} tn{k} INVx2_ASAP7_75t_R",
                 f"Xt{k}b 0 vdd tn{k} t{k} INVx2_ASAP7_75t_R"]
    nets = ["ring1", "ring", "clk_t", "clk_c", "swap1", "cmp_swap", "clk1", "cmp_clk", "cmp_out"]
    nets += [f"{kind}{k}" for k in range(5) for kind in ("tn", "t")]
    fields = {
        "title": f"{settings['title']}, {corner['name']}",
        "models": corner["models"], "kit": folder / "kit.spice",
        "outbuf": ROOT / "build" / "netlist" / "outbuf.spice",
        "dutydet": ROOT / "build" / "netlist" / "dutydet.spice",
        "vdd": vdd, "rscale": corner["rscale"], "cscale": corner["cscale"], "cwire": corner["cwire"],
        "temp": corner["temp"], "edge": EDGE, "period": PERIOD, "source_high": f"{PERIOD / 2 - EDGE:.6e}",
        "bits": "\n".join(bits),
        "swap_before": vdd * settings["from_swap"], "swap_after": vdd * settings["to_swap"],
        "step_at": f"{step_at:.6e}", "step_end": f"{step_at + EDGE:.6e}",
        "clock_at": f"{settings['clock_at']:.6e}", "clock_high": f"{REFERENCE - EDGE:.6e}",
        "clock_period": f"{2 * REFERENCE:.6e}", "load": LOAD,
        "wires": "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in nets),
        "start_t": f"{settings['start_t']:.6f}", "start_c": f"{settings['start_c']:.6f}",
        "stop": f"{settings['stop']:.6e}", "measures": "\n".join(settings["measures"]),
    }
    return Template(DECK.read_text()).substitute(fields)


def averages(stop):
    start = stop - AVERAGE * PERIOD
    return [f".meas tran mean_t avg v(clk_t) from={start:.6e} to={stop:.6e}",
            f".meas tran mean_c avg v(clk_c) from={start:.6e} to={stop:.6e}"]


def preset(corner, folder):
    """Filter averages at the code before the step."""
    vdd = corner["vdd"]
    stop = STEP_AT + PRESET * PERIOD
    settings = {"title": f"code {FROM_CODE} averages", "from_code": FROM_CODE, "to_code": FROM_CODE,
                "from_swap": FROM_SWAP, "to_swap": FROM_SWAP, "step_at": 2 * stop, "clock_at": 2 * stop,
                "start_t": vdd / 2, "start_c": vdd / 2, "stop": stop, "measures": averages(stop)}
    log, cpu = ngspice.run(deck(corner, folder, settings), folder, "dutydet_preset")
    found = measure(log, ["mean_t", "mean_c"])
    return found["mean_t"], found["mean_c"], cpu


def step(corner, folder, start_t, start_c, cycles):
    """Comparator input at every reference cycle and decisions every second one."""
    stop = STEP_AT + (cycles + 1) * REFERENCE
    lines = averages(stop)
    for k in range(1, cycles + 1):
        for side in ("inp", "inn"):
            lines.append(f".meas tran {side}{k} find v(xdet.{side}) at={STEP_AT + k * REFERENCE:.6e}")
    strobes = list(range(2, cycles + 1, 2))
    for k in strobes:
        lines.append(f".meas tran out{k} find v(cmp_out) at={STEP_AT + (k + 0.75) * REFERENCE:.6e}")

    # cmp_clk is low from half a cycle after the last strobe falls to the next rise.
    quiet = (STEP_AT + (strobes[-1] - 0.5) * REFERENCE, STEP_AT + (strobes[-1] - 0.02) * REFERENCE)
    lines += [f".meas tran ripple_{side} pp v(xdet.{side}) from={quiet[0]:.6e} to={quiet[1]:.6e}"
              for side in ("inp", "inn")]
    lines.append(f".meas tran ripple pp par('v(xdet.inp)-v(xdet.inn)') from={quiet[0]:.6e} to={quiet[1]:.6e}")
    settings = {"title": f"code {FROM_CODE} to {TO_CODE}", "from_code": FROM_CODE, "to_code": TO_CODE,
                "from_swap": FROM_SWAP, "to_swap": TO_SWAP, "step_at": STEP_AT,
                "clock_at": STEP_AT + 2 * REFERENCE, "start_t": start_t, "start_c": start_c,
                "stop": stop, "measures": lines}
    log, cpu = ngspice.run(deck(corner, folder, settings), folder, "dutydet_step")
    names = ["mean_t", "mean_c", "ripple", "ripple_inp", "ripple_inn"]
    names += [f"{side}{k}" for k in range(1, cycles + 1) for side in ("inp", "inn")]
    names += [f"out{k}" for k in strobes]
    found = measure(log, names)
    samples = {k: found[f"inp{k}"] - found[f"inn{k}"] for k in range(1, cycles + 1)}
    decisions = {k: decision(found[f"out{k}"], corner["vdd"]) for k in strobes}
    return found, samples, decisions, cpu


def settle(corner, folder, cycles=CYCLES):
    vdd = corner["vdd"]
    start_t, start_c, preset_cpu = preset(corner, folder)
    found, samples, decisions, step_cpu = step(corner, folder, start_t, start_c, cycles)
    before = target(start_t, start_c, FROM_SWAP)
    final = target(found["mean_t"], found["mean_c"], TO_SWAP)
    if abs(final) <= BAND * vdd:
        raise CheckError(f"final input {1e3 * final:.3f} mV lies inside the band, so no decision can be judged")
    cycles_needed = settled_cycle(samples, final, BAND * vdd)
    figures = {
        "settle_cycles": cycles_needed,
        "filter_ns": first_order_ns(cycles_needed, final - before, BAND * vdd),
        "decide_cycles": decided_cycle(decisions, 1 if final > 0 else 0),
        "step_pct": 100 * (final - before) / vdd,
        "final_pct": 100 * final / vdd,
        "last_error_uv": 1e6 * (samples[cycles] - final),
        "ripple_uv": 1e6 * found["ripple"],
        "ripple_inp_uv": 1e6 * found["ripple_inp"],
        "ripple_inn_uv": 1e6 * found["ripple_inn"],
        "preset_cpu_s": preset_cpu,
        "step_cpu_s": step_cpu,
    }
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    try:
        table = corners.all_corners()
    except corners.CornerError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(table), default="tt")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles read after the step")
    parser.add_argument("--run-dir", type=Path, help="run folder, build/dutydet_settle/CORNER by default")
    options = parser.parse_args(arguments)
    folder = (options.run_dir or ROOT / "build" / "dutydet_settle" / options.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if options.cycles < TAIL + 2:
            raise CheckError(f"--cycles must be at least {TAIL + 2}")
        corner = {**table[options.corner], "name": options.corner}
        corner["models"] = corners.models(corner, os.environ.get("PDK_ROOT", "/opt/pdk"))
        for cell in ("outbuf", "dutydet"):
            if not (ROOT / "build" / "netlist" / f"{cell}.spice").exists():
                raise CheckError(f"no netlist of {cell}, run tools/netlist.py {cell} first")
        subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(folder / "kit.spice"),
                        *KIT_CELLS], check=True)
        figures = settle(corner, folder, options.cycles)
    except (CheckError, ngspice.SimulationError, corners.CornerError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
