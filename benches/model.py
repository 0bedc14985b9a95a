#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    block fits and the real-number model at one corner
# ------------------------------------------------------------------------------
"""Model bench: block fits at the sign-off corner, then the model around the RTL.

The loop bench imports these functions, whose names stay fixed:

    fit_blocks(folder, environ=None, ratios=RATIOS)   fit dict from runs in folder at the SIGNOFF_ corner
    fit_source(fit)                                   where a fit came from, for fit_text
    fit_text(fit, source)                             snepll_fit.svh text of a fit dict
    build(folder, include, harness)                   Verilator binary: "lock", "bandwidth" or a .sv path
                                                      whose top module is named as the file
    run(binary, arguments)                            stdout of one run, arguments as +key=value

Each raises ModelError when a run fails or a measurement is missing.

MODEL_FIT_ONLY=1 in the environment stops main() after the fit file,
MODEL_FIT_FROM=PATH takes the fit from a fit.json of an earlier run at the
same corner instead of fitting again, MODEL_PARALLEL=N sets how many runs
go at once (3 unless set) and MODEL_SERVICE_OFFSET_V moves the outer
bandwidth points from 0.1 V either side of the window centre.
MODEL_SEED_EXTREMES=1 adds the pump seed run to the fit and sweeps each
mode at the pump current's seed extremes as well.
"""
import hashlib
import importlib.util
import json
import math
import os
import re
import resource
import shutil
import string
import subprocess
import sys
import textwrap
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import kitcells, measure, ngspice, transfer, units  # noqa: E402

BLOCKS = ["ref_source", "ta_model", "pfd_model", "pump_model", "lf_model", "ring_model", "divider_model",
          "lockdet_model", "duty_model", "track_model", "snepll_model"]
HARNESSES = {"lock": "model_lock", "bandwidth": "model_bandwidth"}
RATIOS           = (16, 20, 22)
FREF_GHZ         = 0.3125
AMPLITUDE_PS     = 5.0
SETTLE_NS        = 500.0     # least wait at each modulation frequency, one period below 2 MHz
BANDWIDTH_LIMITS = (4.0, 14.0)
SERVICE_OFFSET_V = 0.1       # largest vctrl offset from the window centre after a band choice
WALK_LIMIT_V     = 0.001     # vctrl's largest move over a modulation sweep
CLASSICAL_GAP    = 0.10      # bandwidth against the continuous loop on the local slope
WINDOW_EDGE_V    = 0.2
PARALLEL         = int(os.environ.get("MODEL_PARALLEL", "3"))   # ngspice runs and model runs at once
TRACK_EDGE_V     = 0.1       # vtrack from each rail, the tracking path's range
TRACK_STEPS      = 7         # vtrack samples over the range, odd so that the preset is one
RING_PIECES      = 50        # model table steps a survey interval, 1 mV at 0.7 V

# Figures the bench does not measure, typed near the schematic at tt
TYPED = {"tick_ns": 0.005, "refbuf_ns": 0.02, "ref_clk_ns": 0.02, "div_clk_ns": 0.02, "lf_preset_ns": 12.0,
         "duty_offset_pct": 1.0, "duty_decide_ns": 0.1}

# Detector time constant a corner, typed from benches/dutydet_settle.py: the one
# pole that reaches 0.1% of duty after the trim's longest step in the time
# that the settling check measures on the schematic
DUTY_FILTER_NS = {"tt": 9.0, "ss": 14.0, "ff": 5.0}
DUTY_FIT_GHZ   = 6.25

# ------------------------------------------------------------------------------
# Pump deck
# ------------------------------------------------------------------------------
#                      legs  up  dn  enable
PUMP_STATES = {"ta_up":       (0, 1, 0, 1),
               "ta_dn":       (0, 0, 1, 1),
               "ta_idle":     (0, 0, 0, 1),
               "bypass_up":   (1, 1, 0, 1),
               "bypass_dn":   (1, 0, 1, 1),
               "bypass_idle": (1, 0, 0, 1),
               "off":         (1, 0, 0, 0)}
PUMP_START_NS   = 400.0
PUMP_PLATEAU_NS = 30.0
PUMP_AVERAGE_NS = 8.0

# Start-up deck: up pulses of a lock-in error in the first cycles after
# pump_en and in one late cycle, whose charge is taken as settled
STARTUP_ENABLE_NS = 400.0
STARTUP_PULSE_PS  = 30.0
STARTUP_EDGE_PS   = 10.0
STARTUP_CYCLES    = (0, 1, 2, 3, 4, 5, 15)
STARTUP_STEP_NS   = 0.1
SETTLE_TAUS_NS    = (0.01, 1000.0, 801)     # time constants tried, log spaced

# TA input offsets (ps): the ta bench's sweep thinned to what the transfer
# table needs. 60 and 100 ps put a point past the knee at ss, whose linear
# range reaches 60 ps, and the ends at 200 ps set the spread.
TA_SIDE_PS    = [2, 5, 10, 15, 20, 25, 30, 40, 50, 60, 100, 200]
TA_OFFSETS_PS = [-dt for dt in reversed(TA_SIDE_PS)] + [0] + TA_SIDE_PS
TA_KNEE_SLOPE = 0.05     # past the knee every chord of the curve has a slope within this of 1

# Lock-detector window sweeps at the PFD (ps): coarse, then around each edge
WINDOW_COARSE_PS = (24.0, 108.0, 12.0)
WINDOW_FINE_PS   = (6.0, 3.0)

PUMP_KIT    = ["BUFx2_ASAP7_75t_R"]
LOCKDET_KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
DIVIDER_KIT = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]


class ModelError(Exception):
    pass


# ngspice CPU seconds by fit, for the bench's own accounting
COSTS = {}
COSTS_LOCK = threading.Lock()


def charge(part, seconds):
    with COSTS_LOCK:
        COSTS[part] = COSTS.get(part, 0.0) + seconds


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu_seconds():
    """CPU time of this process and every child it has waited for (ngspice, Verilator, the model)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def corner_environment(environ=None):
    """Paths and corner values that signoff sets for a command bench."""
    environ = os.environ if environ is None else environ
    found = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("folder", "SIGNOFF_DIR")):
        if not environ.get(name):
            raise ModelError(f"{name} is not set")
        found[key] = Path(environ[name]).resolve()
    for key in ("vdd", "temp", "rscale", "cscale", "cwire"):
        name = f"SIGNOFF_{key.upper()}"
        try:
            found[key] = float(environ[name])
        except KeyError:
            raise ModelError(f"{name} is not set") from None
        except ValueError:
            raise ModelError(f"{name} is not a number: {environ[name]!r}") from None
    found["name"] = environ.get("SIGNOFF_CORNER", "corner")
    for key in ("header", "netlist"):
        if not found[key].exists():
            raise ModelError(f"missing {found[key]}")
    return found


def kit_file(netlist, folder, cells):
    return kitcells.kit_file(netlist, folder, cells, ModelError)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_band(corner, folder, kit, band):
    """Frequencies (GHz) of one band at the tuning bench's vctrl points."""
    tuning = bench_module("tuning")
    points = tuning.sweep_points(corner["vdd"])
    try:
        sweep, seconds = tuning.simulate(band, corner["header"], corner["netlist"], kit, corner["vdd"], points, folder)
        charge("ring", seconds)
    except tuning.MeasureError as error:
        raise ModelError(f"ring: {error}") from None
    return [frequency / 1e9 for frequency, _ in sweep]


def nearest_index(points, value):
    return min(range(len(points)), key=lambda index: abs(points[index] - value))


def band_step(rows, points, centre):
    """Mean frequency ratio of one band to the next slower one, at mid-window."""
    index = nearest_index(points, centre)
    bands = sorted(rows)
    ratios = [(rows[a][index] / rows[b][index]) ** (1.0 / (b - a)) for a, b in zip(bands, bands[1:])]
    if not ratios:
        raise ModelError("the band step needs two measured bands")
    step = math.exp(sum(math.log(ratio) for ratio in ratios) / len(ratios))
    if step <= 1.0:
        raise ModelError(f"band frequencies do not fall with the band code (step {step:.4f})")
    return step


def ring_slopes(points, row):
    """Slopes (GHz/V) at the survey points of a monotone cubic through them.

    An inner point takes the slope of the parabola through it and its two
    neighbours, and an end point that of the parabola through it and the
    next two. A slope is then zero where it or the chords beside it change
    sign and at most three times the smaller chord beside it, which keeps
    every piece monotone (Fritsch and Carlson).
    """
    if len(points) != len(row) or len(points) < 3:
        raise ModelError(f"ring table: {len(points)} points against {len(row)} frequencies, at least 3 needed")
    widths = [high - low for low, high in zip(points, points[1:])]
    if min(widths) <= 0:
        raise ModelError("ring table: the survey points do not rise")
    chords = [(f_high - f_low) / width for f_low, f_high, width in zip(row, row[1:], widths)]

    def limited(slope, before, after):
        if before * after <= 0 or slope * after <= 0:
            return 0.0
        return math.copysign(min(abs(slope), 3.0 * min(abs(before), abs(after))), slope)

    first = ((2 * widths[0] + widths[1]) * chords[0] - widths[0] * chords[1]) / (widths[0] + widths[1])
    last = ((2 * widths[-1] + widths[-2]) * chords[-1] - widths[-1] * chords[-2]) / (widths[-1] + widths[-2])
    slopes = [limited(first, chords[0], chords[0])]
    for k in range(1, len(points) - 1):
        inner = (widths[k] * chords[k - 1] + widths[k - 1] * chords[k]) / (widths[k - 1] + widths[k])
        slopes.append(limited(inner, chords[k - 1], chords[k]))
    slopes.append(limited(last, chords[-1], chords[-1]))
    return slopes


def hermite(points, row, slopes, volts):
    """The cubic through the survey points at volts, inside the survey."""
    if not points[0] <= volts <= points[-1]:
        raise ModelError(f"ring table: {volts:.4f} V lies outside the survey")
    k = 0
    while volts > points[k + 1]:
        k += 1
    width = points[k + 1] - points[k]
    t = (volts - points[k]) / width
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * row[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
            + (3 * t ** 2 - 2 * t ** 3) * row[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])


def fine_table(points, rows, pieces=RING_PIECES):
    """The model's ring table: each band's cubic at pieces steps a survey interval.

    The model takes the table as linear between its points, so the slope
    that the loop sees changes by about 1% from one step to the next instead
    of jumping at each survey point, and the survey frequencies stay exact.
    One point more at each end, a survey step out along the end chord, keeps
    the model's ring beyond the window on the straight line it had before.
    """
    fine = [low + (high - low) * step / pieces for low, high in zip(points, points[1:]) for step in range(pieces)]
    fine.append(points[-1])
    outer = [2 * points[0] - points[1], 2 * points[-1] - points[-2]]
    table = []
    for row in rows:
        slopes = ring_slopes(points, row)
        values = [hermite(points, row, slopes, volts) for volts in fine]
        table.append([2 * row[0] - row[1]] + values + [2 * row[-1] - row[-2]])
    return [outer[0]] + fine + [outer[1]], table


def filled_rows(rows, points, centre):
    """Eight rows: measured bands as measured, the others scaled from the nearest by the band step."""
    step = band_step(rows, points, centre)
    filled = []
    for band in range(8):
        nearest = min(rows, key=lambda measured: (abs(measured - band), measured))
        filled.append([value * step ** (nearest - band) for value in rows[nearest]])
    return filled


def nearest_pair(rows, points, centre, target):
    """First band of the adjacent pair whose mid-window frequencies straddle target most evenly.

    N fref must lie inside the control window of some band, or the pair
    would mean nothing.
    """
    index = nearest_index(points, centre)
    low = min(min(row) for row in rows)
    high = max(max(row) for row in rows)
    if not low <= target <= high:
        raise ModelError(f"{target:.3f} GHz lies outside the tuning range ({low:.3f} to {high:.3f} GHz)")
    middle = [math.sqrt(rows[band][index] * rows[band + 1][index]) for band in range(len(rows) - 1)]
    return min(range(len(middle)), key=lambda band: abs(math.log(target / middle[band])))


def bands_needed(rows, points, centre, ratios=RATIOS):
    """The two bands around each N fref at mid-window, from measured or scaled rows."""
    filled = filled_rows(rows, points, centre)
    needed = set()
    for ratio in ratios:
        band = nearest_pair(filled, points, centre, ratio * FREF_GHZ)
        needed |= {band, band + 1}
    return needed


# ------------------------------------------------------------------------------
# Tracking path
# ------------------------------------------------------------------------------

def track_points(vdd):
    low, high = TRACK_EDGE_V, vdd - TRACK_EDGE_V
    return [low + (high - low) * k / (TRACK_STEPS - 1) for k in range(TRACK_STEPS)]


def track_ratios(frequencies):
    """Frequencies against vtrack as ratios to the middle one, which is at the preset."""
    if len(frequencies) != TRACK_STEPS:
        raise ModelError(f"ring against vtrack: {len(frequencies)} points, not {TRACK_STEPS}")
    if any(a >= b for a, b in zip(frequencies, frequencies[1:])):
        raise ModelError("ring against vtrack: frequency does not rise with vtrack")
    middle = frequencies[TRACK_STEPS // 2]
    return [value / middle for value in frequencies]


def ring_track(corner, folder, kit, band):
    """Ratios of the ring's frequency at the window centre against vtrack, in one band."""
    hold = bench_module("band_hold")
    vdd = corner["vdd"]
    steps = [(band, vdd / 2, volts) for volts in track_points(vdd)]
    paths = {"header": corner["header"], "netlist": corner["netlist"], "kit": kit}
    try:
        found, seconds = hold.simulate("ring_track", steps, corner["temp"], paths, vdd, Path(folder))
        charge("ring_track", seconds)
    except hold.MeasureError as error:
        raise ModelError(f"ring against vtrack: {error}") from None
    return track_ratios(found)


def track_band(rows, points, centre, ratio=20):
    """The band whose mid-window frequency is nearest N fref at the middle ratio."""
    filled = filled_rows(rows, points, centre)
    index = nearest_index(points, centre)
    target = ratio * FREF_GHZ
    return min(range(8), key=lambda band: abs(math.log(filled[band][index] / target)))


def track_fit(corner, folder):
    """The leaf's transconductor and integrator from the tracking path check."""
    check = bench_module("track_check")
    vdd = corner["vdd"]
    try:
        found, seconds = check.measure(corner["header"], corner["netlist"], vdd, corner["cscale"], Path(folder),
                                       corner["name"])
        charge("track", seconds)
    except check.MeasureError as error:
        raise ModelError(f"tracking path: {error}") from None
    return track_values(found, vdd, check.TRACK_EDGE, check.SETTLED)


def track_values(found, vdd, start_v, settled_v):
    """Model parameters from the check's figures.

    The check times the preset from start_v to within settled_v of vref,
    and the model takes that settling as one exponential.
    """
    tail = 0.5 * (found["source_na"] + found["sink_na"]) * 1e-9
    if tail <= 0 or found["gm_ns"] <= 0:
        raise ModelError(f"tracking path: tail {tail:.3g} A and gm {found['gm_ns']:.3g} nS must be positive")
    if found["integrator_pf"] <= 0 or found["preset_ns"] <= 0:
        raise ModelError("tracking path: the integrator and the preset time must be positive")
    return {"track_tail_a": tail, "track_gm_s": found["gm_ns"] * 1e-9, "track_c_f": found["integrator_pf"] * 1e-12,
            "track_centre_v": vdd / 2 + found["offset_mv"] * 1e-3, "track_low_v": TRACK_EDGE_V,
            "track_high_v": vdd - TRACK_EDGE_V, "track_preset_v": vdd / 2,
            "track_preset_ns": found["preset_ns"] / math.log((vdd / 2 - start_v) / settled_v)}


# ------------------------------------------------------------------------------
# TA
# ------------------------------------------------------------------------------

def ta_delays(table, gain):
    """Fast and slow chain delays (ns) from the transfer curve past its knee.

    Past the linear range an edge runs wholly fast and the other wholly slow,
    so y = dt + (slow - fast) there and the curve runs parallel to dt. The
    knee is the first sampled offset from which every later chord, on both
    sides, has a slope within TA_KNEE_SLOPE of 1. The fast delay is that
    offset and slow - fast is y - |dt| there, so the model's line past the
    knee starts on the measured curve and has no step.
    """
    ordered = sorted(table)
    if not ordered or ordered[0][0] >= 0 or ordered[-1][0] <= 0:
        raise ModelError("the TA curve holds no offsets of both signs")
    side = {dt: y for dt, y in ordered}
    sizes = sorted(abs(dt) for dt in side if dt > 0 and -dt in side)
    if not sizes:
        raise ModelError("the TA curve holds no offset sampled both ways")
    excess = {size: ((side[size] - size), (-side[-size] - size)) for size in sizes}
    spread = sum(excess[sizes[-1]]) / 2
    if gain <= 1 or spread <= 0:
        raise ModelError(f"the TA curve gives no chain delays (gain {gain:.3f}, spread {spread:.1f} ps)")

    knee = sizes[-1]
    for inner, outer in zip(reversed(sizes[:-1]), reversed(sizes[1:])):
        slopes = [1 + (far - near) / (outer - inner) for near, far in zip(excess[inner], excess[outer])]
        if any(abs(slope - 1) > TA_KNEE_SLOPE for slope in slopes):
            break
        knee = inner
    if knee == sizes[-1]:
        raise ModelError(f"the TA curve runs parallel to dt only at its far ends ({sizes[-1]} ps), "
                         f"so no sampled offset lies past the knee")
    fast = knee
    slow = fast + sum(excess[knee]) / 2
    return fast * 1e-3, slow * 1e-3


def ta_run(corner, folder, kind):
    ta = bench_module("ta")
    includes = [corner["header"], corner["netlist"], ROOT / "spice" / "ta.spice"]
    offsets, enable = (TA_OFFSETS_PS, 1) if kind == "gain" else (ta.BYPASS_PS, 0)
    try:
        table, latency, _, seconds = ta.simulate(f"ta_{kind}", offsets, enable, includes, folder)
        charge("ta", seconds)
    except (ta.BenchError, ngspice.SimulationError) as error:
        raise ModelError(f"ta {kind}: {error}") from None
    return table, latency


def ta_fit(gain_run, bypass_run):
    ta = bench_module("ta")
    (table, latency), (bypass, _) = gain_run, bypass_run
    gain = ta.transfer_figures(table)["gain"]
    fast, slow = ta_delays(table, gain)
    if latency * 1e-3 <= slow:
        raise ModelError(f"the TA's latency {latency:.1f} ps is no longer than its slow chain {slow * 1e3:.1f} ps")
    return {"ta_gain": gain, "ta_dt_ps": [float(dt) for dt, _ in table], "ta_y_ps": [y for _, y in table],
            "ta_fast_ns": fast, "ta_slow_ns": slow, "ta_bypass_ns": fast,
            "ta_bypass_offset_ns": ta.lookup(bypass, 0) * 1e-3, "ta_base_ns": latency * 1e-3 - slow}


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def pump_points(vdd):
    centre = vdd / 2
    points = [0.0, 0.05, 0.1, WINDOW_EDGE_V, centre - SERVICE_OFFSET_V, centre, centre + SERVICE_OFFSET_V,
              vdd - WINDOW_EDGE_V, vdd - 0.1, vdd - 0.05, vdd]
    return sorted({round(point, 6) for point in points})


def plateau_spans(count):
    """(start, stop) in ns of each plateau's averaging span."""
    spans = []
    for index in range(count):
        stop = PUMP_START_NS + (index + 1) * PUMP_PLATEAU_NS - 1.0
        spans.append((stop - PUMP_AVERAGE_NS, stop))
    return spans


def pump_deck(corner, kit, points, data):
    pairs = [f"0 {points[0]:.4f}"]
    for index, point in enumerate(points):
        begin = PUMP_START_NS + index * PUMP_PLATEAU_NS
        pairs += [f"{begin:g}n {point:.4f}", f"{begin + PUMP_PLATEAU_NS - 1:g}n {point:.4f}"]

    lines = []
    for tag, (legs, up, down, enable) in PUMP_STATES.items():
        levels = {"u": up, "ub": 1 - up, "d": down, "db": 1 - down, "hi": legs, "en": enable}
        for name, high in levels.items():
            lines.append(f"Xb_{name}_{tag} 0 vdd {'high' if high else 'low'} {name}_{tag} BUFx2_ASAP7_75t_R")
        lines += [f"Xbias_{tag} vdd 0 icp_{tag} ild_{tag} itrack_{tag} bias",
                  f"Vild_{tag} ild_{tag} ild_load_{tag} 0",
                  f"Nld_{tag} ild_load_{tag} ild_load_{tag} 0 0 nmos_lvt l=40n nfin=8",
                  f"Ntr_{tag} itrack_{tag} itrack_{tag} 0 0 nmos_rvt l=40n nfin=32",
                  f"Xcp_{tag} vdd 0 icp_{tag} u_{tag} ub_{tag} d_{tag} db_{tag} hi_{tag} en_{tag} o_{tag} cp",
                  f"Vm_{tag} out o_{tag} 0",
                  f"Cw_icp_{tag} icp_{tag} 0 {{cwire}}",
                  f"Cw_ild_{tag} ild_{tag} 0 {{cwire}}", ""]
    vectors = " ".join([f"i(vm_{tag})" for tag in PUMP_STATES] + ["i(vild_ta_up)"])
    template = string.Template((ROOT / "benches" / "model_pump.sp").read_text())
    return template.substitute(header=corner["header"], netlist=corner["netlist"], kit=kit,
                               plateaus=" ".join(pairs), pumps="\n".join(lines), data=data, vectors=vectors,
                               stop=f"{PUMP_START_NS + len(points) * PUMP_PLATEAU_NS:g}n")


def pump_tables(waves, points):
    """Current into vctrl (A) by state at each point, and the lock detector's bias current."""
    spans = [(start * 1e-9, stop * 1e-9) for start, stop in plateau_spans(len(points))]
    try:
        time = measure.vector(waves, "time")
        mean = lambda name: [measure.average(time, measure.vector(waves, name), *span) for span in spans]
        into = {tag: [-value for value in mean(f"i(vm_{tag})")] for tag in PUMP_STATES}
        iref = mean("i(vild_ta_up)")
    except measure.MeasureError as error:
        raise ModelError(f"pump table: {error}") from None
    centre = nearest_index(points, points[-1] / 2)
    fit = {"pump_vctrl_v": list(points),
           "pump_up_a": [into["ta_up"], into["bypass_up"]],
           "pump_dn_a": [[-value for value in into["ta_dn"]], [-value for value in into["bypass_dn"]]],
           "pump_idle_a": [into["ta_idle"], into["bypass_idle"]],
           "pump_off_a": into["off"],
           "lockdet_iref_a": iref[centre]}
    for mode, row in enumerate(("ta", "bypass")):
        for side in ("up", "dn"):
            value = fit[f"pump_{side}_a"][mode][centre]
            if not value > 0:
                raise ModelError(f"{row} {side} current at mid-window is {value * 1e6:.3g} uA")
    ratio = fit["pump_dn_a"][1][centre] / fit["pump_dn_a"][0][centre]
    if not 2.0 < ratio < 8.0:
        raise ModelError(f"four legs give {ratio:.2f} times one leg")
    if not fit["lockdet_iref_a"] > 1e-6:
        raise ModelError(f"the bias gives the lock detector {fit['lockdet_iref_a'] * 1e6:.3g} uA")
    return fit


def unit_cells(corner, folder):
    """The corner with its leaf cells' parallel units merged (tools/units.py), for the unseeded pump decks."""
    try:
        return corner | {"netlist": units.merged_file(corner["netlist"], folder, "benches/model.py")}
    except units.UnitError as error:
        raise ModelError(f"unit merge: {error}") from None


def pump_run(corner, folder):
    corner = unit_cells(corner, folder)
    kit = kit_file(corner["netlist"], folder, PUMP_KIT)
    points = pump_points(corner["vdd"])
    data = folder / "pump.txt"
    data.unlink(missing_ok=True)
    try:
        charge("pump", ngspice.run(pump_deck(corner, kit, points, data), folder, "pump")[1])
        return pump_tables(measure.read_wrdata(data), points)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise ModelError(f"pump: {error}") from None


# ------------------------------------------------------------------------------
# Pump start-up
# ------------------------------------------------------------------------------

def startup_pulses(cycle_ns):
    """Pulse starts (ns): half a period after pump_en, as the logic writes it on a falling edge."""
    return [STARTUP_ENABLE_NS + (cycle + 0.5) * cycle_ns for cycle in STARTUP_CYCLES]


def startup_deck(corner, kit, data):
    cycle_ns = 1.0 / FREF_GHZ
    width, edge = STARTUP_PULSE_PS * 1e-3, STARTUP_EDGE_PS * 1e-3
    up, up_b, marks = ["0 0"], ["0 {vdd}"], []
    for start in startup_pulses(cycle_ns):
        times = (start, start + edge, start + width, start + width + edge)
        up += [f"{times[0]:.4f}n 0", f"{times[1]:.4f}n {{vdd}}", f"{times[2]:.4f}n {{vdd}}", f"{times[3]:.4f}n 0"]
        up_b += [f"{times[0]:.4f}n {{vdd}}", f"{times[1]:.4f}n 0", f"{times[2]:.4f}n 0", f"{times[3]:.4f}n {{vdd}}"]
        marks += [start - 0.005 + 0.001 * step for step in range(round(STARTUP_PULSE_PS) + 70)]
    marks += [STARTUP_ENABLE_NS - 0.005 + 0.001 * step for step in range(60)]
    grid = ["0 0"] + [f"{mark:.4f}n 0" for mark in sorted({round(mark, 4) for mark in marks})]
    stop = startup_pulses(cycle_ns)[-1] + cycle_ns
    template = string.Template((ROOT / "benches" / "model_startup.sp").read_text())
    return template.substitute(header=corner["header"], netlist=corner["netlist"], kit=kit,
                               enable=f"{STARTUP_ENABLE_NS:g}n 0 {STARTUP_ENABLE_NS + edge:.4f}n",
                               up=" ".join(up), up_b=" ".join(up_b), grid=" ".join(grid), data=data,
                               stop=f"{stop:.4f}n", step=f"{STARTUP_STEP_NS:g}n")


def cycle_charges(waves, starts_ns, cycle_ns):
    """Charge (C) into vctrl over one period around each pulse, from 0.5 ns before it."""
    try:
        time = measure.vector(waves, "time")
        into = -measure.vector(waves, "i(vm)")
        return [measure.average(time, into, (start - 0.5) * 1e-9, (start - 0.5 + cycle_ns) * 1e-9) * cycle_ns * 1e-9
                for start in starts_ns]
    except measure.MeasureError as error:
        raise ModelError(f"pump start-up: {error}") from None


def settle_constant(delays_ns, ratios):
    """Time constant (ns) of 1 - exp(-t / tau) nearest the charge ratios, 0 when they are full from the start."""
    if len(delays_ns) != len(ratios) or len(ratios) < 2:
        raise ModelError(f"pump start-up: {len(delays_ns)} delays against {len(ratios)} charge ratios")
    delays, ratios = [float(value) for value in delays_ns], [float(value) for value in ratios]
    if not all(math.isfinite(value) for value in delays + ratios):
        raise ModelError("pump start-up: a charge ratio or delay is not a number")
    if any(value <= 0 for value in delays):
        raise ModelError("pump start-up: a pulse before pump_en")
    low, high, count = SETTLE_TAUS_NS
    taus = [0.0] + [low * (high / low) ** (step / (count - 1)) for step in range(count)]
    error = lambda tau: sum((ratio - (1.0 - math.exp(-delay / tau) if tau > 0 else 1.0)) ** 2
                            for delay, ratio in zip(delays, ratios))
    best = min(taus, key=error)
    if best >= high:
        raise ModelError(f"pump start-up: the charge does not settle (ratios {', '.join(f'{r:.3f}' for r in ratios)})")
    return best


def startup_fit(charges, starts_ns):
    """pump_settle_ns and each early cycle's share of the settled charge, the start-up deck's last cycle."""
    settled = charges[-1]
    if not settled > 0:
        raise ModelError(f"pump start-up: the settled up charge is {settled * 1e15:.3g} fC")
    ratios = [value / settled for value in charges[:-1]]
    delays = [start - STARTUP_ENABLE_NS for start in starts_ns[:-1]]
    return {"pump_settle_ns": settle_constant(delays, ratios), "pump_settle_ratios": ratios}


def startup_run(corner, folder):
    corner = unit_cells(corner, folder)
    kit = kit_file(corner["netlist"], folder, PUMP_KIT)
    data = folder / "startup.txt"
    data.unlink(missing_ok=True)
    cycle_ns = 1.0 / FREF_GHZ
    starts = startup_pulses(cycle_ns)
    try:
        charge("startup", ngspice.run(startup_deck(corner, kit, data), folder, "startup")[1])
        return startup_fit(cycle_charges(measure.read_wrdata(data), starts, cycle_ns), starts)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise ModelError(f"pump start-up: {error}") from None


# ------------------------------------------------------------------------------
# PFD and lock detector
# ------------------------------------------------------------------------------

def lockdet_deck(check, name, corner, errors):
    text = check.deck(name, corner, corner["header"], errors)
    cells = ".include pfd.spice\n.include lockdet.spice"
    if cells not in text:
        raise ModelError("the PFD check's deck no longer includes pfd.spice and lockdet.spice")
    return text.replace(cells, f".include {corner['netlist']}")


def lockdet_simulate(check, corner, folder, name, errors):
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    charge("lockdet", ngspice.run(lockdet_deck(check, name, corner, errors), folder, name)[1])
    found = check.read_waves(waves, check.PROBES)
    return found, check.cycle_figures(found, errors, corner["vdd"])


def window_edges(check, figures):
    edges = {}
    for sign in (1, -1):
        chosen = [item for item in figures if item["error"] * sign > 0]
        edges[sign] = check.window_edge([abs(item["error"]) for item in chosen], [item["inside"] for item in chosen])
    return edges


def sample_delay(check, waves, errors, vdd):
    """Mean time from the first of up and dn to the flop's clock, over the zero-error cycles.

    The first cycle starts from initial conditions, where the detector's
    bias is still settling, so it is left out as in the PFD check.
    """
    level = vdd / 2
    clocks = check.crossings(waves["time"], waves["sample"], level, True)
    delays = []
    for index, (rise, error) in enumerate(zip(check.edge_times(len(errors)), errors)):
        if index == 0 or error != 0:
            continue
        low, high = rise - (1 - check.READ) * check.PERIOD, rise + check.READ * check.PERIOD
        first = min(check.pulse(waves["time"], waves[side], level, low, high)[0] for side in ("up", "dn"))
        clock = check.first_between(clocks, first, high)
        if clock is None:
            raise ModelError(f"no lock detector clock after the pulses at {rise * 1e12:.0f} ps")
        delays.append(clock - first)
    if not delays:
        raise ModelError("no zero-error cycle to time the lock detector")
    return sum(delays) / len(delays)


def lockdet_run(corner, folder):
    check = bench_module("pfd_check")
    kit_file(corner["netlist"], folder, LOCKDET_KIT)
    try:
        low, high, step = (value * 1e-12 for value in WINDOW_COARSE_PS)
        span, fine_step = (value * 1e-12 for value in WINDOW_FINE_PS)
        groups = {("nominal", sign): check.sweep(low, high, step) for sign in (1, -1)}
        errors, _ = check.group_plan(groups)
        errors = list(check.ZERO_ERRORS) + errors
        waves, coarse = lockdet_simulate(check, corner, folder, "lockdet_coarse", errors)
        pulses = check.pulse_summary(coarse[1:len(check.ZERO_ERRORS)])
        delay = sample_delay(check, waves, errors, corner["vdd"])
        edges = window_edges(check, coarse[len(check.ZERO_ERRORS):])

        fine_errors, _ = check.group_plan({("nominal", sign): check.sweep(edge - span, edge + span, fine_step)
                                           for sign, edge in edges.items()})
        _, fine = lockdet_simulate(check, corner, folder, "lockdet_fine", fine_errors)
        edges = window_edges(check, fine)
    except (check.CheckError, ngspice.SimulationError) as error:
        raise ModelError(f"lock detector: {error}") from None
    return {"pfd_reset_ns": pulses["reset_pulse_ps"] * 1e-3, "window_plus_ns": edges[1] * 1e9,
            "window_minus_ns": edges[-1] * 1e9, "lockdet_sample_ns": delay * 1e9}


# ------------------------------------------------------------------------------
# Divider and filter
# ------------------------------------------------------------------------------

def divider_run(corner, folder, ratio=20):
    check = bench_module("mmd_check")
    kit = kit_file(corner["netlist"], folder, DIVIDER_KIT)
    data = folder / "divider.txt"
    data.unlink(missing_ok=True)
    text = check.deck(corner["name"], corner, corner["header"], ratio * FREF_GHZ * 1e9, ratio, 1, False, kit, data)
    cell = str(check.ROOT / "build" / "netlist" / "div23.spice")
    if cell not in text:
        raise ModelError("the divider check's deck no longer includes div23.spice")
    text = text.replace(cell, str(corner["netlist"]))
    try:
        charge("divider", ngspice.run(text, folder, "divider")[1])
        time, fin, out, trigger, _, _ = check.read_data(data)
        level = corner["vdd"] / 2
        fin_rise, out_rise = check.crossings(time, fin, level, "rise"), check.crossings(time, out, level, "rise")
        check.checked_ratio(check.edge_counts(fin_rise, out_rise), ratio, 1)
        delays = check.trigger_delays(fin_rise, check.crossings(time, trigger, level, "rise"), out_rise[1:])
    except (check.CheckError, ngspice.SimulationError) as error:
        raise ModelError(f"divider: {error}") from None
    return {"divider_ns": float(delays.mean()) * 1e9}


def fit_filter(netlist, rscale, cscale, vdd):
    loop = bench_module("loop")
    try:
        values = loop.filter_values(Path(netlist).read_text(), rscale, cscale)
    except measure.MeasureError as error:
        raise ModelError(f"filter: {error}") from None
    return {"lf_r1_ohm": values["R1"], "lf_c1_f": values["C1"], "lf_c2_f": values["C2"], "lf_preset_v": vdd / 2}


# ------------------------------------------------------------------------------
# All fits
# ------------------------------------------------------------------------------

def fit_blocks(folder, environ=None, ratios=RATIOS):
    """Every block fit at the corner that the SIGNOFF_ environment gives, run in folder.

    At most PARALLEL ngspice runs go at once. The ring is measured in the
    bands around N fref for each N in ratios, and the other bands are scaled
    from their nearest measured band by the mean band step.
    """
    corner = corner_environment(environ)
    folder = Path(folder).resolve()
    parts = {name: folder / name for name in ("ring", "ta", "pump", "lockdet", "divider", "track", "startup", "duty")}
    for path in parts.values():
        path.mkdir(parents=True, exist_ok=True)
    centre = corner["vdd"] / 2
    tuning = bench_module("tuning")
    points = tuning.sweep_points(corner["vdd"])
    try:
        ring_kit = tuning.kit_file(corner["netlist"], parts["ring"])
    except tuning.MeasureError as error:
        raise ModelError(f"ring: {error}") from None

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        first = {band: pool.submit(ring_band, corner, parts["ring"], ring_kit, band) for band in (3, 4)}
        lockdet = pool.submit(lockdet_run, corner, parts["lockdet"])
        pump = pool.submit(pump_run, corner, parts["pump"])
        gain = pool.submit(ta_run, corner, parts["ta"], "gain")
        bypass = pool.submit(ta_run, corner, parts["ta"], "bypass")
        divider = pool.submit(divider_run, corner, parts["divider"])
        track = pool.submit(track_fit, corner, parts["track"])
        startup = pool.submit(startup_run, corner, parts["startup"])
        duty = pool.submit(duty_run, corner, parts["duty"])
        rows = {band: future.result() for band, future in first.items()}

        pump_fit = pump.result()
        for _ in range(3):
            missing = sorted(bands_needed(rows, points, centre, ratios) - rows.keys())
            if not missing:
                break
            more = {band: pool.submit(ring_band, corner, parts["ring"], ring_kit, band) for band in missing}
            rows.update({band: future.result() for band, future in more.items()})
        else:
            raise ModelError("the bands around N fref kept moving as they were measured")
        band = track_band(rows, points, centre)
        ring_track_ratios = pool.submit(ring_track, corner, parts["ring"], ring_kit, band)

        fit = dict(TYPED)
        fit["duty_filter_ns"] = duty_filter_ns(corner["name"])
        fit.update(pump_fit)
        fit.update(ta_fit(gain.result(), bypass.result()))
        fit.update(divider.result())
        fit.update(startup.result())
        fit.update(duty.result())
        fit.update(lockdet.result())
        fit.update(track.result())
        fit["track_v"] = track_points(corner["vdd"])
        fit["track_ratio"] = ring_track_ratios.result()
        fit["track_band"] = band
    fit.update(fit_filter(corner["netlist"], corner["rscale"], corner["cscale"], corner["vdd"]))
    fit["ring_survey_v"] = points
    fit["ring_survey_ghz"] = filled_rows(rows, points, centre)
    fit["ring_vctrl_v"], fit["ring_freq_ghz"] = fine_table(points, fit["ring_survey_ghz"])
    fit["ring_bands"] = sorted(rows)
    fit["corner"] = corner
    fit["inputs_sha256"] = inputs_digest(corner)
    return fit


def inputs_digest(corner):
    """Digest of the corner's header and netlist, which a saved fit must match."""
    digest = hashlib.sha256()
    for key in ("header", "netlist"):
        digest.update(Path(corner[key]).read_bytes())
    return digest.hexdigest()


def duty_line(differences):
    """Difference at the preset code and the least-squares step a code, in % of duty."""
    codes = sorted(differences)
    if len(codes) < 2:
        raise ModelError("the duty fit needs the difference at two or more codes")
    mean_code = sum(codes) / len(codes)
    mean_difference = sum(differences.values()) / len(codes)
    step = (sum((code - mean_code) * (differences[code] - mean_difference) for code in codes)
            / sum((code - mean_code) ** 2 for code in codes))
    if 16 not in differences:
        raise ModelError("the duty fit has no difference at the preset code 16")
    if step <= 0:
        raise ModelError(f"clk_t's duty falls as the trim code rises (step {step:.3f}% a code)")
    return {"duty_difference_pct": differences[16], "duty_step_pct": step}


def duty_run(corner, folder):
    """The duty model's line from the unseeded buffer's duty-against-code run."""
    bench = bench_module("duty")
    try:
        table, cpu = bench.nominal_codes(corner, folder, DUTY_FIT_GHZ)
    except (bench.MeasureError, ngspice.SimulationError) as error:
        raise ModelError(f"duty: {error}") from None
    charge("duty", cpu)
    vdd = corner["vdd"]
    return duty_line({code: 100 * (row["mean_t"] - row["mean_c"]) / vdd for code, row in table.items()})


def duty_filter_ns(name):
    if name not in DUTY_FILTER_NS:
        raise ModelError(f"no typed duty detector time constant at corner {name}")
    return DUTY_FILTER_NS[name]


def fit_source(fit):
    corner = fit["corner"]
    bands = ", ".join(str(band) for band in fit["ring_bands"])
    return (f"runs at {corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C, rscale {corner['rscale']:g}, "
            f"cscale {corner['cscale']:g}) of {corner['netlist']}; ring bands {bands} measured, the others "
            f"scaled by the band step, and each band tabulated from a monotone cubic through its "
            f"{len(fit['ring_survey_v'])} survey points; ring against vtrack at mid-window in band "
            f"{fit['track_band']}, taken for every band; the duty difference and step a code fitted to the "
            f"unseeded buffer's duty-against-code run at {DUTY_FIT_GHZ:g} GHz; timing of the buffers, the "
            f"comparator's offset and decision time typed, the detector's time constant typed from its "
            f"settling check")


# ------------------------------------------------------------------------------
# Fit file
# ------------------------------------------------------------------------------

def svh_array(values, digits=6):
    return "'{" + ", ".join(f"{value:.{digits}g}" for value in values) + "}"


def fit_text(fit, source):
    """snepll_fit.svh from a dict of fitted values, in the names that snepll_model reads."""
    dt, y = fit["ta_dt_ps"], fit["ta_y_ps"]
    lines = [
        "// ------------------------------------------------------------------------------",
        "// snepll_fit.svh    model parameters fitted at one corner",
        "// ------------------------------------------------------------------------------",
        "// Generated by benches/model.py from",
    ]
    lines += ["//   " + line for line in textwrap.wrap(source, 74)]
    lines += [
        "// Do not edit.",
        "",
    ]
    scalars = ["TICK_NS", "REFBUF_NS", "REF_CLK_NS", "DIV_CLK_NS", "TA_SLOW_NS", "TA_FAST_NS", "TA_BYPASS_NS",
               "TA_BYPASS_OFFSET_NS", "TA_BASE_NS", "PFD_RESET_NS", "WINDOW_PLUS_NS", "WINDOW_MINUS_NS",
               "LOCKDET_SAMPLE_NS", "PUMP_SETTLE_NS", "LF_R1_OHM", "LF_C1_F", "LF_C2_F",
               "LF_PRESET_V", "LF_PRESET_NS", "DIVIDER_NS", "DUTY_DIFFERENCE_PCT", "DUTY_STEP_PCT",
               "DUTY_OFFSET_PCT", "DUTY_DECIDE_NS", "DUTY_FILTER_NS", "TRACK_TAIL_A", "TRACK_GM_S", "TRACK_C_F",
               "TRACK_CENTRE_V", "TRACK_LOW_V", "TRACK_HIGH_V", "TRACK_PRESET_V", "TRACK_PRESET_NS"]
    for name in scalars:
        lines.append(f"localparam real {name:<20} = {fit[name.lower()]:.6g};")
    points = len(fit["ring_vctrl_v"])
    rows = ", ".join(svh_array(row, 9) for row in fit["ring_freq_ghz"])
    pump = len(fit["pump_vctrl_v"])
    modes = lambda name: "'{" + ", ".join(svh_array(row) for row in fit[name]) + "}"
    lines += [
        f"localparam int  TA_POINTS            = {len(dt)};",
        f"localparam real TA_DT_PS [{len(dt)}]       = {svh_array(dt)};",
        f"localparam real TA_Y_PS [{len(dt)}]        = {svh_array(y)};",
        f"localparam real TA_DIV_DT_PS [{len(dt)}]   = {svh_array([-value for value in reversed(dt)])};",
        f"localparam real TA_DIV_Y_PS [{len(dt)}]    = {svh_array([-value for value in reversed(y)])};",
        f"localparam int  PUMP_POINTS          = {pump};",
        f"localparam real PUMP_VCTRL_V [{pump}]    = {svh_array(fit['pump_vctrl_v'])};",
        f"localparam real PUMP_UP_A [2][{pump}]    = {modes('pump_up_a')};",
        f"localparam real PUMP_DN_A [2][{pump}]    = {modes('pump_dn_a')};",
        f"localparam real PUMP_IDLE_A [2][{pump}]  = {modes('pump_idle_a')};",
        f"localparam real PUMP_OFF_A [{pump}]      = {svh_array(fit['pump_off_a'])};",
        f"localparam int  RING_POINTS          = {points};",
        f"localparam real RING_VCTRL_V [{points}]    = {svh_array(fit['ring_vctrl_v'], 9)};",
        f"localparam real RING_FREQ_GHZ [8][{points}] = '{{{rows}}};",
        f"localparam int  TRACK_POINTS         = {len(fit['track_v'])};",
        f"localparam real TRACK_V [{len(fit['track_v'])}]          = {svh_array(fit['track_v'])};",
        f"localparam real TRACK_RATIO [{len(fit['track_v'])}]      = {svh_array(fit['track_ratio'])};",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Build and runs
# ------------------------------------------------------------------------------

def build(folder, include, harness):
    """Verilator binary of the model, the RTL and a harness (a HARNESSES key or a .sv path)."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    if harness in HARNESSES:
        top, source = HARNESSES[harness], ROOT / "benches" / f"{HARNESSES[harness]}.sv"
    else:
        source = Path(harness).resolve()
        top = source.stem
        if not source.exists():
            raise ModelError(f"no harness {source}")
    sources = [str(ROOT / "model" / f"{block}.sv") for block in BLOCKS]
    sources += ["-F", str(ROOT / "rtl" / "sources.f"), str(source)]
    work = Path(folder) / f"obj_{top}"

    # -O2 in place of Verilator's -Os: about 7 CPU-s more to build and a
    # third less for every run, with the same printed figures
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--build-jobs", "1", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2", "--top-module", top,
                           f"-I{include}", f"-I{ROOT / 'model'}", "--Mdir", str(work), "-o", top] + sources,
                          capture_output=True, text=True, timeout=900)
    if done.returncode != 0:
        raise ModelError(f"verilator failed on {top}: {(done.stdout + done.stderr)[-2000:]}")
    return work / top


def run(binary, arguments, minutes=10):
    """stdout of one model run; arguments is a dict given as +key=value."""
    done = subprocess.run([str(binary)] + [f"+{key}={value}" for key, value in arguments.items()],
                          capture_output=True, text=True, timeout=60 * minutes)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        raise ModelError(f"{Path(binary).name} {arguments} failed: {(done.stdout + done.stderr)[-1500:]}")
    return done.stdout


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if not match:
            raise ModelError(f"the model printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise ModelError(f"the model printed {name} = {match[1]}, not a number") from None
    return found


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def midway_scale(fit, ratio, vctrl_centre):
    """Ring scale that puts N fref midway, on a log axis, between the two bands around it at mid-window."""
    target = ratio * FREF_GHZ
    points, rows = fit["ring_vctrl_v"], fit["ring_freq_ghz"]
    band = nearest_pair(rows, points, vctrl_centre, target)
    index = nearest_index(points, vctrl_centre)
    return target / math.sqrt(rows[band][index] * rows[band + 1][index])


def tuning_at(points, row, volts):
    """A band's frequency at volts, linear between points as the ring model has it."""
    index = 1
    while index < len(points) - 1 and volts > points[index]:
        index += 1
    share = (volts - points[index - 1]) / (points[index] - points[index - 1])
    return row[index - 1] + share * (row[index] - row[index - 1])


def lock_vctrl(points, row, target):
    """vctrl at which a band reaches target, inside the sweep, or None."""
    for low, high, f_low, f_high in zip(points, points[1:], row, row[1:]):
        if min(f_low, f_high) <= target <= max(f_low, f_high) and f_high != f_low:
            return low + (target - f_low) * (high - low) / (f_high - f_low)
    return None


def service_offset(environ=None):
    """vctrl offset of the outer service points, MODEL_SERVICE_OFFSET_V or SERVICE_OFFSET_V."""
    environ = os.environ if environ is None else environ
    text = environ.get("MODEL_SERVICE_OFFSET_V", "")
    if not text:
        return SERVICE_OFFSET_V
    try:
        offset = float(text)
    except ValueError:
        raise ModelError(f"MODEL_SERVICE_OFFSET_V is not a number: {text!r}") from None
    if not 0.0 < offset < WINDOW_EDGE_V:
        raise ModelError(f"MODEL_SERVICE_OFFSET_V = {offset:g} V lies outside the control window")
    return offset


def service_points(fit, ratio, vctrl_centre, offset=SERVICE_OFFSET_V):
    """Band and ring scale for the lock point of N and for the window centre plus and minus offset.

    The band is the one whose mid-window frequency is nearest N fref on a
    log axis, as the band search chooses it.
    """
    target = ratio * FREF_GHZ
    points, rows = fit["ring_vctrl_v"], fit["ring_freq_ghz"]
    index = nearest_index(points, vctrl_centre)
    band = min(range(len(rows)), key=lambda code: abs(math.log(rows[code][index] / target)))
    if lock_vctrl(points, rows[band], target) is None:
        raise ModelError(f"band {band} does not reach {target:.3f} GHz inside the control window")
    chosen = {"lock": 1.0}
    for name, sign in (("low", -1), ("high", 1)):
        chosen[name] = target / tuning_at(points, rows[band], vctrl_centre + sign * offset)
    return band, chosen


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FALLBACK, COARSE_FAIL, BAND_FAIL = 0x10, 0x08, 0x04


def lock_time_us(text, fallback):
    """Lock time of one cold start, judged by its path.

    The normal path counts only with the TA enabled and fallback,
    coarse_fail and band_fail clear; the fallback path only with fallback set.
    """
    found = values(text, ["lock_ns", "ta_en", "status"])
    status = int(found["status"])
    if found["lock_ns"] < 0:
        return None, "no lock"
    if fallback:
        if not status & FALLBACK:
            return None, f"locked without fallback (status {status:#04x})"
    elif found["ta_en"] != 1 or status & (FALLBACK | COARSE_FAIL | BAND_FAIL):
        return None, f"not a normal lock (ta_en {found['ta_en']:.0f}, status {status:#04x})"
    return found["lock_ns"] / 1e3, ""


def lock_figures(runs):
    """runs maps (N, fallback) to a lock run's text; every run must lock by its own path."""
    if not runs:
        raise ModelError("no lock run")
    figures, failures = {}, []
    for (ratio, fallback), text in sorted(runs.items()):
        time, reason = lock_time_us(text, fallback)
        path = "fallback" if fallback else "normal"
        if time is None:
            failures.append(f"N = {ratio}, {path} path: {reason}")
            continue
        figures[f"lock_{path}_n{ratio}_us"] = time
    if failures:
        raise ModelError("; ".join(failures))
    figures["lock_time_us"] = max(figures.values())
    return figures


def sweep_walk(text, mode, name):
    """vctrl's move (V) from the start of a sweep to its end, which must stay within WALK_LIMIT_V."""
    found = values(text, ["lock_vctrl", "end_vctrl"])
    walk = found["end_vctrl"] - found["lock_vctrl"]
    if not abs(walk) <= WALK_LIMIT_V:
        raise ModelError(f"vctrl moved {walk * 1e3:+.2f} mV over the {mode} sweep at {name}, "
                         f"more than {WALK_LIMIT_V * 1e3:g} mV")
    return walk


def judged_point(widths):
    """The sweep whose bandwidth has the least margin to 4 or 14 MHz."""
    low, high = BANDWIDTH_LIMITS
    return min(sorted(widths), key=lambda name: min(widths[name] - low, high - widths[name]))


def bandwidth_figures(runs):
    """Worst bandwidth (least margin to 4 or 14 MHz) and largest peaking of each mode.

    runs maps (mode, name) to the text of a bandwidth run, mode "ta" or "bypass".
    """
    figures = {}
    for mode in ("ta", "bypass"):
        widths, peaks, walks = {}, {}, {}
        for (kind, name), text in sorted(runs.items()):
            if kind != mode:
                continue
            if not re.search(r"(?m)^in_window 1$", text):
                raise ModelError(f"the loop left the lock window during the {mode} sweep at {name}")
            walks[name] = sweep_walk(text, mode, name)
            try:
                points = transfer.points(text)
                widths[name] = transfer.bandwidth_mhz(points)
                peaks[name] = transfer.peaking_db(points)
            except transfer.TransferError as error:
                raise ModelError(f"{mode} sweep at {name}: {error}") from None
        if not widths:
            raise ModelError(f"no {mode} bandwidth run")
        worst = judged_point(widths)
        figures[f"bw_{mode}_mhz"] = widths[worst]
        figures[f"peaking_{mode}_db"] = max(peaks.values())
        figures[f"vctrl_walk_{mode}_mv"] = max(abs(walk) for walk in walks.values()) * 1e3
        for name in sorted(widths):
            figures[f"bw_{mode}_{name}_mhz"] = widths[name]
            figures[f"peaking_{mode}_{name}_db"] = peaks[name]
    return figures


# ------------------------------------------------------------------------------
# Classical loop
# ------------------------------------------------------------------------------

def classical_bandwidth_mhz(current_a, gain, kvco_hz_per_v, ratio, r1_ohm, c1_f, c2_f):
    """-3 dB bandwidth (MHz) of the continuous charge-pump loop (transfer.closed_loop).

    The bandwidth is where |H| falls through -3 dB above its peak, found on
    a grid of 1000 points a decade and interpolated in dB over log
    frequency as the sweeps are.
    """
    for name, value in (("pump current", current_a), ("TA gain", gain), ("Kvco", kvco_hz_per_v),
                        ("N", ratio), ("R1", r1_ohm), ("C1", c1_f), ("C2", c2_f)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"classical loop: {name} is {value:.4g}")

    def decibels(mhz):
        return 20 * math.log10(abs(transfer.closed_loop(mhz, current_a, gain, kvco_hz_per_v, ratio,
                                                        r1_ohm, c1_f, c2_f)))

    grid = [10 ** (-2 + step / 1000) for step in range(5001)]
    levels = [decibels(mhz) for mhz in grid]
    peak = max(range(len(grid)), key=levels.__getitem__)
    for k in range(peak, len(grid) - 1):
        if levels[k] >= -3 > levels[k + 1]:
            share = (levels[k] + 3) / (levels[k] - levels[k + 1])
            return grid[k] * (grid[k + 1] / grid[k]) ** share
    raise ModelError("classical loop: the gain never falls below -3 dB")


def ta_small_gain(fit):
    """The model TA's chord over twice the modulation amplitude either side of zero."""
    reach = 2 * AMPLITUDE_PS
    dt, y = fit["ta_dt_ps"], fit["ta_y_ps"]
    return (tuning_at(dt, y, reach) - tuning_at(dt, y, -reach)) / (2 * reach)


def classical_loop(fit, mode, band, scale, vctrl, ratio):
    """The continuous loop's parameters at a sweep's lock point, on the ring table's slope there.

    The slope is taken over 1 mV either side, the pump current is the mean
    of up and dn in the mode's leg count, and vtrack sits at its preset.
    Returns (current_a, gain, kvco_hz_per_v, ratio, r1_ohm, c1_f, c2_f).
    """
    leg = {"ta": 0, "bypass": 1}[mode]
    pump = fit["pump_vctrl_v"]
    current = 0.5 * (tuning_at(pump, fit["pump_up_a"][leg], vctrl) + tuning_at(pump, fit["pump_dn_a"][leg], vctrl))
    points, row, step = fit["ring_vctrl_v"], fit["ring_freq_ghz"][band], 1e-3
    slope = (tuning_at(points, row, vctrl + step) - tuning_at(points, row, vctrl - step)) / (2 * step)
    track = tuning_at(fit["track_v"], fit["track_ratio"], fit["track_preset_v"])
    gain = ta_small_gain(fit) if mode == "ta" else 1.0
    return (current, gain, scale * slope * track * 1e9, ratio, fit["lf_r1_ohm"], fit["lf_c1_f"], fit["lf_c2_f"])


def classical_point(fit, mode, band, scale, vctrl, ratio):
    """Classical bandwidth (MHz) at a sweep's lock point."""
    return classical_bandwidth_mhz(*classical_loop(fit, mode, band, scale, vctrl, ratio))


def classical_figures(fit, figures, settings):
    """Each sweep's classical bandwidth and its gap to the measured one, which must be within CLASSICAL_GAP."""
    found, worst = {}, 0.0
    for mode in ("ta", "bypass"):
        for name, (band, scale) in sorted(settings.items()):
            ratio = int(re.match(r"n(\d+)_", name)[1])
            vctrl = figures[f"vctrl_{mode}_{name}_v"]
            classical = classical_point(fit, mode, band, scale, vctrl, ratio)
            gap = figures[f"bw_{mode}_{name}_mhz"] / classical - 1
            found[f"bw_classical_{mode}_{name}_mhz"] = classical
            if abs(gap) > CLASSICAL_GAP:
                raise ModelError(f"the {mode} bandwidth at {name} is {figures[f'bw_{mode}_{name}_mhz']:.3f} MHz, "
                                 f"{100 * gap:+.1f}% from the classical {classical:.3f} MHz on the local slope")
            worst = max(worst, abs(gap))
    found["bw_classical_gap_pct"] = 100 * worst
    return found


def transfer_figures(fit, runs, figures, settings, folder):
    """Swept H against the classical loop at each sweep's lock point, and H tables at the judged points.

    The largest gain and phase gaps of the swept points from the continuous
    loop built from the fit at each sweep's own lock point are printed for
    each mode and over both (transfer_gap_db, transfer_gap_deg), and the
    configuration's rows judge them. They are figures rather than a stop of
    the bench, so that a loop far from its design still prints its bandwidth
    and peaking. The classical H of the judged point of each mode, from
    10 kHz to 100 MHz, goes to transfer_MODE.txt in folder.
    """
    found = {}
    for mode in ("ta", "bypass"):
        names = sorted(name for kind, name in runs if kind == mode)
        if not names:
            raise ModelError(f"no {mode} bandwidth run")
        worst_db, worst_deg, loops = 0.0, 0.0, {}
        for name in names:
            band, scale = settings[name]
            ratio = int(re.match(r"n(\d+)_", name)[1])
            loops[name] = classical_loop(fit, mode, band, scale, figures[f"vctrl_{mode}_{name}_v"], ratio)
            try:
                measured = transfer.responses(runs[(mode, name)])
                gap_db, gap_deg = transfer.gaps(measured, lambda mhz: transfer.closed_loop(mhz, *loops[name]))
            except transfer.TransferError as error:
                raise ModelError(f"{mode} sweep at {name}: {error}") from None
            worst_db, worst_deg = max(worst_db, gap_db), max(worst_deg, gap_deg)
        found[f"transfer_gap_{mode}_db"] = worst_db
        found[f"transfer_gap_{mode}_deg"] = worst_deg
        found["transfer_gap_db"] = max(found.get("transfer_gap_db", 0.0), worst_db)
        found["transfer_gap_deg"] = max(found.get("transfer_gap_deg", 0.0), worst_deg)

        judged = judged_point({name: figures[f"bw_{mode}_{name}_mhz"] for name in names})
        current, gain, kvco, ratio, r1, c1, c2 = loops[judged]
        header = [f"Classical closed-loop transfer H, reference phase to divider phase, {mode} mode, at {judged}",
                  f"(band {settings[judged][0]}, vctrl {figures[f'vctrl_{mode}_{judged}_v']:.4f} V), the point "
                  f"whose bandwidth is judged. Written by benches/model.py.",
                  f"pump {current * 1e6:.3f} uA, TA gain {gain:.4f}, Kvco {kvco * 1e-9:.4f} GHz/V, N {ratio}, "
                  f"R1 {r1:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF",
                  f"Largest gap of the {mode} sweeps from the classical loop at their own lock points: "
                  f"{worst_db:.3f} dB, {worst_deg:.2f} deg"]
        text = transfer.table_text(lambda mhz: transfer.closed_loop(mhz, *loops[judged]), header)
        (Path(folder) / f"transfer_{mode}.txt").write_text(text)
        for hertz in (1e5, 1e6, 1e7):
            value = transfer.closed_loop(hertz * 1e-6, *loops[judged])
            label = f"{hertz * 1e-6:g}".replace(".", "p")
            found[f"h_{mode}_{label}mhz_db"] = transfer.decibels(abs(value))
            found[f"h_{mode}_{label}mhz_deg"] = transfer.phase_deg(value)
    return found


def model_figures(fit, include, folder, vctrl_centre, offset=SERVICE_OFFSET_V):
    folder = Path(folder)
    lock, sweep = build(folder, include, "lock"), build(folder, include, "bandwidth")
    locks = {(ratio, path): {"n": ratio, "scale": f"{midway_scale(fit, ratio, vctrl_centre):.6f}", "fallback": path}
             for ratio in RATIOS for path in (0, 1)}
    sweeps, settings = {}, {}
    for ratio in RATIOS:
        band, scales = service_points(fit, ratio, vctrl_centre, offset)
        for point, scale in scales.items():
            settings[f"n{ratio}_{point}"] = (band, scale)
            for mode, enable in (("ta", 1), ("bypass", 0)):
                sweeps[(mode, f"n{ratio}_{point}")] = {"n": ratio, "ta": enable, "band": band,
                                                       "scale": f"{scale:.6f}", "amplitude_ps": AMPLITUDE_PS,
                                                       "settle_ns": SETTLE_NS}

    calls = [(lock, arguments) for arguments in locks.values()] + [(sweep, arguments) for arguments in sweeps.values()]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        texts = list(pool.map(lambda call: run(*call), calls))
    lock_texts = dict(zip(locks, texts[:len(locks)]))
    sweep_texts = dict(zip(sweeps, texts[len(locks):]))
    for key, text in list(lock_texts.items()) + list(sweep_texts.items()):
        (folder / ("run_" + "_".join(str(part) for part in key) + ".txt")).write_text(text)

    figures = bandwidth_figures(sweep_texts)
    for (mode, name), text in sweep_texts.items():
        figures[f"vctrl_{mode}_{name}_v"] = values(text, ["lock_vctrl"])["lock_vctrl"]
    for name, (band, scale) in settings.items():
        figures[f"band_{name}"] = band
        figures[f"scale_{name}"] = scale
    figures.update(classical_figures(fit, figures, settings))
    figures.update(transfer_figures(fit, sweep_texts, figures, settings, folder))
    figures["service_offset_v"] = offset
    figures.update(lock_figures(lock_texts))
    return figures


# ------------------------------------------------------------------------------
# Pump current at its seed extremes
# ------------------------------------------------------------------------------
# The seed run gives the lowest and highest pump current over the 20 seeds of
# bias and pump, as ratios to the unseeded copy. Each mode is swept once at
# each extreme, the low one at the point of least nominal bandwidth and the
# high one at the point of most, which is where the scaled current costs the
# most margin. Each extreme needs its own build, because the pump tables are
# parameters of the model.

SEED_MODES       = {"ta": "one", "bypass": "four"}     # pump legs of each mode in the seed run
SEED_NOMINAL_GAP = 0.02     # the seed run's unseeded pump against the pump fit


def seed_spread(corner, folder):
    """Seed-run figures (benches/pump_seeds.py) at the corner, with the run's CPU charged to pump_seeds."""
    seeds = bench_module("pump_seeds")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_file(corner["netlist"], folder, PUMP_KIT)
    try:
        figures, seconds = seeds.seed_run(corner["header"], corner["netlist"], folder, kit, corner["name"])
    except seeds.MeasureError as error:
        raise ModelError(f"pump seeds: {error}") from None
    charge("pump_seeds", seconds)
    return {"pump_seed_figures": figures}


def seed_ratios(fit):
    """{"low": {mode: ratio}, "high": {mode: ratio}} from a fit's seed-run figures."""
    figures = fit.get("pump_seed_figures")
    if not isinstance(figures, dict):
        raise ModelError("the fit holds no pump seed run")
    ratios = {"low": {}, "high": {}}
    for mode, legs in SEED_MODES.items():
        for end in ratios:
            value = figures.get(f"icp_{legs}_{end}")
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"the pump seed run gives no {legs}-leg {end} ratio")
            ratios[end][mode] = float(value)
        if not ratios["low"][mode] <= 1.0 <= ratios["high"][mode]:
            raise ModelError(f"the {mode} seed extremes {ratios['low'][mode]:.4f} and {ratios['high'][mode]:.4f} "
                             f"do not bracket the unseeded pump")
    return ratios


def scaled_pump(fit, ratios):
    """A copy of the fit with the up and dn tables of each mode scaled by ratios[mode]."""
    scaled = dict(fit)
    for side in ("pump_up_a", "pump_dn_a"):
        scaled[side] = [[value * ratios[mode] for value in fit[side][row]] for row, mode in enumerate(("ta", "bypass"))]
    return scaled


def seed_points(figures):
    """For each mode, the nominal sweep point of least bandwidth (for the low extreme) and of most (for the high)."""
    chosen = {}
    for mode in SEED_MODES:
        widths = {}
        for name, value in figures.items():
            match = re.fullmatch(rf"bw_{mode}_(n\d+_(?:low|lock|high))_mhz", name)
            if match:
                widths[match[1]] = value
        if not widths:
            raise ModelError(f"no nominal {mode} bandwidth to place the seed extremes")
        chosen[mode] = {"low": min(sorted(widths), key=widths.get), "high": max(sorted(widths), key=widths.get)}
    return chosen


def seed_judgement(figures, found):
    """The judged bandwidth and peaking of each mode again, over the nominal points and the seed extremes."""
    judged = {}
    for mode in SEED_MODES:
        widths, peaks = {}, {}
        for source in (figures, found):
            for name, value in source.items():
                match = re.fullmatch(rf"bw_{mode}_(\w+)_mhz", name)
                if match and not match[1].startswith("classical"):
                    widths[match[1]] = value
                    peaks[match[1]] = source[f"peaking_{mode}_{match[1]}_db"]
        worst = judged_point(widths)
        judged[f"bw_{mode}_mhz"] = widths[worst]
        judged[f"peaking_{mode}_db"] = max(peaks.values())
    return judged


def seed_nominal_gap(fit):
    """Largest gap of the seed run's unseeded pump current from the pump fit's at mid-window, which must be small."""
    index = nearest_index(fit["pump_vctrl_v"], fit["pump_vctrl_v"][-1] / 2)
    worst = 0.0
    for row, (mode, legs) in enumerate(SEED_MODES.items()):
        fitted = 0.5 * (fit["pump_up_a"][row][index] + fit["pump_dn_a"][row][index])
        seeded = fit["pump_seed_figures"][f"icp_{legs}_nominal_ua"] * 1e-6
        gap = seeded / fitted - 1
        if not abs(gap) <= SEED_NOMINAL_GAP:
            raise ModelError(f"the seed run's unseeded {mode} pump gives {seeded * 1e6:.3f} uA against the fit's "
                             f"{fitted * 1e6:.3f} uA")
        worst = max(worst, abs(gap))
    return worst


def seed_extreme_figures(fit, folder, figures):
    """Bandwidth and peaking of each mode at the pump current's seed extremes, and the judged figures again.

    figures holds the nominal sweeps' figures, among them each point's band
    and ring scale.
    """
    folder = Path(folder)
    ratios = seed_ratios(fit)
    gap = seed_nominal_gap(fit)
    points = seed_points(figures)
    binaries = {}
    for end, scale in ratios.items():
        include = folder / f"fit_seed_{end}"
        include.mkdir(exist_ok=True)
        scaled = scaled_pump(fit, scale)
        source = fit_source(fit) + f"; pump tables scaled to the seed run's {end} extreme"
        (include / "snepll_fit.svh").write_text(fit_text(scaled, source))
        (folder / f"seed_{end}").mkdir(exist_ok=True)
        binaries[end] = build(folder / f"seed_{end}", include, "bandwidth")

    calls = {}
    for mode, enable in (("ta", 1), ("bypass", 0)):
        for end in ratios:
            name = points[mode][end]
            band, scale = int(figures[f"band_{name}"]), figures[f"scale_{name}"]
            calls[(mode, f"seed_{end}_{name}")] = (binaries[end], {
                "n": int(re.match(r"n(\d+)_", name)[1]), "ta": enable, "band": band, "scale": f"{scale:.6f}",
                "amplitude_ps": AMPLITUDE_PS, "settle_ns": SETTLE_NS})
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        texts = dict(zip(calls, pool.map(lambda call: run(*call), calls.values())))
    for (mode, name), text in texts.items():
        (folder / f"run_{mode}_{name}.txt").write_text(text)

    swept = bandwidth_figures(texts)
    found = {"icp_seed_nominal_gap_pct": 100 * gap}
    for (mode, name), text in texts.items():
        end = name.split("_")[1]
        found[f"icp_seed_{mode}_{end}_pct"] = 100 * (ratios[end][mode] - 1)
        found[f"bw_{mode}_seed_{end}_mhz"] = swept[f"bw_{mode}_{name}_mhz"]
        found[f"peaking_{mode}_seed_{end}_db"] = swept[f"peaking_{mode}_{name}_db"]
        found[f"n_{mode}_seed_{end}"] = int(re.search(r"_n(\d+)_", name)[1])
        found[f"vctrl_{mode}_seed_{end}_v"] = values(text, ["lock_vctrl"])["lock_vctrl"]
    for mode, legs in SEED_MODES.items():
        found[f"icp_seed_{mode}_sigma_pct"] = fit["pump_seed_figures"][f"icp_{legs}_sigma_pct"]
    judged = seed_judgement(figures, {key: value for key, value in found.items() if key.startswith(("bw_", "peaking_"))})
    return found, judged


# ------------------------------------------------------------------------------
# Cold starts with the ring scaled at the ends of the range
# ------------------------------------------------------------------------------
# Both cold starts run and are judged at every corner, because a ring can sit
# a few percent off its fit at any of them.

SCALED_RINGS = {"slow_ring": (22, 0.97),     # top of the range, the ring 3% slower than fitted
                "fast_ring": (16, 1.03)}     # bottom of the range, 3% faster
SCALED_RING_HARNESS = "model_scaled_ring.sv"


def scaled_ring_margin(name, text, vctrl_centre):
    """Service-range margin (mV) of a cold start with the ring scaled, and its own figures.

    The margin is 0.1 V less the larger offset of vctrl from the centre, at
    lock and 1 us later. A run that does not end in a normal lock (TA on,
    fallback, coarse_fail and band_fail clear) has a margin of -100 mV.
    """
    found = values(text, ["lock_ns", "lock_vctrl", "vctrl", "lock", "band", "ta_en", "status"])
    status = int(found["status"])
    normal = (found["lock_ns"] >= 0 and found["lock"] == 1 and found["ta_en"] == 1
              and not status & (FALLBACK | COARSE_FAIL | BAND_FAIL))
    offset = max(abs(found["lock_vctrl"] - vctrl_centre), abs(found["vctrl"] - vctrl_centre))
    margin = (SERVICE_OFFSET_V - offset) * 1e3 if normal else -SERVICE_OFFSET_V * 1e3
    return {f"{name}_margin_mv": margin, f"{name}_locked": int(normal), f"{name}_status": status,
            f"{name}_band": found["band"], f"{name}_vctrl_v": found["vctrl"],
            f"{name}_lock_vctrl_v": found["lock_vctrl"], f"{name}_lock_us": found["lock_ns"] / 1e3}


def scaled_ring_figures(include, folder, vctrl_centre):
    folder = Path(folder)
    binary = build(folder, include, ROOT / "benches" / SCALED_RING_HARNESS)
    calls = {name: {"n": ratio, "scale": f"{scale:.6f}"} for name, (ratio, scale) in SCALED_RINGS.items()}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        texts = dict(zip(calls, pool.map(lambda arguments: run(binary, arguments), calls.values())))
    figures = {}
    for name, text in texts.items():
        (folder / f"run_{name}_n{calls[name]['n']}.txt").write_text(text)
        figures.update(scaled_ring_margin(name, text, vctrl_centre))
    return figures


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def fit_summary(fit):
    centre = fit["corner"]["vdd"] / 2
    points = fit["pump_vctrl_v"]
    index = nearest_index(points, centre)
    ring = fit["ring_vctrl_v"]
    summary = {"ta_gain": fit["ta_gain"],
               "pump_up_ta_ua": fit["pump_up_a"][0][index] * 1e6, "pump_dn_ta_ua": fit["pump_dn_a"][0][index] * 1e6,
               "pump_up_bypass_ua": fit["pump_up_a"][1][index] * 1e6,
               "pump_dn_bypass_ua": fit["pump_dn_a"][1][index] * 1e6,
               "pump_off_worst_na": max((value * 1e9 for value in fit["pump_off_a"]), key=abs),
               "pump_settle_ns": fit["pump_settle_ns"],
               "pump_first_cycle_pct": fit["pump_settle_ratios"][0] * 100,
               "pump_second_cycle_pct": fit["pump_settle_ratios"][1] * 100,
               "pfd_reset_ps": fit["pfd_reset_ns"] * 1e3, "window_plus_ps": fit["window_plus_ns"] * 1e3,
               "window_minus_ps": fit["window_minus_ns"] * 1e3, "lockdet_sample_ps": fit["lockdet_sample_ns"] * 1e3,
               "divider_ps": fit["divider_ns"] * 1e3, "lf_r1_ohm": fit["lf_r1_ohm"], "lf_c1_pf": fit["lf_c1_f"] * 1e12,
               "lf_c2_pf": fit["lf_c2_f"] * 1e12,
               "track_tail_na": fit["track_tail_a"] * 1e9, "track_gm_ns": fit["track_gm_s"] * 1e9,
               "track_offset_mv": (fit["track_centre_v"] - centre) * 1e3, "track_preset_ns": fit["track_preset_ns"],
               "track_band": fit["track_band"], "track_ratio_low": fit["track_ratio"][0],
               "track_ratio_high": fit["track_ratio"][-1],
               "duty_difference_pct": fit["duty_difference_pct"], "duty_step_pct": fit["duty_step_pct"]}
    low, high = nearest_index(ring, centre - SERVICE_OFFSET_V), nearest_index(ring, centre + SERVICE_OFFSET_V)
    for band in fit["ring_bands"]:
        row = fit["ring_freq_ghz"][band]
        summary[f"ring_b{band}_centre_ghz"] = row[nearest_index(ring, centre)]
        summary[f"kvco_b{band}_ghz_per_v"] = (row[high] - row[low]) / (ring[high] - ring[low])
    return summary


def read_fit(path, corner):
    """A fit saved by an earlier run, which must be of the same corner, header and netlist."""
    try:
        fit = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read the fit {path}: {error}") from None
    saved = fit.get("corner", {})
    for key in ("vdd", "temp", "rscale", "cscale"):
        if saved.get(key) != corner[key]:
            raise ModelError(f"the fit {path} is of another corner ({key} {saved.get(key)} against {corner[key]})")
    if fit.get("inputs_sha256") != inputs_digest(corner):
        raise ModelError(f"the fit {path} was made on another header or netlist")
    if "ring_survey_v" not in fit:
        raise ModelError(f"the fit {path} holds no ring survey, so its ring table is the old straight one")
    fit["ring_vctrl_v"], fit["ring_freq_ghz"] = fine_table(fit["ring_survey_v"], fit["ring_survey_ghz"])
    return fit


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    corner = corner_environment()
    offset = service_offset()
    extremes = os.environ.get("MODEL_SEED_EXTREMES") == "1"
    folder = corner["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("MODEL_FIT_FROM"):
        fit = read_fit(Path(os.environ["MODEL_FIT_FROM"]), corner)
    elif extremes:
        ngspice.LIMIT = threading.BoundedSemaphore(PARALLEL)
        with ThreadPoolExecutor(max_workers=1) as side:
            seeds = side.submit(seed_spread, corner, folder / "seeds")
            fit = fit_blocks(folder)
            fit.update(seeds.result())
    else:
        fit = fit_blocks(folder)
    if not os.environ.get("MODEL_FIT_FROM"):
        saved = dict(fit, corner={key: str(value) if isinstance(value, Path) else value
                                  for key, value in fit["corner"].items()})
        (folder / "fit.json").write_text(json.dumps(saved, indent=1) + "\n")
    include = folder / "fit"
    include.mkdir(exist_ok=True)
    (include / "snepll_fit.svh").write_text(fit_text(fit, fit_source(fit)))
    show(fit_summary(fit))
    show({f"cpu_fit_{part}_s": seconds for part, seconds in sorted(COSTS.items())})
    if os.environ.get("MODEL_FIT_ONLY") == "1":
        print(f"# fit only: {include / 'snepll_fit.svh'}")
        show({"cpu_s": cpu_seconds()})
        return
    figures = model_figures(fit, include, folder, corner["vdd"] / 2, offset)
    if extremes:
        found, judged = seed_extreme_figures(fit, folder, figures)
        figures.update(judged)
        show(figures)
        show(found)
    else:
        show(figures)
        print("# pump seed extremes not run: MODEL_SEED_EXTREMES is not 1")
    show(scaled_ring_figures(include, folder, corner["vdd"] / 2))
    show({"cpu_s": cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except ModelError as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
