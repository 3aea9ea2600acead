import sys
from dataclasses import dataclass
from math import isqrt
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import MIM, NFET, PFET, trim_array  # noqa: E402

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# RULES AND PITCHES, UM
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SD = 0.75            # room for three stubs across a 0.15 um gate
HEAD = 0.25
ENDCAP = 0.2
IMPLANT = 0.125
DEVICE_GAP = 0.4
TAP_HEIGHT = 0.41
TAP_GAP = 0.6
STUB = 0.29
TRACK = 0.3
TRACK_PITCH = 0.6
TRUNK = 0.5
TRUNK_PITCH = 1.1
PLATE_MARGIN = 0.2   # metal 3 around each top plate
UNIT_GAP = 1.2
SPINE = 2.0
CLEARANCE = 1.4      # top plate to a metal 3 wire that is not its bottom plate (capm.11, 1.34 in Magic)
WIRE = 0.4           # metal 3 tracks between the columns and metal 4 stubs from the plates
WIRE_PITCH = 0.7
VIA3_PITCH = 0.4


@dataclass(frozen=True)
class Mos:
    pmos: bool
    width: float
    length: float
    source: str
    gate: str
    drain: str


@dataclass(frozen=True)
class Array:
    ports: tuple
    unit: float                # side of Cu
    fixed: dict                # node to the side of its C0
    banks: dict                # node to its plate nets, one bank a bit
    units: dict                # plate net to its unit count
    switches: tuple            # Mos fingers in netlist order


# NETLIST
def read_netlist(text):
    """The banks, C0 and switches of the trim_array subcircuit, as the layout needs them."""
    ports, capacitors, transistors = None, [], []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            ports = tuple(words[2:])
            continue
        if words[0] == ".ends":
            break
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not words[0].startswith("x") or len(models) != 1:
            raise ValueError(f"unread line in trim_array: {raw}")
        nets, model = words[1:models[0]], words[models[0]]
        try:
            values = dict(word.split("=", 1) for word in words[models[0] + 1:])
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise ValueError(f"unread line in trim_array: {raw}") from None
        if model == MIM and len(nets) == 2:
            capacitors.append((nets[0], nets[1], width, length))
        elif model in (NFET, PFET) and len(nets) == 4:
            transistors.append((model, nets, width, length))
        else:
            raise ValueError(f"unread device in trim_array: {raw}")
    if ports is None:
        raise ValueError("no trim_array subcircuit")

    for top, bottom, width, length in capacitors:
        if bottom != "vss" or width != length:
            raise ValueError(f"capacitor {top} is not a square to vss")
    fixed = {top: width for top, _, width, _ in capacitors if top in ports}
    counts = {}
    for top, _, width, _ in capacitors:
        if top not in ports:
            counts[top] = counts.get(top, 0) + 1
    sides = {width for top, _, width, _ in capacitors if top not in ports}
    if len(sides) != 1:
        raise ValueError(f"unit capacitors of {len(sides)} sizes")

    # Each plate net hangs from its node through a select switch.
    banks = {node: [] for node in fixed}
    for _, (drain, _, source, _), _, _ in transistors:
        for plate, node in ((drain, source), (source, drain)):
            if plate in counts and node in banks and plate not in banks[node]:
                banks[node].append(plate)
    for node, plates in banks.items():
        plates.sort(key=counts.get)
        sizes = [counts[plate] for plate in plates]
        if sizes != [2 ** bit for bit in range(len(sizes))]:
            raise ValueError(f"banks of {node} are {sizes}, not binary-weighted")
    if len(banks) != 2 or sum(len(plates) for plates in banks.values()) != len(counts):
        raise ValueError("every unit bank needs a select switch to np or nn")

    # A select switch is drawn as one finger for each unit that it connects.
    switches = []
    for model, (drain, gate, source, _), width, length in transistors:
        plate = drain if drain in counts else source
        node = source if plate == drain else drain
        fingers = counts[plate] if plate in counts and node in banks else 1
        finger = Mos(model == PFET, round(width / fingers, 4), length, source, gate, drain)
        switches += [finger] * fingers
    return Array(ports, sides.pop(), fixed, banks, counts, tuple(switches))


# COMMON-CENTROID PLAN
def trailing_zeros(number):
    return (number & -number).bit_length() - 1


def placement(banks):
    """Grid of unit plates: (row, column) to a plate net, None for a dummy.

    The core is a checkerboard, one side on each colour. Every spot of a colour pairs with its
    mirror through the centre, and both take the same bank, so every bank of two units or more
    has its centroid on the centre. The left-hand spots are dealt out, one column pair after
    another, by the ruler sequence (trailing zeros of 1, 2, 3 ...), which gives the largest bank
    every other spot and the single unit the last one. The single unit then trades places with
    the spot nearest the centre, and its mirror is a dummy. A ring of dummies surrounds the core.
    """
    nodes = list(banks)
    bits = len(banks[nodes[0]])
    core = isqrt(2 ** (bits + 1))
    if core * core != 2 ** (bits + 1) or core % 4:
        raise ValueError(f"{bits} bits do not fill a square core")
    middle = (core - 1) / 2
    grid = {}
    for colour, node in enumerate(nodes):
        spots = sorted(((row, column) for column in range(core // 2) for row in range(core)
                        if (row + column) % 2 == colour),
                       key=lambda spot: (spot[1] // 2, spot[0]))
        dealt = [bits - 1 - trailing_zeros(position) for position in range(1, len(spots) + 1)]
        single = dealt.index(0)
        nearest = min(range(len(spots)),
                      key=lambda index: abs(spots[index][0] - middle) + abs(spots[index][1] - middle))
        dealt[single], dealt[nearest] = dealt[nearest], dealt[single]
        for (row, column), bit in zip(spots, dealt):
            plate = banks[node][bit]
            grid[row + 1, column + 1] = plate
            grid[core - row, core - column] = plate if bit else None
    for row in range(core + 2):
        for column in range(core + 2):
            grid.setdefault((row, column), None)
    return grid


# DRAWING
def grid_round(value):
    return round(value / 0.005) * 0.005


def cuts(start, end, size, pitch):
    """Lower edges of as many cuts as fit in [start, end], centred."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    first = start + grid_round((end - start - span) / 2)
    return [first + index * pitch for index in range(count)]


def footprint(device):
    return 2 * SD + device.length


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.units = []  # plate net or None, x and y of the centre

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (grid_round(value) for value in (left, bottom, right, top))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, grid_round(x), grid_round(y)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mos(self, device, x, y):
        """One gate with its diffusion's lower left corner at (x, y); returns the stub starts."""
        width, length = device.width, device.length
        gate = x + SD
        right = gate + length + SD
        self.box(DIFF, x, y, right, y + width)
        head = y + width + HEAD

        # gate contact on a pad as wide as the contact needs
        middle = gate + length / 2
        pad = max(length, CUT + 0.16) / 2
        self.box(POLY, gate, y - ENDCAP, gate + length, head)
        self.box(POLY, middle - pad, head - 0.08, middle + pad, head + CUT + 0.08)
        self.box(LICON, middle - CUT / 2, head, middle + CUT / 2, head + CUT)
        self.box(LI, middle - CUT / 2 - 0.1, head, middle + CUT / 2 + 0.1, head + CUT)
        self.box(NPC, middle - CUT / 2 - 0.1, head - 0.1, middle + CUT / 2 + 0.1, head + CUT + 0.1)
        self.box(MCON, middle - CUT / 2, head, middle + CUT / 2, head + CUT)
        starts = []

        # source and drain columns
        for column in (x + SD / 2, right - SD / 2):
            along = cuts(y + 0.06, y + width - 0.06, CUT, LICON_PITCH)
            for bottom in along:
                self.box(LICON, column - CUT / 2, bottom, column + CUT / 2, bottom + CUT)
            li_bottom, li_top = along[0] - 0.08, along[-1] + CUT + 0.08
            self.box(LI, column - CUT / 2, li_bottom, column + CUT / 2, li_top)
            vias = cuts(li_bottom, li_top, CUT, MCON_PITCH)
            for bottom in vias:
                self.box(MCON, column - CUT / 2, bottom, column + CUT / 2, bottom + CUT)
            starts.append(vias[0] - 0.06)
        return [starts[0], head - 0.06, starts[1]]


def terminals(device):
    return [(device.source, SD / 2), (device.gate, SD + device.length / 2),
            (device.drain, 2 * SD + device.length - SD / 2)]


def plate_via_column(drawing, x, bottom, top):
    for y in cuts(bottom, top, 0.2, VIA3_PITCH):
        drawing.box(VIA3, x - 0.1, y, x + 0.1, y + 0.2)


def build(array, name="trim_array"):
    drawing = Drawing(name)
    grid = placement(array.banks)
    size = max(row for row, _ in grid) + 1
    unit = array.unit
    ports = list(array.ports)
    origin = 1.0

    # COLUMNS AND CHANNELS
    # Columns pair up on one bottom plate strip. The channel between two strips carries one
    # metal 3 track for each plate net of the two columns beside it. Every channel is as wide
    # as the widest, so that mirrored units stay mirrored.
    channel_nets = []
    for left in range(1, size - 1, 2):
        nets = {grid[row, column] for row in range(size) for column in (left, left + 1)}
        channel_nets.append(sorted(net for net in nets if net))
    widest = max(len(nets) for nets in channel_nets)
    channel_width = 2 * CLEARANCE + widest * WIRE_PITCH - (WIRE_PITCH - WIRE)
    column_x, track_x = [], {}
    x = origin
    for column in range(size):
        column_x.append(x)
        x += unit
        channel = column // 2
        if column % 2 and channel < len(channel_nets):
            for index, net in enumerate(channel_nets[channel]):
                track_x[channel, net] = x + CLEARANCE + WIRE / 2 + index * WIRE_PITCH
            x += channel_width
        else:
            x += UNIT_GAP
    row_y = [SPINE + UNIT_GAP + row * (unit + UNIT_GAP) for row in range(size)]
    array_right = column_x[-1] + unit + PLATE_MARGIN
    array_top = row_y[-1] + unit + PLATE_MARGIN

    # BOTTOM PLATES
    drawing.box(MET3, origin - PLATE_MARGIN, 0, array_right, SPINE)
    for left in range(0, size, 2):
        drawing.box(MET3, column_x[left] - PLATE_MARGIN, 0, column_x[left + 1] + unit + PLATE_MARGIN,
                    array_top)

    # UNIT PLATES
    # A dummy's top plate drops to its bottom plate in the gap below it. A unit's stub runs
    # across its own plate to its track, left or right, at a height that the unit across the
    # channel does not use.
    reach = {}
    for (row, column), net in grid.items():
        left, bottom = column_x[column], row_y[row]
        drawing.box(CAPM, left, bottom, left + unit, bottom + unit)
        drawing.units.append((net, left + unit / 2, bottom + unit / 2))
        if net is None:
            x = left + unit / 2
            drawing.box(MET4, x - WIRE / 2, bottom - UNIT_GAP / 2 - 0.2, x + WIRE / 2, bottom + unit / 2)
            plate_via_column(drawing, x, bottom + 0.3, bottom + unit / 2 - 0.1)
            drawing.cut(VIA3, x, bottom - UNIT_GAP / 2, 0.2)
            continue
        channel, rightward = (column - 1) // 2, column % 2 == 1
        y = bottom + unit * (0.3 if rightward else 0.7)
        track = track_x[channel, net]
        start = left + 0.3 if rightward else left + unit - 0.3
        drawing.box(MET4, min(start, track) - 0.2, y - WIRE / 2, max(start, track) + 0.2, y + WIRE / 2)
        for x in cuts(left + 0.3, left + unit - 0.3, 0.2, VIA3_PITCH):
            drawing.box(VIA3, x, y - 0.1, x + 0.2, y + 0.1)
        drawing.cut(VIA3, track, y, 0.2)
        reach.setdefault((channel, net), []).append(y)

    # SWITCH ROWS
    # The port trunks stand right of both rows, over the last plate strip, where the vss trunk
    # lands on the strip.
    nmos = [device for device in array.switches if not device.pmos]
    pmos = [device for device in array.switches if device.pmos]
    rows = [nmos, pmos]
    rows_right = origin + max(sum(footprint(device) + DEVICE_GAP for device in row) for row in rows)
    trunk_left = grid_round(max(rows_right + 2.0, max(track_x.values()) + 1.5))
    trunk_x = {net: trunk_left + index * TRUNK_PITCH for index, net in enumerate(ports)}
    if not column_x[-2] < trunk_x["vss"] - TRUNK / 2 < trunk_x["vss"] + TRUNK / 2 < array_right:
        raise ValueError("the vss trunk misses the last plate strip")
    channels = [sorted({net for device in row for net, _ in terminals(device)},
                       key=lambda net: (ports.index(net) if net in ports else len(ports), net))
                for row in rows]
    track_y = {}
    stubs = []
    taps = []
    y = array_top + 2.0
    for index, row in enumerate(rows):
        is_pmos = index == 1
        taps.append(("vdd" if is_pmos else "vss", is_pmos, y))
        bottom = y + TAP_HEIGHT + TAP_GAP
        implant = PSDM if is_pmos else NSDM
        x = origin
        previous = None
        for device in row:
            starts = drawing.mos(device, x, bottom)
            for (net, offset), start in zip(terminals(device), starts):
                stubs.append((index, net, x + offset, start))
            right = x + footprint(device)
            drawing.box(implant, x - IMPLANT, bottom - IMPLANT, right + IMPLANT, bottom + device.width + IMPLANT)
            if previous is not None:
                drawing.box(implant, previous[0], bottom - IMPLANT, x,
                            bottom + min(previous[1], device.width) + IMPLANT)
            previous = (right, device.width)
            x = right + DEVICE_GAP
        row_right = x - DEVICE_GAP
        top = bottom + max(device.width for device in row) + HEAD + CUT + 0.3
        if is_pmos:
            drawing.box(NWELL, origin - 0.6, y - 0.4, row_right + 0.6, top + 0.4)
        taps[-1] += (row_right,)
        for position, net in enumerate(channels[index]):
            track_y[index, net] = top + 0.6 + position * TRACK_PITCH
        y = top + 0.45 + len(channels[index]) * TRACK_PITCH + 0.45
    switches_top = y

    # TAPS
    trunk_ends = {net: [] for net in ports}
    for net, is_pmos, bottom, right in taps:
        drawing.box(TAP, origin, bottom, right, bottom + TAP_HEIGHT)
        drawing.box(NSDM if is_pmos else PSDM, origin - IMPLANT, bottom - IMPLANT, right + IMPLANT,
                    bottom + TAP_HEIGHT + IMPLANT)
        contact = bottom + 0.12
        for x in cuts(origin + 0.12, right - 0.12, CUT, 0.5):
            drawing.box(LICON, x, contact, x + CUT, contact + CUT)
            drawing.box(MCON, x, contact, x + CUT, contact + CUT)
        drawing.box(LI, origin + 0.04, contact, right - 0.04, contact + CUT)
        middle = contact + CUT / 2
        drawing.box(MET1, origin, middle - STUB / 2, trunk_x[net] + 0.3, middle + STUB / 2)
        drawing.cut(VIA1, trunk_x[net], middle, 0.15)
        drawing.box(MET2, trunk_x[net] - 0.3, middle - 0.15, trunk_x[net] + 0.3, middle + 0.15)
        drawing.cut(VIA2, trunk_x[net], middle, 0.2)
        trunk_ends[net].append(middle)

    # FIXED CAPACITORS
    # Both C0 share one bottom plate above the switches, tied to the vss trunk by a bar. Each
    # top plate is reached by a riser from its node's track over the PMOS row, clear of the
    # plate tracks that end there.
    c0_side = max(array.fixed.values())
    nodes = list(array.fixed)
    plate_bottom = switches_top + 1.2 + CLEARANCE
    c0_left = origin
    c0_x = {}
    for node in nodes:
        c0_x[node] = c0_left
        c0_left += array.fixed[node] + UNIT_GAP
    plate_top = plate_bottom + PLATE_MARGIN + c0_side + PLATE_MARGIN
    plate_right = c0_left - UNIT_GAP + PLATE_MARGIN
    drawing.box(MET3, origin - PLATE_MARGIN, plate_bottom, plate_right, plate_top)
    drawing.box(MET3, plate_right - 1.0, plate_bottom, trunk_x["vss"] + TRUNK / 2, plate_bottom + SPINE)
    trunk_ends["vss"] += [array_top - 1.0, plate_bottom + 1.0]
    busy = sorted(track_x.values())
    risers = {}
    for node in nodes:
        side = array.fixed[node]
        left, bottom = c0_x[node], plate_bottom + PLATE_MARGIN
        drawing.box(CAPM, left, bottom, left + side, bottom + side)
        x = left + 2.0
        while any(abs(x - other) < WIRE_PITCH + 0.3 for other in busy):
            x += WIRE_PITCH
        risers[node] = x
        riser_top = plate_bottom - 1.2
        drawing.box(MET3, x - WIRE / 2, track_y[1, node] - 0.2, x + WIRE / 2, riser_top)
        drawing.cut(VIA2, x, track_y[1, node], 0.2)
        drawing.cut(VIA3, x, riser_top - 0.2, 0.2)
        drawing.box(MET4, x - WIRE / 2, riser_top - 0.4, x + WIRE / 2, bottom + side - 0.1)
        plate_via_column(drawing, x, bottom + 0.3, bottom + side - 0.3)

    # PLATE TRACKS
    # Each track rises from its lowest stub past both switch rows and lands on its net's
    # track in each switch channel.
    for (channel, net), ys in reach.items():
        x = track_x[channel, net]
        drawing.box(MET3, x - WIRE / 2, min(ys) - 0.3, x + WIRE / 2, track_y[1, net] + 0.2)
        for index in range(len(rows)):
            drawing.cut(VIA2, x, track_y[index, net], 0.2)

    # SWITCH STUBS AND TRACKS
    spans = {}
    for index, net, x, start in stubs:
        level = track_y[index, net]
        drawing.box(MET1, x - STUB / 2, start, x + STUB / 2, level + 0.16)
        drawing.cut(VIA1, x, level, 0.15)
        spans.setdefault((index, net), []).append(x)
    for (channel, net), x in track_x.items():
        for index in range(len(rows)):
            spans[index, net].append(x)
    for node, x in risers.items():
        spans[1, node].append(x)
    for (index, net), xs in spans.items():
        level = track_y[index, net]
        right = trunk_x[net] if net in trunk_x else max(xs)
        drawing.box(MET2, min(xs) - 0.3, level - TRACK / 2, right + 0.3, level + TRACK / 2)
        if net in trunk_x:
            drawing.cut(VIA2, trunk_x[net], level, 0.2)
            trunk_ends[net].append(level)
        elif index == 0:
            drawing.label(MET2_LABEL, net, min(xs), level)

    # TRUNKS AND PORT LABELS
    low, high = taps[0][2], switches_top
    for net, ends in trunk_ends.items():
        x = trunk_x[net]
        bottom, top = min(ends + [low]) - 0.3, max(ends + [high]) + 0.3
        drawing.box(MET3, x - TRUNK / 2, bottom, x + TRUNK / 2, top)
        drawing.label(MET3_LABEL, net, x, (low + high) / 2)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/trim_array.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build(read_netlist(trim_array(wire_loads=False))).layout.write(str(target))


if __name__ == "__main__":
    main()
