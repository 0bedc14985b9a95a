# ------------------------------------------------------------------------------
# test_measure.py    known answers for the loop measurements
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tools import measure

CASES = Path(__file__).parent / "cases"


def square(period, delay, stop, step=1e-13, vdd=0.7, rise=10e-12):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / rise, 0, 1) * vdd
    value[phase > period / 2] = np.clip(1 - (phase[phase > period / 2] - period / 2) / rise, 0, 1) * vdd
    value[time < delay] = 0
    return time, value


# edges

def test_rising_crossing_is_interpolated():
    edges = measure.crossings([0, 1, 2, 3], [0, 0, 1, 1], 0.25, "rise")
    assert edges == pytest.approx([1.25])


def test_falling_edge_is_not_taken_for_a_rising_one():
    time, value = [0, 1, 2, 3, 4], [0, 1, 1, 0, 0]
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_frequency_of_a_known_clock():
    time, value = square(160e-12, 20e-12, 3.3e-9)
    edges = measure.crossings(time, value, 0.35)
    assert measure.frequency(edges) == pytest.approx(6.25e9, rel=1e-4)


def test_bad_edge_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# phase error

def test_phase_error_sign_and_size():
    ref = np.arange(10) * 3.2e-9
    assert measure.phase_errors(ref, ref + 50e-12) == pytest.approx(np.full(10, 50e-12))
    assert measure.phase_errors(ref, ref - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_missing_divider_edge_fails():
    ref = np.arange(10) * 3.2e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, ref[:3])


def test_static_phase_error_is_mean_of_last_cycles():
    errors = np.concatenate((np.full(20, 40e-12), np.full(32, -3e-12)))
    assert measure.static_phase_error(errors) == pytest.approx(-3e-12)


def test_static_phase_error_keeps_its_sign():
    late = np.concatenate((np.full(20, -40e-12), np.full(32, 5e-12)))
    assert measure.static_phase_error(late) == pytest.approx(5e-12)
    assert measure.static_phase_error(-late) == pytest.approx(-5e-12)


def test_block_means_come_earliest_first():
    errors = np.concatenate((np.full(20, 40e-12), np.full(16, -3e-12), np.full(16, -1e-12)))
    assert measure.block_means(errors) == pytest.approx([-3e-12, -1e-12])
    swapped = np.concatenate((np.full(20, 40e-12), np.full(16, -1e-12), np.full(16, -3e-12)))
    assert measure.block_means(swapped) == pytest.approx([-1e-12, -3e-12])
    assert measure.block_means(errors, block=8, count=3) == pytest.approx([-3e-12, -1e-12, -1e-12])


def test_block_means_need_enough_finite_cycles():
    with pytest.raises(measure.MeasureError):
        measure.block_means(np.zeros(31))
    errors = np.zeros(40)
    errors[30] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.block_means(errors)
    with pytest.raises(measure.MeasureError):
        measure.block_means(np.zeros((2, 32)))


def test_level_at_interpolates_and_refuses_outside_times():
    time, value = np.array([0.0, 1e-9, 3e-9]), np.array([0.0, 0.7, 0.1])
    assert measure.level_at(time, value, 0.5e-9) == pytest.approx(0.35)
    assert measure.level_at(time, value, 2e-9) == pytest.approx(0.4)
    assert measure.level_at(time, value, 3e-9) == pytest.approx(0.1)
    for when in (-1e-12, 3.001e-9, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.level_at(time, value, when)
    with pytest.raises(measure.MeasureError):
        measure.level_at(time, value[:2], 0.5e-9)


# cycle counts and lock

def test_cycle_count_of_divide_by_twenty():
    out = np.arange(0, 200) * 160e-12 + 1e-12
    div = np.arange(0, 10) * 20 * 160e-12
    assert list(measure.cycle_counts(out, div)) == [20] * 9


def test_cycle_count_sees_a_missing_and_an_extra_cycle():
    out = np.arange(0, 200) * 160e-12 + 1e-12
    div = np.arange(0, 10) * 20 * 160e-12
    div[3] += 160e-12
    assert list(measure.cycle_counts(out, div)) == [20, 20, 21, 19] + [20] * 5


def test_garbled_cycle_count_input_fails():
    out = np.arange(0, 200) * 160e-12 + 1e-12
    div = np.arange(0, 10) * 20 * 160e-12
    for garbled_out, garbled_div in ((out, div[::-1]), (np.r_[out[:50], np.nan, out[51:]], div),
                                     (out, np.r_[div[:4], div[3], div[5:]]), (out[::-1], div)):
        with pytest.raises(measure.MeasureError):
            measure.cycle_counts(garbled_out, garbled_div)


def lock_inputs(**changes):
    inputs = dict(errors=np.full(40, 2e-12), counts=np.full(40, 20), ratio=20,
                  ta_levels=np.full(40, 0.7), lock_level=0.7, vdd=0.7)
    inputs.update(changes)
    return inputs


def test_lock_decision_needs_every_condition():
    assert measure.lock_decision(**lock_inputs()) == 1
    assert measure.lock_decision(**lock_inputs(lock_level=0.0)) == 0
    assert measure.lock_decision(**lock_inputs(ta_levels=np.concatenate((np.full(39, 0.7), [0.0])))) == 0
    assert measure.lock_decision(**lock_inputs(counts=np.concatenate((np.full(39, 20), [21])))) == 0


def test_lock_window_applies_to_either_sign():
    late = np.concatenate((np.full(39, 2e-12), [25e-12]))
    assert measure.lock_decision(**lock_inputs(errors=late)) == 0
    assert measure.lock_decision(**lock_inputs(errors=-late)) == 0


def test_lock_window_covers_exactly_the_last_cycles():
    first_inside, last_outside = np.full(40, 2e-12), np.full(40, 2e-12)
    first_inside[-32], last_outside[-33] = 25e-12, 25e-12
    assert measure.lock_decision(**lock_inputs(errors=first_inside)) == 0
    assert measure.lock_decision(**lock_inputs(errors=last_outside)) == 1


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(**lock_inputs(errors=np.zeros(10)))


# power

def test_average_of_a_ramp():
    assert measure.average([0, 1, 2], [0, 1, 2], 0.5, 1.5) == pytest.approx(1.0)


def test_average_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1, 2], [0, 1, 2], 1.0, 3.0)


# files

def test_reads_named_vectors():
    waves = measure.read_wrdata(CASES / "measure_small.dat")
    assert list(measure.vector(waves, "v(div)")) == [0, 0.1, 0.7]


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "measure_absent.dat")


def test_ragged_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "measure_ragged.dat")


def test_file_without_header_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "measure_noheader.dat")


def test_missing_vector_fails():
    waves = measure.read_wrdata(CASES / "measure_small.dat")
    with pytest.raises(measure.MeasureError):
        measure.vector(waves, "v(lock)")
