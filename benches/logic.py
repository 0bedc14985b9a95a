#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    control logic cases around the model and the reset test
# ------------------------------------------------------------------------------
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import rtl  # noqa: E402

CASE_FOLDER = ROOT / "benches" / "logic"
FIT = ROOT / "tests" / "cases" / "snepll_fit.svh"
FIT_FF = ROOT / "tests" / "cases" / "snepll_fit_ff.svh"
FREF_GHZ = 0.3125
WORKERS = 2

# Parameters of the typed fit changed for a case, as SystemVerilog text
VARIANTS = {
    "typical": {},
    "leaky_pump": {"PUMP_IDLE_A": "'{default: '{default: -1.0e-6}}"},
    "blind_sampler": {"WINDOW_PLUS_NS": "-0.04", "WINDOW_MINUS_NS": "-0.04"},
    "comparator_offset": {"DUTY_OFFSET_PCT": "3.0"},
    "fast_tracking": {},
    "ff_fit": {},
}

# Variants built on the model bench's fit at ff rather than the typed one
FF_VARIANTS = {"ff_fit"}

# The temperature ramp case takes the tracking integrator this many times
# smaller and its ramp as many times shorter than a real drift could be.
TRACK_SPEED_UP = 400
RAMP_US        = 40.0

# Name, variant, case of logic_cases.sv and its arguments. A scale given as
# a word is worked out from the fit's tuning curves.
CASES = [
    ("cold_n16", "typical", "cold", {"n": 16}),
    ("cold_n20", "typical", "cold", {"n": 20}),
    ("cold_n22", "typical", "cold", {"n": 22}),
    ("midway_band", "typical", "cold", {"n": 20, "scale": "midway"}),
    ("range_edge", "typical", "cold", {"n": 16, "scale": "slow_edge"}),
    ("slower_neighbour", "typical", "cold", {"n": 20, "scale": "above_slower"}),
    ("band_fail", "typical", "band_fail", {"scale": 0.6}),
    ("retry", "typical", "retry", {"n": 20}),
    ("retry_refused", "typical", "retry_refused", {}),
    ("loss_relock", "typical", "loss_relock", {}),
    ("reference_stop_ta", "typical", "reference_ta", {}),
    ("reference_stop_bypass", "typical", "reference_bypass", {}),
    ("divider_stop", "typical", "divider_stop", {}),
    ("divider_stop_held", "typical", "divider_stop_held", {}),
    ("missing_pulse", "typical", "missing_pulse", {}),
    ("missing_pulse_ff", "ff_fit", "missing_pulse", {}),
    ("bypass_error", "leaky_pump", "bypass_error", {}),
    ("coarse_fail", "blind_sampler", "coarse_fail", {}),
    ("illegal_n", "typical", "illegal_n", {}),
    ("n_change", "typical", "n_change", {}),
    ("reset_search", "typical", "reset_search", {}),
    ("duty_trim", "comparator_offset", "duty_trim", {}),
    ("hold_midway", "typical", "hold_midway", {"n": 20, "scale": "midway"}),
    ("temperature_ramp", "fast_tracking", "temperature_ramp", {"n": 20, "scale": "track_centre", "ramp_us": RAMP_US}),
]


# Cases that end in a cold lock, with N at that lock. Each is given the bands
# that the search can choose and checks its band and vctrl at the end.
COLD_LOCKS = {"cold_n16": 16, "cold_n20": 20, "cold_n22": 22, "midway_band": 20, "range_edge": 16,
              "slower_neighbour": 20, "bypass_error": 20, "illegal_n": 20, "n_change": 16, "reset_search": 20,
              "duty_trim": 20, "hold_midway": 20, "temperature_ramp": 20}

# Band search of the logic: counted cycles of each step and the reset
# THRESHOLD of the neighbour count
SEARCH_CYCLES    = 32
NEIGHBOUR_CYCLES = 128
BAND_THRESHOLD   = 9


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Fit files
# ------------------------------------------------------------------------------

def parameter_pattern(name):
    return re.compile(rf"(?m)^(localparam\s+(?:real|int)\s+{name}\b[^=]*=\s*)([^;]+);")


def variant_text(text, changes):
    """The fit header with each named localparam's value replaced, exactly once each."""
    for name, value in changes.items():
        text, count = parameter_pattern(name).subn(lambda match: f"{match[1]}{value};", text)
        if count != 1:
            raise LogicError(f"the fit holds {count} definitions of {name}")
    return text


def numbers(text, name):
    match = parameter_pattern(name).search(text)
    if not match:
        raise LogicError(f"the fit has no {name}")
    values = [float(value) for value in re.findall(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", match[2])]
    if not values:
        raise LogicError(f"{name} holds no number")
    return values


def centre_frequencies(text, name="LF_PRESET_V"):
    """Each band's frequency (GHz) at the preset vctrl, or at the vctrl that name holds, from the fit's tuning table."""
    points = numbers(text, "RING_VCTRL_V")
    table = numbers(text, "RING_FREQ_GHZ")
    centre = numbers(text, name)[0]
    if len(table) != 8 * len(points):
        raise LogicError(f"RING_FREQ_GHZ holds {len(table)} values for 8 bands of {len(points)} points")
    rows = [table[band * len(points):(band + 1) * len(points)] for band in range(8)]
    result = []
    for row in rows:
        for index in range(1, len(points)):
            if centre <= points[index] or index == len(points) - 1:
                low, high = points[index - 1], points[index]
                result.append(row[index - 1] + (row[index] - row[index - 1]) * (centre - low) / (high - low))
                break
    return result


def scale_for(word, ratio, text):
    """Ring scale for a named placement of N fref against the bands."""
    target = ratio * FREF_GHZ
    centre = centre_frequencies(text)
    if word == "midway":
        for fast, slow in zip(centre, centre[1:]):
            if slow <= target <= fast:
                return target / math.sqrt(fast * slow)
        raise LogicError(f"{target:.3f} GHz lies outside the bands at the preset")
    if word == "slow_edge":
        # The slowest band just short of the target, so only the neighbour
        # count can choose it.
        return 0.9975 * target / centre[-1]
    if word == "above_slower":
        # The fastest band short of the target put 3.5% short, so the search
        # stops one band faster and the neighbour count must take the slower.
        slower = next((band for band, frequency in enumerate(centre) if frequency < target), None)
        if slower is None or slower == 0:
            raise LogicError(f"no band below {target:.3f} GHz with a faster one above it")
        return 0.965 * target / centre[slower]
    if word == "track_centre":
        # N fref where the tracking path's output is zero, in the nearest band
        null = centre_frequencies(text, "TRACK_CENTRE_V")
        band = min(range(len(null)), key=lambda code: abs(math.log(null[code] / target)))
        return target / null[band]
    raise LogicError(f"unknown scale {word}")


def track_ratio(text, volts):
    """The ring's frequency ratio against vtrack, linear between the fit's points as the model takes it."""
    points, ratios = numbers(text, "TRACK_V"), numbers(text, "TRACK_RATIO")
    if len(points) != len(ratios) or len(points) < 2:
        raise LogicError(f"TRACK_V and TRACK_RATIO hold {len(points)} and {len(ratios)} values")
    index = 1
    while index < len(points) - 1 and volts > points[index]:
        index += 1
    low, high = points[index - 1], points[index]
    return ratios[index - 1] + (ratios[index] - ratios[index - 1]) * (volts - low) / (high - low)


def gate_counts(cycles, rate):
    """Divider edges that a gate of cycles reference cycles can hold at rate divider edges a reference cycle."""
    exact = cycles * rate
    low = math.floor(exact)
    return {low} if exact == low else {low, low + 1}


def predicted_bands(text, ratio, scale):
    """Every band that the logic's search and neighbour count can choose for N fref, with the ring scaled.

    The ring runs at the preset vctrl and vtrack while it is counted, and a
    gate holds either of the two whole counts around its exact one, so a
    target near the middle of two bands can give both.
    """
    target = ratio * FREF_GHZ
    track = track_ratio(text, numbers(text, "TRACK_PRESET_V")[0])
    rates = [scale * frequency * track / target for frequency in centre_frequencies(text)]

    def search(band, bit):
        for count in gate_counts(SEARCH_CYCLES, rates[band]):
            kept = band if count >= SEARCH_CYCLES else band & ~bit
            if bit == 1:
                yield kept
            else:
                yield from search(kept | bit >> 1, bit >> 1)

    chosen = set()
    for result in set(search(4, 4)):
        base = min(result, 6)
        for first in gate_counts(NEIGHBOUR_CYCLES, rates[base]):
            for second in gate_counts(NEIGHBOUR_CYCLES, rates[base + 1]):
                error_base, error_slower = abs(first - NEIGHBOUR_CYCLES), abs(second - NEIGHBOUR_CYCLES)
                if min(error_base, error_slower) > BAND_THRESHOLD:
                    raise LogicError(f"N = {ratio} at scale {scale} ends in band_fail, not a lock")
                chosen.add(base + 1 if error_slower < error_base else base)
    return sorted(chosen)


def variant_changes(variant, text):
    """The localparams that a variant replaces, with the fast tracking path worked out from the fit."""
    if variant == "fast_tracking":
        return {"TRACK_C_F": f"{numbers(text, 'TRACK_C_F')[0] / TRACK_SPEED_UP:.6g}"}
    return VARIANTS[variant]


# ------------------------------------------------------------------------------
# Builds and runs
# ------------------------------------------------------------------------------

def tool(name):
    if shutil.which(name) is None:
        raise LogicError(f"{name} is not installed")
    return name


def base_fit(variant, fit_text, ff_text):
    """The fit that a variant starts from."""
    return ff_text if variant in FF_VARIANTS else fit_text


def build(folder, variant, fit_text):
    include = folder / variant
    include.mkdir(parents=True, exist_ok=True)
    (include / "snepll_fit.svh").write_text(variant_text(fit_text, variant_changes(variant, fit_text)))
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    sources += [str(path) for path in rtl.sources()] + [str(CASE_FOLDER / "logic_cases.sv")]
    done = subprocess.run([tool("verilator"), "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
                           "-Wno-style", "--top-module", "logic_cases", f"-I{include}", f"-I{ROOT / 'model'}",
                           "--Mdir", str(include / "obj"), "-o", "logic_cases"] + sources,
                          capture_output=True, text=True, timeout=900)
    binary = include / "obj" / "logic_cases"
    if done.returncode != 0 or not binary.exists():
        raise LogicError(f"verilator failed on {variant}: {(done.stdout + done.stderr)[-2000:]}")
    return binary


def run_case(binary, case, arguments):
    command = [str(binary), f"+case={case}"] + [f"+{key}={value}" for key, value in arguments.items()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise LogicError(f"{' '.join(command[1:])} exited with {done.returncode}: {text[-1500:]}")
    return text


def reset_test(folder):
    compiled = folder / "reset_test.vvp"
    sources = [str(path) for path in rtl.sources()] + [str(CASE_FOLDER / "reset_test.sv")]
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled)] + sources,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test: {done.stdout + done.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=300, cwd=folder)
    if done.returncode != 0:
        raise LogicError(f"the reset test exited with {done.returncode}: {(done.stdout + done.stderr)[-1500:]}")
    return done.stdout


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def single(text, name, source):
    found = re.findall(rf"(?m)^{name} = (\S*)\s*$", text)
    if len(found) != 1:
        raise LogicError(f"{source} printed {len(found)} lines of {name}")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{source} printed {name} = {found[0]}")
    return int(found[0])


def case_result(text, name="case"):
    """Checks, failed checks, the failed names and the figures of one case's output."""
    if "$finish" not in text:
        raise LogicError(f"{name} did not reach its end")
    checks, failed = single(text, "checks", name), single(text, "failed", name)
    lines = re.findall(r"(?m)^check (\S+) (.+)$", text)
    if any(verdict not in ("pass", "FAIL") for verdict, _ in lines):
        raise LogicError(f"{name} printed a check that is neither pass nor FAIL")
    misses = [label for verdict, label in lines if verdict == "FAIL"]
    if checks == 0 or len(lines) != checks or len(misses) != failed:
        raise LogicError(f"{name} counted {checks} checks and {failed} failed, but printed {len(lines)} "
                         f"and {len(misses)}")
    figures = {}
    for label, value in re.findall(r"(?m)^figure (\S+) (\S+)$", text):
        try:
            figures[label] = float(value)
        except ValueError:
            raise LogicError(f"{name} printed figure {label} as {value}") from None
    return {"checks": checks, "failed": failed, "misses": misses, "figures": figures}


def reset_result(text):
    """Edges read, unknown output bits and wrong held values of the reset test."""
    edges = single(text, "reset_edges", "the reset test")
    if edges == 0:
        raise LogicError("the reset test read no edge")
    return {"edges": edges, "unknowns": single(text, "reset_unknowns", "the reset test"),
            "wrong": single(text, "reset_wrong", "the reset test")}


def case_line(name, result):
    verdict = "pass" if result["failed"] == 0 else "FAIL"
    figures = "  ".join(f"{label} {round(value, 4) or 0.0:g}" for label, value in result["figures"].items())
    line = f"case {name:<22} {verdict}  {result['checks']} checks  {figures}".rstrip()
    for miss in result["misses"]:
        line += f"\n    missed: {miss}"
    return line


def summary(results, reset):
    """failures, cases and reset_unknowns over the model cases and the reset test."""
    return {"failures": sum(result["failed"] for result in results.values()) + reset["wrong"],
            "cases": len(results) + 1,
            "reset_unknowns": reset["unknowns"]}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fit_text, ff_text = FIT.read_text(), FIT_FF.read_text()
    difference = numbers(fit_text, "DUTY_DIFFERENCE_PCT")[0]
    override = float(VARIANTS["comparator_offset"]["DUTY_OFFSET_PCT"])
    if abs(override) <= abs(difference):
        raise LogicError(f"the comparator offset {override} is not above the duty error {difference}")

    reset = reset_result(reset_test(folder))
    print(f"case {'reset_held':<22} {'pass' if reset['wrong'] == 0 and reset['unknowns'] == 0 else 'FAIL'}  "
          f"{reset['edges']} edges read  unknown bits {reset['unknowns']}  wrong values {reset['wrong']}")

    variants = sorted({variant for _, variant, _, _ in CASES})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        binaries = dict(zip(variants, pool.map(
            lambda variant: build(folder, variant, base_fit(variant, fit_text, ff_text)), variants)))

    missing = set(COLD_LOCKS) - {name for name, _, _, _ in CASES}
    if missing:
        raise LogicError(f"no case named {', '.join(sorted(missing))}")
    calls = []
    for name, variant, case, arguments in CASES:
        arguments = dict(arguments)
        base = base_fit(variant, fit_text, ff_text)
        if isinstance(arguments.get("scale"), str):
            arguments["scale"] = f"{scale_for(arguments['scale'], arguments['n'], base):.6f}"
        if name in COLD_LOCKS:
            text = variant_text(base, variant_changes(variant, base))
            bands = predicted_bands(text, COLD_LOCKS[name], float(arguments.get("scale", 1.0)))
            arguments["band_low"], arguments["band_high"] = bands[0], bands[-1]
        calls.append((name, binaries[variant], case, arguments))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        texts = list(pool.map(lambda call: run_case(*call[1:]), calls))

    results = {}
    for (name, _, case, arguments), text in zip(calls, texts):
        (folder / f"{name}.log").write_text(text)
        results[name] = case_result(text, name)
        print(case_line(name, results[name]))

    for label, value in summary(results, reset).items():
        print(f"{label} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
