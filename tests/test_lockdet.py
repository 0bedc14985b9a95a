# ------------------------------------------------------------------------------
# test_lockdet.py    lock window bench figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lockdet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

CELL = """.subckt lockdet vdd vss up dn clk lock_sample
N1 a clk vss vss nmos_lvt l=20n nfin=1
N2 a clk vdd vdd pmos_lvt l=20n nfin=1
.ends
"""
CALIBRATION = {"edges": {1: 61.0, -1: 57.0}, "offsets": {1: 12.8, -1: 11.3}, "bias": 0.27}


# ------------------------------------------------------------------------------
# Flip of a sweep
# ------------------------------------------------------------------------------

def test_flip_lies_between_the_last_in_and_first_out_cycle():
    assert lockdet.flip([40.0, 42.0, 44.0, 46.0], [True, True, False, False]) == pytest.approx(43.0)
    assert lockdet.flip([40.0, 44.0], [True, False]) == pytest.approx(42.0)


@pytest.mark.parametrize("inside, message", [
    ([True, True, True, True], "still in window"),
    ([False, False, False, False], "already out"),
    ([True, False, True, False], "returns to in window"),
])
def test_flip_outside_the_sweep_or_not_monotonic_fails(inside, message):
    with pytest.raises(lockdet.BenchError, match=message):
        lockdet.flip([40.0, 42.0, 44.0, 46.0], inside)


def test_flip_needs_a_rising_sweep_with_a_flag_each():
    with pytest.raises(lockdet.BenchError, match="does not rise"):
        lockdet.flip([44.0, 42.0], [True, False])
    with pytest.raises(lockdet.BenchError, match="do not match"):
        lockdet.flip([40.0, 42.0], [True])


# ------------------------------------------------------------------------------
# Reach and flop offset
# ------------------------------------------------------------------------------

def test_reach_is_clock_less_last_fall_plus_the_error_size():
    cycle = {"clock": 6949.80, "fall": 6918.56, "error": 20.0}
    assert lockdet.reach(cycle) == pytest.approx(51.24)
    assert lockdet.reach(cycle | {"error": -20.0}) == pytest.approx(51.24)
    assert lockdet.reach(cycle | {"clock": 6918.56, "fall": 6949.80}) == pytest.approx(-11.24)


def test_setup_offset_is_flip_less_the_mean_reach_below_it():
    errors = [40.0, 42.0, 44.0]
    cycles = [{"clock": 108.0, "fall": 100.0, "error": 40.0, "inside": True},
              {"clock": 106.4, "fall": 100.0, "error": 42.0, "inside": True},
              {"clock": 90.0, "fall": 100.0, "error": 44.0, "inside": False}]
    assert lockdet.setup_offset(errors, cycles, 43.0) == pytest.approx(43.0 - 48.2)


def test_setup_offset_fails_on_a_moving_reach_or_no_cycle_in_window():
    errors = [40.0, 42.0]
    moving = [{"clock": 108.0, "fall": 100.0, "error": 40.0, "inside": True},
              {"clock": 112.0, "fall": 100.0, "error": 42.0, "inside": True}]
    with pytest.raises(lockdet.BenchError, match="reach moves"):
        lockdet.setup_offset(errors, moving, 43.0)
    out = [cycle | {"inside": False} for cycle in moving]
    with pytest.raises(lockdet.BenchError, match="no in-window cycle"):
        lockdet.setup_offset(errors, out, 43.0)


# ------------------------------------------------------------------------------
# Worst seeds
# ------------------------------------------------------------------------------

def test_worst_takes_both_ends_in_either_order():
    windows = {3: 60.0, 1: 50.0, 2: 70.0}
    for order in (windows, dict(reversed(list(windows.items())))):
        found = lockdet.worst(order, 4.0)
        assert found["window_min_ps"] == pytest.approx(12.5)
        assert found["window_min_seed"] == 1
        assert found["window_max_ps"] == pytest.approx(17.5)
        assert found["window_max_seed"] == 2


def test_worst_without_seeds_or_gain_fails():
    with pytest.raises(lockdet.BenchError, match="no seed"):
        lockdet.worst({}, 4.0)
    with pytest.raises(lockdet.BenchError, match="not positive"):
        lockdet.worst({1: 50.0}, 0.0)


# ------------------------------------------------------------------------------
# Plans and deck
# ------------------------------------------------------------------------------

def test_sweep_plan_starts_each_sign_in_window_and_rises():
    errors, spans = lockdet.sweep_plan()
    assert errors[:lockdet.NOMINAL_WARM] == [0.0] * lockdet.NOMINAL_WARM
    for sign, span in spans.items():
        assert errors[span[0] - 1] == 0.0
        magnitudes = [abs(errors[index]) for index in span]
        assert magnitudes == sorted(magnitudes)
        assert all(errors[index] * sign > 0 for index in span)


def test_deck_drives_the_seeded_cell_from_ref_clk():
    cell = lockdet.mismatch.seeded_cell(CELL, "lockdet", 3, scope="xlockdet.")
    text = lockdet.deck("seed3", "h.spice", "n.spice", "k.spice", 0.7, cell, [0.0, 20.0], 0.27)
    assert "Xlock  vdd 0 up dn ref_clk lock_sample lockdet_seed3" in text
    assert ".ic v(xlock.bias_n)=0.2700" in text
    assert "delvtrand" in text
    assert ".meas tran fall1 when v(xlock.any)=0.3500 fall=1 td=2640.000p" in text


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_cycles_from_a_seed_log():
    errors, _ = lockdet.seed_plan()
    cycles = lockdet.cycles_of((CASES / "lockdet_seed.log").read_text(), errors, 0.7, 1)
    assert [cycle["inside"] for cycle in cycles] == [True, True, True]
    assert cycles[1]["clock"] == pytest.approx(6949.80)
    assert cycles[1]["fall"] == pytest.approx(6918.56)
    assert cycles[2]["error"] == -lockdet.PROBE_PS


@pytest.mark.parametrize("case, message", [("lockdet_seed_missing.log", "rise2 gave no value"),
                                           ("lockdet_seed_garbled.log", "not a number")])
def test_missing_or_garbled_measure_fails(case, message):
    errors, _ = lockdet.seed_plan()
    with pytest.raises(lockdet.BenchError, match=message):
        lockdet.cycles_of((CASES / case).read_text(), errors, 0.7, 1)


def test_clock_before_up_or_dn_fails():
    text = (CASES / "lockdet_seed.log").read_text().replace("6.94980e-09", "6.80000e-09")
    errors, _ = lockdet.seed_plan()
    with pytest.raises(lockdet.BenchError, match="not clocked after up or dn in cycle 2"):
        lockdet.cycles_of(text, errors, 0.7, 1)


def test_seed_window_takes_the_narrower_sign(fake_ngspice):
    folder = fake_ngspice(CASES / "lockdet_seed.log")
    window, _ = lockdet.seed_window(1, CELL, "h.spice", "n.spice", "k.spice", 0.7, folder, CALIBRATION)
    up = 6949.80 - 6918.56 + 20.0 + 12.8
    dn = 10128.8 - 10100.9 + 20.0 + 11.3
    assert window == pytest.approx(min(up, dn), abs=0.01)
    assert window == pytest.approx(59.2, abs=0.01)


def test_seed_out_of_window_at_the_probe_fails(fake_ngspice):
    folder = fake_ngspice(CASES / "lockdet_seed_narrow.log")
    with pytest.raises(lockdet.BenchError, match="below the probe"):
        lockdet.seed_window(1, CELL, "h.spice", "n.spice", "k.spice", 0.7, folder, CALIBRATION)


def test_bias_must_be_measured():
    assert lockdet.bias_of((CASES / "lockdet_seed.log").read_text()) == pytest.approx(0.2704028)
    with pytest.raises(lockdet.BenchError, match="bias gave no value"):
        lockdet.bias_of("flag0 = 0.7\n")


def test_netlist_without_the_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    with pytest.raises(lockdet.BenchError, match="no subcircuit pfd"):
        lockdet.check_netlist(netlist)
