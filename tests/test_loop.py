# ------------------------------------------------------------------------------
# test_loop.py    known answers for the loop bench's own arithmetic
# ------------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import measure

SPEC = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)
CASES = Path(__file__).parent / "cases"


# preset start

def test_preset_solve_lands_on_the_lock_point():
    def carried(start):
        return 0.35 + 0.93 * (start - 0.35) + 0.0013
    vstart, share = loop.preset_solve(0.3685, carried(0.3685), carried(0.4185), 0.05)
    assert carried(vstart) == pytest.approx(0.3685, abs=1e-9)
    assert share == pytest.approx(0.07, abs=1e-9)


def test_preset_solve_refuses_a_preset_that_inverts_or_holds():
    with pytest.raises(measure.MeasureError):
        loop.preset_solve(0.3, 0.31, 0.30, 0.05)
    with pytest.raises(measure.MeasureError):
        loop.preset_solve(0.3, 0.31, 0.31, 0.05)


# band choice

def rings(frequencies):
    asked = []

    def frequency(band):
        asked.append(band)
        return frequencies[band]
    return frequency, asked


def test_walks_to_slower_band_when_fast():
    frequency, _ = rings({band: 9.6e9 / 1.11 ** band for band in range(8)})
    band, _ = loop.choose_band(frequency, 6.25e9)
    assert band == 4


def test_walks_to_faster_band_when_slow():
    frequency, asked = rings({band: 9.6e9 / 1.11 ** band for band in range(8)})
    band, _ = loop.choose_band(frequency, 8.5e9)
    assert band == 1
    assert asked == [3, 2, 1, 0]


def test_nearest_band_wins_either_side():
    above, _ = rings({3: 6.40e9, 4: 5.80e9})
    below, _ = rings({3: 6.10e9, 2: 6.90e9})
    assert loop.choose_band(above, 6.25e9)[0] == 3
    assert loop.choose_band(below, 6.25e9)[0] == 3


# fit and lock point

def test_quadratic_recovers_its_coefficients():
    curve = lambda v: 6e9 + 4e9 * (v - 0.35) - 2e9 * (v - 0.35) ** 2
    fit = loop.quadratic([(v, curve(v)) for v in (0.40, 0.30, 0.35)])
    assert fit[0] == pytest.approx(0.35)
    assert fit[1:] == pytest.approx((6e9, 4e9, -2e9), rel=1e-6)


def test_lock_point_and_gain():
    vlock, gain = loop.lock_point((0.35, 6e9, 4e9, 0.0), 6.25e9, 0.2, 0.5)
    assert vlock == pytest.approx(0.4125)
    assert gain == pytest.approx(4e9)


def test_lock_point_outside_window_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_point((0.35, 6e9, 4e9, 0.0), 7.0e9, 0.2, 0.5)


def test_falling_gain_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_point((0.35, 6e9, -4e9, 0.0), 5.9e9, 0.2, 0.5)


def test_repeated_point_fails():
    with pytest.raises(measure.MeasureError):
        loop.quadratic([(0.3, 1.0), (0.3, 1.0), (0.4, 2.0)])


# reference and start

TRANSISTOR = loop.writes(3, loop.preset_wait(2.2e3, 3.5e-12), loop.BYPASS_MODE)
SETTLING = loop.writes(3, 0)


def test_ta_write_follows_the_bypass_cycles():
    schedule = TRANSISTOR + [loop.ta_write(TRANSISTOR)]
    assert loop.first_compared(schedule) == loop.first_compared(TRANSISTOR) == TRANSISTOR[-1][0] + 1
    assert loop.pump_on_time(schedule) == loop.pump_on_time(TRANSISTOR)
    cycle, address, data = schedule[-1]
    assert address == loop.CTRL and data & loop.TA_EN and data & loop.PUMP_EN and not data & loop.CP_HI
    # the TA turns on at the falling edge after its write, before compared edge BYPASS_CYCLES
    assert cycle + 1 == loop.first_compared(schedule) + loop.BYPASS_CYCLES
    assert all(not data & loop.TA_EN and data & loop.CP_HI for _, address, data in TRANSISTOR if address == loop.CTRL)


def test_a_schedule_without_pump_on_fails():
    with pytest.raises(measure.MeasureError):
        loop.first_compared([(1, loop.BAND, 3), (2, loop.CTRL, loop.TA_MODE)])


def test_shift_makes_the_wanted_error():
    period = 1 / loop.FREF
    for natural in (80e-12, -1.2e-9, 1.5e-9):
        shift = loop.shift_for(natural, 50e-12)
        assert abs(shift) <= period / 2
        assert (natural - shift - 50e-12) / period == pytest.approx(round((natural - shift - 50e-12) / period), abs=1e-9)


def test_reference_edges_follow_their_stages():
    plain = loop.reference_edges(20)
    moved = loop.reference_edges(20, [(3, 30e-12), (15, -40e-12)])
    assert moved[:3] == plain[:3]
    assert np.allclose(np.subtract(moved[3:15], plain[3:15]), 30e-12)
    assert np.allclose(np.subtract(moved[15:], plain[15:]), -40e-12)


def test_stimulus_times_rise_and_writes_land_between_edges():
    for schedule in (SETTLING, TRANSISTOR):
        for stages in ((), [(3, 1.5e-9), (loop.first_compared(schedule) - 1, -1.5e-9)]):
            edges = loop.reference_edges(40, stages)
            lines = loop.stimulus(schedule, edges).strip().splitlines()
            times = [float(line.split()[0]) for line in lines]
            assert times == sorted(times) and len(set(times)) == len(times)
            writes = [float(line.split()[0]) for line in lines if line.split()[-1] == "1s"]
            assert len(writes) == len(schedule)
            for time in writes:
                assert min(abs(time - edge) for edge in edges) > 0.09e-9


def test_stimulus_past_the_reference_fails():
    with pytest.raises(measure.MeasureError):
        loop.stimulus(TRANSISTOR, loop.reference_edges(5))


def test_step_stages_pair_the_edges_late_then_step_twice():
    first = loop.first_compared(TRANSISTOR)
    for natural in (-1.3e-9, 0.4e-9):
        for wanted, second in ((25e-12, -20e-12), (-25e-12, 20e-12)):
            stages = loop.step_stages(TRANSISTOR, natural, wanted, second)
            count = first + loop.BYPASS_CYCLES + 4
            plain, moved = np.array(loop.reference_edges(count)), np.array(loop.reference_edges(count, stages))
            errors = (plain + natural - moved + 0.5 / loop.FREF) % (1 / loop.FREF) - 0.5 / loop.FREF
            stepped = first + loop.BYPASS_CYCLES + 1
            assert np.allclose(moved[:4], plain[:4], rtol=0, atol=1e-16)
            assert np.allclose(errors[5:first - 1], loop.PRE_STEP, rtol=0, atol=1e-16)
            assert np.allclose(errors[first - 1:stepped], wanted, rtol=0, atol=1e-16)
            assert np.allclose(errors[stepped:], wanted + second, rtol=0, atol=1e-16)


def test_step_stages_leave_the_preset_release_alone():
    stages = loop.step_stages(TRANSISTOR, 1.1e-9, 25e-12, -20e-12)
    edges = loop.reference_edges(8, stages)
    plain = loop.reference_edges(8)
    release = loop.preset_release_time(TRANSISTOR)
    assert (edges[2] + edges[3]) / 2 == pytest.approx(release, abs=1e-15)
    assert (plain[2] + plain[3]) / 2 == pytest.approx(release, abs=1e-15)


def test_step_stages_refuse_an_early_pump():
    with pytest.raises(measure.MeasureError):
        loop.step_stages(loop.writes(3, 3), 0.0, 25e-12)


def test_step_stages_leave_no_short_reference_pulse():
    period = 1 / loop.FREF
    for natural in (-1.55e-9, -0.8e-9, 0.0, 0.9e-9, 1.55e-9):
        for wanted in (25e-12, -25e-12):
            edges = np.array(loop.reference_edges(20, loop.step_stages(TRANSISTOR, natural, wanted)))
            # the source's high and low halves each last half the local period
            assert np.diff(edges).min() / 2 >= period / 4 - 1e-15
            loop.reference_phase(edges)


def test_reference_source_edges_land_where_asked(tmp_path):
    edges = loop.reference_edges(6, [(2, 0.4e-9), (3, 0.8e-9), (5, -0.7e-9)])
    deck = "* reference source\n" + loop.reference_source(0.7, edges) + "\n.tran 1p 19n 0 3p\n"
    deck += "".join(f".meas tran rise{k} when v(ref_src)=0.35 rise={k + 1}\n" for k in range(6))
    deck += "".join(f".meas tran fall{k} when v(ref_src)=0.35 fall={k + 1}\n" for k in range(5))
    text, _ = loop.ngspice.run(deck + ".end\n", tmp_path, "reference")
    found = loop.ngspice.measures(text, [f"rise{k}" for k in range(6)] + [f"fall{k}" for k in range(5)])
    for k, edge in enumerate(edges):
        assert found[f"rise{k}"] == pytest.approx(edge, abs=0.2e-12)
    for k in range(5):
        assert found[f"fall{k}"] == pytest.approx((edges[k] + edges[k + 1]) / 2, abs=1e-12)


def test_reference_source_refuses_close_edges():
    edges = loop.reference_edges(6, [(3, -1.7e-9)])
    with pytest.raises(measure.MeasureError):
        loop.reference_phase(edges)


def test_start_phase_moves_the_divider_edge():
    assert loop.start_phase(-1.2e-9, 50e-12, 6.25e9) == pytest.approx(-7.8125)
    assert loop.start_phase(80e-12, 50e-12, 6.25e9) == pytest.approx(0.1875)


def test_transistor_schedule_waits_four_r1_c2_with_the_pump_off():
    release, on = loop.preset_release_time(TRANSISTOR), loop.pump_on_time(TRANSISTOR)
    assert on - release >= 4 * 2.2e3 * 3.5e-12
    assert on - release < 4 * 2.2e3 * 3.5e-12 + 1.5 / loop.FREF
    pump_bits = [data & loop.PUMP_EN for _, address, data in TRANSISTOR if address == loop.CTRL]
    assert pump_bits[:-1] == [0] * (len(pump_bits) - 1) and pump_bits[-1]
    assert [address for _, address, _ in TRANSISTOR][0] == loop.BAND
    assert loop.preset_release_time(SETTLING) == loop.pump_on_time(SETTLING)


def test_first_compared_error_picks_the_first_edge_with_the_pump_on():
    first = loop.first_compared(SETTLING)
    edges = np.array(loop.reference_edges(8)) + 20e-12
    div = edges.copy()
    div[first] += 37e-12
    error, index = loop.first_compared_error(edges, div, loop.compared_start(SETTLING))
    assert index == first
    assert error == pytest.approx(37e-12)


def test_first_compared_error_after_a_shortened_cycle():
    shift, first = -1.28e-9, loop.first_compared(SETTLING)
    edges = np.array(loop.reference_edges(8, [(first, shift)]))
    div = np.array(loop.reference_edges(8)) + shift + 25e-12
    div[:first] -= shift
    error, index = loop.first_compared_error(edges, div, loop.compared_start(SETTLING, [(first, shift)]))
    assert index == first
    assert error == pytest.approx(25e-12)


def test_first_compared_error_without_a_divider_edge_fails():
    edges = np.array(loop.reference_edges(8))
    with pytest.raises(measure.MeasureError):
        loop.first_compared_error(edges, edges[:2], loop.compared_start(SETTLING))


# filter values

def test_filter_values_take_the_corner_scale():
    netlist = (".subckt inv a y\nR1 a y 9k\n.ends\n.subckt lf vdd vss vctrl preset_en\n"
               "R1 vctrl zero {2.2k*rscale} m=1\nC1 zero vss {100p*cscale} m=1\nC2 vctrl vss 3.5p\n.ends\n")
    values = loop.filter_values(netlist, 1.2, 0.8)
    assert values["R1"] == pytest.approx(2640.0)
    assert values["C1"] == pytest.approx(80e-12)
    assert values["C2"] == pytest.approx(3.5e-12)


def test_filter_values_without_the_cell_or_a_part_fail():
    with pytest.raises(measure.MeasureError):
        loop.filter_values(".subckt cp a b\nR1 a b 1k\n.ends\n", 1, 1)
    with pytest.raises(measure.MeasureError):
        loop.filter_values(".subckt lf a b\nR1 a b 1k\nC1 b 0 1p\n.ends\n", 1, 1)
    with pytest.raises(measure.MeasureError):
        loop.spice_number("2.2kk")


# settling rule and tail fit

TAU = 2.2e3 * 100e-12 * 312.5e6   # R1 C1 at tt, in cycles
RUN = loop.SETTLING_CYCLES


def closed_loop(cycles, settled, start, fast=-4.83e7, slow=-5.1e6):
    """Phase errors of an overdamped type-2 loop after a phase step, its slow pole 11% faster than 1/(R1 C1)."""
    time = np.arange(cycles) / 312.5e6
    return settled + start * (fast * np.exp(fast * time) - slow * np.exp(slow * time)) / (fast - slow)


def flat_run(settled, slope=0.0, cycles=RUN):
    """A run whose fast transient has gone, on a slight slope, with a ripple of 0.2 ps that cancels over a block."""
    cycles = np.arange(cycles)
    ripple = 0.2e-12 * (-1.0) ** cycles
    return settled + 50e-12 * np.exp(-cycles / 4) + slope * (cycles - cycles[-1]) + ripple


def slow_run(settled, tail, cycles=RUN):
    """A run still on a tail of 0.8 R1 C1, tail being its size at the first cycle."""
    return settled + tail * np.exp(-np.arange(cycles) / (0.8 * TAU))


def test_tail_fit_recovers_an_exact_tail():
    cycles = np.arange(64)
    errors = 1.5e-12 - 4e-12 * np.exp(-cycles / TAU)
    value, tail, residual = loop.tail_fit(errors, TAU)
    assert value == pytest.approx(1.5e-12, abs=1e-16)
    assert tail == pytest.approx(-4e-12 * np.exp(-63 / TAU), rel=1e-6)
    assert residual < 1e-16


def test_fitted_tail_finds_its_time_constant_within_the_bounds():
    errors = slow_run(-2e-12, 40e-12)
    fit = loop.fitted_tail(errors, TAU)
    assert fit["tau"] == pytest.approx(0.8 * TAU, rel=1e-6)
    assert fit["value"] == pytest.approx(-2e-12, abs=1e-16)
    assert fit["residual"] < 1e-16
    # a tail slower than R1 C1 is fitted at the upper bound, a faster one at the lower
    slow = -2e-12 + 40e-12 * np.exp(-np.arange(RUN) / (2 * TAU))
    assert loop.fitted_tail(slow, TAU)["tau"] == pytest.approx(loop.TAU_BOUNDS[1] * TAU)
    fast = -2e-12 + 40e-12 * np.exp(-np.arange(RUN) / (0.2 * TAU))
    assert loop.fitted_tail(fast, TAU)["tau"] == pytest.approx(loop.TAU_BOUNDS[0] * TAU)


def test_a_flat_tail_reports_its_last_mean():
    for settled in (-2.66e-12, 2.66e-12):
        holds, value, fit = loop.settled_value(flat_run(settled), TAU)
        assert holds == 1
        assert value == pytest.approx(settled, abs=1e-15)
        assert fit["last"] == pytest.approx(settled, abs=1e-15)


def test_a_sloping_but_settled_tail_is_not_extrapolated():
    # 0.04 ps a cycle moves the block means by 0.64 ps, which the fit would carry on by several ps
    for slope in (0.04e-12, -0.04e-12):
        errors = flat_run(-2.66e-12, slope)
        holds, value, fit = loop.settled_value(errors, TAU)
        assert holds == 1
        assert fit["last"] - fit["prior"] == pytest.approx(16 * slope, rel=1e-6)
        assert value == pytest.approx(np.mean(errors[-16:]), abs=1e-18)
        assert value == pytest.approx(-2.66e-12 - 7.5 * slope, abs=1e-15)
        assert abs(fit["value"] - value) > 1e-12


def test_a_slow_tail_has_not_settled_and_the_fit_is_the_larger():
    # the tail approaches -4 ps from above, its last mean at +0.57 ps and 1.54 ps below the one before
    for sign in (1.0, -1.0):
        errors = sign * slow_run(-4e-12, 40e-12)
        holds, value, fit = loop.settled_value(errors, TAU)
        assert holds == 0
        assert abs(fit["last"] - fit["prior"]) > loop.SETTLED_STEP
        assert fit["last"] == pytest.approx(sign * 0.571e-12, abs=0.001e-12)
        assert value == pytest.approx(sign * -4e-12, abs=1e-16)


def test_a_slow_tail_has_not_settled_and_the_last_mean_is_the_larger():
    # the tail approaches 1 ps from below, its last mean at -3.57 ps
    for sign in (1.0, -1.0):
        errors = sign * slow_run(1e-12, -40e-12)
        holds, value, fit = loop.settled_value(errors, TAU)
        assert holds == 0
        assert fit["value"] == pytest.approx(sign * 1e-12, abs=1e-16)
        assert value == pytest.approx(np.mean(errors[-16:]), abs=1e-18)
        assert value == pytest.approx(sign * -3.571e-12, abs=0.001e-12)


def test_a_drifting_run_has_not_settled():
    ramp = 2e-12 + 0.3e-12 * np.arange(RUN)
    assert loop.settled_value(ramp, TAU)[0] == 0
    assert loop.settled_value(ramp[::-1], TAU)[0] == 0


def test_settled_value_needs_two_blocks_of_finite_cycles():
    with pytest.raises(measure.MeasureError):
        loop.settled_value(flat_run(-2e-12, cycles=2 * loop.BLOCK - 1), TAU)
    errors = flat_run(-2e-12)
    errors[-20] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.settled_value(errors, TAU)
    with pytest.raises(measure.MeasureError):
        loop.settled_value(flat_run(-2e-12), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.settled_value(np.stack([flat_run(-2e-12)] * 2), TAU)


def test_tail_fit_needs_enough_finite_cycles():
    with pytest.raises(measure.MeasureError):
        loop.tail_fit(np.zeros(2 * loop.BLOCK - 1), TAU)
    with pytest.raises(measure.MeasureError):
        loop.tail_fit(np.zeros(64), TAU, first=64 - loop.BLOCK + 1)
    errors = closed_loop(64, 1.5e-12, 50e-12)
    errors[50] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.tail_fit(errors, TAU)
    with pytest.raises(measure.MeasureError):
        loop.tail_fit(closed_loop(64, 0.0, 50e-12), 0.0)


# settling run decision

def lock_after(errors, delay=33, window=loop.WINDOW):
    """Lock levels of a detector that rises delay cycles after the last cycle outside its window."""
    outside = np.nonzero(np.abs(errors) > window)[0]
    rise = (outside[-1] if outside.size else -1) + delay
    return np.where(np.arange(len(errors)) >= rise, 0.7, 0.0)


def decision(errors, levels=None, before=0.0):
    levels = lock_after(errors) if levels is None else levels
    return loop.settling_decision(errors, np.full(len(errors), 0.7), levels, before, 0.7, TAU)


def test_settling_run_of_a_good_loop_locks():
    errors = closed_loop(RUN, 1.5e-12, 50e-12)
    figures = decision(errors)
    assert figures["settling_locked"] == 1
    assert figures["settled"] == 1
    assert figures["spe_signed_ps"] == pytest.approx(np.mean(errors[-16:]) * 1e12)
    assert figures["spe_prior16_ps"] == pytest.approx(np.mean(errors[-32:-16]) * 1e12)
    assert figures["spe_ps"] == pytest.approx(0.66, abs=0.01)
    assert figures["start_error_ps"] == pytest.approx(51.5, abs=0.01)


def test_settling_run_with_a_vctrl_sink_fails():
    # 0.5 uA drawn from vctrl holds the loop about 21 ps late at the TA input
    errors = closed_loop(RUN, 21e-12, 50e-12)
    figures = decision(errors)
    assert figures["settling_locked"] == 0
    assert figures["spe_ps"] == pytest.approx(np.mean(errors[-16:]) * 1e12)
    assert figures["spe_ps"] > loop.WINDOW * 1e12
    assert figures["spe_signed_ps"] > 0


def test_settling_run_still_on_its_tail_fails():
    # lock and the window pass, but the last two block means are 1.54 ps apart
    errors = slow_run(-4e-12, 40e-12)
    figures = decision(errors)
    assert figures["lock_ok"] == 1
    assert figures["settled"] == 0
    assert figures["settling_locked"] == 0
    assert figures["spe_signed_ps"] == pytest.approx(-4.0, abs=1e-3)


def test_settling_run_that_never_corrects_fails():
    assert decision(np.full(RUN, 50e-12))["settling_locked"] == 0


def test_settling_run_without_the_lock_output_fails():
    assert decision(closed_loop(RUN, 1.5e-12, 50e-12), np.zeros(RUN))["settling_locked"] == 0


# lock output over a run

def test_lock_that_rises_after_the_count_passes():
    errors = closed_loop(RUN, 1.5e-12, 50e-12)
    ok, rise, last_out = measure.lock_judgement(errors, lock_after(errors), 0.7, loop.WINDOW, loop.LOCK_CYCLES)
    assert ok == 1
    assert rise == last_out + loop.LOCK_CYCLES + 1


def test_lock_that_rises_too_early_fails():
    # a detector window that admits the 50 ps start locks 32 cycles in
    errors = closed_loop(RUN, 1.5e-12, 50e-12)
    early = lock_after(errors, delay=33, window=60e-12)
    assert measure.lock_judgement(errors, early, 0.7, loop.WINDOW, loop.LOCK_CYCLES)[0] == 0
    one_early = lock_after(errors, delay=32)
    assert measure.lock_judgement(errors, one_early, 0.7, loop.WINDOW, loop.LOCK_CYCLES)[0] == 0
    assert decision(errors, early)["settling_locked"] == 0


def test_lock_that_drops_and_rises_fails():
    errors = closed_loop(RUN, 1.5e-12, 50e-12)
    levels = lock_after(errors)
    levels[RUN - 9] = 0.0
    assert measure.lock_judgement(errors, levels, 0.7, loop.WINDOW, loop.LOCK_CYCLES)[0] == 0
    assert decision(errors, levels)["settling_locked"] == 0


def test_lock_high_from_reset_fails():
    errors = closed_loop(RUN, 1.5e-12, 50e-12)
    assert measure.lock_judgement(errors, np.full(RUN, 0.7), 0.7, loop.WINDOW, loop.LOCK_CYCLES)[0] == 0
    # high only before the first compared edge
    assert decision(errors, before=0.7)["settling_locked"] == 0


def test_lock_of_a_short_run_must_stay_low():
    errors = np.full(14, 2e-12)
    assert measure.lock_judgement(errors, np.zeros(14), 0.7, loop.WINDOW, 32, must_rise=False)[0] == 1
    assert measure.lock_judgement(errors, np.zeros(14), 0.7, loop.WINDOW, 32)[0] == 0
    risen = np.where(np.arange(14) >= 10, 0.7, 0.0)
    assert measure.lock_judgement(errors, risen, 0.7, loop.WINDOW, 32, must_rise=False)[0] == 0


def peak_of(lock_source, tmp_path):
    deck = f"""* lock peak follower
vlock lock 0 {lock_source}
{loop.PEAK_LINES.format(first=loop.FIRST_EDGE)}
.tran 1p 6n
.meas tran peak find v(lock_peak) at=6n
.end
"""
    (tmp_path / "peak.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "peak.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"(?m)^peak\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    return float(found[1])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_state_run_holds_its_highest_lock_level(tmp_path):
    # a 3 ns lock pulse after the first edge is held; a start-up glitch before it is not
    assert peak_of("pwl(0 0 1n 0 1.02n 0.7 4n 0.7 4.02n 0)", tmp_path) == pytest.approx(0.7, abs=0.01)
    assert peak_of("pwl(0 0.35 0.2n 0.35 0.22n 0)", tmp_path) == pytest.approx(0.0, abs=0.01)
    assert peak_of("pwl(0 0 1n 0 1.02n 0.2 4n 0.2 4.02n 0)", tmp_path) == pytest.approx(0.2, abs=0.01)


def test_state_lock_peak_is_taken_off_the_state():
    peak, rest = loop.state_lock_peak({"lock_peak": 0.02, "xa.vctrl": 0.3}, 0.7)
    assert peak == pytest.approx(0.02)
    assert rest == {"xa.vctrl": 0.3}
    for state in ({"xa.vctrl": 0.3}, {"lock_peak": float("nan")}, {"lock_peak": 7.0}):
        with pytest.raises(measure.MeasureError, match="no usable lock level"):
            loop.state_lock_peak(state, 0.7)


def test_lock_high_in_the_state_run_fails_the_step_runs():
    errors = np.full(14, 2e-12)
    assert measure.lock_judgement(errors, np.zeros(14), 0.7, loop.WINDOW, 32, max(0.0, 0.7),
                                  must_rise=False)[0] == 0
    quiet = {"errors": errors, "lock": np.zeros(14), "lock_before": 0.0}
    assert loop.step_lock_low([quiet, quiet], 0.0, 0.7) == 1
    assert loop.step_lock_low([quiet, quiet], 0.7, 0.7) == 0
    early = dict(quiet, lock_before=0.7)
    assert loop.step_lock_low([quiet, early], 0.0, 0.7) == 0
    assert loop.step_lock_low([early, quiet], 0.0, 0.7) == 0


def test_lock_judgement_needs_matching_finite_input():
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(np.zeros(5), np.zeros(4), 0.7, loop.WINDOW, 32)
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(np.array([0.0, float("nan")]), np.zeros(2), 0.7, loop.WINDOW, 32)
    with pytest.raises(measure.MeasureError):
        measure.lock_judgement(np.array([]), np.array([]), 0.7, loop.WINDOW, 32)


def test_lock_of_the_tt_settling_run():
    # the tt settling run's errors, lock rising about 40 cycles after the error entered the window
    errors = np.loadtxt(CASES / "settling_tt.txt")
    inside = int(np.argmax(np.abs(errors) <= loop.WINDOW))
    levels = np.where(np.arange(errors.size) >= inside + 40, 0.7, 0.0)
    figures = decision(errors, levels)
    assert figures["lock_ok"] == 1
    assert figures["lock_rise_cycle"] == inside + 40


# transistor run judgement

def stepped_run(settled=1.5e-12, rate=0.8, start=25e-12, second=-20e-12, sign=1.0, gain=1e-4):
    """Errors and filter charges of a run with a bypass start and a second step, the loop held at settled."""
    cycles = loop.BYPASS_CYCLES + 1 + loop.TA_CYCLES
    errors, error = [], start
    for k in range(cycles):
        if k == loop.BYPASS_CYCLES + 1:
            error += second
        errors.append(error)
        error = settled + (error - settled) * rate
    errors = np.array(errors)
    return errors, sign * gain * (errors - settled)


def judged(errors, charges, bypass_cycles=loop.BYPASS_CYCLES, ta_cycles=loop.TA_CYCLES):
    bypass = loop.judge_step(errors, charges, 0, bypass_cycles, loop.BYPASS_STEP)
    ta = loop.judge_step(errors, charges, bypass_cycles + 1, ta_cycles, loop.TA_STEP, stepped=True)
    return bypass, ta


def test_a_correcting_loop_passes_both_steps():
    bypass, ta = judged(*stepped_run())
    assert bypass["ok"] == ta["ok"] == 1
    assert bypass["step"] == pytest.approx(25e-12)
    assert ta["step"] == pytest.approx(-20e-12, abs=0.5e-12)
    assert bypass["agreeing"] == ta["agreeing"] == 1.0


def test_charge_signs_near_the_static_error_are_left_out():
    # the error crosses zero and settles at 1.5 ps, where the charge is negative while the error is positive
    for rate in (0.5, 0.6, 0.7):
        errors, charges = stepped_run(rate=rate)
        bypass, ta = judged(errors, charges)
        assert bypass["ok"] == ta["ok"] == 1
        assert ta["agreeing"] == 1.0
    errors, charges = stepped_run(rate=0.6)
    assert np.sum((errors > 0) & (charges < 0)) > 3


# Bypass start, then a TA step on a loop whose frequency still carries the error on, in ps, from a
# run of twelve bypass and sixteen TA cycles
MOVING_BYPASS = [30.4, 30.6, 30.9, 30.7, 30.0, 29.0, 27.4, 25.4, 23.4, 20.9, 18.4, 16.0, 13.9]
MOVING_TA     = [-8.2, -10.6, -12.0, -12.7, -12.9, -12.7, -12.3, -11.8, -11.2, -10.5, -9.8, -9.0, -8.3, -7.6,
                 -7.0, -6.4]


def test_a_step_on_a_moving_loop_is_judged_from_its_largest_error():
    errors = np.array(MOVING_BYPASS + MOVING_TA) * 1e-12
    assert errors.size == 12 + 1 + 16
    bypass, ta = judged(errors, 1e-4 * errors, 12, 16)
    assert ta["step"] == pytest.approx(-20e-12, abs=0.5e-12)
    assert ta["peak"] == pytest.approx(-12.9e-12)
    assert abs(ta["end"]) > loop.CORRECTION_SHARE * abs(ta["start"])
    assert bypass["ok"] == ta["ok"] == 1


def test_a_moving_loop_that_never_turns_fails():
    errors = np.array(MOVING_BYPASS + [-8.2 - 0.5 * k for k in range(16)]) * 1e-12
    assert judged(errors, 1e-4 * errors, 12, 16)[1]["ok"] == 0


def test_a_loop_that_corrects_nothing_fails():
    errors, _ = stepped_run(rate=1.0)
    bypass, ta = judged(errors, np.zeros(errors.size))
    assert bypass["ok"] == ta["ok"] == 0


def test_a_vctrl_sink_fails():
    # 0.5 uA drawn from vctrl holds the loop about 21 ps late at the TA input
    bypass, ta = judged(*stepped_run(settled=21e-12))
    assert bypass["ok"] == 0 and ta["ok"] == 0


def test_a_swapped_charge_sign_fails():
    bypass, ta = judged(*stepped_run(sign=-1.0))
    assert bypass["ok"] == ta["ok"] == 0


def test_a_start_off_its_wanted_step_fails():
    for start in (12.5e-12, 50e-12, -25e-12):
        assert judged(*stepped_run(start=start))[0]["ok"] == 0
    for second in (-10e-12, -40e-12, 20e-12):
        assert judged(*stepped_run(second=second))[1]["ok"] == 0


def test_a_slow_correction_fails_the_margin():
    bypass, _ = judged(*stepped_run(rate=0.97))
    assert bypass["ok"] == 0
    assert bypass["end"] > loop.CORRECTION_SHARE * 25e-12


def test_short_or_garbled_steps_fail():
    errors, charges = stepped_run()
    with pytest.raises(measure.MeasureError):
        loop.judge_step(errors[:5], charges[:5], 0, loop.BYPASS_CYCLES, loop.BYPASS_STEP)
    with pytest.raises(measure.MeasureError):
        loop.judge_step(errors, charges, 1, loop.TA_CYCLES, loop.TA_STEP, stepped=True)
    errors[3] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.judge_step(errors, charges, 0, loop.BYPASS_CYCLES, loop.BYPASS_STEP)


def test_cycle_charges_read_each_pulse():
    period = 1 / loop.FREF
    compared = 1e-9 + period * np.arange(4)
    time = np.linspace(0, compared[-1] + period / 2, 4001)
    pulses = np.array([2e-15, -1e-15, 0.5e-15, 3e-15])
    charge = np.array([pulses[compared + 20e-12 <= t].sum() for t in time])
    values = {"C1": 100e-12, "C2": 4e-12}
    zero = charge / 104e-12 + 0.35
    found = loop.cycle_charges(time, zero, zero, compared, values)
    assert found == pytest.approx(pulses, abs=1e-19)


def test_ta_sequence_needs_bypass_then_the_ta():
    cycles = loop.BYPASS_CYCLES + 1 + loop.TA_CYCLES
    levels = np.r_[np.zeros(loop.BYPASS_CYCLES), np.full(cycles - loop.BYPASS_CYCLES, 0.7)]
    assert loop.ta_sequence_ok(levels, 0.7) == 1
    assert loop.ta_sequence_ok(np.full(cycles, 0.7), 0.7) == 0
    assert loop.ta_sequence_ok(np.roll(levels, 1), 0.7) == 0
    assert loop.ta_sequence_ok(levels[:4], 0.7) == 0


def test_count_needs_the_ratio_in_every_cycle():
    assert loop.count_ok(np.full(9, loop.RATIO), 10) == 1
    assert loop.count_ok(np.r_[np.full(8, loop.RATIO), loop.RATIO + 1], 10) == 0
    assert loop.count_ok(np.full(4, loop.RATIO), 10) == 0


def test_settling_deck_carries_the_sink():
    lines = loop.core_lines("settling", 0.7, (0.35, 6.25e9, 4.4e9, 0.0), 5e-7).splitlines()
    assert "isink vctrl 0 dc 5.000000e-07" in lines
    assert not any(line.startswith("isink") for line in loop.core_lines("transistor", 0.7, None).splitlines())


def test_vctrl_sink_sign_from_ngspice(tmp_path):
    # 3.5 GOhm to the ring side and 7 GOhm to the tracking side draw 0.1 and
    # 0.05 nA at 0.35 V, beside the 0.35 nA of each node's shunt
    deck = (f"* vctrl sink sign\nvctrl vctrl 0 0.35\nvtrack_in vctrl track_in 0\nrring vctrl 0 3.5g\n"
            f"rtrack track_in 0 7g\n.options {loop.SOLVER}\n.tran 10p {loop.SURVEY_STOP}\n"
            f".meas tran ictrl avg i(vctrl) from={loop.SINK_FROM} to={loop.SURVEY_STOP}\n"
            f".meas tran itrack avg i(vtrack_in) from={loop.SINK_FROM} to={loop.SURVEY_STOP}\n.end\n")
    text, _ = loop.ngspice.run(deck, tmp_path, "sink")
    found = loop.ngspice.measures(text, ["ictrl", "itrack"])
    sink = loop.vctrl_sink(found["ictrl"], found["itrack"], 0.35)
    assert sink["ring"] == pytest.approx(0.1e-9, rel=1e-3)
    assert sink["track"] == pytest.approx(0.05e-9, rel=1e-3)


def test_vctrl_sink_swapped_sources_fail_the_known_answer():
    sink = loop.vctrl_sink(-0.85e-9, 0.4e-9, 0.35)
    assert sink["ring"] == pytest.approx(0.1e-9) and sink["track"] == pytest.approx(0.05e-9)
    swapped = loop.vctrl_sink(0.4e-9, -0.85e-9, 0.35)
    assert swapped["track"] < 0
    # the shunt counted once too few or too many
    assert loop.vctrl_sink(-0.85e-9, 0.4e-9, 0.0)["ring"] == pytest.approx(0.45e-9)


def test_sink_is_averaged_over_whole_ring_periods():
    # a current that swings 1 nA with the ring averages to its mean over whole periods only
    time = np.linspace(0, 3.2e-9, 32001)
    frequency = 6.1e9
    current = 2e-9 + 1e-9 * np.sin(2 * np.pi * frequency * time)
    edges = np.arange(1, 20) / frequency
    whole = measure.period_average(time, current, edges, loop.SINK_FROM, loop.SURVEY_STOP)
    assert whole == pytest.approx(2e-9, abs=1e-12)
    assert abs(measure.average(time, current, loop.SINK_FROM, loop.SURVEY_STOP) - 2e-9) > 1e-12
    with pytest.raises(measure.MeasureError):
        measure.period_average(time, current, edges[:1], loop.SINK_FROM, loop.SURVEY_STOP)


def test_sink_at_the_lock_point():
    points = [(0.30, 2e-9), (0.36, 5e-9), (0.33, 3e-9)]
    assert loop.sink_at(points, 0.345) == pytest.approx(4e-9)
    assert loop.sink_at(points, 0.30) == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError):
        loop.sink_at(points[:1], 0.3)
    with pytest.raises(measure.MeasureError):
        loop.sink_at([(0.3, float("nan")), (0.4, 1e-9)], 0.35)


def test_a_run_short_of_its_stop_fails():
    loop.reached(np.linspace(0, 50e-9, 11), 50e-9, "settling")
    with pytest.raises(measure.MeasureError, match="short of its stop"):
        loop.reached(np.linspace(0, 41e-9, 11), 50e-9, "settling")
    with pytest.raises(measure.MeasureError):
        loop.reached(np.array([]), 50e-9, "settling")


def test_trim_moves_the_divider_earlier():
    # 2 mV on C1 at 4.4 GHz/V for 30 ns: 8.8 MHz more, 0.264 output cycles, 42.2 ps earlier at 6.25 GHz
    assert loop.trimmed_phase(10e-12, 2e-3, 4.4e9, 30e-9) == pytest.approx(10e-12 - 42.24e-12)
    assert loop.trimmed_phase(10e-12, -2e-3, 4.4e9, 30e-9) == pytest.approx(10e-12 + 42.24e-12)


def test_ring_trim_counts_the_release_residual():
    # 5 MHz slow at 4.44 GHz/V is 1.126 mV, and vctrl still 0.27 mV above C1 adds that
    assert loop.ring_trim(6.245e9, 6.25e9, 4.44e9, 0.30237, 0.30210) == pytest.approx(1.126e-3 + 0.27e-3, abs=1e-6)
    assert loop.ring_trim(6.255e9, 6.25e9, 4.44e9, 0.30210, 0.30237) == pytest.approx(-1.126e-3 - 0.27e-3, abs=1e-6)


def test_filter_charge_weights_each_capacitor():
    values = {"C1": 100e-12, "C2": 3.5e-12}
    assert loop.filter_charge(0.40, 0.30, values) == pytest.approx(40e-12 + 1.05e-12)


# parallel chains

def test_parallel_keeps_order():
    assert loop.parallel([(lambda x: x * 2, 3), (lambda x: x + 1, 3)]) == [6, 4]


def test_parallel_raises_the_real_failure_first_either_order(monkeypatch):
    def failing():
        raise loop.ngspice.SimulationError("timestep too small")

    def waiting():
        loop.STOP.wait(10)
        raise loop.ngspice.Stopped("deck stopped, because a run in parallel failed")

    for calls in ([(failing,), (waiting,)], [(waiting,), (failing,)]):
        monkeypatch.setattr(loop, "STOP", loop.threading.Event())
        with pytest.raises(loop.ngspice.SimulationError, match="timestep too small"):
            loop.parallel(calls)


def test_time_step_by_corner():
    assert loop.step_for("ff") == pytest.approx(2e-12)
    assert loop.step_for("tt") == loop.step_for("ss") == pytest.approx(3e-12)
    with pytest.raises(SystemExit, match="nokit"):
        loop.step_for("nokit")


def test_bias_nodes_at_the_last_time_point():
    nodes = loop.last_values(CASES / "bias_point.txt", loop.BIAS_NODES)
    assert nodes == {"icp": 0.3366, "iref_lock": 0.325, "xbias.core_n": 0.253, "xcp.casn": 0.4017}


def test_bias_table_without_bias_nodes_fails():
    with pytest.raises(measure.MeasureError, match="no bias node"):
        loop.last_values(CASES / "bias_point_no_bias.txt", loop.BIAS_NODES)


def test_missing_bias_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        loop.last_values(tmp_path / "bias_point.txt", loop.BIAS_NODES)


# logic outputs against the co-simulation wrapper

LOOP_NAMES = {"reg_rdata": "rdata", "band": "band", "div_n": "n", "trim": "t"}


def wrapper_outputs(text):
    """Loop-bench names of the wrapper's out_bits, top bit first."""
    bits = {}
    for port, high, low in re.findall(r"\.(\w+)\s*\(out_bits\[(\d+)(?::(\d+))?\]\)", text):
        high = int(high)
        low = int(low) if low else high
        for bit in range(high, low - 1, -1):
            bits[bit] = f"{LOOP_NAMES[port]}{bit - low}" if port in LOOP_NAMES else port
    if sorted(bits) != list(range(len(bits))):
        raise ValueError("out_bits has gaps")
    return [bits[bit] for bit in sorted(bits, reverse=True)]


def test_logic_outputs_follow_the_wrapper():
    text = (Path(__file__).parent.parent / "rtl" / "snepll_cosim.sv").read_text()
    rdata = [f"rdata{bit}" for bit in range(7, -1, -1)]
    assert wrapper_outputs(text) == rdata + loop.LOGIC_OUTPUTS
    assert loop.LOGIC_OUTPUTS[-2:] == ["lock", "track_hold"]


def test_wrapper_reader_sees_a_swapped_pair():
    text = ".lock (out_bits[0]),\n.track_hold (out_bits[1])"
    assert wrapper_outputs(text) == ["track_hold", "lock"]
    with pytest.raises(ValueError):
        wrapper_outputs(".lock (out_bits[2])")


def test_core_takes_track_hold():
    core = loop.core_lines("transistor", 0.7, None)
    assert "cmp_swap track_hold ref_clk" in core
    settling = loop.core_lines("settling", 0.7, (0.35, 6e9, 4e9, 0.0))
    assert "vctrl itrack snepll_detector" in settling
    assert "xtrack vdd_core 0 vctrl vtrack track_hold preset_en itrack track" in settling.splitlines()
    assert "track_hold" in loop.DRIVEN["settling"]
# agreement with the model

def test_model_lock_point_on_its_table():
    points, row = [0.2, 0.3, 0.4], [5.9, 6.2, 6.6]
    assert loop.model_lock_point(points, row, 6.25) == pytest.approx(0.3125)
    assert loop.model_lock_point(points, row, 6.0) == pytest.approx(0.2 + 0.1 / 3)
    with pytest.raises(measure.MeasureError):
        loop.model_lock_point(points, row, 7.0)


def test_model_errors_from_the_harness_output():
    errors = loop.model_errors((CASES / "model_step.txt").read_text(), 16, 20)
    assert errors[0] == pytest.approx(25e-12, abs=0.5e-12)
    assert errors[7] > 0 > errors[8]
    # the reference moves 20 ps later at compared edge 8
    assert errors[8] - (2 * errors[7] - errors[6]) == pytest.approx(-20e-12, abs=1.5e-12)


def test_model_errors_short_of_the_run_fail():
    with pytest.raises(measure.MeasureError):
        loop.model_errors((CASES / "model_step_short.txt").read_text(), 16, 20)
    with pytest.raises(measure.MeasureError):
        loop.model_errors((CASES / "model_step.txt").read_text(), 16, 40)
    with pytest.raises(measure.MeasureError):
        loop.model_errors("", 16, 20)


def test_step_error_is_the_largest_difference_over_the_step():
    transistor = np.array([25.0, 20.0, 15.0, 10.0, 8.0]) * 1e-12
    model = np.array([25.0, 21.0, 12.5, 10.0, 30.0]) * 1e-12
    assert loop.step_error(transistor, model, 0, 4, 25e-12) == pytest.approx(0.1)
    assert loop.step_error(model, transistor, 0, 4, -25e-12) == pytest.approx(0.1)
    assert loop.step_error(transistor, model, 1, 4, 20e-12) == pytest.approx(1.1)
    with pytest.raises(measure.MeasureError):
        loop.step_error(transistor, model[:3], 0, 4, 25e-12)
    with pytest.raises(measure.MeasureError):
        loop.step_error(transistor, model, 0, 4, 0.0)


def ta_run(settled=1.5e-12, rate=0.8):
    errors, error = [], settled
    for k in range(loop.TA_LEAD + loop.TA_CYCLES):
        if k == loop.TA_LEAD:
            error += loop.TA_STEP
        errors.append(error)
        error = settled + (error - settled) * rate
    return np.array(errors)


def test_agreement_takes_the_worse_step_either_way():
    bypass, _ = stepped_run()
    bypass = bypass[:loop.BYPASS_CYCLES + 1]
    ta = ta_run()
    bypass_off = bypass.copy()
    bypass_off[2] += 5e-12
    ta_off = ta.copy()
    ta_off[loop.TA_LEAD + 2] -= 5e-12
    first = loop.agreement(bypass, bypass_off, ta, ta)
    assert first["step_error_bypass_pct"] == pytest.approx(20.0)
    assert first["step_error_ta_pct"] == pytest.approx(0.0)
    assert first["step_error_pct"] == pytest.approx(20.0)
    second = loop.agreement(bypass, bypass, ta, ta_off)
    assert second["step_error_ta_pct"] == pytest.approx(25.0)
    assert second["step_error_pct"] == pytest.approx(25.0)
    third = loop.agreement(bypass, bypass_off, ta_off, ta)
    assert third["step_error_pct"] == pytest.approx(25.0)


def test_a_bypass_gap_left_before_the_ta_step_is_not_counted():
    # the model 3.5 ps off before the step, as the bypass step left it, and in agreement after it
    ta = ta_run()
    model = ta.copy()
    model[:loop.TA_LEAD] += 3.5e-12
    shares = loop.agreement(ta[:loop.BYPASS_CYCLES + 1] * 0 + 25e-12, np.full(loop.BYPASS_CYCLES + 1, 25e-12),
                            ta, model)
    assert shares["step_error_ta_pct"] == pytest.approx(0.0, abs=1e-9)
    # the same gap carried through the step is counted
    carried = ta + 3.5e-12
    assert loop.agreement(np.full(11, 25e-12), np.full(11, 25e-12), ta, carried)["step_error_ta_pct"] == \
        pytest.approx(17.5)


def test_step_harness_starts_where_asked(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the step harness cannot be built")
    sources = [str(loop.ROOT / "model" / f"{block}.sv") for block in loop.model_bench().BLOCKS]
    built = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                                 "--build-jobs", "1", "--top-module", "model_step", f"-I{CASES}",
                                 f"-I{loop.ROOT / 'model'}", "--Mdir", str(tmp_path), "-o", "model_step"]
                                + sources + ["-F", str(loop.ROOT / "rtl" / "sources.f"), str(loop.HARNESS)],
                                capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    # band 3 of the typed fit reaches 6.25 GHz at 0.302456 V
    arguments = ["+band=3", "+pump=15", "+ctrl=132", "+ta_at=7", "+step_at=8", "+cycles=20", "+vstart=0.302456",
                 "+start_ps=-18", "+step_ps=15", "+target_ghz=6.25", "+across_mv=0", "+lead_ns=12.7"]
    done = subprocess.run([str(tmp_path / "model_step")] + arguments, capture_output=True, text=True)
    assert done.returncode == 0
    errors = loop.model_errors(done.stdout, 16, 20)
    assert errors[0] == pytest.approx(-18e-12, abs=1e-12)
    assert errors[8] - (2 * errors[7] - errors[6]) == pytest.approx(15e-12, abs=1.5e-12)
    assert abs(errors[-1]) < abs(errors[8])
    # the divider early, so the pump takes charge off the filter in the first cycles
    charges = loop.model_charges(done.stdout, 16, 20)
    assert charges.size == 19
    assert np.all(charges[:3] < 0)
    # a TA run: TA mode from edge 2, the step two compared cycles in
    arguments = ["+band=3", "+pump=8", "+ctrl=136", "+ta_at=0", "+step_at=2", "+cycles=14", "+vstart=0.302456",
                 "+start_ps=0", "+step_ps=-20", "+target_ghz=6.25", "+across_mv=0", "+lead_ns=12.7"]
    done = subprocess.run([str(tmp_path / "model_step")] + arguments, capture_output=True, text=True)
    assert done.returncode == 0
    errors = loop.model_errors(done.stdout, 9, 14)
    assert abs(errors[0]) < 1e-12
    assert errors[2] - (2 * errors[1] - errors[0]) == pytest.approx(-20e-12, abs=1.5e-12)

    # vctrl 2 mV above C1 runs the ring fast until it relaxes, so the divider comes early by
    # Kvco (share d T + (1 - share) d tau (1 - exp(-T / tau))) output cycles over the lead T
    fit = (CASES / "snepll_fit.svh").read_text()
    r1, c1, c2 = (float(re.search(rf"{name}\s*=\s*(\S+);", fit)[1]) for name in ("LF_R1_OHM", "LF_C1_F", "LF_C2_F"))
    points = [float(value) for value in re.search(r"RING_VCTRL_V \[\d+\]\s*=\s*'\{([^}]*)\}", fit)[1].split(",")]
    row = [float(value) for value in re.findall(r"'\{([^}{]*)\}", fit.split("RING_FREQ_GHZ")[1])[3].split(",")]
    tau, share, lead, across = r1 * c1 * c2 / (c1 + c2), c2 / (c1 + c2), 12.7e-9, 2e-3
    gain = loop.model_slope(points, row, 0.302456) * 1e9
    early = gain * (share * across * lead + (1 - share) * across * tau * (1 - np.exp(-lead / tau))) / 6.25e9
    offset = loop.model_errors(subprocess.run([str(tmp_path / "model_step")] + arguments[:-2] + [
        "+across_mv=2", "+lead_ns=12.7"], capture_output=True, text=True).stdout, 9, 14)
    assert errors[0] - offset[0] == pytest.approx(early, rel=0.05)
    assert early > 5e-12

    # a lead that leaves no time to place the divider is refused
    refused = subprocess.run([str(tmp_path / "model_step")] + arguments[:-1] + ["+lead_ns=9"],
                             capture_output=True, text=True)
    assert refused.returncode != 0 or "$finish" not in refused.stdout + refused.stderr


def test_model_start_repeats_the_transistor_ring():
    points = [0.2, 0.4]
    row = [5.75, 6.75]   # 5 GHz/V, 6.25 GHz at 0.3 V
    still = {"ring": 6.25e9, "across": 0.0, "across_at": 0.0}
    assert loop.model_start(points, row, 6.25, still, 0.05) == pytest.approx(0.3, abs=1e-9)
    # a fast ring puts C1 above the lock point, a slow one below
    assert loop.model_start(points, row, 6.25, still | {"ring": 6.2525e9}, 0.05) == pytest.approx(0.3005, abs=1e-9)
    assert loop.model_start(points, row, 6.25, still | {"ring": 6.2475e9}, 0.05) == pytest.approx(0.2995, abs=1e-9)
    # the ring's lead from vctrl above C1 is not counted twice
    settling = {"ring": 6.25e9 + 5e6, "across": 1e-3, "across_at": 1e-3}
    assert loop.model_start(points, row, 6.25, settling, 0.05) == pytest.approx(0.3, abs=1e-9)
    # C1 takes share of the relaxing difference over the span
    relaxing = {"ring": 6.25e9 + 5e6, "across": 1e-3, "across_at": 3e-3}
    assert loop.model_start(points, row, 6.25, relaxing, 0.05) == pytest.approx(0.3 - 0.05 * 2e-3, abs=1e-9)


def test_model_start_refuses_a_broken_state_or_ring():
    points, row = [0.2, 0.4], [5.75, 6.75]
    with pytest.raises(measure.MeasureError):
        loop.model_start(points, row, 6.25, {"ring": float("nan"), "across": 0.0, "across_at": 0.0}, 0.05)
    with pytest.raises(KeyError):
        loop.model_start(points, row, 6.25, {"ring": 6.25e9, "across": 0.0}, 0.05)
    with pytest.raises(measure.MeasureError):
        loop.model_start(points, row, 7.0, {"ring": 6.25e9, "across": 0.0, "across_at": 0.0}, 0.05)


def test_run_start_reads_the_state_before_the_first_pulse():
    time = np.arange(0, 20e-9, 1e-12)
    ref = 0.4e-9 + np.arange(6) / loop.FREF
    ring = np.arange(0.2e-9, 20e-9, 1 / 6.26e9)
    difference = 2e-3 * np.exp(-time / 7.4e-9)
    waves = {"time": time, "v(xa.vctrl)": 0.3 + difference, "v(xa.xdet.xlf.zero)": np.full(time.size, 0.3)}
    state = loop.run_start(waves, time, {"ref_buf": list(ref), "ring_out": list(ring)}, 4)
    assert state["ring"] == pytest.approx(6.26e9, rel=1e-6)
    assert state["across_at"] == pytest.approx(2e-3 * np.exp(-0.5e-9 / 7.4e-9), rel=1e-4)
    assert state["lead"] == pytest.approx(4 / loop.FREF - 0.1e-9, abs=1e-15)
    end = ref[4] - 0.25 / loop.FREF
    mean = 2e-3 * 7.4e-9 * (np.exp(-0.4e-9 / 7.4e-9) - np.exp(-end / 7.4e-9)) / (end - 0.4e-9)
    assert state["across"] == pytest.approx(mean, rel=1e-3)
    # vctrl below C1 reads as a negative difference
    below = waves | {"v(xa.vctrl)": 0.3 - difference}
    assert loop.run_start(below, time, {"ref_buf": list(ref), "ring_out": list(ring)}, 4)["across_at"] < 0
    with pytest.raises(measure.MeasureError):
        loop.run_start(waves, time, {"ref_buf": list(ref), "ring_out": list(ring)}, 0)
    with pytest.raises(measure.MeasureError):
        loop.run_start({"time": time, "v(xa.vctrl)": waves["v(xa.vctrl)"]}, time,
                       {"ref_buf": list(ref), "ring_out": list(ring)}, 4)


def test_settled_value_of_the_tt_settling_run():
    # 64 cycles of an earlier tt run, whose last two block means still differ by 1.12 ps
    errors = np.loadtxt(CASES / "settling_tt.txt")
    holds, value, fit = loop.settled_value(errors, TAU)
    assert holds == 0
    assert fit["prior"] == pytest.approx(-4.885e-12, abs=0.001e-12)
    assert fit["last"] == pytest.approx(-3.764e-12, abs=0.001e-12)
    # the tail decays no faster than R1 C1, and its fit is smaller than the run's own last mean
    assert fit["tau"] == pytest.approx(TAU)
    assert fit["value"] == pytest.approx(0.313e-12, abs=0.001e-12)
    assert value == pytest.approx(fit["last"])
    assert measure.static_phase_error(errors) == pytest.approx(-4.32e-12, abs=0.01e-12)


def test_settled_value_of_the_ff_settling_run():
    # 128 cycles at ff: the last two block means agree within 0.2 ps, where the first 64 left 1.53 ps
    errors = np.loadtxt(CASES / "settling_ff.txt")
    tau = 1.76e3 * 80e-12 * 312.5e6
    holds, value, fit = loop.settled_value(errors, tau)
    assert holds == 1
    assert fit["prior"] == pytest.approx(-0.602e-12, abs=0.001e-12)
    assert value == pytest.approx(-0.404e-12, abs=0.001e-12)
    holds, value, fit = loop.settled_value(errors[:64], tau)
    assert holds == 0
    assert fit["last"] - fit["prior"] == pytest.approx(1.525e-12, abs=0.001e-12)
    assert fit["value"] == pytest.approx(0.903e-12, abs=0.001e-12)
    assert value == pytest.approx(-2.480e-12, abs=0.001e-12)


# bypass start of the ss transistor run with the repaired pump, in ps
SS_BYPASS = [30.53, 29.79, 28.54, 26.51, 24.11, 21.78, 19.11, 16.44, 14.13, 11.69, 9.39]


def test_bypass_cycles_leave_margin_on_the_ss_start():
    errors = np.array(SS_BYPASS) * 1e-12
    bypass = loop.judge_step(errors, 1e-4 * errors, 0, loop.BYPASS_CYCLES, loop.BYPASS_STEP)
    assert bypass["ok"] == 1
    assert abs(bypass["end"]) < 0.5 * abs(bypass["peak"])
    # the slower start before the pump's repair falls too little in as many cycles
    slow = np.array(MOVING_BYPASS) * 1e-12
    assert loop.judge_step(slow, 1e-4 * slow, 0, loop.BYPASS_CYCLES, loop.BYPASS_STEP)["ok"] == 0


def test_charge_line_recovers_current_and_offset():
    errors = np.linspace(27e-12, 2e-12, 11)
    charges = 72e-6 * errors + 0.2e-15
    current, offset = loop.charge_line(errors, charges)
    assert current == pytest.approx(72e-6)
    assert offset == pytest.approx(0.2e-15)
    # charges taken with the wrong sign give a negative current
    assert loop.charge_line(errors, -charges)[0] < 0
    with pytest.raises(measure.MeasureError):
        loop.charge_line(np.full(11, 5e-12), charges)
    with pytest.raises(measure.MeasureError):
        loop.charge_line(errors[:5], charges[:5])


def test_held_outputs_pass_after_the_mode_lands_on_moved_edges():
    schedule = loop.restart_writes(0, loop.BYPASS_MODE)
    for natural in (-1.55e-9, -0.6e-9, 0.0, 1.1e-9, 1.55e-9):
        edges = loop.reference_edges(8, loop.step_stages(schedule, natural, 25e-12, pairing=1))
        handover = loop.handover_time(edges)
        # the mode written at edge 2 is launched on the falling edge after it
        assert handover > (edges[2] + edges[3]) / 2 + 0.1e-9
        assert handover < edges[3]
    with pytest.raises(measure.MeasureError):
        loop.handover_time(edges[:3])


def test_restart_writes_bring_the_logic_back_before_pump_on():
    schedule = loop.restart_writes(5, loop.TA_MODE)
    assert schedule[0] == (1, loop.BAND, 5)
    assert schedule[1] == (2, loop.CTRL, loop.TA_MODE)
    assert loop.pump_write(schedule) == loop.RESTART_PUMP
    full = loop.writes(5, 14, loop.BYPASS_MODE)
    assert loop.restart_edge(full) + loop.RESTART_PUMP == loop.pump_write(full)
    with pytest.raises(measure.MeasureError):
        loop.restart_edge(loop.writes(5, 3))


def test_held_levels_read_the_saved_outputs():
    state = {"a_ta_en": 0.001, "a_cp_hi": 0.699, "a_lock": 0.0}
    assert loop.held_levels(state, 0.7, ["ta_en", "cp_hi", "lock"]) == {"ta_en": 0.0, "cp_hi": 0.7, "lock": 0.0}
    with pytest.raises(measure.MeasureError):
        loop.held_levels(state, 0.7, ["pump_en"])
