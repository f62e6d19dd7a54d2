# lunt_ladder.py: KLayout layout of one side of lunt_vga's feedback ladder, drawn from a sizes file
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "blocks/lunt_vga/layout")
import draw  # noqa: E402
from draw import FINGER_W, PITCH, require  # noqa: E402

CELL = "lunt_ladder"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CODES = range(9)
SEGMENTS = ["R8", "R7", "R6", "R5", "R4", "R3", "R2", "R1", "R0", "RF"]
R_GAP = 0.9        # between the rppd bodies of a row, so that their SalBlock keeps 0.42 um (Sal.b)
TRACK_0 = 1.4      # from a row's body bottom to the lowest tap track of the channel above it
CAP_GAP = 1.2      # least space between the MIM plates of the shelf
TM1_GAP = 1.7      # least space between their top plates' TopMetal1 (TM1.b 1.64 um)
SWITCH_GAP = 1.0   # between the diffusions of two codes' switches
RING_GAP = 1.0     # from the contents to the guard ring's inner edge


def topology(cells):
    """The devices lunt_ladder must hold, from the sizes' own segment and cap list."""
    devs = cells.get(CELL, {}).get("devices") if isinstance(cells.get(CELL), dict) else None
    require(isinstance(devs, dict), f"no cell {CELL} with devices")
    nodes = ["in"] + [f"tap{k}" for k in (8, 7, 6, 5, 4, 3, 2, 1, 0)] + ["out"]
    expected = {}
    for i, name in enumerate(SEGMENTS):
        expected[name] = ("rppd", {"p": nodes[i], "n": nodes[i + 1]})
    for k in CODES:
        expected[f"MN{k}"] = (NMOS, {"d": f"tap{k}", "g": f"sel{k}", "s": "sum", "b": "vss"})
        expected[f"MP{k}"] = (PMOS, {"d": f"tap{k}", "g": f"selb{k}", "s": "sum", "b": "vdd"})
        if f"CF{k}" in devs:
            expected[f"CF{k}"] = ("cap_cmim", {"plus": f"tap{k}", "minus": "out"})
    return expected


def sizes_of(cells):
    """The sizes that the layout draws, after every rule of the sizer's sizes file is checked."""
    devs = draw.devices(cells, CELL, topology(cells))
    s = {"counts": [], "switches": {}, "caps": {}}
    unit = devs["R8"]
    rw, rl, rb = draw.number(unit, "R8", "w"), draw.number(unit, "R8", "l"), draw.count(unit, "R8", "b")
    require(0.5 <= rw <= 4.0, f"{CELL} R8: w = {rw:g} um is outside 0.5 .. 4 um")
    require(0.5 <= rl <= 4.0, f"{CELL} R8: l = {rl:g} um is outside 0.5 .. 4 um")
    require(rb == 0, f"{CELL} R8: b = {rb} is not 0, the unit the layout chains head to head")
    require(draw.on_grid(rw) and draw.on_grid(rl), f"{CELL} R8: w or l is off the 10 nm grid")
    for name in SEGMENTS:
        draw.same(devs, CELL, "R8", name, ("w", "l", "b"))
        n = draw.count(devs[name], name, "count")
        require(1 <= n <= 2000, f"{CELL} {name}: count = {n} is outside 1 .. 2000")
        s["counts"].append(n)
    s["unit"] = (rw, rl)
    for k in CODES:
        ngn, ln = draw.mos(devs, CELL, f"MN{k}", (1, 64), (0.13, 0.13))
        ngp, _ = draw.mos(devs, CELL, f"MP{k}", (1, 64), (0.13, 0.13))
        s["switches"][k] = (ngn, ngp, ln)
        if f"CF{k}" in devs:
            c = devs[f"CF{k}"]
            cw, cl = draw.number(c, f"CF{k}", "w"), draw.number(c, f"CF{k}", "l")
            require(cw == cl, f"{CELL} CF{k}: {cw:g} um x {cl:g} um is not square")
            require(5.0 <= cw <= 80.0, f"{CELL} CF{k}: {cw:g} um is outside 5 .. 80 um")
            require(draw.on_grid(cw), f"{CELL} CF{k}: {cw:g} um is off the 10 nm grid")
            s["caps"][k] = cw
    return s


def tap_positions(counts):
    """Units from in to each tap k, and the string's length."""
    positions, p = {}, 0
    for k, n in zip((8, 7, 6, 5, 4, 3, 2, 1, 0), counts[:-1]):
        p += n
        positions[k] = p
    return positions, p + counts[-1]


# ---------------------------------------------------------------- the string

class String:
    """The units in rows of COLUMNS, a serpentine: row 0 from left to right, row 1 back, and so on.

    COLUMNS must be odd, so that each full row enters its first unit at the bottom head and leaves its last at the
    top head, straight into the row above; the last row holds what is left. Unit j of a row is joined to unit
    j + 1 at their top heads for even j and at their bottom heads for odd j. A dummy unit ends every row on both
    sides.
    """

    def __init__(self, d, s, columns):
        self.d = d
        self.rw, self.rl = s["unit"]
        self.unit = d.pcell("rppd", w=draw.fmt(self.rw), l=draw.fmt(self.rl), b="0")
        heads = d.shapes_of(self.unit, "Metal1")
        if len(heads) != 2:
            raise RuntimeError(f"the rppd PCell gave {len(heads)} heads")
        self.bottom_head, self.top_head = sorted(heads, key=lambda h: h.bottom)
        self.outline = self.unit.dbbox()
        self.positions, self.count = tap_positions(s["counts"])
        self.columns = columns
        self.rows = math.ceil(self.count / columns)
        self.pitch_x = self.rw + R_GAP

    def row_of(self, p):
        return p // self.columns

    def column_of(self, p):
        """Column (0 is the leftmost active one) of string unit p."""
        r, j = divmod(p, self.columns)
        return j if r % 2 == 0 else self.columns - 1 - j

    def row_length(self, r):
        return min(self.columns, self.count - r * self.columns)

    def node_place(self, p):
        """Where node p (after p units from in) lies: (row, column, 'top' or 'bottom') of its head."""
        if p == 0:
            return 0, self.column_of(0), "bottom"
        u = p - 1
        j = u % self.columns
        return self.row_of(u), self.column_of(u), "top" if j % 2 == 0 else "bottom"

    def plan(self, tracks_wanted):
        """Row pitch from the most tap tracks any channel needs."""
        top = TRACK_0 + (tracks_wanted - 1) * PITCH
        # 0.9 um from the top track to the next row's bottom head keeps the track 0.27 um from the Metal2 pad of a
        # via on that head; 2.1 um keeps the pSD of two rows 0.38 um apart (pSD.b)
        self.pitch_y = max(2.1, top + 0.9) if tracks_wanted else 2.1
        return self.pitch_y

    def x_of(self, column):
        """Left edge of the body of a unit in COLUMN (-1 and columns are the dummies)."""
        return self.x0 + (column + 1) * self.pitch_x

    def y_of(self, row):
        return self.y0 + row * self.pitch_y

    def head(self, row, column, which):
        h = self.top_head if which == "top" else self.bottom_head
        return pya.DBox(h.left + self.x_of(column), h.bottom + self.y_of(row),
                        h.right + self.x_of(column), h.top + self.y_of(row))

    def width(self):
        return (self.columns + 2) * self.pitch_x - R_GAP

    def draw(self, x0, y0, ring_left, ring_right):
        """Units, dummies and links; the dummies' heads run out to the ring's Metal1 on both sides."""
        d = self.d
        self.x0, self.y0 = x0, y0
        self.dummies = []
        for r in range(self.rows):
            n = self.row_length(r)
            cols = range(n) if r % 2 == 0 else range(self.columns - n, self.columns)
            first, last = min(cols), max(cols)
            for c in cols:
                d.place(self.unit, self.x_of(c), self.y_of(r))
            # 0.3 um into the ring's Metal1, which keeps 0.09 um off the ring's inner edge
            for c, edge in ((first - 1, ring_left - 0.3), (last + 1, ring_right + 0.3)):
                d.place(self.unit, self.x_of(c), self.y_of(r))
                self.dummies.append((r, c))
                for which in ("top", "bottom"):
                    h = self.head(r, c, which)
                    d.box("Metal1", min(h.left, edge), h.bottom, max(h.right, edge), h.top)
            # head to head in string order
            for j in range(n - 1):
                p = r * self.columns + j
                which = "top" if j % 2 == 0 else "bottom"
                a, b = self.head(r, self.column_of(p), which), self.head(r, self.column_of(p + 1), which)
                d.box("Metal1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
            # up into the next row
            if r + 1 < self.rows:
                p = r * self.columns + n - 1
                a = self.head(r, self.column_of(p), "top")
                b = self.head(r + 1, self.column_of(p + 1), "bottom")
                xc = a.center().x
                d.box("Metal1", xc - 0.5, a.bottom, xc + 0.5, b.top)

    def link_point(self, p):
        """A point on node p's Metal1 for its via: the gap between its two units, or above the head at a row's end."""
        row, column, which = self.node_place(p)
        h = self.head(row, column, which)
        if p == 0 or p == self.count or p % self.columns == 0:
            return h.center().x, h.center().y
        other = self.head(row, self.column_of(p), which)
        return (h.center().x + other.center().x) / 2, h.center().y


# ---------------------------------------------------------------- the switches

class Switches:
    """MN k in one row, MP k above it in one NWell, code k's devices left-aligned in a column of their own.

    Each device's drain strips (tap k) meet a Metal2 track of their own, its source strips (sum) a Metal2 track
    across the whole row; the gates are joined under the diffusion in poly and Metal1."""

    def __init__(self, d, s):
        self.d, self.s = d, s
        self.widths = {}
        for k in CODES:
            ngn, ngp, l = s["switches"][k]
            self.widths[k] = max(ngn, ngp) * draw.pitch(l) + 0.30
        self.width = sum(self.widths.values()) + SWITCH_GAP * (len(self.widths) - 1)
        self.height = 2.1 + FINGER_W + 3.0 + FINGER_W + 0.75 + 1.0 + 0.6

    def draw(self, x0, y0, ring_left):
        """A ptap strip at y0 under the NMOS row, its Metal1 run out to the ring's; returns the x of each code's
        tap column."""
        d = self.d
        y_n = y0 + 2.1
        y_p = y_n + FINGER_W + 3.0
        columns = {}
        self.gate_area, self.diffusion = 0.0, 0.0
        x = x0
        for k in CODES:
            ngn, ngp, l = self.s["switches"][k]
            for kind, ng, y_dev, gate in (("nmos", ngn, y_n, f"sel{k}"), ("pmos", ngp, y_p, f"selb{k}")):
                self.device(kind, ng, l, x, y_dev, gate)
            columns[k] = x + 0.15
            x += self.widths[k] + SWITCH_GAP
        right = x - SWITCH_GAP
        # the NMOS row's substrate tie, within 20 um of every NMOS (LU.b)
        d.place(d.pcell("ptap1", w=draw.fmt(right - x0), l=draw.fmt(0.78)), x0, y0)
        d.box("Metal1", ring_left - 0.3, y0 + 0.09, right - 0.09, y0 + 0.69)
        # sum: one Metal2 track across each row, joined at the right end
        for y_dev in (y_n, y_p):
            d.hwire("Metal2", x0, right + 0.6, y_dev + 2.5)
            d.via("Metal2", "Metal3", right + 0.45, y_dev + 2.5)
        d.vwire("Metal3", right + 0.45, y_n + 2.35, y_p + 2.65)
        d.label("Metal2", "sum", x0 + 0.2, y_n + 2.5)
        # PMOS well, its pSD and its ntap strip on vdd
        tap_y = y_p + FINGER_W + 0.75
        d.place(d.pcell("ntap1", w=draw.fmt(right - x0 + 0.6), l=draw.fmt(1.0)), x0 - 0.3, tap_y)
        d.box("NWell", x0 - 0.6, y_p - 1.0, right + 0.6, tap_y + 1.6)
        d.box("pSD", x0 - 0.18, y_p - 0.3, right + 0.18, y_p + FINGER_W + 0.3)
        d.box("Metal1", x0 - 0.3, tap_y + 0.18, right + 0.3, tap_y + 0.82)
        d.label("Metal1", "vdd", x0 + 0.5, tap_y + 0.5)
        self.right, self.top = right + 0.6, tap_y + 1.6
        self.y_n, self.y_p = y_n, y_p
        return columns

    def device(self, kind, ng, l, x, y_dev, gate):
        d = self.d
        cell = d.pcell(kind, w=draw.fmt(FINGER_W * ng), l=draw.fmt(l), ng=str(ng))
        d.place(cell, x, y_dev)
        active = pya.Region(cell.begin_shapes_rec(d.layer("Activ")))
        poly = pya.Region(cell.begin_shapes_rec(d.layer("GatPoly")))
        self.gate_area += (poly & active).area() * d.ly.dbu ** 2
        self.diffusion += active.merged().area() * d.ly.dbu ** 2
        p = draw.pitch(l)

        def strip_x(i):
            return x + 0.15 + i * p

        def gate_x(i):
            return x + 0.34 + l / 2 + i * p
        # gates: one poly bar under the diffusion, a contact under each gate, a Metal1 bar labelled with the gate
        ext = max(0.0, 0.15 - l / 2)
        d.box("GatPoly", gate_x(0) - l / 2 - ext, y_dev - 0.80, gate_x(ng - 1) + l / 2 + ext, y_dev - 0.10)
        for i in range(ng):
            d.box("Cont", gate_x(i) - 0.08, y_dev - 0.63, gate_x(i) + 0.08, y_dev - 0.47)
        # at least 0.5 um long, for Metal1's minimum area (0.09 um2)
        bar = max(0.0, 0.5 - (gate_x(ng - 1) - gate_x(0) + 0.2)) / 2
        d.box("Metal1", gate_x(0) - 0.10 - bar, y_dev - 0.68, gate_x(ng - 1) + 0.10 + bar, y_dev - 0.42)
        d.label("Metal1", gate, (gate_x(0) + gate_x(ng - 1)) / 2, y_dev - 0.55)
        # drains (even strips) on the code's own track, sources (odd strips) on the sum track
        drains = [strip_x(i) for i in range(0, ng + 1, 2)]
        for sx in drains:
            d.via("Metal1", "Metal2", sx, y_dev + 1.0)
        # at least 0.6 um long, for Metal2's minimum area (0.144 um2)
        d.hwire("Metal2", drains[0] - 0.15, max(drains[-1] + 0.15, drains[0] + 0.45), y_dev + 1.0)
        d.via("Metal2", "Metal3", drains[0], y_dev + 1.0)
        for i in range(1, ng + 1, 2):
            d.via("Metal1", "Metal2", strip_x(i), y_dev + 2.5)


# ---------------------------------------------------------------- the cell

def shelf_of(d, caps, x0):
    """The caps side by side from x0, largest first: (code, side, x, cell) each, and the shelf's right edge.

    The kit draws a large plate's TopMetal1 up to 0.1 um past its MIM, so the gaps are set by both layers."""
    placed = []
    mim_right = tm1_right = None
    for k, w in caps:
        cell = d.pcell("cmim", w=draw.fmt(w), l=draw.fmt(w))
        tm1 = d.shapes_of(cell, "TopMetal1")[0]
        x = x0 + CAP_GAP / 2 if mim_right is None else \
            math.ceil(max(mim_right + CAP_GAP, tm1_right + TM1_GAP - tm1.left) / 0.01) * 0.01
        placed.append((k, w, x, cell))
        mim_right, tm1_right = x + w, x + tm1.right
    return placed, (mim_right if placed else x0) + 0.6


def layout(s, columns):
    d = draw.Drawer(CELL)
    string = String(d, s, columns)
    switches = Switches(d, s)
    caps = sorted(s["caps"].items(), key=lambda kv: -kv[1])

    # tap tracks each channel of the string needs: channel r lies above row r
    wanted = {}
    for k, p in string.positions.items():
        row, _, which = string.node_place(p)
        channel = row if which == "top" else row - 1
        wanted.setdefault(channel, []).append(k)
    string.plan(max(len(v) for v in wanted.values()))

    # floor plan, bottom up: switches and the shelf of caps, the channel of tap tracks, the string
    bus_w = PITCH * len(CODES) + 0.6        # the tap bus left of the string
    x_switch = bus_w + 0.6
    x_caps = x_switch + switches.width + 2.5
    shelf, shelf_right = shelf_of(d, caps, x_caps)
    shelf_h = max([w for _, w in caps] + [0.0]) + 1.2
    low = max(shelf_h, switches.height)
    y_channel = low + 2.0                     # lowest track of the channel above switches and caps
    y_string = y_channel + PITCH * (len(CODES) - 1) + 2.5
    string_x = x_switch
    right = max(shelf_right, string_x + string.width() + 0.6)
    x_out = right + 0.6                      # out's Metal4 down the right side
    ring_left, ring_right = -RING_GAP, x_out + 0.6 + RING_GAP

    string.draw(string_x - string.outline.left, y_string - string.outline.bottom, ring_left, ring_right)
    top = string.y_of(string.rows - 1) + string.outline.top

    # the switch block; each code's Metal3 column up to its channel track
    sw_cols = switches.draw(x_switch, low - switches.height, ring_left)
    track_y = {k: y_channel + i * PITCH for i, k in enumerate(CODES)}
    for k, x in sw_cols.items():
        d.vwire("Metal3", x, switches.y_n + 0.85, track_y[k] + 0.15)
        d.via("Metal2", "Metal3", x, track_y[k])

    # the shelf of caps: each plus plate (TopMetal1) up to its track, the minus plates (Metal5) joined to out
    y_shelf = low - shelf_h + 0.6
    cap_x = {}
    plate_area = 0.0
    for n, (k, w, x, cell) in enumerate(shelf):
        if n:
            # the minus plates joined in Metal5 across the gap
            _, w0, x0, _ = shelf[n - 1]
            d.box("Metal5", x0 + w0, y_shelf - 0.6, x, y_shelf + min(w, w0) + 0.6)
        d.place(cell, x, y_shelf)
        plate_area += d.area_of(cell, "MIM")
        xc = x + w / 2
        cap_x[k] = xc
        d.via("Metal2", "TopMetal1", xc, track_y[k])
        d.box("TopMetal1", xc - 1.05, y_shelf + w - 2.0, xc + 1.05, track_y[k])
    if caps:
        y_m5 = y_shelf + min(w for _, w in caps) / 2
        d.box("Metal5", shelf_right - 0.1, y_m5 - 0.5, x_out + 0.5, y_m5 + 0.5)
        d.via("Metal4", "Metal5", x_out, y_m5)

    # the tap bus: a Metal4 column each, left of the string, from the tap's track between the rows down to its
    # track in the channel above the switches and caps
    used = {}
    for channel, ks in wanted.items():
        for i, k in enumerate(sorted(ks, key=lambda k: string.positions[k])):
            used[k] = (channel, i)
    for k in CODES:
        p = string.positions[k]
        channel, i = used[k]
        y_t = string.y_of(channel) + TRACK_0 + i * PITCH if channel >= 0 else string.y0 - 1.0 - i * PITCH
        xl, yl = string.link_point(p)
        x_bus = 0.3 + k * PITCH
        d.via("Metal1", "Metal3", xl, yl)
        d.vwire("Metal3", xl, min(yl, y_t) - 0.15, max(yl, y_t) + 0.15)
        d.via("Metal2", "Metal3", xl, y_t)
        d.hwire("Metal2", x_bus - 0.15, xl + 0.15, y_t)
        d.via("Metal2", "Metal4", x_bus, y_t)
        d.vwire("Metal4", x_bus, track_y[k] - 0.15, y_t + 0.15)
        d.via("Metal2", "Metal4", x_bus, track_y[k])
        far = max([sw_cols[k]] + ([cap_x[k]] if k in cap_x else []))
        d.hwire("Metal2", x_bus - 0.15, far + 0.15, track_y[k])

    # in and out on the string's ends
    xi, yi = string.link_point(0)
    d.label("Metal1", "in", xi, yi)
    xo, yo = string.link_point(string.count)
    d.via("Metal1", "Metal4", xo, yo)
    y_top_out = top + 0.8
    d.vwire("Metal4", xo, yo - 0.15, y_top_out + 0.15)
    d.hwire("Metal4", xo - 0.15, x_out + 0.15, y_top_out)
    d.vwire("Metal4", x_out, (y_m5 if caps else yo) - 0.15, y_top_out + 0.15)
    d.label("Metal4", "out", x_out, (y_top_out + (y_m5 if caps else yo)) / 2)

    # the guard ring
    ring = draw.Block.RING
    y_bottom = -RING_GAP
    y_top = y_top_out + 0.15 + RING_GAP
    bars = ((ring_left - ring, y_bottom - ring, ring_right + ring, y_bottom),
            (ring_left - ring, y_top, ring_right + ring, y_top + ring),
            (ring_left - ring, y_bottom, ring_left, y_top), (ring_right, y_bottom, ring_right + ring, y_top))
    for x1, y1, x2, y2 in bars:
        d.place(d.pcell("ptap1", w=draw.fmt(x2 - x1), l=draw.fmt(y2 - y1)), x1, y1)
    for x1, y1, x2, y2 in ((ring_left - ring, y_bottom - ring, ring_right + ring, y_bottom),
                           (ring_left - ring, y_top, ring_right + ring, y_top + ring),
                           (ring_left - ring, y_bottom - ring, ring_left, y_top + ring),
                           (ring_right, y_bottom - ring, ring_right + ring, y_top + ring)):
        d.box("Metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
    d.label("Metal1", "vss", ring_left - ring / 2, (y_bottom + y_top) / 2)
    return d, string, switches, plate_area


def main():
    s = sizes_of(draw.load_cells(sizes))  # noqa: F821  (sizes and out come from klayout -rd)
    _, count = tap_positions(s["counts"])
    shelf = sum(w + CAP_GAP for w in s["caps"].values())
    plans = []
    for columns in range(3, 121, 2):
        rows = math.ceil(count / columns)
        if rows > 60:
            continue
        width = (columns + 2) * (s["unit"][0] + R_GAP)
        if width > 1.6 * shelf + 60:
            break
        plans.append(layout(s, columns))
    require(plans, f"{CELL}: no row length fits {count} units")
    d, string, switches, plates = min(plans, key=lambda p: p[0].bbox().width() * p[0].bbox().height())
    d.write(out)  # noqa: F821
    body = d.area_of(string.unit, "PolyRes")
    bb = d.bbox()
    area = bb.width() * bb.height()
    device = switches.gate_area + plates + string.count * body
    footprint = switches.diffusion + plates + (string.count + len(string.dummies)) * body
    print(f"{CELL}: {bb.width():.2f} um x {bb.height():.2f} um = {area:.1f} um2")
    print(f"{CELL}: {string.count} units in {string.rows} rows of {string.columns}, {len(string.dummies)} dummies")
    print(f"{CELL}: device area {device:.1f} um2, utilisation {100 * device / area:.1f} %; "
          f"footprint {footprint:.1f} um2, utilisation {100 * footprint / area:.1f} %")


if __name__ == "__main__":
    draw.run(CELL, main)
