# ------------------------------------------------------------------------------
# test_loop.py    known answers for the loop bench's own arithmetic
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools import measure

SPEC = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


# band choice

def rings(frequencies):
    asked = []

    def frequency(band):
        asked.append(band)
        return frequencies[band]
    return frequency, asked


def test_walks_to_slower_band_when_fast():
    frequency, _ = rings({band: 9.6e9 / 1.11 ** band for band in range(8)})
    band, _ = loop.choose_band(frequency, 6.25e9)
    assert band == 4


def test_walks_to_faster_band_when_slow():
    frequency, asked = rings({band: 9.6e9 / 1.11 ** band for band in range(8)})
    band, _ = loop.choose_band(frequency, 8.5e9)
    assert band == 1
    assert asked == [3, 2, 1, 0]


def test_nearest_band_wins_either_side():
    above, _ = rings({3: 6.40e9, 4: 5.80e9})
    below, _ = rings({3: 6.10e9, 2: 6.90e9})
    assert loop.choose_band(above, 6.25e9)[0] == 3
    assert loop.choose_band(below, 6.25e9)[0] == 3


# fit and lock point

def test_quadratic_recovers_its_coefficients():
    curve = lambda v: 6e9 + 4e9 * (v - 0.35) - 2e9 * (v - 0.35) ** 2
    fit = loop.quadratic([(v, curve(v)) for v in (0.40, 0.30, 0.35)])
    assert fit[0] == pytest.approx(0.35)
    assert fit[1:] == pytest.approx((6e9, 4e9, -2e9), rel=1e-6)


def test_lock_point_and_gain():
    vlock, gain = loop.lock_point((0.35, 6e9, 4e9, 0.0), 6.25e9, 0.2, 0.5)
    assert vlock == pytest.approx(0.4125)
    assert gain == pytest.approx(4e9)


def test_lock_point_outside_window_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_point((0.35, 6e9, 4e9, 0.0), 7.0e9, 0.2, 0.5)


def test_falling_gain_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_point((0.35, 6e9, -4e9, 0.0), 5.9e9, 0.2, 0.5)


def test_repeated_point_fails():
    with pytest.raises(measure.MeasureError):
        loop.quadratic([(0.3, 1.0), (0.3, 1.0), (0.4, 2.0)])


# reference and start

def test_shift_makes_the_wanted_error():
    period = 1 / loop.FREF
    for natural in (80e-12, -1.2e-9, 1.5e-9):
        shift = loop.shift_for(natural, 50e-12)
        assert abs(shift) <= period / 2
        assert (natural - shift - 50e-12) / period == pytest.approx(round((natural - shift - 50e-12) / period), abs=1e-9)


def test_reference_edges_move_from_the_first_compared():
    plain, moved = loop.reference_edges(0.0, 8), loop.reference_edges(30e-12, 8)
    first = loop.first_compared()
    assert moved[:first] == plain[:first]
    assert np.allclose(np.subtract(moved[first:], plain[first:]), 30e-12)


def test_stimulus_times_rise_and_writes_land_between_edges():
    lines = loop.stimulus(3).strip().splitlines()
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times) and len(set(times)) == len(times)
    edges = loop.reference_edges(0.0, 8)
    writes = [float(line.split()[0]) for line in lines if line.split()[-1] == "1s"]
    assert len(writes) == len(loop.writes(3))
    for time in writes:
        assert min(abs(time - edge) for edge in edges) > 1e-9


# correction

def test_correction_needs_sign_and_shrink():
    assert loop.correction_ok([25e-12, 20e-12, 15e-12, 10e-12], 0.300, 0.302) == 1
    assert loop.correction_ok([-25e-12, -20e-12, -15e-12, -10e-12], 0.300, 0.298) == 1
    assert loop.correction_ok([25e-12, 20e-12, 15e-12, 10e-12], 0.300, 0.298) == 0
    assert loop.correction_ok([25e-12, 28e-12, 30e-12, 32e-12], 0.300, 0.302) == 0


def test_short_correction_fails():
    with pytest.raises(measure.MeasureError):
        loop.correction_ok([25e-12], 0.3, 0.31)


def test_first_compared_error_picks_the_first_edge_with_the_pump_on():
    edges = np.array(loop.reference_edges(0.0, 8)) + 20e-12
    div = edges.copy()
    div[loop.first_compared()] += 37e-12
    error, index = loop.first_compared_error(edges, div, 0.0)
    assert index == loop.first_compared()
    assert error == pytest.approx(37e-12)


def test_first_compared_error_after_a_shortened_cycle():
    shift = -1.28e-9
    edges = np.array(loop.reference_edges(shift, 8))
    div = np.array(loop.reference_edges(0.0, 8)) + shift + 25e-12
    div[:loop.first_compared()] -= shift
    error, index = loop.first_compared_error(edges, div, shift)
    assert index == loop.first_compared()
    assert error == pytest.approx(25e-12)


def test_first_compared_error_without_a_divider_edge_fails():
    edges = np.array(loop.reference_edges(0.0, 8))
    with pytest.raises(measure.MeasureError):
        loop.first_compared_error(edges, edges[:2], 0.0)
