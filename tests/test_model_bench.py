# ------------------------------------------------------------------------------
# test_model_bench.py    model bench fit file and figures
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from tools import transfer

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


def sweep(corner, peak=1.0):
    """Transfer lines of a loop whose gain is peak up to the corner and falls 20 dB/decade after it."""
    lines = []
    for f in (0.5, 1, 2, 4, 8, 16, 32):
        gain = peak if f <= corner else peak * corner / f
        lines.append(f"point {f} {gain:.6f}")
    return "\n".join(lines + ["in_window 1"])


def test_worst_bandwidth_has_the_least_margin():
    # About 5 MHz is 1 MHz from the 4 MHz limit, about 12 MHz is 2 MHz from 14.
    runs = {("ta", 16): sweep(3.6), ("ta", 20): sweep(8.5), ("ta", 22): sweep(8.5),
            ("bypass", 16): sweep(8.5, peak=1.2), ("bypass", 20): sweep(8.5), ("bypass", 22): sweep(8.5)}
    figures = model.bandwidth_figures(runs)
    assert figures["bw_ta_mhz"] == pytest.approx(figures["bw_ta_n16_mhz"])
    assert 4.5 < figures["bw_ta_n16_mhz"] < 5.5
    assert 11.5 < figures["bw_ta_n20_mhz"] < 12.5
    assert figures["peaking_bypass_db"] == pytest.approx(transfer.decibels(1.2))
    assert figures["peaking_ta_db"] == 0.0


def test_worst_bandwidth_either_order():
    # about 12.7 MHz against about 4.6 MHz: the low one has the least margin
    high, low = sweep(9.0), sweep(3.3)
    first = model.bandwidth_figures({("ta", 16): high, ("ta", 20): low, ("bypass", 20): low})
    second = model.bandwidth_figures({("ta", 16): low, ("ta", 20): high, ("bypass", 20): low})
    assert first["bw_ta_mhz"] == pytest.approx(second["bw_ta_mhz"])
    assert first["bw_ta_mhz"] < 5


def test_a_sweep_out_of_lock_fails():
    with pytest.raises(model.ModelError, match="lock window"):
        model.bandwidth_figures({("ta", 20): sweep(8.0).replace("in_window 1", "in_window 0"),
                                 ("bypass", 20): sweep(8.0)})


def test_missing_value_fails():
    with pytest.raises(model.ModelError, match="no lock_ns"):
        model.values("band = 3\n", ["lock_ns"])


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


def test_ta_delays_from_an_ideal_curve():
    # fast 40 ps and slow 160 ps: gain 4, and y = dt + 120 ps past the range
    table = [(-1000, -1120), (-40, -160), (0, 0), (40, 160), (1000, 1120)]
    fast, slow = model.ta_delays(table, 4.0)
    assert fast == pytest.approx(0.040) and slow == pytest.approx(0.160)
    assert model.ta_delays(list(reversed(table)), 4.0) == (fast, slow)


def test_ta_delays_without_gain_fail():
    with pytest.raises(model.ModelError, match="no chain delays"):
        model.ta_delays([(-1000, -1000), (0, 0), (1000, 1000)], 1.0)
