# ------------------------------------------------------------------------------
# test_outbuf_check.py    tests of the outbuf check arithmetic
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import outbuf_check as check  # noqa: E402


def wave():
    return check.read_table(CASES / "outbuf_wave.txt", ["time", "v(clk_t)", "v(clk_c)"])


# ------------------------------------------------------------------------------
# Crossings and duty
# ------------------------------------------------------------------------------

def test_crossings_of_known_trapezoid():
    table = wave()
    rises, falls = check.crossings(table["time"], table["v(clk_t)"], 0.35)
    assert rises == pytest.approx([15e-12, 115e-12, 215e-12], abs=1e-15)
    assert falls == pytest.approx([45e-12, 145e-12, 245e-12], abs=1e-15)


def test_duty_is_thirty_percent_and_complement_seventy():
    table = wave()
    assert check.duty_from_crossings(*check.crossings(table["time"], table["v(clk_t)"], 0.35)) == pytest.approx(0.30)
    assert check.duty_from_crossings(*check.crossings(table["time"], table["v(clk_c)"], 0.35)) == pytest.approx(0.70)


def test_duty_with_swapped_edges_reads_the_complement():
    rises, falls = [15e-12, 115e-12, 215e-12], [45e-12, 145e-12, 245e-12]
    assert check.duty_from_crossings(falls, rises) == pytest.approx(0.70)


def test_duty_needs_two_rising_edges():
    with pytest.raises(check.CheckError, match="two or more rising"):
        check.duty_from_crossings([15e-12], [45e-12])


def test_duty_refuses_a_missing_fall():
    with pytest.raises(check.CheckError, match="one falling crossing"):
        check.duty_from_crossings([0.0, 100e-12, 200e-12], [30e-12])


# ------------------------------------------------------------------------------
# Trim step and skew
# ------------------------------------------------------------------------------

def test_trim_step_known_answer_in_both_orders():
    duty = {0: 0.40, 16: 0.50, 31: 0.62}
    reverse = dict(reversed(list(duty.items())))
    for table in (duty, reverse):
        mean, smallest, largest = check.trim_steps(table)
        assert mean == pytest.approx(0.22 / 31)
        assert smallest == pytest.approx(0.10 / 16)
        assert largest == pytest.approx(0.12 / 15)


def test_trim_step_keeps_a_falling_sign():
    mean, smallest, _ = check.trim_steps({0: 0.60, 31: 0.40})
    assert mean == pytest.approx(-0.20 / 31)
    assert smallest < 0


def test_trim_step_needs_two_codes():
    with pytest.raises(check.CheckError):
        check.trim_steps({16: 0.5})


def test_skew_picks_the_worse_edge_pair_in_both_orders():
    early, late = [0.0, 100e-12], [2e-12, 102e-12]
    falls, rises = [50e-12, 150e-12], [45e-12, 145e-12]
    assert check.crossing_skew(early, falls, rises, late) == pytest.approx(-5e-12)
    assert check.crossing_skew(falls, early, late, rises) == pytest.approx(-5e-12)
    assert check.crossing_skew(early, falls, [52e-12, 152e-12], [1e-12, 101e-12]) == pytest.approx(2e-12)


def test_skew_of_exact_complement_is_zero():
    table = wave()
    true = check.crossings(table["time"], table["v(clk_t)"], 0.35)
    comp = check.crossings(table["time"], table["v(clk_c)"], 0.35)
    assert check.crossing_skew(*true, *comp) == pytest.approx(0.0, abs=1e-16)


def test_skew_needs_both_outputs():
    with pytest.raises(check.CheckError, match="both outputs"):
        check.crossing_skew([0.0], [50e-12], [], [])


# ------------------------------------------------------------------------------
# Comparator levels and ngspice output
# ------------------------------------------------------------------------------

def test_decision_levels():
    assert check.decision(0.69, 0.7) == 1
    assert check.decision(0.02, 0.7) == 0
    with pytest.raises(check.CheckError, match="not a logic level"):
        check.decision(0.35, 0.7)


def test_garbled_table_fails():
    with pytest.raises(check.CheckError, match="line 3"):
        check.read_table(CASES / "outbuf_garbled.txt", ["time", "v(clk_t)"])


def test_missing_table_and_column_fail():
    with pytest.raises(check.CheckError, match="no waveform file"):
        check.read_table(CASES / "outbuf_absent.txt", ["time"])
    with pytest.raises(check.CheckError, match="lacks v\\(ring\\)"):
        check.read_table(CASES / "outbuf_wave.txt", ["time", "v(ring)"])


def test_measure_reads_value_and_refuses_failed_or_missing():
    log = (CASES / "outbuf_meas.log").read_text()
    assert check.measure(log, "ibuf") == pytest.approx(-2.66124e-4)
    with pytest.raises(check.ngspice.SimulationError, match="first gave no value"):
        check.measure(log, "first")
    with pytest.raises(check.ngspice.SimulationError, match="second gave no value"):
        check.measure(log, "second")


def test_garbled_measure_fails():
    with pytest.raises(check.ngspice.SimulationError, match="ibuf is not a number"):
        check.measure("ibuf                =  ************ from=  1.6e-09 to=  3.2e-09\n", "ibuf")


# ------------------------------------------------------------------------------
# Corners and runs
# ------------------------------------------------------------------------------

def corner(name):
    return {**check.corners.all_corners()[name], "name": name, "models": Path("/kit/7nm_SS.pm")}


def test_header_takes_the_corner_from_the_corner_source(tmp_path):
    for name, scale in (("ss", 1.2), ("ss_plow", 0.8)):
        lines = check.header("title", corner(name), tmp_path, ("dutydet",))
        assert ".include /kit/7nm_SS.pm" in lines
        assert f".param vdd=0.665 rscale={scale} cscale={scale} cwire=1.5e-16" in lines
        assert ".temp 125.0" in lines


def test_source_duties_known_answer(fake_ngspice):
    folder = fake_ngspice(CASES / "outbuf_preset.log", CASES / "outbuf_preset_wave.txt", "preset")
    duty_t, duty_c, mean_t, mean_c, cpu = check.source_duties(corner("tt"), folder, (112e-12, 48e-12), "preset")
    assert duty_t == pytest.approx(0.30)
    assert duty_c == pytest.approx(0.70)
    assert (mean_t, mean_c) == pytest.approx((0.21, 0.49))
    assert cpu >= 0


def test_aborted_run_fails_despite_exit_code_zero(fake_ngspice):
    folder = fake_ngspice(CASES / "outbuf_aborted.log", CASES / "outbuf_preset_wave.txt", "preset")
    with pytest.raises(check.ngspice.SimulationError, match="Timestep too small"):
        check.source_duties(corner("tt"), folder, (112e-12, 48e-12), "preset")


def test_run_without_a_waveform_file_fails(fake_ngspice):
    folder = fake_ngspice(CASES / "outbuf_preset.log")
    with pytest.raises(check.CheckError, match="no waveform file"):
        check.source_duties(corner("tt"), folder, (112e-12, 48e-12), "preset")
