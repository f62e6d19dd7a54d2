# tests/guard_ring_edit.py: test code for tests/guard_ring.test: writes edited copies of a GDS and small test-made GDS files for rules/guard_ring.py.
# Run: klayout -zz -r tests/guard_ring_edit.py -rd src=GDS -rd cell=NAME -rd outdir=DIR -rd edits=NAME,NAME,...
#   (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout; the test-made layouts need the kit's SG13_dev PCells)
# Each edit writes DIR/NAME.gds and prints one line "edit NAME: what was done".
# Edits of the copy of src (cell NAME); each reads src afresh, flattens the cell (all but pcell_activ), then edits the flat shapes
# (an edit inside a PCell cell would be redrawn by the kit's library when KLayout reads the copy):
#   count    writes nothing; prints "fingers = N", the sum of the ng parameters of the nmos and pmos PCells
#   expect   writes nothing; prints "expect EDIT: (x, y) ..." for gap, m1cut, pcell_activ and move, the gate centres
#            (GatPoly AND Activ, um) of the devices that the edit puts outside the ring, found from the source's
#            own geometry by box queries and not by the check's hole search
#   gap      cuts a 1 um wide gap through the bottom bar of the outer ring: Activ, pSD, Cont, Metal1 8/0 and 8/2
#   m1cut    cuts the same 1 um gap through Metal1 8/0 and 8/2 only; the diffusion stays whole
#   m1strip  cuts a 1 um gap through Metal1 8/0 and 8/2 of the first ptap strip above the bottom bar
#   noring   removes all ptap diffusion (Activ AND pSD, NOT NWell) from Activ and Cont
#   move     moves the nmos PCell instance with the lowest (y, x) left, its right edge 10 um left of the ring,
#            before flattening
#   nolabel  removes every "vss" text from Metal1 label 8/25 and Metal1 pin 8/2
#   pcell_activ  clears Activ inside the ptap1 PCell cell of the lowest ptap1 instance (the ring's bottom bar) and
#            writes the copy hierarchical: KLayout with the kit loaded would redraw that cell on reading, so the
#            copy fails only when the check judges the geometry stored in the file
# Test-made layouts (cell guard_demo; nmos w=1u l=0.13u inside a ring of four ptap1 bars 0.78 um wide,
# Metal1 drawn over each bar 0.09 um inside its edges, a vss label on each ring's left bar's Metal1;
# the moves and cuts below apply to the first (left) ring only):
#   demo             one ring, one nmos
#   demo_gap_1um     the right bar's ptap1 moved up 1 um (its Metal1 stays): a 1 um gap over the bottom bar
#   demo_gap_10nm    the same, moved up 10 nm (one grid step of 10 nm past touching)
#   demo_corner      the right bar's ptap1 moved right by its width: it touches the bottom and top bars at a corner only
#   demo_m1cut_10nm  flattened, then a 10 nm wide cut through the bottom bar's Metal1 (diffusion whole)
#   demo_label_off   no label on the ring; a vss label on a Metal1 box 2 um left of the ring instead
#   demo_rings_1_2   two rings side by side: one nmos in the left ring, two in the right
#   demo_rings_2_1   the same with the rings exchanged: two in the left ring, one in the right
#   demo_m1_split_1_2   one ring with a ptap1 strip across it, one nmos in the left hole and two in the right;
#                    a 0.2 um cut along the strip's middle splits the ring's Metal1 into two loops, each with a vss label
#   demo_m1_split_2_1   the same with two nmos left and one right
#   demo_rings_tie_tall_left   two rings of one nmos each, the left ring 1 um taller below and above
#   demo_rings_tie_tall_right  the same with the tall ring right
#   demo_m1_split_tie_wide_left   Metal1 split as above, one nmos a hole, the left hole 7 um wide, the right 4 um
#   demo_m1_split_tie_wide_right  the same, 4 um left and 7 um right
#   demo_m1_split_tie_thin_left   Metal1 split, one nmos a hole, the left loop keeps only the inner half of the
#                    Metal1 over the bottom and top bars
#   demo_m1_split_tie_thin_right  the same with the right loop thinned
#   demo_no_device   one ring and no nmos
#   demo_one_cont    flattened, then every Cont on the ring removed but the one with the lowest (x, y)
#   demo_no_cont     flattened, then every Cont on the ring removed
import os

import pya

GRID = 10  # nm: every cut edge lies on the 10 nm grid
L_ACTIV, L_CONT, L_M1, L_M1PIN, L_M1LABEL, L_PSD, L_NWELL = (1, 0), (6, 0), (8, 0), (8, 2), (8, 25), (14, 0), (31, 0)
RING = 0.78


def um(value):
    return int(round(value * 1000))


def layer_region(ly, cell, spec):
    return pya.Region(cell.begin_shapes_rec(ly.layer(*spec)))


def ptap_of(ly, cell):
    return ((layer_region(ly, cell, L_ACTIV) & layer_region(ly, cell, L_PSD)) - layer_region(ly, cell, L_NWELL)).merged()


def outer_ring(ly, cell):
    """The ptap polygon with the most holes: the guard ring drawn by the layout script."""
    polygons = [p for p in ptap_of(ly, cell).each() if p.holes() > 0]
    if not polygons:
        raise RuntimeError("no ptap polygon with a hole in the source cell")
    return max(polygons, key=lambda p: (p.holes(), p.area()))


def subtract(ly, cell, spec, cut):
    """Removes cut (a Region) from the polygons of one layer of cell; texts on the layer stay."""
    shapes = cell.shapes(ly.layer(*spec))
    texts = [s.text for s in shapes.each() if s.is_text()]
    rest = pya.Region(shapes) - cut
    shapes.clear()
    shapes.insert(rest)
    for text in texts:
        shapes.insert(text)


def bar_cut(ly, cell, n):
    """A 1 um wide box across the n-th horizontal piece of the ring counted from the bottom (0: the outer
    ring's bottom bar, 1: the first strip), at the ring's middle, from 0.3 um below the piece's Activ to
    0.1 um above it."""
    box = outer_ring(ly, cell).bbox()
    xc = (box.center().x // GRID) * GRID
    probe = (ptap_of(ly, cell) & pya.Region(pya.Box(xc - 500, box.bottom, xc + 500, box.top))).merged()
    pieces = sorted((p.bbox() for p in probe.each()), key=lambda b: b.bottom)
    if len(pieces) <= n or pieces[n].width() != 1000:
        raise RuntimeError(f"piece {n} of the ring was not found across x = {xc * 0.001:.3f} um")
    return pya.Box(xc - 500, pieces[n].bottom - 300, xc + 500, pieces[n].top + 100)


def pieces_across(ly, cell):
    """The ring's horizontal pieces (the bottom bar, the strips, the top bar) as boxes, bottom up: the ptap
    crossing a 1 um wide line at the ring's middle."""
    box = outer_ring(ly, cell).bbox()
    xc = (box.center().x // GRID) * GRID
    probe = (ptap_of(ly, cell) & pya.Region(pya.Box(xc - 500, box.bottom, xc + 500, box.top))).merged()
    return sorted((p.bbox() for p in probe.each()), key=lambda b: b.bottom)


def inner_x(ly, cell):
    """The inner edges of the ring's left and right bars: the ptap crossing a 1 nm high line at the middle of
    the lowest hole, nearest the ring's outer edges."""
    box = outer_ring(ly, cell).bbox()
    pieces = pieces_across(ly, cell)
    yc = (pieces[0].top + pieces[1].bottom) // 2
    probe = (ptap_of(ly, cell) & pya.Region(pya.Box(box.left, yc, box.right, yc + 1))).merged()
    bars = sorted((p.bbox() for p in probe.each()), key=lambda b: b.left)
    if len(bars) < 2 or bars[0].left != box.left or bars[-1].right != box.right:
        raise RuntimeError("the ring's side bars were not found")
    return bars[0].right, bars[-1].left


def gate_centres(ly, cell, box=None, trans=None):
    """Centres (um) of the gates, GatPoly AND Activ, of the cell's hierarchy; with box, of those inside it."""
    gates = (layer_region(ly, cell, (5, 0)) & layer_region(ly, cell, L_ACTIV)).merged()
    if trans is not None:
        gates.transform(trans)
    if box is not None:
        gates = gates.inside(pya.Region(box))
    return [(p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu) for p in gates.each()]


def lowest_instance(ly, top, pcell):
    """The top cell's instance of the PCell with the lowest (y, x) origin."""
    found = [i for i in top.each_inst() if ly.cell(i.cell_index).basic_name() == pcell]
    if not found:
        raise RuntimeError(f"no {pcell} PCell instance in the source cell")
    return min(found, key=lambda i: (i.trans.disp.y, i.trans.disp.x))


def moved_away(ly, top, inst):
    """The instance's transformation moved left until its right edge lies 10 um left of the ring."""
    box = outer_ring(ly, top).bbox()
    x = box.left - 10000 - (inst.bbox().right - inst.trans.disp.x)
    return pya.Trans(inst.trans.rot, inst.trans.is_mirror(), x, inst.trans.disp.y)


def expected(src, name, edit):
    """The gate centres that the edit puts outside the ring, from box queries on the source."""
    ly, top = read_flat(src, name)
    if edit == "move":
        inst = lowest_instance(ly, top, "nmos")
        return gate_centres(ly, ly.cell(inst.cell_index), trans=moved_away(ly, top, inst))
    pieces = pieces_across(ly, top)
    if edit in ("gap", "m1cut"):
        opened = [0]
    elif edit == "pcell_activ":
        # the pieces drawn by instances of the cleared ptap1 cell; only the outermost ones open a hole
        bar = lowest_instance(ly, top, "ptap1").cell_index
        spans = [i.bbox() for i in top.each_inst() if i.cell_index == bar]
        cleared = [n for n, p in enumerate(pieces) if any(b.contains(p.center()) for b in spans)]
        if not cleared or any(0 < n < len(pieces) - 1 for n in cleared):
            raise RuntimeError(f"the cleared ptap1 cell draws pieces {cleared} of {len(pieces)}, not the outer bars")
        opened = cleared
    else:
        raise RuntimeError(f"no expectation for edit {edit}")
    left, right = inner_x(ly, top)
    out = []
    for n in opened:
        lower, upper = (pieces[0], pieces[1]) if n == 0 else (pieces[-2], pieces[-1])
        out += gate_centres(ly, top, pya.Box(left, lower.top, right, upper.bottom))
    return out


def read_flat(src, name):
    ly = pya.Layout()
    ly.read(src)
    if not ly.has_cell(name):
        raise RuntimeError(f"no cell {name} in {src}")
    return ly, ly.cell(name)


def fingers(src, name):
    ly, top = read_flat(src, name)
    total = 0
    it = top.begin_instances_rec()
    while not it.at_end():
        child = ly.cell(it.inst_cell().cell_index())
        if child.is_pcell_variant() and child.basic_name() in ("nmos", "pmos"):
            total += int(child.pcell_parameters_by_name()["ng"])
        it.next()
    return total


def edit_copy(src, name, edit, path):
    ly, top = read_flat(src, name)
    note = ""
    if edit == "pcell_activ":
        bar = ly.cell(lowest_instance(ly, top, "ptap1").cell_index)
        uses = sum(1 for i in top.each_inst() if i.cell_index == bar.cell_index())
        bar.shapes(ly.layer(*L_ACTIV)).clear()
        ly.write(path)
        return f"cleared Activ inside the PCell cell {bar.name} ({uses} instances), not flattened"
    if edit == "move":
        inst = lowest_instance(ly, top, "nmos")
        old = inst.trans.disp
        ng = ly.cell(inst.cell_index).pcell_parameters_by_name()["ng"]
        trans = moved_away(ly, top, inst)
        inst.trans = trans
        note = (f"moved the nmos instance at ({old.x * 0.001:.2f}, {old.y * 0.001:.2f}) um (ng={ng}) "
                f"to x = {trans.disp.x * 0.001:.2f} um, its right edge 10 um left of the ring")
    top.flatten(-1, True)
    if edit in ("gap", "m1cut", "m1strip"):
        cut = bar_cut(ly, top, 1 if edit == "m1strip" else 0)
        specs = (L_ACTIV, L_PSD, L_CONT, L_M1, L_M1PIN) if edit == "gap" else (L_M1, L_M1PIN)
        for spec in specs:
            subtract(ly, top, spec, pya.Region(cut))
        note = f"cut {cut.to_dtype(ly.dbu)} um from layers {', '.join(f'{a}/{b}' for a, b in specs)}"
    elif edit == "noring":
        ptap = ptap_of(ly, top)
        subtract(ly, top, L_ACTIV, ptap)
        subtract(ly, top, L_CONT, ptap)
        note = f"removed {ptap.count()} ptap polygons from Activ and Cont"
    elif edit == "nolabel":
        removed = 0
        for spec in (L_M1LABEL, L_M1PIN):
            shapes = top.shapes(ly.layer(*spec))
            for s in [s for s in shapes.each() if s.is_text() and s.text_string == "vss"]:
                shapes.erase(s)
                removed += 1
        note = f"removed {removed} vss texts"
    elif edit != "move":
        raise RuntimeError(f"unknown edit {edit}")
    ly.write(path)
    return note


def demo(path, rings=(1,), bar_dx=0.0, bar_dy=0.0, m1_cut=0.0, m1_split=False, label="ring", ring_conts=None):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell("guard_demo")
    m1 = ly.layer(*L_M1)
    nmos = ly.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": "1"})
    if nmos is None:
        raise RuntimeError("the kit's SG13_dev library gave no nmos PCell (is KLAYOUT_PATH set?)")

    def place(cell, x, y):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))

    def bar(x, y, w, l):
        place(ly.create_cell("ptap1", "SG13_dev", {"w": f"{w:.4g}u", "l": f"{l:.4g}u"}), x, y)

    def m1box(x1, y1, x2, y2):
        top.shapes(m1).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def vss(x, y):
        top.shapes(ly.layer(*L_M1LABEL)).insert(pya.Text("vss", pya.Trans(um(x), um(y))))

    x0, first = 0.0, True
    cuts = pya.Region()
    for spec in rings:
        spec = {"holes": (spec,)} if isinstance(spec, int) else spec
        counts = spec["holes"]
        widths = spec.get("widths", [max(4.0, 3.0 * count + 1.0) for count in counts])
        y0, y1 = -spec.get("stretch", 0.0), 5.0 + spec.get("stretch", 0.0)
        starts = [x0 + sum(widths[:i]) + RING * i for i in range(len(widths))]
        right = starts[-1] + widths[-1]

        # outer bars, strips and their Metal1
        bar(x0 - RING, y0 - RING, right - x0 + 2 * RING, RING)
        bar(x0 - RING, y1, right - x0 + 2 * RING, RING)
        bar(x0 - RING, y0, RING, y1 - y0)
        bar(right + (bar_dx if first else 0.0), y0 + (bar_dy if first else 0.0), RING, y1 - y0)
        m1box(x0 - RING + 0.09, y0 - RING + 0.09, right + RING - 0.09, y0 - 0.09)
        m1box(x0 - RING + 0.09, y1 + 0.09, right + RING - 0.09, y1 + RING - 0.09)
        m1box(x0 - RING + 0.09, y0 - RING + 0.09, x0 - 0.09, y1 + RING - 0.09)
        m1box(right + 0.09, y0 - RING + 0.09, right + RING - 0.09, y1 + RING - 0.09)
        for x in starts[1:]:
            bar(x - RING, y0, RING, y1 - y0)
            m1box(x - RING + 0.09, y0 - RING + 0.09, x - 0.09, y1 + RING - 0.09)
            middle = x - RING / 2
            cuts += pya.Region(pya.Box(um(middle - 0.1), um(y0 - RING - 0.3), um(middle + 0.1), um(y1 + RING + 0.3)))
        if "thin" in spec:
            n = spec["thin"]
            left = starts[n] - (RING / 2 if n > 0 else RING + 0.3)
            end = starts[n] + widths[n] + (RING / 2 if n < len(widths) - 1 else RING + 0.3)
            cuts += pya.Region(pya.Box(um(left), um(y0 - RING - 0.3), um(end), um(y0 - RING / 2)))
            cuts += pya.Region(pya.Box(um(left), um(y1 + RING / 2), um(end), um(y1 + RING + 0.3)))

        # devices
        for x, count in zip(starts, counts):
            for i in range(count):
                place(nmos, x + 1.0 + 3.0 * i, 1.5)

        # labels and cuts
        if label == "ring":
            vss(x0 - RING / 2, (y0 + y1) / 2)
            if m1_split:
                vss(right + RING / 2, (y0 + y1) / 2)
        if first and label == "off":
            m1box(x0 - RING - 3.0, 1.0, x0 - RING - 2.0, 2.0)
            vss(x0 - RING - 2.5, 1.5)
        if first and m1_cut > 0:
            top.flatten(-1, True)
            xc = x0 + (right - x0) / 2
            cut = pya.Region(pya.Box(um(xc - m1_cut / 2), um(y0 - RING - 0.3), um(xc + m1_cut / 2), um(y0 + 0.1)))
            subtract(ly, top, L_M1, cut)
            subtract(ly, top, L_M1PIN, cut)
        first = False
        x0 = right + 2 * RING + 4.0

    # A 0.2 um cut along each strip's middle, through the bars above and below it, splits the ring's Metal1
    # into one closed loop a hole. A thinned loop keeps only the inner half of the Metal1 over the bottom and top
    # bars. Every Cont the cuts touch goes with them.
    if m1_split:
        top.flatten(-1, True)
        subtract(ly, top, L_M1, cuts)
        subtract(ly, top, L_M1PIN, cuts)
        conts = top.shapes(ly.layer(*L_CONT))
        for sh in [sh for sh in conts.each() if not pya.Region(sh.polygon).interacting(cuts).is_empty()]:
            conts.erase(sh)
    if ring_conts is not None:
        top.flatten(-1, True)
        ptap = ptap_of(ly, top)
        shapes = top.shapes(ly.layer(*L_CONT))
        on_ring = [sh for sh in shapes.each() if not pya.Region(sh.polygon).inside(ptap).is_empty()]
        on_ring.sort(key=lambda sh: (sh.bbox().left, sh.bbox().bottom))
        for sh in on_ring[ring_conts:]:
            shapes.erase(sh)
    ly.write(path)
    return (f"rings {list(rings)}, right bar moved ({bar_dx}, {bar_dy}) um, Metal1 cut {m1_cut} um, "
            f"Metal1 split {m1_split}, label {label}, Cont on the ring {'all' if ring_conts is None else ring_conts}")


DEMOS = {
    "demo": {},
    "demo_gap_1um": {"bar_dy": 1.0},
    "demo_gap_10nm": {"bar_dy": 0.01},
    "demo_corner": {"bar_dx": RING},
    "demo_m1cut_10nm": {"m1_cut": 0.01},
    "demo_label_off": {"label": "off"},
    "demo_rings_1_2": {"rings": (1, 2)},
    "demo_rings_2_1": {"rings": (2, 1)},
    "demo_m1_split_1_2": {"rings": ({"holes": (1, 2)},), "m1_split": True},
    "demo_m1_split_2_1": {"rings": ({"holes": (2, 1)},), "m1_split": True},
    "demo_rings_tie_tall_left": {"rings": ({"holes": (1,), "stretch": 1.0}, 1)},
    "demo_rings_tie_tall_right": {"rings": (1, {"holes": (1,), "stretch": 1.0})},
    "demo_m1_split_tie_wide_left": {"rings": ({"holes": (1, 1), "widths": (7.0, 4.0)},), "m1_split": True},
    "demo_m1_split_tie_wide_right": {"rings": ({"holes": (1, 1), "widths": (4.0, 7.0)},), "m1_split": True},
    "demo_m1_split_tie_thin_left": {"rings": ({"holes": (1, 1), "thin": 0},), "m1_split": True},
    "demo_m1_split_tie_thin_right": {"rings": ({"holes": (1, 1), "thin": 1},), "m1_split": True},
    "demo_no_device": {"rings": (0,)},
    "demo_one_cont": {"ring_conts": 1},
    "demo_no_cont": {"ring_conts": 0},
}

values = globals()
outdir = values.get("outdir", ".")
for edit in [e for e in values.get("edits", "").split(",") if e]:
    target = os.path.join(outdir, f"{edit}.gds")
    if edit == "count":
        print(f"fingers = {fingers(src, cell)}")  # noqa: F821  (src and cell come from klayout -rd)
    elif edit == "expect":
        for name in ("gap", "m1cut", "pcell_activ", "move"):
            points = expected(src, cell, name)  # noqa: F821
            print(f"expect {name}: " + " ".join(f"({x:.2f}, {y:.2f})" for x, y in points))
    elif edit in DEMOS:
        print(f"edit {edit}: {demo(target, **DEMOS[edit])}")
    else:
        print(f"edit {edit}: {edit_copy(src, cell, edit, target)}")  # noqa: F821
