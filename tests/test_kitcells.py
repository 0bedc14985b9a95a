# ------------------------------------------------------------------------------
# test_kitcells.py    known answers for the kit cell flattening
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from tools import kitcells

SMALL = kitcells.subcircuits((Path(__file__).parent / "cases" / "kit_small.sp").read_text())


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] in "Nc"]


def test_resistor_ladder_merges_into_the_port():
    text = kitcells.flattened("CHAIN", SMALL)
    devices = [words for words in elements(text) if words[0].startswith("N")]
    assert [words[:5] for words in devices] == [["N0", "y", "a", "vss", "vss"], ["N1", "y", "a", "vdd", "vdd"]]
    assert all(not re.match(r"(?i)w=", word) for words in devices for word in words)
    assert "nfin=3" in devices[0]


def test_capacitance_is_kept_and_summed():
    capacitors = {tuple(words[1:3]): words[3] for words in elements(kitcells.flattened("CHAIN", SMALL))
                  if words[0].startswith("c")}
    # 1f + 2f + 3000a to vss on the merged input, the coupling cap kept whole
    assert capacitors == {("a", "vss"): "6f", ("a", "y"): "0.5f"}


def test_no_resistor_is_left():
    assert not any(words[0].lower().startswith("r") for words in elements(kitcells.flattened("CHAIN", SMALL)))


def test_joined_ports_are_refused():
    with pytest.raises(ValueError, match="joins the ports"):
        kitcells.flattened("SHORT", SMALL)


def test_garbled_value_is_refused():
    with pytest.raises(ValueError, match="not a kit element value"):
        kitcells.flattened("GARBLED", SMALL)


def test_missing_cell_is_refused():
    with pytest.raises(KeyError):
        kitcells.flattened("NOCELL", SMALL)


def test_kit_buffer_keeps_its_pins_and_capacitance():
    library = kitcells.subcircuits(kitcells.KIT.read_text())
    text = kitcells.flattened("BUFx2_ASAP7_75t_R", library)
    nodes = {node for words in elements(text) for node in words[1:3]}
    assert {"a", "y", "vss", "vdd"} <= nodes
    assert len(nodes) == 5
    total = sum(kitcells.value(words[3]) for words in elements(text) if words[0].startswith("c"))
    assert 0.5e-15 < total < 2e-15
