#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detector.py    phase-frequency and lock detector schematics
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tools.schematic import Cell, write  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

INPUT_N_FINS     = 2
INPUT_P_FINS     = 3
CORE_N_FINS      = 3
CORE_P_FINS      = 2
RESET_N_FINS     = 2
RESET_P_FINS     = 2
DELAY_N_FINS     = 1
DELAY_P_FINS     = 1
DELAY_LENGTH     = "44n"
DELAY_VT         = "slvt"
DELAY_STAGES     = 4
BUFFER_N_FINS    = 2
BUFFER_P_FINS    = 2
OUTPUT_N_FINS    = 3
OUTPUT_P_FINS    = 4

WINDOW_STAGES     = 1
WIDE_STAGES       = 2
WINDOW_RESISTOR   = "10k"
WIDE_RESISTOR     = "22k"
STRETCH_RESISTOR  = "80k"
LOAD_FINS         = 1
FAST_FINS         = 3


def fins(count):
    return f"{count} fin" if count == 1 else f"{count} fins"


# ------------------------------------------------------------------------------
# Static gates
# ------------------------------------------------------------------------------

class Gates:
    def __init__(self, cell):
        self.cell = cell
        self.transistors = 0
        self.resistors = 0

    def fet(self, kind, d, g, s, nfin, why, vt="lvt", length="20n"):
        self.transistors += 1
        model, body = ("pmos", "vdd") if kind == "p" else ("nmos", "vss")
        self.cell.fet(kind, f"N{self.transistors}", f"{model}_{vt}", length, nfin, d, g, s, body, why)

    def resistor(self, a, b, value, why):
        self.resistors += 1
        self.cell.resistor(f"R{self.resistors}", value, a, b, why)

    def inv(self, a, y, n_fins, p_fins, why):
        self.fet("p", y, a, "vdd", p_fins, why[0])
        self.fet("n", y, a, "vss", n_fins, why[1])

    def nand(self, inputs, y, n_fins, p_fins, why):
        for a in inputs:
            self.fet("p", y, a, "vdd", p_fins, why[0])
        node = y
        for index, a in enumerate(inputs, 1):
            below = "vss" if index == len(inputs) else f"{y}_s{index}"
            self.fet("n", node, a, below, n_fins, why[1])
            node = below

    def nand_pair(self, first, second, y, n_fins, p_fins, why):
        """NAND of the union of both input lists, built as two mirrored NMOS stacks."""
        for a in first:
            self.fet("p", y, a, "vdd", p_fins, why[0])
        for tag, order in (("a", first), ("b", second)):
            node = y
            for index, a in enumerate(order, 1):
                below = "vss" if index == len(order) else f"{y}_{tag}{index}"
                self.fet("n", node, a, below, n_fins, why[1])
                node = below

    def nor(self, inputs, y, n_fins, p_fins, why):
        node = y
        for index, a in enumerate(inputs, 1):
            above = "vdd" if index == len(inputs) else f"{y}_s{index}"
            self.fet("p", node, a, above, p_fins, why[0])
            node = above
        for a in inputs:
            self.fet("n", y, a, "vss", n_fins, why[1])

    def tgate(self, a, y, n_fins, p_fins, why):
        self.fet("n", y, "vdd", a, n_fins, why[1])
        self.fet("p", y, "vss", a, p_fins, why[0])

    def delay(self, first, names, why):
        node = first
        for after in names:
            self.fet("p", after, node, "vdd", DELAY_P_FINS, why, DELAY_VT, DELAY_LENGTH)
            self.fet("n", after, node, "vss", DELAY_N_FINS, why, DELAY_VT, DELAY_LENGTH)
            node = after
        return node

    def gate_load(self, net):
        why = f"{fins(LOAD_FINS)}: gate capacitance of the RC"
        self.fet("n", "vss", net, "vss", LOAD_FINS, why)
        self.fet("p", "vdd", net, "vdd", LOAD_FINS, why)


# ------------------------------------------------------------------------------
# Phase-frequency detector
# ------------------------------------------------------------------------------

def pfd():
    cell = Cell("pfd", "tri-state NAND PFD with delayed reset")
    for direction, net in (("inout", "vdd"), ("inout", "vss"), ("in", "ref"), ("in", "div"),
                           ("out", "up"), ("out", "up_b"), ("out", "dn"), ("out", "dn_b")):
        cell.port(direction, net)
    gates = Gates(cell)

    sides = (("ref", "ref_b", "ua", "ub", "uc", "up_n", "up", "up_b"),
             ("div", "div_b", "da", "db", "dc", "dn_n", "dn", "dn_b"))
    for clock, clock_b, first, latch, hold, active_n, out, out_b in sides:
        cell.section(f"{clock} side")
        gates.inv(clock, clock_b, INPUT_N_FINS, INPUT_P_FINS,
                  (f"{INPUT_P_FINS} fins: one NAND load", f"{INPUT_N_FINS} fins: edge kept under 10 ps"))
        gates.nand([clock_b, active_n], first, CORE_N_FINS, CORE_P_FINS,
                   (f"{CORE_P_FINS} fins: input NAND", f"{CORE_N_FINS} fins: series stack"))
        gates.nand([first, hold], latch, CORE_N_FINS, CORE_P_FINS,
                   (f"{CORE_P_FINS} fins: latch", f"{CORE_N_FINS} fins: latch stack"))
        gates.nand([latch, "rst_d"], hold, CORE_N_FINS, CORE_P_FINS,
                   (f"{CORE_P_FINS} fins: latch", f"{CORE_N_FINS} fins: latch stack"))
        gates.nand(["rst_d", latch, first], active_n, CORE_N_FINS, CORE_P_FINS,
                   (f"{CORE_P_FINS} fins: drives output pair", f"{CORE_N_FINS} fins: three-high stack"))
        gates.inv(active_n, f"{out}_x", BUFFER_N_FINS, BUFFER_P_FINS,
                  (f"{BUFFER_P_FINS} fins: matched to pass gate", f"{BUFFER_N_FINS} fins: matched to pass gate"))
        gates.tgate(active_n, f"{out}_y", BUFFER_N_FINS, BUFFER_P_FINS,
                    (f"{BUFFER_P_FINS} fins: delay of one inverter", f"{BUFFER_N_FINS} fins: delay of one inverter"))
        gates.inv(f"{out}_y", out, OUTPUT_N_FINS, OUTPUT_P_FINS,
                  (f"{OUTPUT_P_FINS} fins: pump gate and lock detector",
                   f"{OUTPUT_N_FINS} fins: pump gate and lock detector"))
        gates.inv(f"{out}_x", out_b, OUTPUT_N_FINS, OUTPUT_P_FINS,
                  (f"{OUTPUT_P_FINS} fins: dummy switch gate", f"{OUTPUT_N_FINS} fins: dummy switch gate"))

    cell.section("reset")
    gates.nand_pair(["ua", "ub", "da", "db"], ["da", "db", "ua", "ub"], "rst", RESET_N_FINS, RESET_P_FINS,
                    (f"{RESET_P_FINS} fins: both latches set",
                     f"{RESET_N_FINS} fins: mirrored stack, side-independent delay"))
    stages = [f"rst_{stage}" for stage in range(1, DELAY_STAGES)] + ["rst_d"]
    gates.delay("rst", stages, f"{DELAY_VT}, l={DELAY_LENGTH}: sets the reset pulse")
    return cell


# ------------------------------------------------------------------------------
# Lock detector
# ------------------------------------------------------------------------------

def lockdet():
    cell = Cell("lockdet", "lock window detector on up OR dn")
    for direction, net in (("inout", "vdd"), ("inout", "vss"), ("in", "up"), ("in", "dn"),
                           ("in", "ta_en"), ("out", "lock_sample")):
        cell.port(direction, net)
    gates = Gates(cell)

    cell.section("up or dn")
    gates.nor(["up", "dn"], "idle", 2, 3, ("3 fins: two-high stack", "2 fins: light load on up and dn"))
    gates.inv("idle", "any", 2, 2, ("2 fins: flop D and replica", "2 fins: flop D and replica"))

    # Tie the unused reset inputs to vdd so that the replica sees the PFD stack and delay.
    cell.section("reset replica")
    gates.nand_pair(["any", "vdd", "vdd", "vdd"], ["vdd", "vdd", "any", "vdd"], "rep_a", RESET_N_FINS, RESET_P_FINS,
                    ("copy of PFD reset NAND", "copy of PFD reset NAND"))
    node = gates.delay("rep_a", [f"rep_{stage}" for stage in range(1, DELAY_STAGES + 1)], "copy of PFD reset delay")
    gates.nand(["vdd", "vdd", node], "rep_b", CORE_N_FINS, CORE_P_FINS,
               ("copy of PFD output NAND", "copy of PFD output NAND"))

    cell.section("window")
    gates.fet("p", "stretch_r", "rep_b", "vdd", 1, "1 fin: slow return widens the pulse")
    gates.fet("n", "stretch", "rep_b", "vss", FAST_FINS, f"{FAST_FINS} fins: fast leading edge")
    gates.resistor("stretch_r", "stretch", STRETCH_RESISTOR,
                   "stretches the pulse so that the RC stages never swallow it")
    gates.gate_load("stretch")

    # Each stage inverts, so the slow device swaps sides from stage to stage to keep delaying
    # the leading edge.
    fast, slow = f"{FAST_FINS} fins: fast return edge", "1 fin: delayed edge through R"
    node = "stretch"
    for stage in range(1, 1 + WINDOW_STAGES + WIDE_STAGES):
        wide = stage > WINDOW_STAGES
        group = "wide" if wide else "win"
        tap, after = f"{group}_r{stage}", f"{group}_{stage}"
        if stage % 2 == 0:
            gates.fet("p", after, node, "vdd", FAST_FINS, fast)
            gates.fet("n", tap, node, "vss", 1, slow)
        else:
            gates.fet("p", tap, node, "vdd", 1, slow)
            gates.fet("n", after, node, "vss", FAST_FINS, fast)
        gates.resistor(tap, after, WIDE_RESISTOR if wide else WINDOW_RESISTOR,
                       "R x C sets the delay of the leading edge")
        gates.gate_load(after)
        node = after
        if stage == WINDOW_STAGES:
            short = node

    cell.section("window select")
    gates.inv("ta_en", "ta_en_b", 1, 1, ("1 fin: static select", "1 fin: static select"))
    gates.nand([short, "ta_en_b"], "pick_short", 2, 2, ("2 fins: mux leg", "2 fins: mux leg"))
    gates.nand([node, "ta_en"], "pick_wide", 2, 2, ("2 fins: mux leg", "2 fins: mux leg"))
    gates.nand(["pick_short", "pick_wide"], "sample", 2, 2, ("2 fins: sharp flop clock", "2 fins: sharp flop clock"))

    cell.section("sampling flop")
    cell.kit("X1", "DFFHQNx1_ASAP7_75t_R", dict(VSS="vss", VDD="vdd", CLK="sample", D="any", QN="lock_sample"),
             "QN high: last sample in window")
    return cell


def cells():
    return [pfd(), lockdet()]


if __name__ == "__main__":
    write(cells(), __file__)
