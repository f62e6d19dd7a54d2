# draw.py: sizes rules, drawing primitives and mirrored MOS rows for lunt_vga's layout scripts (um, 1 nm grid)
import json
import math
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
FINGER_W = 5.0     # the finger width of the sizer's tables
WIRE_W = 0.30      # width of a Metal2 track or a Metal3/Metal4 wire
PITCH = 0.70       # centre-to-centre distance of parallel tracks and columns
SEG_GAP = 0.60     # diffusion gap between the segments of a row
X_PAIR = 1.20      # a pair net's vias stay this far from the axis, clear of the twists
GATE_CLEAR = 1.10  # from the highest gate track to the bottom of the diffusion
TRACK_0 = 0.45     # from the bottom of the diffusion to the lowest source/drain track


class SizesError(Exception):
    """A sizes file the layout scripts refuse."""


def run(cell, main):
    """Runs a layout script's main; refused sizes end it with one line and exit 1."""
    try:
        main()
    except SizesError as error:
        sys.stderr.write(f"{cell}: sizes refused: {error}\n")
        sys.exit(1)


def um(value):
    return int(round(value * 1000))


def fmt(value):
    """A PCell length parameter as the kit wants it: a string in um ('2u')."""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- sizes

def load_cells(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise SizesError(f"{path}: cannot be read: {error.strerror}")
    except ValueError as error:
        raise SizesError(f"{path}: not JSON: {error}")
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict):
        raise SizesError(f"{path}: no 'cells' object")
    return cells


def require(condition, message):
    if not condition:
        raise SizesError(message)


def on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


def number(dev, name, field):
    value = dev.get(field)
    require(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value),
            f"{name}: field {field} is missing or not a number")
    return float(value)


def count(dev, name, field):
    value = number(dev, name, field)
    require(value == int(value), f"{name}: {field} = {value:g} is not a whole number")
    return int(value)


def devices(cells, cell, expected):
    """The cell's devices, each checked against the topology: model and nets as EXPECTED gives them, m = 1."""
    require(cell in cells and isinstance(cells[cell].get("devices"), dict), f"no cell {cell} with devices")
    devs = cells[cell]["devices"]
    require(set(devs) == set(expected),
            f"{cell}: devices {sorted(devs)} are not the topology's {sorted(expected)}")
    for name, (model, nets) in expected.items():
        dev = devs[name]
        require(dev.get("model") == model, f"{cell} {name}: model {dev.get('model')} is not {model}")
        for pin, net in nets.items():
            require(dev.get(pin) == net, f"{cell} {name}: {pin} is on {dev.get(pin)}, the topology has {net}")
        require(count(dev, name, "m") == 1, f"{cell} {name}: m must be 1")
    return devs


def mos(devs, cell, name, ng_range, l_range, even=False, multiple=1):
    """(ng, l) of one MOS whose fingers are FINGER_W wide, checked against the rules."""
    dev = devs[name]
    w, l, ng = number(dev, name, "w"), number(dev, name, "l"), count(dev, name, "ng")
    require(abs(w - ng * FINGER_W) < 1e-6,
            f"{cell} {name}: w = {w:g} um over ng = {ng} is {w / max(ng, 1):g} um a finger, not {FINGER_W:g} um")
    require(ng_range[0] <= ng <= ng_range[1], f"{cell} {name}: ng = {ng} is outside {ng_range[0]} .. {ng_range[1]}")
    require(not even or ng % 2 == 0, f"{cell} {name}: ng = {ng} is not even")
    require(ng % multiple == 0, f"{cell} {name}: ng = {ng} is not a multiple of {multiple}")
    require(l_range[0] - 1e-9 <= l <= l_range[1] + 1e-9,
            f"{cell} {name}: l = {l:g} um is outside {l_range[0]:g} .. {l_range[1]:g} um")
    require(on_grid(l), f"{cell} {name}: l = {l:g} um is off the 10 nm grid")
    return ng, l


def same(devs, cell, a, b, fields=("w", "l", "ng")):
    for field in fields:
        require(devs[a].get(field) == devs[b].get(field),
                f"{cell} {b}: {field} = {devs[b].get(field)} differs from {a}'s {devs[a].get(field)}")


# ---------------------------------------------------------------- drawing

class Drawer:
    """One top cell, PCell instances placed in it, and shapes drawn on named layers."""

    def __init__(self, name):
        if pya.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("the kit's PCell library SG13_dev is not loaded: "
                               "set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.cells = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.ly.layer(number, purpose if purpose else datatype)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's SG13_dev library gave no {name} PCell for {params}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, um(x), um(y))))

    def place_by(self, cell, trans):
        """An instance placed by a pya.DTrans in um, which may rotate or mirror it."""
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        """Merged boxes (in um) of one layer of a cell, sorted by x then y."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        boxes = [p.bbox().to_dtype(self.ly.dbu) for p in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def area_of(self, cell, layer):
        return pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged().area() * self.ly.dbu ** 2

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        """A port label: text on the metal's label purpose (25) over drawn metal of the top cell."""
        self.top.shapes(self.layer(layer, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def via(self, bottom, top_layer, x, y, columns=1, rows=1):
        if bottom == top_layer:
            return
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
                          vt1_columns=2, vt1_rows=2)
        self.place(cell, x, y)
        # the metals between the two ends get a pad of at least their minimum area (0.144 um2)
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def hwire(self, layer, x1, x2, y, width=WIRE_W):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE_W):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        self.ly.write(path)


# ---------------------------------------------------------------- segments

def pitch(l):
    """Strip-to-strip distance of the kit's MOS PCell."""
    return l + 0.38


class Segment:
    """One diffusion of a row: an SG13_dev MOS PCell whose strips and gates each carry a net.

    Finger i lies between strips i and i + 1 and has gate gates[i]; devices[i] names its device, None for a dummy.
    """

    def __init__(self, kind, l, fw, strips, gates, devices):
        if len(strips) != len(gates) + 1 or len(gates) != len(devices) or not gates:
            raise RuntimeError(f"a segment needs one strip more than fingers: {strips} {gates}")
        self.kind, self.l, self.fw = kind, l, fw
        self.strips, self.gates, self.devices = list(strips), list(gates), list(devices)
        self.nf = len(gates)
        self.width = self.nf * pitch(l) + 0.30
        self.x = None

    def key(self):
        return (self.kind, round(self.l, 6), round(self.fw, 6), self.strips, self.gates, self.devices)

    def mirrored(self, swap):
        def s(name):
            return swap.get(name, name) if name is not None else None
        return Segment(self.kind, self.l, self.fw, [s(n) for n in reversed(self.strips)],
                       [s(g) for g in reversed(self.gates)], [s(v) for v in reversed(self.devices)])

    def strip_x(self, i):
        return self.x + 0.15 + i * pitch(self.l)

    def gate_x(self, i):
        return self.x + 0.34 + self.l / 2 + i * pitch(self.l)


def units_segment(kind, l, fw, source, units, nets, supply):
    """A segment from units left to right: (device, fingers) with fingers 2 (S D S) or 1 (only at an end).

    nets[device] = (drain, gate); the device None is a dummy, all of whose terminals are on the supply.
    """
    strips, gates, devs = [], [], []
    last = len(units) - 1
    for i, (dev, fingers) in enumerate(units):
        drain, gate = nets[dev] if dev else (supply, supply)
        if fingers == 2:
            if not strips:
                strips.append(source)
            strips += [drain, source]
            gates += [gate, gate]
            devs += [dev, dev]
        elif fingers == 1 and i == 0:
            strips += [drain, source]
            gates.append(gate)
            devs.append(dev)
        elif fingers == 1 and i == last:
            if not strips:
                strips.append(source)
            strips.append(drain)
            gates.append(gate)
            devs.append(dev)
        else:
            raise RuntimeError(f"a one-finger unit of {dev} must end a segment")
    return Segment(kind, l, fw, strips, gates, devs)


def dummy_segment(kind, l, fw, supply):
    return Segment(kind, l, fw, [supply, supply], [supply], [None])


def with_dummies(seg, supply, left=True, right=True):
    """The segment with a dummy finger at each end named: in its diffusion where the end strip is on the
    supply, else as a one-finger island of its own. Returns the list of segments, left to right."""
    out = [seg]
    for side, wanted in (("left", left), ("right", right)):
        if not wanted:
            continue
        end = seg.strips[0] if side == "left" else seg.strips[-1]
        if end == supply:
            if side == "left":
                seg.strips.insert(0, supply)
                seg.gates.insert(0, supply)
                seg.devices.insert(0, None)
            else:
                seg.strips.append(supply)
                seg.gates.append(supply)
                seg.devices.append(None)
            seg.nf += 1
            seg.width = seg.nf * pitch(seg.l) + 0.30
        else:
            island = dummy_segment(seg.kind, seg.l, seg.fw, supply)
            out = [island] + out if side == "left" else out + [island]
    return out


def balance(slots):
    """Labels 'A' or 'B' for slots (moment, key), so that the two labels' summed moments come out as equal as
    greedy partitioning gets them: largest moment first, each to the label with the smaller sum so far."""
    sums = {"A": 0.0, "B": 0.0}
    labels = {}
    for moment, key in sorted(slots, key=lambda s: (-s[0], s[1])):
        label = "A" if sums["A"] <= sums["B"] else "B"
        sums[label] += moment
        labels[key] = label
    return labels


# ---------------------------------------------------------------- rows

class Track:
    def __init__(self, y, left, right, pair=None, first=True):
        self.y, self.left, self.right, self.pair, self.first = y, left, right, pair, first
        self.xs = []      # x of every via on the track (strips, gates and columns)

    def net_at(self, side):
        return self.left if side == "L" else self.right


def side_of(x):
    return "L" if x < -1e-6 else ("R" if x > 1e-6 else "C")


class Row:
    """One mirrored row of MOS segments with its gate tracks below and source/drain tracks over the devices.

    Track specs, bottom up: a net name (one track across the row) or a tuple (A, B), two tracks twisted at the
    axis: the lower has A on the left half and B on the right, the upper B on the left and A on the right.
    Every segment must be the mirror image of its opposite one (nets and devices swapped by SWAP); segments that
    hold a device of ASYMMETRIC are let off.
    """

    def __init__(self, name, segments, gaps, gate_tracks, sd_tracks, swap, supply, asymmetric=()):
        self.name, self.segments, self.gaps = name, segments, list(gaps)
        self.kind = segments[0].kind
        self.fw = max(s.fw for s in segments)          # tap strip above the tallest
        self.fw_min = min(s.fw for s in segments)      # tracks over the shortest
        self.swap, self.supply = swap, supply
        self.gate_spec, self.sd_spec = gate_tracks, sd_tracks
        if len(self.gaps) != len(segments) - 1:
            raise RuntimeError(f"{name}: {len(segments)} segments need {len(segments) - 1} gaps")
        if any(s.kind != self.kind for s in segments):
            raise RuntimeError(f"{name}: one kind of MOS a row")
        n = len(segments)
        for i in range(n):
            j = n - 1 - i
            if any(v in asymmetric for v in segments[i].devices):
                if abs(segments[i].width - segments[j].width) > 1e-9:
                    raise RuntimeError(f"{name}: segment {i} and its opposite differ in width")
                continue
            if segments[i].mirrored(swap).key() != segments[j].key():
                raise RuntimeError(f"{name}: segment {i} is not the mirror image of segment {j}: "
                                   f"{segments[i].strips} / {segments[j].strips}")
        if any(abs(a - b) > 1e-9 for a, b in zip(self.gaps, self.gaps[::-1])):
            raise RuntimeError(f"{name}: the gaps are not symmetric")
        self.width = sum(s.width for s in segments) + sum(self.gaps)
        x = -self.width / 2
        self.finger_x = []         # (device, x) of every finger before drawing
        for i, seg in enumerate(segments):
            seg.x = x
            self.finger_x += [(dev, seg.gate_x(k)) for k, dev in enumerate(seg.devices)]
            x += seg.width + (self.gaps[i] if i < len(self.gaps) else 0.0)

    def tracks_from(self, spec, y0):
        tracks, y = [], y0
        for item in spec:
            if isinstance(item, tuple):
                a, b = item
                tracks.append(Track(y, a, b, item, True))
                tracks.append(Track(y + PITCH, b, a, item, False))
                y += 2 * PITCH
            else:
                tracks.append(Track(y, item, item))
                y += PITCH
        return tracks

    def height_gates(self):
        return sum(2 if isinstance(t, tuple) else 1 for t in self.gate_spec)

    def track_for(self, tracks, net, x, what):
        side = side_of(x)
        found = [t for t in tracks if (t.left == net and t.right == net) or
                 (side != "C" and t.pair and t.net_at(side) == net)]
        if len(found) != 1:
            raise RuntimeError(f"{self.name}: {what} of {net} at x = {x:.3f} has {len(found)} tracks")
        track = found[0]
        if track.pair and abs(x) < X_PAIR - 1e-6:
            raise RuntimeError(f"{self.name}: {what} of pair net {net} at x = {x:.3f} lies in the twist zone")
        return track

    def tap_of(self, y0):
        """The bottom of the row's tap strip when its lowest gate track is at y0."""
        y_dev = y0 + PITCH * (self.height_gates() - 1) + GATE_CLEAR
        return y_dev + self.fw + (0.6 if self.kind == "nmos" else 0.75)

    def place(self, d, y0):
        """Draws devices, gate bars, strips and their vias, bottom gate track at y0; returns the tap's bottom."""
        self.gate_tracks = self.tracks_from(self.gate_spec, y0)
        self.y_dev = y0 + PITCH * (len(self.gate_tracks) - 1) + GATE_CLEAR
        self.sd_tracks = self.tracks_from(self.sd_spec, self.y_dev + TRACK_0)
        if self.sd_tracks and self.sd_tracks[-1].y + WIRE_W / 2 > self.y_dev + self.fw_min - 0.15:
            raise RuntimeError(f"{self.name}: {len(self.sd_tracks)} tracks do not fit over {self.fw:g} um fingers")
        self.tap_y0 = self.tap_of(y0)
        self.fingers = []          # (device, x, y) of every finger, dummies as None
        self.gate_area = {}        # device -> drawn gate area (GatPoly AND Activ), um2
        self.diffusion = 0.0       # drawn Activ of the row's transistors, dummies included, um2
        for seg in self.segments:
            self.draw_segment(d, seg)
        return self.tap_y0

    def draw_segment(self, d, seg):
        y_dev, supply = self.y_dev, self.supply
        cell = d.pcell(seg.kind, w=fmt(seg.fw * seg.nf), l=fmt(seg.l), ng=str(seg.nf))
        strips = [b for b in d.shapes_of(cell, "Metal1") if b.height() >= seg.fw - 1e-6]
        gates = d.shapes_of(cell, "GatPoly")
        if len(strips) != seg.nf + 1 or len(gates) != seg.nf:
            raise RuntimeError(f"{self.name}: the {seg.kind} PCell gave {len(strips)} strips, {len(gates)} gates")
        for i, b in enumerate(strips):
            if abs(seg.x + b.center().x - seg.strip_x(i)) > 1e-3:
                raise RuntimeError(f"{self.name}: strip {i} of the {seg.kind} PCell is not where expected")
        d.place(cell, seg.x, y_dev)
        active = pya.Region(cell.begin_shapes_rec(d.layer("Activ")))
        poly = pya.Region(cell.begin_shapes_rec(d.layer("GatPoly")))
        areas = sorted(((p.bbox().center().x, p.area() * d.ly.dbu ** 2) for p in (poly & active).each()))
        self.diffusion += active.merged().area() * d.ly.dbu ** 2
        for i, dev in enumerate(seg.devices):
            self.fingers.append((dev, seg.gate_x(i), y_dev + seg.fw / 2))
            if dev:
                self.gate_area[dev] = self.gate_area.get(dev, 0.0) + areas[i][1]

        # gates: one poly bar a run of equal nets, a contact under each gate, a Metal1 bar over the contacts
        tied = set()
        i = 0
        while i < seg.nf:
            j = i
            while j + 1 < seg.nf and seg.gates[j + 1] == seg.gates[i]:
                j += 1
            net = seg.gates[i]
            ext = max(0.0, 0.15 - seg.l / 2)
            g0, g1 = seg.gate_x(i) - seg.l / 2, seg.gate_x(j) + seg.l / 2
            c0, c1 = seg.gate_x(i), seg.gate_x(j)
            d.box("GatPoly", g0 - ext, y_dev - 0.80, g1 + ext, y_dev - 0.10)
            for k in range(i, j + 1):
                gx = seg.gate_x(k)
                d.box("Cont", gx - 0.08, y_dev - 0.63, gx + 0.08, y_dev - 0.47)
            bar0, bar1 = c0 - 0.10, c1 + 0.10
            # of two end strips on the run's net, the one away from the axis, so that both halves mirror
            ends = [k for k, held in ((0, i == 0 and seg.strips[0] == net),
                                      (seg.nf, j == seg.nf - 1 and seg.strips[-1] == net)) if held]
            if seg.x + seg.width / 2 > 1e-6:
                ends.reverse()
            end = ends[0] if ends else None
            if end is not None:
                # the run's own net ends the segment: a Metal1 tie from the bar up into that end strip
                sx = seg.strip_x(end)
                bar0, bar1 = min(bar0, sx - 0.08), max(bar1, sx + 0.08)
                d.box("Metal1", sx - 0.08, y_dev - 0.68, sx + 0.08, y_dev + 0.30)
                tied.add(end)
            elif net == supply:
                raise RuntimeError(f"{self.name}: a dummy gate run that no end strip of the supply holds")
            d.box("Metal1", bar0, y_dev - 0.68, bar1, y_dev - 0.42)
            if net != supply:
                xc = (c0 + c1) / 2
                track = self.track_for(self.gate_tracks, net, xc, "gate")
                d.box("Metal1", xc - 0.08, track.y - 0.10, xc + 0.08, y_dev - 0.42)
                d.via("Metal1", "Metal2", xc, track.y)
                track.xs.append(xc)
            i = j + 1

        # strips: the supply's rise to the tap strip, every other strip gets a via on its track
        top = y_dev + seg.fw
        for k, net in enumerate(seg.strips):
            sx = seg.strip_x(k)
            if net == supply:
                d.box("Metal1", sx - 0.08, top - 0.10, sx + 0.08, self.tap_y0 + 0.40)
                for track in self.sd_tracks:
                    if track.left == supply and track.right == supply:
                        d.via("Metal1", "Metal2", sx, track.y)
                        track.xs.append(sx)
                continue
            has = [t for t in self.sd_tracks if t.left == net or t.right == net]
            if not has and k in tied:
                continue
            track = self.track_for(self.sd_tracks, net, sx, "strip")
            d.via("Metal1", "Metal2", sx, track.y)
            track.xs.append(sx)

    def tracks(self):
        return self.gate_tracks + self.sd_tracks

    def draw_tracks(self, d, ring_x):
        """Metal2 of every track, twisted pairs crossing at the axis; vss tracks reach the guard ring."""
        done = set()
        for track in self.tracks():
            if track.pair:
                if id(track) in done:
                    continue
                group = [t for t in self.tracks() if t.pair == track.pair and abs(t.y - track.y) < PITCH + 1e-6
                         and t is not track]
                other = group[0]
                lower, upper = (track, other) if track.first else (other, track)
                done.update((id(lower), id(upper)))
                self.twist(d, lower, upper)
            elif track.left == "vss":
                e = ring_x + 0.39
                d.hwire("Metal2", -e - 0.15, e + 0.15, track.y)
                for x in (-e, e):
                    d.via("Metal1", "Metal2", x, track.y)
            else:
                if not track.xs:
                    raise RuntimeError(f"{self.name}: track {track.left} has no via")
                e = max(abs(x) for x in track.xs) + 0.15
                d.hwire("Metal2", -e, e, track.y)

    def twist(self, d, lower, upper):
        xs = lower.xs + upper.xs
        if not xs:
            raise RuntimeError(f"{self.name}: twisted tracks {lower.pair} have no via")
        e = max(max(abs(x) for x in xs) + 0.15, X_PAIR)
        y1, y2 = lower.y, upper.y
        # A (left of the lower track) stays on Metal2 and steps up at the axis
        d.hwire("Metal2", -e, 0.15, y1)
        d.box("Metal2", -0.15, y1 - 0.15, 0.15, y2 + 0.15)
        d.hwire("Metal2", -0.15, e, y2)
        # B (left of the upper track) bridges on Metal3 down to the lower track's right half
        d.hwire("Metal2", -e, -0.455, y2)
        d.via("Metal2", "Metal3", -0.6, y2)
        d.box("Metal3", -0.75, y1 - 0.15, -0.45, y2 + 0.10)
        d.hwire("Metal3", -0.75, 0.75, y1)
        d.via("Metal2", "Metal3", 0.6, y1)
        d.hwire("Metal2", 0.455, e, y1)


def is_pair(net, swap):
    return net is not None and swap.get(net, net) != net


def pair_offsets(seg, swap):
    """Distances from the segment's left edge of its pair-net strips and pair-net gate runs."""
    out = [0.15 + k * pitch(seg.l) for k, n in enumerate(seg.strips) if is_pair(n, swap)]
    i = 0
    while i < seg.nf:
        j = i
        while j + 1 < seg.nf and seg.gates[j + 1] == seg.gates[i]:
            j += 1
        if is_pair(seg.gates[i], swap):
            out.append(0.34 + seg.l / 2 + (i + j) / 2 * pitch(seg.l))
        i = j + 1
    return out


def mirror_row(name, kind, fw, groups, gate_tracks, sd_tracks, swap, supply, nets, centre=None, island=None,
               asymmetric=(), axis_gap=None):
    """A row whose right half is the mirror image of its left half, nets and devices swapped by SWAP.

    groups: from the axis outward, each (l, source, units) or (l, source, units, finger width) with units from
    the axis outward, (device, fingers);
    a one-finger unit only as the outermost. The innermost group meets the axis in one of three ways: around a
    centre unit (device, 2) of a self-symmetric device in one diffusion; around an island segment set apart by
    gaps; or, without either, in one diffusion through its source strip when that is no pair net and no pair
    via comes within X_PAIR of the axis, else split by the narrowest gap that keeps them out. An AXIS_GAP
    always splits the last case, by that gap or the narrowest allowed if wider. The outer end of every group
    gets a dummy, and so does the inner end of every group but the innermost.
    """
    left = []       # segments of the left half, left to right
    for n, group in enumerate(reversed(groups)):
        l, source, units = group[:3]
        gfw = group[3] if len(group) > 3 else fw
        inner = n == len(groups) - 1
        lr = list(reversed(units))
        if inner and centre:
            full = lr + [centre] + [(swap.get(dev, dev), f) for dev, f in units]
            seg = units_segment(kind, l, gfw, source, full, nets, supply)
            segments = left + with_dummies(seg, supply, True, True) + [s.mirrored(swap) for s in reversed(left)]
            gaps = [SEG_GAP] * (len(segments) - 1)
            return Row(name, segments, gaps, gate_tracks, sd_tracks, swap, supply, asymmetric)
        seg = units_segment(kind, l, gfw, source, lr, nets, supply)
        left += with_dummies(seg, supply, True, not inner)
    inner_seg = left[-1]
    right = [s.mirrored(swap) for s in reversed(left)]
    gaps_left = [SEG_GAP] * (len(left) - 1)
    offsets = pair_offsets(inner_seg, swap)
    reach = min((inner_seg.width - o for o in offsets), default=math.inf)   # nearest pair via from the inner edge
    if island is not None:
        gap = max(SEG_GAP, X_PAIR - island.width / 2 - reach)
        segments = left + [island] + right
        gaps = gaps_left + [gap, gap] + gaps_left[::-1]
        return Row(name, segments, gaps, gate_tracks, sd_tracks, swap, supply, asymmetric)
    source = inner_seg.strips[-1]
    # the source strip on the axis
    if axis_gap is None and not is_pair(source, swap) and reach - 0.15 >= X_PAIR - 1e-9:
        merged = Segment(kind, inner_seg.l, inner_seg.fw, inner_seg.strips + right[0].strips[1:],
                         inner_seg.gates + right[0].gates, inner_seg.devices + right[0].devices)
        segments = left[:-1] + [merged] + right[1:]
        gaps = gaps_left + gaps_left[::-1]
        return Row(name, segments, gaps, gate_tracks, sd_tracks, swap, supply, asymmetric)
    gap = max(SEG_GAP, 2 * (X_PAIR - reach), axis_gap or 0.0)
    segments = left + right
    gaps = gaps_left + [gap] + gaps_left[::-1]
    return Row(name, segments, gaps, gate_tracks, sd_tracks, swap, supply, asymmetric)


def spread(total, parts):
    """TOTAL split into PARTS whole numbers, the larger ones first."""
    return [total // parts + (1 if i < total % parts else 0) for i in range(parts)]


def share(total, weights):
    """TOTAL split into whole numbers in proportion to WEIGHTS, the largest remainders rounded up."""
    exact = [total * w / sum(weights) for w in weights]
    out = [int(math.floor(e)) for e in exact]
    for i in sorted(range(len(weights)), key=lambda i: (-(exact[i] - out[i]), i))[:total - sum(out)]:
        out[i] += 1
    return out


def pair_units(fingers):
    """Units of one row half, from the axis outward: two-finger units and, for an odd count, one at the end."""
    return [2] * (fingers // 2) + [1] * (fingers % 2)


def improve(moments, labels):
    """Greedy labels refined by single moves and swaps while either lowers the difference of the sums."""
    value = dict((key, m) for m, key in moments)

    def difference(lab):
        return abs(sum(value[k] for k in lab if lab[k] == "A") - sum(value[k] for k in lab if lab[k] == "B"))
    best = difference(labels)
    keys = sorted(value)
    for _ in range(200):
        found = None
        for i in keys:
            trial = dict(labels)
            trial[i] = "B" if trial[i] == "A" else "A"
            if difference(trial) < best - 1e-9:
                found = trial
                break
            for j in keys:
                if j > i and labels[i] != labels[j]:
                    trial = dict(labels)
                    trial[i], trial[j] = labels[j], labels[i]
                    if difference(trial) < best - 1e-9:
                        found = trial
                        break
            if found:
                break
        if not found:
            break
        labels, best = found, difference(found)
    return labels


def label_slots(build, slots, a, b, nets, swap):
    """Builds the rows twice: once with a placeholder device in every slot to learn where the slots fall, then
    with each slot on A or B so that both devices' summed distances from the axis on the left half come out
    equal (balance). build(names) takes a dict slot -> device and returns rows; returns the rows and the names."""
    probe_names = {}
    for n, slot in enumerate(slots):
        name, mirror = f"slot{n}", f"slot{n}~"
        nets[name], nets[mirror] = nets[a], nets[b]
        swap[name], swap[mirror] = mirror, name
        probe_names[slot] = name
    try:
        probe = build(probe_names)
    finally:
        for name in list(probe_names.values()):
            for key in (name, name + "~"):
                nets.pop(key, None)
                swap.pop(key, None)
    moments = []
    for n, slot in enumerate(slots):
        xs = [x for row in probe for dev, x in row.finger_x if dev == f"slot{n}" and x < 0]
        moments.append((sum(-x for x in xs), n))
    labels = improve(moments, balance(moments))
    names = {slot: (a if labels[n] == "A" else b) for n, slot in enumerate(slots)}
    return build(names), names


# ---------------------------------------------------------------- the cell

Y_FIRST = 0.9      # lowest gate track above the guard ring's inner edge


def row_spans(rows, y=Y_FIRST, gap=1.0):
    """(row, bottom, top) of each row as Block.place_rows stacks them, before anything is drawn."""
    spans = []
    for row in rows:
        tap = row.tap_of(y)
        if row.kind == "nmos":
            spans.append((row, y - 0.3, tap + Block.RING))
            y = tap + Block.RING + gap
        else:
            spans.append((row, y - 0.3, tap + 1.6))
            y = tap + 2.0
    return spans


class Block:
    """Rows stacked bottom up inside one ptap1 guard ring tied to vss, symmetric about x = 0.

    Each NMOS row ends in a ptap1 strip across the ring; a PMOS row sits in an NWell and ends in an ntap1 strip
    (vdd). Columns are Metal3 wires given for the left half; the right half gets their mirror images.
    """

    RING = 0.78

    def __init__(self, d, rows, columns, swap, half_width=0.0):
        self.d, self.rows, self.swap = d, rows, swap
        self.columns = [(net, x, "L") for net, x in columns] + [(swap.get(net, net), -x, "R") for net, x in columns]
        widest = max([r.width / 2 + 0.6 for r in rows] + [abs(x) + 0.5 for _, x in columns] + [half_width])
        self.ring_x = math.ceil((widest + 0.6) / 0.01) * 0.01    # inner edges of the guard ring at -ring_x, ring_x
        self.GB = 0.0
        self.ptaps = [self.GB - self.RING / 2]    # centre heights of vss Metal1 bars across the ring
        self.column_y = {}

    def place_rows(self, y=Y_FIRST, gap=1.0):
        """Places the rows bottom up; gap runs from an NMOS row's tap strip to the next row's lowest track."""
        d = self.d
        previous = None
        for row in self.rows:
            tap_y0 = row.place(d, y)
            half = row.width / 2
            if row.kind == "nmos":
                self.vss_strip(tap_y0)
                y = tap_y0 + self.RING + gap
            else:
                d.place(d.pcell("ntap1", w=fmt(row.width + 0.6), l=fmt(1.0)), -half - 0.3, tap_y0)
                bottom = row.y_dev - 0.6 if previous != "pmos" else self.nwell_top - 0.1
                d.box("NWell", -half - 0.6, bottom, half + 0.6, tap_y0 + 1.6)
                d.box("Metal1", -half - 0.3, tap_y0 + 0.18, half + 0.3, tap_y0 + 0.82)
                if previous == "pmos":
                    # the ntap strips of stacked PMOS rows joined in Metal1 round both ends: a well is no wire
                    lower, lower_half = self.ntap
                    xs = max(half, lower_half) + 0.6
                    for sign in (-1, 1):
                        d.box("Metal1", sign * (lower_half + 0.2), lower + 0.18, sign * (xs + 0.15), lower + 0.82)
                        d.box("Metal1", sign * (half + 0.2), tap_y0 + 0.18, sign * (xs + 0.15), tap_y0 + 0.82)
                        d.box("Metal1", sign * (xs - 0.15), lower + 0.18, sign * (xs + 0.15), tap_y0 + 0.82)
                self.ntap = (tap_y0, half)
                # one pSD over the row, so that the devices' own pSD shapes leave no gap under 0.31 um (pSD.b)
                d.box("pSD", -half - 0.18, row.y_dev - 0.3, half + 0.18, row.y_dev + row.fw + 0.3)
                self.nwell_top = tap_y0 + 1.6
                self.vdd = (0.0, tap_y0 + 0.5)
                y = tap_y0 + 2.0
            previous = row.kind
        self.top_of_rows = y
        return y

    def vss_strip(self, y0):
        """A ptap strip across the whole ring at height y0, its Metal1 joined to the ring's."""
        d, ring, e = self.d, self.RING, self.ring_x
        d.place(d.pcell("ptap1", w=fmt(2 * e), l=fmt(ring)), -e, y0)
        d.box("Metal1", -e - ring + 0.09, y0 + 0.09, e + ring - 0.09, y0 + ring - 0.09)
        self.ptaps.append(y0 + ring / 2)

    def draw_columns(self):
        """Each column from its lowest to its highest via; vss columns join every ptap bar."""
        d = self.d
        for net, x, side in self.columns:
            ys = []
            for row in self.rows:
                for track in row.tracks():
                    if track.net_at(side) == net:
                        d.via("Metal2", "Metal3", x, track.y)
                        track.xs.append(x)
                        ys.append(track.y)
            if net == "vss":
                for y in self.ptaps:
                    d.via("Metal1", "Metal3", x, y)
                    ys.append(y)
            if not ys:
                raise RuntimeError(f"column {net} at x = {x:.2f} meets no track of its net")
            # at least 0.6 um long, for Metal3's minimum area (0.144 um2)
            top = max(max(ys) + 0.15, min(ys) + 0.45)
            d.vwire("Metal3", x, min(ys) - 0.15, top)
            self.column_y[(net, side)] = (min(ys), top)
        for row in self.rows:
            row.draw_tracks(d, self.ring_x)

    def ring(self, top):
        """The guard ring: four ptap1 bars around everything, Metal1 over the whole ring, labelled vss."""
        d, ring, e = self.d, self.RING, self.ring_x
        GB, GT = self.GB, math.ceil(top / 0.01) * 0.01
        bars = ((-e - ring, GB - ring, e + ring, GB), (-e - ring, GT, e + ring, GT + ring),
                (-e - ring, GB, -e, GT), (e, GB, e + ring, GT))
        for x1, y1, x2, y2 in bars:
            d.place(d.pcell("ptap1", w=fmt(x2 - x1), l=fmt(y2 - y1)), x1, y1)
        for x1, y1, x2, y2 in ((-e - ring, GB - ring, e + ring, GB), (-e - ring, GT, e + ring, GT + ring),
                               (-e - ring, GB - ring, -e, GT + ring), (e, GB - ring, e + ring, GT + ring)):
            d.box("Metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
        d.label("Metal1", "vss", -e - ring / 2, (GB + GT) / 2)
        if getattr(self, "vdd", None):
            d.label("Metal1", "vdd", *self.vdd)

    def label_column(self, net, side="L"):
        x = next(x for n, x, s in self.columns if n == net and s == side)
        y0, y1 = self.column_y[(net, side)]
        self.d.label("Metal3", net, x, (y0 + y1) / 2)


# ---------------------------------------------------------------- figures

def centroid(rows, device):
    points = [(x, y) for row in rows for dev, x, y in row.fingers if dev == device]
    if not points:
        raise RuntimeError(f"no finger of {device} was drawn")
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points), len(points))


def apart(rows, pairs):
    """The largest distance between the centroids of the two devices of a pair."""
    return max(math.hypot(centroid(rows, a)[0] - centroid(rows, b)[0], centroid(rows, a)[1] - centroid(rows, b)[1])
               for a, b in pairs)


def choose(build, counts, target, cell):
    """The first row count whose rows all fit the target width, else the narrowest."""
    best = None
    for n in counts:
        rows = build(n)
        if rows is None:
            continue
        width = max(r.width for r in rows)
        if width <= target:
            return rows
        if best is None or width < best[0]:
            best = (width, rows)
    if best is None:
        raise SizesError(f"{cell}: no row count fits the sizes")
    return best[1]


def smallest(plans, pairs, slack=0.25):
    """Of several drawn plans (drawer, rows), the smallest among those whose worst pair has its centroids
    no more than SLACK um further apart than in the best-matched plan."""
    best = min(apart(rows, pairs) for _, rows in plans)
    fit = [p for p in plans if apart(p[1], pairs) <= best + slack + 1e-9]
    return min(fit, key=lambda p: p[0].bbox().width() * p[0].bbox().height())


def report(d, name, rows, pairs, devices_ng, plates, footprint_extra):
    """Prints the cell's area, two device areas with their utilisation, and the centroid distances.

    Device area: the drawn gate area (GatPoly AND Activ) of every non-dummy finger plus PLATES, the MIM plates
    and rppd bodies of the schematic's devices. Footprint: the drawn Activ of every transistor, dummies
    included, plus FOOTPRINT_EXTRA, every MIM plate and rppd body drawn."""
    for dev, ng in devices_ng.items():
        drawn = sum(1 for row in rows for v, _, _ in row.fingers if v == dev)
        if drawn != ng:
            raise RuntimeError(f"{dev}: {drawn} fingers drawn, the sizes give {ng}")
    gate = sum(a for row in rows for a in row.gate_area.values())
    diffusion = sum(row.diffusion for row in rows)
    bb = d.bbox()
    area = bb.width() * bb.height()
    device = gate + plates
    footprint = diffusion + footprint_extra
    print(f"{name}: {bb.width():.2f} um x {bb.height():.2f} um = {area:.1f} um2")
    print(f"{name}: device area {device:.1f} um2, utilisation {100 * device / area:.1f} %; "
          f"footprint {footprint:.1f} um2, utilisation {100 * footprint / area:.1f} %")
    for a, b in pairs:
        ca, cb = centroid(rows, a), centroid(rows, b)
        print(f"{name}: centroids {a} ({ca[0]:.3f}, {ca[1]:.3f}) {b} ({cb[0]:.3f}, {cb[1]:.3f}) um, "
              f"{math.hypot(ca[0] - cb[0], ca[1] - cb[1]):.3f} um apart")
