"""Lunt's check of the metal space beside a wide line (M1.e, M1.f, Mn.e and Mn.f) in IHP SG13G2 layouts."""
import os
import sys

# the shared modules beside this script, from any current folder
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_cell import pya, region, run  # noqa: E402

# rule, layer, least space (um), width that a line must exceed (um), parallel run that must be exceeded (um)
RULES = [("M1.e", (8, 0), 0.22, 0.30, 1.0), ("M1.f", (8, 0), 0.60, 10.0, 10.0)]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    RULES += [(f"M{number}.e", layer, 0.24, 0.39, 1.0), (f"M{number}.f", layer, 0.60, 10.0, 10.0)]


def undirected(edge):
    ends = sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
    return tuple(ends)


def check(layout, cell, name):
    """The findings, one string each, and the number of rules held."""
    dbu = layout.dbu
    findings = []
    metals = {layer: region(layout, cell, layer) for _, layer, _, _, _ in RULES}
    for rule, layer, space, width, run_length in RULES:
        metal = metals[layer]

        # wide lines as the kit's deck derives them
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Shielding is off. With it on, the near edge of a second wide line, which lies on both layers, shields
        # the pair, so that two lines both wider than the width pass this rule at any space.
        pairs = metal.separation_check(wide, round(space / dbu), False, pya.Metrics.Euclidian, None,
                                       round(run_length / dbu) + 1, None, False)

        # one finding for each pair of edges, whichever layer gave which edge
        seen = {}
        for pair in pairs.each():
            key = tuple(sorted((undirected(pair.first), undirected(pair.second))))
            seen.setdefault(key, pair)
        for pair in sorted(seen.values(), key=lambda p: (p.bbox().center().y, p.bbox().center().x)):
            centre = pair.bbox().center()
            overlap = min(pair.first.length(), pair.second.length())
            findings.append(f"{rule}: {pair.distance() * dbu:.3f} um apart over a run of {overlap * dbu:.3f} um, "
                            f"at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um; beside a line wider than "
                            f"{width:g} um over a run of more than {run_length:g} um the space must be {space:g} um")
    if all(metal.is_empty() for metal in metals.values()):
        return [f"no shape on Metal1 to Metal5 in cell {name}"], 0
    return findings, len(RULES)


def passed(count):
    return f"{count} rules of the space beside a wide line hold on Metal1 to Metal5"


sys.exit(run("wide_line_space", globals(), check, passed))
