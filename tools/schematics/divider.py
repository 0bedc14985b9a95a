#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divider.py    TSPC 2/3 divider cell schematic
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tools.schematic import Cell, write  # noqa: E402

# ------------------------------------------------------------------------------
# Flop sizes and reasons
# ------------------------------------------------------------------------------

FLOP_FINS = dict(
    up             = 2,
    up_clock       = 2,
    down           = 1,
    precharge      = 2,
    evaluate       = 2,
    evaluate_clock = 2,
    out_up         = 2,
    out_clock      = 2,
    out_down       = 2,
)

FLOP_REASONS = dict(
    up             = "2 fins: series pull-up settles in half a 12 GHz cycle",
    up_clock       = "2 fins: latch pull-up within the low clock phase",
    down           = "1 fin: pull-down is not timed by the clock",
    precharge      = "2 fins: precharge in the low clock phase",
    evaluate       = "2 fins: evaluate before the output stage races",
    evaluate_clock = "2 fins: shares the evaluate current",
    out_up         = "2 fins: drives the buffer and next-cell gates",
    out_clock      = "2 fins: output pull-down in series",
    out_down       = "2 fins: output pull-down in series",
)


class Devices:
    def __init__(self, cell):
        self.cell = cell
        self.count = 0

    def add(self, kind, nfin, d, g, s, why):
        self.count += 1
        model, body = ("pmos_lvt", "vdd") if kind == "p" else ("nmos_lvt", "vss")
        self.cell.fet(kind, f"N{self.count}", model, "20n", nfin, d, g, s, body, why)

    def tspc(self, name, inputs, q):
        """Positive-edge TSPC flop whose first stage is a NOR of the inputs."""
        fins, why = FLOP_FINS, FLOP_REASONS
        latch, pre = f"{name}_latch", f"{name}_pre"

        node = "vdd"
        for index, gate in enumerate(inputs, 1):
            below = f"{name}_up{index}"
            self.add("p", fins["up"], node, gate, below, why["up"])
            node = below
        self.add("p", fins["up_clock"], node, "fin", latch, why["up_clock"])
        for gate in inputs:
            self.add("n", fins["down"], latch, gate, "vss", why["down"])

        self.add("p", fins["precharge"], "vdd", "fin", pre, why["precharge"])
        self.add("n", fins["evaluate"], pre, latch, f"{name}_foot", why["evaluate"])
        self.add("n", fins["evaluate_clock"], f"{name}_foot", "fin", "vss", why["evaluate_clock"])

        self.add("p", fins["out_up"], "vdd", pre, q, why["out_up"])
        self.add("n", fins["out_clock"], q, "fin", f"{name}_hold", why["out_clock"])
        self.add("n", fins["out_down"], f"{name}_hold", pre, "vss", why["out_down"])


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def div23():
    cell = Cell("div23", "TSPC 2/3 divider cell with end-of-cycle logic")
    for direction, net in (("inout", "vdd"), ("inout", "vss"), ("in", "fin"), ("out", "fout"),
                           ("in", "mod_in"), ("out", "mod_out"), ("in", "p")):
        cell.port(direction, net)
    devices = Devices(cell)

    devices.tspc("toggle", ["toggle", "swallow"], "toggle")
    devices.tspc("swallow", ["swallow_en_n", "toggle_n"], "swallow")
    devices.tspc("mod", ["mod_in_n", "toggle", "swallow"], "mod_out")

    # gates
    devices.add("p", 2, "vdd", "toggle", "toggle_n", "2 fins: complement for the swallow latch")
    devices.add("n", 2, "toggle_n", "toggle", "vss", "2 fins: matches the pull-up")
    devices.add("p", 3, "vdd", "toggle_n", "fout", "3 fins: clocks the twelve gates of the next cell")
    devices.add("n", 3, "fout", "toggle_n", "vss", "3 fins: symmetric edges into the next cell")
    devices.add("p", 1, "vdd", "p", "swallow_en_n", "1 fin: static program input")
    devices.add("p", 1, "vdd", "mod_out", "swallow_en_n", "1 fin: light load on mod_out")
    devices.add("n", 2, "swallow_en_n", "mod_out", "swallow_en_mid", "2 fins: two in series")
    devices.add("n", 2, "swallow_en_mid", "p", "vss", "2 fins: two in series")
    devices.add("p", 1, "vdd", "mod_in", "mod_in_n", "1 fin: mod_in is early by two input cycles")
    devices.add("n", 1, "mod_in_n", "mod_in", "vss", "1 fin: light load on the next cell")
    return cell


def cells():
    return [div23()]


if __name__ == "__main__":
    write(cells(), __file__)
