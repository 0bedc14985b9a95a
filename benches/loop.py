#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed loop on transistors with the RTL
# ------------------------------------------------------------------------------
"""Command bench `loop`, in the two-run form.

The whole core on transistors costs about 13 CPU-s per ns, so a settled
loop (over 300 ns) would take over an hour a corner. The bench therefore
makes two kinds of run, each with the control logic co-simulated:

settling    the detector side on transistors (refbuf, TA, PFD, lock
            detector, bias, pump, filter, tracking leaf) around an
            oscillator and divider fitted at this corner, with the DC
            current that the ring draws from vctrl, started a few cycles
            before pump-on from the preset run's filter state with a 50 ps
            error, for 128 compared cycles; spe_ps is the mean of the last
            16 once it agrees with the 16 before within 1 ps
transistor  the whole core on transistors, run from reset with the pump
            off to a few cycles before pump-on; from that state a timing
            run times the ring, and a bypass run (25 ps from lock, four
            legs) and a TA run (in lock, one leg, then a -20 ps step) go in
            parallel with C1 trimmed to the transistor ring

locked needs the settling run to lock with a settled error inside the
window and its lock output right over the whole run, the fitted ring to
agree with the transistor ring within 1%, and both step runs to correct
their steps with lock low from reset on. The settling chain, the
transistor chain and the model fit for the agreement run in parallel, at
most CORES ngspice runs at once, each on one thread in its own folder.
"""

import importlib.util
import math
import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import kitcells, measure, ngspice, rtl, units  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREF             = 312.5e6
RATIO            = 20
START_ERROR      = 50e-12     # s, divider late at the first compared edge of the settling run
BYPASS_STEP      = 25e-12     # s, start of the transistor run, in bypass
TA_STEP          = -20e-12    # s, second step of the transistor run, with the TA on
BYPASS_CYCLES    = 10         # compared cycles in bypass; the TA turns on at the next
TA_CYCLES        = 12         # compared cycles after the second step, one cycle after the TA turns on
START_TOLERANCE  = 0.4        # each step's start within this share of its wanted size
CORRECTION_SHARE = 0.7        # each step's error must fall to this share of its largest
SIGN_FLOOR       = 0.2        # charge signs are judged where the error exceeds this share of the step
PRE_STEP         = 100e-12    # s, divider late before pump-on in the transistor run
WINDOW           = 20e-12     # s, lock window at the TA inputs
LOCK_CYCLES      = 32
SETTLING_CYCLES  = 128        # compared edges of the settling run
SETTLING_MINUTES = 80         # its deck time limit (25 CPU-minutes at ff)
STEP_MINUTES     = 75         # each transistor run's deck time limit
BLOCK            = 16         # cycles of each mean of the settling rule
SETTLED_STEP     = 1e-12      # s, largest change between the settling run's last two block means
TAU_BOUNDS       = (0.5, 1.0) # time constant of the fitted tail, as shares of R1 C1
TAU_POINTS       = 51         # time constants tried within those bounds
PRESET_TAUS      = 4          # R1 C2 from preset release to pump-on
RESTART_PUMP     = 3          # pump write edge of a run started from a saved state
TA_LEAD          = 2          # compared cycles of the TA run before its step
HOLD_AFTER       = 0.3e-9     # s, from the falling edge that launches the mode write to the hand-over of held outputs
HOLD_EDGE        = 5e-12      # s, time constant of that hand-over
STATE_AT         = 0.1e-9     # s, after a restarted run's first reference edge, where the model takes its state
LOCK_MARGIN      = 1.25       # a cycle is out of the window for the lock judgement beyond this share of it
RING_AGREEMENT   = 0.01       # fitted against transistor ring
FIRST_EDGE       = 0.4e-9     # s, first rising reference edge
STEP_MAX         = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}   # s, by corner
SURVEY_STEP      = 1e-12      # s, a kit decoder node stops 1.5 ps steps at ff
SURVEY_STOP      = 3.2e-9     # s, six cycles after start-up down to 3 GHz
SINK_FROM        = 1.6e-9     # s, vctrl current averaged from here to the stop
WINDOW_EDGE      = 0.20       # V, control window from each rail
WIDE_STEP        = 0.10       # V, band fit each side of mid-window
NEAR_STEP        = 0.03       # V, local fit each side of the lock point
PUMP_LEG         = 0          # cp_hi in TA mode

# At ff the unloaded matching loads in ta_enable (sen, sload) switch in
# 2.6 ps (10 to 90%). Crossed in one 3 ps step, Newton overshoots them to
# several volts, because the compiled BSIM-CMG has no voltage limiting, and
# ends in NaN. ngspice then retries every shorter step from that NaN, so
# the run stops with "timestep too small" at a reference edge. The
# closed-loop decks at ff therefore take at most 2 ps, below the fastest
# edge; at tt and ss 3 ps (50 steps of the 6.25 GHz cycle) passes.

# The BSIM-CMG thermal nodes of idle devices can leave the matrix singular
# (kit decoder cells at ff stopped the survey), so every node gets 1 GOhm to
# ground, which is 0.35 nA at mid-rail.
RSHUNT          = 1e9
SOLVER          = f"rshunt={RSHUNT:g}"
BIAS_RAMP       = 20e-9     # s, supply ramp of the bias start-up run
BIAS_STOP       = 600e-9    # s, past the slowest start-up, about 215 ns at ss -40 C
BIAS_NODES      = r"x(?:bias|cp)\.[\w.]+|icp|iref_lock"
LOCKDET_BIAS    = 0.27      # V, the lock detector's bias_n, 0.27 to 0.28 V at tt, ss and ff
PUMP_ON         = 1e-9      # s, pump enabled in the current runs
PUMP_STOP       = 40e-9     # s, the current is averaged over the last 5 ns
PRESET_PROBE    = 0.02      # V, second start of the preset runs
CORES           = 3         # ngspice runs at once, both chains and the model fit together

SPICE_LEVELS = ["spice/ta.spice", "spice/vco.spice", "spice/mmd.spice", "spice/snepll_analog.spice"]
COSIM        = ROOT / "build" / "cosim" / "snepll_cosim.so"
HARNESS      = ROOT / "benches" / "model_step.sv"
MODEL_RUNS   = 1          # ngspice runs of the model fit at once, so that it never holds back both chains
DECK_CELLS   = ["BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

PROBES = {
    "transistor": {"ref_buf": "v(xa.xdet.ref_buf)", "div": "v(xa.div)", "ring_out": "v(xa.ring_out)",
                   "vctrl": "v(xa.vctrl)", "zero": "v(xa.xdet.xlf.zero)", "ta_en": "v(ta_en)", "lock": "v(lock)",
                   "supply": "i(vdd)"},
    "settling":   {"ref_buf": "v(xd.ref_buf)", "div": "v(div)", "vctrl": "v(vctrl)", "zero": "v(xd.xlf.zero)",
                   "ta_en": "v(ta_en)", "lock": "v(lock)", "phase": "v(phase)"},
}
LOGIC_OUTPUTS = ["band2", "band1", "band0", "n3", "n2", "n1", "n0", "ta_en", "cp_hi", "preset_en", "pump_en",
                 "t4", "t3", "t2", "t1", "t0", "cmp_clk", "cmp_swap", "lock", "track_hold"]

# The settling deck has no ring, divider or output stage, so the outputs
# that only they read drive nothing there and get no buffer.
DRIVEN = {"transistor": LOGIC_OUTPUTS,
          "settling":   ["ta_en", "cp_hi", "preset_en", "pump_en", "lock", "track_hold"]}

# Set once either chain fails, so that the other stops at once rather than
# running on for figures that will not be printed.
STOP = threading.Event()

# Register writes as (reference edge, address, data).
CTRL, BAND = 0x0, 0x2
MANUAL, TA_EN, CP_HI, PRESET_EN, PUMP_EN = 0x80, 0x08, 0x04, 0x02, 0x01
TA_MODE, BYPASS_MODE = MANUAL | TA_EN | (CP_HI if PUMP_LEG else 0), MANUAL | CP_HI


def writes(band, wait, mode=TA_MODE):
    """Band first, then the mode: with a wait, the preset opens with the pump off and the pump turns on wait cycles later.

    Opening the preset together with pump-on starts the run with vctrl
    relaxing from the preset level onto C1 over R1 C2, a frequency kick of
    several percent. The runs therefore wait five R1 C2, so that the start
    error is the phase error alone.
    """
    if not wait:
        return [(1, BAND, band), (2, CTRL, mode | PUMP_EN)]
    return [(1, BAND, band), (2, CTRL, mode), (2 + wait, CTRL, mode | PUMP_EN)]


def restart_writes(band, mode):
    """Writes of a run started from a saved state: the logic is reset and brought back to band and mode, then the pump."""
    return [(1, BAND, band), (2, CTRL, mode), (RESTART_PUMP, CTRL, mode | PUMP_EN)]


def restart_edge(schedule):
    """Reference edge of a full run at which a run started from its state takes over as edge 0."""
    edge = pump_write(schedule) - RESTART_PUMP
    if edge < 4:
        raise measure.MeasureError("the pump turns on too early for a run started from a saved state")
    return edge


def held_levels(state, vdd, outputs):
    """Levels of the logic's buffered outputs in a saved state, read from their analog side."""
    levels = {}
    for name in outputs:
        value = state.get(f"a_{name}")
        if value is None:
            raise measure.MeasureError(f"the saved state holds no level of the logic output {name}")
        levels[name] = vdd if value > vdd / 2 else 0.0
    return levels


def mode_levels(mode, vdd):
    """Levels of the settling deck's driven outputs once the writes of the mode have landed, pump off."""
    bits = {"ta_en": mode & TA_EN, "cp_hi": mode & CP_HI, "preset_en": mode & PRESET_EN, "pump_en": 0,
            "lock": 0, "track_hold": 1}
    return {name: vdd if value else 0.0 for name, value in bits.items()}


def ta_write(schedule):
    """The write that turns the TA on, so that compared cycle BYPASS_CYCLES is the first with the TA on."""
    return (first_compared(schedule) + BYPASS_CYCLES - 1, CTRL, TA_MODE | PUMP_EN)


def preset_wait(r1, c2):
    """Reference cycles between the preset release and the pump-on write."""
    return math.ceil(PRESET_TAUS * r1 * c2 * FREF)


# ------------------------------------------------------------------------------
# Corner and includes
# ------------------------------------------------------------------------------

def step_for(corner):
    if corner not in STEP_MAX:
        raise SystemExit(f"loop.py: no time step is set for the corner {corner}")
    return STEP_MAX[corner]


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop.py: {', '.join(missing)} not set; run it through signoff")
    return {name[8:].lower(): os.environ[name] for name in needed}


def includes(corner, folder):
    """Header, leaf cells, the kit cells that only the levels above use, and those levels, as two deck heads.

    Every deck of this bench is unseeded, so each row of unit transistors
    can run as one instance (tools/units.py), which takes a third off the
    settling run and a fifth off the whole core. The first head holds the
    merged cells, the second the cells as drawn.
    """
    netlist = Path(corner["netlist"]).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    levels = [ROOT / path for path in SPICE_LEVELS]
    used = set(DECK_CELLS)
    for path in levels:
        used |= set(re.findall(r"\b(\w+_ASAP7_75t_R)\b", path.read_text()))
    wanted = sorted(name for name in used if name.lower() not in defined)
    library = kitcells.subcircuits(kitcells.KIT.read_text())
    kit = folder / "kit.spice"
    kit.write_text("* Written by benches/loop.py through tools/kitcells.py\n" + kitcells.cells(wanted, library))

    def head(cells):
        return "\n".join([f".include {corner['header']}", f".include {cells}", f".include {kit}"]
                         + [f".include {path}" for path in levels])

    return head(units.merged_file(corner["netlist"], folder, "benches/loop.py")), head(corner["netlist"])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def filter_values(netlist, rscale, cscale):
    """R1, C1 and C2 of the lf cell at the corner, read from the leaf netlist."""
    cell = re.search(r"(?ims)^\.subckt\s+lf\s.*?^\.ends", netlist)
    if not cell:
        raise measure.MeasureError("the netlist holds no lf cell")
    values = {}
    for name, scale in (("R1", rscale), ("C1", cscale), ("C2", cscale)):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{?([^}}\s*]+)(\*\s*[rc]scale)?\}}?", cell[0])
        if not line:
            raise measure.MeasureError(f"the lf cell holds no {name}")
        values[name] = spice_number(line[1]) * (scale if line[2] else 1.0)
    return values


# ------------------------------------------------------------------------------
# Oscillator gain and pump current
# ------------------------------------------------------------------------------

def track_line(vctrl, hold, preset, bias, supply="vdd"):
    """The tracking leaf itself, so that its vctrl input loads vctrl as the netlist has it."""
    return f"xtrack {supply} 0 {vctrl} vtrack {hold} {preset} {bias} track"


def survey_deck(head, vdd, band, vctrl, itrack, name):
    """Ring with its loads (first divider cell, output buffer, tracking leaf) at a fixed vctrl.

    The ring has no operating point that ngspice can find from a fixed
    vctrl, so every ring run starts from initial conditions (uic). The
    tracking input sits at its preset, vdd/2, where the held tracking path
    leaves it in the loop runs. With itrack the tracking leaf is held, with
    its preset open and itrack, the bias cell's current, into its bias
    input, and takes vctrl through a 0 V source, so that its share of the
    current can be told apart. Only the points around the lock point give
    the currents, so the band search and the wide points go without it.
    """
    bits = [vdd if band >> bit & 1 else 0 for bit in range(3)]
    track = "" if itrack is None else f"""vtrack_in vctrl track_in 0
itrack vdd itrack dc {itrack:.6e}
{track_line("track_in", "vdd", "0", "itrack")}
"""
    written = "" if itrack is None else f"wrdata {name}.dat v(ring_out) i(vctrl) i(vtrack_in)"
    return f"""* ring survey, band {band}, vctrl {vctrl:.4f} V
{head}
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
vband0 band0 0 {bits[0]}
vband1 band1 0 {bits[1]}
vband2 band2 0 {bits[2]}
vhigh high 0 {vdd}
vlow low 0 0
vtrack vtrack 0 {vdd / 2}
xvco vdd 0 vctrl band0 band1 band2 ring_out vtrack vco
xload vdd 0 ring_out fout low mod_out low div23
xoutbuf vdd 0 ring_out low low low low high clk_t clk_c outbuf
{track}cload_t clk_t 0 20f
cload_c clk_c 0 20f
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd}
.options {SOLVER}
.tran 1p {SURVEY_STOP} 0 {SURVEY_STEP} uic
.control
set num_threads=1
run
meas tran t_first when v(ring_out)={vdd / 2} rise=4
meas tran t_last when v(ring_out)={vdd / 2} rise=10
set wr_singlescale
set wr_vecnames
{written}
.endc
.end
"""


def ring_frequency(head, vdd, band, vctrl, itrack, folder):
    """Frequency of the ring, and the DC currents that it and the tracking leaf (with itrack) draw from vctrl."""
    name = f"survey_b{band}_{vctrl:.3f}"
    text, cpu = ngspice.run(survey_deck(head, vdd, band, vctrl, itrack, name), folder, name)
    found = ngspice.measures(text, ["t_first", "t_last"])
    frequency = 6.0 / (found["t_last"] - found["t_first"])
    if itrack is None:
        return frequency, None, cpu
    waves = measure.read_wrdata(Path(folder) / f"{name}.dat")
    time = measure.vector(waves, "time")
    edges = measure.crossings(time, measure.vector(waves, "v(ring_out)"), vdd / 2)
    currents = [measure.period_average(time, measure.vector(waves, vector), edges, SINK_FROM, SURVEY_STOP)
                for vector in ("i(vctrl)", "i(vtrack_in)")]
    return frequency, vctrl_sink(*currents, vctrl), cpu


def vctrl_sink(source_current, track_current, vctrl):
    """Currents that the ring and the tracking leaf draw from vctrl, from the survey's two sources.

    ngspice gives a source's current as positive into its + node, so the
    vctrl source delivers -source_current, and the 0 V source passes
    track_current on to the tracking leaf. Each of the two nodes also feeds
    the solver's shunt, v / RSHUNT, which belongs to no block and is taken
    off.
    """
    shunt = vctrl / RSHUNT
    track = track_current - shunt
    return {"ring": -source_current - track_current - shunt, "track": track}


def sink_at(points, vlock):
    """Sink current at the lock point, linear between the surveyed (vctrl, current) points."""
    points = sorted(points)
    if len(points) < 2 or not all(math.isfinite(current) for _, current in points):
        raise measure.MeasureError("the vctrl current needs two surveyed points")
    return float(np.interp(vlock, [v for v, _ in points], [current for _, current in points]))


def choose_band(frequency_of, target, first=3, bands=8):
    """Walk from the first band toward the target while the mid-window frequency gets nearer.

    Band 0 is the fastest, so a ring above the target moves to a higher band.
    """
    seen = {first: frequency_of(first)}
    step = 1 if seen[first] > target else -1
    band = first
    while 0 <= band + step < bands:
        seen[band + step] = frequency_of(band + step)
        if abs(seen[band + step] - target) >= abs(seen[band] - target):
            break
        band += step
    return band, seen


def quadratic(points):
    """Coefficients (f0, k1, k2) of f = f0 + k1 (v - v0) + k2 (v - v0)^2 about the middle point."""
    if len(points) != 3 or len({v for v, _ in points}) != 3:
        raise measure.MeasureError("a quadratic fit needs three distinct vctrl points")
    points = sorted(points)
    v0 = points[1][0]
    k2, k1, f0 = np.polyfit([v - v0 for v, _ in points], [f for _, f in points], 2)
    return v0, f0, k1, k2


def lock_point(fit, target, low, high):
    """vctrl in [low, high] where the fit reaches the target, and the gain there."""
    v0, f0, k1, k2 = fit
    roots = [root.real + v0 for root in np.roots([k2, k1, f0 - target]) if abs(root.imag) < 1e-12]
    inside = [v for v in roots if low <= v <= high]
    if not inside:
        raise measure.MeasureError(f"the fitted band never reaches {target / 1e9:.4g} GHz inside the window")
    vlock = min(inside, key=lambda v: abs(v - v0))
    gain = k1 + 2 * k2 * (vlock - v0)
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain / 1e9:.3f} GHz/V at the lock point is not positive")
    return vlock, gain


def initial_conditions(nodes):
    return ".ic" + "".join(f"\n+ v({node})={value:.6g}" for node, value in nodes.items())


def pump_deck(head, vdd, vout, direction, legs_high, bias, step=20e-12):
    """Pump current with up or dn held on, from the bias's start-up state.

    The run starts in the state that the bias was read in (pump off, all
    legs selected) and enables the pump at PUMP_ON, as the logic does, so
    that every node starts where the start-up left it. The supply and the
    inputs get initial conditions too: with uic a node left out starts at
    zero, and a capacitor to vdd then starts a full supply off.
    """
    up, dn = (vdd, 0) if direction == "up" else (0, vdd)
    legs = vdd if legs_high else 0
    start = {"vdd": vdd, "out": vout, "up": up, "up_b": vdd - up, "dn": dn, "dn_b": vdd - dn, "cp_hi": vdd,
             "pump_en": 0, "vtrack": vdd / 2} | bias
    return f"""* pump current, {direction}, cp_hi {legs_high}
{head}
vdd vdd 0 {vdd}
vout out 0 {vout}
vup up 0 {up}
vupb up_b 0 {vdd - up}
vdn dn 0 {dn}
vdnb dn_b 0 {vdd - dn}
vhi cp_hi 0 pwl(0 {vdd} {PUMP_ON} {vdd} {PUMP_ON + 20e-12} {legs})
ven pump_en 0 pwl(0 0 {PUMP_ON} 0 {PUMP_ON + 20e-12} {vdd})
xbias vdd 0 icp iref_lock itrack bias
xcp vdd 0 icp up up_b dn dn_b cp_hi pump_en out cp
nlock iref_lock iref_lock 0 0 nmos_lvt l=40n nfin=8
{track_line("out", "vdd", "0", "itrack")}
.options {SOLVER}
{initial_conditions(start)}
.tran {step / 2:g} {PUMP_STOP} 0 {step:g} uic
.meas tran icp avg i(vout) from={PUMP_STOP - 5e-9} to={PUMP_STOP}
.end
"""


def bias_point(head, vdd, vout, folder, name="bias_point"):
    """Node voltages of the bias and pump once started, pump off and all legs selected, and the tracking bias.

    Every closed-loop run starts from initial conditions, and the bias alone
    takes about 200 ns to start up from zero, so its own operating point is
    given to those runs. ngspice finds no DC operating point of the bias at
    -40 C, so the supply is ramped from zero and the nodes are read at the
    end of the ramp's transient. The pump is in its reset state (pump_en
    low, cp_hi high), as the logic holds it until the first writes. The
    current into the tracking leaf's bias input is read through a 0 V
    source, for the ring surveys.
    """
    deck = f"""* bias and pump after start-up
{head}
vdd vdd 0 pwl(0 0 {BIAS_RAMP} {vdd})
vout out 0 {vout}
vup up 0 0
vupb up_b vdd 0
vdn dn 0 0
vdnb dn_b vdd 0
vhi cp_hi vdd 0
ven pump_en 0 0
xbias vdd 0 icp iref_lock itrack bias
xcp vdd 0 icp up up_b dn dn_b cp_hi pump_en out cp
nlock iref_lock iref_lock 0 0 nmos_lvt l=40n nfin=8
vitrack itrack itrack_leaf 0
{track_line("out", "vdd", "0", "itrack_leaf")}
.options {SOLVER}
.tran 0.2n {BIAS_STOP} uic
.control
run
meas tran itrack avg i(vitrack) from={BIAS_STOP - 20e-9} to={BIAS_STOP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt all
.endc
.end
"""
    text, cpu = ngspice.run(deck, folder, name)
    itrack = ngspice.measures(text, ["itrack"])["itrack"]
    if not itrack > 0:
        raise measure.MeasureError(f"the bias gives the tracking leaf {itrack:.3e} A")
    return last_values(Path(folder) / f"{name}.txt", BIAS_NODES), itrack, cpu


def last_values(path, pattern):
    """Values of the wanted vectors at the last time point of a wrdata table with names."""
    waves = measure.read_wrdata(path)
    nodes = {name: float(values[-1]) for name, values in waves.items() if re.fullmatch(pattern, name)}
    if not {"icp", "iref_lock"} <= nodes.keys() or not any(name.startswith("xbias.") for name in nodes):
        raise measure.MeasureError("the bias start-up gave no bias node voltages")
    return nodes


def pump_current(head, vdd, vout, folder, bias, legs_high=PUMP_LEG):
    """Pump current at vout with one leg or four.

    The four-leg up run at ff stopped with "timestep too small" on a bias
    node just after pump-on at 20 ps steps and passed at 4 ps, so a run
    whose step collapses is repeated once at 4 ps.
    """
    currents, cpu, prefix = {}, 0.0, "pump4" if legs_high else "pump"
    for direction in ("up", "dn"):
        name = f"{prefix}_{direction}"
        try:
            text, used = ngspice.run(pump_deck(head, vdd, vout, direction, legs_high, bias), folder, name)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            (Path(folder) / f"{name}.log").replace(Path(folder) / f"{name}.collapsed.log")
            text, used = ngspice.run(pump_deck(head, vdd, vout, direction, legs_high, bias, 4e-12), folder, name)
        currents[direction] = abs(ngspice.measures(text, ["icp"])["icp"])
        cpu += used
    return currents, cpu


def preset_deck(head, vdd, start, release, on, stop, bias, sink, legs_high, name):
    """The filter with every other load on vctrl at reset, the preset released at release.

    The pump is off and its bias started, the tracking leaf is held with
    its preset following the filter's, and the ring's own draw is a current
    sink, so the deck holds every load on vctrl of the loop runs.
    """
    legs = vdd if legs_high else 0
    start_nodes = {"vdd": vdd, "vctrl": start, "xlf.zero": start, "vtrack": vdd / 2, "xtrack.vref": vdd / 2} | bias
    return f"""* filter preset at reset, released at {release:.4e} s
{head}
vdd vdd 0 {vdd}
vpreset preset_en 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vhi cp_hi 0 {legs}
ven pump_en 0 0
xbias vdd 0 icp iref_lock itrack bias
xcp vdd 0 icp up up_b dn dn_b cp_hi pump_en vctrl cp
nlock iref_lock iref_lock 0 0 nmos_lvt l=40n nfin=8
xlf vdd 0 vctrl preset_en lf
{track_line("vctrl", "vdd", "preset_en", "itrack")}
isink vctrl 0 dc {sink:.6e}
cw_vctrl vctrl 0 {{cwire}}
cw_vtrack vtrack 0 {{cwire}}
.options {SOLVER}
{initial_conditions(start_nodes)}
.tran 10p {stop} 0 10p uic
.control
run
meas tran v_end avg v(xlf.zero) from={on} to={on + 0.2e-9}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat all
.endc
.end
"""


def filter_start(setup, schedule, legs_high, folder, path=True):
    """Initial filter voltage that the reset-time preset carries to vlock on C1 by pump-on, and that run's waves.

    The logic holds the preset from reset until its release, and the filter
    is linear, so two runs from starts PRESET_PROBE apart give C1 at pump-on
    as an affine map of the start. C1 is the node that counts: vctrl settles
    onto it within a few R1 C2 after the preset opens. Two runs rather than
    the share of the way to vdd/2, because the lock point can lie a few mV
    from vdd/2, where the preset's own offset outweighs its pull. With
    path, a third run from the solved start gives the filter's path up to
    the first compared edge and C1 at pump-on; without it, no waves and
    vlock are returned.
    """
    vlock = setup["vlock"]
    release, on = preset_release_time(schedule) + 60e-12, pump_on_time(schedule)
    stop = compared_start(schedule) + 0.2e-9

    def preset(name, start):
        deck = preset_deck(setup["head"], setup["vdd"], start, release, on, stop, setup["bias"],
                           setup["sink"], legs_high, name)
        text, used = ngspice.run(deck, folder, name, stop=STOP)
        return ngspice.measures(text, ["v_end"])["v_end"], used

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(preset, name, start) for name, start in (("preset", vlock),
                                                                      ("preset_probe", vlock + PRESET_PROBE))]
    (at_lock, first), (at_probe, second) = [run.result() for run in runs]
    vstart, _ = preset_solve(vlock, at_lock, at_probe, PRESET_PROBE)
    if not path:
        return vstart, vlock, None, first + second
    landed, third = preset("preset_start", vstart)
    waves = measure.read_wrdata(Path(folder) / "preset_start.dat")
    return vstart, landed, waves, first + second + third


def preset_solve(vlock, at_lock, at_probe, probe):
    """Start that lands C1 on vlock, and the share of a start's move that the preset takes away."""
    gain = (at_probe - at_lock) / probe
    if not 0.1 < gain <= 1.01:
        raise measure.MeasureError(f"the preset carries a move of the start to C1 with a gain of {gain:.3f}")
    return vlock + (vlock - at_lock) / gain, 1 - gain


# ------------------------------------------------------------------------------
# Reference and register port
# ------------------------------------------------------------------------------

def first_compared(schedule):
    """Index of the first reference edge compared with the pump on.

    Reset spans edge 0, because the co-simulated logic sees its reset only at
    a clock edge. The first write with the pump bit turns the pump on at the
    falling edge after its own edge, and the next rising edge is the first
    compared.
    """
    return pump_write(schedule) + 1


def pump_write(schedule):
    cycles = [cycle for cycle, address, data in schedule if address == CTRL and data & PUMP_EN]
    if not cycles:
        raise measure.MeasureError("no register write turns the pump on")
    return cycles[0]


def pump_on_time(schedule):
    return FIRST_EDGE + (pump_write(schedule) + 0.5) / FREF


def preset_release_time(schedule):
    """The first CTRL write launches the open preset at the falling edge after it."""
    cycle = next(cycle for cycle, address, _ in schedule if address == CTRL)
    return FIRST_EDGE + (cycle + 0.5) / FREF


def reference_edges(count, stages=()):
    """Rising edges of the reference, moved by stages of (first edge index, shift).

    Each stage holds from its edge until the next stage begins.
    """
    period, edges = 1 / FREF, []
    for k in range(count):
        moved = [shift for first, shift in stages if first <= k]
        edges.append(FIRST_EDGE + k * period + (moved[-1] if moved else 0.0))
    return edges


EDGE_TIME = 15e-12   # s, 10 to 90% of the reference source


def reference_phase(edges):
    """Knots (time, phase in cycles) of the reference's phase, two a rising edge.

    The knots sit a quarter period before and after each rising edge, where
    the sine is at -1 and +1 and the source is flat, so each rising edge lies
    on a straight piece of the nominal slope and a moved edge only stretches
    the flat parts. Edges closer than half a period are refused.
    """
    quarter = 0.25 / FREF
    if np.any(np.diff(edges) <= 2 * quarter):
        raise measure.MeasureError("two reference edges are closer than half a period")
    knots = []
    for k, edge in enumerate(edges):
        knots += [(edge - quarter, k - 0.25), (edge + quarter, k + 0.25)]
    return knots


def reference_source(vdd, edges):
    """The reference as a B-source: the tanh of the sine of a phase piecewise linear in time.

    A PWL source makes each of its corners a breakpoint, and the settling
    deck stopped with "timestep too small" exactly on such corners, its
    last step cut to an eighth of ngspice's smallest (snepll design
    failures, 7.14). This source has no breakpoint. The tanh's gain gives
    10 to 90% in EDGE_TIME.
    """
    gain = 2 * math.atanh(0.8) / (2 * math.pi * FREF * EDGE_TIME)
    words = [number for time, phase in reference_phase(edges) for number in (f"{time:.6e}", f"{phase:g}")]
    lines = [f"bref ref_src 0 v={vdd / 2:g}*(1+tanh({gain:.6g}*sin(2*pi*pwl(time,"]
    for start in range(0, len(words), 8):
        lines.append("+ " + ", ".join(words[start:start + 8]) + ("," if start + 8 < len(words) else ")))))"))
    return "\n".join(lines)


def stimulus(schedule, edges):
    """d_source lines: rst_n enable addr[3:0] wdata[7:0] reg_write, changed mid-way between rising edges."""
    period = 1 / FREF

    def line(time, rst_n, address, data, write):
        bits = [rst_n, 1] + [address >> bit & 1 for bit in (3, 2, 1, 0)] + [data >> bit & 1 for bit in range(7, -1, -1)]
        return f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits + [write])

    if len(edges) < schedule[-1][0] + 2:
        raise measure.MeasureError("the reference ends before the last register write")
    lines = [line(0.0, 0, 0, 0, 0), line(edges[0] + period / 4, 1, 0, 0, 0)]
    for index, (cycle, address, data) in enumerate(schedule):
        lines.append(line((edges[cycle - 1] + edges[cycle]) / 2, 1, address, data, 1))
        following = schedule[index + 1][0] if index + 1 < len(schedule) else None
        if following != cycle + 1:
            lines.append(line((edges[cycle] + edges[cycle + 1]) / 2, 1, 0, 0, 0))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Closed-loop decks
# ------------------------------------------------------------------------------

def core_lines(kind, vdd, fit, sink=0.0):
    if kind == "transistor":
        return """xa vdd_core 0 ref_core band0 band1 band2 n0 n1 n2 n3 ta_en cp_hi preset_en pump_en
+ t0 t1 t2 t3 t4 cmp_clk cmp_swap track_hold ref_clk div_clk lock_sample cmp_out clk_t clk_c snepll_analog
cload_t clk_t 0 20f
cload_c clk_c 0 20f"""
    v0, f0, k1, k2 = fit
    # The phase integrator counts output cycles (1 V a cycle, so 1 nF takes
    # the frequency in A/ns). The divider edge is the phase
    # crossing a multiple of N, shaped to about 20 ps and driven through
    # refbuf, whose two inverters the divider's own output stage copies.
    # isink is the DC current that the ring draws from vctrl in the survey
    # at this corner.
    return f"""xd vdd_core 0 ref_core div ta_en cp_hi preset_en pump_en ref_clk lock_sample vctrl itrack snepll_detector
{track_line("vctrl", "track_hold", "preset_en", "itrack", "vdd_core")}
cw_vtrack vtrack 0 {{cwire}}
isink vctrl 0 dc {sink:.6e}
bfrequency 0 phase i=1e-9*({f0:.6e} + {k1:.6e}*(v(vctrl)-{v0:.6f}) + {k2:.6e}*(v(vctrl)-{v0:.6f})^2)
cphase phase 0 1n
bdivider div_shape 0 v={vdd / 2}*(1+tanh(40*sin(2*pi*v(phase)/{RATIO})))
xdiv_out vdd_core 0 div_shape div refbuf
xdiv_clk 0 vdd_core div div_clk BUFx2_ASAP7_75t_R
vcmp cmp_out 0 0
cw_div div 0 {{cwire}}
cw_vctrl vctrl 0 {{cwire}}"""


def loop_deck(kind, name, setup, schedule, vstart, stages, phase, stop, folder, step, start=None, save_state=False):
    """A closed-loop deck from reset, or with start, from a saved state.

    start holds the node voltages to begin from and the levels at which the
    logic's outputs are held while the logic, reset again at time zero,
    takes its writes (restart_writes): {"nodes": {...}, "held": {...}}.
    Each held output passes to the logic through a smooth blend, which
    keeps breakpoints out of the deck, at handover_time.
    Such a run starts without uic: ngspice then solves an operating point
    with every given node held, which also sets the devices' internal
    nodes that .ic cannot reach. With uic those started at zero, and the
    ring ran 14% slow for its first cycle and the kit buffers jumped by
    0.2 V. The settling deck keeps uic: its operating point with only the
    filter, bias, pump and tracking nodes held did not converge, and it
    starts from those nodes alone, as it did from reset.
    With save_state the run keeps every vector over its last few time
    points and writes them to NAME_state.dat, and no probe table.
    """
    head, vdd, fit, bias = setup["head"], setup["vdd"], setup["fit"], setup["bias"]
    edges = reference_edges(int(stop * FREF) + 2, stages)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.stim").write_text(stimulus(schedule, edges))
    # The two step runs share a folder and write their decks at once, so
    # the link is made under a name of its own and moved into place whole.
    spare = folder / f".{name}.snepll_cosim.so"
    spare.unlink(missing_ok=True)
    spare.symlink_to(COSIM)
    os.replace(spare, folder / "snepll_cosim.so")
    held = start["held"] if start else {}
    handover = handover_time(edges)
    buffers = "\n".join(f"xbuf_{name} 0 vdd_core a_{name} {name} BUFx2_ASAP7_75t_R" for name in DRIVEN[kind])
    blends = "\n".join(f"bhold_{name} a_{name} 0 v={level:g}+(v(l_{name})-{level:g})*0.5*(1+tanh((time-{handover:.6e})"
                       f"/{HOLD_EDGE:g}))" for name, level in held.items())
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    bridged = " ".join(f"d_{name}" for name in DRIVEN[kind])
    analog = " ".join(f"{'l' if name in held else 'a'}_{name}" for name in DRIVEN[kind])
    rdata = " ".join(f"d_rdata{bit}" for bit in range(7, -1, -1))
    probes = " ".join(PROBES[kind].values())
    if kind == "transistor":
        detector = "xa.xdet."
    else:
        detector = "xd."
    if start:
        nodes = start["nodes"]
    elif kind == "transistor":
        # With uic a node left out starts at zero, so the supplies are given
        # too, or every capacitor to vdd would start a full supply off.
        nodes = {"xa.vctrl": vstart, "xa.xdet.xlf.zero": vstart, "xa.xvco.ring1": 0, "xa.xvco.ring2": vdd,
                 "xa.vtrack": vdd / 2, "xa.xtrack.vref": vdd / 2, "vdd_core": vdd, "vdd": vdd}
        nodes |= {detector + node: value for node, value in bias.items()}
    else:
        nodes = {"vctrl": vstart, "xd.xlf.zero": vstart, "phase": phase, "vtrack": vdd / 2,
                 "xtrack.vref": vdd / 2, "vdd_core": vdd, "vdd": vdd}
        nodes |= {detector + node: value for node, value in bias.items()}
    # The lock detector's gate capacitor charges from its switched capacitor
    # in about ten cycles, and until then the flop is not clocked and
    # lock_sample holds whatever it started at.
    nodes.setdefault(detector + "xlockdet.bias_n", LOCKDET_BIAS)
    if save_state:
        saving, begin, written = "save all", max(stop - 10e-12, 0.0), f"wrdata {name}_state.dat all"
        peak = PEAK_LINES.format(first=FIRST_EDGE)
    else:
        saving, begin, written = f"save {probes}", 0, f"wrdata {name}.dat {probes}"
        peak = ""
    return f"""* snepll closed loop, {kind} run
{head}

* supplies: vdd_core feeds the core and the logic's output buffers, vdd the testbench drivers
vdd vdd_core 0 {vdd}
vdd_tb vdd 0 {vdd}

* reference through real drivers
{reference_source(vdd, edges)}
xref_drive 0 vdd ref_src ref_in INVx2_ASAP7_75t_R
xref_in 0 vdd ref_in ref_core INVx2_ASAP7_75t_R

* core
{core_lines(kind, vdd, fit, setup.get("sink", 0.0))}

* logic, with a kit buffer between each output and the core
ain [ref_clk lock_sample div_clk cmp_out] [d_ref_clk d_lock_sample d_div_clk d_cmp_out] to_logic
aport [d_rst_n d_enable d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write] port_source
actrl [d_ref_clk d_rst_n d_enable d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write d_lock_sample d_div_clk d_cmp_out]
+ [{rdata} {digital}] ctrl
aout [{bridged}] [{analog}] to_analog
{buffers}
{blends}
{peak}
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model port_source d_source(input_file="{name}.stim")
.model ctrl d_cosim(simulation="./snepll_cosim.so" delay=30p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=20p t_fall=20p)

{initial_conditions(nodes)}
.options klu {SOLVER}

.control
set num_threads=1
{saving}
tran 1p {stop} {begin} {step}{"" if start and kind == "transistor" else " uic"}
set wr_singlescale
set wr_vecnames
{written}
.endc
.end
"""


# A state run keeps no probe table, so the highest lock level from the
# first reference edge on is held on a node of its own and saved with the
# state. The first edge leaves out the kit buffer's start under uic.
PEAK_LINES = """* highest lock level of the run
bpeak 0 lock_peak i=1e-4*u(time-{first:.3e})*max(v(lock)-v(lock_peak), 0)
cpeak lock_peak 0 1f"""


def state_lock_peak(state, vdd):
    """The state run's highest lock level, and its state without that node."""
    peak = state.get("lock_peak", float("nan"))
    if not math.isfinite(peak) or not -0.1 * vdd <= peak <= 1.1 * vdd:
        raise measure.MeasureError("the state run saved no usable lock level")
    return peak, {node: value for node, value in state.items() if node != "lock_peak"}


def step_lock_low(runs, peak, vdd):
    """1 when lock stays low over the state run (its peak) and over each step run, else 0."""
    return int(all(measure.lock_judgement(run["errors"], run["lock"], vdd, WINDOW * LOCK_MARGIN, LOCK_CYCLES,
                                          max(run["lock_before"], peak), must_rise=False)[0] for run in runs))


def handover_time(edges):
    """Time at which held outputs pass to the logic: HOLD_AFTER past the falling edge after edge 2.

    The logic launches the mode written at edge 2 on that falling edge. It
    is taken from the moved edges, because the first ss run handed over at
    a fixed time, before a reference moved 1 ns late had launched the mode,
    and the reset band and preset reached the core for 0.26 ns.
    """
    if len(edges) < 4:
        raise measure.MeasureError("the hand-over needs the reference up to edge 3")
    falling = (edges[2] + edges[3]) / 2
    if edges[3] - falling <= HOLD_AFTER:
        raise measure.MeasureError("edge 3 comes before the held outputs pass to the logic")
    return falling + HOLD_AFTER


def saved_state(folder, name, stop):
    """Node voltages at the last time point of a run that saved its state, at its stop time.

    Branch currents and the devices' own internal nodes (named with #) are
    left out; the internal nodes follow their terminals within a step.
    """
    waves = measure.read_wrdata(folder / f"{name}_state.dat")
    reached(measure.vector(waves, "time"), stop, name)
    nodes = {node: float(values[-1]) for node, values in waves.items() if node != "time" and "#" not in node}
    if len(nodes) < 10 or not all(math.isfinite(value) for value in nodes.values()):
        raise measure.MeasureError(f"{name} saved no usable state")
    return nodes


def read_run(kind, name, folder, vdd, stop):
    waves = measure.read_wrdata(folder / f"{name}.dat")
    time = measure.vector(waves, "time")
    reached(time, stop, name)
    names = ["ref_buf", "div"] + (["ring_out"] if kind == "transistor" else [])
    edges = {name: measure.crossings(time, measure.vector(waves, PROBES[kind][name]), vdd / 2) for name in names}
    return waves, time, edges


def reached(time, stop, name):
    """A run whose table ends short of its stop time ended early, whatever its log says."""
    if len(time) == 0 or time[-1] < stop - 1e-12:
        end = time[-1] if len(time) else 0.0
        raise measure.MeasureError(f"{name} ends at {end:.4e} s, short of its stop at {stop:.4e} s")


def first_compared_error(ref_edges, div_edges, target):
    """Phase error at the reference edge nearest the target time, and that edge's index."""
    index = int(np.argmin(np.abs(np.asarray(ref_edges) - target)))
    div_edges = np.asarray(div_edges, float)
    if div_edges.size == 0:
        raise measure.MeasureError("the run holds no divider edge")
    nearest = div_edges[np.argmin(np.abs(div_edges - ref_edges[index]))]
    if abs(nearest - ref_edges[index]) > 0.5 / FREF:
        raise measure.MeasureError("no divider edge within half a period of the first compared edge")
    return nearest - ref_edges[index], index


def shift_for(error, wanted):
    """Reference shift that turns a measured first error into the wanted one, within half a period."""
    period = 1 / FREF
    return (error - wanted + period / 2) % period - period / 2


def run_loop(name, folder, deck, step, minutes=30, retry=True):
    """Run a closed-loop deck, once more at a third of the step if the time step collapses.

    The retry is kept for a Newton divergence that the maximum step does
    not prevent (see STEP_MAX). It costs three times the run and is taken
    only where it happens, and never for the settling run, which would then
    outlast CI.
    """
    try:
        return ngspice.run(deck(step), folder, name, minutes, STOP)
    except ngspice.SimulationError as error:
        if not retry or "timestep too small" not in str(error).lower():
            raise
        (folder / f"{name}.log").replace(folder / f"{name}.collapsed.log")
        return ngspice.run(deck(step / 3), folder, name, minutes, STOP)


def compared_start(schedule, stages=()):
    return reference_edges(first_compared(schedule) + 1, stages)[-1]


def state_run(kind, setup, schedule, vstart, folder, step):
    """Run from reset, with the pump off, up to the edge at which the runs after it start, and save the state there.

    The run stops RESTART_PUMP edges ahead of the schedule's pump-on write
    and 0.4 ns ahead of that reference edge, where the reference is low and
    flat. The runs started from its state take it as their time zero, so
    their own edges fall on the same times as edge 0 on.
    """
    name = f"{kind}_start"
    stop = restart_edge(schedule) / FREF
    written = [write for write in schedule if not write[2] & PUMP_EN or write[1] != CTRL]
    _, cpu = run_loop(name, folder, lambda size: loop_deck(
        kind, name, setup, written, vstart, (), 0.0, stop, folder, size, save_state=True), step)
    return saved_state(folder, name, stop), cpu


def phase_run(kind, setup, schedule, vstart, folder, step, start=None):
    """Run up to the first compared edge, with the reference not moved.

    Returns the divider's own error at that edge, the waveforms and the CPU.
    """
    first, name = compared_start(schedule), f"{kind}_phase"
    stop = first + 0.5 / FREF
    _, cpu = run_loop(name, folder, lambda size: loop_deck(
        kind, name, setup, schedule, vstart, (), 0.0, stop, folder, size, start), step)
    waves, time, edges = read_run(kind, name, folder, setup["vdd"], stop)
    natural, _ = first_compared_error(edges["ref_buf"], edges["div"], first)
    return natural, waves, time, edges, cpu


def main_run(kind, setup, schedule, vstart, stages, phase, cycles, folder, step, minutes=30, retry=True, start=None,
             name=None):
    """Run the given compared cycles with the reference moved by the stages or the ring started at a phase.

    The run stops 3/8 of a period after its last compared edge: off the
    knot of the reference's phase a quarter period after the edge, on which
    the ss settling run's last step collapsed (snepll design failures, 7.21),
    and off the falling edge at half a period.
    """
    name = name or kind
    stop = compared_start(schedule, stages) + (cycles - 0.625) / FREF
    _, cpu = run_loop(name, folder, lambda size: loop_deck(
        kind, name, setup, schedule, vstart, stages, phase, stop, folder, size, start), step, minutes, retry)
    waves, time, edges = read_run(kind, name, folder, setup["vdd"], stop)
    _, first = first_compared_error(edges["ref_buf"], edges["div"], compared_start(schedule, stages))
    return waves, time, edges, first, cpu


def step_stages(schedule, natural, wanted, second=0.0, second_at=BYPASS_CYCLES + 1, pairing=4):
    """Reference stages of a transistor step run.

    The PFD pairs edges by their history, so a reference moved only at the
    first compared edge can leave it pairing each divider edge with the
    reference edge before it, a whole period out, when the divider leads.
    The reference therefore moves from edge pairing to a divider late by
    PRE_STEP, which pairs the edges properly, and one cycle before the first
    compared edge on by a further PRE_STEP - wanted to the wanted error. The
    second step moves it by -second at compared edge second_at. The first
    move is split over two edges, so that no reference pulse is shorter than
    a quarter period.

    In a run from reset nothing moves before edge 4. The falling edge that
    releases the preset lies between edges 2 and 3, and the ring runs at
    the preset frequency, a few percent off, until then, so moving that
    edge moved the divider's phase at pump-on by up to a few tens of ps.
    Until pump-on nothing else that the ring sees depends on the reference,
    so the divider's phase is the phase run's. A run started from a saved
    state has its preset open already and pairs from edge 1.
    """
    first, early = first_compared(schedule), shift_for(natural, PRE_STEP)
    if first - 1 <= pairing + 1:
        raise measure.MeasureError("the pump turns on too early for the reference to pair the edges first")
    stages = [(pairing, early / 2), (pairing + 1, early), (first - 1, early + PRE_STEP - wanted)]
    if second:
        stages.append((first + second_at, early + PRE_STEP - wanted - second))
    return stages


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tail_fit(errors, tau, first=None):
    """Fit a + b exp(-(k - last) / tau) to the errors of compared cycles k from first on, by default the second half.

    tau is in cycles. Returns the settled error a, the tail b left at the
    last cycle and the rms residual.
    """
    errors = np.asarray(errors, float)
    first = errors.size // 2 if first is None else first
    if errors.ndim != 1 or errors.size < 2 * BLOCK or errors.size - first < BLOCK:
        raise measure.MeasureError(f"the tail fit needs {BLOCK} cycles from cycle {first} and {2 * BLOCK} in all, "
                                   f"the run has {errors.size}")
    if not np.all(np.isfinite(errors)) or not tau > 0:
        raise measure.MeasureError("the tail fit needs finite errors and a positive time constant")
    cycles = np.arange(first, errors.size)
    basis = np.column_stack([np.ones(cycles.size), np.exp(-(cycles - cycles[-1]) / tau)])
    (settled_error, tail), *_ = np.linalg.lstsq(basis, errors[first:], rcond=None)
    residual = float(np.sqrt(np.mean((errors[first:] - basis @ [settled_error, tail]) ** 2)))
    return float(settled_error), float(tail), residual


def fitted_tail(errors, tau):
    """Tail fit whose time constant is chosen within TAU_BOUNDS of R1 C1 (tau, in cycles) by the least residual.

    The slow pole of an overdamped type-2 loop lies between 1/(R1 C1) and
    twice that, where the two poles meet at critical damping, so the bounds
    hold every tail that the loop can leave (0.83 to 0.90 R1 C1 at the
    three corners, with C2 and the measured pump, TA and ring). Unbounded,
    a tail that has nearly died trades its time constant against its size
    and the settled value runs off. spread is how far the settled value
    moves over the bounds.
    """
    fits = [(scale * tau, *tail_fit(errors, scale * tau)) for scale in np.linspace(*TAU_BOUNDS, TAU_POINTS)]
    best, value, tail, residual = min(fits, key=lambda fit: fit[3])
    values = [fit[1] for fit in fits]
    return {"value": value, "tail": tail, "residual": residual, "tau": best, "spread": max(values) - min(values)}


def settled_value(errors, tau):
    """Whether the settling run has settled, its static error, and the tail fit, tau being R1 C1 in cycles.

    The run has settled when the means of its last two blocks of BLOCK
    cycles agree within SETTLED_STEP, and its static error is then the last
    mean. Otherwise the fitted tail stands in, and the larger magnitude of
    its settled value and the last mean is taken, so that an extrapolation
    never reports less error than the run itself shows.
    """
    prior, last = measure.block_means(errors, BLOCK)
    fit = fitted_tail(errors, tau)
    settled = abs(last - prior) <= SETTLED_STEP
    value = last if settled else max(last, fit["value"], key=abs)
    return int(settled), value, fit | {"prior": prior, "last": last}


def lock_levels(waves, time, compared, kind):
    """The lock output a quarter period after each compared edge, and its highest level before the first.

    The level before is taken from the first reference edge on, because a
    deck started with uic puts a kit buffer's output up to about half the
    supply for a few ps while its inner nodes charge.
    """
    lock = measure.vector(waves, PROBES[kind]["lock"])
    levels = [measure.level_at(time, lock, edge + 0.25 / FREF) for edge in compared]
    before = float(np.max(lock[(time >= FIRST_EDGE) & (time <= compared[0])]))
    return levels, before


def settling_figures(waves, time, edges, start, vdd, tau):
    compared = np.asarray(edges["ref_buf"][start:])
    errors = measure.phase_errors(compared, edges["div"])
    ta_levels = [measure.level_at(time, measure.vector(waves, PROBES["settling"]["ta_en"]), edge) for edge in compared]
    levels, before = lock_levels(waves, time, compared, "settling")
    return settling_decision(errors, ta_levels, levels, before, vdd, tau)


def settling_decision(errors, ta_levels, levels, before, vdd, tau):
    """Lock and the settled error of the settling run, tau in cycles.

    levels is the lock output after each compared edge and before its
    highest level ahead of them. The lock output is judged over the whole
    run (measure.lock_judgement): low until LOCK_CYCLES in-window cycles
    have followed the last cycle beyond LOCK_MARGIN of the window, high at
    the end and never falling once high. The margin keeps a cycle that the
    detector's own window takes in by a fraction of a ps from failing it.
    """
    # The fitted divider holds exactly N cycles of its phase by construction,
    # so the count is judged in the transistor run alone.
    errors = np.asarray(errors, float)
    counts = np.full(errors.size, RATIO)
    locked = measure.lock_decision(errors, counts, RATIO, ta_levels, levels[-1], vdd, WINDOW, LOCK_CYCLES)
    lock_ok, rise, last_out = measure.lock_judgement(errors, levels, vdd, WINDOW * LOCK_MARGIN, LOCK_CYCLES, before)
    # The tail can still hold the last cycles inside the window when the
    # settled error lies outside it, so the settled error is judged too.
    holds, value, fit = settled_value(errors, tau)
    return {"settling_locked": int(locked and lock_ok and holds and abs(value) <= WINDOW), "settled": holds,
            "spe_ps": abs(value) * 1e12, "spe_signed_ps": value * 1e12,
            "spe_prior16_ps": fit["prior"] * 1e12, "spe_last16_ps": fit["last"] * 1e12,
            "spe_last32_ps": measure.static_phase_error(errors, LOCK_CYCLES) * 1e12,
            "tail_fit_ps": fit["value"] * 1e12, "tail_tau_cycles": fit["tau"],
            "tail_ps": fit["tail"] * 1e12, "tail_residual_ps": fit["residual"] * 1e12,
            "tail_spread_ps": fit["spread"] * 1e12, "start_error_ps": errors[0] * 1e12,
            "lock_high": int(levels[-1] > vdd / 2), "lock_ok": lock_ok, "lock_rise_cycle": rise,
            "last_out_cycle": last_out}


def filter_charge(zero, vctrl, values):
    """Charge on C1 and C2, the filter's state."""
    return values["C1"] * zero + values["C2"] * vctrl


def cycle_charges(time, zero, vctrl, compared, values):
    """Filter charge that each compared cycle adds, read a quarter period before each edge.

    Between pump pulses the filter only moves charge between C1 and C2, so
    each difference is the pump's charge for that edge less what the ring
    and leakage drew over the period.
    """
    period = 1 / FREF
    points = [edge - period / 4 for edge in compared] + [compared[-1] + 0.2 * period]
    charges = [filter_charge(measure.level_at(time, zero, point), measure.level_at(time, vctrl, point), values)
               for point in points]
    return np.diff(charges)


def judge_step(errors, charges, begin, count, wanted, stepped=False):
    """Judge one step of the transistor run over compared cycles begin to begin + count - 1.

    The step is the first error itself, or with stepped, the jump of the
    first error from the straight line through the two errors before it.
    It must lie within START_TOLERANCE of the wanted step, the mean of the
    last two errors must have fallen to CORRECTION_SHARE of the largest
    error after the step, and each cycle's filter charge must take the sign
    of its error in more than half of the cycles whose error exceeds
    SIGN_FLOOR of the step. Smaller errors are left out, because near the
    static error the charge takes the sign of the distance from it.

    The fall is taken from the largest error, not the first, because the
    error can go on growing for a few cycles after a step before the loop
    turns it: at ss, with the TA step landing on the bypass correction, it
    grew from -4.0 to -8.3 ps over five cycles (snepll design failures,
    7.20).
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if count < 4 or begin < (2 if stepped else 0) or errors.size < begin + count or charges.size < begin + count:
        raise measure.MeasureError(f"a step needs {count} compared cycles from cycle {begin}, and four at least")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("the step's errors or charges are not finite")
    seen, cycle_charge = errors[begin:begin + count], charges[begin:begin + count]
    step = seen[0] - (2 * errors[begin - 1] - errors[begin - 2]) if stepped else seen[0]
    end = float(np.mean(seen[-2:]))
    peak = float(seen[np.argmax(np.abs(seen))])
    judged = np.abs(seen) >= SIGN_FLOOR * abs(wanted)
    agreeing = float(np.mean(np.sign(cycle_charge[judged]) == np.sign(seen[judged]))) if judged.any() else 0.0
    start_ok = abs(step - wanted) <= START_TOLERANCE * abs(wanted)
    fell = abs(end) <= CORRECTION_SHARE * abs(peak)
    ok = int(start_ok and fell and agreeing > 0.5)
    return {"ok": ok, "step": float(step), "start": float(seen[0]), "peak": peak, "end": end, "agreeing": agreeing}


def step_figures(waves, time, edges, start, values):
    compared = np.asarray(edges["ref_buf"][start:])
    errors = measure.phase_errors(compared, edges["div"])
    div = np.asarray(edges["div"])
    div = div[div >= compared[0] - 0.5 / FREF]
    counts = measure.cycle_counts(edges["ring_out"], div)
    zero = measure.vector(waves, PROBES["transistor"]["zero"])
    vctrl = measure.vector(waves, PROBES["transistor"]["vctrl"])
    ta_en = measure.vector(waves, PROBES["transistor"]["ta_en"])
    supply = measure.average(time, measure.vector(waves, PROBES["transistor"]["supply"]), compared[-5], compared[-1])
    return {"errors": errors, "counts": counts, "charges": cycle_charges(time, zero, vctrl, compared, values),
            "ta_levels": np.array([measure.level_at(time, ta_en, edge) for edge in compared]),
            "supply": abs(supply)}


def ta_sequence_ok(levels, vdd):
    """The TA off for the bypass cycles and on from the next compared edge."""
    levels = np.asarray(levels, float)
    if levels.size < BYPASS_CYCLES + 1:
        return 0
    return int(bool(np.all(levels[:BYPASS_CYCLES] < vdd / 2) and np.all(levels[BYPASS_CYCLES:] > vdd / 2)))


def count_ok(counts, cycles):
    counts = np.asarray(counts)
    return int(counts.size >= cycles - 1 and bool(np.all(counts == RATIO)))


def ring_before_pump(waves, time, edges, schedule):
    """Ring frequency and C1 and vctrl from the first reference edge of a run started from a saved state to pump-on.

    The run's first few hundred ps carry the step to its saved state, so
    the ring is timed from edge 0 on, over the RESTART_PUMP + 0.5 periods
    that the run holds before pump-on.
    """
    return ring_between(waves, time, edges, FIRST_EDGE, pump_on_time(schedule))


def ring_between(waves, time, edges, begin, end):
    """Ring frequency and the means of C1 and vctrl from begin to end of a transistor run."""
    ring = measure.frequency([edge for edge in edges["ring_out"] if begin <= edge <= end])
    zero = measure.average(time, measure.vector(waves, PROBES["transistor"]["zero"]), begin, end)
    vctrl = measure.average(time, measure.vector(waves, PROBES["transistor"]["vctrl"]), begin, end)
    return ring, zero, vctrl


def run_start(waves, time, edges, first):
    """A restarted run's state before its first pump pulse, from which the model starts.

    ring is the ring frequency from the first reference edge to a quarter
    period before the first compared edge, across vctrl less C1 averaged over
    that time, across_at the same difference STATE_AT after the first edge,
    and lead the time from there to the first compared edge.
    """
    ref = np.asarray(edges["ref_buf"], float)
    if ref.size <= first or first < 1:
        raise measure.MeasureError("the run holds no reference edge before its first compared edge")
    begin, at = ref[0], ref[0] + STATE_AT
    ring, zero, vctrl = ring_between(waves, time, edges, begin, ref[first] - 0.25 / FREF)
    across_at = (measure.level_at(time, measure.vector(waves, PROBES["transistor"]["vctrl"]), at)
                 - measure.level_at(time, measure.vector(waves, PROBES["transistor"]["zero"]), at))
    return {"ring": ring, "across": vctrl - zero, "across_at": across_at, "lead": ref[first] - at}


def fitted(fit, vctrl):
    v0, f0, k1, k2 = fit
    return f0 + k1 * (vctrl - v0) + k2 * (vctrl - v0) ** 2


def fitted_gain(fit, vctrl):
    v0, _, k1, k2 = fit
    return k1 + 2 * k2 * (vctrl - v0)


def ring_trim(ring, target, gain, vctrl, zero):
    """C1 change at pump-on that brings the ring to the target once vctrl has settled onto C1.

    The ring is timed while vctrl still lies a fraction of a mV from C1
    (five R1 C2 after the preset opened), and it slows or speeds by that
    much more as vctrl settles, which left the loop drifting by about
    0.7 ps a cycle at pump-on when the trim left it out.
    """
    return (target - ring) / gain + (vctrl - zero)


def trimmed_phase(natural, trim, gain, following):
    """Divider error at the first compared edge once C1 at pump-on moves by trim.

    The ring runs faster by gain x trim for the following time, and the
    divider comes that many output cycles earlier. Two transistor runs at tt
    put the divider's move within 2% of the whole time from the preset's
    release, while counting from one R1 C2 later, where vctrl's own step
    response would have it, left the start 7 ps short of 25 ps.
    """
    return natural - following * gain * trim / (RATIO * FREF)


# ------------------------------------------------------------------------------
# Agreement with the model
# ------------------------------------------------------------------------------

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fit_model(folder):
    """The model fitted at this corner and built around the step harness, in folder.

    The fit is the model bench's own, run again here because benches share
    no results, with the ring measured only around N fref for this N and at
    most MODEL_RUNS ngspice runs at once.
    """
    bench = model_bench()
    bench.PARALLEL = MODEL_RUNS
    folder.mkdir(parents=True, exist_ok=True)
    fit = bench.fit_blocks(folder, ratios=(RATIO,))
    (folder / "snepll_fit.svh").write_text(bench.fit_text(fit, bench.fit_source(fit)))
    return bench, fit, bench.build(folder, folder, HARNESS)


def model_lock_point(points, row, target):
    """vctrl at which a band of the model ring reaches target, linear between points as the ring model has it."""
    for low, high, f_low, f_high in zip(points, points[1:], row, row[1:]):
        if f_low != f_high and min(f_low, f_high) <= target <= max(f_low, f_high):
            return low + (target - f_low) * (high - low) / (f_high - f_low)
    raise measure.MeasureError(f"the model ring never reaches {target:.4g} GHz in its band")


def model_slope(points, row, vctrl, span=0.005):
    """Slope (GHz/V) of a band of the model ring around vctrl."""
    return float((np.interp(vctrl + span, points, row) - np.interp(vctrl - span, points, row)) / (2 * span))


def model_start(points, row, target, state, share):
    """C1 of the model at the state's time, so that its ring runs as the transistor ring did before pump-on.

    The transistor ring runs off the target by what the C1 trim left and by
    vctrl's own settling onto C1, which the model's filter repeats from the
    same difference. While that difference relaxes, C1 takes share (C2 over
    C1 + C2) of it, so the model's vctrl averages C1 plus across plus share
    times (across_at - across) over the timed span. Targets are in GHz, the
    state's ring in Hz and its differences in V.
    """
    values = [state[key] for key in ("ring", "across", "across_at")]
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("the transistor run's start state is not finite")
    ring, across, across_at = values
    vlock = model_lock_point(points, row, target)
    slope = model_slope(points, row, vlock)
    if slope <= 0:
        raise measure.MeasureError(f"the model ring falls with vctrl at {vlock:.4f} V")
    return vlock + (ring / 1e9 - target) / slope - across - share * (across_at - across)


def model_edges(text, name):
    return np.array([float(word) for word in re.findall(rf"(?m)^{name} (\S+)$", text)]) * 1e-9


def model_errors(text, first, cycles):
    """Phase errors (s) at compared edges first to first + cycles - 1 from the harness's edge times (ns)."""
    ref, div = model_edges(text, "ref"), model_edges(text, "div")
    if ref.size < first + cycles or div.size == 0:
        raise measure.MeasureError(f"the model run printed {ref.size} reference and {div.size} divider edges, "
                                   f"short of {first + cycles}")
    return measure.phase_errors(ref[first:first + cycles], div)


def model_charges(text, first, cycles):
    """Filter charge (C) that each of the compared cycles but the last adds in the model run.

    The harness prints the charge a quarter period before every reference
    edge, where the transistor run's charges are read too.
    """
    ref = model_edges(text, "ref")
    found = re.findall(r"(?m)^charge (\S+) (\S+)$", text)
    if ref.size < first + cycles or not found:
        raise measure.MeasureError("the model run printed too few reference edges or no filter charge")
    times, charges = np.array([[float(time) * 1e-9, float(charge)] for time, charge in found]).T
    picked = []
    for edge in ref[first:first + cycles]:
        index = int(np.argmin(np.abs(times - (edge - 0.25 / FREF))))
        if abs(times[index] - (edge - 0.25 / FREF)) > 0.05 / FREF:
            raise measure.MeasureError(f"the model printed no filter charge before the edge at {edge:.4e} s")
        picked.append(charges[index])
    return np.diff(picked)


def step_error(transistor, model, begin, count, step):
    """Largest difference of the two error sequences over count cycles from begin, as a share of the step."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if min(transistor.size, model.size) < begin + count or not step:
        raise measure.MeasureError("the agreement needs both sequences over the whole step and a step")
    difference = transistor[begin:begin + count] - model[begin:begin + count]
    if not np.all(np.isfinite(difference)):
        raise measure.MeasureError("the error sequences are not finite")
    return float(np.max(np.abs(difference)) / abs(step))


def agreement(bypass, bypass_model, ta, ta_model):
    """step_error_pct and its two parts, each from its own run: the bypass start up to the TA's turn-on, and the TA step.

    Both runs start from one state, and the model from the transistor run's
    first error, so neither share carries what the other step left.
    """
    bypass_share = step_error(bypass, bypass_model, 0, BYPASS_CYCLES + 1, bypass[0])
    ta_share = step_error(ta, ta_model, TA_LEAD, TA_CYCLES, TA_STEP)
    return {"step_error_pct": 100 * max(bypass_share, ta_share), "step_error_bypass_pct": 100 * bypass_share,
            "step_error_ta_pct": 100 * ta_share}


MODEL_PUMP = 8   # pump write edge of the model runs, clear of the preset's release and the filter's start at edge 5
MODEL_RUNS_OF = {"bypass": {"ctrl": BYPASS_MODE, "ta_at": BYPASS_CYCLES, "step_at": 0, "step": 0.0,
                            "cycles": BYPASS_CYCLES + 1},
                 "ta":     {"ctrl": TA_MODE, "ta_at": 0, "step_at": TA_LEAD, "step": TA_STEP,
                            "cycles": TA_LEAD + TA_CYCLES}}


def model_step(bench, binary, fit, band, start, run, state):
    """The model's phase errors and filter charges over one transistor step run's compared cycles, started start late.

    The model starts from the transistor run's state (run_start): its filter
    at the same time before the first compared edge, with vctrl as far above
    C1, and C1 where its ring runs as the transistor ring did. The harness
    places the divider as if the ring ran at the target, so the start comes
    out off by what the ring gains meanwhile. One more run removes it.
    """
    target, settings = RATIO * FREF / 1e9, MODEL_RUNS_OF[run]
    share = fit["lf_c2_f"] / (fit["lf_c1_f"] + fit["lf_c2_f"])
    vstart = model_start(fit["ring_vctrl_v"], fit["ring_freq_ghz"][band], target, state, share)
    cycles, wanted = settings["cycles"], start
    for _ in range(2):
        arguments = {"band": band, "pump": MODEL_PUMP, "ctrl": settings["ctrl"], "ta_at": settings["ta_at"],
                     "step_at": settings["step_at"] if settings["step"] else cycles + 4, "cycles": cycles,
                     "vstart": f"{vstart:.6f}", "across_mv": f"{state['across_at'] * 1e3:.5f}",
                     "lead_ns": f"{state['lead'] * 1e9:.5f}", "start_ps": f"{start * 1e12:.4f}",
                     "step_ps": f"{settings['step'] * 1e12:.4f}", "target_ghz": f"{target:.6f}"}
        text = bench.run(binary, arguments)
        errors = model_errors(text, MODEL_PUMP + 1, cycles)
        start += wanted - errors[0]
    if abs(errors[0] - wanted) > 0.5e-12:
        raise measure.MeasureError(f"the model starts {errors[0] * 1e12:.2f} ps late, not {wanted * 1e12:.2f} ps")
    return errors, model_charges(text, MODEL_PUMP + 1, cycles), vstart


def charge_line(errors, charges, first=1, count=BYPASS_CYCLES - 1):
    """Filter charge per cycle against the phase error, fitted as current x error + offset over the bypass cycles.

    The first cycle is left out, because the pump is still starting then.
    """
    errors, charges = np.asarray(errors, float)[first:first + count], np.asarray(charges, float)[first:first + count]
    if errors.size < count or charges.size < count or np.ptp(errors) <= 0:
        raise measure.MeasureError("the charge line needs the bypass cycles with errors that differ")
    current, offset = np.polyfit(errors, charges, 1)
    return float(current), float(offset)


def model_pump_current(fit, legs, vctrl):
    """The model pump's up and dn currents (A) at vctrl, for one leg (0) or four (1)."""
    points = fit["pump_vctrl_v"]
    return {side: float(np.interp(vctrl, points, fit[f"pump_{side}_a"][legs])) for side in ("up", "dn")}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def preset_nodes(waves, when, shift):
    """The preset run's state at when, named as in the settling deck, with C1 and vctrl moved by shift."""
    time, nodes = measure.vector(waves, "time"), {}
    for name, values in waves.items():
        if name in ("vctrl", "itrack", "vtrack") or name.startswith("xtrack."):
            target = name
        elif name in ("icp", "iref_lock") or name.startswith(("xlf.", "xbias.", "xcp.")):
            target = "xd." + name
        else:
            continue
        if "#" not in name:
            nodes[target] = measure.level_at(time, values, when)
    if not {"vctrl", "xd.xlf.zero"} <= nodes.keys():
        raise measure.MeasureError("the preset run holds no filter state")
    nodes["vctrl"] += shift
    nodes["xd.xlf.zero"] += shift
    return nodes


def settling_chain(setup, folder):
    """The settling run, started a few cycles before pump-on from the preset run's state.

    The preset run holds the filter with every other load on vctrl, and the
    pump off, from reset, with the preset opened PRESET_TAUS R1 C2 before
    pump-on, so that vctrl has settled onto C1 and the ring starts at the
    lock frequency: opened at pump-on, it kicks the ring about 3% fast. Its
    state at restart_edge is moved by what the solved start leaves C1 off
    vlock at pump-on, and the fitted ring's phase there is set from the
    ring's frequency along the preset run's vctrl, so that the divider is
    START_ERROR late at the first compared edge and every edge before
    already holds that relation, as the PFD will pair them in lock.
    """
    values, vdd = setup["filter"], setup["vdd"]
    schedule = writes(setup["band"], preset_wait(values["R1"], values["C2"]))
    vstart, landed, waves, cpu = filter_start(setup, schedule, PUMP_LEG, folder)
    shift = setup["vlock"] - landed
    origin = restart_edge(schedule) / FREF
    time, vctrl = measure.vector(waves, "time"), measure.vector(waves, "vctrl")
    divider_at = compared_start(schedule) + START_ERROR
    inside = (time > origin) & (time < divider_at)
    points = np.concatenate(([origin], time[inside], [divider_at]))
    rate = fitted(setup["fit"], np.interp(points, time, vctrl) + shift)
    cycles = float(np.trapezoid(rate, points))
    nodes = preset_nodes(waves, origin, shift)
    held = mode_levels(TA_MODE, vdd)
    nodes |= {"phase": -cycles % RATIO, "vdd_core": vdd, "vdd": vdd} | held
    start = {"nodes": nodes, "held": held}
    restarted = restart_writes(setup["band"], TA_MODE)
    waves, time, edges, first, used = main_run("settling", setup, restarted, vstart, (), 0.0, SETTLING_CYCLES, folder,
                                               setup["step"], SETTLING_MINUTES, retry=False, start=start)
    figures = settling_figures(waves, time, edges, first, vdd, values["R1"] * values["C1"] * FREF)
    figures["c1_trim_mv"] = shift * 1e3
    figures["settling_cpu_s"] = cpu + used
    return figures


def start_phase(natural, wanted, rate):
    """Initial phase of the fitted ring, in output cycles, that moves its divider edge by natural - wanted."""
    return (natural - wanted) * rate


def step_run(setup, schedule, start, stages, cycles, folder, name):
    waves, time, edges, first, cpu = main_run("transistor", setup, schedule, 0.0, stages, 0.0, cycles, folder,
                                              setup["step"], STEP_MINUTES, start=start, name=name)
    run = step_figures(waves, time, edges, first, setup["filter"])
    run["state"] = run_start(waves, time, edges, first)
    compared = np.asarray(edges["ref_buf"][first:first + cycles])
    run["lock"], run["lock_before"] = lock_levels(waves, time, compared, "transistor")
    run["cpu"] = cpu
    return run


def transistor_chain(setup, folder):
    """A bypass step and, beside it, a TA step on a loop in lock, both from one state saved before pump-on.

    The preset opens PRESET_TAUS R1 C2 before pump-on. One run from reset
    goes up to RESTART_PUMP edges before pump-on with the pump off and saves
    its state. The timing run starts from that state and times the
    transistor ring up to pump-on, where vctrl has settled onto C1, and the
    step runs start from the same state with C1 and vctrl moved by the
    frequency error over the gain, so the divider's phase moves by that
    frequency change over the time from the state on. The bypass run starts
    BYPASS_STEP from lock with four pump legs and turns the TA on after
    BYPASS_CYCLES, and the TA run starts in lock with the TA on and one leg
    and steps the reference by TA_STEP, inside the TA's linear range, after
    TA_LEAD compared cycles.
    """
    values, vdd, target, step = setup["filter"], setup["vdd"], RATIO * FREF, setup["step"]
    schedule = writes(setup["band"], preset_wait(values["R1"], values["C2"]), BYPASS_MODE)
    vstart, _, _, cpu = filter_start(setup, schedule, True, folder, path=False)
    state, used = state_run("transistor", setup, schedule, vstart, folder, step)
    peak, state = state_lock_peak(state, vdd)
    cpu += used
    held = held_levels(state, vdd, DRIVEN["transistor"])
    timing = restart_writes(setup["band"], BYPASS_MODE)
    natural, waves, time, edges, used = phase_run("transistor", setup, timing, vstart, folder, step,
                                                  {"nodes": state, "held": held})
    cpu += used
    ring, zero, vctrl = ring_before_pump(waves, time, edges, timing)
    offset = ring / fitted(setup["fit"], zero) - 1
    trim = ring_trim(ring, target, setup["gain"], vctrl, zero)
    trimmed = state | {"xa.vctrl": state["xa.vctrl"] + trim, "xa.xdet.xlf.zero": state["xa.xdet.xlf.zero"] + trim}
    natural = trimmed_phase(natural, trim, setup["gain"], compared_start(timing))
    start = {"nodes": trimmed, "held": held}

    bypass_schedule = timing + [ta_write(timing)]
    bypass_stages = step_stages(timing, natural, BYPASS_STEP, pairing=1)
    ta_schedule = restart_writes(setup["band"], TA_MODE)
    ta_stages = step_stages(ta_schedule, natural, 0.0, TA_STEP, second_at=TA_LEAD, pairing=1)
    bypass, ta_run = parallel([
        (step_run, setup, bypass_schedule, start, bypass_stages, BYPASS_CYCLES + 1, folder, "transistor_bypass"),
        (step_run, setup, ta_schedule, start, ta_stages, TA_LEAD + TA_CYCLES, folder, "transistor_ta")])
    cpu += bypass["cpu"] + ta_run["cpu"]

    bypass_step = judge_step(bypass["errors"], bypass["charges"], 0, BYPASS_CYCLES, BYPASS_STEP)
    ta_step = judge_step(ta_run["errors"], ta_run["charges"], TA_LEAD, TA_CYCLES, TA_STEP, stepped=True)
    sequence = int(ta_sequence_ok(bypass["ta_levels"], vdd) and bool(np.all(ta_run["ta_levels"] > vdd / 2)))
    with open(folder / "transistor_errors.txt", "w") as table:
        table.write("# written by benches/loop.py: run, compared cycle, phase error (s), filter charge (C), "
                    "ta_en (V), lock (V)\n")
        for label, run in (("bypass", bypass), ("ta", ta_run)):
            for k, row in enumerate(zip(run["errors"], run["charges"], run["ta_levels"], run["lock"])):
                table.write(f"{label} {k} {row[0]:.6e} {row[1]:.6e} {row[2]:.4f} {row[3]:.4f}\n")
    return {"ring_offset_pct": offset * 100, "release_residual_mv": (vctrl - zero) * 1e3, "c1_step_mv": trim * 1e3,
            "state_lock_peak_v": peak,
            "count_ok": int(count_ok(bypass["counts"], BYPASS_CYCLES + 1)
                            and count_ok(ta_run["counts"], TA_LEAD + TA_CYCLES)),
            "ta_sequence_ok": sequence, "step_lock_low": step_lock_low((bypass, ta_run), peak, vdd),
            "correction_ok": int(bypass_step["ok"] and ta_step["ok"] and sequence),
            "bypass_start_ps": bypass_step["step"] * 1e12, "bypass_end_ps": bypass_step["end"] * 1e12,
            "ta_pre_ps": float(np.mean(ta_run["errors"][:TA_LEAD])) * 1e12,
            "ta_step_ps": ta_step["step"] * 1e12, "ta_start_ps": ta_step["start"] * 1e12,
            "ta_peak_ps": ta_step["peak"] * 1e12, "ta_end_ps": ta_step["end"] * 1e12,
            "charge_sign_share": min(bypass_step["agreeing"], ta_step["agreeing"]),
            "power_mw": ta_run["supply"] * vdd * 1e3, "preset_wait_cycles": pump_write(schedule) - 2,
            "transistor_cpu_s": cpu,
            "sequences": {"bypass": bypass, "ta": ta_run}, "pump_write": pump_write(timing)}


def model_side(folder):
    """The model fitted at this corner and built around the step harness, beside the two chains.

    A fault in the model's part leaves step_error_pct unmeasured and is
    reported, but does not stop the chains beside it.
    """
    try:
        return fit_model(folder / "model")
    except Exception as error:  # noqa: BLE001
        return error


def parallel(calls):
    """Run (function, arguments...) calls on their own threads and return their results in order.

    The first call to fail stops the others' ngspice runs, and its own
    error, not a stopped run's, is the one raised.
    """
    def stopping(function, *arguments):
        try:
            return function(*arguments)
        except BaseException:
            STOP.set()
            raise

    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(stopping, *call) for call in calls]
    failures = [future.exception() for future in futures if future.exception()]
    if failures:
        raise ([error for error in failures if not isinstance(error, ngspice.Stopped)] or failures)[0]
    return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = environment()
    folder, vdd, step = Path(corner["dir"]), float(corner["vdd"]), step_for(corner["corner"])
    if not COSIM.exists():
        raise SystemExit(f"loop.py: {COSIM} is missing; run make cosim")
    if COSIM.stat().st_mtime < max(path.stat().st_mtime for path in [*(ROOT / "rtl").glob("*.sv"), rtl.LIST]):
        raise SystemExit(f"loop.py: {COSIM} is older than the RTL; run make cosim")
    ngspice.LIMIT = threading.BoundedSemaphore(CORES)

    # The merged bias and pump lose their ss start-up on the time step
    # between 220 and 350 ns, at any step cap down to 0.05 ns, so the two
    # start-up runs keep every unit; the runs after them start from the
    # nodes that they share.
    head, start_head = includes(corner, folder)
    values = filter_values(Path(corner["netlist"]).read_text(), float(os.environ.get("SIGNOFF_RSCALE", "nan")),
                           float(os.environ.get("SIGNOFF_CSCALE", "nan")))
    if any(not math.isfinite(value) for value in values.values()):
        raise SystemExit("loop.py: SIGNOFF_RSCALE and SIGNOFF_CSCALE must be set")
    target, cpu, sinks = RATIO * FREF, [], {}
    middle = vdd / 2

    # tracking bias for the surveys
    _, itrack, used = bias_point(start_head, vdd, middle, folder, "bias_survey")
    cpu.append(used)

    def frequency(band, vctrl, leaf=None):
        value, sinks[band, vctrl], used = ring_frequency(head, vdd, band, vctrl, leaf, folder)
        cpu.append(used)
        return value

    def frequencies(band, points, leaf=None):
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            return list(pool.map(lambda vctrl: frequency(band, vctrl, leaf), points))

    # band and fit
    band, seen = choose_band(lambda band: frequency(band, middle), target)
    low, high = frequencies(band, [middle - WIDE_STEP, middle + WIDE_STEP])
    wide = quadratic([(middle - WIDE_STEP, low), (middle, seen[band]), (middle + WIDE_STEP, high)])
    estimate, _ = lock_point(wide, target, WINDOW_EDGE, vdd - WINDOW_EDGE)
    points = [estimate + offset for offset in (-NEAR_STEP, 0.0, NEAR_STEP)]
    near = quadratic(list(zip(points, frequencies(band, points, itrack))))
    vlock, gain = lock_point(near, target, WINDOW_EDGE, vdd - WINDOW_EDGE)
    sink = {part: sink_at([(point, sinks[band, point][part]) for point in points], vlock) for part in ("ring", "track")}
    bias, _, used = bias_point(start_head, vdd, vlock, folder)
    cpu.append(used)
    currents, used = pump_current(head, vdd, vlock, folder, bias)
    cpu.append(used)
    four, used = pump_current(head, vdd, vlock, folder, bias, legs_high=True)
    cpu.append(used)

    # the two chains and the model fit
    setup = {"head": head, "vdd": vdd, "band": band, "vlock": vlock, "gain": gain, "fit": near, "bias": bias,
             "filter": values, "step": step, "sink": sink["ring"]}
    settling, transistor, model = parallel([(settling_chain, setup, folder / "settling"),
                                            (transistor_chain, setup, folder / "transistor"),
                                            (model_side, folder)])
    sequences = transistor.pop("sequences")
    figures = settling | transistor

    figures["locked"] = int(figures["settling_locked"] and figures["count_ok"] and figures["correction_ok"]
                            and figures["step_lock_low"] and abs(figures["ring_offset_pct"]) <= RING_AGREEMENT * 100)
    figures |= {"band": band, "vctrl_preset_v": vlock, "kvco_ghz_per_v": gain / 1e9,
                "vctrl_sink_na": (sink["ring"] + sink["track"]) * 1e9, "ring_sink_na": sink["ring"] * 1e9,
                "track_sink_na": sink["track"] * 1e9,
                "icp_up_ua": currents["up"] * 1e6, "icp_dn_ua": currents["dn"] * 1e6,
                "icp4_up_ua": four["up"] * 1e6, "icp4_dn_ua": four["dn"] * 1e6,
                "spice_cpu_s": sum(cpu) + figures["settling_cpu_s"] + figures["transistor_cpu_s"]}
    figures.pop("pump_write")

    # agreement
    try:
        if isinstance(model, Exception):
            raise model
        bench, fit, binary = model
        runs = {}
        for run in ("bypass", "ta"):
            errors = sequences[run]["errors"]
            runs[run] = model_step(bench, binary, fit, band, errors[0], run, sequences[run]["state"])
        state = sequences["ta"]["state"]
        figures |= {"model_vctrl_v": runs["ta"][2], "start_ring_offset_pct": (state["ring"] / target - 1) * 100,
                    "start_across_mv": state["across_at"] * 1e3}
        with open(folder / "agreement.txt", "w") as table:
            table.write("# written by benches/loop.py: run, compared cycle, transistor and model phase error (s), "
                        "transistor and model filter charge of the cycle (C)\n")
            for run, (model_errors_of, model_charges_of, _) in runs.items():
                ours = sequences[run]
                for k, (error, theirs) in enumerate(zip(ours["errors"], model_errors_of)):
                    charge = model_charges_of[k] if k < len(model_charges_of) else float("nan")
                    table.write(f"{run} {k} {error:.6e} {theirs:.6e} {ours['charges'][k]:.6e} {charge:.6e}\n")
        figures |= agreement(sequences["bypass"]["errors"], runs["bypass"][0], sequences["ta"]["errors"], runs["ta"][0])
        for label, errors, charges in (("bypass", sequences["bypass"]["errors"], sequences["bypass"]["charges"]),
                                       ("model_bypass", runs["bypass"][0], runs["bypass"][1])):
            current, offset = charge_line(errors, charges)
            figures[f"{label}_charge_ua"], figures[f"{label}_charge_offset_fc"] = current * 1e6, offset * 1e15
        model_four = model_pump_current(fit, 1, vlock)
        model_one = model_pump_current(fit, 0, vlock)
        figures |= {"model_icp4_up_ua": model_four["up"] * 1e6, "model_icp4_dn_ua": model_four["dn"] * 1e6,
                    "model_icp_up_ua": model_one["up"] * 1e6, "model_icp_dn_ua": model_one["dn"] * 1e6}
    except Exception as error:  # noqa: BLE001
        print(f"loop.py: step_error_pct not measured: {type(error).__name__}: {error}", file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, units.UnitError, KeyError) as error:
        raise SystemExit(f"loop.py: {error}")
