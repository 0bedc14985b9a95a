# ------------------------------------------------------------------------------
# test_cp_check.py    measurement functions of the pump check
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cp_check as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def test_good_log_passes_and_gives_measures():
    log = case("cp_log_ok.txt")
    bench.check_log(log)
    found = bench.measures(log, ["unit_n_end", "unit_p_end", "supply_end"])
    assert found["unit_n_end"] == pytest.approx(20.36276e-6)
    assert found["supply_end"] == pytest.approx(71.24295e-6)


def test_aborted_run_fails():
    with pytest.raises(bench.CheckError, match="Timestep too small"):
        bench.check_log(case("cp_log_timestep.txt"))


def test_failed_measure_fails_in_log_and_in_parse():
    log = case("cp_log_measure.txt")
    with pytest.raises(bench.CheckError, match="measure"):
        bench.check_log(log)
    with pytest.raises(bench.CheckError, match="unit_p_end"):
        bench.measures(log, ["unit_n_end", "unit_p_end"])


def test_unfinished_log_fails():
    with pytest.raises(bench.CheckError, match="did not finish"):
        bench.check_log("Doing analysis at TEMP = 25\n")


# ------------------------------------------------------------------------------
# Data tables
# ------------------------------------------------------------------------------
def test_table_reads_columns_by_name():
    table = bench.read_table(case("cp_table.txt"))
    assert table["v-sweep"] == [0.2, 0.35, 0.5]
    assert bench.column(table, "I(VM_TA_DN)")[2] == pytest.approx(19.9817226e-6)


def test_garbled_tables_fail():
    with pytest.raises(bench.CheckError, match="2 values under 3 names"):
        bench.read_table(case("cp_table_garbled.txt"))
    with pytest.raises(bench.CheckError, match="no vector names"):
        bench.read_table("0.1 0.2\n0.3 0.4\n")
    with pytest.raises(bench.CheckError, match="repeats"):
        bench.read_table("time v(a) v(a)\n0 1 2\n")
    with pytest.raises(bench.CheckError, match="not numeric"):
        bench.read_table("time v(a)\n0 nine\n")
    with pytest.raises(bench.CheckError, match="no rows"):
        bench.read_table("")
    with pytest.raises(bench.CheckError, match="no vector"):
        bench.column({"time": [0.0]}, "v(out)")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_mismatch_sign_and_size():
    assert bench.mismatch_pct(102.0, 98.0) == pytest.approx(4.0)
    assert bench.mismatch_pct(98.0, 102.0) == pytest.approx(-4.0)
    assert bench.mismatch_pct(2.0, 1.0) == pytest.approx(200.0 / 3.0)
    with pytest.raises(bench.CheckError):
        bench.mismatch_pct(-80.0, 80.0)


def test_worst_keeps_sign_in_either_order():
    assert bench.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert bench.worst_abs([2.0, -3.0, 1.0]) == -3.0
    assert bench.worst_abs([3.0, -1.0]) == 3.0
    assert bench.worst_abs([-1.0, 3.0]) == 3.0
    with pytest.raises(bench.CheckError):
        bench.worst_abs([])


def test_deviation_from_middle():
    assert bench.deviation_pct(84.0, 80.0) == pytest.approx(5.0)
    assert bench.deviation_pct(76.0, 80.0) == pytest.approx(-5.0)
    with pytest.raises(bench.CheckError):
        bench.deviation_pct(1.0, 0.0)


def test_pulse_charge_integrates_to_current_times_width():
    times = [0.0, 10e-12, 11e-12, 51e-12, 52e-12, 100e-12]
    current = [0.0, 0.0, 80e-6, 80e-6, 0.0, 0.0]
    charge = bench.integrate(times, current, 0.0, 100e-12)
    assert charge == pytest.approx(80e-6 * 41e-12)
    assert bench.integrate(times, current, 30e-12, 40e-12) == pytest.approx(80e-6 * 10e-12)
    with pytest.raises(bench.CheckError):
        bench.integrate(times, current, 0.0, 200e-12)


def test_pulse_width_of_a_40_ps_pulse():
    times = [k * 1e-12 for k in range(200)]
    values = [0.7 if 50 <= k < 90 else 0.0 for k in range(200)]
    assert bench.pulse_width(times, values, 0.35) == pytest.approx(40e-12, abs=1e-12)
    with pytest.raises(bench.CheckError, match="no complete pulse"):
        bench.pulse_width(times[:70], [0.7 - value for value in values[:70]], 0.35)
    with pytest.raises(bench.CheckError, match="200 times against 70 values"):
        bench.pulse_width(times, values[:70], 0.35)


def test_settle_time_of_an_exponential():
    tau = 30e-9
    times = [k * 1e-9 for k in range(301)]
    rising = [0.35 * (1 - math.exp(-t / tau)) for t in times]
    falling = [0.35 + 0.35 * math.exp(-t / tau) for t in times]
    expected = tau * math.log(35.0)
    assert bench.settle_time(times, rising, 0.35, 0.010, 0.0) == pytest.approx(expected, abs=1.5e-9)
    assert bench.settle_time(times, falling, 0.35, 0.010, 0.0) == pytest.approx(expected, abs=1.5e-9)
    with pytest.raises(bench.CheckError, match="never settled"):
        bench.settle_time(times[:60], rising[:60], 0.35, 0.010, 0.0)


def test_phase_error_and_product():
    assert bench.phase_error_ps(0.1, 80.0) == pytest.approx(1.25)
    assert bench.phase_error_ps(-0.1, 20.0) == pytest.approx(-5.0)
    with pytest.raises(bench.CheckError):
        bench.phase_error_ps(0.1, 0.0)
    assert bench.product_norm(88.0, 1.2, 80.0) == pytest.approx(1.32)
    assert bench.product_norm(80.0, 0.8, 88.0) == pytest.approx(0.7272727)


def test_device_count_takes_transistors_only():
    text = ".subckt x a b\nN1 a b vss vss nmos_lvt l=20n nfin=2\nR1 a b 1k\nN2 a b vdd vdd pmos_lvt\n.ends\n"
    assert bench.device_count(text) == 2
