#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# schematic.py    xschem leaf schematics from cell descriptions
# ------------------------------------------------------------------------------
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTIONS = ROOT / "tools" / "schematics"
SYMBOLS = ROOT / "xschem" / "symbols"

# ------------------------------------------------------------------------------
# Symbols, models and grid
# ------------------------------------------------------------------------------

HEADER = ("v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}")
RULE = "-" * 78

PORT_SYMBOLS = {"inout": "iopin", "in": "ipin", "out": "opin"}
FET_SYMBOLS  = {"n": "nfet", "p": "pfet"}
FET_PINS     = (("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0))
TWO_PINS     = ((0, -30), (0, 30))
MODELS       = {f"{flavour}_{vt}" for flavour in ("nmos", "pmos") for vt in ("lvt", "rvt", "slvt")}
PREFIXES     = {"nfet": "N", "pfet": "N", "res": "R", "capa": "C", "kit": "X"}
SCALES       = {"res": "rscale", "capa": "cscale"}

PORT_X      = -400
PORT_STEP   = 30
COLUMNS     = 4
COLUMN_STEP = 800
ROW_STEP    = 160
TITLE_SPACE = 110
NOTE_LINE   = 30
REASON_X    = 180

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
LENGTH = re.compile(r"[1-9][0-9]*n$")
VALUE = re.compile(r"[0-9.]+[a-zA-Z]*$")


class SchematicError(ValueError):
    pass


def plain_text(text, what):
    if not isinstance(text, str) or not text.strip():
        raise SchematicError(f"{what}: text is empty")
    if any(mark in text for mark in "{}\\"):
        raise SchematicError(f"{what}: braces and backslashes are not allowed in text ({text!r})")
    return text


def kit_pins(symbol):
    path = SYMBOLS / f"{symbol}.sym"
    if not path.exists():
        raise SchematicError(f"no kit symbol {path}")
    pins = {}
    for line in path.read_text().splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if found:
            x1, y1, x2, y2 = (float(value) for value in found.groups()[:4])
            pins[found.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return pins


# ------------------------------------------------------------------------------
# Cell description
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, name, description):
        if not NET.match(name):
            raise SchematicError(f"bad cell name {name!r}")
        plain_text(description, name)
        if len(description.split()) >= 10:
            raise SchematicError(f"{name}: banner description must stay under ten words")
        self.name = name
        self.description = description
        self.ports = []
        self.items = []
        self.names = set()

    def net(self, owner, net):
        if not isinstance(net, str) or not NET.match(net):
            raise SchematicError(f"{self.name}.{owner}: bad net name {net!r}")
        return net

    def claim(self, kind, name):
        if not isinstance(name, str) or not re.match(r"[A-Za-z][A-Za-z0-9_]*$", name):
            raise SchematicError(f"{self.name}: bad instance name {name!r}")
        if not name.upper().startswith(PREFIXES[kind]):
            raise SchematicError(f"{self.name}.{name}: a {kind} instance name must start with {PREFIXES[kind]}")
        if name.lower() in self.names:
            raise SchematicError(f"{self.name}: duplicate instance name {name}")
        self.names.add(name.lower())

    def port(self, direction, net):
        if direction not in PORT_SYMBOLS:
            raise SchematicError(f"{self.name}: port {net!r} has unknown direction {direction!r}, "
                                 f"expected one of {', '.join(PORT_SYMBOLS)}")
        self.net("port", net)
        if net in (known for _, known in self.ports):
            raise SchematicError(f"{self.name}: duplicate port {net}")
        self.ports.append((direction, net))

    def section(self, title, note=None):
        plain_text(title, f"{self.name} section")
        if note is not None:
            plain_text(note, f"{self.name} note")
        self.items.append(("section", title, note))

    def fet(self, kind, name, model, length, nfin, d, g, s, b, why):
        if kind not in FET_SYMBOLS:
            raise SchematicError(f"{self.name}.{name}: unknown transistor kind {kind!r}, expected 'n' or 'p'")
        symbol = FET_SYMBOLS[kind]
        self.claim(symbol, name)
        flavour = "nmos" if kind == "n" else "pmos"
        if model not in MODELS or not model.startswith(flavour):
            raise SchematicError(f"{self.name}.{name}: model {model!r} is not an ASAP7 {flavour} model")
        if not isinstance(length, str) or not LENGTH.match(length) or int(length[:-1]) < 20:
            raise SchematicError(f"{self.name}.{name}: bad length {length!r}, expected e.g. 20n")
        if not isinstance(nfin, int) or isinstance(nfin, bool) or nfin < 1:
            raise SchematicError(f"{self.name}.{name}: nfin must be a positive integer, not {nfin!r}")
        nets = dict(d=d, g=g, s=s, b=b)
        pins = [(dx, dy, self.net(f"{name}.{pin}", nets[pin])) for pin, dx, dy in FET_PINS]
        attributes = f"name={name} model={model} l={length} nfin={nfin}"
        self.items.append(("device", symbol, attributes, pins, plain_text(why, f"{self.name}.{name} reason")))

    def passive(self, symbol, name, value, a, b, why):
        self.claim(symbol, name)
        if not isinstance(value, str) or not VALUE.match(value):
            raise SchematicError(f"{self.name}.{name}: bad value {value!r}, expected e.g. 2.2k")
        pins = [(dx, dy, self.net(f"{name}.{pin}", net)) for (dx, dy), pin, net in zip(TWO_PINS, "ab", (a, b))]
        attributes = f'name={name} value="\\{{{value}*{SCALES[symbol]}\\}}" m=1'
        self.items.append(("device", symbol, attributes, pins, plain_text(why, f"{self.name}.{name} reason")))

    def resistor(self, name, value, a, b, why):
        self.passive("res", name, value, a, b, why)

    def capacitor(self, name, value, a, b, why):
        self.passive("capa", name, value, a, b, why)

    def kit(self, name, symbol, nets, why):
        self.claim("kit", name)
        pins = kit_pins(symbol)
        if set(nets) != set(pins):
            raise SchematicError(f"{self.name}.{name}: {symbol} has pins {', '.join(pins)}, "
                                 f"description gives {', '.join(nets)}")
        placed = [(dx, dy, self.net(f"{name}.{pin}", nets[pin])) for pin, (dx, dy) in pins.items()]
        self.items.append(("device", symbol, f"name={name}", placed, plain_text(why, f"{self.name}.{name} reason")))

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def text(self, generator):
        if not self.ports:
            raise SchematicError(f"{self.name}: no ports")
        lines = list(HEADER)
        top = -180 - PORT_STEP * len(self.ports)
        lines.append(f"T {{{RULE}\n{self.name}.sch    {self.description}\n{RULE}}} {PORT_X} {top} 0 0 0.4 0.4 {{}}")
        lines.append(f"T {{Generated by {generator}; edit that file, not this one.}} {PORT_X} {top + 110} 0 0 0.3 0.3 {{}}")

        for index, (direction, net) in enumerate(self.ports, 1):
            y = PORT_STEP * (index - len(self.ports) - 1)
            lines.append(f"C {{{PORT_SYMBOLS[direction]}.sym}} {PORT_X} {y} 0 0 {{name=p{index} lab={net}}}")

        labels = 0
        column, y = 0, 0
        for item in self.items:
            if item[0] == "section":
                _, title, note = item
                if column:
                    column, y = 0, y + ROW_STEP
                lines.append(f"T {{{title}}} 0 {y} 0 0 0.3 0.3 {{}}")
                if note:
                    lines.append(f"T {{{note}}} 0 {y + 40} 0 0 0.2 0.2 {{}}")
                    y += NOTE_LINE * (note.count("\n") + 1)
                y += TITLE_SPACE
                continue

            _, symbol, attributes, pins, why = item
            x = column * COLUMN_STEP
            lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
            for dx, dy, net in pins:
                labels += 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx < 0 else 1} {{name=l{labels} lab={net}}}")
            lines.append(f"T {{{why}}} {x + REASON_X} {y - 10} 0 0 0.2 0.2 {{}}")
            column += 1
            if column == COLUMNS:
                column, y = 0, y + ROW_STEP
        return "\n".join(lines) + "\n"

    def write(self, folder, generator):
        path = Path(folder) / f"{self.name}.sch"
        path.write_text(self.text(generator))
        return path


# ------------------------------------------------------------------------------
# Description files
# ------------------------------------------------------------------------------

def write(cells, source, folder=ROOT / "cells"):
    source = Path(source).resolve()
    generator = source.relative_to(ROOT).as_posix() if source.is_relative_to(ROOT) else source.name
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise SchematicError(f"{generator}: a cell is described twice")
    return [cell.write(folder, generator) for cell in cells]


def load(path):
    spec = importlib.util.spec_from_file_location(f"schematics_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(groups):
    paths = [DESCRIPTIONS / f"{group}.py" for group in groups] or sorted(DESCRIPTIONS.glob("*.py"))
    for path in paths:
        if not path.exists():
            sys.exit(f"schematic.py: no description {path}")
        for written in write(load(path).cells(), path):
            print(written.relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:])
