# ------------------------------------------------------------------------------
# test_pfd_check.py    tests of the PFD design check arithmetic
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("pfd_check", ROOT / "benches" / "pfd_check.py")
pfd_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pfd_check)

CORNER = {"process": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}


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


def test_edges_of_keeps_signs_apart():
    figures, levels = [], []
    for sign, shift in ((1, 0.0), (-1, 2e-12)):
        for magnitude in (52e-12 + shift, 58e-12 + shift):
            figures.append({"error": sign * magnitude, "inside": magnitude < 55e-12 + shift})
            levels.append("nominal")
    edges = pfd_check.edges_of(figures, levels)
    assert edges[("nominal", 1)] == pytest.approx(55e-12)
    assert edges[("nominal", -1)] == pytest.approx(57e-12)
    with pytest.raises(pfd_check.CheckError, match="empty"):
        pfd_check.edges_of(figures[:2], levels[:2])


def test_input_referred_takes_widest_and_narrowest_in_either_order():
    edges = {("low", 1): 66e-12, ("low", -1): 64e-12, ("high", 1): 50e-12, ("high", -1): 52e-12}
    for order in (edges, dict(reversed(list(edges.items())))):
        widest, narrowest = pfd_check.input_referred(order, 4.0)
        assert widest == pytest.approx(16.5e-12)
        assert narrowest == pytest.approx(12.5e-12)
    with pytest.raises(pfd_check.CheckError, match="no window edges"):
        pfd_check.input_referred({}, 4.0)
    with pytest.raises(pfd_check.CheckError, match="not positive"):
        pfd_check.input_referred(edges, 0.0)


def test_ta_gains_are_the_schematic_runs():
    assert pfd_check.TA_GAIN == {"tt": 3.628, "ss": 3.629, "ff": 4.131}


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
# Stimulus and plans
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


def test_coarse_plan_starts_every_group_in_window():
    errors, levels = pfd_check.coarse_plan()
    first = len(pfd_check.ZERO_ERRORS)
    size = (len(errors) - first) // 2
    assert levels[:first] == ["nominal"] * first
    for start in range(first, len(errors), size):
        assert errors[start] == 0.0
        assert len(set(levels[start:start + size])) == 1
        assert all(error != 0.0 for error in errors[start + 1:start + size])
    assert set(levels) == {"nominal"}


def test_fine_plan_brackets_each_edge_with_a_warm_up_cycle():
    edges = {("low", 1): 60e-12, ("low", -1): 61e-12, ("high", 1): 48e-12, ("high", -1): 47e-12}
    errors, levels = pfd_check.fine_plan(edges)
    assert errors[0] == 0.0
    low_minus = [error for error, level in zip(errors, levels) if level == "low" and error < 0]
    assert min(low_minus) == pytest.approx(-65e-12)
    assert max(low_minus) == pytest.approx(-57e-12)


def test_deck_clocks_the_detector_from_ref_and_has_no_mode_pin():
    text = pfd_check.deck("coarse", CORNER, "/models/7nm_TT.pm", [0.0, 5e-12])
    assert "Xlockdet vdd vss up dn ref lock lockdet" in text
    assert ".ic v(xlockdet.bias_n)=0.27" in text
    assert "iref" not in text
    assert "ta_en" not in text
    assert ".temp 25.0" in text and "cwire=1.5e-16" in text


# ------------------------------------------------------------------------------
# Files and runs
# ------------------------------------------------------------------------------

def test_cycle_figures_from_waveform_case(monkeypatch):
    # The case was written with 500 ps cycles.
    monkeypatch.setattr(pfd_check, "PERIOD", 500e-12)
    waves = pfd_check.read_waves(CASES / "pfd_waves.txt", pfd_check.PROBES)
    first, second = pfd_check.cycle_figures(waves, [5e-12, -5e-12], 0.7)
    assert first["up"] == pytest.approx(50e-12, abs=0.1e-12)
    assert first["dn"] == pytest.approx(45e-12, abs=0.1e-12)
    assert second["up"] == pytest.approx(40e-12, abs=0.1e-12)
    assert second["dn"] == pytest.approx(45e-12, abs=0.1e-12)
    assert first["inside"] and not second["inside"]
    assert second["bias"] == pytest.approx(0.34)


def test_cycle_without_a_detector_clock_fails(monkeypatch):
    monkeypatch.setattr(pfd_check, "PERIOD", 500e-12)
    waves = pfd_check.read_waves(CASES / "pfd_waves_no_clock.txt", pfd_check.PROBES)
    with pytest.raises(pfd_check.CheckError, match="clocked 0 times"):
        pfd_check.cycle_figures(waves, [5e-12, -5e-12], 0.7)


def test_mean_of_a_missing_group_fails():
    figures = [{"bias": 0.25}, {"bias": 0.26}, {"bias": 0.2}]
    levels = ["nominal", "nominal", "low"]
    assert pfd_check.mean_of(figures, levels, "nominal", "bias") == pytest.approx(0.255)
    with pytest.raises(pfd_check.CheckError, match="high group"):
        pfd_check.mean_of(figures, levels, "high", "bias")


def test_read_waves_rejects_garbled_and_missing_files(tmp_path):
    with pytest.raises(pfd_check.CheckError, match="garbled"):
        pfd_check.read_waves(CASES / "pfd_waves_garbled.txt", pfd_check.PROBES)
    with pytest.raises(pfd_check.CheckError, match="columns"):
        pfd_check.read_waves(CASES / "pfd_waves.txt", pfd_check.PROBES[:3])
    with pytest.raises(pfd_check.CheckError, match="no waveform file"):
        pfd_check.read_waves(CASES / "pfd_missing.txt", pfd_check.PROBES)
    lines = (CASES / "pfd_waves.txt").read_text().splitlines()
    lines[3] = lines[3].replace("7.000000e-01", "nan", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    with pytest.raises(pfd_check.CheckError, match="not a number"):
        pfd_check.read_waves(tmp_path / "waves.txt", pfd_check.PROBES)


def test_run_that_writes_no_waves_fails(tmp_path, monkeypatch):
    (tmp_path / "waves.txt").write_text("left over from an earlier run\n")
    monkeypatch.setattr(pfd_check.ngspice, "run", lambda deck, folder, name: ("", 1.0))
    with pytest.raises(pfd_check.CheckError, match="no waveform file"):
        pfd_check.simulate(tmp_path, "coarse", CORNER, "/models/7nm_TT.pm", [0.0])


def test_simulation_error_is_not_caught_inside_the_check(tmp_path, monkeypatch):
    def failed(deck, folder, name):
        raise pfd_check.ngspice.SimulationError("timestep too small")
    monkeypatch.setattr(pfd_check.ngspice, "run", failed)
    with pytest.raises(pfd_check.ngspice.SimulationError, match="timestep"):
        pfd_check.simulate(tmp_path, "coarse", CORNER, "/models/7nm_TT.pm", [0.0])


def waves_with_clocks(clocks, vdd=0.7):
    """Two 500 ps cycles with up and dn pulses at their ref edges and flop clocks at the given times."""
    time = [index * 1e-12 for index in range(1300)]
    high = lambda start, width: [vdd if start <= t < start + width else 0.0 for t in time]
    pulses = [max(a, b) for a, b in zip(high(300e-12, 40e-12), high(800e-12, 40e-12))]
    sample = [0.0] * len(time)
    for clock in clocks:
        sample = [max(a, b) for a, b in zip(sample, high(clock, 30e-12))]
    flat = [0.0] * len(time)
    return {"time": time, "up": pulses, "up_b": flat, "dn": pulses, "dn_b": flat, "lock": [vdd] * len(time),
            "sample": sample, "bias": [0.27] * len(time), "ref": flat}


def test_first_cycle_clock_before_its_pulse_is_not_counted(monkeypatch):
    monkeypatch.setattr(pfd_check, "PERIOD", 500e-12)
    figures = pfd_check.cycle_figures(waves_with_clocks([100e-12, 400e-12, 900e-12]), [0.0, 0.0], 0.7)
    assert [item["inside"] for item in figures] == [True, True]
    with pytest.raises(pfd_check.CheckError, match="clocked 2 times in the cycle at 800 ps"):
        pfd_check.cycle_figures(waves_with_clocks([400e-12, 700e-12, 900e-12]), [0.0, 0.0], 0.7)


def test_unclocked_first_cycle_gives_no_flag_and_a_later_one_fails(monkeypatch):
    monkeypatch.setattr(pfd_check, "PERIOD", 500e-12)
    figures = pfd_check.cycle_figures(waves_with_clocks([900e-12]), [0.0, 0.0], 0.7)
    assert [item["inside"] for item in figures] == [None, True]
    with pytest.raises(pfd_check.CheckError, match="clocked 0 times in the cycle at 300 ps"):
        pfd_check.cycle_figures(waves_with_clocks([900e-12]), [5e-12, 0.0], 0.7)
    with pytest.raises(pfd_check.CheckError, match="clocked 0 times in the cycle at 800 ps"):
        pfd_check.cycle_figures(waves_with_clocks([400e-12]), [0.0, 0.0], 0.7)
