# ------------------------------------------------------------------------------
# test_loop.py    known answers for the loop bench's own arithmetic
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from tools import measure

SPEC = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)
CASES = Path(__file__).parent / "cases"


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

TRANSISTOR = loop.writes(3, loop.preset_wait(2.2e3, 3.5e-12))
SETTLING = loop.writes(3, 0)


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


def test_step_stages_pair_the_edges_late_then_step():
    first, natural = loop.first_compared(TRANSISTOR), -1.3e-9
    for wanted in (25e-12, -25e-12):
        stages = loop.step_stages(TRANSISTOR, natural, wanted)
        plain, moved = loop.reference_edges(first + 2), loop.reference_edges(first + 2, stages)
        divider = np.array(plain) + natural
        errors = (divider - np.array(moved) + 0.5 / loop.FREF) % (1 / loop.FREF) - 0.5 / loop.FREF
        assert np.allclose(errors[4:first - 1], loop.PRE_STEP)
        assert np.allclose(errors[first - 1:], wanted)
        assert stages[0][0] > 2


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


def test_transistor_schedule_waits_five_r1_c2_with_the_pump_off():
    release, on = loop.preset_release_time(TRANSISTOR), loop.pump_on_time(TRANSISTOR)
    assert on - release >= 5 * 2.2e3 * 3.5e-12
    assert on - release < 5 * 2.2e3 * 3.5e-12 + 1.5 / loop.FREF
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


# settling rule

def test_settled_compares_the_last_two_blocks():
    flat = np.concatenate([np.linspace(50e-12, 5e-12, 40), np.full(32, 4.6e-12), np.full(32, 4.0e-12)])
    assert loop.settled(flat)[0] == 1
    assert loop.settled(flat)[1] == pytest.approx(-0.6e-12)
    drifting = np.concatenate([np.full(16, 8e-12), np.full(16, 6e-12)])
    assert loop.settled(drifting)[0] == 0
    assert loop.settled(drifting[::-1])[0] == 0


def test_settled_needs_two_blocks():
    with pytest.raises(measure.MeasureError):
        loop.settled(np.zeros(31))


# correction from two opposite steps

def decaying(start, offset, cycles=10, rate=0.85):
    return offset + start * rate ** np.arange(cycles)


def test_correction_passes_a_loop_that_pumps_against_the_step():
    plus, minus = decaying(25e-12, -8e-12), decaying(-25e-12, -8e-12)
    ok, step, end, charge = loop.correction(plus, minus, 1.2e-15, -1.3e-15)
    assert ok == 1
    assert step == pytest.approx(50e-12)
    assert end == pytest.approx(50e-12 * np.mean(0.85 ** np.arange(7, 10)))
    assert charge == pytest.approx(2.5e-15)


def test_correction_fails_a_swapped_charge_sign():
    plus, minus = decaying(25e-12, 0.0), decaying(-25e-12, 0.0)
    assert loop.correction(plus, minus, -1e-15, 1e-15)[0] == 0
    assert loop.correction(minus, plus, 1e-15, -1e-15)[0] == 0
    assert loop.correction(minus, plus, -1e-15, 1e-15)[0] == 1


def test_correction_fails_a_growing_difference():
    plus, minus = decaying(25e-12, 0.0, rate=1.05), decaying(-25e-12, 0.0, rate=1.05)
    assert loop.correction(plus, minus, 1e-15, -1e-15)[0] == 0


def test_short_correction_fails():
    with pytest.raises(measure.MeasureError):
        loop.correction([25e-12, 20e-12], [-25e-12, -20e-12], 1e-15, -1e-15)


def test_count_needs_the_ratio_in_every_cycle():
    assert loop.count_ok(np.full(9, loop.RATIO)) == 1
    assert loop.count_ok(np.r_[np.full(8, loop.RATIO), loop.RATIO + 1]) == 0
    assert loop.count_ok(np.full(4, loop.RATIO)) == 0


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
    assert "vctrl itrack snepll_detector" in settling and "ntrack itrack itrack" in settling
