import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import (MIM, NFET, NFET_LVT, PFET, RES, SWITCH_UNITS, TAIL_REFERENCE_UNITS,  # noqa: E402
                            TAIL_RES_L, band_switch_count, degeneration_nodes, tail_chain)

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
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
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# RULES AND PITCHES, UM
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SD = 0.5             # diffusion beside the gate, one contact column
HEAD = 0.25          # gate contact above the diffusion, 0.11 clear of psdm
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
RESISTOR_WIDTH = 0.35
RESISTOR_END = 2.08  # contact slot and its surround at each end of the body
RESISTOR_PITCH = 0.83
PLATE_MARGIN = 0.2   # metal 3 around each top plate
CLEARANCE = 1.4      # top plate to a metal 3 wire that is not its bottom plate (capm.11, 1.34 in Magic)
VIA3_PITCH = 0.4
MAX_ROW_WIDTH = 129  # one ABBA group of load units between two dummies
INPUT_UNIT_MAX = 12  # um, so that gm_in's pair fills two rows of five ABBA groups


@dataclass(frozen=True)
class Mos:
    pmos: bool
    width: float
    length: float
    source: str
    gate: str
    drain: str
    lvt: bool = False


@dataclass(frozen=True)
class Resistor:
    length: float
    bottom: str
    top: str


@dataclass(frozen=True)
class Capacitor:
    top: str
    bottom: str
    width: float
    length: float


# HAND-WRITTEN CELLS
def read_cell(text, name):
    """Ports and devices of a hand-written subcircuit, by instance name, each body on its rail."""
    ports, devices = None, {}
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt" and words[1:2] == [name]:
            ports = words[2:]
            continue
        if words[0] == ".ends":
            break
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = nets.pop() if nets else None
        try:
            if ports is None:
                raise ValueError
            if model == RES and nets[2:] == ["vss"]:
                devices[words[0]] = Resistor(float(values["l"]), nets[0], nets[1])
            elif model in (NFET, PFET) and len(nets) == 4 and nets[3] == ("vdd" if model == PFET else "vss"):
                drain, gate, source, _ = nets
                devices[words[0]] = Mos(model == PFET, float(values["w"]), float(values["l"]), source, gate, drain)
            elif model == MIM and len(nets) == 2:
                devices[words[0]] = Capacitor(*nets, float(values["w"]), float(values["l"]))
            else:
                raise ValueError
        except (KeyError, ValueError):
            raise ValueError(f"unread line in {name}: {raw}") from None
    if ports is None:
        raise ValueError(f"no {name} subcircuit")
    return ports, devices


def grid(value):
    return round(value / 0.005) * 0.005


def cuts(start, end, size, pitch):
    """Lower edges of as many cuts as fit in [start, end], centred."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    first = start + grid((end - start - span) / 2)
    return [first + index * pitch for index in range(count)]


def centroid(first, second):
    """Two equal lists as ABBA ABBA, so that both have one centre."""
    order = []
    for index, pair in enumerate(zip(first, second)):
        order += list(pair) if index % 2 == 0 else list(reversed(pair))
    return order


# ROWS OF UNIT DEVICES
def quads(first, second, count):
    """count units a side, as ABBA groups that a folded row keeps whole."""
    order = centroid([first] * count, [second] * count)
    return [order[index:index + 4] for index in range(0, len(order), 4)]


def wrap(groups, dummy=None):
    """Groups of devices in rows no wider than MAX_ROW_WIDTH, with a dummy at each end of each row.

    Every other row swaps the two halves of each matched group (BAAB under ABBA), so that a
    folded pair keeps one centre in both directions.
    """
    ends = [dummy] if dummy else []
    rows = [[]]
    for group in groups:
        if rows[-1] and row_width(ends + rows[-1] + group + ends) > MAX_ROW_WIDTH:
            rows.append([])
        if len(rows) % 2 == 0 and len(group) % 2 == 0:
            group = [group[position ^ 1] for position in range(len(group))]
        rows[-1] += group
    return [ends + row + ends for row in rows]


# UNITS OF A TRANSCONDUCTOR
COUNTS = ("tail_units", "load_units", "resistor_units")
DIMENSIONS = ("input_width", "input_length", "tail_width", "tail_length", "load_width", "load_length",
              "cascode_width", "cascode_length", "resistor_length")


def check_sizes(sizes):
    """Refuse sizes that the rows would draw otherwise than the schematic has them."""
    for name in COUNTS:
        value = getattr(sizes, name, None)
        if not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} is {value!r}, not a count of units")
    for name in DIMENSIONS:
        value = getattr(sizes, name, None)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is {value!r}, not a size in um")
    if sizes.resistor_units < 2:
        raise ValueError("a degeneration of one unit leaves no band-1 segment to switch")
    if TAIL_REFERENCE_UNITS % sizes.tail_units:
        raise ValueError(f"{sizes.tail_units} tail units a side do not divide the {TAIL_REFERENCE_UNITS} "
                         "of one tail resistor unit")
    if getattr(sizes, "input_model", None) not in (NFET, NFET_LVT):
        raise ValueError(f"the input model {getattr(sizes, 'input_model', None)!r} is not one the rows draw")


def tail(sizes, drain, gate="ntail", source="vss"):
    return Mos(False, sizes.tail_width, sizes.tail_length, source, gate, drain)


def load(sizes, drain, gate="cml"):
    return Mos(True, sizes.load_width, sizes.load_length, "vdd", gate, drain)


def dummy(device):
    """A unit of the same size with every terminal on its rail, for the end of a matched row."""
    if isinstance(device, Resistor):
        return Resistor(device.length, "vss", "vss")
    rail = "vdd" if device.pmos else "vss"
    return Mos(device.pmos, device.width, device.length, rail, rail, rail, device.lvt)


def tail_dummy(sizes):
    return tail(sizes, "vss", "vss")


POWER_DOWN = [Mos(False, 1, 0.5, "vss", "enb", "cp"), Mos(False, 1, 0.5, "vss", "enb", "cn")]


def input_rows(sizes):
    """The input pair split into equal units, two or more a side, as ABBA groups."""
    count = 2 * math.ceil(sizes.input_width / (2 * INPUT_UNIT_MAX))
    width = grid(sizes.input_width / count)
    if abs(width * count - sizes.input_width) > 1e-9:
        raise ValueError(f"an input width of {sizes.input_width} um has no {count} units on the 5 nm grid")
    lvt = sizes.input_model.endswith("_lvt")
    inp = Mos(False, width, sizes.input_length, "sp", "inp", "outn", lvt)
    inn = Mos(False, width, sizes.input_length, "sn", "inn", "outp", lvt)
    dummy = Mos(False, width, sizes.input_length, "vss", "vss", "vss", lvt)
    return wrap(quads(inp, inn, count), dummy)


def resistor_row(sizes):
    # The chain runs sp, the band-1 segment to dp, r1 ... dn, the other segment to sn. Its sp
    # half and its sn half alternate along the row, and every other unit is turned over so
    # that each link stays in one channel.
    nodes = degeneration_nodes(sizes.resistor_units)
    count = len(nodes) - 1
    chain = [Resistor(sizes.resistor_length, nodes[index], nodes[index + 1]) if index % 2 == 0
             else Resistor(sizes.resistor_length, nodes[index + 1], nodes[index])
             for index in range(count)]
    first_half = chain[:count // 2]
    second_half = chain[count // 2:][::-1]
    degeneration = centroid(first_half, second_half) + second_half[len(first_half):]
    resistor_dummy = Resistor(sizes.resistor_length, "vss", "vss")

    # The tail chains share the degeneration's row. A row of their own would send its lower
    # contacts into the channel that the row beneath already reaches from below, at the same x.
    def turned(nodes):
        return [Resistor(TAIL_RES_L, upper, lower) if index % 2 == 0
                else Resistor(TAIL_RES_L, lower, upper)
                for index, (upper, lower) in enumerate(zip(nodes, nodes[1:]))]

    resistors = [resistor_dummy] + degeneration + [resistor_dummy]
    if sizes.tail_resistor:
        tail_resistor_dummy = Resistor(TAIL_RES_L, "vss", "vss")
        resistors += ([tail_resistor_dummy]
                      + centroid(turned(tail_chain("p", sizes.tail_units)[0]),
                                 turned(tail_chain("n", sizes.tail_units)[0]))
                      + [tail_resistor_dummy])
    return resistors


def band_switch_row(sizes):
    # The degeneration's pairs sit together, and so do the tails', so that each pair sees one
    # gradient.
    half = sizes.resistor_units // 2
    tail_bypass = {side: tail_chain(side, sizes.tail_units)[1] for side in "pn"}
    tail_switches = max(1, SWITCH_UNITS // (TAIL_REFERENCE_UNITS // sizes.tail_units))
    return (centroid([Mos(False, 1, 0.5, "dp", "band0", "sp")] * band_switch_count(half),
                     [Mos(False, 1, 0.5, "dn", "band0", "sn")] * band_switch_count(half))
            + centroid([Mos(False, 1, 0.5, "vss", "band0", tail_bypass["p"])] * tail_switches,
                       [Mos(False, 1, 0.5, "vss", "band0", tail_bypass["n"])] * tail_switches))


def signal_tails(sizes):
    source_p, source_n = ("tp", "tn") if sizes.tail_resistor else ("vss", "vss")
    return quads(tail(sizes, "sp", sizes.tail_gate, source_p), tail(sizes, "sn", sizes.tail_gate, source_n),
                 sizes.tail_units)


def load_rows(sizes):
    return wrap(quads(load(sizes, "cp"), load(sizes, "cn"), sizes.load_units), load(sizes, "vdd", "vdd"))


def cascodes(sizes):
    def cascode(source, drain):
        return Mos(True, sizes.cascode_width, sizes.cascode_length, source, "pcas", drain)

    return quads(cascode("cp", "outp"), cascode("cn", "outn"), sizes.load_units)


def transconductor_rows(sizes):
    """Rows of a signal transconductor without a CMFB, resistors first and PMOS last."""
    check_sizes(sizes)
    return [
        resistor_row(sizes),
        band_switch_row(sizes) + POWER_DOWN,
        *input_rows(sizes),
        *wrap(signal_tails(sizes), tail_dummy(sizes)),
        *load_rows(sizes),
        *wrap(cascodes(sizes)),
    ]


def row_width(devices):
    return sum(footprint(device) for device in devices) + DEVICE_GAP * (len(devices) - 1)


def footprint(device):
    if isinstance(device, Resistor):
        return RESISTOR_PITCH - DEVICE_GAP
    return 2 * SD + device.length


def terminals(device):
    """Net, x offset and direction of every contact that leaves the device for a channel."""
    if isinstance(device, Resistor):
        middle = RESISTOR_WIDTH / 2
        return [(device.bottom, middle, -1), (device.top, middle, 1)]
    return [(device.source, SD / 2, 1), (device.gate, SD + device.length / 2, 1),
            (device.drain, 2 * SD + device.length - SD / 2, 1)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if abs(value * 200 - round(value * 200)) > 1e-6:
                raise ValueError(f"{value} um is off the 5 nm grid")
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    # DEVICES
    def mos(self, device, x, y):
        """One gate with its diffusion's lower left corner at (x, y); returns the stub starts."""
        width, length = device.width, device.length
        gate = x + SD
        right = gate + length + SD
        self.box(DIFF, x, y, right, y + width)
        head = y + width + HEAD
        self.box(POLY, gate, y - ENDCAP, gate + length, head + CUT + 0.08)

        # gate contact
        across = cuts(gate + 0.05, gate + length - 0.05, CUT, LICON_PITCH)
        for left in across:
            self.box(LICON, left, head, left + CUT, head + CUT)
        self.box(LI, across[0] - 0.1, head, across[-1] + CUT + 0.1, head + CUT)
        self.box(NPC, across[0] - 0.1, head - 0.1, across[-1] + CUT + 0.1, head + CUT + 0.1)
        middle = gate + length / 2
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

    def resistor(self, device, x, y):
        """One res_xhigh_po_0p35 unit with its poly's lower left corner at (x, y)."""
        body = device.length
        top = y + body + 2 * RESISTOR_END
        self.box(POLY, x, y, x + RESISTOR_WIDTH, top)
        self.box(POLY_RESISTOR, x, y + RESISTOR_END, x + RESISTOR_WIDTH, y + RESISTOR_END + body)
        self.box(NPC, x - 0.095, y - 0.095, x + RESISTOR_WIDTH + 0.095, top + 0.095)
        for end in (y, top - RESISTOR_END - 0.08):
            self.box(LICON, x + 0.08, end + 0.08, x + 0.27, end + RESISTOR_END)
            self.box(LI, x, end, x + RESISTOR_WIDTH, end + RESISTOR_END + 0.08)
            for index in range(6):
                bottom = end + 0.095 + index * MCON_PITCH
                self.box(MCON, x + 0.09, bottom, x + 0.26, bottom + CUT)
        return [y + RESISTOR_END + 0.055, top - RESISTOR_END - 0.055]

    # WIRING
    def stub(self, x, start, end):
        self.box(MET1, x - STUB / 2, min(start, end), x + STUB / 2, max(start, end))

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# MIM TOP PLATES
def plate_via_column(drawing, x, bottom, top):
    for y in cuts(bottom, top, 0.2, VIA3_PITCH):
        drawing.box(VIA3, x - 0.1, y, x + 0.1, y + 0.2)


def plate_straps(drawing, top_x, top_level, bottom_x, bottom_level, left, plate_bottom, plate_top):
    """A MIM's plates joined to their tracks' vias, the top one by a metal 4 strap into a via column."""
    # TOP PLATE
    # A metal 3 pad under the top net's via, CLEARANCE from the plate, and a metal 4 strap into a
    # column of vias down the plate's left side.
    strap = top_level + 0.4
    drawing.box(MET3, top_x - 0.2, top_level - 0.2, top_x + 0.2, strap + 0.2)
    drawing.box(VIA3, top_x - 0.1, strap - 0.1, top_x + 0.1, strap + 0.1)
    column = left + 0.4
    drawing.box(MET4, top_x - 0.2, strap - 0.2, column + 0.2, strap + 0.2)
    drawing.box(MET4, column - 0.2, plate_bottom + 0.1, column + 0.2, plate_top - 0.1)
    plate_via_column(drawing, column, plate_bottom + 0.3, plate_top - 0.3)

    # BOTTOM PLATE
    drawing.box(MET3, bottom_x - 0.2, bottom_level - 0.2, left, bottom_level + 0.2)


def draw(name, device_rows, ports):
    drawing = Drawing(name)

    # CHANNELS
    # Channel k lies below row k; the last one lies above the top row.
    channel_nets = [set() for _ in range(len(device_rows) + 1)]
    for index, row in enumerate(device_rows):
        for device in row:
            for net, _, direction in terminals(device):
                channel_nets[index + (direction > 0)].add(net)
    uses = {}
    for index, nets in enumerate(channel_nets):
        for net in nets:
            uses.setdefault(net, []).append(index)
    trunk_nets = ports + sorted(net for net in uses if net not in ports and len(uses[net]) > 1)
    trunk_x = {net: 1.0 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    order = {net: index for index, net in enumerate(dict.fromkeys(trunk_nets + sorted(uses)))}
    tracks = [sorted(nets, key=order.get) for nets in channel_nets]

    # ROW PLACEMENT
    widths = [row_width(row) for row in device_rows]
    origin = grid(1.0 + len(trunk_nets) * TRUNK_PITCH + 2.0)

    track_y = {}
    y = 0.0
    stubs = []
    taps = []
    well = []
    for index, row in enumerate(device_rows):
        for position, net in enumerate(tracks[index]):
            track_y[index, net] = y + 0.6 + position * TRACK_PITCH
        y += 0.45 + len(tracks[index]) * TRACK_PITCH + 0.45
        x = origin
        resistor_row = isinstance(row[0], Resistor)
        if resistor_row:
            bottom = y + 0.5
            first = x
            for device in row:
                starts = drawing.resistor(device, x, bottom)
                for (net, offset, direction), start in zip(terminals(device), starts):
                    stubs.append((net, x + offset, start, index + (direction > 0)))
                x += RESISTOR_PITCH
            last = x - RESISTOR_PITCH + RESISTOR_WIDTH
            height = max(device.length for device in row) + 2 * RESISTOR_END
            drawing.box(PSDM, first - 0.11, bottom - 0.11, last + 0.11, bottom + height + 0.11)
            drawing.box(URPM, first - 0.46, bottom - 0.2, last + 0.46, bottom + height + 0.2)
            y = bottom + height + 0.5
            continue

        pmos = row[0].pmos
        taps.append(("vdd" if pmos else "vss", pmos, x, x + widths[index], y))
        bottom = y + TAP_HEIGHT + TAP_GAP
        implant = PSDM if pmos else NSDM
        previous = None
        lvt = []
        for device in row:
            starts = drawing.mos(device, x, bottom)
            for (net, offset, _), start in zip(terminals(device), starts):
                stubs.append((net, x + offset, start, index + 1))
            right = x + footprint(device)
            drawing.box(implant, x - IMPLANT, bottom - IMPLANT, right + IMPLANT,
                        bottom + device.width + IMPLANT)
            if previous is not None:
                drawing.box(implant, previous[0], bottom - IMPLANT, x,
                            bottom + min(previous[1], device.width) + IMPLANT)
            if device.lvt:
                lvt.append((x, right, device.width))
            previous = (right, device.width)
            x = right + DEVICE_GAP
        if lvt:
            drawing.box(LVTN, lvt[0][0] - 0.18, bottom - ENDCAP - 0.18, lvt[-1][1] + 0.18,
                        bottom + max(width for _, _, width in lvt) + HEAD + CUT + 0.26)
        top = bottom + max(device.width for device in row) + HEAD + CUT + 0.3
        if pmos:
            well += [(y - 0.4, top + 0.4, origin + widths[index])]
        y = top
    for position, net in enumerate(tracks[-1]):
        track_y[len(device_rows), net] = y + 0.6 + position * TRACK_PITCH

    # WELL
    if well:
        drawing.box(NWELL, origin - 0.6, min(low for low, _, _ in well),
                    max(right for _, _, right in well) + 0.6, max(high for _, high, _ in well))

    # TAPS
    # Every row of transistors has its own tap strip, joined on metal 1 to its trunk.
    trunk_ends = {net: [] for net in trunk_nets}
    for net, pmos, left, right, bottom in taps:
        drawing.box(TAP, left, bottom, right, bottom + TAP_HEIGHT)
        drawing.box(NSDM if pmos else PSDM, left - IMPLANT, bottom - IMPLANT, right + IMPLANT,
                    bottom + TAP_HEIGHT + IMPLANT)
        contact = bottom + 0.12
        for x in cuts(left + 0.12, right - 0.12, CUT, 0.5):
            drawing.box(LICON, x, contact, x + CUT, contact + CUT)
            drawing.box(MCON, x, contact, x + CUT, contact + CUT)
        drawing.box(LI, left + 0.04, contact, right - 0.04, contact + CUT)
        middle = contact + CUT / 2
        drawing.box(MET1, trunk_x[net] - 0.3, middle - STUB / 2, right, middle + STUB / 2)
        drawing.via1(trunk_x[net], middle)
        drawing.box(MET2, trunk_x[net] - 0.3, middle - 0.15, trunk_x[net] + 0.3, middle + 0.15)
        drawing.via2(trunk_x[net], middle)
        trunk_ends[net].append(middle)

    # STUBS AND TRACKS
    # Inner nets are labelled on their tracks as well, so that the extraction keeps their
    # schematic names (r1 ... r7 included) for the benches' operating-point hints.
    reach = {}
    for net, x, start, channel in stubs:
        level = track_y[channel, net]
        drawing.stub(x, start, level + (0.16 if level > start else -0.16))
        drawing.via1(x, level)
        reach.setdefault((channel, net), []).append(x)
    for (channel, net), xs in reach.items():
        level = track_y[channel, net]
        left = trunk_x[net] - 0.3 if net in trunk_x else min(xs) - 0.3
        drawing.box(MET2, left, level - TRACK / 2, max(xs) + 0.3, level + TRACK / 2)
        if net not in ports:
            drawing.label(MET2_LABEL, net, max(xs), level)
        if net in trunk_x:
            drawing.via2(trunk_x[net], level)
            trunk_ends[net].append(level)

    # TRUNKS AND PORT LABELS
    # A port that no device uses (vcm_gen's en) still gets a short trunk for its label, so that
    # the extracted cell keeps the schematic's ports.
    for net, ends in trunk_ends.items():
        ends = ends or [1.0, 2.0]
        x = trunk_x[net]
        drawing.box(MET3, x - TRUNK / 2, min(ends) - 0.3, x + TRUNK / 2, max(ends) + 0.3)
        if net in ports:
            drawing.label(MET3_LABEL, net, x, (min(ends) + max(ends)) / 2)

    # A block that adds wiring of its own reaches the rows' tracks from these.
    drawing.origin = origin
    drawing.track_y = track_y
    return drawing
