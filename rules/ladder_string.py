"""Lunt's count of the ladder's units in an extracted netlist, against the sizes.

Usage:
    python3 rules/ladder_string.py NETLIST SIZES [CELL]

LVS merges series resistors before it compares them and lets sizes differ by 1 %, so a string of 230 units
drawn with 229 or 231 passes it. This check counts the units one by one instead. CELL (default lunt_ladder) is
the subcircuit of NETLIST, a flat SPICE netlist such as signoff extract writes; SIZES is the sizes file, whose
ladder.count, ladder.taps and ladder.unit give the string.

Every rppd of the subcircuit is a unit: nodes p n body, then the model, then w, l and b. A unit with both ends on
vss is a dummy and is only counted. The other units are walked from in to out: the string must neither branch
nor break, every unit must lie on it, tap k must lie ladder.taps[k] units from in and out ladder.count units. Each
unit must have its body on vss and the w, l and b of ladder.unit.

Each finding is one line on stdout, followed by a summary line:
    ladder_string: CELL: tap4 lies 90 units from in, not 91
    ladder_string: CELL: PASS, 459 units from in to out, taps as the sizes give, 20 dummies on vss      exit 0
    ladder_string: CELL: FAIL, K findings                                                              exit 1
A cell with no unit fails. A missing or unreadable netlist or sizes file, a netlist without the subcircuit, a
unit line that cannot be read or a missing argument prints one line "ladder_string: error: ..." on stderr and
exits with 2.
"""
import json
import math
import sys

from rule_report import Refusal, refused, report


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise Refusal(f"cannot read the {what} {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Refusal(f"the {what} {path} is not UTF-8 text")


def read_sizes(path):
    try:
        data = json.loads(read_text(path, "sizes file"))
    except ValueError as error:
        raise Refusal(f"the sizes file {path} is not JSON: {error}")
    try:
        ladder = data["ladder"]
        count, taps, unit = ladder["count"], ladder["taps"], ladder["unit"]
        w, l, b = float(unit["w"]), float(unit["l"]), int(unit["b"])
    except (KeyError, TypeError, ValueError) as error:
        raise Refusal(f"the sizes file {path} has no ladder.count, ladder.taps and ladder.unit w, l, b ({error})")
    if not isinstance(count, int) or not isinstance(taps, list) or len(taps) != 9 or \
            not all(isinstance(t, int) for t in taps):
        raise Refusal(f"the sizes file {path}: ladder.count must be a whole number and ladder.taps 9 of them")
    return count, taps, (w, l, b)


def microns(text):
    """A length of the netlist ('4u', '0.5u', '4e-06') in um, or None."""
    try:
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    except ValueError:
        return None


def units_of(path, cell):
    """The rppd of subcircuit CELL: a list of (name, p, n, body, params)."""
    lines = []
    for raw in read_text(path, "netlist").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    units, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0].isalpha():
            continue
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if not plain or plain[-1] != "rppd":
            continue
        if len(plain) != 4:
            raise Refusal(f"{path}: unit {words[0]} has {len(plain) - 1} nodes, not 3 (p n body): {line.strip()}")
        units.append((words[0], plain[0], plain[1], plain[2], {k.lower(): v for k, v in params.items()}))
    if not found:
        raise Refusal(f"{path} has no subcircuit {cell}")
    return units


def check(units, count, taps, unit):
    """The findings, the units walked and the dummies."""
    w, l, b = unit
    findings, dummies, joins, ends = [], 0, {}, {}
    for name, p, n, body, params in units:
        if body != "vss":
            findings.append(f"{name} has its body on {body}, not vss")
        if p == "vss" and n == "vss":
            dummies += 1
            continue
        if "vss" in (p, n):
            findings.append(f"{name} has one end on vss")
        for key, want in (("w", w), ("l", l)):
            got = microns(params.get(key, ""))
            if got is None or not math.isclose(got, want, rel_tol=1e-9, abs_tol=1e-9):
                findings.append(f"{name} {key}={params.get(key, 'none')}, not the unit's {want:g}u")
        if params.get("b", "0") != str(b):
            findings.append(f"{name} b={params.get('b')}, not {b}")
        ends[name] = (p, n)
        joins.setdefault(p, []).append(name)
        joins.setdefault(n, []).append(name)
    if not units:
        return ["no unit (rppd) in the subcircuit"], 0, 0

    # walk from in to out
    position, placed, node, walked = {"in": 0}, set(), "in", 0
    while node != "out":
        nxt = [u for u in joins.get(node, []) if u not in placed]
        if len(nxt) != 1:
            findings.append(f"the string branches at {node} ({', '.join(sorted(nxt))})" if nxt else
                            f"the string breaks at {node} after {walked} units")
            break
        name = nxt[0]
        placed.add(name)
        p, n = ends[name]
        node = n if p == node else p
        walked += 1
        if node in position:
            findings.append(f"the string comes back to {node}")
            break
        position[node] = walked
    loose = sorted(set(ends) - placed)
    if loose:
        findings.append(f"{len(loose)} units are off the string from in to out: {' '.join(loose[:5])}")
    if node == "out":
        if walked != count:
            findings.append(f"out lies {walked} units from in, not ladder.count {count}")
        for k, want in enumerate(taps):
            got = position.get(f"tap{k}")
            if got is None:
                findings.append(f"tap{k} is not on the string")
            elif got != want:
                findings.append(f"tap{k} lies {got} units from in, not {want}")
    return findings, walked, dummies


def main(argv):
    try:
        if len(argv) not in (3, 4):
            raise Refusal("usage: python3 rules/ladder_string.py NETLIST SIZES [CELL]")
        cell = argv[3] if len(argv) == 4 else "lunt_ladder"
        count, taps, unit = read_sizes(argv[2])
        units = units_of(argv[1], cell)
    except Refusal as refusal:
        return refused("ladder_string", refusal)
    findings, walked, dummies = check(units, count, taps, unit)
    return report("ladder_string", cell, findings,
                  f"{walked} units from in to out, taps as the sizes give, {dummies} dummies on vss")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
