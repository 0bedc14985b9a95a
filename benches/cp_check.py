#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cp_check.py    bias, charge pump and loop filter design check
# ------------------------------------------------------------------------------
"""Design check of bias, cp and lf at the corners and the crossings.

Usage: cp_check.py [--run DIR] [--seeds] [CORNER ...]   (default: every corner)

With --seeds the pump also runs once for each mismatch seed, with the bias
nominal, and the check prints the up/down spread over the service range.
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import corners as corner_table  # noqa: E402
from tools import mismatch  # noqa: E402
from tools import ngspice  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")

MODES = {"bypass": 1, "ta": 0}
POINTS = ("bottom", "middle", "top")
SERVICE = ("low", "centre", "high")
SERVICE_V = 0.1
SCOPE = "xcp."
STATES = ("off", "idle")
PULSE_PS = 40.0
PRESET_TOLERANCE = 0.010
PRESET_STEP = "20p"
PRESET_NS = 450.0

# ------------------------------------------------------------------------------
# Timing of the decks
# ------------------------------------------------------------------------------
# The DC operating point of bias and pump fails at -40 C, so every deck with
# the bias ramps the supply from zero and skips the operating point.
RAMP_NS = 200.0
START_NS = 400.0
PLATEAU_NS = 100.0
AVERAGE_NS = 40.0

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
WINDOW_DEV_PCT = 5.0
MISMATCH_PCT = 2.0
ICP_R1_SPREAD = 0.10
LEAK_NA = 25.0
LEAK_TEMP = 125.0
SEED_SIGMA_PCT = 7.0


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Data parsing
# ------------------------------------------------------------------------------
def read_table(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise CheckError("data file holds no rows")
    header = lines[0]
    if any(re.match(r"^[-+0-9.]", name) for name in header):
        raise CheckError("data file has no vector names")
    if len(set(header)) != len(header):
        raise CheckError("data file repeats a vector name")
    columns = {name: [] for name in header}
    for row in lines[1:]:
        if len(row) != len(header):
            raise CheckError("data row of %d values under %d names" % (len(row), len(header)))
        try:
            values = [float(value) for value in row]
        except ValueError as fault:
            raise CheckError("data row is not numeric: %s" % fault) from None
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise CheckError("no vector %s in the data" % name)


def plateau_currents(log, tags):
    """Average currents in uA on each plateau, by tag, from the measures."""
    names = ["%s_%d" % (tag, k) for tag in tags for k in range(len(POINTS))]
    try:
        found = ngspice.measures(log, names)
    except ngspice.SimulationError as fault:
        raise CheckError(str(fault)) from None

    # measures() takes the leading digits of a garbled value, so read each again in full
    for name in names:
        text = re.search(r"(?im)^%s\s*=\s*(\S+)" % re.escape(name), log)[1]
        try:
            float(text)
        except ValueError:
            raise CheckError("measure %s is not a number: %s" % (name, text)) from None
    return {tag: [1e6 * found["%s_%d" % (tag, k)] for k in range(len(POINTS))] for tag in tags}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def mismatch_pct(up, down):
    if up <= 0 or down <= 0:
        raise CheckError("pump current not positive: up %g, dn %g" % (up, down))
    return 200.0 * (up - down) / (up + down)


def worst_abs(values):
    values = list(values)
    if not values:
        raise CheckError("no values to rank")
    return max(values, key=abs)


def deviation_pct(value, reference):
    if reference == 0:
        raise CheckError("zero reference current")
    return 100.0 * (value / reference - 1.0)


def same_length(times, values):
    if len(times) != len(values):
        raise CheckError("%d times against %d values" % (len(times), len(values)))


def integrate(times, values, start, stop):
    same_length(times, values)
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise CheckError("integration window %g..%g outside the data" % (start, stop))
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        at = lambda t: values[k - 1] + (values[k] - values[k - 1]) * (t - times[k - 1]) / span
        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total


def settle_time(times, values, target, tolerance, start):
    same_length(times, values)
    if not times or times[-1] <= start:
        raise CheckError("no data after the start at %g" % start)
    if abs(values[-1] - target) > tolerance:
        raise CheckError("never settled: ends %.4f V against %.4f V" % (values[-1], target))
    last_out = start
    for t, v in zip(times, values):
        if t >= start and abs(v - target) > tolerance:
            last_out = t
    return last_out - start


def pulse_width(times, values, threshold):
    same_length(times, values)
    rise = fall = None
    for k in range(1, len(times)):
        if rise is None and values[k - 1] < threshold <= values[k]:
            rise = times[k - 1] + (threshold - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
        elif rise is not None and values[k - 1] >= threshold > values[k]:
            fall = times[k - 1] + (threshold - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])
            break
    if rise is None or fall is None:
        raise CheckError("no complete pulse across %g" % threshold)
    return fall - rise


def phase_error_ps(charge_fc, current_ua):
    if current_ua <= 0:
        raise CheckError("pump current not positive: %g uA" % current_ua)
    return 1e3 * charge_fc / current_ua


def product_norm(current, rscale, current_tt):
    if current_tt <= 0:
        raise CheckError("typical pump current not positive")
    return current * rscale / current_tt


def vctrl_leak(filter_na, pump_na):
    """Worst net current into vctrl: filter plus pump, point by point."""
    totals = []
    for state, values in pump_na.items():
        if len(values) != len(filter_na):
            raise CheckError("%d filter points against %d pump points (%s)" % (len(filter_na), len(values), state))
        totals += [lf + cp for lf, cp in zip(filter_na, values)]
    return worst_abs(totals)


def service_figures(currents):
    """Current spread and nominal up/down match over the service range."""
    figures = {}
    for mode, (up, down) in currents.items():
        figures["%s.service_dev_pct" % mode] = worst_abs(
            [deviation_pct(value, down[1]) for side in (up, down) for value in side])
        figures["%s.service_mismatch_pct" % mode] = worst_abs(mismatch_pct(a, b) for a, b in zip(up, down))
    return figures


def seed_figures(seeded):
    """Spread of the up/down mismatch over the seeds, each seed {mode: (up, down)}.

    The sigma is the sample deviation over the seeds at each service point,
    and the worst point is printed. The worst seed is the one furthest from
    a match at any point.
    """
    if len(seeded) < 2:
        raise CheckError("a spread needs two seeds or more, got %d" % len(seeded))
    figures = {}
    for mode in MODES:
        table = {}
        for seed, currents in seeded.items():
            up, down = currents[mode]
            if len(up) != len(SERVICE) or len(down) != len(SERVICE):
                raise CheckError("seed %s has %d up and %d dn points" % (seed, len(up), len(down)))
            table[seed] = [mismatch_pct(a, b) for a, b in zip(up, down)]
        sigmas = [statistics.stdev(values[k] for values in table.values()) for k in range(len(SERVICE))]
        worst = max(table, key=lambda seed: max(abs(value) for value in table[seed]))
        figures["%s.seed_sigma_pct" % mode] = max(sigmas)
        figures["%s.seed_sigma_at" % mode] = SERVICE[sigmas.index(max(sigmas))]
        figures["%s.worst_seed" % mode] = "%s" % worst
        figures["%s.worst_seed_pct" % mode] = worst_abs(table[worst])
    return figures


def limit_failures(corner, temp, figures, seeds=False):
    """Names of the figures of one corner that miss their limit.

    The currents are judged over the service range. The window-edge figures
    are printed for reference only.
    """
    failed = []
    if figures.get("bias_start") != "yes":
        failed.append("bias_start")
    for mode in MODES:
        if abs(figures["%s.service_dev_pct" % mode]) > WINDOW_DEV_PCT:
            failed.append("%s.service_dev_pct" % mode)
        if abs(figures["%s.service_mismatch_pct" % mode]) > MISMATCH_PCT:
            failed.append("%s.service_mismatch_pct" % mode)
        if seeds and figures["%s.seed_sigma_pct" % mode] > SEED_SIGMA_PCT:
            failed.append("%s.seed_sigma_pct" % mode)
    if abs(figures["icp_r1_norm"] - 1.0) > ICP_R1_SPREAD:
        failed.append("icp_r1_norm")
    if temp >= LEAK_TEMP and abs(figures["vctrl_leak_na"]) >= LEAK_NA:
        failed.append("vctrl_leak_na")
    return ["%s.%s" % (corner, name) for name in failed]


def device_count(netlist_text):
    return sum(1 for line in netlist_text.splitlines() if line[:1] in "Nn")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def header(corner, title, supply):
    netlists = ROOT / "build" / "netlist"
    try:
        models = corner_table.models(corner, PDK_ROOT)
    except corner_table.CornerError as fault:
        raise CheckError(str(fault)) from None
    return "\n".join([
        "* cp_check %s %s" % (title, corner["name"]),
        ".include %s" % models,
        ".include kit.spice",
        ".include %s" % (netlists / "bias.spice"),
        ".include %s" % (netlists / "cp.spice"),
        ".include %s" % (netlists / "lf.spice"),
        ".param vdd=%g rscale=%g cscale=%g cwire=%g" % (corner["vdd"], corner["rscale"], corner["cscale"],
                                                       corner["cwire"]),
        ".temp %g" % corner["temp"],
        "* With the default abstol a TA-mode step takes about 20 iterations and many",
        "* are rejected, because the disabled legs idle at zero Vds. 10 pA cures it.",
        "* The bias start-up stalls the time step at -40 C unless every node has a",
        "* 1 TOhm shunt, which adds under 1 pA to any figure.",
        ".options abstol=1e-11 rshunt=1e12",
        "Vdd vdd 0 %s" % supply,
        "Vlow low 0 0",
        "Vhigh high vdd 0",
        "",
    ])


def ramp():
    return "pwl(0 0 %gn {vdd})" % RAMP_NS


def level(net, high):
    return "Xb_%s 0 vdd %s %s BUFx2_ASAP7_75t_R" % (net, "high" if high else "low", net)


def pump(tag, up, up_b, dn, dn_b, cp_hi, pump_en, out, cell="cp"):
    # ild and itrack are loaded like the lock detector's and tracking path's input diodes
    return [
        "Xbias_%s vdd 0 icp_%s ild_%s itrack_%s bias" % (tag, tag, tag, tag),
        "Nld_%s ild_%s ild_%s 0 0 nmos_lvt l=40n nfin=8" % (tag, tag, tag),
        "Ntr_%s itrack_%s itrack_%s 0 0 nmos_rvt l=40n nfin=32" % (tag, tag, tag),
        "Xcp_%s vdd 0 icp_%s %s %s %s %s %s %s %s %s" % (tag, tag, up, up_b, dn, dn_b, cp_hi, pump_en, out, cell),
        "Cw_icp_%s icp_%s 0 {cwire}" % (tag, tag),
        "Cw_ild_%s ild_%s 0 {cwire}" % (tag, tag),
    ]


def window(corner):
    vdd = corner["vdd"]
    return [0.2, vdd / 2, vdd - 0.2]


def service(corner):
    centre = corner["vdd"] / 2
    return [centre - SERVICE_V, centre, centre + SERVICE_V]


def plateaus(corner, levels=None):
    levels = levels or window(corner)
    points = ["0 %.4f" % levels[0]]
    for k, value in enumerate(levels):
        begin = START_NS + k * PLATEAU_NS
        points += ["%gn %.4f" % (begin, value), "%gn %.4f" % (begin + PLATEAU_NS - 1, value)]
    return "pwl(%s)" % " ".join(points)


def plateau_measures(tags):
    lines = []
    for k in range(len(POINTS)):
        stop = START_NS + (k + 1) * PLATEAU_NS - 1
        for tag in tags:
            lines.append("meas tran %s_%d avg i(vm_%s) from=%gn to=%gn" % (tag, k, tag, stop - AVERAGE_NS, stop))
    return lines


def bias_deck(corner):
    lines = [header(corner, "bias start-up", "pwl(0 0 200n {vdd})"),
             "Vbias vdd vbias 0",
             "Xbias vbias 0 icp ild itrack bias",
             "Vicp icp icp_cp 0",
             "Vild ild ild_load 0",
             "Nld ild_load ild_load 0 0 nmos_lvt l=40n nfin=8",
             "Vitrack itrack itrack_load 0",
             "Ntr itrack_load itrack_load 0 0 nmos_rvt l=40n nfin=32",
             level("idle", False), level("idle_b", True), level("enable", True),
             "Xcp vdd 0 icp_cp idle idle_b idle idle_b enable enable out cp",
             "Vout out 0 {vdd/2}",
             ".tran 0.2n 1u uic",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             "let icp = i(vicp)",
             "let ild = i(vild)",
             "let supply = i(vbias)",
             "meas tran icp_end avg icp from=900n to=1u",
             "meas tran ild_end avg ild from=900n to=1u",
             "meas tran itrack_end avg i(vitrack) from=900n to=1u",
             "meas tran supply_end avg supply from=900n to=1u",
             "wrdata bias_%s.txt icp" % corner["name"],
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def current_deck(corner, levels=None, cell="cp", extra=""):
    """Up and dn of both modes on plateaus of vctrl, by default the window's.

    extra is deck text placed ahead of the pumps, such as a seeded cell.
    """
    lines = [header(corner, "pump currents", ramp()), extra, "Vout out 0 %s" % plateaus(corner, levels)]
    tags = []
    for mode, hi in MODES.items():
        for side in ("up", "dn"):
            tag = "%s_%s" % (mode, side)
            on = side == "up"
            lines += [level("u_%s" % tag, on), level("ub_%s" % tag, not on),
                      level("d_%s" % tag, not on), level("db_%s" % tag, on),
                      level("hi_%s" % tag, hi), level("en_%s" % tag, True)]
            lines += pump(tag, "u_" + tag, "ub_" + tag, "d_" + tag, "db_" + tag, "hi_" + tag, "en_" + tag, "o_" + tag,
                          cell)
            lines.append("Vm_%s out o_%s 0" % (tag, tag))
            tags.append(tag)
    lines += [".tran 0.2n %gn uic" % (START_NS + len(POINTS) * PLATEAU_NS), ".control", "run"]
    lines += plateau_measures(tags) + [".endc", ".end", ""]
    return "\n".join(lines)


def pulse_source(name, start_ns, pattern, inverted):
    # pattern: list of pulse start times in ns; edges of 10 ps before two inverters
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = ["0 %s" % low]
    for begin in pattern:
        t = start_ns + begin
        points += ["%.4fn %s" % (t, low), "%.4fn %s" % (t + 0.010, high),
                   "%.4fn %s" % (t + PULSE_PS / 1000, high), "%.4fn %s" % (t + PULSE_PS / 1000 + 0.010, low)]
    return "V%s %s_src 0 pwl(%s)" % (name, name, " ".join(points))


def driven(name):
    return ["Xi1_%s 0 vdd %s_src %s_mid INVx1_ASAP7_75t_R" % (name, name, name),
            "Xi2_%s 0 vdd %s_mid %s INVx2_ASAP7_75t_R" % (name, name, name)]


def charge_deck(corner):
    # up alone 1 ns after the start, dn alone at 2 ns, both at 3 ns
    up_times, dn_times = [1.0, 3.0], [2.0, 3.0]
    lines = [header(corner, "pump charge", ramp()), "Vout out 0 {vdd/2}"]
    lines += [pulse_source("up", START_NS, up_times, False), pulse_source("upb", START_NS, up_times, True),
              pulse_source("dn", START_NS, dn_times, False), pulse_source("dnb", START_NS, dn_times, True)]
    for net in ("up", "upb", "dn", "dnb"):
        lines += driven(net)
    for mode, hi, enable in (("bypass", 1, 1), ("ta", 0, 1), ("off", 1, 0)):
        lines += [level("hi_" + mode, hi), level("en_" + mode, enable)]
        lines += pump(mode, "up", "upb", "dn", "dnb", "hi_" + mode, "en_" + mode, "o_" + mode)
        lines.append("Vm_%s out o_%s 0" % (mode, mode))
    names = " ".join("i(vm_%s)" % mode for mode in ("bypass", "ta", "off"))
    # Breakpoints every 1 ps hold the step at 1 ps over the pulses. Before them
    # 20 ps is enough and saves half the run.
    grid = " ".join("%.3fn 0" % (START_NS + 0.5 + 0.001 * k) for k in range(3500))
    lines += ["Vgrid grid 0 pwl(0 0 %s)" % grid, "Rgrid grid 0 1k"]
    lines += [".tran 1p %gn %gn 20p uic" % (START_NS + 4, START_NS - 1), ".options method=trap",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata charge_%s.txt v(up) v(dn) %s" % (corner["name"], names), ".endc", ".end", ""]
    return "\n".join(lines)


def preset_deck(corner, start):
    # One filter a deck, because two opposite .ic sets in one deck fail the first
    # step at ff, as does an .ic at vdd itself, so the high start is 0.95 vdd.
    # Steps above 20 ps fail at ff as preset_en rises.
    vdd = corner["vdd"]
    lines = [header(corner, "filter preset", ramp()),
             "Vpre pre_src 0 pwl(0 0 %gn 0 %gn {vdd})" % (START_NS, START_NS + 0.1),
             "Xpre 0 vdd pre_src preset_en BUFx2_ASAP7_75t_R",
             "Vlf vlf 0 {vdd}",
             level("idle", False), level("idle_b", True), level("hi", True), level("enable", False)]
    lines += pump("lf", "idle", "idle_b", "idle", "idle_b", "hi", "enable", "vctrl")
    # Breakpoints every 1 ps carry the step over the preset edge, where 20 ps
    # steps stop at ss_cold.
    grid = " ".join("%.3fn 0" % (START_NS - 0.05 + 0.001 * k) for k in range(550))
    lines += ["Vgrid grid 0 pwl(0 0 %s)" % grid, "Rgrid grid 0 1k"]
    lines += ["Xlf vlf 0 vctrl preset_en lf",
              ".ic v(vctrl)=%g v(xlf.zero)=%g" % (start * vdd, start * vdd),
              ".tran %s %gn 0 %s uic" % (PRESET_STEP, START_NS + PRESET_NS, PRESET_STEP),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let preset = -i(vlf)",
              "meas tran preset_current avg preset from=%gn to=%gn" % (START_NS + PRESET_NS - 30, START_NS + PRESET_NS),
              "wrdata preset_%s_%d.txt v(vctrl) v(xlf.zero)" % (corner["name"], round(100 * start)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def filter_leak_deck(corner):
    # no bias in this deck, so a DC sweep converges at every corner
    vdd = corner["vdd"]
    step = (vdd - 0.4) / 2
    # The off stacks leave nodes between off devices, and at ss_cold the DC
    # solution needs 10 GOhm shunts. They move the ss figure by 0.5 nA.
    lines = [header(corner, "filter leakage", "{vdd}"), ".options rshunt=1e10", "Vctl ctl 0 {vdd/2}",
             "Vm_lf ctl v_lf 0", "Xlf vdd 0 v_lf preset_off lf", level("preset_off", False),
             ".control", "set wr_singlescale", "set wr_vecnames",
             "dc vctl 0.2 %.6f %.6f" % (vdd - 0.2 + step / 10, step),
             "wrdata leak_%s.txt i(vm_lf)" % corner["name"], ".endc", ".end", ""]
    return "\n".join(lines)


def pump_leak_deck(corner):
    # off: pump_en low; idle: TA mode with up and dn low, legs 2 to 4 disabled
    lines = [header(corner, "pump leakage", ramp()), "Vout out 0 %s" % plateaus(corner),
             level("idle", False), level("idle_b", True)]
    for state, hi, enable in (("off", True, False), ("idle", False, True)):
        lines += [level("hi_" + state, hi), level("en_" + state, enable)]
        lines += pump(state, "idle", "idle_b", "idle", "idle_b", "hi_" + state, "en_" + state, "o_" + state)
        lines.append("Vm_%s out o_%s 0" % (state, state))
    lines += [".tran 0.2n %gn uic" % (START_NS + len(POINTS) * PLATEAU_NS), ".control", "run"]
    lines += plateau_measures(STATES) + [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}

    def run(self, name, deck, corner):
        try:
            log, seconds = ngspice.run(deck, self.folder, name)
        except ngspice.SimulationError as fault:
            raise CheckError(str(fault)) from None
        self.cpu[corner] = self.cpu.get(corner, 0.0) + seconds
        return log

    def measures(self, log, names):
        try:
            return ngspice.measures(log, names)
        except ngspice.SimulationError as fault:
            raise CheckError(str(fault)) from None

    def table(self, name):
        path = self.folder / name
        if not path.exists():
            raise CheckError("ngspice wrote no %s" % name)
        return read_table(path.read_text())


def check_bias(runner, corner):
    name = corner["name"]
    log = runner.run("bias_" + name, bias_deck(corner), name)
    found = runner.measures(log, ["icp_end", "ild_end", "itrack_end", "supply_end"])
    wave = runner.table("bias_%s.txt" % name)
    icp, ild = found["icp_end"] * 1e6, found["ild_end"] * 1e6
    started = icp > 5.0 and ild > 5.0
    figures = {"bias_start": "yes" if started else "no", "bias_icp_ua": icp, "bias_ild_ua": ild,
               "bias_itrack_na": found["itrack_end"] * 1e9, "bias_supply_ua": found["supply_end"] * 1e6}
    if started:
        times, values = wave["time"], column(wave, "icp")
        figures["bias_start_ns"] = 1e9 * settle_time(times, values, values[-1], 0.05 * values[-1], 0.0)
    return figures


def pump_currents(runner, corner, deck="current", levels=None, cell="cp", extra=""):
    log = runner.run("%s_%s" % (deck, corner["name"]), current_deck(corner, levels, cell, extra), corner["name"])
    found = plateau_currents(log, ["%s_%s" % (mode, side) for mode in MODES for side in ("up", "dn")])
    # the ammeter current is the current drawn from the pump output
    return {mode: ([-value for value in found[mode + "_up"]], found[mode + "_dn"]) for mode in MODES}


def current_figures(currents):
    figures = {}
    for mode, (up, down) in currents.items():
        for k, point in enumerate(POINTS):
            figures["%s.up_ua.%s" % (mode, point)] = up[k]
            figures["%s.dn_ua.%s" % (mode, point)] = down[k]
            figures["%s.mismatch_pct.%s" % (mode, point)] = mismatch_pct(up[k], down[k])
        figures["%s.window_dev_pct" % mode] = worst_abs(
            [deviation_pct(value, down[1]) for side in (up, down) for value in side])
        figures["%s.mismatch_worst_pct" % mode] = worst_abs(mismatch_pct(a, b) for a, b in zip(up, down))
    return figures


def seeded_currents(runner, corner, netlist_text):
    """Pump currents over the service range for every seed, the bias nominal."""
    seeded = {}
    for seed in mismatch.SEEDS:
        cell = "cp_seed%d" % seed
        try:
            text = mismatch.seeded_cell(netlist_text, "cp", seed, SCOPE)
        except MeasureError as fault:
            raise CheckError(str(fault)) from None
        seeded[seed] = pump_currents(runner, corner, "seed%d" % seed, service(corner), cell, text)
    return seeded


def check_charge(runner, corner, currents):
    name = corner["name"]
    runner.run("charge_" + name, charge_deck(corner), name)
    wave = runner.table("charge_%s.txt" % name)
    times = wave["time"]
    start = START_NS * 1e-9
    figures = {"pulse_up_ps": 1e12 * pulse_width(times, column(wave, "v(up)"), corner["vdd"] / 2),
               "pulse_dn_ps": 1e12 * pulse_width(times, column(wave, "v(dn)"), corner["vdd"] / 2)}
    for mode in ("bypass", "ta", "off"):
        current = [-value for value in column(wave, "i(vm_%s)" % mode)]
        base = integrate(times, current, start + 0.2e-9, start + 0.8e-9) / 0.6e-9
        charge = {}
        for label, begin in (("up", 0.8e-9), ("dn", 1.8e-9), ("net", 2.8e-9)):
            charge[label] = 1e15 * (integrate(times, current, start + begin, start + begin + 1e-9) - base * 1e-9)
        if mode == "off":
            figures["off.q_fc"] = worst_abs(charge.values())
            continue
        figures["%s.q_up_fc" % mode] = charge["up"]
        figures["%s.q_dn_fc" % mode] = charge["dn"]
        figures["%s.q_net_fc" % mode] = charge["net"]
        figures["%s.spe_ps" % mode] = phase_error_ps(charge["net"], currents[mode][0][1])
    return figures


def check_preset(runner, corner):
    name = corner["name"]
    settle, current = [], []
    for start in (0.0, 0.95):
        deck = "preset_%s_%d" % (name, round(100 * start))
        log = runner.run(deck, preset_deck(corner, start), name)
        current.append(runner.measures(log, ["preset_current"])["preset_current"])
        wave = runner.table(deck + ".txt")
        settle += [settle_time(wave["time"], column(wave, node), corner["vdd"] / 2, PRESET_TOLERANCE,
                               START_NS * 1e-9)
                   for node in ("v(vctrl)", "v(xlf.zero)")]
    return {"preset_settle_ns": 1e9 * max(settle), "preset_ma": 1e3 * max(current)}


def check_leak(runner, corner):
    name = corner["name"]
    runner.run("leak_" + name, filter_leak_deck(corner), name)
    table = runner.table("leak_%s.txt" % name)
    filter_na = [1e9 * value for value in column(table, "i(vm_lf)")]
    if len(filter_na) != len(POINTS):
        raise CheckError("filter leakage sweep gave %d points" % len(filter_na))
    log = runner.run("pump_leak_" + name, pump_leak_deck(corner), name)
    pump_na = {state: [1e3 * value for value in values] for state, values in plateau_currents(log, STATES).items()}
    return {"lf_leak_na": worst_abs(filter_na),
            "cp_off_leak_na": worst_abs(pump_na["off"]),
            "cp_idle_leak_na": worst_abs(pump_na["idle"]),
            "vctrl_leak_na": vctrl_leak(filter_na, pump_na)}


def show(name, value):
    text = value if isinstance(value, str) else ("%.4g" % value)
    print("%s = %s" % (name, text))


def main(arguments):
    try:
        table = corner_table.all_corners()
    except corner_table.CornerError as fault:
        print("cp_check failed: %s" % fault, file=sys.stderr)
        return 1
    parser = argparse.ArgumentParser(description="bias, cp and lf design check")
    parser.add_argument("--run", default="/tmp/cp/run", help="run folder")
    parser.add_argument("--seeds", action="store_true", help="run the pump once for every mismatch seed")
    parser.add_argument("corners", nargs="*", default=list(table))
    options = parser.parse_args(arguments)
    unknown = [name for name in options.corners if name not in table]
    if unknown:
        sys.exit("unknown corner: " + ", ".join(unknown))

    folder = Path(options.run)
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), "bias", "cp", "lf"], check=True)
    subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(folder / "kit.spice"), *KIT_CELLS],
                   check=True)
    for cell in ("bias", "cp", "lf"):
        show("devices.%s" % cell, "%d" % device_count((ROOT / "build" / "netlist" / (cell + ".spice")).read_text()))

    runner = Runner(folder)
    failures = []
    try:
        typical = None
        if "tt" not in options.corners:
            typical = pump_currents(runner, dict(table["tt"], name="tt"))["bypass"][0][1]
        for name in options.corners:
            corner = dict(table[name], name=name)
            figures = check_bias(runner, corner)
            currents = pump_currents(runner, corner)
            if name == "tt":
                typical = currents["bypass"][0][1]
            figures.update(current_figures(currents))
            figures["icp_r1_norm"] = product_norm(currents["bypass"][0][1], corner["rscale"], typical)
            nominal = pump_currents(runner, corner, "service", service(corner))
            figures.update({"%s.%s_ua.%s" % (mode, side, point): value
                            for mode, sides in nominal.items() for side, values in zip(("up", "dn"), sides)
                            for point, value in zip(SERVICE, values)})
            figures.update(service_figures(nominal))
            if options.seeds:
                netlist_text = (ROOT / "build" / "netlist" / "cp.spice").read_text()
                figures.update(seed_figures(seeded_currents(runner, corner, netlist_text)))
            figures.update(check_charge(runner, corner, currents))
            figures.update(check_preset(runner, corner))
            figures.update(check_leak(runner, corner))
            for figure, value in figures.items():
                show("%s.%s" % (name, figure), value)
            show("%s.cpu_s" % name, runner.cpu[name])
            failures += limit_failures(name, corner["temp"], figures, options.seeds)
            sys.stdout.flush()
    except CheckError as fault:
        print("cp_check failed: %s" % fault, file=sys.stderr)
        return 1
    show("limits_missed", "%d" % len(failures))
    for failure in failures:
        show("missed", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
