# ------------------------------------------------------------------------------
# test_dutydet_settle.py    tests of the detector settling arithmetic
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import dutydet_settle as check  # noqa: E402


def approach(final, step, cycles, tau, count=30):
    return {k: final - step * math.exp(-k / tau) for k in range(1, count + 1)}


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settled_cycle_known_answer():
    # 100 mV * exp(-k/5) falls below 0.7 mV after 5 ln(143) = 24.8 cycles
    samples = approach(0.010, 0.100, 40, 5.0, 40)
    assert check.settled_cycle(samples, 0.010, 0.0007) == 25
    slower = approach(0.010, 0.100, 80, 10.0, 80)
    assert check.settled_cycle(slower, 0.010, 0.0007) == 50


def test_settled_cycle_in_both_directions():
    rising = approach(-0.007, -0.100, 40, 5.0, 40)
    falling = approach(0.007, 0.100, 40, 5.0, 40)
    assert check.settled_cycle(rising, -0.007, 0.0007) == 25
    assert check.settled_cycle(falling, 0.007, 0.0007) == 25


def test_a_late_excursion_sets_the_cycle():
    samples = approach(0.010, 0.100, 40, 5.0, 40)
    samples[30] = 0.010 + 0.0009
    assert check.settled_cycle(samples, 0.010, 0.0007) == 31
    samples[30] = 0.010 - 0.0009
    assert check.settled_cycle(samples, 0.010, 0.0007) == 31


def test_a_run_that_has_not_settled_fails():
    samples = approach(0.010, 0.100, 20, 5.0, 20)
    with pytest.raises(check.CheckError, match="still .* at cycle 20"):
        check.settled_cycle(samples, 0.010, 0.0007)


def test_settling_needs_samples_and_a_band():
    with pytest.raises(check.CheckError, match="more than 8 samples"):
        check.settled_cycle({1: 0.0, 2: 0.0}, 0.0, 0.0007)
    with pytest.raises(check.CheckError, match="not positive"):
        check.settled_cycle(approach(0.0, 0.1, 20, 1.0), 0.0, 0.0)


def test_first_order_known_answer_in_both_directions():
    # 25 cycles of 3.2 ns from 100 mV to 0.7 mV is 80 ns over ln(143)
    assert check.first_order_ns(25, 0.100, 0.0007) == pytest.approx(16.12, abs=0.01)
    assert check.first_order_ns(25, -0.100, 0.0007) == pytest.approx(16.12, abs=0.01)
    assert check.first_order_ns(50, 0.100, 0.0007) == pytest.approx(32.25, abs=0.01)
    with pytest.raises(check.CheckError, match="inside the band"):
        check.first_order_ns(25, 0.0005, 0.0007)


def test_target_turns_with_the_swap():
    assert check.target(0.36, 0.34, False) == pytest.approx(0.02)
    assert check.target(0.36, 0.34, True) == pytest.approx(-0.02)
    assert check.target(0.34, 0.36, True) == pytest.approx(0.02)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decided_cycle_known_answer():
    decisions = {2: 1, 4: 1, 6: 0, 8: 1, 10: 0, 12: 0}
    assert check.decided_cycle(decisions, 0) == 10
    flipped = {k: 1 - bit for k, bit in decisions.items()}
    assert check.decided_cycle(flipped, 1) == 10


def test_a_wrong_last_decision_fails():
    with pytest.raises(check.CheckError, match="last decision at cycle 6 is 1, expected 0"):
        check.decided_cycle({2: 0, 4: 0, 6: 1}, 0)
    with pytest.raises(check.CheckError, match="no decisions"):
        check.decided_cycle({}, 1)


def test_decision_levels():
    assert check.decision(0.69, 0.7) == 1
    assert check.decision(0.01, 0.7) == 0
    with pytest.raises(check.CheckError, match="not a logic level"):
        check.decision(0.36, 0.7)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner():
    return {**check.corners.all_corners()["tt"], "name": "tt", "models": Path("/kit/7nm_TT.pm")}


def test_settle_known_answer(fake_ngspice):
    # The one log serves both runs: the preset reads +20 mV straight, and the
    # step ends at -20 mV swapped, reached as -20 mV + 40 mV exp(-k/4).
    folder = fake_ngspice(CASES / "dutydet_settle.log")
    figures = check.settle(corner(), folder, 26)
    assert figures["settle_cycles"] == 17
    assert figures["decide_cycles"] == 4
    assert figures["filter_ns"] == pytest.approx(17 * 3.2 / math.log(0.04 / 0.0007))
    assert figures["step_pct"] == pytest.approx(-100 * 0.04 / 0.7)
    assert figures["final_pct"] == pytest.approx(-100 * 0.02 / 0.7)
    assert figures["ripple_uv"] == pytest.approx(90.0)
    assert figures["ripple_inp_uv"] == pytest.approx(60.0)
    assert figures["ripple_inn_uv"] == pytest.approx(50.0)
    deck = (folder / "dutydet_step.sp").read_text()
    assert deck.startswith("* duty detector settling after a trim step, code 31 to 16, tt")
    assert "Vt4 ts4 0 pwl(0 0.7 2.023000e-09 0.7 2.038000e-09 0.7)" in deck
    assert "Vt0 ts0 0 pwl(0 0.7 2.023000e-09 0.7 2.038000e-09 0)" in deck
    assert "Vswap swapsrc 0 pwl(0 0.0 2.023000e-09 0.0 2.038000e-09 0.7)" in deck
    assert "$" not in deck


def test_garbled_measure_fails(fake_ngspice):
    folder = fake_ngspice(CASES / "dutydet_settle_garbled.log")
    with pytest.raises(check.ngspice.SimulationError, match="inp7 is not a number"):
        check.settle(corner(), folder, 26)


def test_missing_measure_fails(fake_ngspice):
    folder = fake_ngspice(CASES / "dutydet_settle_missing.log")
    with pytest.raises(check.ngspice.SimulationError, match="out12 gave no value"):
        check.settle(corner(), folder, 26)


def test_aborted_run_fails_despite_exit_code_zero(fake_ngspice):
    folder = fake_ngspice(CASES / "outbuf_aborted.log")
    with pytest.raises(check.ngspice.SimulationError, match="Timestep too small"):
        check.settle(corner(), folder, 26)
