#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# output.py    output buffer and duty detector schematics
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tools.schematic import Cell, write  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

INPUT_P_FINS     = 5
INPUT_N_FINS     = 4
TRIM_BASE_P_FINS = 5
TRIM_BASE_N_FINS = 4
TRIM_UNIT_FINS   = 1
TRIM_LENGTH      = "40n"
SPLIT_P_FINS     = 7
SPLIT_N_FINS     = 6
PREDRIVER_P_FINS = 10
PREDRIVER_N_FINS = 9
PASS_GATE_FINS   = 10
KEEPER_FINS      = 3
DRIVER_P_FINS    = 32
DRIVER_N_FINS    = 28

FILTER_RESISTOR   = "100k"
FILTER_CAPACITOR  = "120f"
SWAP_GATE_FINS    = 1
TAIL_FINS         = 6
PAIR_FINS         = 4
LATCH_N_FINS      = 4
LATCH_P_FINS      = 2
RESET_FINS        = 2
SET_RESET_FINS    = 2


def fet(cell, kind, name, nfin, d, g, s, why, length="20n"):
    model, body = ("pmos_lvt", "vdd") if kind == "p" else ("nmos_lvt", "vss")
    cell.fet(kind, name, model, length, nfin, d, g, s, body, why)


# ------------------------------------------------------------------------------
# Output buffer
# ------------------------------------------------------------------------------

def outbuf():
    cell = Cell("outbuf", "clock output buffer with duty trim")
    cell.port("inout", "vdd")
    cell.port("inout", "vss")
    cell.port("in", "in")
    for bit in range(5):
        cell.port("in", f"t{bit}")
    cell.port("out", "clk_t")
    cell.port("out", "clk_c")

    cell.section("input inverter")
    sharp = "5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring"
    fet(cell, "p", "N1", INPUT_P_FINS, "x0", "in", "vdd", sharp)
    fet(cell, "n", "N2", INPUT_N_FINS, "x0", "in", "vss", sharp)

    cell.section("duty trim stage")
    fet(cell, "p", "N3", TRIM_BASE_P_FINS, "x1", "x0", "vdd", "5 fins at 40 nm: code 16 centres the duty", TRIM_LENGTH)
    fet(cell, "n", "N4", TRIM_BASE_N_FINS, "x1", "x0", "vss", "4 fins at 40 nm: code 16 centres the duty", TRIM_LENGTH)
    even = "40 nm keeps the code steps even"
    number = 5
    for bit in range(5):
        weight = 2 ** bit
        fins = TRIM_UNIT_FINS * weight
        fet(cell, "p", f"N{number}", fins, f"up{bit}", f"t{bit}", "vdd",
            f"{fins} fins: pull-up weight {weight}, on while t{bit} low")
        fet(cell, "p", f"N{number + 1}", fins, "x1", "x0", f"up{bit}", even, TRIM_LENGTH)
        fet(cell, "n", f"N{number + 2}", fins, f"dn{bit}", f"t{bit}", "vss",
            f"{fins} fins: pull-down weight {weight}, on while t{bit} high")
        fet(cell, "n", f"N{number + 3}", fins, "x1", "x0", f"dn{bit}", even, TRIM_LENGTH)
        number += 4

    cell.section("split")
    split = "7/6 fins: drives the split without a large load on the trim node"
    taper = "10/9 fins: taper of 3 into the clk_t driver"
    matched = "10 fins: delay matches the true-path inverter"
    fet(cell, "p", f"N{number}", SPLIT_P_FINS, "x2", "x1", "vdd", split)
    fet(cell, "n", f"N{number + 1}", SPLIT_N_FINS, "x2", "x1", "vss", split)
    fet(cell, "p", f"N{number + 2}", PREDRIVER_P_FINS, "x3", "x2", "vdd", taper)
    fet(cell, "n", f"N{number + 3}", PREDRIVER_N_FINS, "x3", "x2", "vss", taper)
    fet(cell, "n", f"N{number + 4}", PASS_GATE_FINS, "x2", "vdd", "x4", matched)
    fet(cell, "p", f"N{number + 5}", PASS_GATE_FINS, "x2", "vss", "x4", matched)
    number += 6

    cell.section("crossing lock")
    weak = "3 fins: weak, aligns the clk_t and clk_c crossings"
    fet(cell, "p", f"N{number}", KEEPER_FINS, "x4", "x3", "vdd", weak)
    fet(cell, "n", f"N{number + 1}", KEEPER_FINS, "x4", "x3", "vss", weak)
    fet(cell, "p", f"N{number + 2}", KEEPER_FINS, "x3", "x4", "vdd", weak)
    fet(cell, "n", f"N{number + 3}", KEEPER_FINS, "x3", "x4", "vss", weak)
    number += 4

    cell.section("output drivers")
    balanced = "32/28 fins: 20 fF serializer load, balanced edges"
    fet(cell, "p", f"N{number}", DRIVER_P_FINS, "clk_t", "x3", "vdd", balanced)
    fet(cell, "n", f"N{number + 1}", DRIVER_N_FINS, "clk_t", "x3", "vss", balanced)
    fet(cell, "p", f"N{number + 2}", DRIVER_P_FINS, "clk_c", "x4", "vdd", balanced)
    fet(cell, "n", f"N{number + 3}", DRIVER_N_FINS, "clk_c", "x4", "vss", balanced)
    return cell


# ------------------------------------------------------------------------------
# Duty detector
# ------------------------------------------------------------------------------

def dutydet():
    cell = Cell("dutydet", "RC duty detector with swapped StrongARM")
    for direction, net in (("inout", "vdd"), ("inout", "vss"), ("in", "clk_t"), ("in", "clk_c"),
                           ("in", "cmp_clk"), ("in", "cmp_swap"), ("out", "cmp_out")):
        cell.port(direction, net)

    cell.section("low-pass filters")
    ripple = "second pole: 5 to 45 uV of ripple"
    settle = "120 fF: settles to 0.1% of duty in 220 ns at ss"
    cell.resistor("R1", FILTER_RESISTOR, "clk_t", "ft1", "100 kOhm: at most 5 uA from clk_t")
    cell.capacitor("C1", FILTER_CAPACITOR, "ft1", "vss", "120 fF: 12 ns with R1")
    cell.resistor("R2", FILTER_RESISTOR, "ft1", "ft2", ripple)
    cell.capacitor("C2", FILTER_CAPACITOR, "ft2", "vss", settle)
    cell.resistor("R3", FILTER_RESISTOR, "clk_c", "fc1", "100 kOhm: at most 5 uA from clk_c")
    cell.capacitor("C3", FILTER_CAPACITOR, "fc1", "vss", "120 fF: 12 ns with R3")
    cell.resistor("R4", FILTER_RESISTOR, "fc1", "fc2", ripple)
    cell.capacitor("C4", FILTER_CAPACITOR, "fc2", "vss", settle)

    cell.section("input swap")
    static = "1 fin: static select"
    no_current = "1 fin: carries no DC current"
    fet(cell, "p", "N1", 1, "swap_n", "cmp_swap", "vdd", static)
    fet(cell, "n", "N2", 1, "swap_n", "cmp_swap", "vss", static)
    fet(cell, "n", "N3", SWAP_GATE_FINS, "ft2", "swap_n", "inp", no_current)
    fet(cell, "p", "N4", SWAP_GATE_FINS, "ft2", "cmp_swap", "inp", no_current)
    fet(cell, "n", "N5", SWAP_GATE_FINS, "fc2", "swap_n", "inn", no_current)
    fet(cell, "p", "N6", SWAP_GATE_FINS, "fc2", "cmp_swap", "inn", no_current)
    fet(cell, "n", "N7", SWAP_GATE_FINS, "fc2", "cmp_swap", "inp", no_current)
    fet(cell, "p", "N8", SWAP_GATE_FINS, "fc2", "swap_n", "inp", no_current)
    fet(cell, "n", "N9", SWAP_GATE_FINS, "ft2", "cmp_swap", "inn", no_current)
    fet(cell, "p", "N10", SWAP_GATE_FINS, "ft2", "swap_n", "inn", no_current)

    cell.section("strongarm comparator")
    gain = "4 fins: gain at the vdd/2 common mode"
    regenerate = "regenerates in 30 ps at ss"
    precharge = "2 fins: precharge while cmp_clk is low"
    clear = "2 fins: clears the pair drains, no memory"
    fet(cell, "n", "N11", TAIL_FINS, "tail", "cmp_clk", "vss", "6 fins: decision within 70 ps at ss")
    fet(cell, "n", "N12", PAIR_FINS, "di1", "inp", "tail", gain)
    fet(cell, "n", "N13", PAIR_FINS, "di2", "inn", "tail", gain)
    fet(cell, "n", "N14", LATCH_N_FINS, "outn", "outp", "di1", regenerate)
    fet(cell, "n", "N15", LATCH_N_FINS, "outp", "outn", "di2", regenerate)
    fet(cell, "p", "N16", LATCH_P_FINS, "outn", "outp", "vdd", regenerate)
    fet(cell, "p", "N17", LATCH_P_FINS, "outp", "outn", "vdd", regenerate)
    fet(cell, "p", "N18", RESET_FINS, "outn", "cmp_clk", "vdd", precharge)
    fet(cell, "p", "N19", RESET_FINS, "outp", "cmp_clk", "vdd", precharge)
    fet(cell, "p", "N20", RESET_FINS, "di1", "cmp_clk", "vdd", clear)
    fet(cell, "p", "N21", RESET_FINS, "di2", "cmp_clk", "vdd", clear)

    cell.section("output latch")
    hold = "2 fins: holds while both are high"
    equal = "2 fins: equal load on outn and outp"
    flop = "2 fins: drives a kit flip-flop"
    fet(cell, "p", "N22", SET_RESET_FINS, "q", "outn", "vdd", "2 fins: NAND latch, set by outn low")
    fet(cell, "p", "N23", SET_RESET_FINS, "q", "q_n", "vdd", hold)
    fet(cell, "n", "N24", SET_RESET_FINS, "q", "outn", "sr1", equal)
    fet(cell, "n", "N25", SET_RESET_FINS, "sr1", "q_n", "vss", "2 fins")
    fet(cell, "p", "N26", SET_RESET_FINS, "q_n", "outp", "vdd", "2 fins: NAND latch, reset by outp low")
    fet(cell, "p", "N27", SET_RESET_FINS, "q_n", "q", "vdd", hold)
    fet(cell, "n", "N28", SET_RESET_FINS, "q_n", "outp", "sr2", equal)
    fet(cell, "n", "N29", SET_RESET_FINS, "sr2", "q", "vss", "2 fins")
    fet(cell, "p", "N30", SET_RESET_FINS, "cmp_out", "q_n", "vdd", flop)
    fet(cell, "n", "N31", SET_RESET_FINS, "cmp_out", "q_n", "vss", flop)
    return cell


def cells():
    return [outbuf(), dutydet()]


if __name__ == "__main__":
    write(cells(), __file__)
