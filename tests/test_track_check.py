# ------------------------------------------------------------------------------
# test_track_check.py    tests of the tracking path check measurements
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

import track_check  # noqa: E402
from track_check import MeasureError  # noqa: E402


# The case holds a 50 nS transconductor centred on 0.36 V, swept from 0.20 to
# 0.50 V, with offsets of 0, +1 and -1 nA in its three blocks.

def test_sweeps_split_into_blocks():
    blocks = track_check.read_sweeps(CASES / "track_sweeps.data", 3)
    assert [len(block) for block in blocks] == [7, 7, 7]
    assert blocks[1][0][1] == pytest.approx(50e-9 * (0.20 - 0.36) + 1e-9)


def test_slope_and_zero_crossing_known_answer():
    block = track_check.read_sweeps(CASES / "track_sweeps.data", 3)[0]
    assert track_check.slope(block, 0.35) == pytest.approx(50e-9, rel=1e-6)
    assert track_check.zero_crossing(block) == pytest.approx(0.36, abs=1e-6)
    assert track_check.at(block, 0.5) == pytest.approx(7e-9, rel=1e-6)


def test_falling_current_fails():
    block = track_check.read_sweeps(CASES / "track_sweeps.data", 3)[0]
    falling = [(v, -i) for v, i in block]
    with pytest.raises(MeasureError, match="does not rise"):
        track_check.zero_crossing(falling)


def test_largest_picks_either_sign_in_either_order():
    assert track_check.largest([[(0.1, -3e-9)], [(0.1, 2e-9)]]) == pytest.approx(3e-9)
    assert track_check.largest([[(0.1, 2e-9)], [(0.1, -3e-9)]]) == pytest.approx(3e-9)


def test_outside_sweep_fails():
    block = track_check.read_sweeps(CASES / "track_sweeps.data", 3)[0]
    with pytest.raises(MeasureError, match="outside"):
        track_check.at(block, 0.6)


def test_wrong_block_count_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="not 2"):
        track_check.read_sweeps(CASES / "track_sweeps.data", 2)
    with pytest.raises(MeasureError, match="not numeric"):
        track_check.read_sweeps(CASES / "track_sweeps_garbled.data", 1)
    with pytest.raises(MeasureError, match="no data file"):
        track_check.read_sweeps(tmp_path / "none.data", 3)


def test_integrator_read_from_netlist():
    text = ".subckt track vdd vss vctrl vtrack\nC1 vtrack vss {80p*cscale} m=1\nCwire_x x vss {cwire}\n.ends\n"
    assert track_check.integrator_farads(text, 1.2) == pytest.approx(96e-12)
    with pytest.raises(MeasureError, match="not 1"):
        track_check.integrator_farads(text.replace("C1 vtrack", "C1 other"), 1.0)
    with pytest.raises(MeasureError, match="no track"):
        track_check.integrator_farads("* empty\n", 1.0)


def test_settling_time_known_answer_and_failures():
    times = [k * 1e-9 for k in range(1001)]
    start, tau = 20e-9, 50e-9
    vtrack = [0.1 if t < start else 0.35 - 0.25 * math.exp(-(t - start) / tau) for t in times]
    vref = [0.35] * len(times)
    expected = tau * math.log(0.25 / track_check.SETTLED)
    assert track_check.settling_time(times, vtrack, vref, start) == pytest.approx(expected, abs=1.5e-9)
    with pytest.raises(MeasureError, match="ends"):
        track_check.settling_time(times[:100], vtrack[:100], vref[:100], start)
    with pytest.raises(MeasureError, match="already"):
        track_check.settling_time(times, vref, vref, start)
    with pytest.raises(MeasureError, match="unequal"):
        track_check.settling_time(times, vtrack[:-1], vref, start)


def test_check_without_environment_prints_no_figure():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "track_check.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "gm_ns" not in done.stdout


# ------------------------------------------------------------------------------
# Mismatch seeds
# ------------------------------------------------------------------------------

def line(points, slope, offset):
    return [(x, slope * (x - offset)) for x in points]


def test_rest_point_known_answer_and_bounds():
    volts = [0.20 + 0.01 * k for k in range(31)]
    assert track_check.rest_point(line(volts, 50e-9, 0.372), 0.35) == pytest.approx(22.0, abs=1e-6)
    assert track_check.rest_point(line(volts, 50e-9, 0.328), 0.35) == pytest.approx(-22.0, abs=1e-6)
    assert track_check.rest_point([(x, 1e-9) for x in volts], 0.35) == pytest.approx(-150.0)
    assert track_check.rest_point([(x, -1e-9) for x in volts], 0.35) == pytest.approx(150.0)
    with pytest.raises(MeasureError, match="never rises"):
        track_check.rest_point(line(volts, -50e-9, 0.35), 0.35)


def test_reach_known_answers():
    volts = [0.10 + 0.01 * k for k in range(51)]
    falling = line(volts, -20e-9, 0.512)
    assert track_check.reach_up(falling) == pytest.approx(0.512, abs=1e-9)
    assert track_check.reach_up([(x, 1e-9) for x in volts]) == pytest.approx(0.60)
    assert track_check.reach_up([(x, -1e-9) for x in volts]) == pytest.approx(0.10)
    rising = line(volts, -20e-9, 0.183)
    assert track_check.reach_down(rising) == pytest.approx(0.183, abs=1e-9)
    assert track_check.reach_down([(x, -1e-9) for x in volts]) == pytest.approx(0.10)
    assert track_check.reach_down([(x, 1e-9) for x in volts]) == pytest.approx(0.60)


def figures(rest, high, low, largest):
    return {"rest_mv": rest, "reach_high_v": high, "reach_low_v": low, "largest_na": largest}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_takes_the_worst_seed_in_either_order(order):
    seeds = {1: figures([5.0, -31.0, 2.0], 0.55, 0.12, 4.0),
             2: figures([-12.0, 20.0, 150.0], 0.58, 0.15, 9.0)}
    summary = track_check.seed_summary({seed: seeds[seed] for seed in order})
    assert summary["rest_low_mv"] == (-12.0, 2)
    assert summary["rest_preset_mv"] == (-31.0, 1)
    assert summary["rest_high_mv"] == (150.0, 2)
    assert summary["beyond_count"][0] == 1
    assert summary["reach_high_v"] == (0.55, 1)
    assert summary["reach_low_v"] == (0.15, 2)
    assert summary["largest_na"] == (9.0, 2)


def test_seed_figures_need_every_seed():
    with pytest.raises(MeasureError, match="not 20"):
        track_check.seed_figures({"rest": [], "up": [], "down": []}, 0.35)
    with pytest.raises(MeasureError, match="no seeds"):
        track_check.seed_summary({})
