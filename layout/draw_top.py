import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "ale_output_driver"

# the leaves from left to right, the signal path's order; aod_output last but one, under the
# substrate marker that gives VSSO its own substrate in extraction
ORDER = ["aod_bias", "aod_inpair", "aod_summing", "aod_classab", "aod_output", "aod_test"]
GAP = 10.0  # between two leaves' outlines
SUBSTRATE = "aod_output"  # the leaf on its own ground, VSSO

# met4 tracks below the leaves, one a net that joins two or more of them; the leaves' port spines
# (met3, down to their lower edges) run on down to their tracks, and a top port's on down to the
# top cell's lower edge. the output stage's own nets meet no other leaf, so their spines run straight
# down at the width of aod_output's 20 mA spines
TRACK = {"VDD": 2.0, "VSS": 2.0}
TRACK_DEFAULT = 0.8
TRACK_SPACE = 0.8
EDGE = 2.0  # the channel's clearance from the leaves and from the top cell's lower edge
PIN_DEPTH = 2.0  # each top port's pin, at the lower edge

# the drawing's layers and its box and cut helpers, as the leaves are drawn
sys.path.insert(0, str(ROOT / "layout"))
from draw_core import L, Cell  # noqa: E402


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(1).split()


def connections():
    """Each leaf's ports as the top's nets, {leaf: {port: net}}, from the top netlist."""
    text = (ROOT / "spice" / f"{TOP}.spice").read_text()
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        leaf = words[-1]
        ports = subckt_ports((ROOT / "spice" / f"{leaf}.spice").read_text(), leaf)
        if len(ports) != len(words) - 2:
            raise ValueError(f"{words[0]}: {len(words) - 2} nets for the {len(ports)} ports of {leaf}")
        out[leaf] = dict(zip(ports, words[1:-1]))
    if sorted(out) != sorted(ORDER):
        raise ValueError(f"the top netlist's leaves {sorted(out)} are not those placed, {sorted(ORDER)}")
    return out, subckt_ports(text, TOP)


def pins(layout, cell):
    """{port: DBox} of a leaf's labelled met3 pins."""
    boxes = [s.dbox for s in cell.shapes(layout.layer(*L["met3_pin"])).each() if s.is_box()]
    out = {}
    for shape in cell.shapes(layout.layer(*L["met3_label"])).each():
        if not shape.is_text():
            continue
        point = db.DPoint(shape.dtext.x, shape.dtext.y)
        inside = [b for b in boxes if b.contains(point)]
        if len(inside) != 1:
            raise ValueError(f"{cell.name}: label {shape.dtext.string} lies on {len(inside)} pins")
        out[shape.dtext.string] = inside[0]
    return out


def draw():
    nets_of, top_ports = connections()
    layout = db.Layout()
    layout.dbu = 0.001
    c = Cell(layout, TOP)
    top = c.cell

    # leaves side by side, lower edges on y = 0
    x, stubs = 0.0, []  # stubs: (net, x0, x1)
    for leaf in ORDER:
        part = db.Layout()
        part.read(str(ROOT / "build" / "layout" / f"{leaf}.gds"))
        source = part.cell(leaf)
        if source is None:
            raise ValueError(f"build/layout/{leaf}.gds has no cell {leaf}")
        cell = layout.create_cell(leaf)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        found = pins(layout, cell)
        if sorted(found) != sorted(nets_of[leaf]):
            raise ValueError(f"{leaf}: pins {sorted(found)} against ports {sorted(nets_of[leaf])}")
        for port, pin in found.items():
            pin = pin.moved(shift)
            if abs(pin.bottom) > 1e-6:
                raise ValueError(f"{leaf}: pin {port} does not reach the cell's lower edge")
            stubs.append((nets_of[leaf][port], pin.left, pin.right))
        if leaf == SUBSTRATE:
            outline = box.moved(shift)
            c.box("subcut", outline.left - GAP / 2, outline.bottom - EDGE / 2,
                  outline.right + GAP / 2, outline.top + GAP / 2)
        x += box.width() + GAP

    # tracks from the top down, each as long as its stubs' spread
    joined = {}
    for net, x0, x1 in stubs:
        joined.setdefault(net, []).append((x0, x1))
    tracks, y = {}, -EDGE
    for net in dict.fromkeys(n for n, _, _ in stubs):
        if len(joined[net]) < 2:
            continue
        width = TRACK.get(net, TRACK_DEFAULT)
        tracks[net] = (y - width, y)
        y -= width + TRACK_SPACE
    bottom = y + TRACK_SPACE - EDGE - PIN_DEPTH
    for net, (t0, t1) in tracks.items():
        left, right = min(a for a, _ in joined[net]), max(b for _, b in joined[net])
        c.box("met4", left, t0, right, t1)

    # stubs: down to the track, or, for the first stub of a top port, to the lower edge
    missing = [p for p in top_ports if p not in joined]
    if missing:
        raise ValueError(f"top ports on no leaf: {missing}")
    pinned = set()
    for net, x0, x1 in stubs:
        if net not in tracks and net not in top_ports:
            continue  # a leaf's port that the top leaves unused
        end = tracks[net][0] if net in tracks else None
        if net in top_ports and net not in pinned:
            pinned.add(net)
            end = bottom
            c.box("met3_pin", x0, bottom, x1, bottom + PIN_DEPTH)
            top.shapes(layout.layer(*L["met3_label"])).insert(db.DText(net, (x0 + x1) / 2, bottom + PIN_DEPTH / 2))
        if end is None:
            continue  # a top port's second stub on a net of one leaf
        c.box("met3", x0, end, x1, 0.0)
        if net in tracks:
            t0, t1 = tracks[net]
            c.cuts("via3", x0 + 0.1, t0 + 0.1, x1 - 0.1, t1 - 0.1, 0.2, 0.2)
    # the outline's lower left corner at the origin
    box = top.dbbox()
    top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    return layout


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: draw_top.py")
    out = ROOT / "build" / "layout"
    draw().write(str(out / f"{TOP}.gds"))
