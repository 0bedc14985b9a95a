# ------------------------------------------------------------------------------
# test_ngspice.py    batch runs fail on errors and failed measures
# ------------------------------------------------------------------------------
import threading

import pytest

from tools import ngspice

RC = """* rc step
v1 a 0 pulse(0 1 1n 1p 1p 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 1p 5n
.meas tran crossing when v(b)=0.5 rise=1
{extra}
.end
"""


def test_rc_delay_is_known(tmp_path):
    text, cpu = ngspice.run(RC.format(extra=""), tmp_path, "rc")
    delay = ngspice.measures(text, ["crossing"])["crossing"] - 1e-9
    assert delay == pytest.approx(0.693e-9, rel=0.02)
    assert cpu >= 0


def test_failed_measure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.format(extra=".meas tran never when v(b)=0.5 rise=5"), tmp_path, "rc")


def test_bad_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.format(extra="x1 a b nosuchcell"), tmp_path, "rc")


def test_missing_measure_fails(tmp_path):
    text, _ = ngspice.run(RC.format(extra=""), tmp_path, "rc")
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(text, ["absent"])


def test_missing_cosim_library_fails(tmp_path):
    deck = RC.format(extra="aport [d_a] [d_b] logic\n.model logic d_cosim(simulation=\"./absent.so\")")
    with pytest.raises(ngspice.SimulationError, match="simulation binary"):
        ngspice.run(deck, tmp_path, "rc")


def test_cpu_is_this_run_alone(tmp_path):
    _, short = ngspice.run(RC.format(extra=""), tmp_path, "short")
    _, long = ngspice.run(RC.format(extra="").replace(".tran 1p 5n", ".tran 0.05p 5n"), tmp_path, "long")
    assert 0 < short < long


def test_stop_kills_the_run(tmp_path):
    stop = threading.Event()
    stop.set()
    slow = RC.format(extra="").replace(".tran 1p 5n", ".tran 0.001p 5n")
    with pytest.raises(ngspice.Stopped, match="a run in parallel failed"):
        ngspice.run(slow, tmp_path, "slow", stop=stop)


PAUSED = """* charge after a pause
i1 0 c dc 0
c1 c 0 1p
r1 c 0 1e12
.control
stop when time > {pause}
tran 1p 5n 0 10p uic
set wr_singlescale
set wr_vecnames
wrdata paused.dat v(c)
shell touch charge.paused
.endc
.end
"""
FINISH = ["set wr_singlescale", "set wr_vecnames", "wrdata charged.dat v(c)"]


def last_row(path):
    return [float(word) for word in path.read_text().splitlines()[-1].split()]


def test_paused_run_takes_the_altered_source(tmp_path):
    seen = []

    def respond(folder):
        seen.append(last_row(folder / "paused.dat"))
        return ["alter i1 dc = 1u"]

    text, cpu = ngspice.run_paused(PAUSED.format(pause="2n"), tmp_path, "charge", respond, FINISH)
    paused_at, paused_level = seen[0]
    assert 2e-9 <= paused_at < 2.05e-9 and paused_level == pytest.approx(0, abs=1e-9)
    end, level = last_row(tmp_path / "charged.dat")
    assert end == pytest.approx(5e-9)
    assert level == pytest.approx(1e-6 * (5e-9 - paused_at) / 1e-12, rel=0.01)
    assert cpu >= 0


def test_run_that_never_pauses_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="never paused"):
        ngspice.run_paused(PAUSED.format(pause="9n"), tmp_path, "charge", lambda folder: [], FINISH)


def test_failing_driver_kills_the_run(tmp_path):
    def respond(folder):
        raise ngspice.SimulationError("no pause table")

    with pytest.raises(ngspice.SimulationError, match="no pause table"):
        ngspice.run_paused(PAUSED.format(pause="2n"), tmp_path, "charge", respond, FINISH)


def test_run_ended_before_its_pause_fails(tmp_path):
    deck = PAUSED.format(pause="2n").replace("shell touch charge.paused\n", "quit\n")
    with pytest.raises(ngspice.SimulationError, match="before its pause"):
        ngspice.run_paused(deck, tmp_path, "charge", lambda folder: [], FINISH)


def test_paused_run_with_a_bad_deck_fails(tmp_path):
    deck = PAUSED.format(pause="2n").replace("c1 c 0 1p", "x1 c 0 nosuchcell")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_paused(deck, tmp_path, "charge", lambda folder: [], FINISH)


def test_paused_run_past_its_time_fails(tmp_path):
    slow = PAUSED.format(pause="4.9n").replace("tran 1p 5n 0 10p", "tran 0.001p 5n 0 0.001p")
    with pytest.raises(ngspice.SimulationError, match="ran past"):
        ngspice.run_paused(slow, tmp_path, "charge", lambda folder: [], FINISH, minutes=0.05)
