# ------------------------------------------------------------------------------
# test_corners.py    the block checks' corner source
# ------------------------------------------------------------------------------
import pytest

from tools import corners

CASES = corners.ROOT / "tests" / "cases"


def test_signoff_corners_match_the_limits():
    table = corners.all_corners()
    assert table["ss"] == {"process": "ss", "vdd": 0.665, "temp": 125.0, "rscale": 1.2,
                           "cscale": 1.2, "cwire": 0.15e-15}
    assert table["ff"]["temp"] == -40.0 and table["ff"]["vdd"] == 0.735


def test_crossings_swap_one_spread():
    table = corners.all_corners()
    assert table["ss_cold"]["temp"] == -40.0 and table["ss_cold"]["process"] == "ss"
    assert table["ff_hot"]["temp"] == 125.0 and table["ff_hot"]["vdd"] == 0.665
    assert table["ss_plow"]["rscale"] == 0.8 and table["ff_phigh"]["cscale"] == 1.2


def test_missing_corner_fails():
    with pytest.raises(corners.CornerError, match="lacks"):
        corners.signoff_corners(CASES / "limits_no_ff.toml")


def test_garbled_entry_fails():
    with pytest.raises(corners.CornerError, match="incomplete"):
        corners.signoff_corners(CASES / "limits_garbled.toml")


def test_missing_file_fails():
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.signoff_corners(CASES / "nothing_here.toml")


def test_unknown_process_has_no_models(tmp_path):
    with pytest.raises(corners.CornerError, match="no model card"):
        corners.models({"process": "nokit"}, tmp_path)
