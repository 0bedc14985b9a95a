#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ta.py    time amplifier and reference buffer schematics
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tools.schematic import Cell, write  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

SLOW_FINS = 1
FAST_FINS = 5

LOGIC_FINS  = 2
DRIVER_FINS = 4
START_FINS  = 14

RECEIVER_FINS = 2
BUFFER_FINS   = 6

RAIL_NOTE = ("The enable devices sit at the rails so that the enable edges couple into pint and nint "
             "rather than into out.\n"
             "With them next to the output, odd and even cells slowed down at different moments "
             "and y(dt) rippled by 20%.")

START_NOTE = ("The start output copies the enb path and its load, so the chain edge and the other chain's enables track "
              "over corners.\n"
              "The 14-fin dummy on start sets their alignment, because the gain near dt = 0 rises with overlap and falls "
              "with a gap.")


def add_ports(cell, ports):
    for direction, net in ports:
        cell.port(direction, net)


# ------------------------------------------------------------------------------
# Dual-delay cell
# ------------------------------------------------------------------------------

def ta_cell():
    cell = Cell("ta_cell", "dual-delay inverter of the time amplifier")
    add_ports(cell, (("inout", "vdd"), ("inout", "vss"), ("in", "in"), ("out", "out"), ("in", "en"),
                     ("in", "enb")))

    # The pmos drains sit on the rail side, as in the hand-drawn cell. Keep them there so the netlist does
    # not change, and note that the FinFET model is symmetric in drain and source.
    cell.section("X1 inverter")
    cell.fet("p", "N1", "pmos_lvt", "20n", SLOW_FINS, "vdd", "in", "out", "vdd", "1 fin: sets tau_slow")
    cell.fet("n", "N2", "nmos_lvt", "20n", SLOW_FINS, "out", "in", "vss", "vss", "1 fin: sets tau_slow")

    cell.section("Tri-state inverter, enables at the rails", RAIL_NOTE)
    cell.fet("p", "N3", "pmos_lvt", "20n", FAST_FINS, "vdd", "enb", "pint", "vdd",
             "5 fins: same as N4, off once the other input rises")
    cell.fet("p", "N4", "pmos_lvt", "20n", FAST_FINS, "pint", "in", "out", "vdd",
             "5 fins: tau_slow/tau_fast = 4 with the x1 pair")
    cell.fet("n", "N5", "nmos_lvt", "20n", FAST_FINS, "out", "in", "nint", "vss",
             "5 fins: tau_slow/tau_fast = 4 with the x1 pair")
    cell.fet("n", "N6", "nmos_lvt", "20n", FAST_FINS, "nint", "en", "vss", "vss",
             "5 fins: same as N5, off once the other input rises")
    return cell


# ------------------------------------------------------------------------------
# Enable lines and chain start
# ------------------------------------------------------------------------------

def ta_enable():
    cell = Cell("ta_enable", "matched enable lines and chain start of the TA")
    add_ports(cell, (("inout", "vdd"), ("inout", "vss"), ("in", "in"), ("in", "ta_en"), ("out", "en"),
                     ("out", "enb"), ("out", "start")))
    logic, driver = LOGIC_FINS, DRIVER_FINS

    cell.section("Gated NAND2 of in and ta_en")
    cell.fet("p", "N1", "pmos_lvt", "20n", logic, "a", "in", "vdd", "vdd", "2 fins: NAND2, drives b and the TG")
    cell.fet("p", "N2", "pmos_lvt", "20n", logic, "a", "ta_en", "vdd", "vdd", "2 fins: holds a high in bypass")
    cell.fet("n", "N3", "nmos_lvt", "20n", logic, "a", "in", "ax", "vss", "2 fins: in next to the output")
    cell.fet("n", "N4", "nmos_lvt", "20n", logic, "ax", "ta_en", "vss", "vss", "2 fins: ta_en static, at the rail")

    cell.section("En path, two inversions after a")
    cell.fet("p", "N5", "pmos_lvt", "20n", logic, "b", "a", "vdd", "vdd", "2 fins: delay equal to the TG")
    cell.fet("n", "N6", "nmos_lvt", "20n", logic, "b", "a", "vss", "vss", "2 fins: delay equal to the TG")
    cell.fet("p", "N9", "pmos_lvt", "20n", driver, "en", "b", "vdd", "vdd", "4 fins: 10 ps edge on 10 cells")
    cell.fet("n", "N10", "nmos_lvt", "20n", driver, "en", "b", "vss", "vss", "4 fins: 10 ps edge on 10 cells")

    cell.section("Enb path, TG in place of an inversion")
    cell.fet("n", "N7", "nmos_lvt", "20n", logic, "c", "vdd", "a", "vss", "2 fins: TG, matches N5 and N6")
    cell.fet("p", "N8", "pmos_lvt", "20n", logic, "c", "vss", "a", "vdd", "2 fins: TG, matches N5 and N6")
    cell.fet("p", "N11", "pmos_lvt", "20n", driver, "enb", "c", "vdd", "vdd", "4 fins: same as N9")
    cell.fet("n", "N12", "nmos_lvt", "20n", driver, "enb", "c", "vss", "vss", "4 fins: same as N10")

    cell.section("Chain start, replica of the enb path", START_NOTE)
    cell.fet("p", "N13", "pmos_lvt", "20n", logic, "sa", "in", "vdd", "vdd", "2 fins: replica of N1")
    cell.fet("p", "N14", "pmos_lvt", "20n", logic, "sa", "vdd", "vdd", "vdd", "2 fins: replica of N2, held off")
    cell.fet("n", "N15", "nmos_lvt", "20n", logic, "sa", "in", "sx", "vss", "2 fins: replica of N3")
    cell.fet("n", "N16", "nmos_lvt", "20n", logic, "sx", "vdd", "vss", "vss", "2 fins: replica of N4, held on")
    cell.fet("p", "N17", "pmos_lvt", "20n", logic, "sb", "sa", "vdd", "vdd", "2 fins: replica of N5")
    cell.fet("n", "N18", "nmos_lvt", "20n", logic, "sb", "sa", "vss", "vss", "2 fins: replica of N6")
    cell.fet("n", "N19", "nmos_lvt", "20n", logic, "sc", "vdd", "sa", "vss", "2 fins: replica of N7")
    cell.fet("p", "N20", "pmos_lvt", "20n", logic, "sc", "vss", "sa", "vdd", "2 fins: replica of N8")
    cell.fet("p", "N21", "pmos_lvt", "20n", driver, "sen", "sb", "vdd", "vdd", "4 fins: dummy, loads sb as N9 loads b")
    cell.fet("n", "N22", "nmos_lvt", "20n", driver, "sen", "sb", "vss", "vss",
             "4 fins: dummy, loads sb as N10 loads b")
    cell.fet("p", "N23", "pmos_lvt", "20n", driver, "start", "sc", "vdd", "vdd", "4 fins: same as N11")
    cell.fet("n", "N24", "nmos_lvt", "20n", driver, "start", "sc", "vss", "vss", "4 fins: same as N12")
    cell.fet("p", "N25", "pmos_lvt", "20n", START_FINS, "sload", "start", "vdd", "vdd",
             "14 fins: dummy load, aligns start with the enables")
    cell.fet("n", "N26", "nmos_lvt", "20n", START_FINS, "sload", "start", "vss", "vss",
             "14 fins: dummy load, aligns start with the enables")
    return cell


# ------------------------------------------------------------------------------
# Reference receiver
# ------------------------------------------------------------------------------

def refbuf():
    cell = Cell("refbuf", "reference receiver, two inverters")
    add_ports(cell, (("inout", "vdd"), ("inout", "vss"), ("in", "in"), ("out", "out")))
    edge = "6 fins: edges well inside 20 ps into the TA and a BUFx2"

    # pmos drains on the rail side, as in ta_cell

    cell.fet("p", "N1", "pmos_lvt", "20n", RECEIVER_FINS, "vdd", "in", "mid", "vdd",
             "2 fins: light load on the pad side")
    cell.fet("n", "N2", "nmos_lvt", "20n", RECEIVER_FINS, "mid", "in", "vss", "vss", "2 fins: FO3 into N3 and N4")
    cell.fet("p", "N3", "pmos_lvt", "20n", BUFFER_FINS, "vdd", "mid", "out", "vdd", edge)
    cell.fet("n", "N4", "nmos_lvt", "20n", BUFFER_FINS, "out", "mid", "vss", "vss", edge)
    return cell


def cells():
    return [ta_cell(), ta_enable(), refbuf()]


if __name__ == "__main__":
    write(cells(), __file__)
