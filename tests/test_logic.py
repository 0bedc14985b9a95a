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
