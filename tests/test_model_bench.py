# ------------------------------------------------------------------------------
# test_model_bench.py    model bench fit file and figures
# ------------------------------------------------------------------------------
import cmath
import importlib.util
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tools import measure, transfer

SPEC = importlib.util.spec_from_file_location("model", Path(__file__).parent.parent / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

CASES = model.ROOT / "tests" / "cases"


def typed_fit():
    """The typed parameters of the model test, read back into a fit dict."""
    text = (CASES / "snepll_fit.svh").read_text()
    fit = {}
    for name, value in re.findall(r"localparam real (\w+)\s*=\s*([-+0-9.eE]+);", text):
        fit[name.lower()] = float(value)
    arrays = dict(re.findall(r"localparam real (\w+) \[[^=]*=\s*(.*);", text))
    numbers = lambda text: [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:e[-+]?[0-9]+)?", text)]
    fit["ta_dt_ps"], fit["ta_y_ps"] = numbers(arrays["TA_DT_PS"]), numbers(arrays["TA_Y_PS"])
    fit["ring_vctrl_v"] = numbers(arrays["RING_VCTRL_V"])
    flat = numbers(arrays["RING_FREQ_GHZ"])
    width = len(fit["ring_vctrl_v"])
    fit["ring_freq_ghz"] = [flat[row * width:(row + 1) * width] for row in range(8)]
    fit["pump_vctrl_v"] = numbers(arrays["PUMP_VCTRL_V"])
    width = len(fit["pump_vctrl_v"])
    for name in ("PUMP_UP_A", "PUMP_DN_A", "PUMP_IDLE_A"):
        flat = numbers(arrays[name])
        fit[name.lower()] = [flat[:width], flat[width:]]
    fit["pump_off_a"] = numbers(arrays["PUMP_OFF_A"])
    fit["track_v"], fit["track_ratio"] = numbers(arrays["TRACK_V"]), numbers(arrays["TRACK_RATIO"])
    return fit


def test_fit_text_defines_every_name_the_model_reads():
    text = model.fit_text(typed_fit(), "a test")
    defined = set(re.findall(r"localparam \w+\s+(\w+)", text))
    source = (model.ROOT / "model" / "snepll_model.sv").read_text()
    used = set(re.findall(r"(?<![.\w])([A-Z][A-Z0-9]*_[A-Z0-9_]+)\b", source))
    assert used <= defined


def test_div_chain_table_mirrors_the_ref_chain():
    fit = typed_fit()
    fit["ta_dt_ps"], fit["ta_y_ps"] = [-100.0, 0.0, 40.0], [-150.0, 2.0, 160.0]
    text = model.fit_text(fit, "a test")
    assert "TA_DIV_DT_PS [3]   = '{-40, -0, 100}" in text
    assert "TA_DIV_Y_PS [3]    = '{-160, -2, 150}" in text


def test_midway_scale_puts_the_target_between_bands():
    fit = {"ring_vctrl_v": [0.2, 0.35, 0.5], "ring_freq_ghz": [[0, 8.0, 0], [0, 6.0, 0]] + [[0, 4.0, 0]] * 6}
    scale = model.midway_scale(fit, 20, 0.35)
    assert 6.25 / scale == pytest.approx((8.0 * 6.0) ** 0.5)


def test_midway_scale_outside_the_bands_fails():
    fit = {"ring_vctrl_v": [0.35], "ring_freq_ghz": [[5.0]] * 8}
    with pytest.raises(model.ModelError, match="outside"):
        model.midway_scale(fit, 20, 0.35)


def test_midway_scale_below_the_slowest_mid_window():
    # 5.0 GHz lies under band 7's mid-window 5.18 GHz but inside its window,
    # so the pair is bands 6 and 7
    rows = [[value * 0.9, value, value * 1.1] for value in (9.0, 8.1, 7.3, 6.6, 6.3, 5.75, 5.7, 5.18)]
    scale = model.midway_scale({"ring_vctrl_v": [0.2, 0.35, 0.5], "ring_freq_ghz": rows}, 16, 0.35)
    assert 5.0 / scale == pytest.approx((5.7 * 5.18) ** 0.5)


def sweep(corner, peak=1.0, walk_mv=0.1):
    """Transfer lines of a loop whose gain is peak up to the corner and falls 20 dB/decade after it."""
    lines = ["lock_vctrl = 0.350000"]
    for f in (0.5, 1, 2, 4, 8, 16, 32):
        gain = peak if f <= corner else peak * corner / f
        lines.append(f"point {f} {gain:.6f}")
    return "\n".join(lines + [f"end_vctrl = {0.35 + walk_mv * 1e-3:.6f}", "in_window 1"])


def test_worst_bandwidth_has_the_least_margin():
    # About 5 MHz is 1 MHz from the 4 MHz limit, about 12 MHz is 2 MHz from 14.
    runs = {("ta", "n16_low"): sweep(3.6), ("ta", "n20_lock"): sweep(8.5), ("ta", "n22_high"): sweep(8.5),
            ("bypass", "n16_low"): sweep(8.5, peak=1.2), ("bypass", "n20_lock"): sweep(8.5),
            ("bypass", "n22_high"): sweep(8.5)}
    figures = model.bandwidth_figures(runs)
    assert figures["bw_ta_mhz"] == pytest.approx(figures["bw_ta_n16_low_mhz"])
    assert 4.5 < figures["bw_ta_n16_low_mhz"] < 5.5
    assert 11.5 < figures["bw_ta_n20_lock_mhz"] < 12.5
    assert figures["peaking_bypass_db"] == pytest.approx(transfer.decibels(1.2))
    assert figures["peaking_ta_db"] == 0.0


def test_worst_bandwidth_either_order():
    # about 12.7 MHz against about 4.6 MHz: the low one has the least margin
    high, low = sweep(9.0), sweep(3.3)
    first = model.bandwidth_figures({("ta", "n16_lock"): high, ("ta", "n20_lock"): low, ("bypass", "n20_lock"): low})
    second = model.bandwidth_figures({("ta", "n16_lock"): low, ("ta", "n20_lock"): high, ("bypass", "n20_lock"): low})
    assert first["bw_ta_mhz"] == pytest.approx(second["bw_ta_mhz"])
    assert first["bw_ta_mhz"] < 5


def test_a_sweep_out_of_lock_fails():
    with pytest.raises(model.ModelError, match="lock window"):
        model.bandwidth_figures({("ta", "n20_lock"): sweep(8.0).replace("in_window 1", "in_window 0"),
                                 ("bypass", "n20_lock"): sweep(8.0)})


def test_a_garbled_sweep_fails():
    text = sweep(8.0).replace("point 4 ", "point four ")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.bandwidth_figures({("ta", "n20_lock"): text, ("bypass", "n20_lock"): sweep(8.0)})


def test_a_missing_mode_fails():
    with pytest.raises(model.ModelError, match="no bypass"):
        model.bandwidth_figures({("ta", "n20_lock"): sweep(8.0)})


@pytest.mark.parametrize("walk_mv", [1.5, -1.5])
def test_a_sweep_whose_vctrl_walked_fails(walk_mv):
    runs = {("ta", "n20_lock"): sweep(8.0, walk_mv=0.2), ("ta", "n22_low"): sweep(8.0, walk_mv=walk_mv),
            ("bypass", "n20_lock"): sweep(8.0)}
    with pytest.raises(model.ModelError, match="moved .* at n22_low"):
        model.bandwidth_figures(runs)


def test_largest_walk_either_sign():
    for first, second in ((0.6, -0.3), (-0.6, 0.3)):
        runs = {("ta", "n20_lock"): sweep(8.0, walk_mv=first), ("ta", "n22_low"): sweep(8.0, walk_mv=second),
                ("bypass", "n20_lock"): sweep(8.0)}
        assert model.bandwidth_figures(runs)["vctrl_walk_ta_mv"] == pytest.approx(0.6, abs=1e-3)


def test_a_sweep_without_its_end_level_fails():
    text = sweep(8.0).replace("end_vctrl", "end_level")
    with pytest.raises(model.ModelError, match="no end_vctrl"):
        model.bandwidth_figures({("ta", "n20_lock"): text, ("bypass", "n20_lock"): sweep(8.0)})


def test_missing_value_fails():
    with pytest.raises(model.ModelError, match="no lock_ns"):
        model.values("band = 3\n", ["lock_ns"])


def test_garbled_value_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.values("lock_ns = 2.9.1\n", ["lock_ns"])


# ------------------------------------------------------------------------------
# Lock paths
# ------------------------------------------------------------------------------

def lock_run(lock_ns, ta_en, status):
    return f"lock_ns = {lock_ns}\nband = 3\nta_en = {ta_en}\nstatus = {status}\nfreq_ghz = 6.25000\n"


def test_lock_time_is_the_worse_path():
    runs = {(20, 0): lock_run(2980.0, 1, 0x21), (20, 1): lock_run(3430.0, 0, 0x31)}
    figures = model.lock_figures(runs)
    assert figures["lock_time_us"] == pytest.approx(3.43)
    assert figures["lock_normal_n20_us"] == pytest.approx(2.98)
    swapped = {(20, 0): lock_run(3430.0, 1, 0x21), (20, 1): lock_run(2980.0, 0, 0x31)}
    assert model.lock_figures(swapped)["lock_time_us"] == pytest.approx(3.43)


def test_a_normal_run_that_fell_back_fails():
    # the case of the design review: a fallback lock printed as a normal one
    runs = {(20, 0): lock_run(3430.0, 0, 0x31), (20, 1): lock_run(3430.0, 0, 0x31)}
    with pytest.raises(model.ModelError, match="not a normal lock"):
        model.lock_figures(runs)


@pytest.mark.parametrize("status", [0x09, 0x05])
def test_a_normal_run_with_a_failure_flag_fails(status):
    runs = {(20, 0): lock_run(2980.0, 1, status), (20, 1): lock_run(3430.0, 0, 0x31)}
    with pytest.raises(model.ModelError, match="not a normal lock"):
        model.lock_figures(runs)


def test_a_fallback_run_without_the_flag_fails():
    runs = {(20, 0): lock_run(2980.0, 1, 0x21), (20, 1): lock_run(2980.0, 1, 0x21)}
    with pytest.raises(model.ModelError, match="without fallback"):
        model.lock_figures(runs)


def test_no_lock_fails():
    runs = {(20, 0): lock_run(-1.0, 0, 0x00), (20, 1): lock_run(3430.0, 0, 0x31)}
    with pytest.raises(model.ModelError, match="no lock"):
        model.lock_figures(runs)


# ------------------------------------------------------------------------------
# Ring bands
# ------------------------------------------------------------------------------

POINTS = [0.2, 0.35, 0.5]


def test_bands_are_filled_by_the_band_step():
    # bands 3 and 4 measured 10% apart: band 2 is 10% over 3, band 7 is 4 / 1.1^3
    rows = {3: [6.0, 6.6, 7.2], 4: [6.0 / 1.1, 6.6 / 1.1, 7.2 / 1.1]}
    filled = model.filled_rows(rows, POINTS, 0.35)
    assert filled[2][1] == pytest.approx(6.6 * 1.1)
    assert filled[7][1] == pytest.approx(6.6 / 1.1 ** 4)
    assert filled[3] == rows[3]


def test_bands_rising_with_the_code_fail():
    rows = {3: [6.0, 6.6, 7.2], 4: [6.5, 7.0, 7.5]}
    with pytest.raises(model.ModelError, match="do not fall"):
        model.filled_rows(rows, POINTS, 0.35)


def test_bands_needed_bracket_each_target():
    # mid-window 6.6 GHz in band 3 and a 10% step: 5.0 GHz lies between
    # bands 5 (5.45) and 6 (4.96), 6.25 between 3 and 4, 6.875 between 2 and 3
    rows = {3: [6.0, 6.6, 7.2], 4: [6.0 / 1.1, 6.6 / 1.1, 7.2 / 1.1]}
    assert model.bands_needed(rows, POINTS, 0.35) == {2, 3, 4, 5, 6}


def test_a_target_beyond_the_bands_fails():
    rows = {3: [2.0, 2.2, 2.4], 4: [1.8, 2.0, 2.2]}
    with pytest.raises(model.ModelError, match="outside the tuning range"):
        model.bands_needed(rows, POINTS, 0.35)


def test_service_points_put_n_fref_at_the_offsets():
    fit = {"ring_vctrl_v": POINTS, "ring_freq_ghz": [[8.0, 9.0, 10.0]] * 3 + [[6.0, 6.5, 7.0]] + [[4.0, 4.4, 4.8]] * 4}
    band, scales = model.service_points(fit, 20, 0.35)
    assert band == 3
    assert scales["lock"] == 1.0
    assert 6.25 / scales["low"] == pytest.approx(6.0 + 0.5 * 0.05 / 0.15)
    assert 6.25 / scales["high"] == pytest.approx(6.5 + 0.5 * 0.10 / 0.15)
    _, moved = model.service_points(fit, 20, 0.35, 0.098)
    assert 6.25 / moved["low"] == pytest.approx(6.0 + 0.5 * 0.052 / 0.15)


def test_service_offset_from_the_environment():
    assert model.service_offset({}) == 0.1
    assert model.service_offset({"MODEL_SERVICE_OFFSET_V": "0.098"}) == 0.098
    with pytest.raises(model.ModelError, match="not a number"):
        model.service_offset({"MODEL_SERVICE_OFFSET_V": "98m"})
    with pytest.raises(model.ModelError, match="outside"):
        model.service_offset({"MODEL_SERVICE_OFFSET_V": "0.25"})


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------

SURVEY = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
# a knee at 0.25 V: chords of 2.6 and 4.2 GHz/V either side, as the ring at tt
KNEE = [4.87, 5.00, 5.21, 5.42, 5.62, 5.80, 5.95]


def test_slopes_follow_a_parabola():
    # f = 5 + 20 (v - 0.2) + 40 (v - 0.2)^2 has slopes 20, 24, 28 and 32, and
    # the cubic through it is the parabola itself
    parabola = lambda v: 5 + 20 * (v - 0.2) + 40 * (v - 0.2) ** 2
    row = [parabola(v) for v in SURVEY[:4]]
    slopes = model.ring_slopes(SURVEY[:4], row)
    assert slopes == pytest.approx([20.0, 24.0, 28.0, 32.0])
    assert model.hermite(SURVEY[:4], row, slopes, 0.2751) == pytest.approx(parabola(0.2751))


def test_slopes_are_limited_for_a_monotone_table():
    slopes = model.ring_slopes([0.0, 0.1, 0.2, 0.3], [1.0, 1.01, 2.0, 1.5])
    assert slopes[1] == pytest.approx(0.3)
    assert slopes[2] == 0.0
    # chords of 1 and 5: the parabola's ends rise at -1, so the first is flat, and 7
    assert model.ring_slopes([0.0, 0.1, 0.2], [1.0, 1.1, 1.6]) == pytest.approx([0.0, 3.0, 7.0])


def test_table_keeps_the_survey_and_rises():
    fine, table = model.fine_table(SURVEY, [KNEE])
    assert len(fine) == 6 * model.RING_PIECES + 3
    for volts, value in zip(SURVEY, KNEE):
        assert table[0][fine.index(volts)] == value
    assert all(a < b for a, b in zip(fine, fine[1:]))
    assert all(a < b for a, b in zip(table[0], table[0][1:]))


def test_table_runs_on_along_the_end_chords():
    fine, table = model.fine_table(SURVEY, [KNEE])
    assert (fine[0], table[0][0]) == pytest.approx((0.15, 4.87 - 0.13))
    assert (fine[-1], table[0][-1]) == pytest.approx((0.55, 5.95 + 0.15))


def test_table_slope_does_not_jump_at_a_survey_point():
    # the straight table jumps from 2.6 to 4.2 GHz/V at 0.25 V
    fine, table = model.fine_table(SURVEY, [KNEE])
    at = fine.index(0.25)
    below = (table[0][at] - table[0][at - 1]) / (fine[at] - fine[at - 1])
    above = (table[0][at + 1] - table[0][at]) / (fine[at + 1] - fine[at])
    assert above / below == pytest.approx(1.0, abs=0.02)
    assert 3.3 < below < 3.5


def test_a_table_of_unequal_lengths_fails():
    with pytest.raises(model.ModelError, match="against"):
        model.ring_slopes([0.2, 0.3], [5.0, 5.2, 5.4])
    with pytest.raises(model.ModelError, match="do not rise"):
        model.ring_slopes([0.2, 0.2, 0.3], [5.0, 5.2, 5.4])
    with pytest.raises(model.ModelError, match="outside the survey"):
        model.hermite([0.2, 0.3, 0.4], [5.0, 5.2, 5.4], [2.0, 2.0, 2.0], 0.45)


# ------------------------------------------------------------------------------
# Classical loop
# ------------------------------------------------------------------------------

def second_order_mhz(current, gain, kvco, ratio, r1, c1):
    """-3 dB bandwidth of the loop without C2, from its natural frequency and damping."""
    omega = math.sqrt(current * gain * kvco / (ratio * c1))
    zeta = r1 * c1 * omega / 2
    spread = 1 + 2 * zeta ** 2
    return omega * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi * 1e6)


def test_classical_bandwidth_of_a_second_order_loop():
    # about 6.3 MHz with zeta 1.4
    expected = second_order_mhz(20e-6, 4.0, 4e9, 20, 2.2e3, 100e-12)
    assert 6.0 < expected < 6.6
    found = model.classical_bandwidth_mhz(20e-6, 4.0, 4e9, 20, 2.2e3, 100e-12, 1e-18)
    assert found == pytest.approx(expected, rel=0.005)


def test_classical_bandwidth_moves_with_the_loop_gain():
    base = model.classical_bandwidth_mhz(20e-6, 4.0, 4e9, 20, 2.2e3, 100e-12, 3.5e-12)
    assert model.classical_bandwidth_mhz(40e-6, 4.0, 4e9, 20, 2.2e3, 100e-12, 3.5e-12) > 1.5 * base
    assert model.classical_bandwidth_mhz(20e-6, 4.0, 4e9, 40, 2.2e3, 100e-12, 3.5e-12) < 0.7 * base


@pytest.mark.parametrize("current, c1", [(0.0, 100e-12), (20e-6, float("nan")), (-20e-6, 100e-12)])
def test_classical_bandwidth_of_a_broken_loop_fails(current, c1):
    with pytest.raises(model.ModelError, match="classical loop"):
        model.classical_bandwidth_mhz(current, 4.0, 4e9, 20, 2.2e3, c1, 3.5e-12)


def test_classical_point_takes_the_mode_and_the_local_slope():
    # Typed ring band 3: 5.7589, 6.4780 and 7.1971 GHz at 0.2, 0.35 and 0.5 V,
    # one leg of about 19.85 uA in TA mode at mid-window and four in bypass
    fit = typed_fit()
    kvco = (6.4780 - 5.7589) / 0.15 * 1e9
    gain = 164.25 / 45.0
    for mode, current, factor in (("ta", 0.5 * (20.0e-6 + 19.7e-6), gain), ("bypass", 0.5 * (80.0e-6 + 78.8e-6), 1.0)):
        expected = model.classical_bandwidth_mhz(current, factor, 1.02 * kvco, 20, 2.2e3, 100e-12, 3.5e-12)
        assert model.classical_point(fit, mode, 3, 1.02, 0.35, 20) == pytest.approx(expected, rel=1e-3)


def recorded_run(corner):
    """Fit and printed figures of a whole model bench run, kept by tests/cases/model_case.py."""
    fit = json.loads((CASES / f"model_{corner}_fit.json").read_text())
    fit["ring_vctrl_v"], fit["ring_freq_ghz"] = model.fine_table(fit["ring_survey_v"], fit["ring_survey_ghz"])
    text = (CASES / f"model_{corner}_figures.txt").read_text()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    return fit, figures


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_each_printed_bandwidth_is_the_classical_loop_on_its_local_slope(corner):
    # every printed point of the run against the loop formula, recomputed here
    fit, figures = recorded_run(corner)
    names = [name for name in figures if re.fullmatch(r"bw_(ta|bypass)_n\d+_(lock|low|high)_mhz", name)]
    assert len(names) == 18
    for name in names:
        mode, point = re.fullmatch(r"bw_(ta|bypass)_(n\d+_\w+?)_mhz", name).groups()
        ratio = int(point[1:3])
        classical = model.classical_point(fit, mode, int(figures[f"band_{point}"]), figures[f"scale_{point}"],
                                          figures[f"vctrl_{mode}_{point}_v"], ratio)
        assert figures[name] == pytest.approx(classical, rel=model.CLASSICAL_GAP), name
        assert figures[f"bw_classical_{mode}_{point}_mhz"] == pytest.approx(classical, rel=1e-3), name


def transfer_limits():
    rows = {row["name"]: row for row in tomllib.loads((model.ROOT / "signoff" / "snepll.toml").read_text())["spec"]}
    return rows["transfer_gain"]["max"], rows["transfer_phase"]["max"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_recorded_transfer_is_the_classical_loop_at_the_judged_point(corner):
    fit, figures = recorded_run(corner)
    gain_limit, phase_limit = transfer_limits()
    for mode in ("ta", "bypass"):
        assert figures[f"transfer_gap_{mode}_db"] <= gain_limit
        assert figures[f"transfer_gap_{mode}_deg"] <= phase_limit
        names = [re.fullmatch(rf"bw_{mode}_(n\d+_\w+?)_mhz", name)[1] for name in figures
                 if re.fullmatch(rf"bw_{mode}_n\d+_(lock|low|high)_mhz", name)]
        judged = model.judged_point({name: figures[f"bw_{mode}_{name}_mhz"] for name in names})
        assert figures[f"bw_{mode}_{judged}_mhz"] == figures[f"bw_{mode}_mhz"]
        loop = model.classical_loop(fit, mode, int(figures[f"band_{judged}"]), figures[f"scale_{judged}"],
                                    figures[f"vctrl_{mode}_{judged}_v"], int(judged[1:3]))
        for label, mhz in (("0p1", 0.1), ("1", 1.0), ("10", 10.0)):
            value = transfer.closed_loop(mhz, *loop)
            assert figures[f"h_{mode}_{label}mhz_db"] == pytest.approx(transfer.decibels(abs(value)), abs=1e-4)
            assert figures[f"h_{mode}_{label}mhz_deg"] == pytest.approx(transfer.phase_deg(value), abs=1e-3)


def test_recorded_service_points_sit_at_their_offsets():
    fit, figures = recorded_run("tt")
    for ratio in model.RATIOS:
        for point, offset in (("low", -0.1), ("high", 0.1)):
            assert figures[f"vctrl_ta_n{ratio}_{point}_v"] == pytest.approx(0.35 + offset, abs=0.5e-3)
        assert figures["vctrl_walk_ta_mv"] < model.WALK_LIMIT_V * 1e3


def test_a_point_far_from_the_classical_loop_fails():
    fit = typed_fit()
    classical = model.classical_point(fit, "ta", 3, 1.0, 0.35, 20)
    figures = {"vctrl_ta_n20_lock_v": 0.35, "vctrl_bypass_n20_lock_v": 0.35,
               "bw_ta_n20_lock_mhz": 1.05 * classical,
               "bw_bypass_n20_lock_mhz": model.classical_point(fit, "bypass", 3, 1.0, 0.35, 20)}
    found = model.classical_figures(fit, figures, {"n20_lock": (3, 1.0)})
    assert found["bw_classical_gap_pct"] == pytest.approx(5.0, abs=0.01)
    figures["bw_ta_n20_lock_mhz"] = 1.12 * classical
    with pytest.raises(model.ModelError, match="from the classical"):
        model.classical_figures(fit, figures, {"n20_lock": (3, 1.0)})


# Two lock points of each mode: n20_low, 2 MHz from the 4 MHz edge, is judged
TRANSFER_SETTINGS = {"n20_lock": (3, 1.0), "n20_low": (3, 1.05)}
TRANSFER_MHZ = (0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 25.0)


def transfer_case(shift_deg=0.0, scale=1.0, moved="ta"):
    """Sweeps that follow the classical loop, the n20_low sweep's 8 MHz point in mode moved by shift_deg and scale."""
    fit = typed_fit()
    figures, runs = {}, {}
    for mode in ("ta", "bypass"):
        for name, (band, ring_scale) in TRANSFER_SETTINGS.items():
            vctrl = 0.30 if name == "n20_lock" else 0.28
            figures[f"vctrl_{mode}_{name}_v"] = vctrl
            figures[f"bw_{mode}_{name}_mhz"] = 9.0 if name == "n20_lock" else 6.0
            loop = model.classical_loop(fit, mode, band, ring_scale, vctrl, 20)
            lines = []
            for mhz in TRANSFER_MHZ:
                value = transfer.closed_loop(mhz, *loop)
                if (mode, name, mhz) == (moved, "n20_low", 8.0):
                    value *= scale * cmath.rect(1.0, math.radians(shift_deg))
                lines.append(f"point {mhz:.3f} {abs(value):.6f} {math.degrees(cmath.phase(value)):.4f}")
            runs[(mode, name)] = "\n".join(lines) + "\n"
    return fit, figures, runs


def test_transfer_figures_write_the_judged_point_table(tmp_path):
    fit, figures, runs = transfer_case()
    found = model.transfer_figures(fit, runs, figures, TRANSFER_SETTINGS, tmp_path)
    assert found["transfer_gap_ta_db"] < 1e-4 and found["transfer_gap_ta_deg"] < 1e-3
    for mode in ("ta", "bypass"):
        text = (tmp_path / f"transfer_{mode}.txt").read_text()
        assert "at n20_low" in text
        loop = model.classical_loop(fit, mode, 3, 1.05, 0.28, 20)
        rows = transfer.read_table(text)
        assert rows[0][0] == pytest.approx(1e4) and rows[-1][0] == pytest.approx(1e8)
        for hertz, value in rows:
            assert abs(value - transfer.closed_loop(hertz * 1e-6, *loop)) < 1e-5
        at_1mhz = transfer.closed_loop(1.0, *loop)
        assert found[f"h_{mode}_1mhz_deg"] == pytest.approx(transfer.phase_deg(at_1mhz), abs=1e-9)
    # the TA loop's one leg and gain of 3.65 make it slower than the four-leg bypass
    assert found["h_ta_10mhz_db"] < found["h_bypass_10mhz_db"] + 1.0


@pytest.mark.parametrize("shift_deg, scale, gap_db, gap_deg", [(12.0, 1.0, 0.0, 12.0),
                                                                (-12.0, 1.0, 0.0, 12.0),
                                                                (0.0, 1.07, 0.588, 0.0),
                                                                (0.0, 1 / 1.07, 0.588, 0.0)])
def test_a_sweep_off_the_classical_transfer_misses_its_row(tmp_path, shift_deg, scale, gap_db, gap_deg):
    fit, figures, runs = transfer_case(shift_deg, scale)
    found = model.transfer_figures(fit, runs, figures, TRANSFER_SETTINGS, tmp_path)
    assert found["transfer_gap_ta_db"] == pytest.approx(gap_db, abs=1e-3)
    assert found["transfer_gap_ta_deg"] == pytest.approx(gap_deg, abs=1e-3)
    assert found["transfer_gap_db"] == pytest.approx(gap_db, abs=1e-3)
    assert found["transfer_gap_deg"] == pytest.approx(gap_deg, abs=1e-3)
    gain_limit, phase_limit = transfer_limits()
    assert found["transfer_gap_db"] > gain_limit or found["transfer_gap_deg"] > phase_limit
    assert f"{found['transfer_gap_ta_deg']:.2f} deg" in (tmp_path / "transfer_ta.txt").read_text()


@pytest.mark.parametrize("moved", ["ta", "bypass"])
def test_the_worse_mode_sets_the_judged_gap(tmp_path, moved):
    fit, figures, runs = transfer_case(8.0, 1.02, moved)
    found = model.transfer_figures(fit, runs, figures, TRANSFER_SETTINGS, tmp_path)
    other = "bypass" if moved == "ta" else "ta"
    assert found[f"transfer_gap_{moved}_deg"] == pytest.approx(8.0, abs=1e-3)
    assert found[f"transfer_gap_{other}_deg"] < 1e-3
    assert found["transfer_gap_deg"] == pytest.approx(8.0, abs=1e-3)
    assert found["transfer_gap_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-4)


def test_a_gap_inside_the_tolerance_is_printed(tmp_path):
    fit, figures, runs = transfer_case(6.0, 1.03)
    found = model.transfer_figures(fit, runs, figures, TRANSFER_SETTINGS, tmp_path)
    assert found["transfer_gap_ta_deg"] == pytest.approx(6.0, abs=1e-3)
    assert found["transfer_gap_ta_db"] == pytest.approx(20 * math.log10(1.03), abs=1e-4)
    assert found["transfer_gap_bypass_deg"] < 1e-3
    gain_limit, phase_limit = transfer_limits()
    assert found["transfer_gap_db"] <= gain_limit and found["transfer_gap_deg"] <= phase_limit


def test_a_sweep_without_phase_fails(tmp_path):
    fit, figures, runs = transfer_case()
    runs[("bypass", "n20_lock")] = "\n".join(" ".join(line.split()[:3])
                                              for line in runs[("bypass", "n20_lock")].splitlines())
    with pytest.raises(model.ModelError, match="no phase"):
        model.transfer_figures(fit, runs, figures, TRANSFER_SETTINGS, tmp_path)


# ------------------------------------------------------------------------------
# Pump tables
# ------------------------------------------------------------------------------

def test_pump_tables_from_a_known_run():
    points = model.pump_points(0.7)
    fit = model.pump_tables(measure.read_wrdata(CASES / "model_pump.txt"), points)
    centre = points.index(0.35)
    assert fit["pump_up_a"][0][centre] == pytest.approx(20e-6)
    assert fit["pump_up_a"][1][centre] == pytest.approx(80e-6)
    assert fit["pump_dn_a"][0][centre] == pytest.approx(19.7e-6)
    assert fit["pump_dn_a"][1][centre] == pytest.approx(78.8e-6)
    assert fit["pump_up_a"][0][-1] == pytest.approx(0.0, abs=1e-12)
    assert fit["pump_dn_a"][0][0] == pytest.approx(0.0, abs=1e-12)
    assert fit["pump_idle_a"][0][centre] == pytest.approx(0.1e-9)
    assert fit["pump_off_a"][centre] == pytest.approx(-2e-9)
    assert fit["lockdet_iref_a"] == pytest.approx(20e-6)


def test_pump_tables_without_the_bias_current_fail():
    with pytest.raises(model.ModelError, match="vild"):
        model.pump_tables(measure.read_wrdata(CASES / "model_pump_no_bias.txt"), model.pump_points(0.7))


def test_pump_tables_garbled_fail():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(CASES / "model_pump_garbled.txt")


def test_pump_with_swapped_switches_fails():
    waves = measure.read_wrdata(CASES / "model_pump.txt")
    waves["i(vm_ta_up)"], waves["i(vm_ta_dn)"] = waves["i(vm_ta_dn)"], waves["i(vm_ta_up)"]
    with pytest.raises(model.ModelError, match="at mid-window"):
        model.pump_tables(waves, model.pump_points(0.7))


# ------------------------------------------------------------------------------
# Pump start-up
# ------------------------------------------------------------------------------

def startup_waves(shares, amps=80e-6):
    """Pulses of STARTUP_PULSE_PS into vctrl at the deck's pulse times, each scaled by its share."""
    starts = model.startup_pulses(1.0 / model.FREF_GHZ)
    width = model.STARTUP_PULSE_PS * 1e-3
    time, current = [0.0], [0.0]
    for start, share in zip(starts, shares):
        time += [start, start + 1e-4, start + width - 1e-4, start + width]
        current += [0.0, share * amps, share * amps, 0.0]
    time.append(starts[-1] + 5.0)
    current.append(0.0)
    # the ammeter reads the current drawn from vctrl
    return {"time": np.array(time) * 1e-9, "i(vm)": -np.array(current)}, starts


def test_settle_constant_of_a_known_start():
    delays = [1.6, 4.8, 8.0, 11.2, 14.4]
    ratios = [1 - math.exp(-delay / 5.0) for delay in delays]
    assert model.settle_constant(delays, ratios) == pytest.approx(5.0, rel=0.02)
    assert model.settle_constant(list(reversed(delays)), list(reversed(ratios))) == pytest.approx(5.0, rel=0.02)
    fast = [1 - math.exp(-delay / 0.5) for delay in delays]
    assert model.settle_constant(delays, fast) == pytest.approx(0.5, rel=0.02)


def test_settle_constant_of_a_full_first_cycle_is_zero():
    assert model.settle_constant([1.6, 4.8, 8.0], [1.0, 1.0, 1.0]) == 0.0


def test_a_pump_that_never_settles_fails():
    with pytest.raises(model.ModelError, match="does not settle"):
        model.settle_constant([1.6, 4.8, 8.0], [0.0, 0.001, 0.002])


def test_settle_constant_with_missing_or_garbled_ratios_fails():
    with pytest.raises(model.ModelError, match="against"):
        model.settle_constant([1.6, 4.8, 8.0], [0.5, 0.9])
    with pytest.raises(model.ModelError, match="not a number"):
        model.settle_constant([1.6, 4.8], [0.5, float("nan")])


def test_startup_fit_from_known_pulses():
    shares = [0.5, 0.8, 0.9, 1.0, 1.0, 1.0, 1.0]
    waves, starts = startup_waves(shares)
    charges = model.cycle_charges(waves, starts, 1.0 / model.FREF_GHZ)
    assert charges[0] == pytest.approx(0.5 * 80e-6 * 30e-12, rel=0.01)
    assert charges[-1] == pytest.approx(80e-6 * 30e-12, rel=0.01)
    fit = model.startup_fit(charges, starts)
    assert fit["pump_settle_ratios"][:3] == pytest.approx([0.5, 0.8, 0.9], rel=0.01)
    assert 0.5 < fit["pump_settle_ns"] < 5.0


def test_startup_fit_with_a_dead_pump_fails():
    waves, starts = startup_waves([1.0] * 6 + [0.0])
    charges = model.cycle_charges(waves, starts, 1.0 / model.FREF_GHZ)
    with pytest.raises(model.ModelError, match="settled up charge"):
        model.startup_fit(charges, starts)


def test_startup_charges_without_the_ammeter_fail():
    waves, starts = startup_waves([1.0] * 7)
    del waves["i(vm)"]
    with pytest.raises(model.ModelError, match="no vector"):
        model.cycle_charges(waves, starts, 1.0 / model.FREF_GHZ)


def test_pump_points_hold_the_service_range_and_the_rails():
    points = model.pump_points(0.665)
    for value in (0.0, 0.2325, 0.3325, 0.4325, 0.665):
        assert any(abs(point - value) < 1e-6 for point in points)
    assert points == sorted(points)


# ------------------------------------------------------------------------------
# Corner environment
# ------------------------------------------------------------------------------

def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    found = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
             "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125", "SIGNOFF_RSCALE": "1.2",
             "SIGNOFF_CSCALE": "1.2", "SIGNOFF_CWIRE": "1.5e-16", "SIGNOFF_CORNER": "ss"}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_corner_environment_reads_the_corner(tmp_path):
    corner = model.corner_environment(environment(tmp_path))
    assert corner["vdd"] == 0.665 and corner["rscale"] == 1.2 and corner["name"] == "ss"


def test_corner_environment_missing_fails(tmp_path):
    with pytest.raises(model.ModelError, match="SIGNOFF_RSCALE is not set"):
        model.corner_environment(environment(tmp_path, SIGNOFF_RSCALE=None))


def test_corner_environment_garbled_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not a number"):
        model.corner_environment(environment(tmp_path, SIGNOFF_VDD="0.7V"))


def test_model_figures_from_the_typed_fit(tmp_path):
    # The typed ring reaches 6.25 GHz in band 3 and the loop is the one of the
    # model test, so the figures must land near a linear loop's 8 to 9 MHz.
    fit = typed_fit()
    include = tmp_path / "fit"
    include.mkdir()
    (include / "snepll_fit.svh").write_text(model.fit_text(fit, "the typed test parameters"))
    figures = model.model_figures(fit, include, tmp_path, 0.35)
    assert 2.0 < figures["lock_time_us"] < 4.0
    assert figures["lock_fallback_n20_us"] > figures["lock_normal_n20_us"]
    for mode in ("ta", "bypass"):
        assert 6.0 < figures[f"bw_{mode}_mhz"] < 12.0
        assert 0.3 < figures[f"peaking_{mode}_db"] < 2.0
        assert figures[f"vctrl_walk_{mode}_mv"] < 0.1
    assert figures["bw_classical_gap_pct"] < 10.0


def test_ta_delays_from_an_ideal_curve():
    # fast 40 ps and slow 160 ps: gain 4, and y = dt + 120 ps past the range
    table = [(-1000, -1120), (-40, -160), (0, 0), (40, 160), (1000, 1120)]
    fast, slow = model.ta_delays(table, 4.0)
    assert fast == pytest.approx(0.040) and slow == pytest.approx(0.160)
    assert model.ta_delays(list(reversed(table)), 4.0) == (fast, slow)


def test_ta_delays_take_the_knee_where_the_curve_turns_parallel():
    # The tt curve of the ta bench: slope 1.30 from 40 to 50 ps, then 1.002 and
    # 1.003 out to 200 ps, so the knee is 50 ps.
    side = [(2, 7.256), (10, 36.649), (20, 75.403), (40, 152.842), (50, 165.872), (100, 215.962), (200, 316.232)]
    table = [(-dt, -y) for dt, y in side] + [(0, 0.0)] + side
    fast, slow = model.ta_delays(table, 3.628)
    assert fast == pytest.approx(0.050) and slow == pytest.approx(0.165872)


def test_ta_delays_need_both_sides_past_the_knee():
    # The negative side reaches its line only at 100 ps, in either order of the sides.
    side = [(10, 40.0), (40, 160.0), (100, 220.0), (200, 320.0)]
    short = [(10, 40.0), (40, 150.0), (100, 220.0), (200, 320.0)]
    for ref_side, div_side in ((side, short), (short, side)):
        table = [(-dt, -y) for dt, y in div_side] + [(0, 0.0)] + ref_side
        fast, slow = model.ta_delays(table, 4.0)
        assert fast == pytest.approx(0.100) and slow == pytest.approx(0.220)


def test_ta_delays_follow_a_slow_drift_past_the_knee():
    # The ss curve of the model bench: y - dt grows from 161.18 ps at 60 ps to
    # 163.02 ps at 200 ps, slopes 1.02 and 1.01, while 50 to 60 ps has 2.33.
    side = [(10, 38.26), (50, 197.918), (60, 221.183), (100, 262.079), (200, 363.017)]
    table = [(-dt, -y) for dt, y in side] + [(0, 0.0)] + side
    fast, slow = model.ta_delays(table, 3.629)
    assert fast == pytest.approx(0.060) and slow == pytest.approx(0.221183)


def test_ta_delays_with_no_point_past_the_knee_fail():
    # ss-like: the knee near 62 ps and no sample between 50 and 200 ps
    side = [(10, 36.0), (50, 181.0), (200, 363.0)]
    table = [(-dt, -y) for dt, y in side] + [(0, 0.0)] + side
    with pytest.raises(model.ModelError, match="only at its far ends"):
        model.ta_delays(table, 3.63)


def test_ta_delays_without_gain_fail():
    with pytest.raises(model.ModelError, match="no chain delays"):
        model.ta_delays([(-1000, -1000), (0, 0), (1000, 1000)], 1.0)


# ------------------------------------------------------------------------------
# Saved fits
# ------------------------------------------------------------------------------

def saved_fit(tmp_path):
    corner = model.corner_environment(environment(tmp_path, SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25",
                                                  SIGNOFF_RSCALE="1.0", SIGNOFF_CSCALE="1.0"))
    path = tmp_path / "fit.json"
    path.write_text('{"corner": {"vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}, '
                    '"ring_survey_v": [0.2, 0.35, 0.5], "ring_survey_ghz": [[5.0, 5.6, 6.0]], '
                    f'"inputs_sha256": "{model.inputs_digest(corner)}"}}')
    return path, corner


def test_a_saved_fit_of_the_same_inputs_is_read(tmp_path):
    path, corner = saved_fit(tmp_path)
    fit = model.read_fit(path, corner)
    assert fit["corner"]["vdd"] == 0.7
    assert len(fit["ring_vctrl_v"]) == 2 * model.RING_PIECES + 3 and fit["ring_freq_ghz"][0][1] == 5.0


def test_a_saved_fit_of_another_corner_fails(tmp_path):
    path, corner = saved_fit(tmp_path)
    with pytest.raises(model.ModelError, match="another corner"):
        model.read_fit(path, dict(corner, rscale=1.2))


def test_a_saved_fit_of_another_netlist_fails(tmp_path):
    path, corner = saved_fit(tmp_path)
    corner["netlist"].write_text("* cells, one fin wider\n")
    with pytest.raises(model.ModelError, match="another header or netlist"):
        model.read_fit(path, corner)


def test_a_saved_fit_with_the_straight_ring_table_fails(tmp_path):
    path, corner = saved_fit(tmp_path)
    path.write_text(path.read_text().replace('"ring_survey_v": [0.2, 0.35, 0.5], ', ""))
    with pytest.raises(model.ModelError, match="no ring survey"):
        model.read_fit(path, corner)


def test_a_garbled_saved_fit_fails(tmp_path):
    path, corner = saved_fit(tmp_path)
    path.write_text('{"corner": {"vdd": 0.7,')
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_fit(path, corner)


# tracking path

def test_track_points_hold_the_preset_in_the_middle():
    points = model.track_points(0.7)
    assert points[0] == pytest.approx(0.1) and points[-1] == pytest.approx(0.6)
    assert points[len(points) // 2] == pytest.approx(0.35)


def test_track_ratios_against_the_preset():
    ratios = model.track_ratios([4.8, 5.3, 5.8, 6.4, 7.1, 7.9, 8.8])
    assert ratios[3] == 1.0
    assert ratios[0] == pytest.approx(0.75) and ratios[-1] == pytest.approx(1.375)


def test_track_ratios_falling_or_short_fail():
    with pytest.raises(model.ModelError, match="does not rise"):
        model.track_ratios([8.8, 7.9, 7.1, 6.4, 5.8, 5.3, 4.8])
    with pytest.raises(model.ModelError, match="not 7"):
        model.track_ratios([5.8, 6.4, 7.1])


def test_track_band_is_nearest_n_fref():
    rows = {3: [5.4, 6.25, 7.2], 4: [4.85, 5.6, 6.45]}
    assert model.track_band(rows, [0.2, 0.35, 0.5], 0.35) == 3
    rows = {3: [5.9, 6.9, 7.9], 4: [5.3, 6.2, 7.1]}
    assert model.track_band(rows, [0.2, 0.35, 0.5], 0.35) == 4


def test_fit_text_carries_the_tracking_path():
    fit = typed_fit()
    text = model.fit_text(fit, "a test")
    assert "localparam real TRACK_C_F" in text and "= 8e-11;" in text
    assert "TRACK_RATIO [7]" in text and "1.47}" in text


def test_track_values_from_known_figures():
    found = {"source_na": 2.0, "sink_na": 3.0, "gm_ns": 47.0, "offset_mv": -5.0, "integrator_pf": 80.0,
             "preset_ns": 500.0}
    values = model.track_values(found, 0.7, 0.1, 0.002)
    assert values["track_tail_a"] == pytest.approx(2.5e-9)
    assert values["track_gm_s"] == pytest.approx(47e-9)
    assert values["track_centre_v"] == pytest.approx(0.345)
    assert values["track_c_f"] == pytest.approx(80e-12)
    # 0.25 V to within 2 mV is ln(125) time constants
    assert values["track_preset_ns"] == pytest.approx(500.0 / 4.8283, rel=1e-4)


def test_track_values_with_a_dead_transconductor_fail():
    found = {"source_na": 2.0, "sink_na": 3.0, "gm_ns": -1.0, "offset_mv": 0.0, "integrator_pf": 80.0,
             "preset_ns": 500.0}
    with pytest.raises(model.ModelError, match="must be positive"):
        model.track_values(found, 0.7, 0.1, 0.002)


# ------------------------------------------------------------------------------
# Cold starts with the ring scaled
# ------------------------------------------------------------------------------

def scaled_run(lock_vctrl, vctrl, status=0x21, lock_ns=3100.0, lock=1, ta_en=1, band=0):
    return (f"lock_ns = {lock_ns}\nlock_vctrl = {lock_vctrl}\nvctrl = {vctrl}\nlock = {lock}\nband = {band}\n"
            f"ta_en = {ta_en}\nstatus = {status}\n")


def test_scaled_rings_are_the_slow_top_and_the_fast_bottom():
    assert model.SCALED_RINGS["slow_ring"] == (22, pytest.approx(0.97))
    assert model.SCALED_RINGS["fast_ring"] == (16, pytest.approx(1.03))


def test_slow_ring_margin_known_answer():
    figures = model.scaled_ring_margin("slow_ring", scaled_run(0.3000, 0.3100), 0.3325)
    assert figures["slow_ring_margin_mv"] == pytest.approx(67.5)
    assert figures["slow_ring_locked"] == 1
    assert figures["slow_ring_lock_us"] == pytest.approx(3.1)


def test_fast_ring_margin_known_answer():
    figures = model.scaled_ring_margin("fast_ring", scaled_run(0.3100, 0.3000, band=7), 0.3675)
    assert figures["fast_ring_margin_mv"] == pytest.approx(32.5)
    assert figures["fast_ring_band"] == 7
    assert figures["fast_ring_locked"] == 1
    assert not any(name.startswith("slow_ring") for name in figures)


def test_scaled_ring_margin_takes_the_larger_offset_in_either_order():
    first = model.scaled_ring_margin("slow_ring", scaled_run(0.4000, 0.3500), 0.3325)
    second = model.scaled_ring_margin("slow_ring", scaled_run(0.3500, 0.4000), 0.3325)
    assert first["slow_ring_margin_mv"] == pytest.approx(32.5)
    assert second["slow_ring_margin_mv"] == pytest.approx(32.5)


def test_scaled_ring_margin_is_the_same_either_side_of_the_centre():
    above = model.scaled_ring_margin("fast_ring", scaled_run(0.4125, 0.4125), 0.3325)
    below = model.scaled_ring_margin("fast_ring", scaled_run(0.2525, 0.2525), 0.3325)
    assert above["fast_ring_margin_mv"] == pytest.approx(20.0)
    assert below["fast_ring_margin_mv"] == pytest.approx(20.0)


def test_scaled_ring_outside_the_service_range_is_negative():
    figures = model.scaled_ring_margin("fast_ring", scaled_run(0.2250, 0.2230, band=7), 0.3325)
    assert figures["fast_ring_margin_mv"] == pytest.approx(-9.5)


@pytest.mark.parametrize("name", ["slow_ring", "fast_ring"])
@pytest.mark.parametrize("run", [scaled_run(0.3325, 0.3325, status=0x05, lock_ns=-1.0, lock=0, ta_en=0),
                                 scaled_run(0.3325, 0.3325, status=0x09, lock_ns=-1.0, lock=0, ta_en=0),
                                 scaled_run(0.3300, 0.3300, status=0x31, ta_en=0),
                                 scaled_run(0.3300, 0.3300, lock=0)])
def test_scaled_ring_without_a_normal_lock_fails(name, run):
    figures = model.scaled_ring_margin(name, run, 0.3325)
    assert figures[f"{name}_margin_mv"] == pytest.approx(-100.0)
    assert figures[f"{name}_locked"] == 0


def test_fast_ring_band_fail_at_the_centre_fails():
    # band_fail leaves the loop open with vctrl at its preset, right at the centre
    figures = model.scaled_ring_margin("fast_ring", scaled_run(0.3675, 0.3675, status=0x04, lock_ns=-1.0, lock=0,
                                                                ta_en=0, band=7), 0.3675)
    assert figures["fast_ring_margin_mv"] == pytest.approx(-100.0)
    assert figures["fast_ring_status"] == 4


def test_scaled_ring_missing_or_garbled_value_fails():
    with pytest.raises(model.ModelError, match="no lock_vctrl"):
        model.scaled_ring_margin("fast_ring", "lock_ns = 3100.0\nvctrl = 0.33\nlock = 1\nband = 0\nta_en = 1\n"
                                              "status = 33\n", 0.3325)
    with pytest.raises(model.ModelError, match="not a number"):
        model.scaled_ring_margin("slow_ring", scaled_run("0.3x", 0.33), 0.3325)
    with pytest.raises(model.ModelError, match="no status"):
        model.scaled_ring_margin("fast_ring", scaled_run(0.33, 0.33).replace("status", "stat"), 0.3325)


def test_scaled_rings_run_on_the_typed_fit(tmp_path):
    fit = typed_fit()
    include = tmp_path / "fit"
    include.mkdir()
    (include / "snepll_fit.svh").write_text(model.fit_text(fit, "the typed test parameters"))
    figures = model.scaled_ring_figures(include, tmp_path, 0.35)
    for name in ("slow_ring", "fast_ring"):
        assert figures[f"{name}_locked"] == 1
        offset = max(abs(figures[f"{name}_vctrl_v"] - 0.35), abs(figures[f"{name}_lock_vctrl_v"] - 0.35))
        assert figures[f"{name}_margin_mv"] == pytest.approx(100.0 - 1e3 * offset)
    assert (tmp_path / "run_slow_ring_n22.txt").exists() and (tmp_path / "run_fast_ring_n16.txt").exists()
