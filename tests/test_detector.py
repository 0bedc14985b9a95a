# ------------------------------------------------------------------------------
# test_detector.py    detector bench measurements
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
from tools import measure  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

PERIOD = detector.PERIOD
VDD    = 0.7


# ------------------------------------------------------------------------------
# Synthetic cycle
# ------------------------------------------------------------------------------

def write_cycle(path, ref_edge=0.8e-9, skew=3e-12, ripple=10e-6, phase=0.0, drift=0.0):
    """One period: a 20 ps reference ramp, the divider skew later, a 1.2 fC
    up pulse and a ripple at fref on vctrl with an optional linear drift."""
    grid = set(np.round(np.arange(0, PERIOD + 1e-15, 10e-12), 15))
    grid |= {ref_edge - 10e-12, ref_edge + 10e-12, ref_edge + skew - 10e-12, ref_edge + skew + 10e-12,
             1.00e-9, 1.01e-9, 1.06e-9, 1.07e-9}
    time = np.array(sorted(grid))

    def ramp(edge):
        return np.clip((time - edge + 10e-12) / 20e-12, 0, 1) * VDD

    current = np.interp(time, [0, 1.00e-9, 1.01e-9, 1.06e-9, 1.07e-9, PERIOD], [0, 0, 20e-6, 20e-6, 0, 0])
    vctrl = 0.35 + ripple * np.cos(2 * math.pi * time / PERIOD - phase) + drift * time / PERIOD
    with open(path, "w") as handle:
        handle.write("time v(xdet.ref_buf) v(div) v(vctrl) i(vmeter)\n")
        for row in zip(time, ramp(ref_edge), ramp(ref_edge + skew), vctrl, current):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_cycle_known_answer(tmp_path):
    waves = measure.read_wrdata(write_cycle(tmp_path / "cycle.data"))
    charge, offset, component = detector.cycle_figures(waves, 0.0, PERIOD, VDD)
    assert charge == pytest.approx(1.2e-15, rel=1e-6)
    assert offset == pytest.approx(3e-12, abs=1e-16)
    assert abs(component) == pytest.approx(10e-6, rel=1e-3)
    assert component.real == pytest.approx(10e-6, rel=1e-3)


def test_cycle_early_divider_is_negative(tmp_path):
    waves = measure.read_wrdata(write_cycle(tmp_path / "cycle.data", skew=-5e-12))
    _, offset, _ = detector.cycle_figures(waves, 0.0, PERIOD, VDD)
    assert offset == pytest.approx(-5e-12, abs=1e-16)


def test_cycle_drift_adds_no_ripple(tmp_path):
    waves = measure.read_wrdata(write_cycle(tmp_path / "cycle.data", drift=1e-3))
    _, _, component = detector.cycle_figures(waves, 0.0, PERIOD, VDD)
    assert abs(component) == pytest.approx(10e-6, rel=2e-3)


def test_cycle_ripple_phase_kept(tmp_path):
    waves = measure.read_wrdata(write_cycle(tmp_path / "cycle.data", phase=math.pi / 2))
    _, _, component = detector.cycle_figures(waves, 0.0, PERIOD, VDD)
    assert component.imag == pytest.approx(-10e-6, rel=1e-3)
    assert abs(component.real) < 1e-8


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "detector_garbled.data")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.data")


def test_missing_meter_fails():
    waves = measure.read_wrdata(CASES / "detector_no_meter.data")
    with pytest.raises(MeasureError, match="vmeter"):
        detector.cycle_figures(waves, 0.0, PERIOD, VDD)


def test_run_stopped_early_fails():
    waves = measure.read_wrdata(CASES / "detector_short.data")
    with pytest.raises(MeasureError, match="before the cycle"):
        detector.cycle_figures(waves, 0.0, PERIOD, VDD)


def test_cycle_without_divider_edge_fails(tmp_path):
    waves = measure.read_wrdata(write_cycle(tmp_path / "cycle.data", skew=3e-9))
    with pytest.raises(MeasureError, match="rises 0 times"):
        detector.cycle_figures(waves, 0.0, PERIOD, VDD)


# ------------------------------------------------------------------------------
# Two-point solve
# ------------------------------------------------------------------------------

def line(zero, slope=0.1e-15 / 1e-12):
    """(charge, offset, component) of a cycle on a charge line through zero."""
    def cycle(offset):
        return slope * (offset - zero), offset, complex(1e-6 + 1e-6 * (offset - zero) / 1e-12, 2e-6)
    return cycle


@pytest.mark.parametrize("zero", [3e-12, -3e-12, 9e-12, -9e-12])
def test_solve_known_answer_both_signs(zero):
    cycle = line(zero)
    found, component = detector.zero_charge(cycle(-4e-12), cycle(4e-12))
    assert found == pytest.approx(zero, abs=1e-18)
    assert component == pytest.approx(complex(1e-6, 2e-6), abs=1e-12)


def test_solve_refuses_falling_charge():
    cycle = line(2e-12, slope=-0.1e-15 / 1e-12)
    with pytest.raises(MeasureError, match="falls"):
        detector.zero_charge(cycle(-4e-12), cycle(4e-12))


def test_solve_refuses_swapped_offsets():
    cycle = line(2e-12)
    with pytest.raises(MeasureError, match="not in order"):
        detector.zero_charge(cycle(4e-12), cycle(-4e-12))


def test_solve_refuses_zero_beyond_reach():
    cycle = line(40e-12)
    with pytest.raises(MeasureError, match="beyond"):
        detector.zero_charge(cycle(-4e-12), cycle(4e-12))


# ------------------------------------------------------------------------------
# Spur, worst case, margins and gain
# ------------------------------------------------------------------------------

def test_spur_known_answer():
    # 5 GHz/V x 10 uV / 625 MHz = 8e-5
    assert detector.spur_dbc(5e9, 10e-6) == pytest.approx(20 * math.log10(8e-5), abs=1e-9)
    assert detector.spur_dbc(5e9, 10e-6) == pytest.approx(-81.938, abs=1e-3)
    assert detector.spur_dbc(5e9, 20e-6) - detector.spur_dbc(5e9, 10e-6) == pytest.approx(6.0206, abs=1e-4)


def test_spur_refuses_zero_ripple():
    with pytest.raises(MeasureError):
        detector.spur_dbc(5e9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_and_point_in_both_orders(order):
    entries = [((3, 0), (2e-12, 1)), ((7, 2), (-6e-12, 2)), ((11, 1), (5e-12, 3))]
    key, value = detector.worst(dict(entries[::order]))
    assert key == (7, 2)
    assert value[0] == -6e-12


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        detector.worst({})


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_each_seeds_own_worst(order):
    spe = dict([((1, 0), (2.0, 0)), ((1, 1), (-5.0, 0)), ((2, 0), (1.0, 0)), ((2, 2), (0.5, 0))][::order])
    assert detector.margins({1: 15.0, 2: 9.0}, spe) == {1: 10.0, 2: 8.0}


def test_margin_without_window_fails():
    with pytest.raises(MeasureError, match="seed 2"):
        detector.margins({1: 15.0}, {(1, 0): (2.0, 0), (2, 0): (1.0, 0)})


def test_kvco_of_equal_slopes():
    points = [0.2 + 0.05 * k for k in range(7)]
    curves = [[9.6 / 1.115 ** band + 4.0 * (v - 0.35) for v in points] for band in range(8)]
    gain, ratio = detector.kvco_in_use(points, curves, 0.35)
    assert gain == pytest.approx(4.0, rel=1e-9)
    assert 16 <= ratio <= 22


# ------------------------------------------------------------------------------
# Schedule and forcing
# ------------------------------------------------------------------------------

def evaluate(expression, time):
    return eval(expression.replace("\n+ ", ""), {"tanh": math.tanh, "time": time})


def test_schedule_measures_each_point_at_both_offsets():
    segments = detector.schedule([0.35, 0.25, 0.45])
    measured = [segment[6] for segment in segments if segment[6]]
    assert measured == [(point, side) for point in range(3) for side in range(2)]
    for start, stop, edge, offset, _, forced, _ in segments:
        assert stop > start
        assert (edge is None) == (offset is None)
        assert forced or stop - start == pytest.approx(PERIOD)


def test_forcing_is_off_in_every_measured_cycle():
    segments = detector.schedule([0.35, 0.25, 0.45])
    hold, point = detector.forcing(segments)
    for start, stop, _, _, level, forced, _ in segments:
        samples = np.linspace(start, stop, 50)
        if forced:
            assert evaluate(hold, (start + stop) / 2) == pytest.approx(1.0)
            assert evaluate(point, stop - 0.4e-9) == pytest.approx(level, abs=1e-9)
        else:
            assert max(evaluate(hold, t) for t in samples) < 1e-20


# ------------------------------------------------------------------------------
# Seeded core
# ------------------------------------------------------------------------------

def netlist_text():
    folder = ROOT / "build" / "netlist"
    cells = ["refbuf", "ta_cell", "ta_enable", "pfd", "cp", "lf", "bias", "lockdet"]
    missing = [cell for cell in cells if not (folder / f"{cell}.spice").exists()]
    assert not missing, f"run make netlist first, {missing[0]} is not netlisted"
    return "".join((folder / f"{cell}.spice").read_text() for cell in cells)


def test_seeded_core_draws_every_instance_apart():
    text = detector.seeded_core(netlist_text(), 3)
    bodies = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text)
    assert len(bodies) == len(set(bodies)) == 1 + 20 + 2 + 5 + 1 + 1
    devices = [line for line in text.splitlines() if line[:1] in ("N", "n")]
    assert devices and all("delvtrand=" in line for line in devices)
    first = [line for line in text.split(".subckt ta_cell_s3_xta_xr1 ")[1].splitlines() if line.startswith("N1 ")]
    second = [line for line in text.split(".subckt ta_cell_s3_xta_xd1 ")[1].splitlines() if line.startswith("N1 ")]
    assert first[0] != second[0]
    assert re.search(r"(?m)^Xcp .* pump_out cp_s3_xcp$", text)
    assert re.search(r"(?m)^\.subckt snepll_detector_s3 .* pump_out$", text)


def test_nominal_core_has_no_offsets():
    text = detector.seeded_core(netlist_text(), 0)
    assert "delvtrand" not in text
    assert ".subckt snepll_detector_s0 " in text


# ------------------------------------------------------------------------------
# Bias and pump operating point
# ------------------------------------------------------------------------------

def test_bias_nodes_take_the_deck_names():
    state = detector.bias_nodes((CASES / "detector_bias_op.txt").read_text(), "case")
    assert state == {"xdet.icp": pytest.approx(0.38939977038), "xdet.iref_lock": pytest.approx(0.32498757161),
                     "itrack": pytest.approx(0.17158870383), "xdet.xbias.core_n": pytest.approx(0.25296123294),
                     "xdet.xcp.casn": pytest.approx(0.45328025206)}


def test_bias_nodes_garbled_fails():
    with pytest.raises(MeasureError, match="not a number"):
        detector.bias_nodes((CASES / "detector_bias_garbled.txt").read_text(), "case")


def test_bias_nodes_without_pump_fail():
    with pytest.raises(MeasureError, match="no pump"):
        detector.bias_nodes("icp = 0.39\nxbias.core_n = 0.25\n", "case")


def test_a_retry_leaves_out_the_nodeset_and_nothing_else():
    text = ".options klu\n.ic v(vctrl)=0.35\n.nodeset\n+ v(up)=0\n+ v(dn)=0.7\n.tran 2.5p 10n\n"
    assert detector.without_nodeset(text) == ".options klu\n.ic v(vctrl)=0.35\n.tran 2.5p 10n\n"
    assert detector.without_nodeset(".tran 2.5p 10n\n") == ".tran 2.5p 10n\n"


def test_a_retry_of_a_deck_without_a_nodeset_fails(tmp_path):
    with pytest.raises(detector.MeasureError, match="no nodeset"):
        detector.retried_deck(".tran 2.5p 10n\n", tmp_path, "detector_s1_ta", None)
