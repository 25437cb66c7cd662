#!/usr/bin/env python3
import os
import sys

import klayout.db as db

SITE = 0.46
SITES = 5
WIDTH = SITE * SITES
HEIGHT = 2.72

# Figures restated rather than read from tech/template.tsv, so that an edited table fails the good case
BANDS = {
    "nwell": ((64, 20), (-0.19, WIDTH + 0.19, 1.305, 2.91)),
    "nsdm": ((93, 44), (0.0, WIDTH, -0.19, 1.015)),
    "psdm": ((94, 20), (0.0, WIDTH, 1.355, 2.91)),
    "hvtp": ((78, 44), (0.0, WIDTH, 1.25, 2.72)),
    "npc": ((95, 20), (0.0, WIDTH, 0.975, 1.345)),
    "boundary": ((235, 4), (0.0, WIDTH, 0.0, HEIGHT)),
    "areaid.sc": ((81, 4), (0.0, WIDTH, 0.0, HEIGHT)),
}

# Layers the check must ignore
MET1 = (68, 20)
LI = (67, 20)


def box(x_from, x_to, y_from, y_to):
    return db.DBox(x_from, y_from, x_to, y_to)


def write(directory, name, bands, extras=(), split=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    for band, figures in bands.items():
        index = layout.layer(*BANDS[band][0])
        if split and band == "nsdm":
            middle = round(WIDTH / 2, 3)
            cell.shapes(index).insert(box(figures[0], middle, figures[2], figures[3]))
            cell.shapes(index).insert(box(middle, figures[1], figures[2], figures[3]))
        elif split and band == "npc":
            child = layout.create_cell(name + "_npc")
            child.shapes(index).insert(box(*figures))
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        else:
            cell.shapes(index).insert(box(*figures))

    for band, figures in extras:
        cell.shapes(layout.layer(*BANDS[band][0])).insert(box(*figures))

    # Rails and a strap on other layers
    met1 = layout.layer(*MET1)
    cell.shapes(met1).insert(box(0.0, WIDTH, -0.24, 0.24))
    cell.shapes(met1).insert(box(0.0, WIDTH, HEIGHT - 0.24, HEIGHT + 0.24))
    cell.shapes(layout.layer(*LI)).insert(box(0.5, 0.67, 0.2, 2.5))

    layout.write(os.path.join(directory, name + ".gds"))


def changed(**updates):
    bands = {band: figures for band, (_, figures) in BANDS.items()}
    for band, figures in updates.items():
        if figures is None:
            del bands[band]
        else:
            bands[band] = figures
    return bands


def main(directory):
    os.makedirs(directory, exist_ok=True)

    # MATCHING CELLS
    write(directory, "good", changed(), split=True)
    write(directory, "npc_inside", changed(), extras=[("npc", (0.5, 0.8, 0.4, 0.975))])

    # FAULTY CELLS
    write(directory, "short", changed(nsdm=(0.0, WIDTH - 0.005, -0.19, 1.015)))
    write(directory, "long", changed(psdm=(0.0, WIDTH + 0.005, 1.355, 2.91)))
    write(directory, "no_nwell", changed(nwell=None))
    write(directory, "wide_boundary", changed(boundary=(0.0, WIDTH + SITE, 0.0, HEIGHT)))
    write(directory, "shifted_boundary", changed(boundary=(SITE, WIDTH + SITE, 0.0, HEIGHT)))
    write(directory, "psdm_extra", changed(), extras=[("psdm", (0.5, 0.8, 1.1, 1.355))])
    write(directory, "npc_edge", changed(), extras=[("npc", (0.0, 0.3, 1.345, 1.42))])

    # Unreadable streams
    with open(os.path.join(directory, "good.gds"), "rb") as handle:
        stream = handle.read()
    with open(os.path.join(directory, "truncated.gds"), "wb") as handle:
        handle.write(stream[: len(stream) // 2])
    with open(os.path.join(directory, "text.gds"), "w") as handle:
        handle.write("not a layout\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bands_gds.py DIRECTORY")
    main(sys.argv[1])
