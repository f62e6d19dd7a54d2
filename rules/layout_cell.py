"""One cell of a GDS file and its layers, for Lunt's layout rule checks."""
import os
import sys

try:
    import pya
except ImportError:  # a Python with the klayout package but no pya alias
    import klayout.db as pya

from rule_report import Refusal, refused, report

GDS_HEADER = b"\x00\x06\x00\x02"   # the first record of every GDS stream: HEADER, 6 bytes, type 0x00 0x02


def arguments(check, values):
    """(gds, cell) from klayout -rd gds=... -rd cell=..., found in values, the globals of the check's script, or
    from the command line of a plain Python."""
    if hasattr(pya, "Application"):
        gds, cell = values.get("gds"), values.get("cell")
        if not gds or not cell:
            raise Refusal(f"usage: klayout -zz -r rules/{check}.py -rd gds=PATH -rd cell=NAME")
        return gds, cell
    if len(sys.argv) != 3:
        raise Refusal(f"usage: python3 rules/{check}.py PATH NAME")
    return sys.argv[1], sys.argv[2]


def read_cell(path, name):
    if not os.path.isfile(path):
        raise Refusal(f"no GDS file at {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise Refusal(f"{path} is not a GDS stream: it does not begin with a GDS HEADER record")
    for index in list(pya.Library.library_ids()):
        library = pya.Library.library_by_id(index)
        if library is not None:
            library.unregister()
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's message
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise Refusal(f"cannot read {path} as GDS: {message}")
    if not layout.has_cell(name):
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise Refusal(f"no cell {name} in {path} (its top cells: {tops})")
    return layout, layout.cell(name)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    result = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    result.min_coherence = True
    return result.merged(True, 0)


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    return pya.Texts() if index is None else pya.Texts(cell.begin_shapes_rec(index))


def run(check, values, judge, passed):
    """Reads the cell that the arguments name, judges it and reports; the exit status. judge gives the findings
    and a count, and passed the summary of a pass from that count."""
    try:
        path, name = arguments(check, values)
        layout, cell = read_cell(path, name)
    except Refusal as refusal:
        return refused(check, refusal)
    findings, count = judge(layout, cell, name)
    return report(check, name, findings, passed(count))
