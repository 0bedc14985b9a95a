# ------------------------------------------------------------------------------
# test_band_hold.py    tests of the band hold bench measurements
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

import band_hold  # noqa: E402
from tuning import MeasureError  # noqa: E402

CENTRE = [9.0, 8.0, 7.1, 6.3, 5.6, 5.0, 4.45, 3.95]


# ------------------------------------------------------------------------------
# Targets and band choice
# ------------------------------------------------------------------------------

def test_targets_cover_n_16_to_22():
    found = band_hold.targets()
    assert len(found) == 7
    assert found[0] == pytest.approx(5.0)
    assert found[-1] == pytest.approx(6.875)


def test_nearest_band_is_chosen():
    assert band_hold.choose_band(CENTRE, 6.25) == 3
    assert band_hold.choose_band(CENTRE, 5.0) == 5
    assert band_hold.choose_band(CENTRE, 6.8) == 2


def test_band_order_swapped_fails():
    with pytest.raises(MeasureError, match="do not fall"):
        band_hold.choose_band(list(reversed(CENTRE)), 6.25)


def test_band_count_and_sign_are_checked():
    with pytest.raises(MeasureError, match="not 8"):
        band_hold.choose_band(CENTRE[:7], 6.25)
    with pytest.raises(MeasureError, match="not positive"):
        band_hold.choose_band(CENTRE[:7] + [-1.0], 6.25)


# ------------------------------------------------------------------------------
# Reach and margin
# ------------------------------------------------------------------------------

def test_reach_splits_window_and_held_ends():
    found = band_hold.reach([5.0, 5.8, 6.6, 7.0])
    assert found["window"] == (5.0, 7.0)
    assert found["held"] == (5.8, 6.6)


def test_reach_rejects_swapped_steps_and_short_sweeps():
    with pytest.raises(MeasureError, match="does not rise"):
        band_hold.reach([5.0, 6.6, 5.8, 7.0])
    with pytest.raises(MeasureError, match="not 4"):
        band_hold.reach([5.0, 5.8, 6.6])


def test_margin_known_answer_and_sign():
    assert band_hold.margin_pct(5.0, 7.0, 6.25) == pytest.approx(12.0)
    assert band_hold.margin_pct(5.0, 7.0, 7.5) == pytest.approx(-100 * 0.5 / 7.5)
    assert band_hold.margin_pct(5.5, 7.0, 5.0) == pytest.approx(-10.0)


def test_margin_rejects_swapped_ends():
    with pytest.raises(MeasureError, match="empty"):
        band_hold.margin_pct(7.0, 5.0, 6.25)


def test_margin_of_an_empty_range_is_negative_for_every_target():
    assert band_hold.margin_pct(6.5, 6.0, 6.25, empty=True) == pytest.approx(-4.0)
    assert band_hold.margin_pct(6.5, 6.0, 7.0, empty=True) == pytest.approx(-100 / 7.0)
    assert band_hold.margin_pct(6.5, 6.0, 5.0, empty=True) == pytest.approx(-30.0)
    with pytest.raises(MeasureError, match="not positive"):
        band_hold.margin_pct(6.5, -1.0, 6.25, empty=True)


def test_reach_of_an_inverted_leaf_orders_only_the_vctrl_steps():
    found = band_hold.reach([6.0, 6.4, 6.1, 6.5], ordered=False)
    assert found["held"] == (6.4, 6.1)
    with pytest.raises(MeasureError, match="does not rise"):
        band_hold.reach([6.0, 6.4, 6.5, 6.1], ordered=False)
    with pytest.raises(MeasureError, match="does not rise"):
        band_hold.reach([6.0, 6.4, 6.1, 6.5])


def test_worst_case_in_either_order():
    first, second = (1.5, "a"), (-0.5, "b")
    assert band_hold.worst([first, second]) == second
    assert band_hold.worst([second, first]) == second
    with pytest.raises(MeasureError):
        band_hold.worst([])


# ------------------------------------------------------------------------------
# Steps and waveforms
# ------------------------------------------------------------------------------

def test_reach_steps_order():
    steps = band_hold.reach_steps([3], 0.7, (0.14, 0.57))
    assert [s[0] for s in steps] == [3] * 4
    assert [round(s[1], 4) for s in steps] == [0.2, 0.29, 0.41, 0.5]
    assert [round(s[2], 4) for s in steps] == [0.14, 0.14, 0.57, 0.57]


def seeds(*pairs):
    return {k: {"reach_low_v": low, "reach_high_v": high} for k, (low, high) in enumerate(pairs, 1)}


@pytest.mark.parametrize("order", [1, -1])
def test_leaf_reach_takes_the_worst_seed_each_way_in_either_order(order):
    pairs = [(0.12, 0.60), (0.18, 0.55), (0.10, 0.58)][::order]
    assert band_hold.leaf_reach(seeds(*pairs), 125.0) == (0.18, 0.55)


def test_leaf_reach_without_a_held_range_is_returned_inverted(capsys):
    assert band_hold.leaf_reach(seeds((0.12, 0.60), (0.54, 0.10)), -40.0) == (0.54, 0.10)
    assert "held range is empty" in capsys.readouterr().err


def test_leaf_reach_without_seeds_fails():
    with pytest.raises(MeasureError, match="no seeds"):
        band_hold.leaf_reach({}, 125.0)


def test_step_frequencies_follow_each_step():
    rates = [5e9, 6e9, 7.5e9]
    stop = band_hold.START + len(rates) * band_hold.STEP
    times, out, phase, t, dt = [], [], 0.0, 0.0, 1e-12
    while t <= stop:
        step = min(int(max(t - band_hold.START, 0.0) // band_hold.STEP), len(rates) - 1)
        phase += 2 * math.pi * rates[step] * dt
        times.append(t)
        out.append(0.35 + 0.35 * math.sin(phase))
        t += dt
    found = band_hold.step_frequencies(times, out, len(rates), 0.7)
    for freq, rate in zip(found, rates):
        assert freq == pytest.approx(rate / 1e9, rel=2e-3)


def test_short_or_flat_waveform_fails():
    times = [k * 1e-12 for k in range(3000)]
    with pytest.raises(MeasureError, match="no waveform"):
        band_hold.step_frequencies(times[:500], [0.35] * 500, 1, 0.7)
    with pytest.raises(MeasureError, match="swing"):
        band_hold.step_frequencies(times, [0.35] * 3000, 1, 0.7)


def test_garbled_data_file_fails():
    from tuning import read_columns
    with pytest.raises(MeasureError, match="not numeric"):
        read_columns(CASES / "band_hold_garbled.data", 2)


def test_deck_fills_every_field(tmp_path):
    paths = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "kit": None}
    text = band_hold.deck("probe", band_hold.centre_steps(0.7), -40.0, paths, 0.7,
                          tmp_path / "d.data")
    assert "$" not in text
    assert ".temp -40" in text
    assert "Xvco vdd 0 vctrl band0 band1 band2 out vtrack vco" in text


def test_bench_without_environment_prints_no_figure(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "band_hold.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "margin_pct" not in done.stdout
