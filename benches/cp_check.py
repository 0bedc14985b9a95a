#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cp_check.py    bias, charge pump and loop filter design check
# ------------------------------------------------------------------------------
"""Design check of bias, cp and lf at the corners and the crossings.

Usage: cp_check.py [--run DIR] [CORNER ...]   (default: every corner)
"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("/opt/pdk/asap7/models")
KIT_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nosdi %s\n" % (MODELS / "osdi" / "bsimcmg.osdi")

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
#          name        models  vdd    temp  rscale cscale
CORNERS = {
    "tt":      ("TT",   0.700,   25,   1.0,   1.0),
    "ss":      ("SS",   0.665,  125,   1.2,   1.2),
    "ff":      ("FF",   0.735,  -40,   0.8,   0.8),
    "ss_cold": ("SS",   0.665,  -40,   1.2,   1.2),
    "ff_hot":  ("FF",   0.665,  125,   0.8,   0.8),
    "tt_r08":  ("TT",   0.700,   25,   0.8,   0.8),
    "tt_r12":  ("TT",   0.700,   25,   1.2,   1.2),
}

MODES = {"bypass": 1, "ta": 0}
POINTS = ("bottom", "middle", "top")
PULSE_PS = 40.0
PRESET_TOLERANCE = 0.010
PRESET_START_NS = 10.0
PRESET_STEP = "20p"
CWIRE = 0.15e-15

FATAL = re.compile(r"(?i)\berror\b|\baborted\b|timestep too small|singular matrix|"
                   r"no such (vector|variable)|fatal")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log and data parsing
# ------------------------------------------------------------------------------
def check_log(log):
    for line in log.splitlines():
        if FATAL.search(line):
            raise CheckError("ngspice: " + line.strip())
    if "Simulation executed" not in log:
        raise CheckError("ngspice: the run did not finish")


def measures(log, names):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError("measure failed or missing: " + ", ".join(missing))
    return found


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


def device_count(netlist_text):
    return sum(1 for line in netlist_text.splitlines() if line[:1] in "Nn")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def header(corner, title, supply="{vdd}"):
    models, vdd, temp, rscale, cscale = CORNERS[corner]
    netlists = ROOT / "build" / "netlist"
    return "\n".join([
        "* cp_check %s %s" % (title, corner),
        ".include %s" % (MODELS / "ngspice" / ("7nm_%s.pm" % models)),
        ".include kit.spice",
        ".include %s" % (netlists / "bias.spice"),
        ".include %s" % (netlists / "cp.spice"),
        ".include %s" % (netlists / "lf.spice"),
        ".param vdd=%g rscale=%g cscale=%g cwire=%g" % (vdd, rscale, cscale, CWIRE),
        ".temp %g" % temp,
        "* With the default abstol a TA-mode step takes about 20 iterations and many",
        "* are rejected, because the disabled legs idle at zero Vds. 10 pA cures it.",
        ".options abstol=1e-11",
        "Vdd vdd 0 %s" % supply,
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
        "",
    ])


def level(net, high):
    # static logic level through a kit buffer
    return "Xb_%s 0 vdd %s %s BUFx2_ASAP7_75t_R" % (net, "high" if high else "low", net)


def pump(tag, up, up_b, dn, dn_b, cp_hi, pump_en, out):
    return [
        "Xbias_%s vdd 0 vbn_%s vbp_%s bias" % (tag, tag, tag),
        "Xcp_%s vdd 0 vbn_%s vbp_%s %s %s %s %s %s %s %s cp" % (tag, tag, tag, up, up_b, dn, dn_b, cp_hi, pump_en, out),
        "Cw_vbn_%s vbn_%s 0 {cwire}" % (tag, tag),
        "Cw_vbp_%s vbp_%s 0 {cwire}" % (tag, tag),
    ]


def bias_deck(corner):
    lines = [header(corner, "bias start-up", "pwl(0 0 200n {vdd})"),
             "Vbias vdd vbias 0",
             "Xbias vbias 0 vbn vbp bias",
             level("idle", False), level("idle_b", True), level("enable", True),
             "Xcp vdd 0 vbn vbp idle idle_b idle idle_b enable enable out cp",
             "Vout out 0 {vdd/2}",
             "* monitor units at mid-rail drain",
             "Vmn mn 0 {vdd/2}",
             "Nmn mn vbn 0 0 nmos_lvt l=20n nfin=16",
             "Vmp mp 0 {vdd/2}",
             "Nmp mp vbp vdd vdd pmos_lvt l=20n nfin=20",
             ".tran 0.2n 1u",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             "let unit_n = -i(vmn)",
             "let unit_p = i(vmp)",
             "let supply = i(vbias)",
             "meas tran unit_n_end avg unit_n from=900n to=1u",
             "meas tran unit_p_end avg unit_p from=900n to=1u",
             "meas tran supply_end avg supply from=900n to=1u",
             "wrdata bias_%s.txt unit_n" % corner,
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def dc_deck(corner):
    _, vdd, _, _, _ = CORNERS[corner]
    step = (vdd - 0.4) / 2
    lines = [header(corner, "pump currents"), "Vout out 0 {vdd/2}"]
    for mode, hi in MODES.items():
        for side in ("up", "dn"):
            tag = "%s_%s" % (mode, side)
            on = side == "up"
            lines += [level("u_%s" % tag, on), level("ub_%s" % tag, not on),
                      level("d_%s" % tag, not on), level("db_%s" % tag, on),
                      level("hi_%s" % tag, hi), level("en_%s" % tag, True)]
            lines += pump(tag, "u_" + tag, "ub_" + tag, "d_" + tag, "db_" + tag, "hi_" + tag, "en_" + tag, "o_" + tag)
            lines.append("Vm_%s out o_%s 0" % (tag, tag))
    names = ["i(vm_%s_%s)" % (mode, side) for mode in MODES for side in ("up", "dn")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc vout 0.2 %.6f %.6f" % (vdd - 0.2 + step / 10, step),
              "wrdata dc_%s.txt %s" % (corner, " ".join(names)), ".endc", ".end", ""]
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
    # up alone at 1 ns, dn alone at 2 ns, both at 3 ns
    up_times, dn_times = [1.0, 3.0], [2.0, 3.0]
    lines = [header(corner, "pump charge"), "Vout out 0 {vdd/2}"]
    lines += [pulse_source("up", 0, up_times, False), pulse_source("upb", 0, up_times, True),
              pulse_source("dn", 0, dn_times, False), pulse_source("dnb", 0, dn_times, True)]
    for net in ("up", "upb", "dn", "dnb"):
        lines += driven(net)
    for mode, hi, enable in (("bypass", 1, 1), ("ta", 0, 1), ("off", 1, 0)):
        lines += [level("hi_" + mode, hi), level("en_" + mode, enable)]
        lines += pump(mode, "up", "upb", "dn", "dnb", "hi_" + mode, "en_" + mode, "o_" + mode)
        lines.append("Vm_%s out o_%s 0" % (mode, mode))
    names = " ".join("i(vm_%s)" % mode for mode in ("bypass", "ta", "off"))
    lines += [".tran 1p 4n 0 1p", ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata charge_%s.txt v(up) v(dn) %s" % (corner, names), ".endc", ".end", ""]
    return "\n".join(lines)


def preset_deck(corner, start):
    # One filter a deck, because two opposite .ic sets in one deck fail the first
    # step at ff, as does an .ic at vdd itself, so the high start is 0.95 vdd.
    # Steps above 20 ps fail at ff as preset_en rises.
    _, vdd, _, _, _ = CORNERS[corner]
    lines = [header(corner, "filter preset"),
             "Vpre pre_src 0 pwl(0 0 %gn 0 %gn {vdd})" % (PRESET_START_NS, PRESET_START_NS + 0.1),
             "Xpre 0 vdd pre_src preset_en BUFx2_ASAP7_75t_R",
             "Vlf vlf 0 {vdd}",
             level("idle", False), level("idle_b", True), level("hi", True), level("enable", False)]
    lines += pump("lf", "idle", "idle_b", "idle", "idle_b", "hi", "enable", "vctrl")
    lines += ["Xlf vlf 0 vctrl preset_en lf",
              ".ic v(vctrl)=%g v(xlf.zero)=%g" % (start * vdd, start * vdd),
              ".tran %s 260n 0 %s" % (PRESET_STEP, PRESET_STEP),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let preset = -i(vlf)",
              "meas tran preset_current avg preset from=230n to=260n",
              "wrdata preset_%s_%d.txt v(vctrl) v(xlf.zero)" % (corner, round(100 * start)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def leak_deck(corner):
    _, vdd, _, _, _ = CORNERS[corner]
    step = (vdd - 0.4) / 2
    lines = [header(corner, "leakage"), "Vctl ctl 0 {vdd/2}",
             "Vm_lf ctl v_lf 0", "Xlf vdd 0 v_lf preset_off lf",
             level("preset_off", False), level("idle", False), level("idle_b", True),
             level("hi", True), level("enable", False)]
    lines += pump("off", "idle", "idle_b", "idle", "idle_b", "hi", "enable", "v_cp")
    lines += ["Vm_cp ctl v_cp 0", ".control", "set wr_singlescale", "set wr_vecnames",
              "dc vctl 0.2 %.6f %.6f" % (vdd - 0.2 + step / 10, step),
              "wrdata leak_%s.txt i(vm_lf) i(vm_cp)" % corner, ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}

    def run(self, name, deck, corner):
        (self.folder / (name + ".sp")).write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[corner] = self.cpu.get(corner, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = done.stdout + done.stderr
        (self.folder / (name + ".log")).write_text(log)
        if done.returncode != 0:
            raise CheckError("ngspice exited with %d on %s" % (done.returncode, name))
        try:
            check_log(log)
        except CheckError as fault:
            raise CheckError("%s: %s" % (name, fault)) from None
        return log

    def table(self, name):
        path = self.folder / name
        if not path.exists():
            raise CheckError("ngspice wrote no %s" % name)
        return read_table(path.read_text())


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise CheckError("no vector %s in the data" % name)


def check_bias(runner, corner):
    log = runner.run("bias_" + corner, bias_deck(corner), corner)
    found = measures(log, ["unit_n_end", "unit_p_end", "supply_end"])
    wave = runner.table("bias_%s.txt" % corner)
    unit_n, unit_p = found["unit_n_end"] * 1e6, found["unit_p_end"] * 1e6
    started = unit_n > 5.0 and unit_p > 5.0
    figures = {"bias_start": "yes" if started else "no", "bias_n_ua": unit_n, "bias_p_ua": unit_p,
               "bias_supply_ua": found["supply_end"] * 1e6}
    if started:
        times, values = wave["time"], column(wave, "unit_n")
        figures["bias_start_ns"] = 1e9 * settle_time(times, values, values[-1], 0.05 * values[-1], 0.0)
    return figures


def pump_currents(runner, corner):
    runner.run("dc_" + corner, dc_deck(corner), corner)
    table = runner.table("dc_%s.txt" % corner)
    if len(table[next(iter(table))]) != 3:
        raise CheckError("pump sweep did not give three points")
    currents = {}
    for mode in MODES:
        # the ammeter current is the current drawn from the pump output
        up = [-1e6 * value for value in column(table, "i(vm_%s_up)" % mode)]
        down = [1e6 * value for value in column(table, "i(vm_%s_dn)" % mode)]
        currents[mode] = (up, down)
    return currents


def current_figures(currents):
    figures = {}
    for mode, (up, down) in currents.items():
        for k, point in enumerate(POINTS):
            figures["%s.up_ua.%s" % (mode, point)] = up[k]
            figures["%s.dn_ua.%s" % (mode, point)] = down[k]
            figures["%s.mismatch_pct.%s" % (mode, point)] = mismatch_pct(up[k], down[k])
        figures["%s.window_dev_pct" % mode] = worst_abs(
            [deviation_pct(value, side[1]) for side in (up, down) for value in side])
        figures["%s.mismatch_worst_pct" % mode] = worst_abs(mismatch_pct(a, b) for a, b in zip(up, down))
    return figures


def check_charge(runner, corner, currents):
    runner.run("charge_" + corner, charge_deck(corner), corner)
    wave = runner.table("charge_%s.txt" % corner)
    times = wave["time"]
    _, vdd, _, _, _ = CORNERS[corner]
    figures = {"pulse_up_ps": 1e12 * pulse_width(times, column(wave, "v(up)"), vdd / 2),
               "pulse_dn_ps": 1e12 * pulse_width(times, column(wave, "v(dn)"), vdd / 2)}
    for mode in ("bypass", "ta", "off"):
        current = [-value for value in column(wave, "i(vm_%s)" % mode)]
        base = integrate(times, current, 0.2e-9, 0.8e-9) / 0.6e-9
        charge = {}
        for label, begin in (("up", 0.8e-9), ("dn", 1.8e-9), ("net", 2.8e-9)):
            charge[label] = 1e15 * (integrate(times, current, begin, begin + 1e-9) - base * 1e-9)
        if mode == "off":
            figures["off.q_fc"] = worst_abs(charge.values())
            continue
        figures["%s.q_up_fc" % mode] = charge["up"]
        figures["%s.q_dn_fc" % mode] = charge["dn"]
        figures["%s.q_net_fc" % mode] = charge["net"]
        figures["%s.spe_ps" % mode] = phase_error_ps(charge["net"], currents[mode][0][1])
    return figures


def check_preset(runner, corner):
    _, vdd, _, _, _ = CORNERS[corner]
    settle, current = [], []
    for start in (0.0, 0.95):
        name = "preset_%s_%d" % (corner, round(100 * start))
        log = runner.run(name, preset_deck(corner, start), corner)
        current.append(measures(log, ["preset_current"])["preset_current"])
        wave = runner.table(name + ".txt")
        settle += [settle_time(wave["time"], column(wave, node), vdd / 2, PRESET_TOLERANCE, PRESET_START_NS * 1e-9)
                   for node in ("v(vctrl)", "v(xlf.zero)")]
    return {"preset_settle_ns": 1e9 * max(settle), "preset_ma": 1e3 * max(current)}


def check_leak(runner, corner):
    runner.run("leak_" + corner, leak_deck(corner), corner)
    table = runner.table("leak_%s.txt" % corner)
    return {"lf_leak_na": 1e9 * worst_abs(column(table, "i(vm_lf)")),
            "cp_off_leak_na": 1e9 * worst_abs(column(table, "i(vm_cp)"))}


def show(name, value):
    text = value if isinstance(value, str) else ("%.4g" % value)
    print("%s = %s" % (name, text))


def main(arguments):
    parser = argparse.ArgumentParser(description="bias, cp and lf design check")
    parser.add_argument("--run", default="/tmp/cp/run", help="run folder")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args(arguments)
    unknown = [corner for corner in options.corners if corner not in CORNERS]
    if unknown:
        sys.exit("unknown corner: " + ", ".join(unknown))

    folder = Path(options.run)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), "bias", "cp", "lf"], check=True)
    subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(folder / "kit.spice"), *KIT_CELLS],
                   check=True)
    for cell in ("bias", "cp", "lf"):
        show("devices.%s" % cell, "%d" % device_count((ROOT / "build" / "netlist" / (cell + ".spice")).read_text()))

    runner = Runner(folder)
    typical = None
    try:
        if "tt" not in options.corners:
            typical = pump_currents(runner, "tt")["bypass"][0][1]
        for corner in options.corners:
            figures = check_bias(runner, corner)
            currents = pump_currents(runner, corner)
            if corner == "tt":
                typical = currents["bypass"][0][1]
            figures.update(current_figures(currents))
            figures["icp_r1_norm"] = product_norm(currents["bypass"][0][1], CORNERS[corner][3], typical)
            figures.update(check_charge(runner, corner, currents))
            figures.update(check_preset(runner, corner))
            figures.update(check_leak(runner, corner))
            for name, value in figures.items():
                show("%s.%s" % (corner, name), value)
            show("%s.cpu_s" % corner, runner.cpu[corner])
            sys.stdout.flush()
    except CheckError as fault:
        print("cp_check failed: %s" % fault, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
