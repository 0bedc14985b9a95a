#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuning.py    ring frequency against vctrl in every band
# ------------------------------------------------------------------------------

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import ngspice  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
VCO = "spice/vco.spice"
KIT_CELLS = ["OR3x1_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", "AO21x1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R",
             "OA21x2_ASAP7_75t_R", "AND2x2_ASAP7_75t_R", "AND3x1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

BANDS        = 8
WINDOW_EDGE  = 0.20       # V from each rail
POINTS       = 7          # vctrl samples, window ends included
START        = 0.6e-9     # s, ring start-up before the first step
STEP         = 1.5e-9     # s, time at each vctrl value
RAMP         = 50e-12     # s, vctrl edge between samples
SETTLE       = 0.4e-9     # s, replica and ring settling after an edge
TIME_STEP    = 1.5e-12    # s, about 55 steps a cycle at 12 GHz
KVCO_SPAN    = 0.2        # share of the window each side of its middle
TRACK_PRESET = 0.5        # vtrack as a share of vdd, the tracking path's preset
MIN_CYCLES   = 1

# ------------------------------------------------------------------------------
# Band search, as the control logic runs it
# ------------------------------------------------------------------------------

FREF_GHZ        = 0.3125
RATIOS          = range(16, 23)
SEARCH_COUNT    = 32      # reference cycles a binary step counts
NEIGHBOUR_COUNT = 128     # reference cycles a neighbour count lasts
THRESHOLD       = 9       # band_fail above this many counts (7%)
SERVICE_V       = 0.1     # service range, V each side of the window centre


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def rising_crossings(times, values, level):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform has fewer than two samples or unequal columns")
    found = []
    for i in range(len(times) - 1):
        if values[i] < level <= values[i + 1]:
            share = (level - values[i]) / (values[i + 1] - values[i])
            found.append(times[i] + share * (times[i + 1] - times[i]))
    return found


def frequency(crossings):
    if len(crossings) < MIN_CYCLES + 1:
        raise MeasureError(f"only {len(crossings)} rising edges in the window, "
                           f"{MIN_CYCLES + 1} are needed")
    span = crossings[-1] - crossings[0]
    if span <= 0:
        raise MeasureError("crossing times are not increasing")
    return (len(crossings) - 1) / span


def band_edges(vctrl, freqs, low, high):
    inside = [f for v, f in zip(vctrl, freqs) if low - 1e-9 <= v <= high + 1e-9]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples inside the window {low:.3f} to {high:.3f} V")
    return min(inside), max(inside)


def overlap_pct(edges):
    if len(edges) < 2:
        raise MeasureError("overlap needs at least two bands")
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(edges, edges[1:]):
        faster_low = low_a if high_a >= high_b else low_b
        shared = min(high_a, high_b) - max(low_a, low_b)
        share = 100.0 * shared / faster_low
        worst = share if worst is None else min(worst, share)
    return worst


def range_edges(edges):
    if not edges:
        raise MeasureError("no bands measured")
    return min(low for low, _ in edges), max(high for _, high in edges)


def kvco(vctrl, freqs, low, high):
    middle = 0.5 * (low + high)
    reach = KVCO_SPAN * (high - low) + 1e-9
    points = [(v, f) for v, f in zip(vctrl, freqs) if abs(v - middle) <= reach]
    if len(points) < 2:
        raise MeasureError("fewer than two samples near the middle of the window")
    mean_v = sum(v for v, _ in points) / len(points)
    mean_f = sum(f for _, f in points) / len(points)
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    if spread == 0:
        raise MeasureError("samples near the middle of the window share one vctrl")
    return sum((v - mean_v) * (f - mean_f) for v, f in points) / spread


def tuning_at(vctrl, freqs, volts):
    """A band's frequency at volts, linear between samples and along the end segments outside."""
    index = 1
    while index < len(vctrl) - 1 and volts > vctrl[index]:
        index += 1
    share = (volts - vctrl[index - 1]) / (vctrl[index] - vctrl[index - 1])
    return freqs[index - 1] + share * (freqs[index] - freqs[index - 1])


def vctrl_for(vctrl, freqs, target):
    """vctrl at which a band reaches target, along its end segments beyond the sweep."""
    segments = list(zip(vctrl, vctrl[1:], freqs, freqs[1:]))
    for low, high, f_low, f_high in segments:
        if f_low <= target <= f_high and f_high > f_low:
            return low + (target - f_low) * (high - low) / (f_high - f_low)
    low, high, f_low, f_high = segments[0] if target < freqs[0] else segments[-1]
    if f_high <= f_low:
        raise MeasureError("a band's frequency does not rise with vctrl at the window's end")
    return low + (target - f_low) * (high - low) / (f_high - f_low)


def counts(ratio, cycles):
    """Divider counts a window of cycles can read at frequency ratio, by the phase at its start."""
    exact = ratio * cycles
    return sorted({math.floor(exact + 1e-9), math.ceil(exact - 1e-9)})


def search_results(centre_freqs, target):
    """Every band that the binary search can end on, taking either count where the phase decides."""
    ends = set()
    paths = [(0b100, 0b100)]
    while paths:
        band, bit = paths.pop()
        for count in counts(centre_freqs[band] / target, SEARCH_COUNT):
            kept = band if count >= SEARCH_COUNT else band & ~bit
            if bit == 1:
                ends.add(kept)
            else:
                paths.append((kept | bit >> 1, bit >> 1))
    return sorted(ends)


def neighbour_choices(centre_freqs, target, result):
    """(band, band_fail) pairs that the neighbour step can leave after a search result."""
    base = min(result, len(centre_freqs) - 2)
    choices = set()
    for count_a in counts(centre_freqs[base] / target, NEIGHBOUR_COUNT):
        for count_b in counts(centre_freqs[base + 1] / target, NEIGHBOUR_COUNT):
            error_a, error_b = abs(count_a - NEIGHBOUR_COUNT), abs(count_b - NEIGHBOUR_COUNT)
            band = base + 1 if error_b < error_a else base
            choices.add((band, min(error_a, error_b) > THRESHOLD))
    return sorted(choices)


def service(vctrl, sweeps, centre, ratios=RATIOS):
    """Worst |vctrl - centre| (V) at the band the search chooses for each N, and any band_fail.

    sweeps holds each band's frequencies (GHz) at the vctrl samples, band 0
    the fastest. The search runs at the window centre with the filter preset.
    """
    if len(sweeps) != BANDS:
        raise MeasureError(f"the band search needs {BANDS} bands, not {len(sweeps)}")
    centre_freqs = [tuning_at(vctrl, freqs, centre) for freqs in sweeps]
    table = {}
    for ratio in ratios:
        target = ratio * FREF_GHZ
        worst = None
        for result in search_results(centre_freqs, target):
            for band, failed in neighbour_choices(centre_freqs, target, result):
                offset = abs(vctrl_for(vctrl, sweeps[band], target) - centre)
                if worst is None or (failed, offset) > (worst[2], worst[1]):
                    worst = (band, offset, failed)
        table[ratio] = worst
    return table


def service_worst(table):
    """N of the worst entry of a service table, a band_fail first, its offset and whether all are in range."""
    if not table:
        raise MeasureError("no N in the service table")
    worst = max(table, key=lambda ratio: (table[ratio][2], table[ratio][1]))
    inside = table[worst][1] <= SERVICE_V and not table[worst][2]
    return worst, table[worst][1], inside


def service_figure_mv(table, vdd):
    """The judged service offset (mV). A band_fail counts as half the supply,
    because the search leaves the loop open and no vctrl serves that N."""
    worst, offset, _ = service_worst(table)
    return 1e3 * (vdd / 2 if table[worst][2] else offset)


def service_overlap_pct(vctrl, sweeps, centre):
    """Smallest overlap of adjacent bands' service ranges, as overlap_pct takes it."""
    edges = [(tuning_at(vctrl, freqs, centre - SERVICE_V), tuning_at(vctrl, freqs, centre + SERVICE_V))
             for freqs in sweeps]
    return overlap_pct(edges)


def read_columns(path, count):
    if not path.exists():
        raise MeasureError(f"ngspice wrote no data file {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
        if len(values) != count:
            raise MeasureError(f"{path.name} line {number} has {len(values)} columns, not {count}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds no waveform")
    return [list(column) for column in zip(*rows)]


# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

def sweep_points(vdd):
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    return [low + (high - low) * k / (POINTS - 1) for k in range(POINTS)]


def windows():
    spans = []
    for k in range(POINTS):
        begin = START + k * STEP
        spans.append((begin + SETTLE, begin + STEP - RAMP))
    return spans


def vctrl_source(points):
    pairs = [(0.0, points[0])]
    for k in range(1, len(points)):
        edge = START + k * STEP
        pairs += [(edge - RAMP, points[k - 1]), (edge, points[k])]
    return " ".join(f"{t:.4g} {v:.5f}" for t, v in pairs)


def step_frequencies(columns, vdd):
    times, out, supply = columns[0], columns[1], columns[3]
    results = []
    for begin, end in windows():
        chosen = [i for i, t in enumerate(times) if begin <= t <= end]
        if len(chosen) < 10:
            raise MeasureError(f"no waveform between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        part = [out[i] for i in chosen]
        if min(part) > 0.1 * vdd or max(part) < 0.9 * vdd:
            raise MeasureError(f"out does not swing rail to rail after {begin * 1e9:.2f} ns")
        edges = rising_crossings([times[i] for i in chosen], part, 0.5 * vdd)
        current = sum(supply[i] for i in chosen) / len(chosen)
        results.append((frequency(edges), current))
    return results


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def kit_file(netlist, folder):
    text = netlist.read_text()
    missing = [cell for cell in KIT_CELLS
               if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]
    if not missing:
        return None
    out = folder / "kit.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(out)] + missing,
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise MeasureError(f"kitcells.py failed: {done.stderr.strip()}")
    return out


def deck(band, header, netlist, kit, vdd, points, data):
    bits = [(band >> k) & 1 for k in range(3)]
    stop = START + POINTS * STEP
    lines = [
        f"* tuning bench, band {band}",
        f".include {header}",
        f".include {netlist}",
    ]
    if kit:
        lines.append(f".include {kit}")
    lines += [
        f".include {ROOT / VCO}",
        "",
        "* supply and control",
        "Vdd    vdd    0 {vdd}",
        "Vring  vdd    vddvco 0",
        f"Vctrl  vctrl  0 pwl({vctrl_source(points)})",
        f"Vtrack vtrack 0 {TRACK_PRESET * vdd:.4f}",
    ]
    lines += [f"Vband{k} band{k} 0 {bits[k] * vdd:.4f}" for k in range(3)]
    lines += [
        "",
        "* vco under test",
        "Xvco vddvco 0 vctrl band0 band1 band2 out vtrack vco",
        "",
        "* load: about 2 fF of wire plus one INVx2 input, which stand for the first",
        "* divider cell and the output buffer",
        "Cload  out 0 2f",
        "Xload  0 vdd out load_y INVx2_ASAP7_75t_R",
        "Cw_load load_y 0 {cwire}",
        "",
        "* Start from a skewed state with uic. The operating point with these .ic",
        "* values does not converge in band 7, and without them the ring sits at",
        "* its metastable point.",
        f".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd:.4f}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:.3g} {stop:.4g} 0 {TIME_STEP:.3g} uic",
        f"wrdata {data} v(out) i(Vring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(band, header, netlist, kit, vdd, points, folder):
    """Frequency and supply current at each vctrl point of one band, and the run's CPU seconds."""
    name = f"tuning_b{band}"
    data = folder / f"{name}.data"
    if data.exists():
        data.unlink()
    try:
        _, cpu = ngspice.run(deck(band, header, netlist, kit, vdd, points, data), folder, name)
    except ngspice.SimulationError as error:
        raise MeasureError(f"band {band}: {error}") from None
    columns = read_columns(data, 4)
    stop = START + POINTS * STEP
    if columns[0][-1] < stop * 0.999:
        raise MeasureError(f"band {band} transient stopped at {columns[0][-1] * 1e9:.3f} ns")
    return step_frequencies(columns, vdd), cpu


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    for path in (header, netlist, ROOT / VCO):
        if not path.exists():
            raise MeasureError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)

    kit = kit_file(netlist, folder)
    points = sweep_points(vdd)
    low, high = points[0], points[-1]
    runs = [simulate(band, header, netlist, kit, vdd, points, folder) for band in range(BANDS)]
    sweeps = [sweep for sweep, _ in runs]
    cpu = sum(used for _, used in runs)

    # figures
    edges, slopes = [], []
    for sweep in sweeps:
        freqs = [f / 1e9 for f, _ in sweep]
        edges.append(band_edges(points, freqs, low, high))
        slopes.append(kvco(points, freqs, low, high))
    fmin, fmax = range_edges(edges)
    overlap = overlap_pct(edges)
    curves = [[f / 1e9 for f, _ in sweep] for sweep in sweeps]
    chosen = service(points, curves, vdd / 2)
    worst_ratio, _, inside = service_worst(chosen)

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "supply_ma"])
        for band, sweep in enumerate(sweeps):
            for v, (f, current) in zip(points, sweep):
                writer.writerow([band, f"{v:.4f}", f"{f / 1e9:.5f}", f"{current * 1e3:.4f}"])

    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"service_worst_mv = {service_figure_mv(chosen, vdd):.1f}")
    print(f"service_worst_n = {worst_ratio}")
    print(f"service_ok = {int(inside)}")
    print(f"service_overlap_pct = {service_overlap_pct(points, curves, vdd / 2):.3f}")
    for ratio, (band, offset, failed) in sorted(chosen.items()):
        print(f"service_n{ratio}_band = {band}")
        print(f"service_n{ratio}_mv = {offset * 1e3:.1f}")
        print(f"service_n{ratio}_band_fail = {int(failed)}")
    for band, ((f_low, f_high), slope) in enumerate(zip(edges, slopes)):
        print(f"f_low_b{band}_ghz = {f_low:.4f}")
        print(f"f_high_b{band}_ghz = {f_high:.4f}")
        print(f"kvco_b{band}_ghz_per_v = {slope:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.stderr.write(f"tuning: {problem}\n")
        sys.exit(1)
