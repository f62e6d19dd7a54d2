# lunt_dec.py: KLayout layout of lunt_dec, one row of static CMOS gates drawn from a sizes file
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "blocks/lunt_vga/layout")
import draw  # noqa: E402
from draw import WIRE_W, require  # noqa: E402

CELL = "lunt_dec"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
RING = 0.78        # width of the ptap guard ring
GAP = 0.30         # between the diffusions of neighbouring gates
Y_NMOS = 0.60      # from the ring's inner edge to the NMOS diffusion
CHANNEL = 0.45     # from a diffusion to the nearest gate track
TRACK_PITCH = 0.60  # between the gate tracks
WELL = 0.60        # NWell beyond the PMOS diffusion, and from the NWell to the ring
# Metal2 gate tracks between the rows, bottom up. "local" holds short pieces from a gate's output to the
# next gate's input, sel_k to selb_k's inverter and selb8 to sel8's.
TRACKS = ["local", "g3", "g2", "g1", "g0", "g2_b", "g1_b", "g0_b"]
INPUTS = ["g0", "g1", "g2", "g3"]


# ---------------------------------------------------------------- topology

def literals(k):
    """The NOR4 inputs of code K left to right as (bit, net): g3, then the literal of bits 2, 1, 0 that is low
    when the bit equals bit i of K."""
    return [(3, "g3")] + [(i, f"g{i}_b" if (k >> i) & 1 else f"g{i}") for i in (2, 1, 0)]


def topology():
    """Every device of lunt_dec as the sizes file must give it: name -> (model, nets)."""
    expected = {}

    def inverter(name, a, y):
        expected[name + "N"] = (NMOS, {"d": y, "g": a, "s": "vss", "b": "vss"})
        expected[name + "P"] = (PMOS, {"d": y, "g": a, "s": "vdd", "b": "vdd"})

    for i in (0, 1, 2):
        inverter(f"MIN{i}", f"g{i}", f"g{i}_b")
    inverter("MIN3", "g3", "selb8")
    inverter("MSEL8", "selb8", "sel8")
    for k in range(8):
        above = "vdd"
        for step, (i, net) in enumerate(literals(k), 1):
            below = f"sel{k}" if step == 4 else f"nor{k}_{step}"
            expected[f"MNOR{k}_N{i}"] = (NMOS, {"d": f"sel{k}", "g": net, "s": "vss", "b": "vss"})
            expected[f"MNOR{k}_P{i}"] = (PMOS, {"d": below, "g": net, "s": above, "b": "vdd"})
            above = below
        inverter(f"MSELB{k}", f"sel{k}", f"selb{k}")
    return expected


class Gate:
    """One gate drawn as a column: an NMOS diffusion, its PMOS diffusion above it and one poly line a finger
    from one to the other. OUTPUT goes up a Metal3 column; TRACK is the gate track it joins, or None."""

    def __init__(self, name, inputs, output, nmos, pmos, nstrips, pstrips, track=None, port=None):
        self.name, self.inputs, self.output = name, inputs, output
        self.nmos, self.pmos = nmos, pmos          # device names, one a finger, left to right
        self.nstrips, self.pstrips = nstrips, pstrips
        self.track, self.port = track, port


def gates():
    """The gates left to right."""
    out = []

    def inverter(name, a, y, track=None, port=None):
        out.append(Gate(name, [a], y, [name + "N"], [name + "P"], ["vss", y], ["vdd", y], track, port))

    for i in (0, 1, 2):
        inverter(f"MIN{i}", f"g{i}", f"g{i}_b", track=f"g{i}_b")
    inverter("MIN3", "g3", "selb8", track="local", port="selb8")
    inverter("MSEL8", "selb8", "sel8", port="sel8")
    for k in range(8):
        bits = literals(k)
        sel = f"sel{k}"
        out.append(Gate(f"MNOR{k}", [net for _, net in bits], sel,
                        [f"MNOR{k}_N{i}" for i, _ in bits], [f"MNOR{k}_P{i}" for i, _ in bits],
                        ["vss", sel, "vss", sel, "vss"], ["vdd", f"nor{k}_1", f"nor{k}_2", f"nor{k}_3", sel],
                        track="local", port=sel))
        inverter(f"MSELB{k}", sel, f"selb{k}", port=f"selb{k}")
    return out


# ---------------------------------------------------------------- sizes

def sizes_of(cells):
    """Per device (w, l), after every rule of the layout is checked: one finger each, one length for the whole
    cell (the poly lines run straight from NMOS to PMOS), and equal widths within each NOR4's NMOS and PMOS, which
    share one diffusion each."""
    devs = draw.devices(cells, CELL, topology())
    s = {}
    for name in sorted(devs):
        dev = devs[name]
        w, l = draw.number(dev, name, "w"), draw.number(dev, name, "l")
        require(draw.count(dev, name, "ng") == 1, f"{CELL} {name}: ng must be 1")
        require(0.3 - 1e-9 <= w <= 10.0 + 1e-9, f"{CELL} {name}: w = {w:g} um is outside 0.3 .. 10 um")
        require(draw.on_grid(w) and draw.on_grid(l), f"{CELL} {name}: w or l is off the 10 nm grid")
        s[name] = (w, l)
    lengths = sorted({l for _, l in s.values()})
    require(len(lengths) == 1, f"{CELL}: lengths {lengths} differ; one length for the whole cell")
    require(0.13 - 1e-9 <= lengths[0] <= 1.0 + 1e-9, f"{CELL}: l = {lengths[0]:g} um is outside 0.13 .. 1 um")
    for gate in gates():
        for group in (gate.nmos, gate.pmos):
            for name in group[1:]:
                draw.same(devs, CELL, group[0], name, ("w",))
    return s


# ---------------------------------------------------------------- drawing

def gate_x(x0, l, i):
    return x0 + 0.34 + l / 2 + i * draw.pitch(l)


def strip_x(x0, l, i):
    return x0 + 0.15 + i * draw.pitch(l)


def layout(s):
    d = draw.Drawer(CELL)
    columns = gates()
    l = next(iter(s.values()))[1]
    w_n = max(s[n][0] for g in columns for n in g.nmos)
    w_p = max(s[n][0] for g in columns for n in g.pmos)

    # heights, bottom up from the ring's inner edge
    y_n = Y_NMOS
    track_y = {net: y_n + w_n + CHANNEL + WIRE_W / 2 + TRACK_PITCH * i for i, net in enumerate(TRACKS)}
    y_p = track_y[TRACKS[-1]] + WIRE_W / 2 + CHANNEL
    tap_y0 = y_p + w_p + 0.75
    ring_top = tap_y0 + 1.0 + WELL + 0.4

    # the gates left to right
    x = 0.0
    for g in columns:
        g.x = x
        g.width = len(g.inputs) * draw.pitch(l) + 0.30
        x += g.width + GAP
    right = x - GAP
    x_in, x_out = -WELL - WELL, right + WELL + WELL       # the ring's inner edges
    vias = {net: [] for net in TRACKS}
    pieces = []
    diffusion = 0.0

    for n, g in enumerate(columns):
        fingers = len(g.inputs)
        wn, wp = s[g.nmos[0]][0], s[g.pmos[0]][0]
        for kind, w, y in (("nmos", wn, y_n), ("pmos", wp, y_p)):
            cell = d.pcell(kind, w=draw.fmt(w * fingers), l=draw.fmt(l), ng=str(fingers))
            d.place(cell, g.x, y)
            diffusion += d.area_of(cell, "Activ")

        # poly from the NMOS gate to the PMOS gate, a contact on the input's track
        for i, net in enumerate(g.inputs):
            track = net if net in track_y else "local"
            gx, ty = gate_x(g.x, l, i), track_y[track]
            d.box("GatPoly", gx - l / 2, y_n + wn, gx + l / 2, y_p)
            d.box("GatPoly", gx - 0.15, ty - 0.15, gx + 0.15, ty + 0.15)
            d.box("Cont", gx - 0.08, ty - 0.08, gx + 0.08, ty + 0.08)
            # a Metal1 pad of Metal1's minimum area (0.09 um2), which the via's alone is not
            d.box("Metal1", gx - 0.145, ty - 0.17, gx + 0.145, ty + 0.17)
            d.via("Metal1", "Metal2", gx, ty)
            vias[track].append(gx)

        # supplies: NMOS sources down to the ring, PMOS sources up to the ntap strip
        for k, net in enumerate(g.nstrips):
            if net == "vss":
                sx = strip_x(g.x, l, k)
                d.box("Metal1", sx - 0.08, -0.2, sx + 0.08, y_n + 0.1)
        for k, net in enumerate(g.pstrips):
            if net == "vdd":
                sx = strip_x(g.x, l, k)
                d.box("Metal1", sx - 0.08, y_p + wp - 0.1, sx + 0.08, tap_y0 + 0.40)

        # output: NMOS drains joined on Metal2, a Metal3 column up to the PMOS drain
        drains = [strip_x(g.x, l, k) for k, net in enumerate(g.nstrips) if net == g.output]
        column = strip_x(g.x, l, len(g.pstrips) - 1)
        y_nc, y_pc = y_n + wn / 2, y_p + min(wp, 1.0) / 2
        for sx in drains:
            d.via("Metal1", "Metal2", sx, y_nc)
        # at least 0.5 um long, for Metal2's minimum area (0.144 um2)
        d.hwire("Metal2", min(drains + [column]) - 0.25, max(drains + [column]) + 0.25, y_nc)
        d.via("Metal2", "Metal3", column, y_nc)
        d.via("Metal1", "Metal3", column, y_pc)
        d.vwire("Metal3", column, y_nc - 0.1, y_pc + 0.1)
        if g.track:
            ty = track_y[g.track]
            d.via("Metal2", "Metal3", column, ty)
            if g.track == "local":
                # to the next gate's input on the same track
                target = gate_x(columns[n + 1].x, l, 0)
                pieces.append((column, target))
            else:
                vias[g.track].append(column)
        if g.port:
            d.label("Metal3", g.port, column, (y_nc + y_pc) / 2)

    # Metal2 tracks: the inputs from the ring's left edge, so that their labels lie clear of every via
    for net in TRACKS:
        ty = track_y[net]
        if net == "local":
            for a, b in pieces:
                d.hwire("Metal2", a - 0.145, b + 0.145, ty)
            continue
        xs = vias[net] + ([x_in + 0.3] if net in INPUTS else [])
        d.hwire("Metal2", min(xs) - 0.145, max(xs) + 0.145, ty)
        if net in INPUTS:
            d.label("Metal2", net, x_in + 0.45, ty)

    # NWell over the PMOS row and its ntap strip, one pSD over the row
    d.place(d.pcell("ntap1", w=draw.fmt(right + 0.6), l=draw.fmt(1.0)), -0.3, tap_y0)
    d.box("Metal1", -0.3, tap_y0 + 0.18, right + 0.3, tap_y0 + 0.82)
    d.box("NWell", -WELL, y_p - WELL, right + WELL, tap_y0 + 1.0 + WELL)
    d.box("pSD", -0.18, y_p - 0.3, right + 0.18, y_p + w_p + 0.3)
    d.label("Metal1", "vdd", right / 2, tap_y0 + 0.5)

    # the guard ring: four ptap1 bars, Metal1 over all of it
    bars = ((x_in - RING, -RING, x_out + RING, 0.0), (x_in - RING, ring_top, x_out + RING, ring_top + RING),
            (x_in - RING, 0.0, x_in, ring_top), (x_out, 0.0, x_out + RING, ring_top))
    for x1, y1, x2, y2 in bars:
        d.place(d.pcell("ptap1", w=draw.fmt(x2 - x1), l=draw.fmt(y2 - y1)), x1, y1)
    for x1, y1, x2, y2 in ((x_in - RING, -RING, x_out + RING, 0.0), (x_in - RING, ring_top, x_out + RING, ring_top + RING),
                           (x_in - RING, -RING, x_in, ring_top + RING), (x_out, -RING, x_out + RING, ring_top + RING)):
        d.box("Metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
    d.label("Metal1", "vss", x_in - RING / 2, ring_top / 2)
    return d, diffusion


def report(d, s, diffusion):
    """The cell's area and two utilisations: the gate area (w l of every device) and the drawn diffusion of the
    transistors, taps left out."""
    bb = d.bbox()
    area = bb.width() * bb.height()
    gate = sum(w * l for w, l in s.values())
    print(f"{CELL}: {bb.width():.2f} um x {bb.height():.2f} um = {area:.1f} um2")
    print(f"{CELL}: gate area {gate:.1f} um2, utilisation {100 * gate / area:.1f} %; "
          f"transistor diffusion {diffusion:.1f} um2, utilisation {100 * diffusion / area:.1f} %")


def main():
    s = sizes_of(draw.load_cells(sizes))  # noqa: F821  (sizes and out come from klayout -rd)
    d, diffusion = layout(s)
    d.write(out)  # noqa: F821
    report(d, s, diffusion)


if __name__ == "__main__":
    draw.run(CELL, main)
