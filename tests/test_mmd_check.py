# ------------------------------------------------------------------------------
# test_mmd_check.py    known answers for the divider check
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("mmd_check", ROOT / "benches" / "mmd_check.py")
mmd_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmd_check)


def clock(period, delay, stop, high=0.5, step=1e-12, vdd=0.7, edge=10e-12):
    """Trapezoidal clock with linear edges starting at delay."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1)
    fall = phase > high * period
    value[fall] = np.clip(1 - (phase[fall] - high * period) / edge, 0, 1)
    value[time < delay] = 0
    return time, value * vdd


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def test_rising_crossing_is_interpolated():
    edges = mmd_check.crossings([0, 1, 2, 3], [0, 0, 1, 1], 0.25, "rise")
    assert edges == pytest.approx([1.25])


def test_rise_and_fall_are_not_swapped():
    time, value = [0, 1, 2, 3, 4], [0, 1, 1, 0, 0]
    assert mmd_check.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert mmd_check.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_bad_direction_fails():
    with pytest.raises(mmd_check.CheckError, match="rise or fall"):
        mmd_check.crossings([0, 1], [0, 1], 0.5, "both")


def test_mismatched_waveform_fails():
    with pytest.raises(mmd_check.CheckError, match="matching"):
        mmd_check.crossings([0, 1, 2], [0, 1], 0.5)


def test_nan_in_waveform_fails():
    with pytest.raises(mmd_check.CheckError, match="not a number"):
        mmd_check.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)


# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------
def test_divide_by_twenty_counts_twenty():
    fin_period = 160e-12
    time, fin = clock(fin_period, 20e-12, 20e-9)
    _, out = clock(20 * fin_period, 20e-12 + 3 * fin_period + 45e-12, 20e-9, high=0.7)
    fin_rise = mmd_check.crossings(time, fin, 0.35)
    out_rise = mmd_check.crossings(time, out, 0.35)
    counts = mmd_check.edge_counts(fin_rise, out_rise)
    assert list(counts) == [20] * (len(out_rise) - 1)
    assert mmd_check.checked_ratio(counts, 20, 3) == 20


def test_ratio_of_half_is_not_taken_for_the_full_count():
    fin_rise = np.arange(100) * 1.0
    out_rise = np.arange(0.5, 100, 10.0)
    counts = mmd_check.edge_counts(fin_rise, out_rise)
    assert list(counts) == [10] * 9
    with pytest.raises(mmd_check.CheckError, match="expected 20"):
        mmd_check.checked_ratio(counts, 20, 3)


def test_start_up_interval_is_skipped():
    assert mmd_check.checked_ratio([7, 20, 20, 20], 20, 3) == 20


def test_one_wrong_period_fails_in_either_place():
    with pytest.raises(mmd_check.CheckError):
        mmd_check.checked_ratio([20, 21, 20, 20], 20, 3)
    with pytest.raises(mmd_check.CheckError):
        mmd_check.checked_ratio([20, 20, 20, 19], 20, 3)


def test_too_few_periods_fail():
    with pytest.raises(mmd_check.CheckError, match="only 2"):
        mmd_check.checked_ratio([20, 20, 20], 20, 3)


def test_single_output_edge_fails():
    with pytest.raises(mmd_check.CheckError, match="two output edges"):
        mmd_check.edge_counts([0, 1, 2], [1.5])


# ------------------------------------------------------------------------------
# High time and delay
# ------------------------------------------------------------------------------
def test_high_time_of_a_known_pulse():
    time, out = clock(3.2e-9, 100e-12, 12e-9, high=0.7)
    rise = mmd_check.crossings(time, out, 0.35, "rise")
    fall = mmd_check.crossings(time, out, 0.35, "fall")
    assert mmd_check.high_times(rise, fall) == pytest.approx(np.full(rise.size, 2.24e-9), abs=1e-12)


def test_high_time_without_a_falling_edge_fails():
    with pytest.raises(mmd_check.CheckError, match="no falling edge"):
        mmd_check.high_times([1.0, 3.0], [2.0])


def test_delay_is_taken_from_the_fin_edge_before_the_trigger():
    fin_rise = np.arange(0, 100) * 1.0
    trigger_rise = np.array([20.3, 40.3])
    out_rise = np.array([21.25, 41.15])
    delays = mmd_check.trigger_delays(fin_rise, trigger_rise, out_rise)
    assert delays == pytest.approx([1.25, 1.15])


def test_delay_without_a_trigger_fails():
    with pytest.raises(mmd_check.CheckError, match="no trigger"):
        mmd_check.trigger_delays([0.0, 1.0], [5.0], [2.0])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_of_a_known_square_current():
    time = np.arange(0, 10.001e-9, 1e-12)
    current = np.where(np.mod(time, 1e-9) < 0.25e-9, -2e-3, 0.0)
    power = mmd_check.average_power(time, current, 0.7, 1e-9, 9e-9)
    assert power == pytest.approx(0.7 * 0.5e-3, rel=0.01)


def test_power_window_outside_the_run_fails():
    with pytest.raises(mmd_check.CheckError, match="outside"):
        mmd_check.average_power([0, 1e-9], [0, 0], 0.7, 0.5e-9, 2e-9)


# ------------------------------------------------------------------------------
# Corners and deck
# ------------------------------------------------------------------------------
def test_deck_takes_the_corner_from_the_corner_source(tmp_path):
    table = mmd_check.corners.all_corners()
    cards = tmp_path / "asap7" / "models" / "ngspice"
    cards.mkdir(parents=True)
    (cards / "7nm_SS.pm").write_text("* models\n")
    for name, scale in (("ss", 1.2), ("ss_plow", 0.8)):
        models = mmd_check.corners.models(table[name], tmp_path)
        text = mmd_check.deck(name, table[name], models, 6.25e9, 20, 3, False, "kit.spice", "waves.txt")
        assert f".param vdd=0.665 rscale={scale} cscale={scale} cwire=1.5e-16\n.temp 125.0\n" in text
        assert f".include {cards / '7nm_SS.pm'}\n" in text


def test_missing_model_card_fails(tmp_path):
    with pytest.raises(mmd_check.corners.CornerError, match="no model card"):
        mmd_check.corners.models(mmd_check.corners.all_corners()["ff"], tmp_path)


# ------------------------------------------------------------------------------
# Runs, logs and data files
# ------------------------------------------------------------------------------
def test_clean_run_reads_the_data(fake_ngspice):
    folder = fake_ngspice(CASES / "mmd_clean.log", CASES / "mmd_waves.txt")
    (time, fin, out, trigger, current, drive), cpu = mmd_check.simulate("* deck\n", folder, folder / "waves.txt")
    assert time.size == 12
    assert fin[1] == pytest.approx(0.7)
    assert current[0] == pytest.approx(-1e-4)
    assert drive[0] == pytest.approx(-2e-4)
    assert cpu >= 0


def test_aborted_run_fails_despite_exit_code_zero(fake_ngspice):
    folder = fake_ngspice(CASES / "mmd_aborted.log", CASES / "mmd_waves.txt")
    with pytest.raises(mmd_check.ngspice.SimulationError, match="Timestep too small"):
        mmd_check.simulate("* deck\n", folder, folder / "waves.txt")


def test_stale_data_file_is_not_read(fake_ngspice):
    folder = fake_ngspice(CASES / "mmd_clean.log")
    folder.mkdir()
    (folder / "waves.txt").write_text((CASES / "mmd_waves.txt").read_text())
    with pytest.raises(mmd_check.CheckError, match="no data file"):
        mmd_check.simulate("* deck\n", folder, folder / "waves.txt")


def test_garbled_data_file_fails():
    with pytest.raises(mmd_check.CheckError, match="garbled"):
        mmd_check.read_data(CASES / "mmd_garbled.txt")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(mmd_check.CheckError, match="no data file"):
        mmd_check.read_data(tmp_path / "absent.txt")
