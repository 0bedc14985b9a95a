#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mmd_check.py    divider ratio, high time, delay and power
# ------------------------------------------------------------------------------
"""Run the multi-modulus divider from a kit inverter driver and check its count.

usage: mmd_check.py [--corner tt] [--freq 6.25] [--ratio 20] [--periods 3] [--uic]
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import corners, ngspice  # noqa: E402

KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def crossings(time, value, level, direction="rise"):
    """Interpolated times where value crosses level in the given direction."""
    if direction not in ("rise", "fall"):
        raise CheckError(f"edge direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise CheckError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CheckError("waveform holds a value that is not a number")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_counts(fin_edges, out_edges):
    """Number of fin edges in each interval (t_k, t_k+1] of consecutive out edges."""
    fin_edges = np.asarray(fin_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size < 2:
        raise CheckError(f"need two output edges or more, got {out_edges.size}")
    if np.any(np.diff(out_edges) <= 0):
        raise CheckError("output edges are not in time order")
    below = np.searchsorted(fin_edges, out_edges, side="right")
    return np.diff(below)


def checked_ratio(counts, expected, periods):
    """Ratio after the start-up interval, which must hold in every later interval."""
    settled = np.asarray(counts[1:], dtype=int)
    if settled.size < periods:
        raise CheckError(f"only {settled.size} output periods after start-up, {periods} needed")
    wrong = settled[settled != expected]
    if wrong.size:
        raise CheckError(f"counted {list(settled)} fin edges per output period, expected {expected}")
    return expected


def high_times(rise_edges, fall_edges):
    """Time from each rising edge to the next falling edge."""
    rise_edges = np.asarray(rise_edges, dtype=float)
    fall_edges = np.asarray(fall_edges, dtype=float)
    following = np.searchsorted(fall_edges, rise_edges, side="right")
    if np.any(following >= fall_edges.size):
        raise CheckError("an output rising edge has no falling edge after it")
    return fall_edges[following] - rise_edges


def trigger_delays(fin_edges, trigger_edges, out_edges):
    """Delay of each out edge from the fin edge that fired the trigger just before it."""
    fin_edges = np.asarray(fin_edges, dtype=float)
    trigger_edges = np.asarray(trigger_edges, dtype=float)
    delays = []
    for out in np.asarray(out_edges, dtype=float):
        triggers = trigger_edges[trigger_edges < out]
        if triggers.size == 0:
            raise CheckError(f"no trigger edge before the output edge at {out:.4e} s")
        clocks = fin_edges[fin_edges < triggers[-1]]
        if clocks.size == 0:
            raise CheckError(f"no fin edge before the trigger edge at {triggers[-1]:.4e} s")
        delays.append(out - clocks[-1])
    return np.array(delays)


def average_power(time, current, vdd, start, stop):
    """Mean power drawn through a supply source between start and stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise CheckError(f"power window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(span, time, current)
    # ngspice counts current into the positive terminal, so a load draws a negative value
    return -vdd * np.trapezoid(samples, span) / (stop - start)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(corner_name, corner, models, freq, ratio, periods, uic, kit, data):
    period = 1.0 / freq
    stop = (periods + 2.5) * ratio * period
    program = ratio - 16
    bits = [(program >> k) & 1 for k in range(4)]
    sources = "\n".join(f"Vprog{k}    prog{k} 0 {{{bit}*vdd}}\n"
                        f"Xprog{k}    0 vdd prog{k} n{k} BUFx2_ASAP7_75t_R"
                        for k, bit in enumerate(bits))
    start = "uic" if uic else ""
    return f"""* mmd_check    {corner_name} {freq / 1e9:.3f} GHz N = {ratio}
.param vdd={corner['vdd']} rscale={corner['rscale']} cscale={corner['cscale']} cwire={corner['cwire']}
.temp {corner['temp']}
.include {models}
.include {kit}
.include {ROOT / 'build' / 'netlist' / 'div23.spice'}
.include {ROOT / 'spice' / 'mmd.spice'}
* The OSDI thermal node of an idle device is singular at the operating point,
* so every node gets a 1 GOhm shunt. A kit buffer held low takes 30 Newton
* steps a time point at the default abstol, so the current tolerance is 100 pA.
.options method=trap rshunt=1e9 abstol=1e-10

* supplies
Vsupply  vdd  0 {{vdd}}
Vdivider vdiv 0 {{vdd}}
Vdriver  vdrv 0 {{vdd}}

* clock driver
Vclock   clock 0 pulse(0 {{vdd}} {period / 4:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
Xclock1  0 vdd clock  clock_n INVx2_ASAP7_75t_R
Xclock2  0 vdrv clock_n fin   INVx4_ASAP7_75t_R

* program bits
{sources}

* divider
Xmmd     vdiv 0 fin n0 n1 n2 n3 out mmd

* time amplifier input and logic clock buffer
Nload_p  vdd out ta_in vdd pmos_lvt l=20n nfin=3
Nload_n  ta_in out 0 0 nmos_lvt l=20n nfin=3
Xlogic   0 vdd out div_clk BUFx2_ASAP7_75t_R

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.6e} 0 1p {start}
wrdata {data} v(fin) v(out) v(xmmd.mod0) i(vdivider) i(vdriver)
quit
.endc
.end
"""


def read_data(path):
    if not path.exists():
        raise CheckError(f"ngspice wrote no data file {path}")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise CheckError(f"garbled data file {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < 10:
        raise CheckError(f"data file {path} has shape {table.shape}, expected 6 columns")
    return table.T


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def simulate(text, folder, data):
    data.unlink(missing_ok=True)
    _, cpu = ngspice.run(text, folder, "mmd_check")
    return read_data(data), cpu


def run(arguments, corner):
    models = corners.models(corner, os.environ.get("PDK_ROOT", "/opt/pdk"))
    freq = arguments.freq * 1e9
    vdd = corner["vdd"]
    folder = Path(arguments.run_dir).resolve() / f"{arguments.corner}_{arguments.freq:g}_{arguments.ratio}{'_uic' if arguments.uic else ''}"
    folder.mkdir(parents=True, exist_ok=True)

    kit = folder / "kit.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(kit)] + KIT_CELLS, check=True)
    data = folder / "waves.txt"
    text = deck(arguments.corner, corner, models, freq, arguments.ratio, arguments.periods, arguments.uic, kit, data)
    (time, fin, out, trigger, current, drive), cpu = simulate(text, folder, data)

    level = vdd / 2
    fin_rise = crossings(time, fin, level, "rise")
    out_rise = crossings(time, out, level, "rise")
    out_fall = crossings(time, out, level, "fall")
    trigger_rise = crossings(time, trigger, level, "rise")

    counts = edge_counts(fin_rise, out_rise)
    ratio = checked_ratio(counts, arguments.ratio, arguments.periods)
    settled = out_rise[1:]
    high = high_times(settled[:-1], out_fall)
    delay = trigger_delays(fin_rise, trigger_rise, settled)
    power = average_power(time, current, vdd, settled[0], settled[-1])
    drive_power = average_power(time, drive, vdd, settled[0], settled[-1])

    print(f"ratio = {ratio}")
    print(f"periods = {settled.size - 1}")
    print(f"high_time_ns = {high.min() * 1e9:.3f}")
    print(f"delay_ps = {delay.mean() * 1e12:.2f}")
    print(f"delay_spread_ps = {(delay.max() - delay.min()) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"fin_driver_power_mw = {drive_power * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    try:
        table = corners.all_corners()
    except corners.CornerError as error:
        print(f"mmd_check failed: {error}", file=sys.stderr)
        sys.exit(1)
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(table), default="tt")
    parser.add_argument("--freq", type=float, default=6.25, help="fin frequency in GHz")
    parser.add_argument("--ratio", type=int, default=20, help="expected division ratio, 16 to 31")
    parser.add_argument("--periods", type=int, default=3, help="output periods checked after start-up")
    parser.add_argument("--uic", action="store_true", help="start from zero node voltages")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "mmd"))
    arguments = parser.parse_args()
    if not 16 <= arguments.ratio <= 31:
        parser.error("ratio must be 16 to 31")
    if arguments.periods < 3:
        parser.error("at least 3 output periods are checked")
    try:
        run(arguments, table[arguments.corner])
    except (CheckError, ngspice.SimulationError, corners.CornerError, subprocess.CalledProcessError) as error:
        print(f"mmd_check failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
