# ------------------------------------------------------------------------------
# test_mismatch.py    seeded subcircuit copies
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import mismatch  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

CELL = """* leaf
.subckt track vdd vss vctrl vtrack track_hold preset_en ibias
N7[1] d1 vctrl tail vss nmos_rvt l=40n nfin=2
N7[0] d1 vctrl tail vss nmos_rvt l=40n nfin=2
N8 d2 vref tail vss nmos_rvt l=40n nfin=2
C1 vtrack vss {80p*cscale} m=1
.ends track
"""


def test_every_transistor_gets_its_own_offset():
    text = mismatch.seeded_cell(CELL, "track", 3)
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(lines) == 3
    values = [float(line.split("delvtrand=")[1]) for line in lines]
    assert len(set(values)) == 3
    assert text.startswith(".subckt track_seed3 vdd")
    assert text.rstrip().endswith(".ends")
    assert "C1 vtrack vss {80p*cscale} m=1" in text


def test_offsets_follow_the_seed_and_name_not_the_order():
    first = mismatch.offsets(["N7[0]", "N8"], 5)
    second = mismatch.offsets(["N8", "N7[0]"], 5)
    assert first == second
    assert mismatch.offsets(["N8"], 6)["N8"] != first["N8"]


def test_offsets_have_the_set_sigma():
    names = [f"N{k}" for k in range(4000)]
    values = list(mismatch.offsets(names, 1).values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))
    assert abs(mean) < 0.001
    assert sigma == pytest.approx(mismatch.SIGMA, rel=0.05)


def test_seeded_cell_rejects_a_missing_or_seeded_cell():
    with pytest.raises(MeasureError, match="no track"):
        mismatch.seeded_cell("* nothing\n", "track", 1)
    with pytest.raises(MeasureError, match="already"):
        mismatch.seeded_cell(CELL.replace("nfin=2\nN8", "nfin=2 delvtrand=0.01\nN8"), "track", 1)
    with pytest.raises(MeasureError, match="no transistor"):
        mismatch.seeded_cell(".subckt track a b\nC1 a b 1p\n.ends\n", "track", 1)


def test_a_scope_draws_a_second_instance_apart():
    first = mismatch.offsets(["N8"], 5)
    assert mismatch.offsets(["N8"], 5, "xa.") != first
    assert mismatch.offsets(["N8"], 5, "xa.") == mismatch.offsets(["N8"], 5, "xa.")


def test_a_named_copy_keeps_its_ports():
    text = mismatch.seeded_cell(CELL, "track", 2, scope="x1.", name="track_up")
    assert text.startswith(".subckt track_up vdd vss vctrl")
