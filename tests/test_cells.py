# ------------------------------------------------------------------------------
# test_cells.py    leaf-cell netlists follow the kit and wire-load rules
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from tools import netlist

ROOT = Path(__file__).resolve().parent.parent
LEAVES = re.search(r"(?m)^LEAVES\s*:=\s*(.+)$", (ROOT / "Makefile").read_text())[1].split()
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt", "sram")}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    for cell in LEAVES:
        netlist.netlist(cell, folder)
    return {cell: (folder / f"{cell}.spice").read_text() for cell in LEAVES}


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*.+"]


@pytest.mark.parametrize("cell", LEAVES)
def test_devices_are_kit_fins_and_scaled_passives(netlists, cell):
    for words in elements(netlists[cell]):
        kind = words[0][0].upper()
        assert kind in "NRCX", f"{cell}: {words[0]} is not a transistor, passive or kit cell"
        if kind == "N":
            assert words[5] in MODELS and re.search(r"\bnfin=\d+", " ".join(words)), " ".join(words)
        elif kind == "R" and not words[0].startswith("Cwire_"):
            assert "*rscale}" in words[3], " ".join(words)
        elif kind == "C" and not words[0].startswith("Cwire_"):
            assert "*cscale}" in words[3], " ".join(words)
        elif kind == "X":
            assert words[-1].endswith("_ASAP7_75t_R"), " ".join(words)


@pytest.mark.parametrize("cell", LEAVES)
def test_every_internal_net_has_one_wire_load(netlists, cell):
    text = netlists[cell]
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    body = [line for line in text.splitlines() if line and not line.startswith("Cwire_")]
    nets = netlist.internal_nets(body[1:], ports)
    loads = re.findall(r"(?m)^Cwire_(\S+) (\S+) vss \{cwire\}$", text)
    assert sorted(net for net, _ in loads) == sorted(nets)
    assert all(name == net for name, net in loads)


def test_unknown_element_fails():
    with pytest.raises(ValueError, match="unexpected element"):
        netlist.internal_nets(["V1 a 0 0.7"], ["a"])
