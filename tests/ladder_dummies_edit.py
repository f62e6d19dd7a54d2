# tests/ladder_dummies_edit.py: deliberate test bugs for tests/ladder_dummies.test, planted in copies of a ladder GDS.
# Run: $PYTHON_EXE tests/ladder_dummies_edit.py SRC CELL OUTDIR EDIT ...
# Each edit reads SRC afresh, writes OUTDIR/EDIT.gds and prints one line "edit EDIT: what was done". The unit an edit
# works on is an end unit of the lowest row, found from the source's PolyRes bodies, so that the edit does not lean
# on the check's own grouping. Edits:
#   nodummy_left, nodummy_right    delete the top cell's instance that holds the lowest row's left (right) end unit
#   floating_left, floating_right  cut the top cell's Metal1 8/0 in a 0.3 um wide strip 0.5 um outside that unit's
#                                  body, over the row's height: both heads lose their tie to the ring
#   half_left                      the same cut over the top head's height only: the bottom head stays tied
#   nounits                        clear PolyRes 128/0 in every cell
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya


def um(value):
    return int(round(value * 1000))


def end_unit(ly, top, side):
    """The bbox of the lowest row's end unit on SIDE, and that row's bodies."""
    bodies = [p.bbox() for p in pya.Region(top.begin_shapes_rec(ly.layer(128, 0))).merged().each()]
    if not bodies:
        raise RuntimeError("no PolyRes body in the source")
    lowest = min(b.bottom for b in bodies)
    row = sorted((b for b in bodies if b.bottom == lowest), key=lambda b: b.left)
    return (row[0] if side == "left" else row[-1]), row


def cut_metal1(ly, top, box):
    shapes = top.shapes(ly.layer(8, 0))
    rest = pya.Region(shapes) - pya.Region(box)
    shapes.clear()
    shapes.insert(rest)


def edit(src, cell, name):
    ly = pya.Layout()
    ly.read(src)
    top = ly.cell(cell)
    if name == "nounits":
        ly.clear_layer(ly.layer(128, 0))
        return ly, "PolyRes cleared"
    kind, side = name.split("_")
    unit, row = end_unit(ly, top, side)
    if kind == "nodummy":
        found = [i for i in top.each_inst() if i.bbox().contains(unit.center()) and
                 not pya.Region(i.cell.begin_shapes_rec(ly.layer(128, 0))).is_empty()]
        if len(found) != 1:
            raise RuntimeError(f"{len(found)} instances hold the unit at {unit}")
        found[0].delete()
        return ly, f"deleted the unit at ({unit.center().x / 1000:.2f}, {unit.center().y / 1000:.2f}) um"
    x = unit.left - um(0.5) if side == "left" else unit.right + um(0.5)
    y0, y1 = unit.bottom - um(0.7), unit.top + um(0.7)
    if kind == "half":
        y0 = unit.top
    cut_metal1(ly, top, pya.Box(x - um(0.15), y0, x + um(0.15), y1))
    return ly, f"cut Metal1 at x = {x / 1000:.2f} um from y = {y0 / 1000:.2f} to {y1 / 1000:.2f} um"


def main():
    src, cell, outdir = sys.argv[1:4]
    for name in sys.argv[4:]:
        ly, what = edit(src, cell, name)
        ly.write(f"{outdir}/{name}.gds")
        print(f"edit {name}: {what}")
    return 0


sys.exit(main())
