#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# outbuf_check.py    output buffer and duty detector design check
# ------------------------------------------------------------------------------
"""Design check of outbuf and dutydet at one corner, not a sign-off bench.

It reads build/netlist/outbuf.spice and dutydet.spice, so run tools/netlist.py
on both cells first.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import corners, ngspice  # noqa: E402

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

PERIOD      = 160e-12
TOP_PERIOD  = 1 / 9.6e9
EDGE        = 15e-12
LOAD        = 20e-15
CYCLES      = 20
KEEP        = 10
CODES       = (0, 8, 16, 24, 31)
NOMINAL     = 16
DETECT_DUTY = (0.49, 0.51)

KIT_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx8_ASAP7_75t_R")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------

def crossings(times, values, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise CheckError("waveform needs matching time and value columns of two or more points")
    rises, falls = [], []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            when = times[i - 1] + fraction * (times[i] - times[i - 1])
            (rises if after >= 0 else falls).append(when)
    return rises, falls


def duty_from_crossings(rises, falls):
    """High time over period, summed over every whole cycle between rising edges."""
    if len(rises) < 2:
        raise CheckError(f"duty needs two or more rising crossings, got {len(rises)}")
    high = period = 0.0
    for start, stop in zip(rises, rises[1:]):
        inside = [t for t in falls if start < t < stop]
        if len(inside) != 1:
            raise CheckError(f"expected one falling crossing between {start:.4e} and {stop:.4e} s, "
                             f"got {len(inside)}")
        high += inside[0] - start
        period += stop - start
    return high / period


def trim_steps(duty_by_code):
    """Mean step over the whole code range, and the smallest and largest segment step."""
    codes = sorted(duty_by_code)
    if len(codes) < 2:
        raise CheckError("trim step needs duty at two or more codes")
    segments = [(duty_by_code[b] - duty_by_code[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    mean = (duty_by_code[codes[-1]] - duty_by_code[codes[0]]) / (codes[-1] - codes[0])
    return mean, min(segments), max(segments)


def paired_offset(early, late):
    """Mean of late minus the nearest early crossing."""
    if not early or not late:
        raise CheckError("skew needs crossings on both outputs")
    return sum(t - min(early, key=lambda e: abs(e - t)) for t in late) / len(late)


def crossing_skew(true_rises, true_falls, comp_rises, comp_falls):
    """Signed skew of clk_c against clk_t, the worse of the two edge pairs."""
    one = paired_offset(true_rises, comp_falls)
    two = paired_offset(true_falls, comp_rises)
    return one if abs(one) >= abs(two) else two


def decision(level, vdd):
    """Comparator output level read as a bit, refusing levels near mid-rail."""
    if 0.2 * vdd < level < 0.8 * vdd:
        raise CheckError(f"cmp_out at {level:.3f} V is not a logic level")
    return 1 if level >= 0.5 * vdd else 0


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.exists():
        raise CheckError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise CheckError(f"{path.name} lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise CheckError(f"{path.name} line {number} has {len(words)} fields, expected {len(header)}")
        try:
            for name in names:
                columns[name].append(float(words[header.index(name)]))
        except ValueError as error:
            raise CheckError(f"{path.name} line {number}: {error}") from None
    return columns


def measure(log, name):
    return ngspice.measures(log, [name])[name]


def header(title, corner, folder, cells):
    lines = [title,
             f".include {corner['models']}",
             f".include {folder / 'kit.spice'}"]
    lines += [f".include {ROOT / 'build' / 'netlist' / cell}.spice" for cell in cells]
    lines += [f".param vdd={corner['vdd']} rscale={corner['rscale']} cscale={corner['cscale']} cwire={corner['cwire']}",
              f".temp {corner['temp']}",
              ".options method=trap",
              "Vdd vdd 0 {vdd}"]
    return lines


# ------------------------------------------------------------------------------
# Output buffer
# ------------------------------------------------------------------------------

def outbuf_deck(corner, folder, code, period, name):
    vdd = corner["vdd"]
    stop = CYCLES * period
    start = stop - KEEP * period
    bits = [f"Vt{k} t{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5)]
    lines = header(f"outbuf check, trim code {code}, {corner['name']}", corner, folder, ("outbuf", "dutydet"))
    lines += [
        "Vbuf vbuf 0 {vdd}",
        f"Vsrc src 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        "",
        "* kit inverters stand in for the ring output stage",
        "Xsrc1 0 vdd src ring1 INVx1_ASAP7_75t_R",
        "Xsrc2 0 vdd ring1 ring INVx2_ASAP7_75t_R",
        *bits,
        "Xbuf vbuf 0 ring t0 t1 t2 t3 t4 clk_t clk_c outbuf",
        "",
        "* serializer gate load, not a passive, so cscale does not apply",
        f"Cload_t clk_t 0 {LOAD}",
        f"Cload_c clk_c 0 {LOAD}",
        "Xdet vdd 0 clk_t clk_c 0 0 cmp_out dutydet",
        *[f"Cw_{net} {net} 0 {{cwire}}" for net in ("ring1", "ring", "clk_t", "clk_c", "cmp_out")],
        "* detector filters start mid-rail and stay there within the run",
        f".ic v(xdet.ft1)={vdd / 2} v(xdet.ft2)={vdd / 2} v(xdet.fc1)={vdd / 2} v(xdet.fc2)={vdd / 2}",
        "",
        f".tran 1p {stop:.6e} 0 1p",
        f".meas tran ibuf avg i(vbuf) from={start:.6e} to={stop:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(ring) v(clk_t) v(clk_c)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_outbuf(corner, folder):
    vdd = corner["vdd"]
    figures, duty, cpu, skews = {}, {}, 0.0, []
    runs = [(code, PERIOD, f"outbuf_code{code}") for code in CODES] + [(NOMINAL, TOP_PERIOD, "outbuf_top")]
    for code, period, name in runs:
        log, seconds = ngspice.run(outbuf_deck(corner, folder, code, period, name), folder, name)
        cpu += seconds
        wave = read_table(folder / f"{name}.txt", ["time", "v(ring)", "v(clk_t)", "v(clk_c)"])
        start = (CYCLES - KEEP) * period
        keep = [i for i, t in enumerate(wave["time"]) if t >= start]
        times = [wave["time"][i] for i in keep]
        clk_t = crossings(times, [wave["v(clk_t)"][i] for i in keep], vdd / 2)
        clk_c = crossings(times, [wave["v(clk_c)"][i] for i in keep], vdd / 2)
        if name == "outbuf_top":
            figures["top_duty_pct"] = 100 * duty_from_crossings(*clk_t)
            figures["top_swing_pct"] = 100 * (max(wave["v(clk_t)"][i] for i in keep)
                                              - min(wave["v(clk_t)"][i] for i in keep)) / vdd
            continue
        duty[code] = duty_from_crossings(*clk_t)
        skews.append(crossing_skew(*clk_t, *clk_c))
        if code == NOMINAL:
            ring = crossings(times, [wave["v(ring)"][i] for i in keep], vdd / 2)
            figures["in_duty_pct"] = 100 * duty_from_crossings(*ring)
            figures["power_mw"] = -measure(log, "ibuf") * vdd * 1e3
            figures["clk_c_duty_pct"] = 100 * duty_from_crossings(*clk_c)

    for code in CODES:
        figures[f"duty_code{code}_pct"] = 100 * duty[code]
    mean, smallest, largest = trim_steps(duty)
    figures["step_pct"] = 100 * mean
    figures["step_min_pct"] = 100 * smallest
    figures["step_max_pct"] = 100 * largest
    figures["skew_ps"] = max(skews, key=abs) * 1e12
    return figures, cpu


# ------------------------------------------------------------------------------
# Duty detector
# ------------------------------------------------------------------------------

def detector_sources(source_high_t, source_high_c):
    # The kit inverters invert, so clk_t is high while its source is low.
    return [f"Vsrct srct 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {source_high_t - EDGE:.6e} {PERIOD})",
            f"Vsrcc srcc 0 pulse(0 {{vdd}} {source_high_t:.6e} {EDGE} {EDGE} {source_high_c - EDGE:.6e} {PERIOD})",
            "Xdrvt 0 vdd srct clk_t INVx8_ASAP7_75t_R",
            "Xdrvc 0 vdd srcc clk_c INVx8_ASAP7_75t_R",
            f"Cload_t clk_t 0 {LOAD}",
            f"Cload_c clk_c 0 {LOAD}"]


def preset_deck(corner, folder, sources, name):
    lines = header(f"dutydet check, source averages, {corner['name']}", corner, folder, ())
    lines += detector_sources(*sources)
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("clk_t", "clk_c")]
    lines += ["",
              f".tran 1p {16 * PERIOD:.6e} 0 1p",
              f".meas tran mean_t avg v(clk_t) from={6 * PERIOD:.6e} to={16 * PERIOD:.6e}",
              f".meas tran mean_c avg v(clk_c) from={6 * PERIOD:.6e} to={16 * PERIOD:.6e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt v(clk_t) v(clk_c)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_duties(corner, folder, sources, name):
    vdd = corner["vdd"]
    log, cpu = ngspice.run(preset_deck(corner, folder, sources, name), folder, name)
    wave = read_table(folder / f"{name}.txt", ["time", "v(clk_t)", "v(clk_c)"])
    keep = [i for i, t in enumerate(wave["time"]) if t >= 6 * PERIOD]
    times = [wave["time"][i] for i in keep]
    duty_t = duty_from_crossings(*crossings(times, [wave["v(clk_t)"][i] for i in keep], vdd / 2))
    duty_c = duty_from_crossings(*crossings(times, [wave["v(clk_c)"][i] for i in keep], vdd / 2))
    return duty_t, duty_c, measure(log, "mean_t"), measure(log, "mean_c"), cpu


# Two decisions, straight then swapped, with cmp_swap moving while cmp_clk is low.
CLOCK_RISE  = (0.5e-9, 1.5e-9)
CLOCK_HIGH  = 0.4e-9
SWAP_RISE   = 1.0e-9
READ_AT     = (1.4e-9, 2.4e-9)
RIPPLE_FROM = 0.1e-9
STOP        = 2.45e-9


def decide_deck(corner, folder, duty, sources, mean_t, mean_c):
    lines = header(f"dutydet check, decisions at {duty:.2f}, {corner['name']}", corner, folder, ("dutydet",))
    lines += detector_sources(*sources)
    lines += [
        "",
        "* control lines through kit inverter pairs",
        f"Vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_RISE[0]} {EDGE} {EDGE} {CLOCK_HIGH} {CLOCK_RISE[1] - CLOCK_RISE[0]})",
        "Xclk1 0 vdd clksrc clk1 INVx1_ASAP7_75t_R",
        "Xclk2 0 vdd clk1 cmp_clk INVx1_ASAP7_75t_R",
        f"Vswap swapsrc 0 pwl(0 0 {SWAP_RISE} 0 {SWAP_RISE + EDGE} {{vdd}})",
        "Xswap1 0 vdd swapsrc swap1 INVx1_ASAP7_75t_R",
        "Xswap2 0 vdd swap1 cmp_swap INVx1_ASAP7_75t_R",
        "Xdet vdd 0 clk_t clk_c cmp_clk cmp_swap cmp_out dutydet",
        f"Cload_out cmp_out 0 {LOAD / 20}",
        *[f"Cw_{net} {net} 0 {{cwire}}" for net in ("clk_t", "clk_c", "clk1", "cmp_clk", "swap1", "cmp_swap", "cmp_out")],
        "",
        "* filter nodes start at their settled averages to keep the run short",
        f".ic v(xdet.ft1)={mean_t:.6f} v(xdet.ft2)={mean_t:.6f} v(xdet.fc1)={mean_c:.6f} v(xdet.fc2)={mean_c:.6f}",
        "",
        f".tran 1p {STOP} 0 1p",
        f".meas tran ripple pp v(xdet.ft2) from={RIPPLE_FROM} to={CLOCK_RISE[0]}",
        f".meas tran drift find v(xdet.ft2) at={CLOCK_RISE[0]}",
        f".meas tran input_p find v(xdet.inp) at={CLOCK_RISE[0]}",
        f".meas tran input_n find v(xdet.inn) at={CLOCK_RISE[0]}",
        f".meas tran first find v(cmp_out) at={READ_AT[0]}",
        f".meas tran second find v(cmp_out) at={READ_AT[1]}",
        ".control", "set num_threads=1", "run", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def check_dutydet(corner, folder):
    vdd = corner["vdd"]
    figures, cpu, wrong = {}, 0.0, []
    for duty in DETECT_DUTY:
        tag = "lo" if duty < 0.5 else "hi"

        # One correction of the source widths takes out the kit inverters' own duty error.
        sources = ((1 - duty) * PERIOD, duty * PERIOD)
        duty_t, duty_c, _, _, seconds = source_duties(corner, folder, sources, f"dutydet_{tag}_raw")
        cpu += seconds
        sources = (sources[0] - (duty - duty_t) * PERIOD, sources[1] - (1 - duty - duty_c) * PERIOD)
        duty_t, duty_c, mean_t, mean_c, seconds = source_duties(corner, folder, sources, f"dutydet_{tag}_preset")
        cpu += seconds

        deck = decide_deck(corner, folder, duty, sources, mean_t, mean_c)
        log, seconds = ngspice.run(deck, folder, f"dutydet_{tag}")
        cpu += seconds
        straight = decision(measure(log, "first"), vdd)
        swapped = decision(measure(log, "second"), vdd)
        figures[f"det_{tag}_duty_t_pct"] = 100 * duty_t
        figures[f"det_{tag}_duty_c_pct"] = 100 * duty_c
        figures[f"det_{tag}_input_mv"] = 1e3 * (measure(log, "input_p") - measure(log, "input_n"))
        figures[f"det_{tag}_ripple_uv"] = 1e6 * measure(log, "ripple")
        figures[f"det_{tag}_drift_uv"] = 1e6 * (measure(log, "drift") - mean_t)
        figures[f"det_{tag}_straight"] = straight
        figures[f"det_{tag}_swapped"] = swapped
        expected = 1 if duty_t > duty_c else 0
        if (straight, swapped) != (expected, 1 - expected):
            wrong.append(f"clk_t duty {100 * duty_t:.2f}% gave {straight} straight and {swapped} swapped")
    return figures, cpu, wrong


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
    parser.add_argument("--run-dir", type=Path, help="run folder, build/outbuf/CORNER by default")
    options = parser.parse_args(arguments)
    folder = (options.run_dir or ROOT / "build" / "outbuf" / options.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = {**table[options.corner], "name": options.corner}
        corner["models"] = corners.models(corner, os.environ.get("PDK_ROOT", "/opt/pdk"))
        for cell in ("outbuf", "dutydet"):
            if not (ROOT / "build" / "netlist" / f"{cell}.spice").exists():
                raise CheckError(f"no netlist of {cell}, run tools/netlist.py {cell} first")
        subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(folder / "kit.spice"),
                        *KIT_CELLS], check=True)
        buffer, buffer_cpu = check_outbuf(corner, folder)
        detector, detector_cpu, wrong = check_dutydet(corner, folder)
    except (CheckError, ngspice.SimulationError, corners.CornerError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    figures = {**buffer, **detector, "outbuf_cpu_s": buffer_cpu, "dutydet_cpu_s": detector_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if wrong:
        print("Error: dutydet decided wrongly: " + "; ".join(wrong), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
