# ------------------------------------------------------------------------------
# test_duty.py    duty bench arithmetic, search replay and model line
# ------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import duty  # noqa: E402
from tools.measure import MeasureError, read_wrdata  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

VDD = 0.7
PERIOD = 100e-12
EDGE = 10e-12


def clock(times, high, delay=0.0, period=PERIOD):
    """Trapezoid from 0 to VDD whose half-supply crossings are high apart, rising at delay."""
    phase = (np.asarray(times) - delay + EDGE / 2) % period
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rising - falling)


def pair(times, high):
    """clk_t high for high, clk_c its complement, crossing with it."""
    clk_t = clock(times, high)
    return clk_t, VDD - clk_t


# ------------------------------------------------------------------------------
# Duty of one period
# ------------------------------------------------------------------------------

def test_duty_of_known_pair_and_its_swap():
    times = np.arange(0, 300e-12, 0.5e-12)
    clk_t, clk_c = pair(times, 40e-12)
    found = duty.code_figures(times, clk_t, clk_c, 120e-12, PERIOD, VDD)
    assert found["duty"] == pytest.approx(0.40, abs=1e-6)
    assert found["duty_t"] == pytest.approx(0.40, abs=1e-6)
    assert found["duty_c"] == pytest.approx(0.60, abs=1e-6)
    assert found["mean_t"] == pytest.approx(0.40 * VDD, abs=1e-4)
    assert found["mean_c"] == pytest.approx(0.60 * VDD, abs=1e-4)
    assert found["fall_at"] == pytest.approx(40e-12, abs=1e-15)
    swapped = duty.code_figures(times, clk_c, clk_t, 120e-12, PERIOD, VDD)
    assert swapped["duty"] == pytest.approx(0.60, abs=1e-6)


def test_duty_is_timed_at_the_pair_crossings():
    # clk_c late by 6 ps: the pair crosses 3 ps later on each edge, and the
    # differential duty stays 40% while the single-ended one does too.
    times = np.arange(0, 300e-12, 0.5e-12)
    clk_t = clock(times, 40e-12)
    clk_c = VDD - clock(times, 46e-12)
    found = duty.code_figures(times, clk_t, clk_c, 120e-12, PERIOD, VDD)
    assert found["duty"] == pytest.approx(0.43, abs=1e-6)
    assert found["duty_t"] == pytest.approx(0.40, abs=1e-6)


def test_window_starting_on_a_crossing():
    times = np.arange(0, 400e-12, 0.5e-12)
    clk_t, clk_c = pair(times, 40e-12)
    for start in (140e-12, 200e-12):
        assert duty.code_figures(times, clk_t, clk_c, start, PERIOD, VDD)["duty"] == pytest.approx(0.40, abs=1e-6)


def test_duty_at_the_wrong_period_fails():
    times = np.arange(0, 500e-12, 0.5e-12)
    clk_t, clk_c = pair(times, 40e-12)
    with pytest.raises(MeasureError, match="one rising and one falling"):
        duty.code_figures(times, clk_t, clk_c, 120e-12, 2 * PERIOD, VDD)


def test_stuck_output_fails():
    times = np.arange(0, 300e-12, 0.5e-12)
    with pytest.raises(MeasureError, match="got 0 and 0"):
        duty.high_share(times, np.full(times.shape, 0.1), 100e-12, PERIOD)


def test_window_outside_the_run_fails():
    times = np.arange(0, 150e-12, 0.5e-12)
    clk_t, clk_c = pair(times, 40e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        duty.code_figures(times, clk_t, clk_c, 100e-12, PERIOD, VDD)


# ------------------------------------------------------------------------------
# Every code from one run
# ------------------------------------------------------------------------------

def code_run(high_of_code, settle=1):
    """Waves of a run that holds code k for settle + 1 periods with clk_t high for high_of_code(k)."""
    times = np.arange(0, duty.code_start(duty.CODES, PERIOD, settle) + PERIOD / 4 + 2e-12, 0.5e-12)
    clk_t = np.zeros(times.shape)
    for code in range(duty.CODES):
        # the buffer answers a new code half a period after its bits change
        inside = times >= duty.code_start(code, PERIOD, settle) + 0.5 * PERIOD
        clk_t[inside] = clock(times[inside], high_of_code(code))
    return {"time": times, "v(clk_t)": clk_t, "v(clk_c)": VDD - clk_t}


def test_code_table_reads_each_code():
    waves = code_run(lambda code: (30 + 0.5 * code) * 1e-12)
    table = duty.code_table(waves, VDD, PERIOD)
    assert table[0]["duty"] == pytest.approx(0.300, abs=1e-6)
    assert table[16]["duty"] == pytest.approx(0.380, abs=1e-6)
    assert table[31]["duty"] == pytest.approx(0.455, abs=1e-6)
    smallest, largest = duty.trim_steps({code: row["duty"] for code, row in table.items()})
    assert smallest == pytest.approx(0.005, abs=1e-6)
    assert largest == pytest.approx(0.005, abs=1e-6)


def test_code_table_refuses_a_missing_column():
    waves = code_run(lambda code: 40e-12)
    del waves["v(clk_c)"]
    with pytest.raises(MeasureError, match="clk_c"):
        duty.code_table(waves, VDD, PERIOD)


def test_garbled_and_missing_waveform_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        read_wrdata(CASES / "duty_codes_garbled.txt")
    with pytest.raises(MeasureError, match="no waveform"):
        read_wrdata(tmp_path / "duty_codes.txt")


def test_trim_steps_in_both_orders():
    duties = {0: 0.40, 1: 0.41, 2: 0.43, 3: 0.44}
    for table in (duties, dict(reversed(list(duties.items())))):
        smallest, largest = duty.trim_steps(table)
        assert smallest == pytest.approx(0.01)
        assert largest == pytest.approx(0.02)


def test_trim_steps_refuse_a_gap():
    with pytest.raises(MeasureError):
        duty.trim_steps({0: 0.40, 2: 0.42})


# ------------------------------------------------------------------------------
# Worst seed
# ------------------------------------------------------------------------------

def test_worst_picks_the_largest_magnitude_in_both_orders():
    errors = {(3, 6.25): 0.004, (7, 6.875): -0.009, (9, 6.25): 0.006}
    for table in (errors, dict(reversed(list(errors.items())))):
        assert duty.worst(table) == (-0.009, (7, 6.875))


def test_summary_names_the_worst_seeds():
    def result(seed, untrimmed, trimmed):
        row = {"duty_t": 0.5}
        return {"seed": seed, "frequency_ghz": 6.25, "untrimmed": untrimmed, "trimmed": trimmed, "final": 18,
                "table": {18: row}, "step_min": 0.002, "step_max": 0.009, "preset_error": 1e-4,
                "resolve": 30e-12, "retries": 0}
    for results in ([result(4, 0.03, 0.001), result(11, -0.01, -0.004)],
                    [result(11, -0.01, -0.004), result(4, 0.03, 0.001)]):
        figures = duty.summary(results)
        assert figures["trimmed_error_pct"] == pytest.approx(0.4)
        assert figures["trimmed_worst_seed"] == 11
        assert figures["untrimmed_error_pct"] == pytest.approx(3.0)
        assert figures["untrimmed_worst_seed"] == 4


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        duty.worst({})


# ------------------------------------------------------------------------------
# Decisions and presets
# ------------------------------------------------------------------------------

def test_decision_levels():
    assert duty.decision(0.69, VDD) == 1
    assert duty.decision(0.01, VDD) == 0
    with pytest.raises(MeasureError, match="not a logic level"):
        duty.decision(0.35, VDD)
    with pytest.raises(MeasureError, match="outside the supply"):
        duty.decision(1.5, VDD)


def test_first_node_starts_follow_the_ripple():
    figures = {"mean_t": 0.35, "mean_c": 0.35, "duty_t": 0.5, "duty_c": 0.5, "fall_at": 73e-12, "rise_at": 72e-12}
    start_t, start_c = duty.first_node_starts(figures, 160e-12, VDD, 3e-9)
    assert start_t == pytest.approx(0.35 - 0.35 / 3e-9 * 33e-12)
    assert start_c == pytest.approx(0.35 + 0.35 / 3e-9 * 32e-12)


def test_filter_constant_from_the_cell():
    text = (ROOT / "tests" / "cases" / "duty_dutydet.spice").read_text()
    assert duty.filter_constant(text, 1.2, 0.8, 0.15e-15) == pytest.approx(120e3 * (24e-15 + 0.15e-15))
    with pytest.raises(MeasureError, match="R1"):
        duty.filter_constant(text.replace("{100k*rscale}", "100k"), 1.0, 1.0, 0.0)
    with pytest.raises(MeasureError, match="no dutydet"):
        duty.filter_constant("* empty\n", 1.0, 1.0, 0.0)


# ------------------------------------------------------------------------------
# Search replay through the RTL
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def replay_binary(tmp_path_factory):
    return duty.compile_replay(tmp_path_factory.mktemp("replay"))


def test_replay_of_a_known_table(replay_binary, tmp_path):
    # Straight, cmp_out is high from code 20 up, so the first pass keeps 19.
    # Swapped, the raw output is high below code 22, so the second keeps 21.
    asked = []

    def decide(code, swap):
        asked.append((code, swap))
        return int(code >= 20) if swap == 0 else int(code < 22)

    final, first, decisions = duty.search(replay_binary, decide, tmp_path / "table.txt")
    assert (first, final) == (19, 20)
    assert len(asked) == 10
    assert asked[0] == (16, 0) and asked[5] == (16, 1)


def test_replay_rounds_the_mean_up(replay_binary, tmp_path):
    final, first, _ = duty.search(replay_binary, lambda code, swap: int(code >= 20) if swap == 0 else int(code < 23),
                                  tmp_path / "table.txt")
    assert (first, final) == (19, 21)


def test_replay_output_must_be_read():
    assert duty.replay_result("decision trim=16 swap=0 out=1\nneed trim=24 swap=0\n") == ("need", 24, 0)
    assert duty.replay_result("final trim=20 first=19\n") == ("final", 20, 19)
    with pytest.raises(MeasureError, match="neither"):
        duty.replay_result("")
    with pytest.raises(MeasureError, match="replay error"):
        duty.replay_result("replay error: no trim_done after 2000 cycles\n")
    with pytest.raises(MeasureError, match="not a bit"):
        duty.table_text({(16, 0): 2})


# ------------------------------------------------------------------------------
# Model line
# ------------------------------------------------------------------------------

def test_duty_line_known_answer():
    differences = {code: -2.0 + 1.2 * (code - 16) for code in range(32)}
    assert model.duty_line(differences) == pytest.approx({"duty_difference_pct": -2.0, "duty_step_pct": 1.2})


def test_duty_line_refuses_a_falling_duty_and_a_missing_preset():
    with pytest.raises(model.ModelError, match="falls"):
        model.duty_line({code: -0.5 * code for code in range(32)})
    with pytest.raises(model.ModelError, match="preset"):
        model.duty_line({0: -1.0, 31: 1.0})
