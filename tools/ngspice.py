# ------------------------------------------------------------------------------
# ngspice.py    batch ngspice runs that fail loudly
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

# ngspice can abort with exit code 0, so its log decides.
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"doAnalyses: .*(limit|fail)|no such vector|unable to open|"
                   r"^\s*\S+\s*=\s*failed|\.meas\S* .* failed!")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


class SimulationError(Exception):
    pass


def environment(folder):
    """Run from the folder, with a start-up file there unless signoff gave one."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        pdk = Path(env.get("PDK_ROOT", "/opt/pdk"))
        lines = SPICEINIT + [f"osdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}"]
        (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def run(deck, folder, name, minutes=30):
    """Write and run a deck. Returns (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason[:200]} (log {log})")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def measures(text, names):
    """Values of .meas results; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"measure {name} gave no value")
        found[name] = float(match[1])
    return found
