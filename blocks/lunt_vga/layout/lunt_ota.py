# lunt_ota.py: KLayout layout of lunt_ota, mirrored about its vertical axis, drawn from a sizes file
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "blocks/lunt_vga/layout")
import draw  # noqa: E402
from draw import FINGER_W, PITCH, require  # noqa: E402

CELL = "lunt_ota"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TOPOLOGY = {
    "M1": (NMOS, {"d": "x1", "g": "inp", "s": "tail", "b": "vss"}),
    "M2": (NMOS, {"d": "x2", "g": "inn", "s": "tail", "b": "vss"}),
    "M3": (PMOS, {"d": "x1", "g": "cmc", "s": "vdd", "b": "vdd"}),
    "M4": (PMOS, {"d": "x2", "g": "cmc", "s": "vdd", "b": "vdd"}),
    "M5": (NMOS, {"d": "tail", "g": "iref", "s": "vss", "b": "vss"}),
    "M6": (PMOS, {"d": "outp", "g": "x1", "s": "vdd", "b": "vdd"}),
    "M7": (PMOS, {"d": "outn", "g": "x2", "s": "vdd", "b": "vdd"}),
    "M8": (NMOS, {"d": "outp", "g": "iref", "s": "vss", "b": "vss"}),
    "M9": (NMOS, {"d": "outn", "g": "iref", "s": "vss", "b": "vss"}),
    "M10": (NMOS, {"d": "iref", "g": "iref", "s": "vss", "b": "vss"}),
    "C1": ("cap_cmim", {"plus": "outp", "minus": "z1"}),
    "C2": ("cap_cmim", {"plus": "outn", "minus": "z2"}),
    "R1": ("rppd", {"p": "x1", "n": "z1"}),
    "R2": ("rppd", {"p": "x2", "n": "z2"}),
}
COLUMNS = ["x1", "outp", "inp", "vss", "tail", "iref", "cmc"]     # Metal3 columns left of the axis, inside out
COLUMN_X0 = 1.3                                                    # the first one's distance from the axis
# From the ring or an NMOS row's tap strip to the next row's lowest track: 0.3 um keeps that track's Metal2
# 0.34 um from the pads of the vss columns' vias on the strip.
ROW_GAP = 0.3
SWAP = {"outp": "outn", "outn": "outp", "x1": "x2", "x2": "x1", "inp": "inn", "inn": "inp", "z1": "z2", "z2": "z1",
        "M1": "M2", "M2": "M1", "M3": "M4", "M4": "M3", "M6": "M7", "M7": "M6", "M8": "M9", "M9": "M8"}


def sizes_of(cells):
    """The sizes that the layout draws, after every rule of the sizer's sizes file is checked."""
    devs = draw.devices(cells, CELL, TOPOLOGY)
    s = {}
    s["M10"] = draw.mos(devs, CELL, "M10", (1, 1), (0.5, 2.0))
    lm = s["M10"][1]
    s["M5"] = draw.mos(devs, CELL, "M5", (4, 32), (lm, lm), even=True)
    s["M8"] = draw.mos(devs, CELL, "M8", (8, 64), (lm, lm), even=True)
    draw.same(devs, CELL, "M8", "M9")
    s["M1"] = draw.mos(devs, CELL, "M1", (8, 80), (0.5, 4.0), multiple=4)
    draw.same(devs, CELL, "M1", "M2")
    s["M3"] = draw.mos(devs, CELL, "M3", (2, 24), (0.5, 4.0), even=True)
    draw.same(devs, CELL, "M3", "M4")
    s["M6"] = draw.mos(devs, CELL, "M6", (4, 48), (0.13, 1.0), even=True)
    draw.same(devs, CELL, "M6", "M7")
    c = devs["C1"]
    cw, cl = draw.number(c, "C1", "w"), draw.number(c, "C1", "l")
    require(cw == cl, f"{CELL} C1: {cw:g} um x {cl:g} um is not square")
    require(10.0 <= cw <= 60.0, f"{CELL} C1: {cw:g} um is outside 10 .. 60 um")
    require(draw.on_grid(cw), f"{CELL} C1: {cw:g} um is off the 10 nm grid")
    draw.same(devs, CELL, "C1", "C2", ("w", "l"))
    r = devs["R1"]
    rw, rl = draw.number(r, "R1", "w"), draw.number(r, "R1", "l")
    require(0.5 <= rw <= 4.0, f"{CELL} R1: w = {rw:g} um is outside 0.5 .. 4 um")
    require(0.5 <= rl <= 20.0, f"{CELL} R1: l = {rl:g} um is outside 0.5 .. 20 um")
    require(draw.on_grid(rw) and draw.on_grid(rl), f"{CELL} R1: w or l is off the 10 nm grid")
    require(draw.count(r, "R1", "b") == 0, f"{CELL} R1: b = {r.get('b')} is not 0")
    draw.same(devs, CELL, "R1", "R2", ("w", "l", "b"))
    s["C"] = cw
    s["R"] = (rw, rl)
    return s


def nets_of():
    return {name: (nets["d"], nets["g"]) for name, (model, nets) in TOPOLOGY.items() if model in (NMOS, PMOS)}


# ---------------------------------------------------------------- rows

def mirror_rows(s, count):
    """The NMOS mirror in COUNT rows: M10 at the axis of the first, M5 next to the axis, M8/M9 outside."""
    ng5, lm = s["M5"]
    ng8 = s["M8"][0]
    n5, n8 = ng5 // 2, ng8 // 2
    centre5 = n5 % 2
    if centre5 and count < 2:
        return None
    nets = nets_of()
    # M5's left units shared among the rows in proportion to each row's units, so that M5 and M8/M9 have
    # their centroids at one height as nearly as whole units allow
    totals = draw.spread((n5 - centre5) // 2 + n8, count)
    m5_rows = draw.share((n5 - centre5) // 2, totals)
    slots = [(r, j) for r in range(count) for j in range(totals[r] - m5_rows[r])]

    def build(names):
        rows = []
        for r in range(count):
            island = draw.Segment("nmos", lm, FINGER_W, ["vss", "iref"], ["iref"], ["M10"])
            units = [("M5", 2)] * m5_rows[r] + [(names[(r, j)], 2) for j in range(totals[r] - m5_rows[r])]
            rows.append(draw.mirror_row(
                f"mirror{r}", "nmos", FINGER_W, [(lm, "vss", units)], ["iref"], [("outp", "outn"), "vss", "tail"],
                SWAP, "vss", nets, centre=("M5", 2) if (centre5 and r == 1) else None,
                island=island if r == 0 else None, asymmetric=("M10",)))
        return rows
    return draw.label_slots(build, slots, "M8", "M9", nets, SWAP)[0]


def pair_rows(s, count):
    """The input pair in COUNT rows (an even number): every row half holds ng / COUNT fingers of M1 and M2."""
    ng1, lp = s["M1"]
    if ng1 % count:
        return None
    nets = nets_of()
    fingers = ng1 // count
    slots = [(r, j) for r in range(count) for j in range(len(draw.pair_units(fingers)))]

    def build(names):
        rows = []
        for r in range(count):
            units = [(names[(r, j)], f) for j, f in enumerate(draw.pair_units(fingers))]
            rows.append(draw.mirror_row(f"pair{r}", "nmos", FINGER_W, [(lp, "tail", units)],
                                        [("inp", "inn")], [("x1", "x2"), "vss", "tail"], SWAP, "vss", nets))
        return rows
    return draw.label_slots(build, slots, "M1", "M2", nets, SWAP)[0]


def pmos_rows(s, count):
    """M3/M4 next to the axis and M6/M7 outside them, in COUNT rows (an even number)."""
    ng3, l3 = s["M3"]
    ng6, l6 = s["M6"]
    if ng3 % count or ng6 % count:
        return None
    nets = nets_of()
    f3, f6 = ng3 // count, ng6 // count
    u3, u6 = draw.pair_units(f3), draw.pair_units(f6)
    slots3 = [(r, "3", j) for r in range(count) for j in range(len(u3))]
    slots6 = [(r, "6", j) for r in range(count) for j in range(len(u6))]

    def build_with(names3):
        def build(names6):
            rows = []
            for r in range(count):
                inner = (l3, "vdd", [(names3[(r, "3", j)], f) for j, f in enumerate(u3)])
                outer = (l6, "vdd", [(names6[(r, "6", j)], f) for j, f in enumerate(u6)])
                rows.append(draw.mirror_row(f"pmos{r}", "pmos", FINGER_W, [inner, outer],
                                            ["cmc", "vss", ("x1", "x2")], [("x1", "x2"), ("outp", "outn")],
                                            SWAP, "vdd", nets))
            return rows
        return build

    # M3/M4 first, with M6 in every outer slot, then M6/M7 around the M3/M4 pattern found
    placeholder6 = {slot: "M6" for slot in slots6}
    _, names3 = draw.label_slots(lambda names3: build_with(names3)(placeholder6), slots3, "M3", "M4", nets, SWAP)
    return draw.label_slots(build_with(names3), slots6, "M6", "M7", nets, SWAP)[0]


# ---------------------------------------------------------------- Miller band

R_GAP = 0.9      # between the rppd bodies, so that their SalBlock keeps 0.42 um (Sal.b)
C_GAP = 2.4      # from the resistor block to a capacitor's MIM edge (plan "top")


def resistor_half(s):
    return 1.5 * R_GAP + 2 * s["R"][0] + 0.2


def band_half_width(s):
    return resistor_half(s) + C_GAP + s["C"] + 0.6


def band_plan(s, plan, rows, y):
    """Where the Miller band goes, for the left half (C1, R1); y is the top of the rows.

    Plan "top": the capacitors side by side above the rows, the resistors between them. Plan "side": the
    capacitors left and right of the rows, the resistors above the rows at the axis."""
    rw, rl = s["R"]
    cw = s["C"]
    hr = resistor_half(s)
    g = {}
    if plan == "top":
        g["y_o"] = y + 1.2                        # output Metal4 run and its stack up to TopMetal1
        g["cap_y"] = g["y_o"] + 1.6
        g["y_r"] = g["cap_y"]                     # bottom of the resistor bodies
        g["cap_x"] = -hr - C_GAP - cw             # left edge of C1's MIM
        g["x_tab"] = g["cap_x"] + cw - 1.5
        g["inside"] = (g["x_tab"], g["cap_y"] + 2.0)   # a point of the top plate that the tab reaches
        g["x_z"] = -(hr + 1.2)
        y_z = g["y_r"] + rl + 0.28
        g["y_zc"] = y_z
    else:
        # C1's MIM edge facing the axis at -inner, clear of the rows beside it; the height that costs least.
        # An NMOS row's tap strip is vss across the ring, so a plate may lie over it.
        stacked = draw.row_spans(rows, ROW_GAP, ROW_GAP)
        spans = [(r, b, t - (draw.Block.RING if r.kind == "nmos" else 0.0)) for r, b, t in stacked]
        top_rows = stacked[-1][2] + 0.4
        ring_half = max(r.width / 2 for r, _, _ in spans) + 1.2 + draw.Block.RING
        floor = max(hr + C_GAP, COLUMN_X0 + PITCH * (len(COLUMNS) - 1) + 2.1)    # the resistors and the columns
        best = None
        for cap_y in sorted({1.0} | {b for _, b, _ in spans} | {t + 0.6 for _, _, t in spans}):
            beside = [r.width / 2 + 0.6 for r, b, t in spans if t > cap_y - 0.6 and b < cap_y + cw + 0.6]
            inner = max([floor] + [h + 1.6 for h in beside])
            top = max(cap_y + cw + 0.6, top_rows + 1.2 + rl + 0.61 + 1.0 + draw.Block.RING)
            area = max(inner + cw + 0.6, ring_half) * top
            if best is None or area < best[0] - 1e-9:
                best = (area, cap_y, inner)
        _, g["cap_y"], inner = best
        g["cap_x"] = -inner - cw
        g["y_r"] = y + 1.2
        g["y_o"] = g["cap_y"] + 1.6 + 0.25 * (cw - 3.2)
        # The stack's 1.46 um Metal5 pad keeps 0.27 um from the plate's Metal5, as in plan "top". Beside a line
        # wider than 0.39 um, Metal5 needs 0.24 um (Mn.e) and not the 0.21 um of Mn.b.
        g["x_tab"] = -inner + 1.6
        g["inside"] = (-inner - 2.0, g["y_o"])
        g["x_z"] = -(inner - 1.2)
        g["y_zc"] = g["cap_y"] + 1.6 + 0.75 * (cw - 3.2)
    # The guard ring's outer edges run under the plates' edges where the plates reach further than the rows.
    g["half"] = -g["cap_x"] + 0.6
    g["ring"] = max(g["y_r"] + rl + 0.61 + 1.0, g["cap_y"] + cw + 0.6 - draw.Block.RING)
    return g


def outward(a, b, sign):
    """The ends of a wire from a to b, and past them by half its width, lengthened away from the axis to the
    0.6 um that Metal2's minimum area (0.144 um2) needs."""
    lo, hi = min(a, b) - 0.15, max(a, b) + 0.15
    return (min(lo, hi - 0.6), hi) if sign < 0 else (lo, max(hi, lo + 0.6))


def draw_band(d, block, s, g):
    """C1, Rd R1 R2 Rd and C2 where band_plan puts them, wired to the columns."""
    rw, rl = s["R"]
    cw = s["C"]
    res = d.pcell("rppd", w=draw.fmt(rw), l=draw.fmt(rl), b="0")
    cap = d.pcell("cmim", w=draw.fmt(cw), l=draw.fmt(cw))
    y_r, y_o = g["y_r"], g["y_o"]
    y_x = y_r - 0.28              # bottom heads
    y_z = y_r + rl + 0.28         # top heads
    col = {(n, side): x for n, x, side in block.columns}
    for sign, side, xnet, onet in ((-1, "L", "x1", "outp"), (1, "R", "x2", "outn")):
        # matched resistor next to the axis, dummy outside it
        x_r = R_GAP / 2 if sign > 0 else -R_GAP / 2 - rw
        x_dummy = x_r + sign * (rw + R_GAP)
        d.place(res, x_r, y_r)
        d.place(res, x_dummy, y_r)
        xc, xdc = x_r + rw / 2, x_dummy + rw / 2
        # Bottom heads: each column up, Metal2 across, a via down to the head. Metal2, because a wide
        # resistor's head spans the vss column and an outp column may rise past the heads in Metal3.
        xcol = col[(xnet, side)]
        c0, _ = block.column_y[(xnet, side)]
        d.vwire("Metal3", xcol, c0, y_x + 0.15)
        d.via("Metal2", "Metal3", xcol, y_x)
        d.hwire("Metal2", *outward(xcol, xc, sign), y_x)
        d.via("Metal1", "Metal2", xc, y_x)
        # dummy: both heads on Metal1 joined round its outer side, the bottom one to the vss column
        outer = x_dummy - 0.45 if sign < 0 else x_dummy + rw + 0.45
        d.box("Metal1", outer - 0.15, y_x - 0.15, outer + 0.15, y_z + 0.15)
        d.hwire("Metal1", min(outer, xdc), max(outer, xdc), y_x)
        d.hwire("Metal1", min(outer, xdc), max(outer, xdc), y_z)
        xvss = col[("vss", side)]
        v0, _ = block.column_y[("vss", side)]
        d.vwire("Metal3", xvss, v0, y_x + 0.15)
        d.via("Metal2", "Metal3", xvss, y_x)
        d.hwire("Metal2", *outward(xvss, xdc, sign), y_x)
        d.via("Metal1", "Metal2", xdc, y_x)
        # top head to the capacitor's bottom plate (Metal5) on a tab beside it
        cap_x = g["cap_x"] if sign < 0 else -g["cap_x"] - cw
        d.place(cap, cap_x, g["cap_y"])
        edge = cap_x + cw + 0.6 if sign < 0 else cap_x - 0.6          # the plate's Metal5 edge facing the axis
        x_z, y_zc = sign * -g["x_z"], g["y_zc"]
        d.via("Metal1", "Metal3", xc, y_z)
        d.hwire("Metal3", min(xc, x_z) - 0.15, max(xc, x_z) + 0.15, y_z)
        d.vwire("Metal3", x_z, min(y_z, y_zc) - 0.15, max(y_z, y_zc) + 0.15)
        d.via("Metal3", "Metal5", x_z, y_zc)
        d.box("Metal5", edge + sign * 0.1, y_zc - 0.4, x_z - sign * 0.3, y_zc + 0.4)
        # top plate (TopMetal1) to the output column on Metal4
        x_tab = sign * -g["x_tab"]
        px, py = g["inside"]
        px = sign * -px
        # The output column ends at its rows; past them the output goes on in Metal4, clear of the heads' Metal3.
        xo = col[(onet, side)]
        o0, o1 = block.column_y[(onet, side)]
        y_via = min(max(y_o, o0), o1 - 0.15)
        d.via("Metal3", "Metal4", xo, y_via)
        if abs(y_via - y_o) > 1e-6:
            d.vwire("Metal4", xo, min(y_via, y_o) - 0.15, max(y_via, y_o) + 0.15)
        d.hwire("Metal4", min(xo, x_tab) - 0.15, max(xo, x_tab) + 0.15, y_o)
        d.via("Metal4", "TopMetal1", x_tab, y_o, 2, 2)
        d.box("TopMetal1", min(x_tab - 1.05, px), min(y_o - 1.05, py), max(x_tab + 1.05, px), max(y_o + 1.05, py))
        d.label("Metal3", onet, xo, (o0 + o1) / 2)


# ---------------------------------------------------------------- floor plans

def layout(s, plan, target):
    """One floor plan drawn whole: (drawer, rows)."""
    d = draw.Drawer(CELL)
    rows = draw.choose(lambda n: mirror_rows(s, n), range(1, 9), target, CELL)
    rows += draw.choose(lambda n: pair_rows(s, n), (2, 4, 6, 8), target, CELL)
    rows += draw.choose(lambda n: pmos_rows(s, n), (2, 4, 6, 8), target, CELL)
    columns = [(net, -(COLUMN_X0 + i * PITCH)) for i, net in enumerate(COLUMNS)]
    half = band_half_width(s) if plan == "top" else band_plan(s, plan, rows, 0.0)["half"]
    block = draw.Block(d, rows, columns, SWAP, half_width=max(resistor_half(s) + 0.6, half - draw.Block.RING - 0.6))
    y = block.place_rows(ROW_GAP, ROW_GAP)
    block.draw_columns()
    g = band_plan(s, plan, rows, y)
    draw_band(d, block, s, g)
    block.ring(g["ring"])
    for net in ("inp", "iref", "cmc"):
        block.label_column(net)
    block.label_column("inn", "R")
    return d, rows


def main():
    s = sizes_of(draw.load_cells(sizes))  # noqa: F821  (sizes and out come from klayout -rd)
    narrow = 2 * band_half_width(s) - 2.0
    plans = [layout(s, "top", narrow)]
    plans += [layout(s, "side", narrow * k) for k in (0.5, 0.75, 1.0, 1.5)]
    pairs = [("M1", "M2"), ("M3", "M4"), ("M6", "M7"), ("M8", "M9"), ("M5", "M8")]
    d, rows = draw.smallest(plans, pairs[:4])
    d.write(out)  # noqa: F821
    cap = d.pcell("cmim", w=draw.fmt(s["C"]), l=draw.fmt(s["C"]))
    res = d.pcell("rppd", w=draw.fmt(s["R"][0]), l=draw.fmt(s["R"][1]), b="0")
    plates = 2 * d.area_of(cap, "MIM") + 2 * d.area_of(res, "PolyRes")
    ng = {n: s[k][0] for n, k in (("M1", "M1"), ("M2", "M1"), ("M3", "M3"), ("M4", "M3"), ("M5", "M5"),
                                  ("M6", "M6"), ("M7", "M6"), ("M8", "M8"), ("M9", "M8"), ("M10", "M10"))}
    draw.report(d, CELL, rows, pairs, ng, plates, plates + 2 * d.area_of(res, "PolyRes"))


if __name__ == "__main__":
    draw.run(CELL, main)
