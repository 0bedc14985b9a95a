#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py    ring oscillator stage schematic
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tools.schematic import Cell, write  # noqa: E402

CAPACITOR_FINS = (566, 595, 637, 687, 748, 815, 892)
SWITCH_FINS    = (113, 119, 127, 137, 150, 163, 178)

BAND_NOTE = ("A segment is in when its c input is high. The switch passes at most about vdd - Vth,\n"
             "so the pmos capacitor to vdd stays inverted over most of the swing.")


def vco_stage():
    cell = Cell("vco_stage", "starved ring stage with band capacitors")
    for direction, net in (("inout", "vdd"), ("inout", "vss"), ("in", "in"), ("out", "out"),
                           ("in", "vn"), ("in", "vp")):
        cell.port(direction, net)
    for band in range(1, 8):
        cell.port("in", f"c{band}")

    cell.section("Fixed leg")
    cell.fet("p", "N1", "pmos_lvt", "40n", 230, "out", "in", "vdd", "vdd",
             "230 fins: unstarved pull-up, its share holds the tuning span near 19%")
    cell.fet("n", "N2", "nmos_lvt", "40n", 230, "out", "in", "vss", "vss", "230 fins: unstarved pull-down, as N1")

    cell.section("Starved leg")
    cell.fet("p", "N3", "pmos_lvt", "40n", 460, "pa", "vp", "vdd", "vdd", "460 fins: 8:1 mirror of the replica")
    cell.fet("p", "N4", "pmos_lvt", "40n", 460, "out", "in", "pa", "vdd",
             "460 fins: twice the fixed leg, ring sized for about 4 mW")
    cell.fet("n", "N5", "nmos_lvt", "40n", 460, "out", "in", "nb", "vss", "460 fins: as N4")
    cell.fet("n", "N6", "nmos_lvt", "40n", 460, "nb", "vn", "vss", "vss", "460 fins: 8:1 mirror of the replica")

    cell.section("Fixed load")
    cell.fet("p", "N7", "pmos_lvt", "40n", 1150, "vdd", "out", "vdd", "vdd",
             "1150 fins: MOS capacitor, puts band 0 at 9.6 GHz")
    cell.fet("n", "N8", "nmos_lvt", "40n", 1150, "vss", "out", "vss", "vss",
             "1150 fins: pairs N7 for a flat C over the swing")

    cell.section("Band segments", BAND_NOTE)
    for step, (switch, capacitor) in enumerate(zip(SWITCH_FINS, CAPACITOR_FINS), 1):
        cell.fet("n", f"N{7 + 2 * step}", "nmos_lvt", "20n", switch, "out", f"c{step}", f"m{step}", "vss",
                 f"{switch} fins: one switch fin per five capacitor fins, low series R")
        cell.fet("p", f"N{8 + 2 * step}", "pmos_lvt", "40n", capacitor, "vdd", f"m{step}", "vdd", "vdd",
                 f"{capacitor} fins: step {step}, 11% lower frequency")
    return cell


def cells():
    return [vco_stage()]


if __name__ == "__main__":
    write(cells(), __file__)
