#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump.py    bias, charge pump and loop filter schematics
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tools.schematic import Cell, write  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

UNIT_N = ("nmos_lvt", "20n", 16)
UNIT_P = ("pmos_lvt", "20n", 20)

CORE_RESISTOR  = "16.9k"
CORE_N_FINS    = 8
CORE_K_FINS    = 64
CORE_P_FINS    = 4
STARTUP_LENGTH = "400n"

CASCODE_N_FINS   = 24
CASCODE_P_FINS   = 30
CASCODE_N_BIAS   = ("nmos_lvt", "20n", 5)
CASCODE_P_BIAS   = ("pmos_lvt", "20n", 7)
REPLICA_P_FINS   = 18
REPLICA_N_FINS   = 15
DRIVER_N_FINS    = 1
DRIVER_P_FINS    = 6
DRIVER_VT        = "slvt"
RAIL_VT          = "rvt"
SUPPLY_GATE_FINS = 2
DECOUPLING       = "200f"

DIVIDER_RESISTOR = "240"
HEAD_FINS        = 128
FOOT_FINS        = 96
GATE_N_FINS      = 80
GATE_P_FINS      = 96
GATE_VT          = "lvt"


def add_ports(cell, ports):
    for direction, net in ports:
        cell.port(direction, net)


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def bias():
    cell = Cell("bias", "weak-inversion beta multiplier, 20 uA")
    add_ports(cell, (("inout", "vdd"), ("inout", "vss"), ("out", "vbn"), ("out", "vbp")))

    cell.fet("n", "N1", "nmos_lvt", "40n", CORE_N_FINS, "core_n", "core_n", "vss", "vss", "weak inversion at 3.4 uA")
    cell.fet("n", "N2", "nmos_lvt", "40n", CORE_K_FINS, "core_p", "core_n", "core_r", "vss", "K = 8: 57 mV across R1")
    cell.resistor("R1", CORE_RESISTOR, "core_r", "vss", "3.4 uA core at tt")
    cell.fet("p", "N3", "pmos_lvt", "40n", CORE_P_FINS, "core_n", "core_p", "vdd", "vdd", "1:1 core mirror")
    cell.fet("p", "N4", "pmos_lvt", "40n", CORE_P_FINS, "core_p", "core_p", "vdd", "vdd", "1:1 core mirror")
    cell.fet("p", "N5", "pmos_lvt", "40n", 5 * CORE_P_FINS, "vbn", "core_p", "vdd", "vdd", "5x core: 20 uA")
    cell.fet("n", "N6", *UNIT_N, "vbn", "vbn", "vss", "vss", "pump NMOS unit")
    cell.fet("n", "N7", "nmos_lvt", "40n", 38, "vbp", "core_n", "vss", "vss", "38 fins: 20 uA at its higher Vds")
    cell.fet("p", "N8", *UNIT_P, "vbp", "vbp", "vdd", "vdd", "pump PMOS unit")
    cell.fet("p", "N9", "pmos_lvt", STARTUP_LENGTH, 1, "start", "vss", "vdd", "vdd", "long and weak: start-up pull-up")
    cell.fet("n", "N10", "nmos_lvt", "40n", 4 * CORE_N_FINS, "start", "core_n", "vss", "vss",
             "4x core: holds start low")
    cell.fet("n", "N11", "nmos_lvt", "20n", 2, "core_p", "start", "core_n", "vss", "kicks the core on")
    return cell


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

def pump_transistors():
    n_unit, p_unit = UNIT_N, UNIT_P
    parts = [
        # sink side replica and cascode bias
        ("p", p_unit[0], p_unit[1], REPLICA_P_FINS, "bn", "vbp", "vdd", "vdd",
         "short of a unit: runs at higher Vsd than the bias"),
        ("n", "nmos_lvt", "20n", CASCODE_N_FINS, "bn", "casn", "rep_n", "vss", "replica of the cascode switch"),
        ("n", *n_unit, "rep_n", "bn", "vss", "vss", "replica of the leg source"),
        ("p", *p_unit, "casn", "vbp", "vdd", "vdd", "unit: 20 uA from vbp"),
        ("n", *CASCODE_N_BIAS, "casn", "casn", "vss", "vss", "sets 70 mV under the cascodes"),

        # source side replica and cascode bias
        ("n", n_unit[0], n_unit[1], REPLICA_N_FINS, "bp", "vbn", "vss", "vss",
         "short of a unit: runs at higher Vds than the bias"),
        ("p", "pmos_lvt", "20n", CASCODE_P_FINS, "bp", "casp", "rep_p", "vdd", "replica of the switch"),
        ("p", *p_unit, "rep_p", "bp", "vdd", "vdd", "replica of the leg source"),
        ("n", *n_unit, "casp", "vbn", "vss", "vss", "unit: 20 uA from vbn"),
        ("p", *CASCODE_P_BIAS, "casp", "casp", "vdd", "vdd", "sets 70 mV over the cascodes"),
    ]

    # legs
    for leg in range(1, 5):
        group = "1" if leg == 1 else "4"
        parts += [
            ("n", *n_unit, f"xn{leg}", "bn", "vss", "vss", f"leg {leg} sink, 20 uA"),
            ("n", "nmos_lvt", "20n", CASCODE_N_FINS, "out", f"dn_on{group}", f"xn{leg}", "vss",
             "24 fins: weak inversion, low Vdsat"),
            ("n", "nmos_lvt", "20n", CASCODE_N_FINS, "vdd", f"dn_off{group}", f"xn{leg}", "vss",
             "dummy, dumps to vdd"),
            ("p", *p_unit, f"xp{leg}", "bp", "vdd", "vdd", f"leg {leg} source, 20 uA"),
            ("p", "pmos_lvt", "20n", CASCODE_P_FINS, "out", f"up_on{group}", f"xp{leg}", "vdd",
             "30 fins: weak inversion, low Vdsat"),
            ("p", "pmos_lvt", "20n", CASCODE_P_FINS, "vss", f"up_off{group}", f"xp{leg}", "vdd",
             "dummy, dumps to vss"),
        ]

    # Switch drivers. On the up side the fast device is the NMOS, so it takes the larger fin count.
    fast, slow = "slvt: on before the dummy is off", "rvt, small: slow to turn off"
    for group, scale in (("1", 1), ("4", 3)):
        n_fins, p_fins = DRIVER_N_FINS * scale, DRIVER_P_FINS * scale
        parts += [
            ("p", f"pmos_{DRIVER_VT}", "20n", p_fins, f"dn_on{group}", "dn_b", f"sn{group}", "vdd", fast),
            ("n", f"nmos_{RAIL_VT}", "20n", n_fins, f"dn_on{group}", "dn_b", "vss", "vss", slow),
            ("p", f"pmos_{DRIVER_VT}", "20n", p_fins, f"dn_off{group}", "dn", f"sn{group}", "vdd", fast),
            ("n", f"nmos_{RAIL_VT}", "20n", n_fins, f"dn_off{group}", "dn", "vss", "vss", slow),
            ("p", f"pmos_{RAIL_VT}", "20n", n_fins, f"up_on{group}", "up", "vdd", "vdd", slow),
            ("n", f"nmos_{DRIVER_VT}", "20n", p_fins, f"up_on{group}", "up", f"sp{group}", "vss", fast),
            ("p", f"pmos_{RAIL_VT}", "20n", n_fins, f"up_off{group}", "up_b", "vdd", "vdd", slow),
            ("n", f"nmos_{DRIVER_VT}", "20n", p_fins, f"up_off{group}", "up_b", f"sp{group}", "vss", fast),
        ]

    # enables
    parts += [
        ("p", "pmos_lvt", "20n", 1, "en1_b", "pump_en", "vdd", "vdd", "static"),
        ("n", "nmos_lvt", "20n", 1, "en1_b", "pump_en", "vss", "vss", "static"),
        ("p", "pmos_lvt", "20n", 1, "en4_b", "pump_en", "vdd", "vdd", "nand"),
        ("p", "pmos_lvt", "20n", 1, "en4_b", "cp_hi", "vdd", "vdd", "nand"),
        ("n", "nmos_lvt", "20n", 1, "en4_b", "pump_en", "nand_x", "vss", "nand"),
        ("n", "nmos_lvt", "20n", 1, "nand_x", "cp_hi", "vss", "vss", "nand"),
        ("p", "pmos_lvt", "20n", 1, "en4", "en4_b", "vdd", "vdd", "static"),
        ("n", "nmos_lvt", "20n", 1, "en4", "en4_b", "vss", "vss", "static"),
    ]

    # driver supplies and gate holds
    hold = "holds the gate, else it floats"
    for group, on, off in (("1", "pump_en", "en1_b"), ("4", "en4", "en4_b")):
        gate = SUPPLY_GATE_FINS
        parts += [
            ("n", "nmos_lvt", "20n", gate, f"sn{group}", on, "casn", "vss", "pass casn"),
            ("p", "pmos_lvt", "20n", gate, f"sn{group}", off, "casn", "vdd", "pass casn"),
            ("n", "nmos_lvt", "20n", 1, f"sn{group}", off, "vss", "vss", "legs off: switches off"),
            ("n", "nmos_lvt", "20n", gate, f"sp{group}", on, "casp", "vss", "pass casp"),
            ("p", "pmos_lvt", "20n", gate, f"sp{group}", off, "casp", "vdd", "pass casp"),
            ("p", "pmos_lvt", "20n", 1, f"sp{group}", on, "vdd", "vdd", "legs off: switches off"),
            ("n", "nmos_lvt", "20n", 1, f"dn_on{group}", off, "vss", "vss", hold),
            ("n", "nmos_lvt", "20n", 1, f"dn_off{group}", off, "vss", "vss", hold),
            ("p", "pmos_lvt", "20n", 1, f"up_on{group}", on, "vdd", "vdd", hold),
            ("p", "pmos_lvt", "20n", 1, f"up_off{group}", on, "vdd", "vdd", hold),
        ]
    return parts


def cp():
    cell = Cell("cp", "four-leg cascoded charge pump")
    add_ports(cell, (("inout", "vdd"), ("inout", "vss"), ("in", "vbn"), ("in", "vbp"), ("in", "up"),
                     ("in", "up_b"), ("in", "dn"), ("in", "dn_b"), ("in", "cp_hi"), ("in", "pump_en"),
                     ("out", "out")))

    for index, (kind, *rest) in enumerate(pump_transistors(), 1):
        cell.fet(kind, f"N{index}", *rest)

    cell.capacitor("C1", DECOUPLING, "casn", "vss", "holds casn against driver edges")
    cell.capacitor("C2", DECOUPLING, "casp", "vdd", "holds casp against driver edges")
    cell.capacitor("C3", DECOUPLING, "sn1", "vss", "driver supply")
    cell.capacitor("C4", DECOUPLING, "sn4", "vss", "driver supply")
    cell.capacitor("C5", DECOUPLING, "sp1", "vdd", "driver supply")
    cell.capacitor("C6", DECOUPLING, "sp4", "vdd", "driver supply")
    return cell


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def lf():
    cell = Cell("lf", "passive loop filter with preset")
    add_ports(cell, (("inout", "vdd"), ("inout", "vss"), ("inout", "vctrl"), ("in", "preset_en")))
    gate_n, gate_p = f"nmos_{GATE_VT}", f"pmos_{GATE_VT}"
    driver = "drives about 300 fins of gate"
    centred = "under 20 Ohm: keeps the divider centred"

    cell.resistor("R1", "2.2k", "vctrl", "zero", "loop zero")
    cell.capacitor("C1", "100p", "zero", "vss", "integrating capacitor")
    cell.capacitor("C2", "3.5p", "vctrl", "vss", "ripple capacitor, C1/C2 = 29")
    cell.fet("p", "N1", "pmos_lvt", "20n", 2, "preset_x", "preset_en", "vdd", "vdd", "small load on the pin")
    cell.fet("n", "N2", "nmos_lvt", "20n", 1, "preset_x", "preset_en", "vss", "vss", "small load on the pin")
    cell.fet("p", "N9", "pmos_lvt", "20n", 8, "preset_on", "preset_x", "vdd", "vdd", driver)
    cell.fet("n", "N10", "nmos_lvt", "20n", 4, "preset_on", "preset_x", "vss", "vss", driver)
    cell.fet("p", "N11", "pmos_lvt", "20n", 8, "preset_b", "preset_on", "vdd", "vdd", driver)
    cell.fet("n", "N12", "nmos_lvt", "20n", 4, "preset_b", "preset_on", "vss", "vss", driver)
    cell.fet("p", "N3", "pmos_lvt", "20n", HEAD_FINS, "top", "preset_b", "vdd", "vdd", centred)
    cell.resistor("R2", DIVIDER_RESISTOR, "top", "mid", "upper half of the divider")
    cell.resistor("R3", DIVIDER_RESISTOR, "mid", "bottom", "lower half of the divider")
    cell.fet("n", "N4", "nmos_lvt", "20n", FOOT_FINS, "bottom", "preset_on", "vss", "vss", centred)
    cell.fet("n", "N5", gate_n, "20n", GATE_N_FINS, "vctrl", "preset_on", "mid", "vss",
             "lvt: leaks less than slvt for its Ron")
    cell.fet("p", "N6", gate_p, "20n", GATE_P_FINS, "vctrl", "preset_b", "mid", "vdd",
             "lvt: leaks less than slvt for its Ron")
    cell.fet("n", "N7", gate_n, "20n", GATE_N_FINS, "zero", "preset_on", "mid", "vss", "charges C1 directly")
    cell.fet("p", "N8", gate_p, "20n", GATE_P_FINS, "zero", "preset_b", "mid", "vdd", "charges C1 directly")
    return cell


def cells():
    return [bias(), cp(), lf()]


if __name__ == "__main__":
    write(cells(), __file__)
