#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed loop on transistors with the RTL
# ------------------------------------------------------------------------------
"""Command bench `loop`, in the two-run form.

The whole core on transistors costs about 13 CPU-s per ns, so a settled
loop (over 300 ns) would take over an hour a corner. The bench therefore
makes two kinds of run, each with the control logic co-simulated:

settling    the detector side on transistors (refbuf, TA, PFD, lock
            detector, bias, pump, filter) around an oscillator and divider
            fitted at this corner, from the preset and a 50 ps start, for
            112 compared cycles
transistor  the whole core on transistors, with the preset opened five
            R1 C2 before pump-on and C1 trimmed to the transistor ring, ten
            reference cycles after steps of +25 and -25 ps, for the cycle
            count and the sign of the correction

locked needs the settling run to lock and settle, the fitted ring to agree
with the transistor ring within 1%, and the transistor runs to show both.
The settling chain and the transistor chain run in parallel, each ngspice
run on one thread in its own folder.
"""

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import kitcells, measure, ngspice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREF             = 312.5e6
RATIO            = 20
START_ERROR      = 50e-12     # s, divider late at the first compared edge
STEP_ERROR       = 25e-12     # s, each way in the transistor runs
PRE_STEP         = 100e-12    # s, divider late before pump-on in the transistor runs
WINDOW           = 20e-12     # s, lock window at the TA inputs
LOCK_CYCLES      = 32
SETTLING_CYCLES  = 128        # compared edges of the settling run; ff needs about 120 for its R1 C1 tail
SETTLING_MINUTES = 70         # its deck time limit (the ff run took 43 min)
SETTLE_BLOCK     = 16         # cycles in each of the two last blocks
SETTLE_TOLERANCE = 1e-12      # s, largest difference of the two block means
STEP_CYCLES      = 10         # compared reference edges of each transistor run
PRESET_TAUS      = 5          # R1 C2 from preset release to pump-on
RING_CYCLES      = 4          # reference cycles before pump-on that time the ring
RING_AGREEMENT   = 0.01       # fitted against transistor ring
FIRST_EDGE       = 0.4e-9     # s, first rising reference edge
STEP_MAX         = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}   # s, by corner
SURVEY_STEP      = 1e-12      # s, a kit decoder node stops 1.5 ps steps at ff
SURVEY_STOP      = 3.2e-9     # s, six cycles after start-up down to 3 GHz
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
SOLVER          = "rshunt=1e9"
BIAS_RAMP       = 20e-9     # s, supply ramp of the bias start-up run
BIAS_STOP       = 600e-9    # s, past the slowest start-up, about 215 ns at ss -40 C
BIAS_NODES      = r"x(?:bias|cp)\.[\w.]+|icp|iref_lock"
PUMP_ON         = 1e-9      # s, pump enabled in the current runs
PUMP_STOP       = 40e-9     # s, the current is averaged over the last 5 ns

SPICE_LEVELS = ["spice/ta.spice", "spice/vco.spice", "spice/mmd.spice", "spice/snepll_analog.spice"]
COSIM        = ROOT / "build" / "cosim" / "snepll_cosim.so"
DECK_CELLS   = ["BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

PROBES = {
    "transistor": {"ref_buf": "v(xa.xdet.ref_buf)", "div": "v(xa.div)", "ring_out": "v(xa.ring_out)",
                   "vctrl": "v(xa.vctrl)", "zero": "v(xa.xdet.xlf.zero)", "ta_en": "v(ta_en)", "lock": "v(lock)",
                   "supply": "i(vdd)"},
    "settling":   {"ref_buf": "v(xd.ref_buf)", "div": "v(div)", "vctrl": "v(vctrl)", "zero": "v(xd.xlf.zero)",
                   "ta_en": "v(ta_en)", "lock": "v(lock)"},
}
LOGIC_OUTPUTS = ["band2", "band1", "band0", "n3", "n2", "n1", "n0", "ta_en", "cp_hi", "preset_en", "pump_en",
                 "t4", "t3", "t2", "t1", "t0", "cmp_clk", "cmp_swap", "lock", "track_hold"]

# The settling deck has no ring, divider or output stage, so the outputs
# that only they read drive nothing there and get no buffer.
DRIVEN = {"transistor": LOGIC_OUTPUTS,
          "settling":   ["ta_en", "cp_hi", "preset_en", "pump_en", "lock"]}

# Set once either chain fails, so that the other stops at once rather than
# running on for figures that will not be printed.
STOP = threading.Event()

# Register writes as (reference edge, address, data).
CTRL, BAND = 0x0, 0x2
MANUAL, TA_EN, CP_HI, PRESET_EN, PUMP_EN = 0x80, 0x08, 0x04, 0x02, 0x01


def writes(band, wait):
    """Band first, then the mode: with a wait, the preset opens with the pump off and the pump turns on wait cycles later.

    Opening the preset together with pump-on starts the run with vctrl
    relaxing from the preset level onto C1 over R1 C2, a frequency kick of
    several percent. The transistor runs wait five R1 C2, so that the start
    error is the phase error alone.
    """
    mode = MANUAL | TA_EN | (CP_HI if PUMP_LEG else 0)
    if not wait:
        return [(1, BAND, band), (2, CTRL, mode | PUMP_EN)]
    return [(1, BAND, band), (2, CTRL, mode), (2 + wait, CTRL, mode | PUMP_EN)]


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
    """Header, leaf cells, the kit cells that only the levels above use, and those levels."""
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
    return "\n".join([f".include {corner['header']}", f".include {corner['netlist']}", f".include {kit}"]
                     + [f".include {path}" for path in levels])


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

def survey_deck(head, vdd, band, vctrl):
    """Ring with its loads (first divider cell and output buffer) at a fixed vctrl.

    The ring has no operating point that ngspice can find from a fixed
    vctrl, so every ring run starts from initial conditions (uic).
    """
    bits = [vdd if band >> bit & 1 else 0 for bit in range(3)]
    return f"""* ring survey, band {band}, vctrl {vctrl:.4f} V
{head}
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
vband0 band0 0 {bits[0]}
vband1 band1 0 {bits[1]}
vband2 band2 0 {bits[2]}
vhigh high 0 {vdd}
vlow low 0 0
xvco vdd 0 vctrl band0 band1 band2 ring_out vco
xload vdd 0 ring_out fout low mod_out low div23
xoutbuf vdd 0 ring_out low low low low high clk_t clk_c outbuf
cload_t clk_t 0 20f
cload_c clk_c 0 20f
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd}
.options {SOLVER}
.tran 1p {SURVEY_STOP} 0 {SURVEY_STEP} uic
.meas tran t_first when v(ring_out)={vdd / 2} rise=4
.meas tran t_last when v(ring_out)={vdd / 2} rise=10
.end
"""


def ring_frequency(head, vdd, band, vctrl, folder):
    text, cpu = ngspice.run(survey_deck(head, vdd, band, vctrl), folder, f"survey_b{band}_{vctrl:.3f}")
    times = ngspice.measures(text, ["t_first", "t_last"])
    return 6.0 / (times["t_last"] - times["t_first"]), cpu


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


def pump_deck(head, vdd, vout, direction, legs_high, bias):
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
             "pump_en": 0} | bias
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
ntrack itrack itrack 0 0 nmos_rvt l=40n nfin=32
.options {SOLVER}
{initial_conditions(start)}
.tran 10p {PUMP_STOP} 0 20p uic
.meas tran icp avg i(vout) from={PUMP_STOP - 5e-9} to={PUMP_STOP}
.end
"""


def bias_point(head, vdd, vout, folder):
    """Node voltages of the bias and pump once started, pump off and all legs selected.

    Every closed-loop run starts from initial conditions, and the bias alone
    takes about 200 ns to start up from zero, so its own operating point is
    given to those runs. ngspice finds no DC operating point of the bias at
    -40 C, so the supply is ramped from zero and the nodes are read at the
    end of the ramp's transient. The pump is in its reset state (pump_en
    low, cp_hi high), as the logic holds it until the first writes.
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
ntrack itrack itrack 0 0 nmos_rvt l=40n nfin=32
.options {SOLVER}
.tran 0.2n {BIAS_STOP} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata bias_point.txt all
.endc
.end
"""
    text, cpu = ngspice.run(deck, folder, "bias_point")
    return last_values(Path(folder) / "bias_point.txt", BIAS_NODES), cpu


def last_values(path, pattern):
    """Values of the wanted vectors at the last time point of a wrdata table with names."""
    waves = measure.read_wrdata(path)
    nodes = {name: float(values[-1]) for name, values in waves.items() if re.fullmatch(pattern, name)}
    if not {"icp", "iref_lock"} <= nodes.keys() or not any(name.startswith("xbias.") for name in nodes):
        raise measure.MeasureError("the bias start-up gave no bias node voltages")
    return nodes


def pump_current(head, vdd, vout, folder, bias):
    currents, cpu = {}, 0.0
    for direction in ("up", "dn"):
        text, used = ngspice.run(pump_deck(head, vdd, vout, direction, PUMP_LEG, bias), folder, f"pump_{direction}")
        currents[direction] = abs(ngspice.measures(text, ["icp"])["icp"])
        cpu += used
    return currents, cpu


def preset_deck(head, vdd, start, release, stop):
    return f"""* filter preset at reset, released at {release:.4e} s
{head}
vdd vdd 0 {vdd}
vpreset preset_en 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)
xlf vdd 0 vctrl preset_en lf
.ic v(vctrl)={start} v(xlf.zero)={start}
.tran 10p {stop} 0 10p uic
.meas tran v_end avg v(xlf.zero) from={stop - 0.2e-9} to={stop}
.end
"""


def filter_start(head, vdd, vlock, schedule, folder):
    """Initial filter voltage that the reset-time preset carries to vlock on C1 by pump-on.

    The logic holds the preset from reset until its release, and the filter
    is linear, so one run gives the share of the way to vdd/2 that C1
    travels. C1 is the node that counts: vctrl settles onto it within a few
    R1 C2 after the preset opens.
    """
    release = preset_release_time(schedule) + 60e-12
    stop = pump_on_time(schedule) + 0.4e-9
    text, cpu = ngspice.run(preset_deck(head, vdd, vlock, release, stop), folder, "preset", stop=STOP)
    share = (ngspice.measures(text, ["v_end"])["v_end"] - vlock) / (vdd / 2 - vlock) if vlock != vdd / 2 else 0.0
    if not 0 <= share < 0.9:
        raise measure.MeasureError(f"the preset moved vctrl by {share:.2f} of the way to vdd/2")
    return (vlock - share * vdd / 2) / (1 - share), share, cpu


# ------------------------------------------------------------------------------
# Reference and register port
# ------------------------------------------------------------------------------

def first_compared(schedule):
    """Index of the first reference edge compared with the pump on.

    Reset spans edge 0, because the co-simulated logic sees its reset only at
    a clock edge. The last write turns the pump on at the falling edge after
    its own edge, and the next rising edge is the first compared.
    """
    return schedule[-1][0] + 1


def pump_on_time(schedule):
    return FIRST_EDGE + (schedule[-1][0] + 0.5) / FREF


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

def core_lines(kind, vdd, fit):
    if kind == "transistor":
        return """xa vdd_core 0 ref_core band0 band1 band2 n0 n1 n2 n3 ta_en cp_hi preset_en pump_en
+ t0 t1 t2 t3 t4 cmp_clk cmp_swap track_hold ref_clk div_clk lock_sample cmp_out clk_t clk_c snepll_analog
cload_t clk_t 0 20f
cload_c clk_c 0 20f"""
    v0, f0, k1, k2 = fit
    # The phase integrator counts output cycles (1 V a cycle, so 1 nF takes
    # the frequency in A/ns). The divider edge is the phase
    # crossing a multiple of N, shaped to about 20 ps and driven through two
    # kit inverters as the divider's own output stage would be.
    return f"""xd vdd_core 0 ref_core div ta_en cp_hi preset_en pump_en ref_clk lock_sample vctrl itrack snepll_detector
ntrack itrack itrack 0 0 nmos_rvt l=40n nfin=32
bfrequency 0 phase i=1e-9*({f0:.6e} + {k1:.6e}*(v(vctrl)-{v0:.6f}) + {k2:.6e}*(v(vctrl)-{v0:.6f})^2)
cphase phase 0 1n
bdivider div_shape 0 v={vdd / 2}*(1+tanh(40*sin(2*pi*v(phase)/{RATIO})))
xdiv_drive 0 vdd_core div_shape div_b INVx2_ASAP7_75t_R
xdiv_out 0 vdd_core div_b div INVx2_ASAP7_75t_R
xdiv_clk 0 vdd_core div div_clk BUFx2_ASAP7_75t_R
vcmp cmp_out 0 0
cw_div div 0 {{cwire}}
cw_vctrl vctrl 0 {{cwire}}"""


def loop_deck(kind, head, vdd, schedule, vstart, stages, phase, stop, folder, fit, bias, step):
    edges = reference_edges(int(stop * FREF) + 2, stages)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "writes.stim").write_text(stimulus(schedule, edges))
    cosim = folder / "snepll_cosim.so"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(COSIM)
    buffers = "\n".join(f"xbuf_{name} 0 vdd_core a_{name} {name} BUFx2_ASAP7_75t_R" for name in DRIVEN[kind])
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    bridged = " ".join(f"d_{name}" for name in DRIVEN[kind])
    analog = " ".join(f"a_{name}" for name in DRIVEN[kind])
    rdata = " ".join(f"d_rdata{bit}" for bit in range(7, -1, -1))
    probes = " ".join(PROBES[kind].values())
    # With uic a node left out starts at zero, so the supplies are given too,
    # or every capacitor to vdd would start a full supply off.
    if kind == "transistor":
        initial = f"v(xa.vctrl)={vstart} v(xa.xdet.xlf.zero)={vstart} v(xa.xvco.ring1)=0 v(xa.xvco.ring2)={vdd}"
        initial += f" v(xa.vtrack)={vdd / 2} v(xa.xtrack.vref)={vdd / 2}"
        detector = "xa.xdet."
    else:
        initial = f"v(vctrl)={vstart} v(xd.xlf.zero)={vstart} v(phase)={phase:.6f}"
        detector = "xd."
    initial += f" v(vdd_core)={vdd} v(vdd)={vdd}"
    initial += "".join(f"\n+ v({detector}{node})={value:.6g}" for node, value in bias.items())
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
{core_lines(kind, vdd, fit)}

* logic, with a kit buffer between each output and the core
ain [ref_clk lock_sample div_clk cmp_out] [d_ref_clk d_lock_sample d_div_clk d_cmp_out] to_logic
aport [d_rst_n d_enable d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write] port_source
actrl [d_ref_clk d_rst_n d_enable d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write d_lock_sample d_div_clk d_cmp_out]
+ [{rdata} {digital}] ctrl
aout [{bridged}] [{analog}] to_analog
{buffers}
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model port_source d_source(input_file="writes.stim")
.model ctrl d_cosim(simulation="./snepll_cosim.so" delay=30p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=20p t_fall=20p)

.ic {initial}
.options klu {SOLVER}

.control
set num_threads=1
save {probes}
tran 1p {stop} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata {kind}.dat {probes}
.endc
.end
"""


def read_run(kind, folder, vdd):
    waves = measure.read_wrdata(folder / f"{kind}.dat")
    time = measure.vector(waves, "time")
    names = ["ref_buf", "div"] + (["ring_out"] if kind == "transistor" else [])
    edges = {name: measure.crossings(time, measure.vector(waves, PROBES[kind][name]), vdd / 2) for name in names}
    return waves, time, edges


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


def phase_run(kind, setup, schedule, vstart, folder, step):
    """Run up to the first compared edge, with the reference not moved.

    Returns the divider's own error at that edge, the waveforms and the CPU.
    """
    first = compared_start(schedule)
    _, cpu = run_loop(f"{kind}_phase", folder, lambda size: loop_deck(
        kind, setup["head"], setup["vdd"], schedule, vstart, (), 0.0, first + 0.5 / FREF, folder, setup["fit"],
        setup["bias"], size), step)
    waves, time, edges = read_run(kind, folder, setup["vdd"])
    natural, _ = first_compared_error(edges["ref_buf"], edges["div"], first)
    return natural, waves, time, edges, cpu


def main_run(kind, setup, schedule, vstart, stages, phase, cycles, folder, step, minutes=30, retry=True):
    """Run the given compared cycles with the reference moved by the stages or the ring started at a phase."""
    stop = compared_start(schedule, stages) + (cycles - 0.75) / FREF
    _, cpu = run_loop(kind, folder, lambda size: loop_deck(
        kind, setup["head"], setup["vdd"], schedule, vstart, stages, phase, stop, folder, setup["fit"], setup["bias"],
        size), step, minutes, retry)
    waves, time, edges = read_run(kind, folder, setup["vdd"])
    _, start = first_compared_error(edges["ref_buf"], edges["div"], compared_start(schedule, stages))
    return waves, time, edges, start, cpu


def step_stages(schedule, natural, wanted):
    """Reference stages of a transistor step run.

    The PFD pairs edges by their history, so a reference moved only at the
    first compared edge can leave it pairing each divider edge with the
    reference edge before it, a whole period out, when the divider leads.
    The reference therefore moves from edge 3, once the preset-opening write
    has been launched, to a divider late by PRE_STEP, which pairs the edges
    properly, and one cycle before the first compared edge on by a further
    PRE_STEP - wanted to the wanted error. Until pump-on nothing that the
    ring sees depends on the reference, so the divider's phase is the phase
    run's. The first move is split over two edges, so that no reference
    pulse is shorter than a quarter period.
    """
    first, early = first_compared(schedule), shift_for(natural, PRE_STEP)
    return [(3, early / 2), (4, early), (first - 1, early + PRE_STEP - wanted)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settled(errors, block=SETTLE_BLOCK, tolerance=SETTLE_TOLERANCE):
    """1 when the means of the last two blocks of cycles agree within the tolerance."""
    errors = np.asarray(errors, float)
    if errors.size < 2 * block:
        raise measure.MeasureError(f"settling needs {2 * block} cycles, the run has {errors.size}")
    last, before = np.mean(errors[-block:]), np.mean(errors[-2 * block:-block])
    return int(abs(last - before) <= tolerance), float(last - before)


def settling_figures(waves, time, edges, start, vdd):
    compared = np.asarray(edges["ref_buf"][start:])
    errors = measure.phase_errors(compared, edges["div"])
    ta_levels = [measure.level_at(time, measure.vector(waves, PROBES["settling"]["ta_en"]), edge) for edge in compared]
    lock_level = measure.level_at(time, measure.vector(waves, PROBES["settling"]["lock"]), time[-1])
    # The fitted divider holds exactly N cycles of its phase by construction,
    # so the count is judged in the transistor runs alone.
    counts = np.full(errors.size, RATIO)
    locked = measure.lock_decision(errors, counts, RATIO, ta_levels, lock_level, vdd, WINDOW, LOCK_CYCLES)
    is_settled, drift = settled(errors)
    return {"settling_locked": int(locked and is_settled), "settled": is_settled, "settle_drift_ps": drift * 1e12,
            "spe_ps": measure.static_phase_error(errors, LOCK_CYCLES) * 1e12, "start_error_ps": errors[0] * 1e12,
            "lock_high": int(lock_level > vdd / 2)}


def filter_charge(zero, vctrl, values):
    """Charge on C1 and C2, the filter's state."""
    return values["C1"] * zero + values["C2"] * vctrl


def correction(plus, minus, charge_plus, charge_minus):
    """Judge two runs with opposite steps from the same start in lock.

    Everything the two runs share cancels in their difference: the phase-
    error difference must take the sign of the step and shrink, and the
    filter charge difference at the end must have the step's sign, because
    a late divider must pump up.
    """
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    cycles = min(plus.size, minus.size)
    if cycles < 4:
        raise measure.MeasureError("a correction needs four compared edges in each run")
    difference = plus[:cycles] - minus[:cycles]
    step, end = difference[0], float(np.mean(difference[-3:]))
    charge = charge_plus - charge_minus
    right_sign = np.sign(charge) == np.sign(step) != 0
    shrank = abs(end) < abs(step)
    return int(bool(right_sign and shrank)), step, end, charge


def step_figures(waves, time, edges, start):
    compared = np.asarray(edges["ref_buf"][start:])
    errors = measure.phase_errors(compared, edges["div"])
    div = np.asarray(edges["div"])
    div = div[div >= compared[0] - 0.5 / FREF]
    counts = measure.cycle_counts(edges["ring_out"], div)
    period = 1 / FREF
    quiet = compared[-1] - period / 4
    zero = measure.level_at(time, measure.vector(waves, PROBES["transistor"]["zero"]), quiet)
    vctrl = measure.level_at(time, measure.vector(waves, PROBES["transistor"]["vctrl"]), quiet)
    supply = measure.average(time, measure.vector(waves, PROBES["transistor"]["supply"]), compared[-5], compared[-1])
    return {"errors": errors, "counts": counts, "zero": zero, "vctrl": vctrl, "supply": abs(supply)}


def count_ok(counts):
    counts = np.asarray(counts)
    return int(counts.size >= STEP_CYCLES - 1 and bool(np.all(counts == RATIO)))


def ring_before_pump(waves, time, edges, schedule):
    """Ring frequency and C1 and vctrl over the last cycles before pump-on."""
    on, period = pump_on_time(schedule), 1 / FREF
    ring = measure.frequency([edge for edge in edges["ring_out"] if on - RING_CYCLES * period <= edge <= on])
    zero = measure.average(time, measure.vector(waves, PROBES["transistor"]["zero"]), on - RING_CYCLES * period, on)
    vctrl = measure.average(time, measure.vector(waves, PROBES["transistor"]["vctrl"]), on - RING_CYCLES * period, on)
    return ring, zero, vctrl


def fitted(fit, vctrl):
    v0, f0, k1, k2 = fit
    return f0 + k1 * (vctrl - v0) + k2 * (vctrl - v0) ** 2


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def settling_chain(setup, folder):
    """Filter start trimmed once so that C1 is at the lock point at pump-on, then the settling run.

    The preset opens five R1 C2 before pump-on, as in the transistor runs,
    so that vctrl has settled onto C1 and the ring starts at the lock
    frequency: opened at pump-on, it kicks the ring about 3% fast. The start
    error is set by the fitted ring's initial phase, not by moving the
    reference, so every edge before pump-on already holds the start's
    relation and the PFD pairs the edges as it will in lock.
    """
    values = setup["filter"]
    schedule = writes(setup["band"], preset_wait(values["R1"], values["C2"]))
    vlock, first = setup["vlock"], compared_start(schedule)
    vstart, share, cpu = filter_start(setup["head"], setup["vdd"], vlock, schedule, folder)
    _, waves, time, _, used = phase_run("settling", setup, schedule, vstart, folder, setup["step"])
    cpu += used
    von = measure.level_at(time, measure.vector(waves, PROBES["settling"]["zero"]), pump_on_time(schedule))
    vstart += (vlock - von) / (1 - share)
    natural, waves, time, _, used = phase_run("settling", setup, schedule, vstart, folder, setup["step"])
    cpu += used
    von = measure.level_at(time, measure.vector(waves, PROBES["settling"]["zero"]), pump_on_time(schedule))
    rate = fitted(setup["fit"], measure.level_at(time, measure.vector(waves, PROBES["settling"]["vctrl"]),
                                                 first + natural))
    waves, time, edges, start, used = main_run("settling", setup, schedule, vstart, (),
                                               start_phase(natural, START_ERROR, rate), SETTLING_CYCLES, folder,
                                               setup["step"], SETTLING_MINUTES, retry=False)
    figures = settling_figures(waves, time, edges, start, setup["vdd"])
    figures["filter_error_mv"] = (von - vlock) * 1e3
    figures["settling_cpu_s"] = cpu + used
    return figures


def start_phase(natural, wanted, rate):
    """Initial phase of the fitted ring, in output cycles, that moves its divider edge by natural - wanted."""
    return (natural - wanted) * rate


def transistor_chain(setup, folder):
    """Start in lock: the preset opens five R1 C2 before pump-on and C1 is trimmed to the ring.

    The phase run times the transistor ring over the cycles before pump-on,
    where vctrl has settled onto C1, and moves the C1 start by the frequency
    error over the gain. The divider's phase at the first compared edge then
    moves by that frequency change over the time since vctrl followed C1;
    both step runs share that estimate, so it cancels in their difference.
    """
    values, vdd, target = setup["filter"], setup["vdd"], RATIO * FREF
    schedule = writes(setup["band"], preset_wait(values["R1"], values["C2"]))
    vstart, share, cpu = filter_start(setup["head"], vdd, setup["vlock"], schedule, folder / "phase")
    natural, waves, time, edges, used = phase_run("transistor", setup, schedule, vstart, folder / "phase", setup["step"])
    cpu += used
    ring, zero, vctrl = ring_before_pump(waves, time, edges, schedule)
    offset = ring / fitted(setup["fit"], zero) - 1
    vstart += (target - ring) / setup["gain"] / (1 - share)
    following = compared_start(schedule) - preset_release_time(schedule) - values["R1"] * values["C2"]
    natural -= following * (target - ring) / target

    def step_run(sign, name):
        return main_run("transistor", setup, schedule, vstart, step_stages(schedule, natural, sign * STEP_ERROR), 0.0,
                        STEP_CYCLES, folder / name, setup["step"])

    results = parallel([(step_run, +1, "plus"), (step_run, -1, "minus")])
    steps = []
    for waves, time, edges, start, used in results:
        steps.append(step_figures(waves, time, edges, start))
        cpu += used
    plus, minus = steps
    ok, step, end, charge = correction(plus["errors"], minus["errors"], filter_charge(plus["zero"], plus["vctrl"], values),
                                       filter_charge(minus["zero"], minus["vctrl"], values))
    return {"ring_offset_pct": offset * 100, "release_residual_mv": (vctrl - zero) * 1e3,
            "count_ok": int(count_ok(plus["counts"]) and count_ok(minus["counts"])), "correction_ok": ok,
            "step_plus_start_ps": plus["errors"][0] * 1e12, "step_minus_start_ps": minus["errors"][0] * 1e12,
            "step_difference_start_ps": step * 1e12, "step_difference_end_ps": end * 1e12,
            "vctrl_step_mv": charge / (values["C1"] + values["C2"]) * 1e3,
            "power_mw": (plus["supply"] + minus["supply"]) / 2 * vdd * 1e3, "preset_wait_cycles": schedule[-1][0] - 2,
            "transistor_cpu_s": cpu}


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
    if COSIM.stat().st_mtime < max(path.stat().st_mtime for path in (ROOT / "rtl").glob("*.sv")):
        raise SystemExit(f"loop.py: {COSIM} is older than the RTL; run make cosim")
    head = includes(corner, folder)
    values = filter_values(Path(corner["netlist"]).read_text(), float(os.environ.get("SIGNOFF_RSCALE", "nan")),
                           float(os.environ.get("SIGNOFF_CSCALE", "nan")))
    if any(not math.isfinite(value) for value in values.values()):
        raise SystemExit("loop.py: SIGNOFF_RSCALE and SIGNOFF_CSCALE must be set")
    target, cpu = RATIO * FREF, []

    def frequency(band, vctrl):
        value, used = ring_frequency(head, vdd, band, vctrl, folder)
        cpu.append(used)
        return value

    # band and fit
    middle = vdd / 2
    band, seen = choose_band(lambda band: frequency(band, middle), target)
    wide = quadratic([(middle - WIDE_STEP, frequency(band, middle - WIDE_STEP)), (middle, seen[band]),
                      (middle + WIDE_STEP, frequency(band, middle + WIDE_STEP))])
    estimate, _ = lock_point(wide, target, WINDOW_EDGE, vdd - WINDOW_EDGE)
    near = quadratic([(estimate + offset, frequency(band, estimate + offset))
                      for offset in (-NEAR_STEP, 0.0, NEAR_STEP)])
    vlock, gain = lock_point(near, target, WINDOW_EDGE, vdd - WINDOW_EDGE)
    bias, used = bias_point(head, vdd, vlock, folder)
    cpu.append(used)
    currents, used = pump_current(head, vdd, vlock, folder, bias)
    cpu.append(used)

    # the two chains
    setup = {"head": head, "vdd": vdd, "band": band, "vlock": vlock, "gain": gain, "fit": near, "bias": bias,
             "filter": values, "step": step}
    settling, transistor = parallel([(settling_chain, setup, folder / "settling"),
                                     (transistor_chain, setup, folder / "transistor")])
    figures = settling | transistor

    figures["locked"] = int(figures["settling_locked"] and figures["count_ok"] and figures["correction_ok"]
                            and abs(figures["ring_offset_pct"]) <= RING_AGREEMENT * 100)
    figures |= {"band": band, "vctrl_preset_v": vlock, "kvco_ghz_per_v": gain / 1e9,
                "icp_up_ua": currents["up"] * 1e6, "icp_dn_ua": currents["dn"] * 1e6,
                "cpu_s": sum(cpu) + figures["settling_cpu_s"] + figures["transistor_cpu_s"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, KeyError) as error:
        raise SystemExit(f"loop.py: {error}")
