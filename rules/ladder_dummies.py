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

try:
    import pya
except ImportError:  # a Python with the klayout package but no pya alias
    import klayout.db as pya

GDS_HEADER = b"\x00\x06\x00\x02"   # the first record of every GDS stream: HEADER, 6 bytes, type 0x00 0x02
GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, POLYRES = (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (128, 0)
VSS = "vss"


class Refusal(Exception):
    """An input the check cannot judge: reported on stderr, exit 2."""


def arguments():
    """(gds, cell) from klayout -rd gds=... -rd cell=..., or from the command line of a plain Python."""
    if hasattr(pya, "Application"):
        values = globals()
        gds, cell = values.get("gds"), values.get("cell")
        if not gds or not cell:
            raise Refusal("usage: klayout -zz -r rules/ladder_dummies.py -rd gds=PATH -rd cell=NAME")
        return gds, cell
    if len(sys.argv) != 3:
        raise Refusal("usage: python3 rules/ladder_dummies.py PATH NAME")
    return sys.argv[1], sys.argv[2]


def read_cell(path, name):
    if not os.path.isfile(path):
        raise Refusal(f"no GDS file at {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise Refusal(f"{path} is not a GDS stream: it does not begin with a GDS HEADER record")
    for index in list(pya.Library.library_ids()):
        library = pya.Library.library_by_id(index)
        if library is not None:
            library.unregister()
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's message
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise Refusal(f"cannot read {path} as GDS: {message}")
    if not layout.has_cell(name):
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise Refusal(f"no cell {name} in {path} (its top cells: {tops})")
    return layout, layout.cell(name)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    result = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    result.min_coherence = True
    return result.merged(True, 0)


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    return pya.Texts() if index is None else pya.Texts(cell.begin_shapes_rec(index))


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


def main():
    try:
        path, name = arguments()
        layout, cell = read_cell(path, name)
    except Refusal as refusal:
        sys.stderr.write(f"ladder_dummies: error: {refusal}\n")
        sys.stderr.flush()
        return 2
    findings, count = check(layout, cell, name)
    for finding in findings:
        print(f"ladder_dummies: {name}: {finding}")
    if findings:
        print(f"ladder_dummies: {name}: FAIL, {len(findings)} finding{'' if len(findings) == 1 else 's'}")
    else:
        print(f"ladder_dummies: {name}: PASS, {count} row{'' if count == 1 else 's'} of units, "
              f"each ended by a dummy tied to vss on both sides")
    sys.stdout.flush()
    return 1 if findings else 0


sys.exit(main())
