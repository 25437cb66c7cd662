#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_TEMPLATE = os.path.join(HERE, "..", "tech", "template.tsv")

COLUMNS = ["name", "layer", "datatype", "x_from", "x_to", "y_from", "y_to", "beyond"]
BEYOND = ("none", "inside")
OUTLINE = "boundary"

MAGNITUDE = r"\d+(?:\.\d{1,3})?"
PLAIN = re.compile(rf"^[+-]?{MAGNITUDE}$")
RELATIVE = re.compile(rf"^W(?:[+-]{MAGNITUDE})?$")

GDS_MAGIC = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


class Row:
    def __init__(self, name, layer, datatype, x, y, beyond):
        self.name = name
        self.layer = layer
        self.datatype = datatype
        self.x = x  # pairs of (follows width, offset um)
        self.y = y
        self.beyond = beyond

    def box(self, width, dbu):
        x_from, x_to = (offset + (width if relative else 0.0) for relative, offset in self.x)
        if x_from >= x_to:
            return None
        values = [x_from, self.y[0], x_to, self.y[1]]
        units = []
        for value in values:
            scaled = value / dbu
            if abs(scaled - round(scaled)) > 1e-6:
                raise InputError(f"{self.name}: {value} um is off the {dbu} um GDS grid")
            units.append(int(round(scaled)))
        return db.Box(*units)


# TEMPLATE TABLE

def parse_x(text):
    if RELATIVE.match(text):
        return (True, float(text[1:]) if len(text) > 1 else 0.0)
    if PLAIN.match(text):
        return (False, float(text))
    raise ValueError(f"x value '{text}' is neither a number nor W with an optional signed offset")


def parse_y(text):
    if not PLAIN.match(text):
        raise ValueError(f"y value '{text}' is not a number")
    return float(text)


def parse_int(text, what):
    if not re.match(r"^\d+$", text) or int(text) > 65535:
        raise ValueError(f"{what} '{text}' is not a GDS number")
    return int(text)


def read_template(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read template {path}: {error}")

    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        if line.strip() == "" or line.startswith("#"):
            continue
        fields = line.rstrip("\r").split("\t")
        where = f"{path}:{number}"
        if header is None:
            header = fields
            if header != COLUMNS:
                raise InputError(f"{where}: header is {header}, expected {COLUMNS}")
            continue
        if len(fields) != len(COLUMNS):
            raise InputError(f"{where}: {len(fields)} tab-separated fields, expected {len(COLUMNS)}")
        name, layer, datatype, x_from, x_to, y_from, y_to, beyond = fields
        try:
            if not re.match(r"^[A-Za-z][\w.]*$", name):
                raise ValueError(f"name '{name}' is not a layer name")
            if any(row.name == name for row in rows):
                raise ValueError(f"{name} appears twice")
            if beyond not in BEYOND:
                raise ValueError(f"beyond '{beyond}' is not one of {', '.join(BEYOND)}")
            y = (parse_y(y_from), parse_y(y_to))
            if y[0] >= y[1]:
                raise ValueError(f"y_from {y_from} is not below y_to {y_to}")
            row = Row(name, parse_int(layer, "layer"), parse_int(datatype, "datatype"),
                      (parse_x(x_from), parse_x(x_to)), y, beyond)
        except ValueError as error:
            raise InputError(f"{where}: {error}")
        rows.append(row)

    if header is None or not rows:
        raise InputError(f"{path}: no template rows")
    if not any(row.name == OUTLINE for row in rows):
        raise InputError(f"{path}: no {OUTLINE} row, so the cell width is unknown")
    return rows


# CELL

def read_cell(path, name):
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if start != GDS_MAGIC:
        raise InputError(f"cannot read {path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"cell {name} is not in {path}")
    return layout, cell


def shapes(layout, cell, row):
    index = layout.find_layer(row.layer, row.datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# REPORT

class Units:
    def __init__(self, dbu):
        self.dbu = dbu
        self.digits = max(3, -math.floor(math.log10(dbu) + 1e-9))

    def um(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def area(self, label, region):
        box = region.bbox()
        count = region.count()
        where = "" if count == 1 else f" in {count} pieces"
        return (f"{label}{where} x {self.um(box.left)}..{self.um(box.right)}"
                f" y {self.um(box.bottom)}..{self.um(box.top)}"
                f" ({self.um(box.width())} x {self.um(box.height())} um)")


def check_row(row, region, band, outline, units):
    if region.is_empty():
        return [f"missing, no shapes on {row.layer}/{row.datatype}"]
    if band is None:
        return ["x_from is not left of x_to at this width"]

    problems = []
    uncovered = db.Region(band) - region
    if not uncovered.is_empty():
        problems.append(units.area("uncovered", uncovered))

    # An inside row may have more shapes, but strictly within the outline and clear of its sides.
    beyond = region - db.Region(band)
    if row.beyond == "inside":
        stray = beyond - db.Region(outline.enlarged(-1, -1))
        beyond = beyond.interacting(stray)
    if not beyond.is_empty():
        problems.append(units.area("beyond", beyond))
    return problems


def check(gds, cell_name, template):
    rows = read_template(template)
    layout, cell = read_cell(gds, cell_name)
    units = Units(layout.dbu)

    outline_row = next(row for row in rows if row.name == OUTLINE)
    outline_shapes = shapes(layout, cell, outline_row)
    if outline_shapes.is_empty():
        print(f"{OUTLINE:<10} missing, no shapes on {outline_row.layer}/{outline_row.datatype}")
        for row in rows:
            if row is not outline_row:
                print(f"{row.name:<10} not checked, no width")
        return False

    width = outline_shapes.bbox().width() * layout.dbu
    outline = outline_row.box(width, layout.dbu)
    if outline is None:
        raise InputError(f"{OUTLINE} row is empty at width {width}")
    print(f"{'width':<10} {units.um(outline_shapes.bbox().width())} um")

    passed = True
    for row in rows:
        band = row.box(width, layout.dbu)
        problems = check_row(row, shapes(layout, cell, row), band, outline, units)
        if problems:
            passed = False
            print(f"{row.name:<10} " + ", ".join(problems))
        else:
            print(f"{row.name:<10} ok")
    return passed


def main():
    parser = argparse.ArgumentParser(
        description="Check a cell's row bands against the row template.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--template", default=os.path.normpath(DEFAULT_TEMPLATE))
    args = parser.parse_args()
    try:
        passed = check(args.gds, args.cell, args.template)
    except InputError as error:
        print(f"check_bands: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
