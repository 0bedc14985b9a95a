# ------------------------------------------------------------------------------
# test_units.py    known answers for the parallel unit merge
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

from tools import units

SMALL = (Path(__file__).parent / "cases" / "units_small.sp").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] == "N"]


def test_three_units_become_one_instance_in_place():
    text, removed = units.merged(SMALL)
    rows = devices(text)
    assert rows[0] == ["N1[2]", "out", "a", "vss", "vss", "nmos_slvt", "l=500n", "nfin=1", "m=3"]
    assert text.splitlines().index("C1 out vss 1f m=1") == 3
    assert removed == 1 + 1 + 1


def test_a_set_m_counts_towards_the_sum():
    rows = {words[0]: words for words in devices(units.merged(SMALL)[0])}
    assert rows["N2"][-1] == "m=3"
    assert "N3" not in rows


def test_other_shapes_offsets_and_cells_stay_apart():
    text = units.merged(SMALL)[0]
    names = [words[0] for words in devices(text)]
    assert names == ["N1[2]", "N2", "N4", "N5[1]", "N5[0]", "N6", "N7", "N1"]
    assert devices(text)[-1] == ["N1", "out", "a", "vss", "vss", "nmos_slvt", "l=500n", "nfin=1"]


def test_continued_lines_are_left_whole():
    text = units.merged(SMALL)[0]
    assert text.count("+ l=500n nfin=1") == 2


def test_a_netlist_without_units_is_unchanged():
    once = units.merged(SMALL)[0]
    assert units.merged(once) == (once, 0)


@pytest.mark.parametrize("bad", ["m=0", "m=2.5", "m=x", "m=2 m=3"])
def test_a_garbled_multiplier_fails(bad):
    with pytest.raises(units.UnitError):
        units.merged(f".subckt c a\nN1 a a 0 0 nmos_slvt {bad}\n.ends c\n")


def current(body, folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}\n")
    (folder / "row.sp").write_text(f"* row\n.include {pdk / 'asap7/models/ngspice/7nm_TT.pm'}\nvd d 0 0.3\n"
                                   f"vg g 0 0.35\n{body}\n.control\nop\nprint -i(vd)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "row.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    found = re.search(r"-i\(vd\)\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    return float(found[1])


def test_a_merged_row_carries_the_row_current(tmp_path):
    row = "\n".join(f"N{index} d g 0 0 nmos_slvt l=500n nfin=1" for index in range(16))
    merged = units.merged(row)[0]
    assert len(devices(merged)) == 1
    whole = current(row, tmp_path)
    assert whole == pytest.approx(15.45e-6, rel=0.02)
    assert current(merged, tmp_path) == pytest.approx(whole, rel=1e-6)


def test_the_merged_file_names_its_source(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(SMALL)
    path = units.merged_file(source, tmp_path, "benches/loop.py")
    text = path.read_text()
    assert path.name == "cells_merged.spice"
    assert text.startswith(f"* Written by benches/loop.py through tools/units.py from {source}\n")
    assert text.split("\n", 1)[1] == units.merged(SMALL)[0]
