# lunt_cmfb.py: KLayout layout of lunt_cmfb, mirrored about its vertical axis, drawn from a sizes file
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "blocks/lunt_vga/layout")
import draw  # noqa: E402
from draw import FINGER_W, PITCH, require  # noqa: E402
import lunt_ota  # noqa: E402

CELL = "lunt_cmfb"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TOPOLOGY = {
    "M1": (NMOS, {"d": "tail", "g": "iref", "s": "vss", "b": "vss"}),
    "M2": (NMOS, {"d": "cmc", "g": "avg", "s": "tail", "b": "vss"}),
    "M3": (NMOS, {"d": "nd", "g": "vcm", "s": "tail", "b": "vss"}),
    "M4": (PMOS, {"d": "cmc", "g": "cmc", "s": "vdd", "b": "vdd"}),
    "M5": (PMOS, {"d": "nd", "g": "nd", "s": "vdd", "b": "vdd"}),
    "R1": ("rppd", {"p": "outp", "n": "avg"}),
    "R2": ("rppd", {"p": "outn", "n": "avg"}),
    "C1": ("cap_cmim", {"plus": "avg", "minus": "outp"}),
    "C2": ("cap_cmim", {"plus": "avg", "minus": "outn"}),
}
COLUMNS = ["avg", "cmc", "vss", "tail", "iref"]     # Metal3 columns left of the axis, inside out
COLUMN_X0 = 1.3                                      # the first one's distance from the axis
# The MOS rows are mirrored with M2 and M3, M4 and M5 exchanged; the band of resistors and capacitors with outp
# and outn exchanged, avg on the axis.
SWAP = {"outp": "outn", "outn": "outp", "avg": "vcm", "vcm": "avg", "cmc": "nd", "nd": "cmc",
        "M2": "M3", "M3": "M2", "M4": "M5", "M5": "M4"}


def sizes_of(cells):
    """The sizes that the layout draws, after every rule of the sizer's sizes file is checked."""
    ota = lunt_ota.sizes_of(cells)
    devs = draw.devices(cells, CELL, TOPOLOGY)
    s = {}
    lm = ota["M10"][1]
    s["M1"] = draw.mos(devs, CELL, "M1", (2, 32), (lm, lm))
    s["M2"] = draw.mos(devs, CELL, "M2", (2, 32), (0.5, 4.0), even=True)
    draw.same(devs, CELL, "M2", "M3")
    l3 = ota["M3"][1]
    require(draw.count(devs["M4"], "M4", "ng") != 1,
            f"{CELL} M4: ng = 1 leaves M4 and M5 one finger each, which share no centroid")
    s["M4"] = draw.mos(devs, CELL, "M4", (2, 24), (l3, l3))
    draw.same(devs, CELL, "M4", "M5")
    r = devs["R1"]
    rw, rl, rb = draw.number(r, "R1", "w"), draw.number(r, "R1", "l"), draw.count(r, "R1", "b")
    require(0.5 <= rw <= 4.0, f"{CELL} R1: w = {rw:g} um is outside 0.5 .. 4 um")
    require(0.5 <= rl <= 40.0, f"{CELL} R1: l = {rl:g} um is outside 0.5 .. 40 um")
    require(0 <= rb <= 40, f"{CELL} R1: b = {rb} is outside 0 .. 40")
    require(draw.on_grid(rw) and draw.on_grid(rl), f"{CELL} R1: w or l is off the 10 nm grid")
    draw.same(devs, CELL, "R1", "R2", ("w", "l", "b"))
    c = devs["C1"]
    cw, cl = draw.number(c, "C1", "w"), draw.number(c, "C1", "l")
    require(cw == cl, f"{CELL} C1: {cw:g} um x {cl:g} um is not square")
    require(5.0 <= cw <= 30.0, f"{CELL} C1: {cw:g} um is outside 5 .. 30 um")
    require(draw.on_grid(cw), f"{CELL} C1: {cw:g} um is off the 10 nm grid")
    draw.same(devs, CELL, "C1", "C2", ("w", "l"))
    s["R"] = (rw, rl, rb)
    s["C"] = cw
    return s


def nets_of():
    return {name: (nets["d"], nets["g"]) for name, (model, nets) in TOPOLOGY.items() if model in (NMOS, PMOS)}


# ---------------------------------------------------------------- rows

def moment(rows, a, b):
    """The summed x of A's fingers less that of B's (um): zero when both have their centroid at one x."""
    return sum(x if dev == a else -x for row in rows for dev, x in row.finger_x if dev in (a, b))


def slot_moments(build, slots, a, b, nets, gaps):
    """Where the slots fall: for each slot the summed distance of its fingers from the axis, its row and its
    fingers, from rows built with a placeholder device in every slot (as draw.label_slots probes them)."""
    names = {}
    for n, slot in enumerate(slots):
        name, mirror = f"slot{n}", f"slot{n}~"
        nets[name], nets[mirror] = nets[a], nets[b]
        SWAP[name], SWAP[mirror] = mirror, name
        names[slot] = name
    try:
        rows = build(names, gaps)
    finally:
        for name in names.values():
            for key in (name, name + "~"):
                nets.pop(key, None)
                SWAP.pop(key, None)
    out = []
    for n, slot in enumerate(slots):
        xs = [x for row in rows for dev, x in row.finger_x if dev == f"slot{n}" and x < 0]
        out.append((-sum(xs), slot[0], len(xs)))
    return rows, out


def labelings(count):
    """Every labelling of COUNT slots with the first on A, or none when there are too many to try."""
    if count > 16:
        return []
    return [[0] + [(k >> i) & 1 for i in range(count - 1)] for k in range(1 << (count - 1))]


def balanced(build, shares, a, b, ng, nets):
    """Rows of the pair A/B, row r holding shares[r] fingers of each, or None.

    A slot labelled A puts A's fingers on the left and B's on the right, and B's x moment exceeds A's by twice
    the slot's distance; labelled B the other way round. Every labelling is tried (draw.label_slots' greedy one
    beyond 16 slots). One whose moments cancel is drawn as it is. Else the rows are split at the axis and one
    row's axis gap is widened by 2 delta, which moves each half of it out by delta and changes the moment by
    2 delta for each finger that its left half holds more of B than of A. Of the labellings that qualify, the
    one that leaves the rows narrowest is drawn, then the one whose row halves hold both devices most evenly,
    then the one that needs the least delta. build(names, gaps) takes the axis gap of each row in GAPS; NETS is
    the dict it gives mirror_row."""
    slots = [(r, j) for r in range(len(shares)) for j in range(len(draw.pair_units(shares[r])))]
    choices = labelings(len(slots))
    if not choices:
        _, names = draw.label_slots(lambda names: build(names, {}), slots, a, b, nets, SWAP)
        choices = [[int(names[slot] == b) for slot in slots]]

    def moment_of(moments, labels):
        return 2 * sum(m if label else -m for (m, _, _), label in zip(moments, labels))

    def names_of(labels):
        return {slot: b if label else a for slot, label in zip(slots, labels)}

    def excess(moments, labels, r):
        return sum(f if label else -f for (_, row, f), label in zip(moments, labels) if row == r)

    def spread(moments, labels):
        # of equally good labellings the one whose row halves hold both devices most evenly, then the one with
        # the fewest neighbouring slots alike
        alike = sum(x == y for (s, x), (t, y) in zip(zip(slots, labels), zip(slots[1:], labels[1:])) if s[0] == t[0])
        return sum(abs(excess(moments, labels, r)) for r in range(len(shares))), alike

    _, merged = slot_moments(build, slots, a, b, nets, {})
    exact = [labels for labels in choices if abs(moment_of(merged, labels)) / ng < 0.0005]
    if exact:
        return build(names_of(min(exact, key=lambda labels: spread(merged, labels))), {})
    split = {r: draw.SEG_GAP for r in range(len(shares))}
    probe, moments = slot_moments(build, slots, a, b, nets, split)
    base = {r: row.gaps[len(row.gaps) // 2] for r, row in enumerate(probe)}
    best = None
    for labels in choices:
        d = moment_of(moments, labels)
        for r in range(len(shares)):
            k = excess(moments, labels, r)
            # the drawing grid is 5 nm, so delta must be a whole number of 5 nm steps
            delta = round(-d / (2 * k) / 0.005) * 0.005 if k else -1.0
            if delta >= 0 and abs(d + 2 * k * delta) / ng < 0.0005:
                width = max(row.width + (2 * delta if n == r else 0.0) for n, row in enumerate(probe))
                key = (round(width, 3), spread(moments, labels), delta)
                if best is None or key < best[0]:
                    best = (key, r, labels)
    if best is None:
        return None
    (_, _, delta), r, labels = best
    gaps = dict(base)
    gaps[r] += 2 * delta
    rows = build(names_of(labels), gaps)
    return rows if abs(moment(rows, a, b)) / ng < 0.0005 else None


def tail_rows(s, count):
    """M1 in COUNT rows, each a diffusion centred on the axis. A row of an odd number of fingers ends in a drain
    strip on one side, so its dummies stand apart on both."""
    ng, lm = s["M1"]
    shares = draw.spread(ng, count)
    if not all(shares):
        return None
    rows = []
    for r, f in enumerate(shares):
        strips = ["vss" if k % 2 == 0 else "tail" for k in range(f + 1)]
        seg = draw.Segment("nmos", lm, FINGER_W, strips, ["iref"] * f, ["M1"] * f)
        if f % 2 == 0:
            segments = draw.with_dummies(seg, "vss")
        else:
            segments = [draw.dummy_segment("nmos", lm, FINGER_W, "vss"), seg,
                        draw.dummy_segment("nmos", lm, FINGER_W, "vss")]
        rows.append(draw.Row(f"tail{r}", segments, [draw.SEG_GAP] * (len(segments) - 1), ["iref"], ["tail"],
                             SWAP, "vss", asymmetric=("M1",)))
    return rows


def pair_rows(s, count, shared=False):
    """M2 and M3 in COUNT rows, ABBA-type from the axis outward, a dummy at each end of every row. SHARED puts
    M1 outside them, half of its fingers on each side (an even ng only)."""
    ng, l = s["M2"]
    ng1, lm = s["M1"]
    shares = draw.spread(ng, count)
    tails = draw.spread(ng1 // 2, count) if shared else [0] * count
    if not all(shares) or (shared and (ng1 % 2 or not all(tails))):
        return None
    nets = nets_of()
    gate_tracks = [("avg", "vcm"), "iref"] if shared else [("avg", "vcm")]

    def build(names, gaps):
        rows = []
        for r, f in enumerate(shares):
            groups = [(l, "tail", [(names[(r, j)], u) for j, u in enumerate(draw.pair_units(f))])]
            if shared:
                groups.append((lm, "vss", [("M1", u) for u in draw.pair_units(tails[r])]))
            rows.append(draw.mirror_row(f"pair{r}", "nmos", FINGER_W, groups, gate_tracks,
                                        [("cmc", "nd"), "vss", "tail"], SWAP, "vss", nets, axis_gap=gaps.get(r)))
        return rows
    return balanced(build, shares, "M2", "M3", ng, nets)


def diode_rows(s, count):
    """M4 and M5 interdigitated in COUNT rows, gate and drain tracks both the twisted pair cmc/nd."""
    ng, l = s["M4"]
    shares = draw.spread(ng, count)
    if not all(shares):
        return None
    nets = nets_of()

    def build(names, gaps):
        rows = []
        for r, f in enumerate(shares):
            units = [(names[(r, j)], u) for j, u in enumerate(draw.pair_units(f))]
            rows.append(draw.mirror_row(f"diodes{r}", "pmos", FINGER_W, [(l, "vdd", units)], [("cmc", "nd")],
                                        [("cmc", "nd")], SWAP, "vdd", nets, axis_gap=gaps.get(r)))
        return rows
    return balanced(build, shares, "M4", "M5", ng, nets)


# ---------------------------------------------------------------- band of resistors and capacitors

R_GAP = 0.9      # between the rppd bodies, so that their SalBlock keeps 0.42 um (Sal.b)
CAP_X = 1.8      # from the axis to each MIM in plan "top": room for avg's Metal5 pad between the plates (M5.b)
BAND_Y = 0.6     # from the vss strip under the band to the rppd outlines, and from the band to the ring
# From the rppd bodies up to the MIMs in plan "top": 1 um and a tenth of the side. The extraction gives each body a
# net of its own, and a plate's edge along it couples to that net: 0.43 fF with the head at w 4 um and a 30 um
# side (tests/layout.test on sizes-upper.json).
CAP_Y = (1.0, 0.1)
CAP_GAP = 1.6    # from the rows (NWell or diffusion) to a MIM beside them in plan "side"


def band_plan(d, s, plan):
    """Where the band's parts go, heights from the top of the vss strip under it, for the left half.

    Plan "top": the capacitors side by side above the resistors, R1 turned so that its outp head is the top one
    facing away from the axis (the kit draws the ends of an rppd at its bottom and top for b = 0, at the bottom
    left and top right for an even b, and both at the bottom for an odd b). Plan "side": the capacitors beside
    the MOS rows under the band (side_plan places them), R1 as drawn, its outp head the bottom left one.
    In neither does a plate lie over an rppd body: the extraction gives each body a net of its own, named by
    its place, and the outp and outn plates over two such nets would couple to different nets."""
    rw, rl, rb = s["R"]
    cw = s["C"]
    g = {"plan": plan, "res": d.pcell("rppd", w=draw.fmt(rw), l=draw.fmt(rl), b=str(rb)),
         "cap": d.pcell("cmim", w=draw.fmt(cw), l=draw.fmt(cw))}
    turn = pya.DTrans()
    if plan == "top" and rb:
        turn = pya.DTrans.M90 if rb % 2 == 0 else pya.DTrans.R180
    body = g["res"].dbbox_per_layer(d.layer("PolyRes"))
    outline = g["res"].dbbox()
    g["r1"] = pya.DTrans(-R_GAP / 2 - (turn * body).right, BAND_Y - (turn * outline).bottom) * turn
    g["dummy"] = pya.DTrans(-body.width() - R_GAP, 0.0) * g["r1"]
    heads = [g["r1"] * h for h in d.shapes_of(g["res"], "Metal1")]
    if len(heads) != 2:
        raise RuntimeError(f"the rppd PCell gave {len(heads)} heads")
    # the two heads at one end of an odd b differ in height by some 10 nm, their ends by more than 1 um
    up = -1 if plan == "top" else 1
    outp, avg = sorted(heads, key=lambda h: (up * round(h.center().y / 0.5), h.center().x))
    g["p"], g["a"] = (outp.center().x, outp.center().y), (avg.center().x, avg.center().y)
    g["dummy_heads"] = [g["dummy"] * h for h in d.shapes_of(g["res"], "Metal1")]
    g["x_o"] = (g["dummy"] * body).left - 0.45             # the dummy's vss wire, outside it
    g["half"] = max(-g["x_o"] + 0.15, -(g["dummy"] * outline).left)
    if plan == "top":
        g["cap_x"] = max(CAP_X, -g["p"][0] - cw + 0.3)       # over the outp head where the band is wider
        g["y_c"] = (g["r1"] * body).top + CAP_Y[0] + CAP_Y[1] * cw    # bottom of the MIMs
        g["y_bar"] = g["y_c"] + cw / 2                      # avg's TopMetal1 bar across both top plates
        g["top"] = g["y_c"] + cw + 0.6
        g["half"] = max(g["half"], g["cap_x"] + cw + 0.6)
    else:
        g["top"] = (g["r1"] * outline).top
    return g


def side_plan(g, s, rows):
    """Plan "side": the MIMs beside the rows, their top 1.5 um above the middle of the top row's ntap strip,
    where avg's TopMetal1 bar joins both top plates across the rows; heights absolute. Each MIM lies under its
    outp head where the band is wider than the rows and the MIMs. False when the MIMs reach below the rows."""
    cw = s["C"]
    spans = draw.row_spans(rows)
    top_row, _, top = spans[-1]
    g["y_bar"] = top - 1.6 + 0.5
    g["y_c"] = g["y_bar"] + 1.5 - cw
    if g["y_c"] - 0.6 < draw.Y_FIRST:
        return False
    wells = max(r.width for r in rows if r.kind == "pmos") / 2
    beside = [(wells if r.kind == "pmos" else r.width / 2) + 0.6 for r, b, t in spans
              if t > g["y_c"] - 0.6 and b < g["y_c"] + cw + 0.6]
    columns = COLUMN_X0 + PITCH * (len(COLUMNS) - 1) + 0.15
    g["cap_x"] = max([columns + CAP_GAP] + [h + CAP_GAP for h in beside] + [-g["p"][0] - cw + 0.3])
    g["half"] = max(g["half"], g["cap_x"] + cw + 0.6)
    return True


def draw_band(d, block, s, g, y_s):
    """R1 and R2 at the axis with a dummy outside each, C1 and C2 where the plan puts them; y_s is the top of the
    vss strip under the band. Returns the height of the ring's top bar."""
    cw, cap_x = s["C"], g["cap_x"]
    res, cap = g["res"], g["cap"]
    up = pya.DTrans(0.0, y_s)
    (x_p, y_p), (x_a, y_a) = g["p"], g["a"]
    y_p, y_a = y_p + y_s, y_a + y_s
    y_c, y_bar = (g["y_c"] + y_s, g["y_bar"] + y_s) if g["plan"] == "top" else (g["y_c"], g["y_bar"])
    y_strip = y_s - draw.Block.RING / 2
    for sign, onet in ((-1, "outp"), (1, "outn")):
        side = up if sign < 0 else up * pya.DTrans.M90
        # matched resistor next to the axis, dummy outside it, the dummy's heads joined to the vss strip
        d.place_by(res, side * g["r1"])
        d.place_by(res, side * g["dummy"])
        x_o = -sign * g["x_o"]
        heads = [side * h for h in g["dummy_heads"]]
        d.vwire("Metal1", x_o, y_strip, max(h.center().y for h in heads) + 0.15)
        for h in heads:
            d.hwire("Metal1", min(x_o, h.center().x), max(x_o, h.center().x), h.center().y)
        # outp head on Metal4 to a point under the capacitor's bottom plate (Metal5). The run across keeps off
        # the rppd bodies, a long one would couple to the body's net: beside the MIMs in plan "top", over the
        # vss strip in plan "side".
        xp = -sign * x_p
        xv = sign * min(max(abs(xp), cap_x - 0.3), cap_x + cw + 0.3)
        y_v = y_c + min(cw / 2, 2.0) if g["plan"] == "top" else y_c + cw + 0.3
        d.via("Metal1", "Metal4", xp, y_p)
        d.vwire("Metal4", xp, min(y_p, y_v) - 0.15, max(y_p, y_v) + 0.15)
        d.hwire("Metal4", min(xp, xv) - 0.15, max(xp, xv) + 0.15, y_v)
        d.via("Metal4", "Metal5", xv, y_v)
        d.place_by(cap, pya.DTrans(-cap_x - cw, y_c) if sign < 0 else pya.DTrans(pya.DTrans.M90, cap_x + cw, y_c))
        d.label("Metal3", onet, xp, y_p)
    # avg: both heads joined across the axis, down the axis to the avg column, on the axis to a TopMetal1 bar
    # across both top plates
    d.hwire("Metal1", x_a - 0.2, -x_a + 0.2, y_a)
    d.via("Metal1", "Metal3", 0.0, y_a)
    x_col = next(x for n, x, side in block.columns if (n, side) == ("avg", "L"))
    _, column_top = block.column_y[("avg", "L")]
    d.vwire("Metal3", x_col, column_top - 0.15, y_strip + 0.15)
    d.via("Metal2", "Metal3", x_col, y_strip)
    d.hwire("Metal2", x_col - 0.15, 0.15, y_strip)
    d.via("Metal2", "Metal3", 0.0, y_strip)
    d.vwire("Metal3", 0.0, min(y_strip, y_bar) - 0.15, max(y_a, y_strip, y_bar) + 0.15)
    d.via("Metal3", "TopMetal1", 0.0, y_bar)
    d.box("TopMetal1", -cap_x - 1.5, y_bar - 1.05, cap_x + 1.5, y_bar + 1.05)
    return y_s + g["top"] + BAND_Y


# ---------------------------------------------------------------- floor plans

def mos_rows(s, target, shared):
    """The MOS rows fitted to TARGET where they can be, M1 in rows of its own or SHARED with M2 and M3, or None."""
    if shared:
        if s["M1"][0] % 2:
            return None
        rows = draw.choose(lambda n: pair_rows(s, n, True), (1, 2, 3, 4, 6, 8), target, CELL)
    else:
        rows = draw.choose(lambda n: tail_rows(s, n), range(1, 9), target, CELL)
        rows += draw.choose(lambda n: pair_rows(s, n), (1, 2, 3, 4, 6, 8), target, CELL)
    return rows + draw.choose(lambda n: diode_rows(s, n), (1, 2, 3, 4, 6, 8), target, CELL)


def layout(s, plan, rows):
    """One floor plan drawn whole: (drawer, rows), or None where the plan does not fit."""
    d = draw.Drawer(CELL)
    g = band_plan(d, s, plan)
    if plan == "side" and not side_plan(g, s, rows):
        return None
    columns = [(net, -(COLUMN_X0 + i * PITCH)) for i, net in enumerate(COLUMNS)]
    block = draw.Block(d, rows, columns, SWAP, half_width=g["half"])
    y = block.place_rows()
    # One NWell rectangle over all PMOS rows. Rows of unequal width leave steps in the NWell, and the nBuLay that
    # the deck derives from it notches against the ntap strips' own (NBL.b).
    pmos = [r for r in rows if r.kind == "pmos"]
    half = max(r.width for r in pmos) / 2 + 0.6
    d.box("NWell", -half, pmos[0].y_dev - 0.6, half, pmos[-1].tap_y0 + 1.6)
    block.draw_columns()
    block.vss_strip(y)
    block.ring(draw_band(d, block, s, g, y + draw.Block.RING))
    for net in ("iref", "cmc"):
        block.label_column(net)
    block.label_column("vcm", "R")
    return d, rows


def main():
    s = sizes_of(draw.load_cells(sizes))  # noqa: F821  (sizes and out come from klayout -rd)
    probe = draw.Drawer(CELL)
    pairs = [("M2", "M3"), ("M4", "M5")]
    plans, drawn = [], set()
    for plan in ("top", "side"):
        narrow = 2 * band_plan(probe, s, plan)["half"] - 1.2
        for k in (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0):
            for shared in (False, True):
                rows = mos_rows(s, narrow * k, shared)
                key = (plan, tuple((r.name, round(r.width, 3)) for r in rows or []))
                if rows and key not in drawn:
                    drawn.add(key)
                    plans.append(layout(s, plan, rows))
    d, rows = draw.smallest([p for p in plans if p], pairs, slack=0.0005)
    d.write(out)  # noqa: F821
    rw, rl, rb = s["R"]
    cap = d.pcell("cmim", w=draw.fmt(s["C"]), l=draw.fmt(s["C"]))
    res = d.pcell("rppd", w=draw.fmt(rw), l=draw.fmt(rl), b=str(rb))
    plates = 2 * d.area_of(cap, "MIM") + 2 * d.area_of(res, "PolyRes")
    ng = {"M1": s["M1"][0], "M2": s["M2"][0], "M3": s["M2"][0], "M4": s["M4"][0], "M5": s["M4"][0]}
    draw.report(d, CELL, rows, pairs, ng, plates, plates + 2 * d.area_of(res, "PolyRes"))
    x, y, _ = draw.centroid(rows, "M1")
    print(f"{CELL}: centroid M1 ({x:.3f}, {y:.3f}) um")


if __name__ == "__main__":
    draw.run(CELL, main)
