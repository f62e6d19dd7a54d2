"""Lunt's dummy unit check for the resistor ladders of IHP SG13G2 layouts.

Usage, with the kit's KLayout setup or with a Python that has the klayout module:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r rules/ladder_dummies.py -rd gds=PATH -rd cell=NAME
    $PYTHON_EXE rules/ladder_dummies.py PATH NAME

Every row of ladder units in the cell must end in a dummy unit on both sides, and both heads of each such dummy
must be tied to vss. All shapes of the cell's hierarchy count as stored in the file. The script unregisters every
KLayout library before reading, so the kit does not redraw the PCell cells.

Layers are GatPoly 5/0, Cont 6/0, Metal1 8/0, Metal1 pin 8/2, Metal1 label 8/25 and PolyRes 128/0. A unit is one
polygon of PolyRes, the body of an rppd. Its heads are the GatPoly polygons that touch it. A head is tied to vss
when a Cont lies on it under a Metal1 polygon that holds a text "vss" on Metal1 label or pin. A vss label reached
only through upper metals is not seen.

A row is the units whose bodies share their bottom and top edges. Its ends are the units with the least and the
greatest left edge. Each row must hold at least two units, and each end unit needs two heads, both tied to vss.

Each finding is one line on stdout, followed by a summary line:
    ladder_dummies: CELL: row at y = Y um: its left end unit at (x, y) um has 1 of its 2 heads on vss
    ladder_dummies: CELL: PASS, N rows of units, each ended by a dummy tied to vss on both sides      exit 0
    ladder_dummies: CELL: FAIL, K findings                                                           exit 1
A cell with no unit fails. A missing or unreadable GDS, an unknown cell or a missing argument prints one line
"ladder_dummies: error: ..." on stderr and exits with 2.
"""
import os
import sys

# the shared modules beside this script, from any current folder
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_cell import pya, region, run, texts  # noqa: E402

GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, POLYRES = (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (128, 0)
VSS = "vss"


def check(layout, cell, name):
    """The findings, one string each, and the number of rows."""
    dbu = layout.dbu
    bodies = region(layout, cell, POLYRES)
    poly = region(layout, cell, GATPOLY)
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)
    labels = texts(layout, cell, METAL1_LABEL) + texts(layout, cell, METAL1_PIN)
    vss_metal = metal1.interacting(labels.with_text(VSS, False))
    if bodies.is_empty():
        return [f"no ladder unit (PolyRes 128/0) in cell {name}"], 0

    # rows: bodies that share their bottom and top edges
    rows = {}
    for body in bodies.each():
        box = body.bbox()
        rows.setdefault((box.bottom, box.top), []).append(body)

    def where(box):
        return f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}) um"

    findings = []
    for (bottom, top), units in sorted(rows.items()):
        units.sort(key=lambda p: (p.bbox().left, p.bbox().right))
        row = f"row at y = {bottom * dbu:.2f} um"
        if len(units) < 2:
            findings.append(f"{row}: holds 1 unit at {where(units[0].bbox())}, which cannot end it on both sides")
            continue
        for side, unit in (("left", units[0]), ("right", units[-1])):
            heads = poly.interacting(pya.Region(unit))
            tied = [h for h in heads.each()
                    if not vss_metal.interacting(cont & pya.Region(h)).is_empty()]
            if heads.count() != 2:
                findings.append(f"{row}: its {side} end unit at {where(unit.bbox())} has {heads.count()} heads, not 2")
            elif len(tied) != 2:
                findings.append(f"{row}: its {side} end unit at {where(unit.bbox())} has {len(tied)} of its 2 heads on vss")
    return findings, len(rows)


def passed(count):
    return f"{count} row{'' if count == 1 else 's'} of units, each ended by a dummy tied to vss on both sides"


sys.exit(run("ladder_dummies", globals(), check, passed))
