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
PUMP_TAGS = ["bypass_up", "bypass_dn", "ta_up", "ta_dn"]


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Plateau measures
# ------------------------------------------------------------------------------
def test_plateau_currents_in_microamps():
    found = bench.plateau_currents(case("cp_plateaus.txt"), PUMP_TAGS)
    assert found["bypass_up"] == pytest.approx([-81.7, -79.8, -74.3])
    assert found["ta_dn"] == pytest.approx([19.15, 20.0, 20.1])


def test_missing_measure_fails():
    with pytest.raises(bench.CheckError, match="ta_dn_1"):
        bench.plateau_currents(case("cp_plateaus_missing.txt"), PUMP_TAGS)
    with pytest.raises(bench.CheckError, match="bypass_up_0"):
        bench.plateau_currents("Note: Simulation executed from .control section\n", PUMP_TAGS)


def test_garbled_measure_fails():
    with pytest.raises(bench.CheckError, match="bypass_up_2 is not a number"):
        bench.plateau_currents(case("cp_plateaus_garbled.txt"), PUMP_TAGS)


def test_pump_figures_from_the_plateaus():
    found = bench.plateau_currents(case("cp_plateaus.txt"), PUMP_TAGS)
    currents = {mode: ([-value for value in found[mode + "_up"]], found[mode + "_dn"]) for mode in bench.MODES}
    figures = bench.current_figures(currents)
    assert figures["bypass.up_ua.bottom"] == pytest.approx(81.7)
    assert figures["bypass.mismatch_pct.top"] == pytest.approx(200 * (74.3 - 80.5) / (74.3 + 80.5))
    assert figures["bypass.window_dev_pct"] == pytest.approx(100 * (74.3 / 79.9 - 1))
    assert figures["ta.mismatch_worst_pct"] == pytest.approx(200 * (18.6 - 20.1) / (18.6 + 20.1))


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


def test_vctrl_leak_adds_filter_and_pump_in_either_order():
    filter_na = [-1.0, 2.0, 3.0]
    pump_na = {"off": [0.5, -4.0, 1.0], "idle": [2.0, 2.0, -10.0]}
    assert bench.vctrl_leak(filter_na, pump_na) == pytest.approx(-7.0)
    assert bench.vctrl_leak(filter_na, dict(reversed(list(pump_na.items())))) == pytest.approx(-7.0)
    assert bench.vctrl_leak([20.0, 0.0, 0.0], {"off": [9.0, 0.0, 0.0]}) == pytest.approx(29.0)
    with pytest.raises(bench.CheckError, match="3 filter points against 2 pump points"):
        bench.vctrl_leak(filter_na, {"off": [1.0, 2.0]})


# ------------------------------------------------------------------------------
# Service range and seeds
# ------------------------------------------------------------------------------
def test_service_range_is_the_centre_and_a_tenth_either_side():
    corners = bench.corner_table.all_corners()
    assert bench.service(corners["tt"]) == pytest.approx([0.25, 0.35, 0.45])
    assert bench.service(corners["ss"]) == pytest.approx([0.2325, 0.3325, 0.4325])


def test_service_figures_judge_every_point_against_the_centre():
    currents = {"ta": ([20.4, 20.0, 19.0], [19.6, 20.0, 20.2]),
                "bypass": ([80.0, 80.0, 80.0], [80.0, 80.0, 84.0])}
    figures = bench.service_figures(currents)
    assert figures["ta.service_dev_pct"] == pytest.approx(-5.0)
    assert figures["ta.service_mismatch_pct"] == pytest.approx(200 * (19.0 - 20.2) / 39.2)
    assert figures["bypass.service_dev_pct"] == pytest.approx(5.0)
    assert figures["bypass.service_mismatch_pct"] == pytest.approx(200 * (80.0 - 84.0) / 164.0)


def seed(up, down):
    return {"ta": ([up] * 3, [down] * 3), "bypass": ([4 * up] * 3, [4 * down] * 3)}


def test_seed_sigma_is_the_sample_deviation_of_the_mismatch():
    seeded = {1: seed(20.2, 19.8), 2: seed(20.0, 20.0), 3: seed(19.8, 20.2)}
    figures = bench.seed_figures(seeded)
    assert figures["ta.seed_sigma_pct"] == pytest.approx(2.0)
    assert figures["bypass.seed_sigma_pct"] == pytest.approx(2.0)


def test_seed_sigma_takes_the_worst_point():
    seeded = {1: {"ta": ([20.0, 20.0, 20.4], [20.0, 20.0, 19.6]), "bypass": ([80.0] * 3, [80.0] * 3)},
              2: {"ta": ([20.0, 20.0, 19.6], [20.0, 20.0, 20.4]), "bypass": ([80.0] * 3, [80.0] * 3)}}
    figures = bench.seed_figures(seeded)
    assert figures["ta.seed_sigma_pct"] == pytest.approx(4.0 * math.sqrt(2))
    assert figures["ta.seed_sigma_at"] == "high"
    assert figures["bypass.seed_sigma_pct"] == pytest.approx(0.0)


def test_worst_seed_keeps_its_sign_in_either_order():
    seeded = {4: seed(20.1, 19.9), 7: seed(19.0, 21.0), 9: seed(20.5, 19.5)}
    for order in (seeded, dict(reversed(list(seeded.items())))):
        figures = bench.seed_figures(order)
        assert figures["ta.worst_seed"] == "7"
        assert figures["ta.worst_seed_pct"] == pytest.approx(-10.0)


def test_seed_spread_needs_two_complete_seeds():
    with pytest.raises(bench.CheckError, match="two seeds"):
        bench.seed_figures({1: seed(20.0, 20.0)})
    short = {1: seed(20.0, 20.0), 2: {"ta": ([20.0, 20.0], [20.0, 20.0]), "bypass": ([80.0] * 3, [80.0] * 3)}}
    with pytest.raises(bench.CheckError, match="seed 2 has 2 up and 2 dn points"):
        bench.seed_figures(short)
    with pytest.raises(bench.CheckError, match="not positive"):
        bench.seed_figures({1: seed(20.0, 20.0), 2: seed(20.0, 0.0)})


def test_seeded_deck_holds_the_seeded_cell_on_the_service_range():
    corner = dict(bench.corner_table.all_corners()["tt"], name="tt")
    deck = bench.current_deck(corner, bench.service(corner), "cp_seed3", ".subckt cp_seed3 vdd vss\n.ends")
    assert ".subckt cp_seed3" in deck
    assert "o_ta_dn cp_seed3" in deck and "o_ta_dn cp\n" not in deck
    assert "pwl(0 0.2500 400n 0.2500 499n 0.2500 500n 0.3500" in deck


def test_seeds_fail_on_a_netlist_without_the_pump():
    corner = dict(bench.corner_table.all_corners()["tt"], name="tt")
    with pytest.raises(bench.CheckError, match="no cp subcircuit"):
        bench.seeded_currents(None, corner, ".subckt lf a b\n.ends\n")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def passing_figures():
    figures = {"bias_start": "yes", "icp_r1_norm": 1.05, "vctrl_leak_na": 24.0}
    for mode in bench.MODES:
        figures["%s.service_dev_pct" % mode] = -4.9
        figures["%s.service_mismatch_pct" % mode] = 1.9
        figures["%s.seed_sigma_pct" % mode] = 6.9
    return figures


def test_limits_pass_and_fail_by_size_not_sign():
    assert bench.limit_failures("ss", 125.0, passing_figures()) == []
    figures = dict(passing_figures(), **{"ta.service_mismatch_pct": -2.1, "icp_r1_norm": 0.89})
    assert bench.limit_failures("ss", 125.0, figures) == ["ss.ta.service_mismatch_pct", "ss.icp_r1_norm"]
    figures = dict(passing_figures(), **{"bypass.service_dev_pct": 5.1, "bias_start": "no"})
    assert bench.limit_failures("tt", 25.0, figures) == ["tt.bias_start", "tt.bypass.service_dev_pct"]


def test_seed_sigma_limit_holds_when_seeds_run():
    figures = dict(passing_figures(), **{"ta.seed_sigma_pct": 7.1})
    assert bench.limit_failures("ff", -40.0, figures) == []
    assert bench.limit_failures("ff", -40.0, figures, seeds=True) == ["ff.ta.seed_sigma_pct"]
    del figures["bypass.seed_sigma_pct"]
    with pytest.raises(KeyError):
        bench.limit_failures("ff", -40.0, figures, seeds=True)


def test_leak_limit_holds_at_125_c_only():
    figures = dict(passing_figures(), vctrl_leak_na=-25.0)
    assert bench.limit_failures("ff_hot", 125.0, figures) == ["ff_hot.vctrl_leak_na"]
    assert bench.limit_failures("ff", -40.0, figures) == []


def test_device_count_takes_transistors_only():
    text = ".subckt x a b\nN1 a b vss vss nmos_lvt l=20n nfin=2\nR1 a b 1k\nN2 a b vdd vdd pmos_lvt\n.ends\n"
    assert bench.device_count(text) == 2


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_decks_use_the_corner_and_load_ild():
    corner = dict(bench.corner_table.all_corners()["ss"], name="ss")
    deck = bench.current_deck(corner)
    assert "7nm_SS.pm" in deck and ".temp 125" in deck and "vdd=0.665" in deck
    assert "Nld_ta_dn ild_ta_dn ild_ta_dn 0 0 nmos_lvt l=40n nfin=8" in deck
    assert "meas tran ta_dn_2 avg i(vm_ta_dn) from=659n to=699n" in deck
    assert "pwl(0 0.2000 400n 0.2000 499n 0.2000 500n 0.3325" in deck


def test_unknown_process_has_no_models():
    corner = dict(bench.corner_table.all_corners()["tt"], name="tt", process="nokit")
    with pytest.raises(bench.CheckError, match="no model card"):
        bench.bias_deck(corner)
