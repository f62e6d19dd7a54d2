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

# the shared modules beside this script, from any current folder
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_cell import pya, region, run, texts  # noqa: E402

ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, PSD, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (14, 0), (31, 0))
VSS = "vss"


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


def passed(count):
    return f"{count} device{'' if count == 1 else 's'} inside one ring tied to vss"


sys.exit(run("guard_ring", globals(), check, passed))
