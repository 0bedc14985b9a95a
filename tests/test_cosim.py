# ------------------------------------------------------------------------------
# test_cosim.py    co-simulation smoke run and its checks
# ------------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cosim_smoke.py"

specification = importlib.util.spec_from_file_location("cosim_smoke", SCRIPT)
smoke = importlib.util.module_from_spec(specification)
specification.loader.exec_module(smoke)


# expected levels

def test_written_control_register_levels():
    levels = smoke.expected_levels()
    assert [levels[f"written_rdata{bit}"] for bit in range(7, -1, -1)] == [1, 0, 0, 0, 1, 0, 0, 1]
    assert [levels[f"written_div_n{bit}"] for bit in range(3, -1, -1)] == [0, 1, 0, 0]
    assert [levels[f"written_band{bit}"] for bit in range(2, -1, -1)] == [0, 1, 1]
    assert [levels[f"written_trim{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 0, 0]


def test_reset_and_final_levels():
    levels = smoke.expected_levels()
    assert (levels["reset_cp_hi"], levels["reset_preset_en"], levels["reset_pump_en"]) == (1, 1, 0)
    assert levels["final_lock"] == 1 and levels["final_rdata0"] == 1 and levels["final_rdata1"] == 0
    assert (levels["reset_track_hold"], levels["written_track_hold"], levels["final_track_hold"]) == (1, 1, 0)


# level checks

def test_levels_pass_when_both_match():
    found = {"written_ta_en": 0.699, "written_cp_hi": 1e-7}
    assert smoke.level_faults(found, {"written_ta_en": 1, "written_cp_hi": 0}) == []


@pytest.mark.parametrize("high, low", [("written_ta_en", "written_cp_hi"), ("written_cp_hi", "written_ta_en")])
def test_swapped_levels_fail_in_either_order(high, low):
    found = {high: 1e-7, low: 0.699}
    faults = smoke.level_faults(found, {high: 1, low: 0})
    assert len(faults) == 2
    assert any(high in fault and "expected high" in fault for fault in faults)


def test_half_swing_level_fails():
    assert smoke.level_faults({"final_lock": 0.35}, {"final_lock": 1})


def test_missing_level_fails_clearly():
    faults = smoke.level_faults({}, {"final_lock": 1})
    assert faults == ["final_lock was not measured"]


# lock count

@pytest.mark.parametrize("edges", [16, 31, 33, 64])
def test_wrong_lock_count_fails(edges):
    assert smoke.lock_faults({"lock_edges": edges})


def test_lock_count_of_32_passes():
    assert smoke.lock_faults({"lock_edges": 32.0}) == []


def test_missing_lock_count_fails_clearly():
    assert smoke.lock_faults({}) == ["lock_edges was not measured"]


# log parsing

def test_measures_are_read():
    log = "reset_lock          =  1.123918e-07\nlock_edges = 32\nvdd    0.7\n"
    assert smoke.measures(log) == {"reset_lock": pytest.approx(1.123918e-07), "lock_edges": 32.0}


def test_garbled_measure_is_not_read():
    assert smoke.measures("lock_edges = thirty-two\nlock_rise = \n") == {}


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.6e-10, timestep = 2.5e-23: cause unrecorded.",
    "Error: measure  reset_lock  find(AT) : out of interval",
    "Cannot open shared library ../cosim/snepll_cosim.so: no such file",
    "tran simulation(s) aborted",
])
def test_fatal_log_lines_are_caught(line):
    assert smoke.log_faults(f"Circuit: smoke\n{line}\nlock_edges = 32\n")


def test_model_warnings_are_not_faults():
    assert smoke.log_faults("Warning: Model issue on line 99 :\nunrecognized parameter (version) - ignored\n") == []


# full run

def test_smoke_run_passes():
    missing = [command for command in ("ngspice", "verilator", "g++", "make") if shutil.which(command) is None]
    if missing:
        pytest.fail(f"co-simulation needs {', '.join(missing)}, which is not installed")

    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=3600)
    assert result.returncode == 0, f"cosim smoke run failed:\n{result.stdout}{result.stderr}"
    assert re.search(r"^lock_edges = 32$", result.stdout, re.M), result.stdout
