#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ta.py    time amplifier transfer curve and gain
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ngspice  # noqa: E402

# ------------------------------------------------------------------------------
# Sweep and stimulus
# ------------------------------------------------------------------------------

OFFSETS_PS = [-1000, -500, -200, -100, -60, -40, -30, -25, -20, -15, -10, -5, -2, -1,
              0, 1, 2, 5, 10, 15, 20, 25, 30, 40, 60, 100, 200, 500, 1000]
BYPASS_PS  = [-2, 0, 2]
PERIOD_PS  = 3200.0
HIGH_PS    = 1600.0
FIRST_PS   = 1100.0  # leaves the first div edge, at dt = -1000 ps, after time zero
EDGE_PS    = 15.0
SETTLE_PS  = 1500.0
MAX_STEP   = "1p"
SLOPE_PS   = 2
TOLERANCE  = 0.10
SOURCE_OHM = 200


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures from a table of (dt, y)
# ------------------------------------------------------------------------------

def lookup(table, dt):
    for point, y in table:
        if point == dt:
            return y
    raise BenchError(f"no point at dt = {dt} ps in the sweep")


def slope(table, span=SLOPE_PS):
    return (lookup(table, span) - lookup(table, -span)) / (2 * span)


def linear_range(table, gain, tolerance=TOLERANCE):
    if gain <= 0:
        raise BenchError(f"gain {gain} is not positive, so no linear range exists")
    found = 0
    for size in sorted({abs(dt) for dt, _ in table if dt != 0}):
        for dt in (size, -size):
            ideal = gain * dt
            if abs(lookup(table, dt) - ideal) > tolerance * abs(ideal):
                return found
        found = size
    return found


def monotonic_errors(table):
    if len(table) < 2:
        raise BenchError("the sweep holds fewer than two points")
    errors, previous = 0, None
    for dt, y in sorted(table):
        falls = previous is not None and y < previous
        wrong_sign = dt != 0 and y * dt <= 0
        errors += falls or wrong_sign
        previous = y
    return errors


def without_offset(table):
    offset = lookup(table, 0)
    return offset, [(dt, y - offset) for dt, y in table]


def transfer_figures(table):
    # Only the sign check reads the absolute output, so that the TA's own
    # offset can still push a small step to the wrong side of zero.
    offset, curve = without_offset(table)
    gain = slope(curve)
    return {
        "gain": gain,
        "linear_range_ps": linear_range(curve, gain),
        "monotonic_errors": monotonic_errors(table),
        "offset_ps": offset,
        "offset_in_ps": offset / gain,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(rises):
    points = ["0 0"]
    for t in rises:
        points += [f"{t - EDGE_PS / 2:.3f}p 0", f"{t + EDGE_PS / 2:.3f}p {{vdd}}",
                   f"{t + HIGH_PS - EDGE_PS / 2:.3f}p {{vdd}}", f"{t + HIGH_PS + EDGE_PS / 2:.3f}p 0"]
    return " ".join(points)


def deck(offsets, ta_en, includes):
    # The first cycle repeats the first offset so that every measured cycle follows a full one.
    cycles = [offsets[0]] + list(offsets)
    refs = [FIRST_PS + k * PERIOD_PS for k in range(len(cycles))]
    divs = [r + dt for r, dt in zip(refs, cycles)]
    stop = refs[-1] + max(cycles[-1], 0) + SETTLE_PS
    half = "{vdd/2}"

    lines = ["* ta bench"] + [f".include {path}" for path in includes]
    lines += [
        "vdd   vdd   0 {vdd}",
        f"ven   ta_en 0 {'{vdd}' if ta_en else '0'}",
        f"vsr   sr    0 pwl({pwl(refs)})",
        f"vsd   sd    0 pwl({pwl(divs)})",
        "",
        "* pad source impedance and receivers",
        f"rsr   sr    srx  {SOURCE_OHM}",
        f"rsd   sd    sdx  {SOURCE_OHM}",
        "xdr   vdd 0 srx ref refbuf",
        "xdd   vdd 0 sdx div refbuf",
        "",
        "xta   vdd 0 ref div ta_en ref_out div_out ta",
        "",
        "* PFD input inverters on the outputs",
        "Nlrp  pfd_r ref_out vdd vdd pmos_lvt l=20n nfin=3",
        "Nlrn  pfd_r ref_out 0   0   nmos_lvt l=20n nfin=2",
        "Nldp  pfd_d div_out vdd vdd pmos_lvt l=20n nfin=3",
        "Nldn  pfd_d div_out 0   0   nmos_lvt l=20n nfin=2",
        "",
        "* BUFx2_ASAP7_75t_R inputs of ref_clk and div_clk, drawn as their first stage",
        "* The kit cell's parasitic nodes stall the time step at ff, so its two 2-fin gates stand in.",
        "* Both inputs carry one, because a load on ref alone shows up as a TA offset.",
        "Nlbp  buf_r ref vdd vdd pmos_lvt l=20n nfin=2",
        "Nlbn  buf_r ref 0   0   nmos_lvt l=20n nfin=2",
        "Nlbdp buf_d div vdd vdd pmos_lvt l=20n nfin=2",
        "Nlbdn buf_d div 0   0   nmos_lvt l=20n nfin=2",
        "",
        "* wire loads",
        "Cw_ref   ref   0 {cwire}",
        "Cw_div   div   0 {cwire}",
        "Cw_rout  ref_out 0 {cwire}",
        "Cw_dout  div_out 0 {cwire}",
        "Cw_pfdr  pfd_r 0 {cwire}",
        "Cw_pfdd  pfd_d 0 {cwire}",
        "Cw_bufr  buf_r 0 {cwire}",
        "Cw_bufd  buf_d 0 {cwire}",
        "",
        f".tran 1p {stop:.0f}p 0 {MAX_STEP}",
    ]
    for k in range(1, len(cycles)):
        ref_from, div_from = refs[k] - 300, divs[k] - 300
        lines += [
            f".meas tran dout{k} trig v(ref_out) val={half} rise=1 td={refs[k]:.3f}p"
            f" targ v(div_out) val={half} rise=1 td={divs[k]:.3f}p",
            f".meas tran lat{k} trig v(ref) val={half} rise=1 td={ref_from:.3f}p"
            f" targ v(ref_out) val={half} rise=1 td={refs[k]:.3f}p",
            f".meas tran din{k} trig v(ref) val={half} rise=1 td={ref_from:.3f}p"
            f" targ v(div) val={half} rise=1 td={div_from:.3f}p",
        ]

    # refbuf edges, 10 to 90%, in the first measured cycle
    low, high, start = "{0.1*vdd}", "{0.9*vdd}", refs[1] - 300
    lines += [
        f".meas tran ref_rise trig v(ref) val={low} rise=1 td={start:.3f}p"
        f" targ v(ref) val={high} rise=1 td={start:.3f}p",
        f".meas tran ref_fall trig v(ref) val={high} fall=1 td={start:.3f}p"
        f" targ v(ref) val={low} fall=1 td={start:.3f}p",
    ]
    lines += [".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and parse
# ------------------------------------------------------------------------------

def measures(log, names):
    try:
        return ngspice.measures(log, names)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def edge_time(values):
    missing = [name for name in ("ref_rise", "ref_fall") if name not in values]
    if missing:
        raise BenchError(f"measure {missing[0]} is missing from the ngspice log")
    times = [values["ref_rise"] * 1e12, values["ref_fall"] * 1e12]
    if min(times) <= 0:
        raise BenchError(f"refbuf edge of {min(times):.3g} ps is not positive")
    return max(times)


def parse(log, count):
    names = [f"{kind}{k}" for k in range(1, count + 1) for kind in ("dout", "lat", "din")]
    values = measures(log, names)
    return [tuple(values[f"{kind}{k}"] * 1e12 for kind in ("dout", "lat", "din"))
            for k in range(1, count + 1)]


def simulate(name, offsets, ta_en, includes, folder):
    log, cpu = ngspice.run(deck(offsets, ta_en, includes), folder, name, minutes=15)
    rows = parse(log, len(offsets))
    table = [(dt, row[0]) for dt, row in zip(offsets, rows)]
    latency = rows[offsets.index(0)][1]
    return table, latency, edge_time(measures(log, ["ref_rise", "ref_fall"])), cpu


def setup():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    defined = netlist.read_text().lower()
    for cell in ("ta_cell", "ta_enable", "refbuf"):
        if f".subckt {cell} " not in defined:
            raise BenchError(f"the netlist {netlist} holds no subcircuit {cell}")
    return [header, netlist, Path.cwd() / "spice" / "ta.spice"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = setup()

    table, latency, edge, cpu = simulate("ta_gain", OFFSETS_PS, 1, includes, folder)
    figures = transfer_figures(table)
    figures["latency_ps"] = latency
    figures["refbuf_edge_ps"] = edge
    offset = figures["offset_ps"]
    for dt, y in table:
        print(f"# dt {dt:6d} ps  output {y:9.3f} ps  y {y - offset:9.3f} ps")

    bypass, _, _, bypass_cpu = simulate("ta_bypass", BYPASS_PS, 0, includes, folder)
    figures["gain_bypass"] = slope(bypass)
    figures["cpu_s"] = cpu + bypass_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, KeyError, OSError) as failure:
        print(f"ta bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
