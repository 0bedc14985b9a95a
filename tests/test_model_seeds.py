# ------------------------------------------------------------------------------
# test_model_seeds.py    model bench at the pump current's seed extremes
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("model", Path(__file__).parent.parent / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


def seed_fit(one=(0.9, 1.12), four=(0.92, 1.1)):
    figures = {"icp_one_low": one[0], "icp_one_high": one[1], "icp_four_low": four[0], "icp_four_high": four[1],
               "icp_one_nominal_ua": 20.0, "icp_four_nominal_ua": 80.0,
               "icp_one_sigma_pct": 5.0, "icp_four_sigma_pct": 4.0}
    return {"pump_seed_figures": figures, "pump_vctrl_v": [0.0, 0.35, 0.7],
            "pump_up_a": [[0.0, 20e-6, 0.0], [0.0, 80e-6, 0.0]],
            "pump_dn_a": [[0.0, 20e-6, 0.0], [0.0, 80e-6, 0.0]]}


# ------------------------------------------------------------------------------
# Ratios and scaled tables
# ------------------------------------------------------------------------------

def test_ratios_take_one_leg_for_the_ta_and_four_for_bypass():
    ratios = model.seed_ratios(seed_fit())
    assert ratios == {"low": {"ta": 0.9, "bypass": 0.92}, "high": {"ta": 1.12, "bypass": 1.1}}


def test_a_fit_without_a_seed_run_fails():
    with pytest.raises(model.ModelError, match="no pump seed run"):
        model.seed_ratios({})


@pytest.mark.parametrize("one", [(1.05, 1.12), (0.9, 0.98), (0.0, 1.1), (float("nan"), 1.1)])
def test_extremes_that_do_not_bracket_the_pump_fail(one):
    with pytest.raises(model.ModelError):
        model.seed_ratios(seed_fit(one=one))


def test_a_garbled_seed_figure_fails():
    fit = seed_fit()
    fit["pump_seed_figures"]["icp_four_high"] = "1.1"
    with pytest.raises(model.ModelError, match="four-leg high"):
        model.seed_ratios(fit)


def test_scaled_pump_scales_each_mode_by_its_own_ratio():
    fit = seed_fit()
    scaled = model.scaled_pump(fit, {"ta": 0.5, "bypass": 2.0})
    assert scaled["pump_up_a"][0][1] == pytest.approx(10e-6)
    assert scaled["pump_dn_a"][1][1] == pytest.approx(160e-6)
    assert fit["pump_up_a"][0][1] == 20e-6


def test_the_seed_run_must_agree_with_the_pump_fit():
    fit = seed_fit()
    assert model.seed_nominal_gap(fit) == pytest.approx(0.0)
    fit["pump_seed_figures"]["icp_four_nominal_ua"] = 84.0
    with pytest.raises(model.ModelError, match="bypass"):
        model.seed_nominal_gap(fit)


# ------------------------------------------------------------------------------
# Points and judgement
# ------------------------------------------------------------------------------

def nominal(widths, peaks):
    figures = {}
    for (mode, name), width in widths.items():
        figures[f"bw_{mode}_{name}_mhz"] = width
        figures[f"peaking_{mode}_{name}_db"] = peaks[(mode, name)]
        figures[f"bw_classical_{mode}_{name}_mhz"] = 1.0
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_points_are_the_least_and_most_bandwidth_of_each_mode(order):
    widths = {("ta", "n16_lock"): 9.5, ("ta", "n22_low"): 6.6, ("ta", "n20_high"): 8.7,
              ("bypass", "n16_lock"): 7.0, ("bypass", "n22_low"): 10.7, ("bypass", "n20_high"): 9.3}
    items = list(widths.items())[::order]
    figures = nominal(dict(items), {key: 1.0 for key in widths})
    assert model.seed_points(figures) == {"ta": {"low": "n22_low", "high": "n16_lock"},
                                          "bypass": {"low": "n16_lock", "high": "n22_low"}}


def test_points_without_a_mode_fail():
    with pytest.raises(model.ModelError, match="bypass"):
        model.seed_points(nominal({("ta", "n20_lock"): 8.0}, {("ta", "n20_lock"): 1.0}))


def test_a_seed_extreme_can_set_the_judged_figures():
    figures = nominal({("ta", "n20_lock"): 9.0, ("ta", "n22_low"): 6.0, ("bypass", "n20_lock"): 9.5},
                      {("ta", "n20_lock"): 0.8, ("ta", "n22_low"): 1.0, ("bypass", "n20_lock"): 0.7})
    found = {"bw_ta_seed_low_mhz": 5.2, "peaking_ta_seed_low_db": 1.3,
             "bw_ta_seed_high_mhz": 9.8, "peaking_ta_seed_high_db": 0.7,
             "bw_bypass_seed_low_mhz": 8.9, "peaking_bypass_seed_low_db": 0.9,
             "bw_bypass_seed_high_mhz": 13.9, "peaking_bypass_seed_high_db": 0.6}
    judged = model.seed_judgement(figures, found)
    assert judged == {"bw_ta_mhz": 5.2, "peaking_ta_db": 1.3, "bw_bypass_mhz": 13.9, "peaking_bypass_db": 0.9}


def test_the_nominal_points_stay_judged_when_the_extremes_have_margin():
    figures = nominal({("ta", "n22_low"): 4.5, ("bypass", "n22_low"): 13.0},
                      {("ta", "n22_low"): 2.0, ("bypass", "n22_low"): 1.9})
    found = {"bw_ta_seed_low_mhz": 5.0, "peaking_ta_db_unused": 0.0, "peaking_ta_seed_low_db": 1.0,
             "bw_bypass_seed_high_mhz": 12.0, "peaking_bypass_seed_high_db": 1.0}
    judged = model.seed_judgement(figures, found)
    assert judged == {"bw_ta_mhz": 4.5, "peaking_ta_db": 2.0, "bw_bypass_mhz": 13.0, "peaking_bypass_db": 1.9}
