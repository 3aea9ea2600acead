import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rows import MET3, MET3_LABEL, MET4, Drawing, grid

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_GDS = KIT / "gds/sky130_fd_sc_hd.gds"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
SCHEMATICS = [ROOT / "spice/squelch_core.spice", ROOT / "spice/biquad.spice"]
LEAF_SCHEMATICS = ROOT / "cells"
TOP = "squelch_core"


# RULES AND PITCHES, UM
STRAP = 0.4          # metal 3 tracks
TRACK_PITCH = 1.2
SPINE_MARGIN = 2.0   # cell box to the spine's outer tracks, clear of a MIM bottom plate at the box edge
CELL_GAP = 3.0       # between the boxes of a column
CORE_MARGIN = 10.0   # edge to the cells

# FLOORPLAN
# Every cell stands with its port trunks against the spine, so the left column is mirrored.
# A pair stands at one height, each half at the same distance from the spine's axis. y is the
# bottom of the placed box, in um.
LEFT, RIGHT = "left", "right"
INSTANCES = [
    # name        cell          side    y
    ("xtrim_bp", "trim_array", LEFT, 515.0),
    ("xtrim_lp", "trim_array", RIGHT, 515.0),
    ("xgm_fb", "gm_cmfb", LEFT, 338.0),
    ("xgm_f", "gm_cmfb", RIGHT, 338.0),
    ("xgm_q", "gm_q", LEFT, 157.0),
    ("xgm_in", "gm_in", RIGHT, 157.0),
    ("xbufp", "out_buffer", LEFT, 102.5),
    ("xbufn", "out_buffer", RIGHT, 102.5),
    ("xbias", "bias_gen", LEFT, 34.0),
    ("xvcm", "vcm_gen", RIGHT, 34.0),
]
PAIRS = [("xtrim_bp", "xtrim_lp"), ("xgm_fb", "xgm_f"), ("xbufp", "xbufn")]
LEFT_COLUMN_RIGHT = 193.9  # the spine's left edge

# vcm_gen is not drawn yet. Its place is kept free, and its nets still get their tracks.
KEEP_OUT = {"xvcm": (120.0, 60.0)}

# Spine tracks on metal 3, left to right. The integrating nodes sit in the middle, each beside
# its twin.
TRACKS = [
    # net       width
    ("vss", 2.0),
    ("ntail", STRAP),
    ("pcas", STRAP),
    ("ndeg", STRAP),
    ("iref", STRAP),
    ("en", STRAP),
    ("enb", STRAP),
    ("hold", STRAP),
    ("holdb", STRAP),
    ("t0", STRAP),
    ("t1", STRAP),
    ("t2", STRAP),
    ("t3", STRAP),
    ("t4", STRAP),
    ("tb0", STRAP),
    ("tb1", STRAP),
    ("tb2", STRAP),
    ("tb3", STRAP),
    ("tb4", STRAP),
    ("band0", STRAP),
    ("vcm", STRAP),
    ("xbq.cml_bp", STRAP),
    ("lpp", STRAP),
    ("bpp", STRAP),
    ("bpn", STRAP),
    ("lpn", STRAP),
    ("xbq.cml_lp", STRAP),
    ("inp", STRAP),
    ("inn", STRAP),
    ("outp", STRAP),
    ("outn", STRAP),
    ("vdd", 2.0),
]

# DRIVER ROW
# The kit cells stand in one abutted row under the left column, with a tap cell between groups
# for the n-well. Inputs leave downward to their pins and outputs upward to the collector.
DRIVER_ROW = ["tap", "xen_b", "xen", "tap", "xhold_b", "xhold", "tap", "xtrim0_b", "xtrim0", "tap",
              "xtrim1_b", "xtrim1", "tap", "xtrim2_b", "xtrim2", "tap", "xtrim3_b", "xtrim3", "tap",
              "xtrim4_b", "xtrim4", "tap", "xband_0", "tap", "xready", "tap"]
DRIVER_ROW_Y = 12.0
DRIVER_ROW_RIGHT = LEFT_COLUMN_RIGHT - 6.0
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
CELL_AREA = (81, 4)  # the kit cells' outline

# NETLIST
@dataclass
class Leaf:
    name: str
    cell: str
    nets: dict  # port to the macro's net


def read_subcircuits(paths, instances=True):
    """{name: (ports, [(instance, nets, cell)])} of every subcircuit in the files."""
    found = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current and instances:
                if keyword.startswith("x"):
                    found[current][1].append((words[0], words[1:-1], words[-1]))
                elif not keyword.startswith("cw_"):
                    raise ValueError(f"{Path(path).name}: {line!r} is neither an instance nor a wire load")
    return found


def leaves():
    """Every leaf instance of the macro, with the macro's net on each port."""
    levels = read_subcircuits(SCHEMATICS)
    ports = {name: value[0] for name, value in read_subcircuits(sorted(LEAF_SCHEMATICS.glob("*.spice")),
                                                                   instances=False).items()}
    ports.update({name: value[0] for name, value in read_subcircuits([KIT_SPICE], instances=False).items()})
    found = []

    def walk(circuit, nets, prefix):
        for instance, arguments, cell in levels[circuit][1]:
            mapped = [nets.get(net, prefix + net) for net in arguments]
            if cell in levels:
                walk(cell, dict(zip(levels[cell][0], mapped)), f"{prefix}{instance}.")
                continue
            if cell not in ports or len(ports[cell]) != len(mapped):
                raise ValueError(f"{instance}: no cell {cell} with {len(mapped)} ports")
            found.append(Leaf(instance, cell, dict(zip(ports[cell], mapped))))

    top_ports = levels[TOP][0]
    walk(TOP, {net: net for net in top_ports}, "")
    return top_ports, found


# CELLS
@dataclass
class Cell:
    index: int
    box: db.DBox
    trunks: dict  # port to its metal 3 trunk
    met3: db.Region
    met4: db.Region


def copy_cell(layout, source, name):
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


def drawn_cell(layout, path):
    """A drawn leaf cell from its GDS, with its trunks found from the labels on them."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    cell = copy_cell(layout, source, top.name)
    shapes = [shape.dbbox() for shape in cell.shapes(layout.layer(*MET3)).each() if not shape.is_text()]
    trunks = {}
    for text in cell.shapes(layout.layer(*MET3_LABEL)).each(db.Shapes.STexts):
        point = db.DPoint(text.dtext.x, text.dtext.y)
        under = [box for box in shapes if box.contains(point)]
        if not under:
            raise ValueError(f"{path.name}: label {text.dtext.string} is on no metal 3 shape")
        trunks[text.dtext.string] = min(under, key=lambda box: box.width())
    region = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged() for layer in (MET3, MET4)}
    return Cell(cell.cell_index(), cell.dbbox(), trunks, region[MET3], region[MET4])


@dataclass
class Placed:
    leaf: Leaf
    cell: Cell
    trans: db.DTrans
    box: db.DBox
    mirrored: bool


def place(leaf, cell, side, y):
    mirrored = side == LEFT
    turn = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()
    turned = cell.box.transformed(turn)
    x = LEFT_COLUMN_RIGHT - turned.width() if mirrored else spine_right()
    trans = db.DTrans(db.DVector(grid(x - turned.left), grid(y - turned.bottom))) * turn
    return Placed(leaf, cell, trans, cell.box.transformed(trans), mirrored)


# SPINE
def track_x():
    x, places = LEFT_COLUMN_RIGHT + SPINE_MARGIN + TRACKS[0][1] / 2, {}
    for index, (net, width) in enumerate(TRACKS):
        if index:
            x += max(TRACK_PITCH, (width + TRACKS[index - 1][1]) / 2 + 1.0)
        places[net] = grid(x)
    return places


def spine_right():
    return grid(track_x()[TRACKS[-1][0]] + TRACKS[-1][1] / 2 + SPINE_MARGIN)


def track_width(net):
    return dict(TRACKS)[net]


def strap(drawing, layer, left, bottom, right, top):
    drawing.box(layer, grid(left), grid(bottom), grid(right), grid(top))


def place_cells(drawing, by_name, leaf_folder):
    """The drawn cells on the floorplan, checked for pairs and gaps."""
    floorplan = {name: (cell, side, y) for name, cell, side, y in INSTANCES}
    for first, second in PAIRS:
        (cell, side, y), (other_cell, other_side, other_y) = floorplan[first], floorplan[second]
        if cell != other_cell or side == other_side or y != other_y:
            raise ValueError(f"{first} and {second} are not placed as a pair")

    cells, placed, boxes = {}, [], {}
    for name, cell, side, y in INSTANCES:
        if name in KEEP_OUT:
            width, height = KEEP_OUT[name]
            x = LEFT_COLUMN_RIGHT - width if side == LEFT else spine_right()
            boxes[name] = db.DBox(x, y, x + width, y + height)
            continue
        if cell not in cells:
            cells[cell] = drawn_cell(drawing.layout, Path(leaf_folder) / f"{cell}.gds")
        item = place(by_name[name], cells[cell], side, y)
        drawing.cell.insert(db.DCellInstArray(item.cell.index, item.trans))
        placed.append(item)
        boxes[name] = item.box

    names = list(boxes)
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            if boxes[name].overlaps(boxes[other].enlarged(CELL_GAP - 1e-6, CELL_GAP - 1e-6)):
                raise ValueError(f"{name} and {other} are closer than {CELL_GAP} um")
    return placed, boxes


def place_drivers(drawing, by_name):
    """The kit cells in their row; returns the row's ends."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    row = [TAP_CELL if entry == "tap" else by_name[entry].cell for entry in DRIVER_ROW]
    copies = {cell: copy_cell(drawing.layout, kit, cell) for cell in dict.fromkeys(row)}
    widths = {cell: round(kit.cell(cell).bbox_per_layer(kit.layer(*CELL_AREA)).width() * kit.dbu, 3) for cell in copies}
    left = grid(DRIVER_ROW_RIGHT - sum(widths[cell] for cell in row))
    x = left
    for cell in row:
        drawing.cell.insert(db.DCellInstArray(copies[cell].cell_index(), db.DTrans(db.DVector(x, DRIVER_ROW_Y))))
        x = grid(x + widths[cell])
    return left, x


def build(leaf_folder):
    _, found = leaves()
    by_name = {leaf.name: leaf for leaf in found}
    drawing = Drawing(TOP)

    # PLACEMENT
    placed, boxes = place_cells(drawing, by_name, leaf_folder)
    drawing.instances = {item.leaf.name: item for item in placed}
    drawing.boxes = boxes
    drawing.size = (grid(max(box.right for box in boxes.values()) + CORE_MARGIN),
                    grid(max(box.top for box in boxes.values()) + CORE_MARGIN))
    place_drivers(drawing, by_name)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/squelch_core.gds"
    leaf_folder = Path(sys.argv[2]) if len(sys.argv) > 2 else target.parent
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing = build(leaf_folder)
    drawing.layout.write(str(target))


if __name__ == "__main__":
    main()
