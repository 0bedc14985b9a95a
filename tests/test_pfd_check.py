# ------------------------------------------------------------------------------
# test_pfd_check.py    tests of the PFD design check arithmetic
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ["up", "up_b", "dn", "dn_b", "lock"]

spec = importlib.util.spec_from_file_location("pfd_check", ROOT / "benches" / "pfd_check.py")
pfd_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pfd_check)


# ------------------------------------------------------------------------------
# Crossings and pulses
# ------------------------------------------------------------------------------

def test_crossings_interpolate_and_keep_direction():
    time = [0.0, 10e-12, 20e-12, 30e-12]
    value = [0.0, 0.7, 0.7, 0.0]
    assert pfd_check.crossings(time, value, 0.35, True) == pytest.approx([5e-12])
    assert pfd_check.crossings(time, value, 0.35, False) == pytest.approx([25e-12])


def test_pulse_width_and_missing_edges():
    time = [0.0, 8e-12, 12e-12, 48e-12, 52e-12, 100e-12]
    value = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0]
    rise, fall = pfd_check.pulse(time, value, 0.35, 0.0, 100e-12)
    assert (rise, fall) == pytest.approx((10e-12, 50e-12))
    with pytest.raises(pfd_check.CheckError, match="does not fall"):
        pfd_check.pulse(time[:4], value[:4], 0.35, 0.0, 100e-12)
    with pytest.raises(pfd_check.CheckError, match="no pulse"):
        pfd_check.pulse(time, value, 0.35, 60e-12, 100e-12)


def test_complement_skew_takes_worst_edge_either_way():
    time = [index * 1e-12 for index in range(61)]
    true = [0.7 if 10 <= index < 40 else 0.0 for index in range(61)]
    late_fall = [0.0 if 11 <= index < 43 else 0.7 for index in range(61)]
    late_rise = [0.0 if 13 <= index < 41 else 0.7 for index in range(61)]
    assert pfd_check.complement_skew(time, true, late_fall, 0.35) == pytest.approx(3e-12)
    assert pfd_check.complement_skew(time, true, late_rise, 0.35) == pytest.approx(3e-12)
    assert pfd_check.complement_skew(time, late_fall, true, 0.35) == pytest.approx(3e-12)


# ------------------------------------------------------------------------------
# Window edge
# ------------------------------------------------------------------------------

def test_window_edge_known_answer_in_any_order():
    magnitudes = [10e-12, 20e-12, 30e-12, 40e-12]
    inside = [True, True, False, False]
    assert pfd_check.window_edge(magnitudes, inside) == pytest.approx(25e-12)
    assert pfd_check.window_edge(magnitudes[::-1], inside[::-1]) == pytest.approx(25e-12)


@pytest.mark.parametrize("inside, message", [
    ([True, False, True, False], "not monotonic"),
    ([False, True, True, True], "not monotonic"),
    ([True, True, True, True], "outside the sweep"),
    ([False, False, False, False], "outside the sweep"),
])
def test_window_edge_rejects_bad_sweeps(inside, message):
    with pytest.raises(pfd_check.CheckError, match=message):
        pfd_check.window_edge([10e-12, 20e-12, 30e-12, 40e-12], inside)


def test_window_edge_rejects_mismatched_input():
    with pytest.raises(pfd_check.CheckError, match="empty"):
        pfd_check.window_edge([10e-12, 20e-12], [True])


def test_pulse_summary_takes_shortest_pulse_in_either_order():
    cycles = [
        {"error": 0.0, "up": 40e-12, "dn": 43e-12},
        {"error": 0.0, "up": 42e-12, "dn": 41e-12},
        {"error": 1e-12, "up": 43e-12, "dn": 42e-12},
        {"error": -1e-12, "up": 41e-12, "dn": 42.5e-12},
    ]
    for order in (cycles, cycles[::-1]):
        summary = pfd_check.pulse_summary(order)
        assert summary["reset_pulse_ps"] == pytest.approx(40.0)
        assert summary["up_dn_mismatch_ps"] == pytest.approx(3.0)
        assert summary["up_width_ps"] == pytest.approx(41.0)
        assert summary["up_minus_dn_plus1_ps"] == pytest.approx(1.0)
        assert summary["up_minus_dn_minus1_ps"] == pytest.approx(-1.5)
    with pytest.raises(pfd_check.CheckError, match="missing"):
        pfd_check.pulse_summary(cycles[:2])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_square_source_is_centred_on_edges_and_inverts():
    text = pfd_check.square_source([100e-12], 50e-12, 0.7, edge=10e-12, invert=True)
    numbers = [float(word) for word in text.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, 0.7)
    assert points[1:3] == [pytest.approx((95e-12, 0.7)), pytest.approx((105e-12, 0.0))]
    assert points[3:5] == [pytest.approx((145e-12, 0.0)), pytest.approx((155e-12, 0.7))]


def test_square_source_rejects_overlapping_cycles():
    with pytest.raises(pfd_check.CheckError, match="overlap"):
        pfd_check.square_source([100e-12, 150e-12], 50e-12, 0.7)


def test_fine_plan_brackets_each_edge_with_a_warm_up_cycle():
    edges = {(0, 1): 40e-12, (0, -1): 41e-12, (1, 1): 80e-12, (1, -1): 79e-12}
    errors, modes = pfd_check.fine_plan(edges)
    assert errors[0] == 0.0
    bypass_minus = [error for error, mode in zip(errors, modes) if mode == 0 and error < 0]
    assert min(bypass_minus) == pytest.approx(-45e-12)
    assert max(bypass_minus) == pytest.approx(-37e-12)


# ------------------------------------------------------------------------------
# Files and logs
# ------------------------------------------------------------------------------

def test_cycle_figures_from_waveform_case():
    waves = pfd_check.read_waves(CASES / "pfd_waves.txt", NAMES)
    first, second = pfd_check.cycle_figures(waves, [5e-12, -5e-12], 0.7)
    assert first["up"] == pytest.approx(50e-12, abs=0.1e-12)
    assert first["dn"] == pytest.approx(45e-12, abs=0.1e-12)
    assert second["up"] == pytest.approx(40e-12, abs=0.1e-12)
    assert second["dn"] == pytest.approx(45e-12, abs=0.1e-12)
    assert first["inside"] and not second["inside"]


def test_read_waves_rejects_garbled_and_missing_files():
    with pytest.raises(pfd_check.CheckError, match="garbled"):
        pfd_check.read_waves(CASES / "pfd_waves_garbled.txt", NAMES)
    with pytest.raises(pfd_check.CheckError, match="columns"):
        pfd_check.read_waves(CASES / "pfd_waves.txt", NAMES[:3])
    with pytest.raises(pfd_check.CheckError, match="no waveform file"):
        pfd_check.read_waves(CASES / "pfd_missing.txt", NAMES)


def test_check_log_accepts_finished_run_and_rejects_faults():
    pfd_check.check_log((CASES / "pfd_log_good.txt").read_text())
    with pytest.raises(pfd_check.CheckError, match="timestep too small"):
        pfd_check.check_log((CASES / "pfd_log_abort.txt").read_text())
    with pytest.raises(pfd_check.CheckError, match="no completed transient"):
        pfd_check.check_log((CASES / "pfd_log_unfinished.txt").read_text())
