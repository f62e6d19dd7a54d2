"""Lunt's guard ring check for IHP SG13G2 layouts.

Usage, with the kit's KLayout setup or with a Python that has the klayout module:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r rules/guard_ring.py -rd gds=PATH -rd cell=NAME
    $PYTHON_EXE rules/guard_ring.py PATH NAME

Every MOS device of the cell must lie inside one closed ring of ptap diffusion with Metal1 over it, contacted
and tied to vss. All shapes of the cell's hierarchy count as stored in the file. The script unregisters every
KLayout library before reading, so the kit does not redraw the PCell cells.

Layers are Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0, Metal1 pin 8/2, Metal1 label 8/25, pSD 14/0 and
NWell 31/0. A device is one polygon of GatPoly AND Activ, so a transistor of ng fingers counts ng times, NMOS
and PMOS alike. Its island is the polygon of Activ NOT ptap that holds its gate. Ptap is Activ AND pSD NOT
NWell. Merges keep kissing corners apart, so bars that touch only at a corner close no ring.

The ring is the ptap polygon with holes whose holes hold the most devices. A device is inside it when its gate
and island lie within one hole. A gap cut through the ring opens a hole and puts its devices outside.

The ring's Metal1 is the piece of Metal1 AND ring whose holes hold the most inside devices. Each inside device
must lie within one hole of that piece. At least one Cont must lie under the piece, and a text "vss" on Metal1
label or pin must touch a Metal1 polygon that holds it. A vss label reached only through upper metals is not
seen. A Metal1 cut across the ring path fails the devices of the opened hole. A cut in the Metal1 of a strip
between two holes joins them into one closed hole and fails nothing.

Both picks settle a tie the same way. The lowest candidate wins, then the leftmost, by the bottom and then the
left edge of its bounding box. Candidates alike in both are compared by the top and right edges of the box, then
by their outline, so the order of the shapes in the file plays no part.

Each finding is one line on stdout, followed by a summary line:
    guard_ring: CELL: device at (x, y) um lies outside the ring
    guard_ring: CELL: PASS, N devices inside one ring tied to vss      exit 0
    guard_ring: CELL: FAIL, K findings                                 exit 1
A cell with no device fails. A missing or unreadable GDS, an unknown cell or a missing argument prints one line
"guard_ring: error: ..." on stderr and exits with 2.
"""
import os
import sys

try:
    import pya
except ImportError:  # a Python with the klayout package but no pya alias
    import klayout.db as pya

GDS_HEADER = b"\x00\x06\x00\x02"   # the first record of every GDS stream: HEADER, 6 bytes, type 0x00 0x02
ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, PSD, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (14, 0), (31, 0))
VSS = "vss"


class Refusal(Exception):
    """An input the check cannot judge: reported on stderr, exit 2."""


def arguments():
    """(gds, cell) from klayout -rd gds=... -rd cell=..., or from the command line of a plain Python."""
    if hasattr(pya, "Application"):
        values = globals()
        gds, cell = values.get("gds"), values.get("cell")
        if not gds or not cell:
            raise Refusal("usage: klayout -zz -r rules/guard_ring.py -rd gds=PATH -rd cell=NAME")
        return gds, cell
    if len(sys.argv) != 3:
        raise Refusal("usage: python3 rules/guard_ring.py PATH NAME")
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


def holes_of(polygon):
    holes = []
    for n in range(polygon.holes()):
        hole = pya.Region(pya.Polygon(list(polygon.each_point_hole(n))))
        holes.append(hole)
    return holes


def lowest_first(polygon):
    """Tie order of both picks, by the bottom, left, top and right edge of the bounding box, then the outline."""
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, [(p.x, p.y) for p in polygon.each_point_hull()])


def hole_holding(holes, parts):
    """Index of the first hole that holds every polygon of parts, or None."""
    for n, hole in enumerate(holes):
        if parts.inside(hole).count() == parts.count():
            return n
    return None


def check(layout, cell, name):
    """The findings, one string each, and the device count."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    gates = (region(layout, cell, GATPOLY) & activ).merged(True, 0)
    ptap = ((activ & region(layout, cell, PSD)) - region(layout, cell, NWELL)).merged(True, 0)
    islands = (activ - ptap).merged(True, 0)
    metal1 = region(layout, cell, METAL1)
    cont = region(layout, cell, CONT)
    labels = texts(layout, cell, METAL1_LABEL) + texts(layout, cell, METAL1_PIN)
    vss_labels = labels.with_text(VSS, False)

    devices = []   # (x um, y um, parts region: the gate and its island)
    for gate in gates.each():
        gate_region = pya.Region(gate)
        parts = (gate_region + islands.interacting(gate_region)).merged(True, 0)
        centre = gate.bbox().center()
        devices.append((centre.x * dbu, centre.y * dbu, parts))
    devices.sort(key=lambda d: (round(d[1], 3), round(d[0], 3)))
    if not devices:
        return [f"no MOS device (GatPoly 5/0 over Activ 1/0) in cell {name}"], 0

    def where(device):
        return f"device at ({device[0]:.2f}, {device[1]:.2f}) um"

    # the ring: most devices, then lowest and leftmost
    best = None
    for polygon in sorted((p for p in ptap.each() if p.holes() > 0), key=lowest_first):
        holes = holes_of(polygon)
        inside = [d for d in devices if hole_holding(holes, d[2]) is not None]
        if best is None or len(inside) > len(best[1]):
            best = (polygon, inside)
    if best is None:
        findings = ["no closed ring of ptap diffusion (Activ 1/0 and pSD 14/0 outside NWell 31/0) in the cell"]
        findings += [f"{where(d)} lies outside the ring" for d in devices]
        return findings, len(devices)

    ring_polygon, inside = best
    ring = pya.Region(ring_polygon)
    findings = []
    inside_ids = {id(d) for d in inside}
    for d in devices:
        if id(d) not in inside_ids:
            findings.append(f"{where(d)} lies outside the ring")

    # the ring's Metal1: most inside devices, then lowest and leftmost
    pieces = (metal1 & ring).merged(True, 0)
    best_piece = None
    for piece in sorted(pieces.each(), key=lowest_first):
        holes = holes_of(piece)
        enclosed = [d for d in inside if hole_holding(holes, d[2]) is not None]
        if best_piece is None or len(enclosed) > len(best_piece[1]):
            best_piece = (piece, enclosed)
    if best_piece is None:
        findings.append("no Metal1 8/0 over the ring")
        findings += [f"{where(d)} lies inside the ring's diffusion but outside a closed loop of its Metal1"
                     for d in inside]
        return findings, len(devices)

    piece_region = pya.Region(best_piece[0])
    enclosed_ids = {id(d) for d in best_piece[1]}
    for d in inside:
        if id(d) not in enclosed_ids:
            findings.append(f"{where(d)} lies inside the ring's diffusion but outside a closed loop of its Metal1")
    if (cont & piece_region).is_empty():
        findings.append("the ring holds no Cont 6/0 under its Metal1")
    ring_metal = metal1.interacting(piece_region)
    if vss_labels.interacting(ring_metal).is_empty():
        findings.append("no vss label (Metal1 label 8/25 or pin 8/2) on the ring's Metal1")
    return findings, len(devices)


def main():
    try:
        path, name = arguments()
        layout, cell = read_cell(path, name)
    except Refusal as refusal:
        sys.stderr.write(f"guard_ring: error: {refusal}\n")
        sys.stderr.flush()
        return 2
    findings, count = check(layout, cell, name)
    for finding in findings:
        print(f"guard_ring: {name}: {finding}")
    if findings:
        print(f"guard_ring: {name}: FAIL, {len(findings)} finding{'' if len(findings) == 1 else 's'}")
    else:
        print(f"guard_ring: {name}: PASS, {count} device{'' if count == 1 else 's'} inside one ring tied to vss")
    sys.stdout.flush()
    return 1 if findings else 0


sys.exit(main())
