# lunt_cmfb.py: KLayout layout of lunt_cmfb, mirrored about its vertical axis, drawn from a sizes file
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "blocks/lunt_vga/layout")
import draw  # noqa: E402
from draw import FINGER_W, PITCH, SizesError, require  # noqa: E402
import lunt_ota  # noqa: E402

CELL = "lunt_cmfb"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TOPOLOGY = {
    "M1": (NMOS, {"d": "t1", "g": "iref", "s": "vss", "b": "vss"}),
    "M2": (NMOS, {"d": "t2", "g": "iref", "s": "vss", "b": "vss"}),
    "M3": (NMOS, {"d": "cmc", "g": "outp", "s": "t1", "b": "vss"}),
    "M4": (NMOS, {"d": "nd", "g": "vcm", "s": "t1", "b": "vss"}),
    "M5": (NMOS, {"d": "cmc", "g": "outn", "s": "t2", "b": "vss"}),
    "M6": (NMOS, {"d": "nd", "g": "vcm", "s": "t2", "b": "vss"}),
    "M7": (PMOS, {"d": "cmc", "g": "cmc", "s": "vdd", "b": "vdd"}),
    "M8": (PMOS, {"d": "nd", "g": "nd", "s": "vdd", "b": "vdd"}),
}
SWAP = {"outp": "outn", "outn": "outp", "t1": "t2", "t2": "t1",
        "M1": "M2", "M2": "M1", "M3": "M5", "M5": "M3", "M4": "M6", "M6": "M4"}
SENSE_W, SENSE_NG, SENSE_L = 24.0, 8, 1.0


def sizes_of(cells):
    """The sizes that the layout draws, after every rule of the sizer's sizes file is checked."""
    ota = lunt_ota.sizes_of(cells)
    devs = draw.devices(cells, CELL, TOPOLOGY)
    s = {}
    lm = ota["M10"][1]
    s["M1"] = draw.mos(devs, CELL, "M1", (2, 16), (lm, lm))
    draw.same(devs, CELL, "M1", "M2")
    for name in ("M3", "M4", "M5", "M6"):
        dev = devs[name]
        w, l, ng = draw.number(dev, name, "w"), draw.number(dev, name, "l"), draw.count(dev, name, "ng")
        require((w, l, ng) == (SENSE_W, SENSE_L, SENSE_NG),
                f"{CELL} {name}: w {w:g} um, l {l:g} um, ng {ng} are not this round's {SENSE_W:g} um, "
                f"{SENSE_L:g} um, {SENSE_NG}")
    s["sense"] = (SENSE_NG, SENSE_L)
    ota_m3 = cells["lunt_ota"]["devices"]["M3"]
    for name in ("M7", "M8"):
        for field in ("w", "l", "ng"):
            require(devs[name].get(field) == ota_m3.get(field),
                    f"{CELL} {name}: {field} = {devs[name].get(field)} differs from lunt_ota M3's {ota_m3.get(field)}")
    s["M7"] = ota["M3"]
    return s


def nets_of():
    return {name: (nets["d"], nets["g"]) for name, (model, nets) in TOPOLOGY.items()}


def tail_rows(s, count):
    """M1/M2 in rows of their own, COUNT of them; every row half holds its share of the fingers."""
    ng, lm = s["M1"]
    nets = nets_of()
    shares = draw.spread(ng, count)
    if not all(shares):
        return None
    slots = [(r, j) for r in range(count) for j in range(len(draw.pair_units(shares[r])))]

    def build(names):
        rows = []
        for r in range(count):
            units = [(names[(r, j)], f) for j, f in enumerate(draw.pair_units(shares[r]))]
            rows.append(draw.mirror_row(f"tails{r}", "nmos", FINGER_W, [(lm, "vss", units)], ["iref"],
                                        [("t1", "t2")], SWAP, "vss", nets))
        return rows
    return draw.label_slots(build, slots, "M1", "M2", nets, SWAP)[0]


def quad_rows(s):
    """The sense quad alone in two rows, as in sense_rows."""
    ng, l = s["sense"]
    fw = SENSE_W / SENSE_NG
    nets = nets_of()
    rows = []
    for r, (a, b, source) in enumerate((("M3", "M4", "t1"), ("M5", "M6", "t2"))):
        quad = (l, source, [(a, 2), (b, 2), (b, 2), (a, 2)], fw)
        rows.append(draw.mirror_row(f"sense{r}", "nmos", fw, [quad], [("outp", "outn"), "vss", "vcm"],
                                    [("t1", "t2"), "cmc", "nd"], SWAP, "vss", nets))
    return rows


def sense_rows(s):
    """The sense quad and the tails in two rows. Each row half holds one side of the quad next to the axis,
    M3 M4 M4 M3 (or M5 M6 M6 M5) from the axis outward, and outside it half of the tails' fingers; the second
    row has the first row's pattern with the sides swapped, so M3..M6 share one centroid and M1/M2 another."""
    ng1, lm = s["M1"]
    ng, l = s["sense"]
    fw = SENSE_W / SENSE_NG
    nets = nets_of()
    shares = draw.spread(ng1, 2)
    slots = [(r, j) for r in range(2) for j in range(len(draw.pair_units(shares[r])))]

    def build(names):
        rows = []
        for r, (a, b, source) in enumerate((("M3", "M4", "t1"), ("M5", "M6", "t2"))):
            quad = (l, source, [(a, 2), (b, 2), (b, 2), (a, 2)], fw)
            tails = (lm, "vss", [(names[(r, j)], f) for j, f in enumerate(draw.pair_units(shares[r]))], FINGER_W)
            rows.append(draw.mirror_row(f"sense{r}", "nmos", fw, [quad, tails],
                                        [("outp", "outn"), "vss", "iref", "vcm"], [("t1", "t2"), "cmc", "nd"],
                                        SWAP, "vss", nets))
        return rows
    return draw.label_slots(build, slots, "M1", "M2", nets, SWAP)[0]


def diode_rows(s, count):
    """M7 and M8 in COUNT rows, each row symmetric about the axis for both: with an even number of two-finger
    units of each, a vdd strip on the axis; with an odd number, one M8 unit on the axis and M7's last unit
    split into a finger at each end of the row."""
    ng, l = s["M7"]
    nets = nets_of()
    shares = draw.spread(ng, count)
    if not all(shares) or any(f % 2 for f in shares):
        return None
    rows = []
    for r, f in enumerate(shares):
        units = f // 2
        half = [("M7", 2), ("M8", 2)] * (units // 2)
        centre = None
        if units % 2:
            centre = ("M8", 2)
            half.append(("M7", 1))
        rows.append(draw.mirror_row(f"diodes{r}", "pmos", FINGER_W, [(l, "vdd", half)], ["cmc", "nd"],
                                    ["cmc", "nd"], SWAP, "vdd", nets, centre=centre))
    return rows


def layout(s, shared):
    """One floor plan: the tails in the sense rows (SHARED) or in two rows of their own below them."""
    d = draw.Drawer(CELL)
    if shared:
        rows = sense_rows(s)
    else:
        rows = quad_rows(s)
        rows = lunt_ota.choose(lambda n: tail_rows(s, n), (2, 4, 6), max(r.width for r in rows) + 2.0) + rows
    target = max(r.width for r in rows) + 2.0
    rows += lunt_ota.choose(lambda n: diode_rows(s, n), range(1, 9), target)
    x0 = 1.3
    columns = [(net, -(x0 + i * PITCH)) for i, net in enumerate(["t1", "outp", "vss", "nd", "cmc", "vcm", "iref"])]
    block = draw.Block(d, rows, columns, SWAP)
    y = block.place_rows()
    block.draw_columns()
    block.ring(y)
    for net in ("outp", "vcm", "cmc", "iref"):
        block.label_column(net)
    block.label_column("outn", "R")
    return d, rows


def main():
    s = sizes_of(draw.load_cells(sizes))  # noqa: F821  (sizes and out come from klayout -rd)
    pairs = [("M1", "M2"), ("M3", "M5"), ("M4", "M6"), ("M3", "M4"), ("M7", "M8")]
    d, rows = draw.smallest([layout(s, shared) for shared in (True, False)], pairs)
    d.write(out)  # noqa: F821
    ng = {"M1": s["M1"][0], "M2": s["M1"][0], "M3": SENSE_NG, "M4": SENSE_NG, "M5": SENSE_NG, "M6": SENSE_NG,
          "M7": s["M7"][0], "M8": s["M7"][0]}
    draw.report(d, CELL, rows, pairs, ng, 0.0, 0.0)


if __name__ == "__main__":
    try:
        main()
    except SizesError as error:
        sys.stderr.write(f"{CELL}: sizes refused: {error}\n")
        sys.exit(1)
