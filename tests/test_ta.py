# ------------------------------------------------------------------------------
# test_ta.py    time amplifier bench figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ta  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

SWEEP = [-100, -40, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 40, 100]


def clipped(dt, gain=4.0, reach=30.0):
    # Linear up to the chain range, then slope 1 with the sign kept
    if abs(dt) <= reach:
        return gain * dt
    return (gain * reach + abs(dt) - reach) * (1 if dt > 0 else -1)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def test_gain_known_answer():
    table = [(dt, clipped(dt)) for dt in SWEEP]
    assert ta.slope(table) == pytest.approx(4.0)


def test_gain_sign_follows_output_difference():
    table = [(dt, -clipped(dt)) for dt in SWEEP]
    assert ta.slope(table) == pytest.approx(-4.0)


def test_gain_needs_both_points():
    table = [(dt, clipped(dt)) for dt in SWEEP if dt != -2]
    with pytest.raises(ta.BenchError, match="dt = -2"):
        ta.slope(table)


# ------------------------------------------------------------------------------
# Linear range
# ------------------------------------------------------------------------------

def test_linear_range_stops_at_the_chain_range():
    table = [(dt, clipped(dt)) for dt in SWEEP]
    assert ta.linear_range(table, 4.0) == 20


def test_linear_range_takes_the_worse_sign():
    positive = [(dt, clipped(dt, reach=100) if dt > 0 else clipped(dt, reach=8)) for dt in SWEEP]
    negative = [(-dt, -y) for dt, y in positive]
    assert ta.linear_range(positive, 4.0) == 5
    assert ta.linear_range(negative, 4.0) == 5


def test_linear_range_checks_every_point_below():
    table = [(dt, 6.0 * dt if abs(dt) == 5 else clipped(dt, reach=100)) for dt in SWEEP]
    assert ta.linear_range(table, 4.0) == 2


def test_linear_range_rejects_a_negative_gain():
    with pytest.raises(ta.BenchError, match="not positive"):
        ta.linear_range([(dt, -dt) for dt in SWEEP], -1.0)


# ------------------------------------------------------------------------------
# Monotonic errors
# ------------------------------------------------------------------------------

def test_clean_curve_has_no_errors():
    assert ta.monotonic_errors([(dt, clipped(dt)) for dt in SWEEP]) == 0


def test_fall_is_counted():
    table = [(dt, clipped(dt)) for dt in SWEEP]
    table[-1] = (100, 50.0)
    assert ta.monotonic_errors(table) == 1


def test_wrong_sign_is_counted():
    # Only dt = -1 ps (y = +2 ps) lands on the wrong side, and dt = 0 carries no sign
    table = [(dt, clipped(dt) + 6.0) for dt in SWEEP]
    assert ta.monotonic_errors(table) == 1


def test_swapped_outputs_fail_everywhere():
    # The first point has no step before it, so only its sign counts
    table = [(dt, -clipped(dt)) for dt in SWEEP]
    assert ta.monotonic_errors(table) == len(SWEEP)


def test_zero_output_loses_the_sign_either_way():
    assert ta.monotonic_errors([(-1, 0.0), (0, 0.0), (1, 4.0)]) == 1
    assert ta.monotonic_errors([(-1, -4.0), (0, 0.0), (1, 0.0)]) == 1


def test_order_of_the_table_does_not_matter():
    table = [(dt, clipped(dt)) for dt in SWEEP]
    assert ta.monotonic_errors(list(reversed(table))) == 0


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_is_printed_and_taken_out_of_the_curve():
    figures = ta.transfer_figures([(dt, clipped(dt) - 1.0) for dt in SWEEP])
    assert figures["offset_ps"] == pytest.approx(-1.0)
    assert figures["offset_in_ps"] == pytest.approx(-0.25)
    assert figures["gain"] == pytest.approx(4.0)
    assert figures["linear_range_ps"] == 20
    assert figures["monotonic_errors"] == 0


@pytest.mark.parametrize("offset", [-6.0, 6.0])
def test_offset_beyond_one_step_loses_the_sign(offset):
    # With y(0) taken out first, the sign error disappears
    table = [(dt, clipped(dt) + offset) for dt in SWEEP]
    _, curve = ta.without_offset(table)
    assert ta.monotonic_errors(curve) == 0
    for order in (table, list(reversed(table))):
        figures = ta.transfer_figures(order)
        assert figures["monotonic_errors"] == 1
        assert figures["offset_ps"] == pytest.approx(offset)
        assert figures["offset_in_ps"] == pytest.approx(offset / 4)


def test_offset_needs_the_zero_point():
    with pytest.raises(ta.BenchError, match="dt = 0"):
        ta.transfer_figures([(dt, clipped(dt)) for dt in SWEEP if dt != 0])


def test_logged_sweep_with_an_offset():
    offsets = [-2, -1, 0, 1, 2]
    rows = ta.parse((CASES / "ta_offset.log").read_text(), len(offsets))
    figures = ta.transfer_figures([(dt, row[0]) for dt, row in zip(offsets, rows)])
    assert figures["offset_ps"] == pytest.approx(-6.0)
    assert figures["gain"] == pytest.approx(4.0)
    assert figures["linear_range_ps"] == 2
    assert figures["monotonic_errors"] == 1


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def test_parse_reads_picoseconds():
    log = "dout1 = 2.5e-11\nlat1 = 2.4e-10\ndin1 = -5e-12\n"
    assert ta.parse(log, 1) == [pytest.approx((25.0, 240.0, -5.0))]


def test_parse_rejects_a_missing_measure():
    log = "dout1 = 2.5e-11\nlat1 = 2.4e-10\n"
    with pytest.raises(ta.BenchError, match="din1"):
        ta.parse(log, 1)


def test_parse_rejects_a_garbled_value():
    with pytest.raises(ta.BenchError, match="dout2 is not a number"):
        ta.parse((CASES / "ta_garbled.log").read_text(), 5)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_run_with_a_recovered_operating_point_is_read(fake_ngspice):
    # A gmin stepping warning followed by a good source stepping is not a fault
    folder = fake_ngspice(CASES / "ta_bypass_recovered.log")
    table, latency, edge, cpu = ta.simulate("ta_bypass", [-2, 0, 2], 0, ["header.spice"], folder)
    assert ta.slope(table) == pytest.approx((1.269299 + 2.723275) / 4, rel=1e-6)
    assert latency == pytest.approx(68.38004)
    assert edge == pytest.approx(4.843475)
    assert cpu >= 0


def test_aborted_run_fails_despite_exit_code_zero(fake_ngspice):
    folder = fake_ngspice(CASES / "ta_bypass_aborted.log")
    with pytest.raises(ta.ngspice.SimulationError, match="Timestep too small"):
        ta.simulate("ta_bypass", [-2, 0, 2], 0, ["header.spice"], folder)


# ------------------------------------------------------------------------------
# refbuf edge
# ------------------------------------------------------------------------------

def test_edge_reads_picoseconds():
    assert ta.edge_time({"ref_rise": 1.8e-11, "ref_fall": 1.5e-11}) == pytest.approx(18.0)


def test_edge_takes_the_slower_edge():
    assert ta.edge_time({"ref_rise": 1.5e-11, "ref_fall": 2.2e-11}) == pytest.approx(22.0)
    assert ta.edge_time({"ref_rise": 2.2e-11, "ref_fall": 1.5e-11}) == pytest.approx(22.0)


def test_edge_rejects_a_missing_measure():
    with pytest.raises(ta.BenchError, match="ref_fall"):
        ta.edge_time({"ref_rise": 1.8e-11})


def test_edge_rejects_a_swapped_measure():
    with pytest.raises(ta.BenchError, match="not positive"):
        ta.edge_time({"ref_rise": -1.8e-11, "ref_fall": 1.5e-11})


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_measures_every_cycle_and_the_edges():
    text = ta.deck([-2, 0, 2], 1, ["header.spice"])
    for name in ("dout3", "lat3", "din3", "ref_rise", "ref_fall"):
        assert f".meas tran {name} " in text
    assert "dout4" not in text


def test_deck_drives_the_inputs_through_refbuf():
    text = ta.deck([0], 1, ["header.spice"])
    assert "xdr   vdd 0 srx ref refbuf" in text
    assert "_ASAP7_75t_R" not in text.replace("* BUFx2_ASAP7_75t_R", "")


def test_deck_loads_both_inputs_alike():
    def gate_loads(net):
        return sorted((words[5], words[-1]) for words in map(str.split, text.splitlines())
                      if words and words[0].startswith("N") and words[2] == net)

    text = ta.deck([0], 1, ["header.spice"])
    assert gate_loads("ref") == gate_loads("div") == [("nmos_lvt", "nfin=2"), ("pmos_lvt", "nfin=2")]


def test_deck_sets_the_bypass_input():
    assert "ven   ta_en 0 0" in ta.deck([0], 0, ["header.spice"])
    assert "ven   ta_en 0 {vdd}" in ta.deck([0], 1, ["header.spice"])


def test_source_times_increase_over_the_whole_sweep():
    text = ta.deck(ta.OFFSETS_PS, 1, ["header.spice"])
    for source in ("vsr", "vsd"):
        line = next(line for line in text.splitlines() if line.startswith(source))
        words = line.split("pwl(")[1].rstrip(")").split()
        times = [float(word.rstrip("p")) for word in words[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), source


def test_source_rises_at_each_offset():
    points = ta.pwl([1000.0]).split()
    assert points[:6] == ["0", "0", "992.500p", "0", "1007.500p", "{vdd}"]


def test_setup_rejects_a_netlist_without_the_enable_cell(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".include models.pm\n")
    netlist.write_text(".subckt ta_cell vdd vss in out en enb\n.ends\n.subckt refbuf vdd vss in out\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(ta.BenchError, match="ta_enable"):
        ta.setup()
