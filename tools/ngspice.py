# ------------------------------------------------------------------------------
# ngspice.py    batch ngspice runs that fail loudly
# ------------------------------------------------------------------------------
import os
import re
import signal
import subprocess
import threading
import time
from pathlib import Path

# ngspice can abort with exit code 0, so its log decides.
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"doAnalyses: .*(limit|fail)|no such vector|unable to open|"
                   r"^\s*\S+\s*=\s*failed|\.meas\S* .* failed!|"
                   r"failed to load simulation binary")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


# A bench may set a semaphore here to cap the ngspice runs that its threads
# start at once.
LIMIT = None


class SimulationError(Exception):
    pass


class Stopped(SimulationError):
    """A run killed because a run beside it failed."""


def environment(folder):
    """Run from the folder, with a start-up file there unless signoff gave one."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        pdk = Path(env.get("PDK_ROOT", "/opt/pdk"))
        text = "\n".join(SPICEINIT + [f"osdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}"]) + "\n"
        path = Path(folder) / ".spiceinit"

        # Runs in parallel share a folder, so the file is replaced whole and
        # never read half written.
        if not path.exists() or path.read_text() != text:
            spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
            spare.write_text(text)
            os.replace(spare, path)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def run(deck, folder, name, minutes=30, stop=None):
    """Write and run a deck. Returns (log text, CPU seconds of this run alone).

    stop is an optional threading.Event: once it is set, by a parallel run
    that failed, this run is killed and fails too.
    """
    if LIMIT is None:
        return _run(deck, folder, name, minutes, stop)
    with LIMIT:
        if stop is not None and stop.is_set():
            raise Stopped(f"{Path(folder) / name}.sp not started, because a run in parallel failed")
        return _run(deck, folder, name, minutes, stop)


def _run(deck, folder, name, minutes, stop):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)

    # Runs may go on in parallel threads, so the CPU time is read from this
    # child's own rusage through wait4, not from the process's children total.
    with open(log, "w") as output:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                                 stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(child.pid, os.WNOHANG)
            if pid:
                break
            late, stopped = time.monotonic() > deadline, stop is not None and stop.is_set()
            if late or stopped:
                os.killpg(child.pid, signal.SIGKILL)
                os.wait4(child.pid, 0)
                if late:
                    raise SimulationError(f"{path} ran past {minutes} minutes")
                raise Stopped(f"{path} stopped, because a run in parallel failed")
            time.sleep(0.2)
    child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if child.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {child.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason[:200]} (log {log})")
    return text, usage.ru_utime + usage.ru_stime


def measures(text, names):
    """Values of .meas results; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise SimulationError(f"measure {name} gave no value")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise SimulationError(f"measure {name} is not a number ({match[1]!r})") from None
    return found
