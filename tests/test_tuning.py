# ------------------------------------------------------------------------------
# test_tuning.py    tests of the tuning bench measurements
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from tuning import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def test_square_case_gives_5_ghz_on_rising_edges():
    times, out, _, supply = tuning.read_columns(CASES / "tuning_square.data", 4)
    edges = tuning.rising_crossings(times, out, 0.35)
    assert edges[0] == pytest.approx(15e-12, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(200e-12, rel=1e-9)
    assert tuning.frequency(edges) == pytest.approx(5e9, rel=1e-6)
    assert supply[0] == pytest.approx(2.5e-3)


def test_sine_frequency_known_answer():
    times = [k * 1e-12 for k in range(2001)]
    values = [0.35 + 0.35 * math.sin(2 * math.pi * 6.25e9 * t) for t in times]
    edges = tuning.rising_crossings(times, values, 0.35)
    assert tuning.frequency(edges) == pytest.approx(6.25e9, rel=1e-3)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="rising edges"):
        tuning.frequency([1e-10])


def test_step_frequencies_follow_each_vctrl_step():
    rates = [4e9 + 0.5e9 * k for k in range(tuning.POINTS)]
    stop = tuning.START + tuning.POINTS * tuning.STEP
    times, out, supply, phase = [], [], [], 0.0
    t, dt = 0.0, 1e-12
    while t <= stop:
        step = min(int(max(t - tuning.START, 0.0) // tuning.STEP), tuning.POINTS - 1)
        phase += 2 * math.pi * rates[step] * dt
        times.append(t)
        out.append(0.35 + 0.35 * math.sin(phase))
        supply.append(1e-3 * (step + 1))
        t += dt
    results = tuning.step_frequencies([times, out, times, supply], 0.7)
    for (freq, current), rate, step in zip(results, rates, range(tuning.POINTS)):
        assert freq == pytest.approx(rate, rel=2e-3)
        assert current == pytest.approx(1e-3 * (step + 1))


def test_small_swing_fails():
    times = [k * 1e-12 for k in range(int((tuning.START + tuning.STEP) * 1e12) + 1)]
    values = [0.35 + 0.1 * math.sin(2 * math.pi * 5e9 * t) for t in times]
    with pytest.raises(MeasureError, match="rail to rail"):
        tuning.step_frequencies([times, values, times, [0.0] * len(times)], 0.7)


# ------------------------------------------------------------------------------
# Band edges, overlap and range
# ------------------------------------------------------------------------------

def test_band_edges_ignore_samples_outside_window():
    vctrl = [0.10, 0.20, 0.35, 0.50, 0.60]
    freqs = [1.0, 8.0, 8.8, 9.6, 20.0]
    assert tuning.band_edges(vctrl, freqs, 0.20, 0.50) == (8.0, 9.6)


def test_overlap_known_answer():
    edges = [(8.0, 9.6), (7.2, 8.6)]
    assert tuning.overlap_pct(edges) == pytest.approx(7.5)


def test_overlap_picks_worst_pair_in_either_order():
    wide, narrow = [(8.0, 9.6), (7.2, 8.6)], [(6.5, 7.5), (5.9, 6.6)]
    # pairs: 7.5 %, then (7.5 - 7.2) / 7.2 = 4.17 %, then (6.6 - 6.5) / 6.5 = 1.54 %
    assert tuning.overlap_pct(wide + narrow) == pytest.approx(100 * 0.1 / 6.5)
    assert tuning.overlap_pct(narrow[::-1] + wide[::-1]) == pytest.approx(100 * 0.1 / 6.5)


def test_overlap_uses_faster_band_and_goes_negative_on_gap():
    assert tuning.overlap_pct([(7.2, 8.6), (8.0, 9.6)]) == pytest.approx(7.5)
    assert tuning.overlap_pct([(8.0, 9.6), (6.0, 7.6)]) == pytest.approx(-5.0)


def test_range_edges():
    assert tuning.range_edges([(8.0, 9.6), (3.8, 4.5), (6.0, 7.0)]) == (3.8, 9.6)
    with pytest.raises(MeasureError):
        tuning.range_edges([])


# ------------------------------------------------------------------------------
# Oscillator gain
# ------------------------------------------------------------------------------

def test_kvco_slope_near_middle():
    vctrl = tuning.sweep_points(0.7)
    freqs = [5.0 + 3.6 * v for v in vctrl]
    freqs[0] -= 0.3
    freqs[-1] += 0.4
    assert tuning.kvco(vctrl, freqs, 0.2, 0.5) == pytest.approx(3.6, rel=1e-6)


def test_kvco_keeps_sign():
    vctrl = tuning.sweep_points(0.665)
    freqs = [7.0 - 2.0 * v for v in vctrl]
    assert tuning.kvco(vctrl, freqs, 0.2, 0.465) == pytest.approx(-2.0, rel=1e-6)


def test_sweep_points_include_window_ends():
    points = tuning.sweep_points(0.735)
    assert points[0] == pytest.approx(0.20)
    assert points[-1] == pytest.approx(0.535)
    assert len(points) == tuning.POINTS


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        tuning.read_columns(tmp_path / "absent.data", 4)


def test_garbled_data_file_fails():
    with pytest.raises(MeasureError, match="line 2"):
        tuning.read_columns(CASES / "tuning_garbled.data", 4)


def test_bench_without_environment_prints_no_figure(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tuning.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


# ------------------------------------------------------------------------------
# Band search and service range
# ------------------------------------------------------------------------------

VCTRL = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


def ladder(top=8.0, step=1.1, slope=0.6):
    """Eight bands, centre frequencies top / step**band, each rising by slope (share a volt) about 0.35 V."""
    return [[top / step ** band * (1 + slope * (v - 0.35)) for v in VCTRL] for band in range(8)]


def test_counts_split_only_between_whole_counts():
    assert tuning.counts(1.0, 32) == [32]
    assert tuning.counts(31.5 / 32, 32) == [31, 32]
    assert tuning.counts(1.05, 128) == [134, 135]


def test_search_ends_on_slowest_band_that_reaches_target():
    centres = [8.0 / 1.1 ** band for band in range(8)]
    # band 2 is 6.612 GHz, band 3 is 6.011 GHz
    assert tuning.search_results(centres, 6.3) == [2]
    assert tuning.search_results(centres, 9.0) == [0]
    assert tuning.search_results(centres, 3.0) == [7]


def test_search_takes_both_counts_near_the_target():
    centres = [8.0 / 1.1 ** band for band in range(8)]
    # band 2 runs 1% slow of the target, so a 32-cycle window reads 31 or 32
    assert tuning.search_results(centres, centres[2] / 0.99) == [1, 2]


def test_neighbour_keeps_nearer_band_and_flags_a_miss():
    centres = [8.0 / 1.1 ** band for band in range(8)]
    assert tuning.neighbour_choices(centres, 6.1, 2) == [(3, False)]
    assert tuning.neighbour_choices(centres, 6.5, 2) == [(2, False)]
    assert tuning.neighbour_choices(centres, 9.0, 0) == [(0, True)]
    assert tuning.neighbour_choices(centres, 4.0, 7) == [(7, False)]
    assert tuning.neighbour_choices(centres, 3.5, 7) == [(7, True)]


def test_vctrl_for_inside_and_beyond_the_sweep():
    freqs = [5.0 + 2.0 * (v - 0.2) for v in VCTRL]
    assert tuning.vctrl_for(VCTRL, freqs, 5.3) == pytest.approx(0.35)
    assert tuning.vctrl_for(VCTRL, freqs, 5.8) == pytest.approx(0.60)
    assert tuning.vctrl_for(VCTRL, freqs, 4.9) == pytest.approx(0.15)


def test_service_offset_known_answer():
    sweeps = ladder()
    # N = 20 is 6.25 GHz; band 3 at 6.011 GHz is nearer than band 2 at 6.612 GHz
    band, offset, failed = tuning.service(VCTRL, sweeps, 0.35, ratios=[20])[20]
    assert (band, failed) == (3, False)
    assert offset == pytest.approx((6.25 / (8.0 / 1.1 ** 3) - 1) / 0.6, rel=1e-6)


def test_service_flags_band_fail_above_the_ladder():
    sweeps = ladder(top=6.0)
    table = tuning.service(VCTRL, sweeps, 0.35, ratios=[16, 22])
    assert table[22][0] == 0 and table[22][2]
    assert not table[16][2]


def test_service_reports_each_ratio_apart():
    low, high = tuning.service(VCTRL, ladder(), 0.35, ratios=[16]), tuning.service(VCTRL, ladder(), 0.35, ratios=[21])
    both = tuning.service(VCTRL, ladder(), 0.35, ratios=[21, 16])
    assert both[16] == low[16] and both[21] == high[21]
    assert low[16][1] != pytest.approx(high[21][1])


def test_service_needs_eight_bands():
    with pytest.raises(MeasureError, match="8 bands"):
        tuning.service(VCTRL, ladder()[:7], 0.35)


def test_service_takes_the_worse_of_two_possible_bands():
    centres = [8.0 / 1.1 ** band for band in range(8)]
    target = math.sqrt(centres[2] * centres[3])
    assert tuning.neighbour_choices(centres, target, 2) == [(2, False), (3, False)]
    table = {}
    for band in (2, 3):
        table[band] = abs(tuning.vctrl_for(VCTRL, ladder()[band], target) - 0.35)
    assert table[3] > table[2]
    chosen = tuning.service(VCTRL, ladder(), 0.35, ratios=[target / tuning.FREF_GHZ])
    assert chosen[target / tuning.FREF_GHZ] == (3, pytest.approx(table[3]), False)


def test_service_worst_in_either_order():
    near, far = (3, 0.040, False), (2, 0.085, False)
    assert tuning.service_worst({16: near, 22: far}) == (22, 0.085, True)
    assert tuning.service_worst({16: far, 22: near}) == (16, 0.085, True)


def test_service_worst_flags_offset_and_band_fail():
    assert tuning.service_worst({20: (1, 0.030, False), 22: (0, 0.102, False)}) == (22, 0.102, False)
    assert tuning.service_worst({20: (1, 0.030, True), 22: (0, 0.095, False)}) == (20, 0.030, False)
    with pytest.raises(MeasureError):
        tuning.service_worst({})


def test_service_figure_is_the_worst_offset():
    table = {16: (7, 0.046, False), 22: (4, 0.0812, False)}
    assert tuning.service_figure_mv(table, 0.735) == pytest.approx(81.2)


@pytest.mark.parametrize("order", [(16, 22), (22, 16)])
def test_service_figure_counts_a_band_fail_as_half_the_supply(order):
    entries = {16: (7, 0.030, True), 22: (0, 0.095, False)}
    table = {ratio: entries[ratio] for ratio in order}
    assert tuning.service_figure_mv(table, 0.735) == pytest.approx(367.5)


def test_fast_bottom_band_sets_band_fail_and_a_failing_figure():
    # band 7 runs 8% above 5.0 GHz at the centre, beyond the 7% count threshold
    sweeps = ladder(top=5.4 * 1.1 ** 7)
    table = tuning.service(VCTRL, sweeps, 0.35, ratios=[16, 17])
    assert table[16] == (7, pytest.approx(table[16][1]), True)
    assert tuning.service_figure_mv(table, 0.7) == pytest.approx(350.0)
    slower = tuning.service(VCTRL, ladder(top=5.2 * 1.1 ** 7), 0.35, ratios=[16, 17])
    assert tuning.service_figure_mv(slower, 0.7) == pytest.approx(1e3 * (1 - 5.0 / 5.2) / 0.6, rel=1e-6)


def test_service_figure_of_an_empty_table_fails():
    with pytest.raises(MeasureError):
        tuning.service_figure_mv({}, 0.7)


def test_service_overlap_known_answer():
    # service ranges are the centre times 1 +- 0.06, so bands 1.1 apart share 2.51%
    assert tuning.service_overlap_pct(VCTRL, ladder(), 0.35) == pytest.approx(100 * (1.06 / 1.1 - 0.94) / 0.94)


def test_service_overlap_goes_negative_on_a_gap():
    assert tuning.service_overlap_pct(VCTRL, ladder(step=1.2), 0.35) == pytest.approx(100 * (1.06 / 1.2 - 0.94) / 0.94)
