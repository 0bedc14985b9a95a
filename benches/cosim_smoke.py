#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cosim_smoke.py    build and run the control logic co-simulation
# ------------------------------------------------------------------------------
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import rtl  # noqa: E402

DECK = ROOT / "benches" / "cosim_smoke.sp"
RUN = ROOT / "build" / "cosim_smoke"
LIBRARY = ROOT / "build" / "cosim" / "snepll_cosim.so"
SOURCES = rtl.sources() + [rtl.LIST, ROOT / "rtl" / "snepll_cosim.sv", ROOT / "tools" / "build_cosim.sh"]

VDD = 0.7
LOCK_SAMPLES = 32

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""

# ------------------------------------------------------------------------------
# Expected levels
# ------------------------------------------------------------------------------

CTRL_WRITTEN = 0x89
STATUS_LOCKED = 0x01


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def expected_levels():
    levels = {}
    for name, value in {"ta_en": 0, "cp_hi": 1, "preset_en": 1, "pump_en": 0, "lock": 0, "track_hold": 1}.items():
        levels[f"reset_{name}"] = value

    written = {
        **bits("rdata", CTRL_WRITTEN, 8),
        **bits("band", 3, 3),
        **bits("div_n", 20 - 16, 4),
        "ta_en": 1, "cp_hi": 0, "preset_en": 0, "pump_en": 1,
        **bits("trim", 16, 5),
        "cmp_clk": 0, "cmp_swap": 0, "lock": 0, "track_hold": 1,
    }
    levels.update({f"written_{name}": value for name, value in written.items()})

    final = {**bits("rdata", STATUS_LOCKED, 8), "lock": 1, "track_hold": 0}
    levels.update({f"final_{name}": value for name, value in final.items()})
    return levels


# ------------------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------------------

FATAL = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|error|cannot open|"
                   r"failed to load|no such vector).*$")
MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def log_faults(log):
    return [match.group(0).strip() for match in FATAL.finditer(log)]


def measures(log):
    return {name: float(value) for name, value in MEASURE.findall(log)}


def level_faults(found, expected, vdd=VDD):
    faults = []
    for name, level in expected.items():
        if name not in found:
            faults.append(f"{name} was not measured")
            continue
        value = found[name]
        good = value > 0.9 * vdd if level else value < 0.1 * vdd
        if not good:
            faults.append(f"{name} is {value:.3f} V, expected {'high' if level else 'low'}")
    return faults


def lock_faults(found):
    if "lock_edges" not in found:
        return ["lock_edges was not measured"]
    if found["lock_edges"] != LOCK_SAMPLES:
        return [f"lock rose after {found['lock_edges']:g} reference edges, expected {LOCK_SAMPLES}"]
    return []


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def require(*commands):
    missing = [command for command in commands if shutil.which(command) is None]
    if missing:
        raise SystemExit(f"cosim_smoke: not installed: {', '.join(missing)}")


def build_library():
    newest = max(source.stat().st_mtime for source in SOURCES)
    if LIBRARY.exists() and LIBRARY.stat().st_mtime > newest:
        return
    result = subprocess.run([str(ROOT / "tools" / "build_cosim.sh")], capture_output=True, text=True)
    if result.returncode != 0 or not LIBRARY.exists():
        raise SystemExit(f"cosim_smoke: library build failed\n{result.stdout}{result.stderr}")


def prepare_run():
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(RUN / "kitcells.spice"),
                             "BUFx2_ASAP7_75t_R"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"cosim_smoke: kitcells.py failed\n{result.stderr}")


def simulate():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN, capture_output=True, text=True, timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (RUN / "cosim_smoke.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu


def main():
    require("ngspice", "verilator", "g++", "make")
    build_library()
    prepare_run()
    log, cpu = simulate()

    found = measures(log)
    faults = log_faults(log) + level_faults(found, expected_levels()) + lock_faults(found)
    if faults:
        for fault in faults:
            print(f"cosim_smoke: {fault}", file=sys.stderr)
        print(f"cosim_smoke: failed, log in {RUN / 'cosim_smoke.log'}", file=sys.stderr)
        return 1

    print(f"lock_edges = {found['lock_edges']:g}")
    print(f"lock_delay_ns = {(found['lock_rise'] - found['sample_rise']) * 1e9:.3f}")
    print(f"levels_checked = {len(expected_levels())}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
