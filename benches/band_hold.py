#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# band_hold.py    band chosen at one temperature, held at the other
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent))

import track_check  # noqa: E402
import tuning  # noqa: E402
from tools import ngspice  # noqa: E402
from tuning import MeasureError  # noqa: E402

ROOT = Path.cwd()
VCO = "spice/vco.spice"
DECK = Path(__file__).resolve().parent / "band_hold.sp"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

COLD, HOT    = -40.0, 125.0
REFERENCE    = 312.5e6    # Hz
RATIOS       = range(16, 23)
BANDS        = 8
WINDOW_EDGE  = 0.20       # V from each rail, vctrl
TRACK_PRESET = 0.5        # share of vdd
HOLD         = track_check.REACH_OFFSET   # V, vctrl from the window centre with tracking
START        = 0.6e-9     # s, ring start-up before the first step
STEP         = 1.5e-9     # s, time at each step
RAMP         = 50e-12     # s, edge between steps
SETTLE       = 0.4e-9     # s, replica and ring settling after an edge
TIME_STEP    = 1.5e-12    # s


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def targets():
    return [n * REFERENCE / 1e9 for n in RATIOS]


def choose_band(centre, target):
    """The band whose frequency at the preset is nearest the target, as the search keeps it."""
    if len(centre) != BANDS:
        raise MeasureError(f"{len(centre)} band frequencies, not {BANDS}")
    if any(f <= 0 for f in centre):
        raise MeasureError("a band frequency is not positive")
    if any(a <= b for a, b in zip(centre, centre[1:])):
        raise MeasureError("band frequencies do not fall from band 0 to band 7")
    return min(range(BANDS), key=lambda band: abs(centre[band] - target))


def reach(sweep, ordered=True):
    """Lowest and highest frequency of one band from its four corner steps.

    The steps are, in order, vctrl and vtrack both at their low ends, vctrl
    60 mV below the centre with vtrack low, 60 mV above it with vtrack high,
    and both at their high ends. The ring must be faster at every later step.
    When the leaf's low end of vtrack lies above its high end (ordered
    False), only the vctrl steps at one vtrack are ordered.
    """
    if len(sweep) != 4:
        raise MeasureError(f"a band sweep holds {len(sweep)} steps, not 4")
    pairs = list(zip(sweep, sweep[1:])) if ordered else [(sweep[0], sweep[1]), (sweep[2], sweep[3])]
    if any(a >= b for a, b in pairs):
        raise MeasureError("frequency does not rise with vctrl and vtrack")
    return {"window": (sweep[0], sweep[3]), "held": (sweep[1], sweep[2])}


def margin_pct(low, high, target, empty=False):
    """How far inside low..high the target lies, as a share of it; negative outside.

    With empty, a range whose low end lies above its high end is allowed and
    gives a negative margin for every target.
    """
    if not (0 < low < high or (empty and 0 < high <= low)):
        raise MeasureError(f"reach {low} to {high} GHz is empty or not positive")
    return 100.0 * min(high - target, target - low) / target


def worst(cases):
    """The case with the smallest margin; cases are (margin, description)."""
    if not cases:
        raise MeasureError("no band hold cases")
    return min(cases, key=lambda case: case[0])


# ------------------------------------------------------------------------------
# Steps and sources
# ------------------------------------------------------------------------------

def step_source(values):
    pairs = [(0.0, values[0])]
    for k in range(1, len(values)):
        edge = START + k * STEP
        pairs += [(edge - RAMP, values[k - 1]), (edge, values[k])]
    return " ".join(f"{t:.4g} {v:.5f}" for t, v in pairs)


def windows(count):
    return [(START + k * STEP + SETTLE, START + (k + 1) * STEP - RAMP) for k in range(count)]


def step_frequencies(times, out, count, vdd):
    found = []
    for begin, end in windows(count):
        chosen = [i for i, t in enumerate(times) if begin <= t <= end]
        if len(chosen) < 10:
            raise MeasureError(f"no waveform between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        part = [out[i] for i in chosen]
        if min(part) > 0.1 * vdd or max(part) < 0.9 * vdd:
            raise MeasureError(f"out does not swing rail to rail after {begin * 1e9:.2f} ns")
        edges = tuning.rising_crossings([times[i] for i in chosen], part, 0.5 * vdd)
        found.append(tuning.frequency(edges) / 1e9)
    return found


def centre_steps(vdd):
    middle = 0.5 * vdd
    return [(band, middle, TRACK_PRESET * vdd) for band in range(BANDS)]


def leaf_reach(found, temp):
    """vtrack's reach (low, high) for the worst seeds of the tracking leaf.

    With vctrl HOLD below the centre the leaf pulls vtrack down only as far as
    its worst seed allows, and likewise up with vctrl HOLD above it.
    """
    if not found:
        raise MeasureError("no seeds of the tracking leaf")
    low = max(figures["reach_low_v"] for figures in found.values())
    high = min(figures["reach_high_v"] for figures in found.values())
    if low >= high:
        sys.stderr.write(f"band_hold: at {temp:g} C the leaf's worst seeds reach vtrack only from {low:.3f} V down "
                         f"and {high:.3f} V up with vctrl {HOLD * 1e3:.0f} mV from the centre, so the held range "
                         "is empty\n")
    return low, high


def reach_steps(bands, vdd, track):
    middle = 0.5 * vdd
    low, high = track
    steps = []
    for band in bands:
        steps += [(band, WINDOW_EDGE, low), (band, middle - HOLD, low),
                  (band, middle + HOLD, high), (band, vdd - WINDOW_EDGE, high)]
    return steps


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def deck(title, steps, temp, paths, vdd, data):
    fields = {
        "title": title,
        "header": paths["header"],
        "netlist": paths["netlist"],
        "kit": f".include {paths['kit']}" if paths["kit"] else "",
        "vco": ROOT / VCO,
        "temp": f"{temp:g}",
        "vctrl": step_source([vctrl for _, vctrl, _ in steps]),
        "vtrack": step_source([vtrack for _, _, vtrack in steps]),
        "vdd": f"{vdd:.4f}",
        "step": f"{TIME_STEP:.3g}",
        "stop": f"{START + len(steps) * STEP:.4g}",
        "data": data,
    }
    for bit in range(3):
        fields[f"band{bit}"] = step_source([vdd * (band >> bit & 1) for band, _, _ in steps])
    return Template(DECK.read_text()).substitute(fields)


def simulate(name, steps, temp, paths, vdd, folder):
    """Frequency in GHz at each step, and the run's CPU seconds."""
    data = folder / f"{name}.data"
    if data.exists():
        data.unlink()
    try:
        _, cpu = ngspice.run(deck(name, steps, temp, paths, vdd, data), folder, name)
    except ngspice.SimulationError as error:
        raise MeasureError(f"{name}: {error}") from None
    times, out = tuning.read_columns(data, 2)
    stop = START + len(steps) * STEP
    if times[-1] < stop * 0.999:
        raise MeasureError(f"{name} transient stopped at {times[-1] * 1e9:.3f} ns")
    return step_frequencies(times, out, len(steps), vdd), cpu


def main():
    header = Path(tuning.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(tuning.environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(tuning.environment("SIGNOFF_DIR")).resolve()
    vdd = float(tuning.environment("SIGNOFF_VDD"))
    for path in (header, netlist, ROOT / VCO, DECK):
        if not path.exists():
            raise MeasureError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"header": header, "netlist": netlist, "kit": tuning.kit_file(netlist, folder)}
    names = {COLD: "cold", HOT: "hot"}
    cpu = 0.0

    # vtrack's reach from the seeded leaf at each end
    track, empty = {}, {}
    for temp in (COLD, HOT):
        found, used = track_check.seed_loop(header, netlist, vdd, folder, temp,
                                            os.environ.get("SIGNOFF_CORNER", "corner"))
        cpu += used
        track[temp] = leaf_reach(found, temp)
        empty[temp] = track[temp][0] >= track[temp][1]
        print(f"track_{names[temp]}_low_v = {track[temp][0]:.4f}")
        print(f"track_{names[temp]}_high_v = {track[temp][1]:.4f}")

    # band search at each end
    centre = {}
    for temp in (COLD, HOT):
        centre[temp], used = simulate(f"band_hold_{names[temp]}_centre", centre_steps(vdd),
                                      temp, paths, vdd, folder)
        cpu += used
    chosen = {temp: {target: choose_band(centre[temp], target) for target in targets()}
              for temp in (COLD, HOT)}

    # reach of those bands at the other end
    reaches = {}
    for first, other in ((COLD, HOT), (HOT, COLD)):
        bands = sorted(set(chosen[first].values()))
        found, used = simulate(f"band_hold_{names[other]}_reach", reach_steps(bands, vdd, track[other]),
                               other, paths, vdd, folder)
        cpu += used
        for k, band in enumerate(bands):
            reaches[other, band] = reach(found[4 * k:4 * k + 4], ordered=not empty[other])

    # margins
    cases = {"window": [], "held": []}
    for first, other in ((COLD, HOT), (HOT, COLD)):
        for ratio, target in zip(RATIOS, targets()):
            band = chosen[first][target]
            for kind in cases:
                low, high = reaches[other, band][kind]
                label = f"n{ratio} band {band} chosen at {first:g} C, held at {other:g} C"
                margin = margin_pct(low, high, target, empty[other])
                cases[kind].append((margin, label))
                print(f"{kind}_n{ratio}_{names[first]}_to_{names[other]}_pct = {margin:.3f}")

    for temp in (COLD, HOT):
        for band, f in enumerate(centre[temp]):
            print(f"centre_{names[temp]}_b{band}_ghz = {f:.4f}")
    for (temp, band), found in sorted(reaches.items()):
        for kind, (low, high) in found.items():
            print(f"{kind}_{names[temp]}_b{band}_low_ghz = {low:.4f}")
            print(f"{kind}_{names[temp]}_b{band}_high_ghz = {high:.4f}")

    window, held = worst(cases["window"]), worst(cases["held"])
    print(f"margin_pct = {window[0]:.3f}")
    print(f"held_margin_pct = {held[0]:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    sys.stderr.write(f"band_hold: worst case {window[1]}; with vctrl held, {held[1]}\n")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.stderr.write(f"band_hold: {problem}\n")
        sys.exit(1)
