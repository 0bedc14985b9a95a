# ------------------------------------------------------------------------------
# test_logic.py    logic bench result parsing and counting
# ------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "tests" / "cases" / "snepll_fit.svh"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

PASSING = """case cold
check pass lock reached
figure lock_us 2.9600
check pass ring at N fref within 0.1%
checks = 2
failed = 0
- logic_cases.sv:600: Verilog $finish
"""

FAILING = """case reference_ta
check pass locked with the TA
figure ring_moved_pct 1.7000
check FAIL ring moved under 1.5% in the gap
check FAIL same band
checks = 3
failed = 2
- logic_cases.sv:600: Verilog $finish
"""

RESET = """reset_edges = 193
reset_unknowns = 3
reset_wrong = 1
"""


# ------------------------------------------------------------------------------
# Case output
# ------------------------------------------------------------------------------

def test_passing_case():
    result = logic.case_result(PASSING)
    assert result["checks"] == 2 and result["failed"] == 0 and result["misses"] == []
    assert result["figures"] == {"lock_us": 2.96}


def test_failing_case_names_its_misses():
    result = logic.case_result(FAILING)
    assert result["checks"] == 3 and result["failed"] == 2
    assert result["misses"] == ["ring moved under 1.5% in the gap", "same band"]
    assert result["figures"]["ring_moved_pct"] == 1.7
    assert "FAIL" in logic.case_line("reference_stop_ta", result)


@pytest.mark.parametrize("text", [
    PASSING.replace("failed = 0\n", ""),
    PASSING.replace("checks = 2", "checks = two"),
    PASSING.replace("failed = 0", "failed = 1"),
    PASSING.replace("checks = 2", "checks = 3"),
    PASSING + "failed = 0\n",
    PASSING.replace("check pass lock reached", "check maybe lock reached"),
    PASSING.replace("figure lock_us 2.9600", "figure lock_us nan?"),
    PASSING.replace("- logic_cases.sv:600: Verilog $finish\n", ""),
    "case cold\nchecks = 0\nfailed = 0\n$finish\n",
    "",
])
def test_garbled_or_missing_case_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.case_result(text)


# ------------------------------------------------------------------------------
# Reset test and summary
# ------------------------------------------------------------------------------

def test_reset_counts():
    assert logic.reset_result(RESET) == {"edges": 193, "unknowns": 3, "wrong": 1}


@pytest.mark.parametrize("text", [
    RESET.replace("reset_unknowns = 3\n", ""),
    RESET.replace("reset_unknowns = 3", "reset_unknowns = x"),
    RESET.replace("reset_edges = 193", "reset_edges = 0"),
    RESET.replace("reset_wrong = 1\n", ""),
])
def test_garbled_or_missing_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_result(text)


def test_summary_counts_failed_checks_and_cases():
    results = {"cold_n20": logic.case_result(PASSING), "reference_stop_ta": logic.case_result(FAILING)}
    reset = logic.reset_result(RESET)
    assert logic.summary(results, reset) == {"failures": 3, "cases": 3, "reset_unknowns": 3}
    clean = {"cold_n20": logic.case_result(PASSING)}
    assert logic.summary(clean, {"edges": 10, "unknowns": 0, "wrong": 0}) == {
        "failures": 0, "cases": 2, "reset_unknowns": 0}


# ------------------------------------------------------------------------------
# Fit variants and scales
# ------------------------------------------------------------------------------

def test_variant_replaces_one_parameter():
    text = FIT.read_text()
    changed = logic.variant_text(text, {"DUTY_OFFSET_PCT": "3.0"})
    assert logic.numbers(changed, "DUTY_OFFSET_PCT") == [3.0]
    assert logic.numbers(changed, "DUTY_STEP_PCT") == logic.numbers(text, "DUTY_STEP_PCT")
    with pytest.raises(logic.LogicError):
        logic.variant_text(text, {"NO_SUCH_PARAMETER": "1.0"})


def test_scales_from_a_known_table():
    text = ("localparam real LF_PRESET_V = 0.35;\n"
            "localparam real RING_VCTRL_V [2] = '{0.2, 0.5};\n"
            "localparam real RING_FREQ_GHZ [8][2] = '{" + ", ".join(
                f"'{{{8.0 - band - 0.5:.1f}, {8.0 - band + 0.5:.1f}}}" for band in range(8)) + "};\n")
    centre = logic.centre_frequencies(text)
    assert centre == pytest.approx([8.0 - band for band in range(8)], abs=1e-9)

    # 6.25 GHz lies between 7 and 6 GHz, midway at sqrt(42)
    assert logic.scale_for("midway", 20, text) == pytest.approx(6.25 / 42 ** 0.5)
    # 5.0 GHz against the slowest band at 1 GHz
    assert logic.scale_for("slow_edge", 16, text) == pytest.approx(0.9975 * 5.0)
    with pytest.raises(logic.LogicError):
        logic.scale_for("midway", 40, text)


def test_track_centre_scale_from_a_known_table():
    # At 0.38 V band 2 runs at 6.1 GHz, the nearest to 6.25 GHz.
    text = ("localparam real LF_PRESET_V = 0.35;\n"
            "localparam real TRACK_CENTRE_V = 0.38;\n"
            "localparam real RING_VCTRL_V [2] = '{0.2, 0.5};\n"
            "localparam real RING_FREQ_GHZ [8][2] = '{" + ", ".join(
                f"'{{{8.0 - band - 0.5:.1f}, {8.0 - band + 0.5:.1f}}}" for band in range(8)) + "};\n")
    assert logic.centre_frequencies(text, "TRACK_CENTRE_V")[2] == pytest.approx(6.1)
    assert logic.scale_for("track_centre", 20, text) == pytest.approx(6.25 / 6.1)
    with pytest.raises(logic.LogicError):
        logic.scale_for("track_centre", 20, text.replace("TRACK_CENTRE_V", "OTHER_V"))


def test_fast_tracking_divides_the_fit_integrator():
    text = FIT.read_text()
    changes = logic.variant_changes("fast_tracking", text)
    assert float(changes["TRACK_C_F"]) == pytest.approx(logic.numbers(text, "TRACK_C_F")[0] / logic.TRACK_SPEED_UP)
    assert logic.variant_changes("comparator_offset", text) == {"DUTY_OFFSET_PCT": "3.0"}


# ------------------------------------------------------------------------------
# Predicted band
# ------------------------------------------------------------------------------

def geometric_fit(track_at_preset=1.0):
    """Bands 10% apart from 8 GHz at the preset vctrl, and vtrack's ratio at its preset."""
    rows = ", ".join(f"'{{{8.0 * 0.9 ** band * 0.9:.6f}, {8.0 * 0.9 ** band:.6f}, {8.0 * 0.9 ** band * 1.1:.6f}}}"
                     for band in range(8))
    return ("localparam real LF_PRESET_V = 0.35;\n"
            "localparam real RING_VCTRL_V [3] = '{0.2, 0.35, 0.5};\n"
            f"localparam real RING_FREQ_GHZ [8][3] = '{{{rows}}};\n"
            "localparam real TRACK_PRESET_V = 0.35;\n"
            "localparam real TRACK_V [3] = '{0.1, 0.35, 0.6};\n"
            f"localparam real TRACK_RATIO [3] = '{{0.8, {track_at_preset}, 1.3}};\n")


def test_gate_counts_hold_both_whole_counts():
    assert logic.gate_counts(128, 1.0) == {128}
    assert logic.gate_counts(32, 0.99) == {31, 32}
    assert logic.gate_counts(128, 1.05) == {134, 135}


def test_predicted_band_keeps_the_faster_when_it_is_nearer():
    # 5.0 GHz: band 4 (5.249 GHz) 6 or 7 counts over, band 5 (4.724 GHz) 7 or 8 under
    assert logic.predicted_bands(geometric_fit(), 16, 1.0) == [4]


def test_predicted_band_takes_the_slower_when_it_is_nearer():
    # 6.25 GHz: the search stops at band 2 (6.48 GHz, 4 or 5 counts over);
    # with the ring 3.5% short of 6.25 GHz in band 3 the slower is nearer.
    assert logic.predicted_bands(geometric_fit(), 20, 1.0) == [2]
    scale = 0.965 * 6.25 / (8.0 * 0.9 ** 3)
    assert logic.predicted_bands(geometric_fit(), 20, scale) == [3]


def test_predicted_band_at_the_slow_edge():
    # The slowest band 0.25% short: the search may end on band 6 or 7, and
    # the neighbour count of 6 and 7 keeps 7.
    scale = 0.9975 * 5.0 / (8.0 * 0.9 ** 7)
    assert logic.predicted_bands(geometric_fit(), 16, scale) == [7]


def test_predicted_bands_midway_hold_both():
    # Geometric middle of bands 2 and 3: errors of 6 or 7 counts either side
    scale = 6.25 / (8.0 * 0.9 ** 2.5)
    assert logic.predicted_bands(geometric_fit(), 20, scale) == [2, 3]


def test_predicted_band_follows_vtrack_at_its_preset():
    # The ring 10% slower at the preset vtrack moves 6.25 GHz from band 2 to band 1.
    assert logic.predicted_bands(geometric_fit(0.9), 20, 1.0) == [1]


def test_typed_fit_predictions():
    text = FIT.read_text()
    assert logic.predicted_bands(text, 16, 1.0) == [5]
    assert logic.predicted_bands(text, 20, 1.0) == [3]
    assert logic.predicted_bands(text, 22, 1.0) == [2]
    assert logic.predicted_bands(text, 16, logic.scale_for("slow_edge", 16, text)) == [7]
    assert logic.predicted_bands(text, 20, logic.scale_for("above_slower", 20, text)) == [4]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("TRACK_PRESET_V", "OTHER_V"),
    lambda text: text.replace("RING_FREQ_GHZ [8][3] = '{'{", "RING_FREQ_GHZ [8][3] = '{'{1.0, "),
    lambda text: text.replace("TRACK_RATIO [3] = '{0.8, ", "TRACK_RATIO [3] = '{"),
])
def test_garbled_fit_stops_the_prediction(change):
    with pytest.raises(logic.LogicError):
        logic.predicted_bands(change(geometric_fit()), 20, 1.0)


def test_every_cold_lock_is_a_case_with_its_ratio():
    cases = {name: arguments for name, _, _, arguments in logic.CASES}
    for name, ratio in logic.COLD_LOCKS.items():
        assert name in cases
        assert cases[name].get("n", ratio) == ratio


def test_unreachable_target_is_no_prediction():
    with pytest.raises(logic.LogicError):
        logic.predicted_bands(geometric_fit(), 22, 0.6)


def test_above_slower_scale_from_a_known_table():
    # 6.25 GHz: band 3 (5.832 GHz) is the fastest band short of it.
    assert logic.scale_for("above_slower", 20, geometric_fit()) == pytest.approx(0.965 * 6.25 / 5.832)
    with pytest.raises(logic.LogicError):
        logic.scale_for("above_slower", 40, geometric_fit())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_missing_tool_stops_the_bench(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          timeout=60, env={"PATH": str(empty), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert done.returncode != 0
    assert "is not installed" in done.stderr
    assert "failures =" not in done.stdout


# ------------------------------------------------------------------------------
# Fit at ff
# ------------------------------------------------------------------------------

copy_spec = importlib.util.spec_from_file_location("copy_fit", ROOT / "tools" / "copy_fit.py")
copy_fit = importlib.util.module_from_spec(copy_spec)
copy_spec.loader.exec_module(copy_fit)

MODEL_FIT = """// ------------------------------------------------------------------------------
// snepll_fit.svh    model parameters fitted at one corner
// ------------------------------------------------------------------------------
// Generated by benches/model.py from
//   runs at ff (0.735 V, -40 C, rscale 0.8, cscale 0.8) of
//   /somewhere/build/fit_ff/spec/model/ff/cells.spice; ring bands 3, 4
//   measured
// Do not edit.

localparam real TICK_NS              = 0.005;
localparam real LF_PRESET_V          = 0.3675;
"""


def test_copied_fit_names_its_generator_and_commit():
    text = copy_fit.case_text(MODEL_FIT, "ff", "93bf035", "snepll_fit_ff.svh")
    header, body = text.split("\n\nlocalparam", 1)
    assert "snepll_fit_ff.svh    model parameters fitted at ff" in header
    assert "tools/copy_fit.py" in header and "commit 93bf035" in header
    assert "(0.735 V, -40 C, rscale 0.8, cscale 0.8)" in " ".join(line[3:] for line in header.splitlines())
    assert "ring bands 3, 4 measured." in " ".join(line[3:] for line in header.splitlines())
    assert "/somewhere" not in text
    assert "localparam" + body == MODEL_FIT[MODEL_FIT.index("localparam"):]


@pytest.mark.parametrize("text, corner, commit", [
    (MODEL_FIT, "tt", "93bf035"),
    (MODEL_FIT, "ff", "HEAD"),
    (MODEL_FIT.replace("benches/model.py", "hand"), "ff", "93bf035"),
    (MODEL_FIT[:MODEL_FIT.index("localparam")], "ff", "93bf035"),
    ("", "ff", "93bf035"),
])
def test_copy_of_a_wrong_fit_fails(text, corner, commit):
    with pytest.raises(copy_fit.FitError):
        copy_fit.case_text(text, corner, commit, "snepll_fit_ff.svh")


def test_committed_ff_fit_is_a_copy_of_a_model_bench_fit():
    text = logic.FIT_FF.read_text()
    assert "Generated by tools/copy_fit.py" in text and "CORNER=ff on commit" in text
    assert "runs at ff (0.735 V, -40 C" in text.replace("\n// ", " ")
    # Every band of the fit is faster at ff than the typed tt table.
    ff, typed = logic.centre_frequencies(text), logic.centre_frequencies(FIT.read_text())
    assert len(ff) == 8 and all(fast > slow for fast, slow in zip(ff, typed))


def test_ff_variants_start_from_the_ff_fit():
    assert logic.base_fit("ff_fit", "typed", "fitted") == "fitted"
    assert logic.base_fit("typical", "typed", "fitted") == "typed"
    assert {variant for _, variant, _, _ in logic.CASES} >= logic.FF_VARIANTS


def test_every_case_is_run_by_the_testbench():
    text = (ROOT / "benches" / "logic" / "logic_cases.sv").read_text()
    for _, _, case, _ in logic.CASES:
        assert f'"{case}":' in text, case
