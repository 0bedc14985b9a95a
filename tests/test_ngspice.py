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


def test_limit_holds_runs_to_its_count(tmp_path, monkeypatch):
    # the limit is taken inside run, so a run waits while another holds the only slot
    monkeypatch.setattr(ngspice, "LIMIT", threading.BoundedSemaphore(1))
    ngspice.LIMIT.acquire()
    done = []
    worker = threading.Thread(target=lambda: done.append(ngspice.run(RC.format(extra=""), tmp_path, "held")))
    worker.start()
    worker.join(2)
    assert not done
    ngspice.LIMIT.release()
    worker.join(30)
    assert len(done) == 1


def test_limit_starts_no_run_once_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "LIMIT", threading.BoundedSemaphore(1))
    stop = threading.Event()
    stop.set()
    with pytest.raises(ngspice.Stopped, match="not started"):
        ngspice.run(RC.format(extra=""), tmp_path, "late", stop=stop)
    assert not (tmp_path / "late.log").exists()
