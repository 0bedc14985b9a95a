# ------------------------------------------------------------------------------
# test_pump_seeds.py    seed spread of the pump current
# ------------------------------------------------------------------------------
import importlib.util
import statistics
from pathlib import Path

import pytest

from tools import measure
from tools.measure import MeasureError
from tools.mismatch import SEEDS

SPEC = importlib.util.spec_from_file_location("pump_seeds", Path(__file__).parent.parent / "benches" / "pump_seeds.py")
seeds = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seeds)

CASES = Path(__file__).parent / "cases"
SEED_ONE = [seeds.tag(1, legs, side) for legs in seeds.LEGS for side in seeds.SIDES]


# ------------------------------------------------------------------------------
# Extremes and spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratios", [{3: 0.91, 7: 1.12, 9: 1.0}, {9: 1.0, 7: 1.12, 3: 0.91}])
def test_extremes_in_either_order(ratios):
    assert seeds.extremes(ratios) == (0.91, 3, 1.12, 7)


def test_extremes_of_nothing_fail():
    with pytest.raises(MeasureError):
        seeds.extremes({})


def currents(one, four, up_share=1.0):
    """Seed and leg count to (up, dn): ratio one[seed] or four[seed] of 20 and 80 uA, up scaled by up_share."""
    found = {(seeds.NOMINAL, "one"): (20e-6, 20e-6), (seeds.NOMINAL, "four"): (80e-6, 80e-6)}
    for seed in SEEDS:
        found[(seed, "one")] = (20e-6 * one[seed] * up_share, 20e-6 * one[seed])
        found[(seed, "four")] = (80e-6 * four[seed], 80e-6 * four[seed])
    return found


def test_figures_of_a_known_spread():
    one = {seed: 1.0 + 0.01 * (seed - 10) for seed in SEEDS}
    four = {seed: 1.0 - 0.02 * (seed - 10) for seed in SEEDS}
    figures = seeds.seed_figures(currents(one, four))
    assert figures["icp_one_nominal_ua"] == pytest.approx(20.0)
    assert figures["icp_four_nominal_ua"] == pytest.approx(80.0)
    assert (figures["icp_one_low"], figures["icp_one_low_seed"]) == (pytest.approx(0.91), 1)
    assert (figures["icp_one_high"], figures["icp_one_high_seed"]) == (pytest.approx(1.10), 20)
    assert (figures["icp_four_low"], figures["icp_four_low_seed"]) == (pytest.approx(0.80), 20)
    assert (figures["icp_four_high"], figures["icp_four_high_seed"]) == (pytest.approx(1.18), 1)
    values = list(one.values())
    assert figures["icp_one_sigma_pct"] == pytest.approx(100 * statistics.stdev(values) / statistics.mean(values))
    assert figures["icp_four_sigma_pct"] == pytest.approx(2 * figures["icp_one_sigma_pct"], rel=0.02)


def test_the_mean_of_up_and_dn_sets_the_ratio():
    flat = {seed: 1.0 for seed in SEEDS}
    figures = seeds.seed_figures(currents(flat, flat, up_share=1.2))
    assert figures["icp_one_low"] == pytest.approx(1.1)
    assert figures["icp_one_up_sigma_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("dropped", [(seeds.NOMINAL, "one"), (5, "four")])
def test_a_missing_copy_fails(dropped):
    flat = {seed: 1.0 for seed in SEEDS}
    found = currents(flat, flat)
    del found[dropped]
    with pytest.raises(MeasureError):
        seeds.seed_figures(found)


# ------------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------------

def test_settled_currents_of_a_known_run():
    found = seeds.settled_currents(measure.read_wrdata(CASES / "pump_seeds_settled.txt"), SEED_ONE)
    assert found["s1_one_up"] == pytest.approx(-20e-6)
    assert found["s1_four_dn"] == pytest.approx(76e-6)


def test_a_current_still_moving_fails():
    with pytest.raises(MeasureError, match="moved"):
        seeds.settled_currents(measure.read_wrdata(CASES / "pump_seeds_creeping.txt"), SEED_ONE)


@pytest.mark.parametrize("case", ["pump_seeds_garbled.txt", "pump_seeds_missing.txt", "pump_seeds_short.txt",
                                  "no_such_file.txt"])
def test_a_garbled_or_missing_output_fails(case):
    with pytest.raises(MeasureError):
        seeds.settled_currents(measure.read_wrdata(CASES / case), SEED_ONE)


def test_copy_currents_take_each_side_in_its_direction():
    printed = {}
    for seed in (seeds.NOMINAL,) + SEEDS:
        for legs, level in (("one", 20e-6), ("four", 80e-6)):
            printed[seeds.tag(seed, legs, "up")] = -level
            printed[seeds.tag(seed, legs, "dn")] = 0.9 * level
    found = seeds.copy_currents(printed)
    assert found[(4, "four")] == (pytest.approx(80e-6), pytest.approx(72e-6))


def test_an_up_current_of_the_wrong_sign_fails():
    printed = {seeds.tag(seed, legs, side): (-1 if side == "up" else 1) * 20e-6
               for seed in (seeds.NOMINAL,) + SEEDS for legs in seeds.LEGS for side in seeds.SIDES}
    printed[seeds.tag(7, "one", "up")] = 20e-6
    with pytest.raises(MeasureError, match="seed 7"):
        seeds.copy_currents(printed)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_a_seeded_deck_names_its_own_copies(tmp_path):
    text = seeds.deck("header.spice", "cells.spice", "kit.spice", tmp_path / "out.txt", 3, "tt")
    assert "Xbias_s3_one_up vdd 0 icp_s3_one_up" in text and " bias_seed3" in text and " cp_seed3" in text
    assert "Xcp_s3_four_dn vdd 0 icp_s3_four_dn lo hi hi lo hi hi o_s3_four_dn cp_seed3" in text
    assert "$" not in text


def test_the_seeded_cells_draw_with_the_core_scopes():
    netlist = (".subckt bias vdd vss icp ild itrack\nN1 a b vss vss nmos_lvt l=40n nfin=1\n.ends\n"
               ".subckt cp vdd vss icp up up_b dn dn_b cp_hi pump_en out\nN1 a b vss vss nmos_lvt l=40n nfin=1\n.ends\n")
    text = seeds.cells_text(netlist, 2)
    bias = seeds.seeded_cell(netlist, "bias", 2, "xbias.")
    pump = seeds.seeded_cell(netlist, "cp", 2, "xcp.")
    assert bias in text and pump in text
    assert bias.splitlines()[1] != pump.splitlines()[1]
    assert seeds.cells_text(netlist, seeds.NOMINAL).count(".subckt") == 2


def test_operating_point_currents_of_a_known_run():
    found = seeds.printed_currents(CASES / "pump_seeds_op.txt", SEED_ONE)
    assert found["s1_one_up"] == pytest.approx(-20e-6)
    assert found["s1_four_dn"] == pytest.approx(76e-6)


@pytest.mark.parametrize("case", ["pump_seeds_op_garbled.txt", "pump_seeds_op_missing.txt", "no_such_file.txt"])
def test_a_garbled_or_missing_operating_point_fails(case):
    with pytest.raises(MeasureError):
        seeds.printed_currents(CASES / case, SEED_ONE)


def test_an_operating_point_of_another_seed_fails():
    with pytest.raises(MeasureError, match="unwanted"):
        seeds.printed_currents(CASES / "pump_seeds_op.txt", [seeds.tag(2, "one", "up")])


def test_the_operating_point_deck_holds_no_ramp(tmp_path):
    text = seeds.deck("header.spice", "cells.spice", "kit.spice", tmp_path / "out.txt", 3, "ff", None)
    assert "\nop\n" in text and "tran" not in text and "pwl" not in text
    assert f"print i(vm_s3_one_up) i(vm_s3_one_dn) i(vm_s3_four_up) i(vm_s3_four_dn) > {tmp_path / 'out.txt'}" in text
