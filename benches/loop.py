#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed loop on transistors with the RTL
# ------------------------------------------------------------------------------
"""Command bench `loop`, in the two-run form.

The whole core on transistors costs about 13 CPU-s per ns, so a settled
loop (over 200 ns) would take near an hour a corner. The bench therefore
makes two runs, each with the control logic co-simulated:

settling    the detector side on transistors (refbuf, TA, PFD, lock
            detector, bias, pump, filter) around an oscillator and divider
            fitted at this corner, from a 50 ps start until settled
transistor  the whole core on transistors, ten reference cycles started near
            lock with a step, for the cycle count and the correction's sign

locked needs the settling run to lock and the transistor run to show both.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import kitcells, measure, ngspice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREF            = 312.5e6
RATIO           = 20
START_ERROR     = 50e-12     # s, divider late at the first compared edge
STEP_ERROR      = 25e-12     # s, step of the transistor run
WINDOW          = 20e-12     # s, lock window at the TA inputs
LOCK_CYCLES     = 32
SETTLING_CYCLES = 64         # compared reference edges of the settling run
STEP_CYCLES     = 10         # compared reference edges of the transistor run
FIRST_EDGE      = 0.4e-9     # s, first rising reference edge
STEP_MAX        = 3e-12      # s, 50 steps of the 6.25 GHz cycle
SURVEY_STEP     = 1e-12      # s, a kit decoder node stops 1.5 ps steps at ff
SURVEY_STOP     = 3.2e-9     # s, six cycles after start-up down to 3 GHz
WINDOW_EDGE     = 0.20       # V, control window from each rail
WIDE_STEP       = 0.10       # V, band fit each side of mid-window
NEAR_STEP       = 0.03       # V, local fit each side of the lock point
PUMP_LEG        = 0          # cp_hi in TA mode

# The BSIM-CMG thermal nodes of idle devices can leave the matrix singular
# (kit decoder cells at ff stopped the survey), so every node gets 1 GOhm to
# ground, which is 0.35 nA at mid-rail.
SOLVER          = "rshunt=1e9"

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
                 "t4", "t3", "t2", "t1", "t0", "cmp_clk", "cmp_swap", "lock"]

# Register writes, one a reference cycle (address, data).
CTRL, BAND = 0x0, 0x2
MANUAL, TA_EN, CP_HI, PRESET_EN, PUMP_EN = 0x80, 0x08, 0x04, 0x02, 0x01


def writes(band):
    """Band first, then the mode with the preset off and the pump on. N keeps its reset value of 20."""
    return [(BAND, band), (CTRL, MANUAL | TA_EN | (CP_HI if PUMP_LEG else 0) | PUMP_EN)]


# ------------------------------------------------------------------------------
# Corner and includes
# ------------------------------------------------------------------------------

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
    kit.write_text("* Written by benches/loop.py through tools/kitcells.py\n"
                   + "".join(kitcells.renamed(block) for block in kitcells.collect(wanted, library)))
    return "\n".join([f".include {corner['header']}", f".include {corner['netlist']}", f".include {kit}"]
                     + [f".include {path}" for path in levels])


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


def pump_deck(head, vdd, vout, direction, legs_high):
    up, dn = (vdd, 0) if direction == "up" else (0, vdd)
    return f"""* pump current, {direction}, cp_hi {legs_high}
{head}
vdd vdd 0 {vdd}
vout out 0 {vout}
vup up 0 {up}
vupb up_b 0 {vdd - up}
vdn dn 0 {dn}
vdnb dn_b 0 {vdd - dn}
vhi cp_hi 0 {vdd if legs_high else 0}
ven pump_en 0 {vdd}
xbias vdd 0 vbn vbp bias
xcp vdd 0 vbn vbp up up_b dn dn_b cp_hi pump_en out cp
.tran 10p 4n
.meas tran icp avg i(vout) from=2n to=4n
.end
"""


def bias_point(head, vdd, vout, folder):
    """Node voltages of the bias and pump at their operating point, pump off and all legs selected.

    Every closed-loop run starts from initial conditions, and the bias alone
    takes about 170 ns to start up from zero, so its own operating point is
    given to those runs. The pump is in its reset state (pump_en low, cp_hi
    high), as the logic holds it until the first writes.
    """
    deck = f"""* bias and pump operating point
{head}
vdd vdd 0 {vdd}
vout out 0 {vout}
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vhi cp_hi 0 {vdd}
ven pump_en 0 0
xbias vdd 0 vbn vbp bias
xcp vdd 0 vbn vbp up up_b dn dn_b cp_hi pump_en out cp
.control
op
print all
.endc
.end
"""
    text, cpu = ngspice.run(deck, folder, "bias_point")
    nodes = {}
    for name, value in re.findall(r"(?m)^\s*(x(?:bias|cp)\.[\w.]+|vbn|vbp)\s*=\s*([-+0-9.eE]+)\s*$", text):
        nodes[name] = float(value)
    if not {"vbn", "vbp"} <= nodes.keys() or not any(name.startswith("xbias.") for name in nodes):
        raise measure.MeasureError("the bias operating point gave no bias node voltages")
    return nodes, cpu


def pump_current(head, vdd, vout, folder):
    currents, cpu = {}, 0.0
    for direction in ("up", "dn"):
        text, used = ngspice.run(pump_deck(head, vdd, vout, direction, PUMP_LEG), folder, f"pump_{direction}")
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


def filter_start(head, vdd, vlock, folder):
    """Initial filter voltage that the reset-time preset carries to vlock by the time the pump turns on.

    The logic holds the preset on from reset until the pump turns on, and
    the filter is linear, so one run gives the share of the way to vdd/2
    that C1 travels. C1 is the node that counts: vctrl settles to it within
    a few R1 C2 after the preset opens.
    """
    release = pump_on_time() + 60e-12
    stop = pump_on_time() + 0.4e-9
    text, cpu = ngspice.run(preset_deck(head, vdd, vlock, release, stop), folder, "preset")
    share = (ngspice.measures(text, ["v_end"])["v_end"] - vlock) / (vdd / 2 - vlock) if vlock != vdd / 2 else 0.0
    if not 0 <= share < 0.9:
        raise measure.MeasureError(f"the preset moved vctrl by {share:.2f} of the way to vdd/2")
    return (vlock - share * vdd / 2) / (1 - share), share, cpu


# ------------------------------------------------------------------------------
# Reference and register port
# ------------------------------------------------------------------------------

def first_compared():
    """Index of the first reference edge compared with the pump on.

    Reset spans edge 0, because the co-simulated logic sees its reset only at
    a clock edge. The writes take the edges after it, and the last one turns
    the pump on at the falling edge that follows.
    """
    return len(writes(0)) + 1


def reference_edges(shift, count):
    """Rising edges of the reference, every one from the first compared on moved by shift."""
    period = 1 / FREF
    return [FIRST_EDGE + k * period + (shift if k >= first_compared() else 0.0) for k in range(count)]


def reference_pwl(vdd, edges, edge_time=15e-12):
    period = 1 / FREF
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - edge_time / 2, 0.0), (edge + edge_time / 2, vdd),
                   (edge + period / 2 - edge_time / 2, vdd), (edge + period / 2 + edge_time / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def stimulus(band):
    """d_source lines: rst_n enable addr[3:0] wdata[7:0] reg_write, changed mid-way between rising edges."""
    period = 1 / FREF

    def line(time, rst_n, address, data, write):
        bits = [rst_n, 1] + [address >> bit & 1 for bit in (3, 2, 1, 0)] + [data >> bit & 1 for bit in range(7, -1, -1)]
        return f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits + [write])

    lines = [line(0.0, 0, 0, 0, 0), line(FIRST_EDGE + period / 4, 1, 0, 0, 0)]
    for cycle, (address, data) in enumerate(writes(band), start=1):
        lines.append(line(FIRST_EDGE + (cycle - 0.5) * period, 1, address, data, 1))
    lines.append(line(FIRST_EDGE + (first_compared() - 0.5) * period, 1, 0, 0, 0))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Closed-loop decks
# ------------------------------------------------------------------------------

def core_lines(kind, vdd, fit):
    if kind == "transistor":
        return """xa vdd_core 0 ref_core band0 band1 band2 n0 n1 n2 n3 ta_en cp_hi preset_en pump_en
+ t0 t1 t2 t3 t4 cmp_clk cmp_swap ref_clk div_clk lock_sample cmp_out clk_t clk_c snepll_analog
cload_t clk_t 0 20f
cload_c clk_c 0 20f"""
    v0, f0, k1, k2 = fit
    # The phase integrator counts output cycles (1 V a cycle, so 1 nF takes
    # the frequency in A/ns). The divider edge is the phase
    # crossing a multiple of N, shaped to about 20 ps and driven through two
    # kit inverters as the divider's own output stage would be.
    return f"""xd vdd_core 0 ref_core div ta_en cp_hi preset_en pump_en ref_clk lock_sample vctrl snepll_detector
bfrequency 0 phase i=1e-9*({f0:.6e} + {k1:.6e}*(v(vctrl)-{v0:.6f}) + {k2:.6e}*(v(vctrl)-{v0:.6f})^2)
cphase phase 0 1n
bdivider div_shape 0 v={vdd / 2}*(1+tanh(40*sin(2*pi*v(phase)/{RATIO})))
xdiv_drive 0 vdd_core div_shape div_b INVx2_ASAP7_75t_R
xdiv_out 0 vdd_core div_b div INVx2_ASAP7_75t_R
xdiv_clk 0 vdd_core div div_clk BUFx2_ASAP7_75t_R
vcmp cmp_out 0 0
cw_div div 0 {{cwire}}
cw_vctrl vctrl 0 {{cwire}}"""


def loop_deck(kind, head, vdd, band, vstart, shift, stop, folder, fit, bias, step=STEP_MAX):
    (folder / "writes.stim").write_text(stimulus(band))
    cosim = folder / "snepll_cosim.so"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(COSIM)
    edges = reference_edges(shift, int(stop * FREF) + 2)
    buffers = "\n".join(f"xbuf_{name} 0 vdd a_{name} {name} BUFx2_ASAP7_75t_R" for name in LOGIC_OUTPUTS)
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(f"a_{name}" for name in LOGIC_OUTPUTS)
    rdata = " ".join(f"d_rdata{bit}" for bit in range(7, -1, -1))
    probes = " ".join(PROBES[kind].values())
    if kind == "transistor":
        initial = f"v(xa.vctrl)={vstart} v(xa.xdet.xlf.zero)={vstart} v(xa.xvco.ring1)=0 v(xa.xvco.ring2)={vdd}"
        detector = "xa.xdet."
    else:
        initial = f"v(vctrl)={vstart} v(xd.xlf.zero)={vstart} v(phase)=0"
        detector = "xd."
    initial += "".join(f"\n+ v({detector}{node})={value:.6g}" for node, value in bias.items())
    return f"""* snepll closed loop, {kind} run, band {band}
{head}

* supplies: vdd_core feeds the core alone, vdd the testbench drivers
vdd vdd_core 0 {vdd}
vdd_tb vdd 0 {vdd}

* reference through real drivers
vref ref_src 0 pwl({reference_pwl(vdd, edges)})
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
aout [{digital}] [{analog}] to_analog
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


def first_compared_error(ref_edges, div_edges, shift):
    """Phase error at the first edge compared with the pump on, and that edge's index."""
    target = reference_edges(shift, first_compared() + 1)[-1]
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


def pump_on_time():
    """The pump turns on at the falling reference edge after the last write."""
    return reference_edges(0.0, first_compared())[-1] + 0.5 / FREF


def run_loop(name, folder, deck):
    """Run a closed-loop deck, once more at a third of the step if the time step collapses.

    Kit cells' internal nodes can stop trap at 3 ps steps at ff. The retry
    costs three times the run and is taken only where it happens.
    """
    try:
        return ngspice.run(deck(STEP_MAX), folder, name)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        return ngspice.run(deck(STEP_MAX / 3), folder, name)


def phase_run(kind, head, vdd, band, vstart, folder, fit, bias, gain=None):
    """Run up to the first compared edge.

    Returns the divider's own error there, the C1 voltage at pump-on, the
    ring's frequency over the two cycles before pump-on referred to that C1
    voltage (transistor runs only) and CPU. The preset still holds vctrl
    above C1 then, so the ring's own frequency is moved by the gain times
    the difference.
    """
    period = 1 / FREF
    first = reference_edges(0.0, first_compared() + 1)[-1]
    _, cpu = run_loop(f"{kind}_phase", folder, lambda step: loop_deck(kind, head, vdd, band, vstart, 0.0,
                                                                      first + period / 2, folder, fit, bias, step))
    waves, time, edges = read_run(kind, folder, vdd)
    natural, _ = first_compared_error(edges["ref_buf"], edges["div"], 0.0)
    on = pump_on_time()
    held = measure.level_at(time, measure.vector(waves, PROBES[kind]["zero"]), on)
    ring = None
    if "ring_out" in edges:
        own = measure.frequency([edge for edge in edges["ring_out"] if on - 2 * period <= edge <= on])
        vctrl = measure.average(time, measure.vector(waves, PROBES[kind]["vctrl"]), on - 2 * period, on)
        ring = own - gain * (vctrl - held)
    return natural, held, ring, cpu


def main_run(kind, head, vdd, band, vstart, natural, wanted, cycles, folder, fit, bias):
    """Shift the reference for the wanted start and run the given compared cycles."""
    period = 1 / FREF
    first = reference_edges(0.0, first_compared() + 1)[-1]
    shift = shift_for(natural, wanted)
    stop = first + shift + (cycles - 0.75) * period
    _, cpu = run_loop(kind, folder, lambda step: loop_deck(kind, head, vdd, band, vstart, shift, stop, folder,
                                                           fit, bias, step))
    waves, time, edges = read_run(kind, folder, vdd)
    _, start = first_compared_error(edges["ref_buf"], edges["div"], shift)
    return waves, time, edges, start, cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settling_figures(waves, time, edges, start, vdd):
    compared = np.asarray(edges["ref_buf"][start:])
    errors = measure.phase_errors(compared, edges["div"])
    ta_levels = [measure.level_at(time, measure.vector(waves, PROBES["settling"]["ta_en"]), edge) for edge in compared]
    lock_level = measure.level_at(time, measure.vector(waves, PROBES["settling"]["lock"]), time[-1])
    # The fitted divider holds exactly N cycles of its phase by construction.
    counts = np.full(errors.size, RATIO)
    locked = measure.lock_decision(errors, counts, RATIO, ta_levels, lock_level, vdd, WINDOW, LOCK_CYCLES)
    return {"settling_locked": locked, "spe_ps": measure.static_phase_error(errors, LOCK_CYCLES) * 1e12,
            "start_error_ps": errors[0] * 1e12}


def correction_ok(errors, vctrl_start, vctrl_end):
    """The step is corrected when vctrl moves with the error's sign and the error shrinks."""
    errors = np.asarray(errors, float)
    if errors.size < 4:
        raise measure.MeasureError("a correction needs four compared edges")
    moved = np.sign(vctrl_end - vctrl_start) == np.sign(errors[0]) != 0
    shrank = abs(float(np.mean(errors[-3:]))) < abs(errors[0])
    return int(moved and shrank)


def transistor_figures(waves, time, edges, start, vdd):
    compared = np.asarray(edges["ref_buf"][start:])
    errors = measure.phase_errors(compared, edges["div"])
    div = np.asarray(edges["div"])
    div = div[div >= compared[0] - 0.5 / FREF]
    counts = measure.cycle_counts(edges["ring_out"], div)
    vctrl = measure.vector(waves, PROBES["transistor"]["vctrl"])
    period = 1 / FREF
    before = measure.average(time, vctrl, compared[0] - period, compared[0])
    after = measure.average(time, vctrl, compared[-1] - period, compared[-1])
    supply = measure.average(time, measure.vector(waves, PROBES["transistor"]["supply"]), compared[-6], compared[-1])
    return {"count_ok": int(counts.size >= STEP_CYCLES - 1 and bool(np.all(counts == RATIO))),
            "correction_ok": correction_ok(errors, before, after),
            "step_start_ps": errors[0] * 1e12, "step_end_ps": float(np.mean(errors[-3:])) * 1e12,
            "vctrl_step_mv": (after - before) * 1e3, "power_mw": abs(supply) * vdd * 1e3}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = environment()
    folder, vdd = Path(corner["dir"]), float(corner["vdd"])
    if not COSIM.exists():
        raise SystemExit(f"loop.py: {COSIM} is missing; run make cosim")
    head = includes(corner, folder)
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
    currents, used = pump_current(head, vdd, vlock, folder)
    cpu.append(used)
    vstart, share, used = filter_start(head, vdd, vlock, folder)
    cpu.append(used)
    bias, used = bias_point(head, vdd, vlock, folder)
    cpu.append(used)

    # settling run, its filter start trimmed once so that vctrl is at the
    # lock point when the pump turns on
    _, von, _, first_cpu = phase_run("settling", head, vdd, band, vstart, folder, near, bias)
    vstart += (vlock - von) / (1 - share)
    natural, von, _, second_cpu = phase_run("settling", head, vdd, band, vstart, folder, near, bias)
    waves, time, edges, start, settling_cpu = main_run("settling", head, vdd, band, vstart, natural, START_ERROR,
                                                       SETTLING_CYCLES, folder, near, bias)
    settling_cpu += first_cpu + second_cpu
    figures = settling_figures(waves, time, edges, start, vdd)
    figures["filter_error_mv"] = (von - vlock) * 1e3

    # transistor run: the whole ring runs a little off the survey's fit, so
    # its own frequency before pump-on, referred to C1, trims the filter start
    # once more, and the divider's phase is moved by the frequency change up
    # to that edge
    natural, _, ring, phase_cpu = phase_run("transistor", head, vdd, band, vstart, folder, None, bias, gain)
    correction = (target - ring) / gain
    vstart_ring = vstart + correction / (1 - share)
    natural -= reference_edges(0.0, first_compared() + 1)[-1] * (target - ring) / target
    waves, time, edges, start, transistor_cpu = main_run("transistor", head, vdd, band, vstart_ring, natural,
                                                         STEP_ERROR, STEP_CYCLES, folder, None, bias)
    transistor_cpu += phase_cpu
    figures["ring_offset_mhz"] = (ring - target) / 1e6
    figures |= transistor_figures(waves, time, edges, start, vdd)

    figures["locked"] = int(figures["settling_locked"] and figures["count_ok"] and figures["correction_ok"])
    figures |= {"band": band, "vctrl_preset_v": vlock, "kvco_ghz_per_v": gain / 1e9,
                "icp_up_ua": currents["up"] * 1e6, "icp_dn_ua": currents["dn"] * 1e6,
                "settling_cpu_s": settling_cpu, "transistor_cpu_s": transistor_cpu,
                "cpu_s": sum(cpu) + settling_cpu + transistor_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, KeyError) as error:
        raise SystemExit(f"loop.py: {error}")
