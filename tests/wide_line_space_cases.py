# Test-made layouts for tests/wide_line_space.test: writes DIR/NAME.gds, cell space_demo, for each case below.
import os
import sys

import klayout.db as db

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}


def line_and_pad(metal, width, space, pad_width, run, pad_left=False):
    """A line of width um, 5 um tall, and a pad of pad_width by run um at space um beside it."""
    line = (metal, (0.0, 0.0, width, 5.0))
    if pad_left:
        pad = (metal, (-space - pad_width, 1.0, -space, 1.0 + run))
    else:
        pad = (metal, (width + space, 1.0, width + space + pad_width, 1.0 + run))
    return [line, pad]


# name: the boxes (metal, (left, bottom, right, top) in um)
CASES = {
    # Mn.e on Metal5: a 1.46 um pad beside a 2 um line, both wider than 0.39 um
    "m5_pad_0235": line_and_pad(5, 2.0, 0.235, 1.46, 1.46),
    "m5_pad_0240": line_and_pad(5, 2.0, 0.24, 1.46, 1.46),
    # a narrow line beside the wide one, on its right and on its left
    "m5_narrow_right": line_and_pad(5, 2.0, 0.22, 0.2, 2.0),
    "m5_narrow_left": line_and_pad(5, 2.0, 0.22, 0.2, 2.0, pad_left=True),
    # the width that a line must exceed, 0.39 um
    "m5_width_039": line_and_pad(5, 0.39, 0.22, 0.39, 2.0),
    "m5_width_040": line_and_pad(5, 0.40, 0.22, 0.39, 2.0),
    # the parallel run that must be exceeded, 1.0 um
    "m5_run_100": line_and_pad(5, 2.0, 0.22, 0.2, 1.0),
    "m5_run_101": line_and_pad(5, 2.0, 0.22, 0.2, 1.01),
    # Mn.f: 0.6 um beside a line wider than 10 um over a run of more than 10 um
    "m5_f_0595": line_and_pad(5, 10.01, 0.595, 0.2, 10.01) + [(5, (0.0, 5.0, 10.01, 12.0))],
    "m5_f_0600": line_and_pad(5, 10.01, 0.6, 0.2, 10.01) + [(5, (0.0, 5.0, 10.01, 12.0))],
    # M1.e: 0.22 um beside a line wider than 0.3 um
    "m1_e_0215": line_and_pad(1, 0.31, 0.215, 0.16, 2.0),
    "m1_e_0220": line_and_pad(1, 0.31, 0.22, 0.16, 2.0),
    # the other metals
    "m2_e_0235": line_and_pad(2, 2.0, 0.235, 0.2, 2.0),
    "m3_e_0235": line_and_pad(3, 2.0, 0.235, 0.2, 2.0),
    "m4_e_0235": line_and_pad(4, 2.0, 0.235, 0.2, 2.0),
    # no metal at all, only Activ
    "no_metal": [(None, (0.0, 0.0, 1.0, 1.0))],
}


def write(name, boxes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("space_demo")
    for metal, (left, bottom, right, top) in boxes:
        layer = layout.layer(*(METAL[metal] if metal else (1, 0)))
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top))
    layout.write(os.path.join(folder, f"{name}.gds"))


def main(folder):
    for name, boxes in CASES.items():
        write(name, boxes, folder)
        print(f"case {name}")


if __name__ == "__main__":
    main(sys.argv[1])
