import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rows import CAPM, CLEARANCE, LI, MCON, MET1, MET2, MET3, MET3_LABEL, MET4, VIA3, Drawing, grid

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_GDS = KIT / "gds/sky130_fd_sc_hd.gds"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
SCHEMATICS = [ROOT / "spice/squelch_core.spice", ROOT / "spice/biquad.spice"]
LEAF_SCHEMATICS = ROOT / "cells"
TOP = "squelch_core"

MET3_PIN = (70, 16)
MET4_PIN = (71, 16)
LI_LABEL = (67, 5)

# RULES AND PITCHES, UM
STRAP = 0.4          # metal 3 tracks and risers, metal 4 stubs and horizontals
CLEAR = 0.3          # metal 3 and metal 4 spacing
SLOT_PITCH = 1.0     # metal 4 stubs, so that two via3 pads keep 0.3 um apart with margin
TRACK_PITCH = 1.2
SPINE_MARGIN = 2.0   # cell box to the spine's outer tracks, clear of a MIM bottom plate at the box edge
CELL_GAP = 3.0       # between the boxes of a column
RING_WIDTH = 3.0
RING_GAP = 1.5
CORE_MARGIN = 10.0   # edge to the cells, rings inside it
PIN_DEPTH = 2.0      # pin shape from the edge inward
VIA3_SIZE = 0.2
VIA3_PITCH = 0.5

# FLOORPLAN
# Every cell stands with its port trunks against the spine, so the left column is mirrored.
# A pair stands at one height, each half at the same distance from the spine's axis. The
# buffers sit between the integrators and the input stage, which keeps the BP node's tracks
# short. y is the bottom of the placed box, in um.
LEFT, RIGHT = "left", "right"
INSTANCES = [
    # name        cell          side    y
    ("xtrim_bp", "trim_array", LEFT, 492.0),
    ("xtrim_lp", "trim_array", RIGHT, 492.0),
    ("xgm_fb", "gm_cmfb", LEFT, 316.0),
    ("xgm_f", "gm_cmfb", RIGHT, 316.0),
    ("xbufp", "out_buffer", LEFT, 262.0),
    ("xbufn", "out_buffer", RIGHT, 262.0),
    ("xgm_q", "gm_q", LEFT, 142.5),
    ("xbias", "bias_gen", LEFT, 75.0),
    ("xgm_in", "gm_in", RIGHT, 75.0),
    ("xvcm", "vcm_gen", RIGHT, 12.0),
]
PAIRS = [("xtrim_bp", "xtrim_lp"), ("xgm_fb", "xgm_f"), ("xbufp", "xbufn")]
TWINS = [("bpp", "bpn"), ("lpp", "lpn")]
LEFT_COLUMN_RIGHT = 193.9  # the spine's left edge

# A block that is not drawn keeps its place free, and its nets still get their tracks.
KEEP_OUT = {}

# Spine tracks on metal 3, left to right. The integrating nodes sit in the middle, each beside
# its twin, so that both halves of a pair have the same length and the same neighbours. The
# outputs run at the other side of the spine from the inputs.
TRACKS = [
    # net       width
    ("vss", 2.0),
    ("outp", STRAP),
    ("outn", STRAP),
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

# Metal 4 horizontals from the drivers' risers to the spine, bottom up.
COLLECTOR = ["en", "enb", "hold", "holdb", "t0", "tb0", "t1", "tb1", "t2", "tb2", "t3", "tb3", "t4",
             "tb4", "band0"]
COLLECTOR_Y = 17.0

# Contact points on the kit cells' li pins, from the cell's origin.
CONTACTS = {
    "sky130_fd_sc_hd__inv_1": {"A": (0.485, 1.195), "Y": (0.885, 1.885)},
    "sky130_fd_sc_hd__buf_4": {"A": (0.28, 1.195), "X": (1.775, 1.175)},
}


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
    plates: db.Region  # MIM top plates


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
    region = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged() for layer in (MET3, MET4, CAPM)}
    return Cell(cell.cell_index(), cell.dbbox(), trunks, region[MET3], region[MET4], region[CAPM])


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


# STUBS
def database_box(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


def touches(region, box, spacing):
    return not (region & db.Region(database_box(box.enlarged(spacing, spacing)))).is_empty()


@dataclass
class Port:
    item: Placed
    name: str
    net: str
    trunk: db.DBox
    others: db.Region  # the cell's metal 3 apart from this trunk
    met4: db.Region
    plates: db.Region


def twins(first, second):
    """Two ports whose stubs go side by side: the halves of one integrating node, on one cell or a pair."""
    if (first.net, second.net) not in TWINS and (second.net, first.net) not in TWINS:
        return False
    if first.item is second.item:
        stems = first.name[:-1] == second.name[:-1]
        return stems and {first.name[-1], second.name[-1]} == {"p", "n"}
    names = (first.item.leaf.name, second.item.leaf.name)
    return first.name == second.name and (names in PAIRS or names[::-1] in PAIRS)


def stub_groups(placed):
    ports = []
    for item in placed:
        met3 = item.cell.met3.transformed(item.trans.to_itype(0.001))
        met4 = item.cell.met4.transformed(item.trans.to_itype(0.001))
        plates = item.cell.plates.transformed(item.trans.to_itype(0.001))
        for name, net in item.leaf.nets.items():
            trunk = item.cell.trunks[name].transformed(item.trans)
            own = met3.interacting(db.Region(database_box(trunk)))
            ports.append(Port(item, name, net, trunk, met3 - own, met4, plates))
    groups, grouped = [], set()
    for index, port in enumerate(ports):
        if index in grouped:
            continue
        partner = next((other for other in range(index + 1, len(ports))
                        if other not in grouped and twins(port, ports[other])), None)
        if partner is None:
            groups.append([port])
            continue
        grouped.add(partner)
        groups.append(sorted([port, ports[partner]], key=lambda entry: entry.net))
    return groups


def stub_slots(placed, tracks, reserved=()):
    """y of the metal 4 stub of every port, as far as possible on the port's own trunk.

    Twin ports take adjacent heights, so that both halves of a node reach their tracks alike.
    The ports with the shortest trunks choose first.
    """
    taken, slots = list(reserved), {}

    def cost(port, y):
        outside = max(0.0, port.trunk.bottom + 0.3 - y, y - port.trunk.top + 0.3)
        return (outside, abs(y - port.trunk.center().y))

    def free(port, y):
        if any(abs(y - other) < SLOT_PITCH - 1e-6 for other in taken):
            return False
        x = port.trunk.center().x
        stub = db.DBox(min(x, tracks[port.net]) - 0.25, y - STRAP / 2, max(x, tracks[port.net]) + 0.25, y + STRAP / 2)
        if touches(port.met4, stub, CLEAR):
            return False
        # A via3 over a MIM plate would land on the top plate, not on the trunk beneath it.
        if touches(port.plates, db.DBox(x - VIA3_SIZE / 2, y - VIA3_SIZE / 2, x + VIA3_SIZE / 2, y + VIA3_SIZE / 2),
                   CLEARANCE):
            return False
        extension = extension_box(port.trunk, y)
        return not (extension and touches(port.others, extension, CLEAR))

    for group in sorted(stub_groups(placed), key=lambda group: min(port.trunk.height() for port in group)):
        box = group[0].item.box
        low, high = box.bottom + 1.0, box.top - 1.0 - SLOT_PITCH * (len(group) - 1)
        candidates = [grid(low + 0.1 * step) for step in range(int((high - low) / 0.1) + 1)]
        ranked = sorted(candidates, key=lambda y: tuple(map(sum, zip(*(cost(port, y + index * SLOT_PITCH)
                                                                       for index, port in enumerate(group))))))
        for y in ranked:
            heights = [grid(y + index * SLOT_PITCH) for index in range(len(group))]
            if all(free(port, height) for port, height in zip(group, heights)):
                break
        else:
            raise ValueError(f"{group[0].item.leaf.name}.{group[0].name}: no free height for its stub")
        for port, height in zip(group, heights):
            taken.append(height)
            slots[port.item.leaf.name, port.name] = (height, port.trunk)
    return slots


def extension_box(trunk, y):
    if trunk.bottom + 0.3 <= y <= trunk.top - 0.3:
        return None
    return db.DBox(trunk.left, min(trunk.bottom, y - 0.3), trunk.right, max(trunk.top, y + 0.3))


# DRAWING
def via3(drawing, x, y):
    drawing.box(VIA3, grid(x - VIA3_SIZE / 2), grid(y - VIA3_SIZE / 2), grid(x + VIA3_SIZE / 2), grid(y + VIA3_SIZE / 2))


def via3_array(drawing, box):
    """As many via3 cuts as fit inside box with their enclosures."""
    inner = box.enlarged(-0.1, -0.1)
    columns = max(1, int((inner.width() - VIA3_SIZE) / VIA3_PITCH) + 1)
    rows = max(1, int((inner.height() - VIA3_SIZE) / VIA3_PITCH) + 1)
    left = inner.center().x - ((columns - 1) * VIA3_PITCH) / 2
    bottom = inner.center().y - ((rows - 1) * VIA3_PITCH) / 2
    for column in range(columns):
        for row in range(rows):
            via3(drawing, left + column * VIA3_PITCH, bottom + row * VIA3_PITCH)


def strap(drawing, layer, left, bottom, right, top):
    drawing.box(layer, grid(left), grid(bottom), grid(right), grid(top))


def contact(drawing, x, y, cell, point):
    cx, cy = CONTACTS[cell][point]
    strap(drawing, MCON, x + cx - 0.085, y + cy - 0.085, x + cx + 0.085, y + cy + 0.085)


def exit_down(drawing, x, y, offset, net, exits):
    """Metal 2 from a pad's via1 at y + 0.92 to below the row."""
    strap(drawing, MET2, x + offset - 0.15, y - 0.985, x + offset + 0.15, y + 1.08)
    exits.append((net, grid(x + offset), -1))


def exit_up(drawing, x, y, offset, start, net, exits):
    """Metal 2 from a pad's via1 to above the row."""
    strap(drawing, MET2, x + offset - 0.15, y + start, x + offset + 0.15, y + 3.785)
    exits.append((net, grid(x + offset), 1))


def draw_inverter(drawing, x, y, leaf, exits):
    inverter = "sky130_fd_sc_hd__inv_1"
    contact(drawing, x, y, inverter, "A")
    contact(drawing, x, y, inverter, "Y")
    strap(drawing, MET1, x + 0.33, y + 0.75, x + 0.64, y + 1.34)
    drawing.via1(grid(x + 0.485), grid(y + 0.92))
    exit_down(drawing, x, y, 0.485, leaf.nets["A"], exits)
    strap(drawing, MET1, x + 0.77, y + 1.74, x + 1.07, y + 2.30)
    drawing.via1(grid(x + 0.92), grid(y + 2.085))
    exit_up(drawing, x, y, 0.92, 1.925, leaf.nets["Y"], exits)


def draw_buffer(drawing, x, y, leaf, exits):
    buffer = "sky130_fd_sc_hd__buf_4"
    for point, (left, right) in (("A", (0.13, 0.43)), ("X", (1.625, 1.925))):
        contact(drawing, x, y, buffer, point)
        strap(drawing, MET1, x + left, y + 0.75, x + right, y + 1.34)
        middle = (left + right) / 2
        drawing.via1(grid(x + middle), grid(y + 0.92))
        exit_down(drawing, x, y, middle, leaf.nets[point], exits)


def draw_pair(drawing, x, y, first, second, exits):
    """Two inverters in series, the first's output joined to the second's input on metal 1."""
    inverter = "sky130_fd_sc_hd__inv_1"
    for offset in (0.0, 1.38):
        contact(drawing, x + offset, y, inverter, "A")
        contact(drawing, x + offset, y, inverter, "Y")

    # input
    strap(drawing, MET1, x + 0.33, y + 0.75, x + 0.64, y + 1.34)
    drawing.via1(grid(x + 0.485), grid(y + 0.92))
    exit_down(drawing, x, y, 0.485, first.nets["A"], exits)

    # middle node
    strap(drawing, MET1, x + 0.77, y + 1.74, x + 1.98, y + 2.03)
    strap(drawing, MET1, x + 1.75, y + 1.05, x + 1.98, y + 2.03)
    drawing.via1(grid(x + 1.365), grid(y + 1.885))
    exit_up(drawing, x, y, 1.365, 1.725, first.nets["Y"], exits)

    # output
    strap(drawing, MET1, x + 2.15, y + 1.74, x + 2.45, y + 2.30)
    drawing.via1(grid(x + 2.30), grid(y + 2.085))
    exit_up(drawing, x, y, 2.30, 1.925, second.nets["Y"], exits)


def check_contacts(kit):
    """Every contact point lies on its own li pin, so that a changed kit cell stops the build."""
    for name, points in CONTACTS.items():
        cell = kit.cell(name)
        li = db.Region(cell.shapes(kit.layer(*LI))).merged()
        labels = {text.dtext.string for text in cell.shapes(kit.layer(*LI_LABEL)).each(db.Shapes.STexts)}
        if set(points) - labels:
            raise ValueError(f"{name} has no li label for {sorted(set(points) - labels)}")
        for text in cell.shapes(kit.layer(*LI_LABEL)).each(db.Shapes.STexts):
            if text.dtext.string not in points:
                continue
            x, y = points[text.dtext.string]
            label = db.Point(round(text.dtext.x * 1000), round(text.dtext.y * 1000))
            pin = [polygon for polygon in li.each() if polygon.inside(label)]
            cut = db.Region(db.Box(round(x * 1000) - 85, round(y * 1000) - 85, round(x * 1000) + 85, round(y * 1000) + 85))
            if not pin or not (cut - db.Region(pin)).is_empty():
                raise ValueError(f"{name}: the {text.dtext.string} contact at ({x}, {y}) is off its pin")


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


def draw_stubs(drawing, placed, tracks, reach):
    slots = stub_slots(placed, tracks, collector_levels().values())
    for item in placed:
        for port, net in item.leaf.nets.items():
            y, trunk = slots[item.leaf.name, port]
            x = trunk.center().x
            extension = extension_box(trunk, y)
            if extension:
                strap(drawing, MET3, extension.left, extension.bottom, extension.right, extension.top)
            strap(drawing, MET4, min(x, tracks[net]) - 0.25, y - STRAP / 2, max(x, tracks[net]) + 0.25, y + STRAP / 2)
            via3(drawing, x, y)
            via3(drawing, tracks[net], y)
            reach[net].append(y)


def place_drivers(drawing, by_name):
    """The kit cells in their row, each with its contacts; returns the exits and the row's ends."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    check_contacts(kit)
    row = [TAP_CELL if entry == "tap" else by_name[entry].cell for entry in DRIVER_ROW]
    copies = {cell: copy_cell(drawing.layout, kit, cell) for cell in dict.fromkeys(row)}
    widths = {cell: round(kit.cell(cell).bbox_per_layer(kit.layer(*CELL_AREA)).width() * kit.dbu, 3) for cell in copies}
    left = grid(DRIVER_ROW_RIGHT - sum(widths[cell] for cell in row))
    x, y = left, DRIVER_ROW_Y
    exits, paired = [], set()
    for index, (entry, cell) in enumerate(zip(DRIVER_ROW, row)):
        drawing.cell.insert(db.DCellInstArray(copies[cell].cell_index(), db.DTrans(db.DVector(x, y))))
        following = DRIVER_ROW[index + 1] if index + 1 < len(DRIVER_ROW) else "tap"
        if entry == "tap" or entry in paired:
            pass
        elif following != "tap" and by_name[entry].nets["Y"] == by_name[following].nets["A"]:
            draw_pair(drawing, x, y, by_name[entry], by_name[following], exits)
            paired.add(following)
        elif cell == "sky130_fd_sc_hd__buf_4":
            draw_buffer(drawing, x, y, by_name[entry], exits)
        else:
            draw_inverter(drawing, x, y, by_name[entry], exits)
        x = grid(x + widths[cell])
    return exits, left, x


def draw_rails(drawing, left, right):
    """The row's rails run on past its ends to a via stack each, for a strap down to its ring."""
    posts = {}
    y = DRIVER_ROW_Y
    for net, level, start, end in (("vss", 0.0, left - 3.0, left), ("vdd", 2.72, right, right + 3.0)):
        strap(drawing, MET1, start, y + level - 0.24, end, y + level + 0.24)
        post = grid(start + 0.8 if net == "vss" else end - 0.8)
        drawing.via1(post, grid(y + level))
        strap(drawing, MET2, post - 0.3, y + level - 0.3, post + 0.3, y + level + 0.3)
        drawing.via2(post, grid(y + level))
        posts[net] = (post, y + level)
    return posts


def collector_levels():
    return {net: grid(COLLECTOR_Y + index * SLOT_PITCH) for index, net in enumerate(COLLECTOR)}


def draw_collector(drawing, exits, tracks, reach):
    """Inputs down to the edge, outputs up to their horizontals; returns the inputs' x."""
    y = DRIVER_ROW_Y
    collector = collector_levels()
    pins = {}
    for net, x, direction in exits:
        if direction < 0:
            drawing.via2(x, grid(y - 0.8))
            strap(drawing, MET3, x - STRAP / 2, 0.0, x + STRAP / 2, y - 0.635)
            pins[net] = x
            continue
        drawing.via2(x, grid(y + 3.6))
        level = collector[net]
        strap(drawing, MET3, x - STRAP / 2, y + 3.435, x + STRAP / 2, level + 0.25)
        via3(drawing, x, level)
        strap(drawing, MET4, x - 0.25, level - STRAP / 2, tracks[net] + 0.25, level + STRAP / 2)
        via3(drawing, tracks[net], level)
        reach[net].append(level)
    return pins


def draw_tracks(drawing, tracks, reach, top_ports):
    """Each spine track from its lowest to its highest strap, a port's down to the edge."""
    for net, x in tracks.items():
        if not reach[net]:
            raise ValueError(f"the track of {net} joins nothing")
        half = track_width(net) / 2
        bottom, top = min(reach[net]) - 0.3, max(reach[net]) + 0.3
        if net in top_ports:
            bottom = 0.0
        strap(drawing, MET3, x - half, bottom, x + half, top)
        if net not in top_ports and "." not in net:
            drawing.label(MET3_LABEL, net, x, grid((bottom + top) / 2))


def draw_rings(drawing, tracks, reach, posts):
    """VSS outside VDD, metal 4 across and metal 3 up the sides, each side a pin of its supply."""
    width, height = drawing.size
    for net, inset in (("vss", 0.0), ("vdd", RING_WIDTH + RING_GAP)):
        outer = db.DBox(inset, inset, width - inset, height - inset)
        sides = {
            "bottom": db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH),
            "top": db.DBox(outer.left, outer.top - RING_WIDTH, outer.right, outer.top),
            "left": db.DBox(outer.left, outer.bottom, outer.left + RING_WIDTH, outer.top),
            "right": db.DBox(outer.right - RING_WIDTH, outer.bottom, outer.right, outer.top),
        }
        for side, box in sides.items():
            layer, pin = (MET4, MET4_PIN) if side in ("bottom", "top") else (MET3, MET3_PIN)
            strap(drawing, layer, box.left, box.bottom, box.right, box.top)
            strap(drawing, pin, box.left, box.bottom, box.right, box.top)
            drawing.label(pin, net, grid(box.center().x), grid(box.center().y))
        for side in ("left", "right"):
            for end in ("bottom", "top"):
                via3_array(drawing, sides[side] & sides[end])

        half = track_width(net) / 2
        for end in ("bottom", "top"):
            band = sides[end]
            via3_array(drawing, db.DBox(tracks[net] - half, band.bottom, tracks[net] + half, band.top))
            reach[net].append(band.bottom + 0.3 if end == "bottom" else band.top - 0.3)

        x, y = posts[net]
        strap(drawing, MET3, x - 0.5, sides["bottom"].bottom, x + 0.5, y + 0.3)
        via3_array(drawing, db.DBox(x - 0.5, sides["bottom"].bottom, x + 0.5, sides["bottom"].top))


def draw_pins(drawing, top_ports, pins, tracks):
    missing = set(top_ports) - set(pins) - set(tracks)
    if missing:
        raise ValueError(f"no pin for {sorted(missing)}")
    drawing.pins = {}
    for net in top_ports:
        x = tracks[net] if net in tracks else pins[net]
        half = track_width(net) / 2 if net in tracks else STRAP / 2
        box = db.DBox(grid(x - half), 0.0, grid(x + half), PIN_DEPTH)
        strap(drawing, MET3_PIN, box.left, box.bottom, box.right, box.top)
        drawing.label(MET3_PIN, net, grid(x), PIN_DEPTH / 2)
        drawing.pins[net] = box


def build(leaf_folder):
    top_ports, found = leaves()
    by_name = {leaf.name: leaf for leaf in found}
    drawing = Drawing(TOP)
    tracks = track_x()
    reach = {net: [] for net in tracks}

    # PLACEMENT
    placed, boxes = place_cells(drawing, by_name, leaf_folder)
    drawing.instances = {item.leaf.name: item for item in placed}
    drawing.boxes = boxes
    drawing.size = (grid(max(box.right for box in boxes.values()) + CORE_MARGIN),
                    grid(max(box.top for box in boxes.values()) + CORE_MARGIN))
    drawing.tracks = tracks
    exits, row_left, row_right = place_drivers(drawing, by_name)

    # STRAPS
    draw_stubs(drawing, placed, tracks, reach)
    pins = draw_collector(drawing, exits, tracks, reach)

    # RINGS AND PINS
    draw_rings(drawing, tracks, reach, draw_rails(drawing, row_left, row_right))
    draw_tracks(drawing, tracks, reach, top_ports)
    draw_pins(drawing, top_ports, pins, tracks)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/squelch_core.gds"
    leaf_folder = Path(sys.argv[2]) if len(sys.argv) > 2 else target.parent
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing = build(leaf_folder)
    drawing.layout.write(str(target))


if __name__ == "__main__":
    main()
