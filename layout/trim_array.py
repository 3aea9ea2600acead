import sys
from dataclasses import dataclass
from math import isqrt
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import MIM, NFET, PFET, trim_array  # noqa: E402
from rows import (CAPM, CLEARANCE, CUT, DEVICE_GAP, DIFF, ENDCAP, HEAD, IMPLANT, LI, LICON, LICON_PITCH,  # noqa: E402
                  MCON, MCON_PITCH, MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, NPC, NSDM, NWELL,
                  PLATE_MARGIN, POLY, PSDM, STUB, TAP, TAP_GAP, TAP_HEIGHT, TRACK, TRACK_PITCH, TRUNK,
                  TRUNK_PITCH, VIA1, VIA2, VIA3, VIA3_PITCH, cuts, plate_via_column)
from rows import grid as grid_round  # noqa: E402

# RULES AND PITCHES, UM
COLUMN = 0.75        # diffusion between two gates: a column stub clears a gate stub across 0.15 um
PLATE_PITCH = 1.2
UNIT_GAP = 1.2
SPINE = 2.0
WIRE = 0.4           # metal 3 tracks between the columns and metal 4 stubs from the plates
WIRE_PITCH = 0.7


@dataclass(frozen=True)
class Mos:
    """Gates side by side on one diffusion, whose columns between them they share."""
    pmos: bool
    width: float    # of one gate
    length: float
    gate: str
    columns: tuple  # net of each diffusion column, one more than the gates


@dataclass(frozen=True)
class Array:
    ports: tuple
    unit: float                # side of Cu
    fixed: dict                # node to the side of its C0
    banks: dict                # node to its plate nets, one bank a bit
    units: dict                # plate net to its unit count
    switches: tuple            # Mos in netlist order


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

    # A select switch is drawn as one finger for each unit that it connects, its fingers
    # sharing their columns of node and plate.
    switches = []
    for model, (drain, gate, source, _), width, length in transistors:
        plate = drain if drain in counts else source
        node = source if plate == drain else drain
        fingers = counts[plate] if plate in counts and node in banks else 1
        columns = tuple((source, drain)[index % 2] for index in range(fingers + 1))
        switches.append(Mos(model == PFET, round(width / fingers, 4), length, gate, columns))
    return Array(ports, sides.pop(), fixed, banks, counts, tuple(switches))


# COMMON-CENTROID PLAN
def trailing_zeros(number):
    return (number & -number).bit_length() - 1


def placement(banks):
    """Grid of unit plates: (row, column) to a plate net, None for a dummy.

    The core is a checkerboard, one side on each colour. Every spot of a colour pairs with its
    mirror through the centre, and both take the same bank, so every bank of two units or more
    has its centroid on the centre. The left-hand spots are dealt out by the ruler sequence
    (trailing zeros of 1, 2, 3 ...), one column pair after another from the centre outwards,
    which gives the largest bank every other spot and the small banks the inner channels. The
    single unit then trades places with the spot nearest the centre, and of that spot and its
    mirror it takes the upper one, nearer the switches, with a dummy in the other. A ring of
    dummies surrounds the core.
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
                       key=lambda spot: (-(spot[1] // 2), spot[0]))
        dealt = [bits - 1 - trailing_zeros(position) for position in range(1, len(spots) + 1)]
        single = dealt.index(0)
        nearest = min(range(len(spots)),
                      key=lambda index: abs(spots[index][0] - middle) + abs(spots[index][1] - middle))
        dealt[single], dealt[nearest] = dealt[nearest], dealt[single]
        for (row, column), bit in zip(spots, dealt):
            plate = banks[node][bit]
            grid[row + 1, column + 1] = plate
            grid[core - row, core - column] = plate
            if not bit:
                grid[min((row + 1, column + 1), (core - row, core - column))] = None
    for row in range(core + 2):
        for column in range(core + 2):
            grid.setdefault((row, column), None)
    return grid


# DRAWING
def footprint(device):
    return len(device.columns) * COLUMN + (len(device.columns) - 1) * device.length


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

    def mos(self, device, x, y, down=False):
        """A device with its diffusion's lower left corner at (x, y); returns the stub starts.

        A device that faces down has its gate contacts below the diffusion.
        """
        width, length = device.width, device.length

        def put(layer, left, low, right, high):
            if down:
                low, high = width - high, width - low
            self.box(layer, left, y + low, right, y + high)

        put(DIFF, x, 0, x + footprint(device), width)
        head = width + HEAD
        pad = max(length, CUT + 0.16) / 2
        starts = []
        for index in range(len(device.columns)):
            column = x + index * (COLUMN + length) + COLUMN / 2
            along = cuts(0.06, width - 0.06, CUT, LICON_PITCH)
            for bottom in along:
                put(LICON, column - CUT / 2, bottom, column + CUT / 2, bottom + CUT)
            li_bottom, li_top = along[0] - 0.08, along[-1] + CUT + 0.08
            put(LI, column - CUT / 2, li_bottom, column + CUT / 2, li_top)
            vias = cuts(li_bottom, li_top, CUT, MCON_PITCH)
            for bottom in vias:
                put(MCON, column - CUT / 2, bottom, column + CUT / 2, bottom + CUT)
            starts.append(vias[0] - 0.06)
            if index == len(device.columns) - 1:
                break

            # gate with its contact on a pad as wide as the contact needs
            gate = column + COLUMN / 2
            middle = gate + length / 2
            put(POLY, gate, -ENDCAP, gate + length, head)
            put(POLY, middle - pad, head - 0.08, middle + pad, head + CUT + 0.08)
            put(LICON, middle - CUT / 2, head, middle + CUT / 2, head + CUT)
            put(LI, middle - CUT / 2 - 0.1, head, middle + CUT / 2 + 0.1, head + CUT)
            put(NPC, middle - CUT / 2 - 0.1, head - 0.1, middle + CUT / 2 + 0.1, head + CUT + 0.1)
            put(MCON, middle - CUT / 2, head, middle + CUT / 2, head + CUT)
            starts.append(head - 0.06)
        return [y + (width - start if down else start) for start in starts]


def terminals(device):
    """Net and x offset of every column and gate, left to right."""
    places = []
    for index, net in enumerate(device.columns):
        places.append((net, index * (COLUMN + device.length) + COLUMN / 2))
        if index < len(device.columns) - 1:
            places.append((device.gate, (index + 1) * (COLUMN + device.length) - device.length / 2))
    return places


def build(array, name="trim_array"):
    drawing = Drawing(name)
    grid = placement(array.banks)
    size = max(row for row, _ in grid) + 1
    unit = array.unit
    ports = list(array.ports)
    origin = 1.0

    # COLUMNS AND CHANNELS
    # Columns pair up on one bottom plate strip. The channel between two strips carries one
    # metal 3 track for each plate net of the two columns beside it, and a track of each node
    # in the middle, a slot apart, with the small banks next to their node. Every channel is
    # as wide as the widest, so that mirrored units stay mirrored.
    nodes = list(array.fixed)
    plate_order = array.banks[nodes[0]] + array.banks[nodes[1]][::-1]
    track_order = array.banks[nodes[0]][::-1] + nodes + array.banks[nodes[1]]
    channel_nets = []
    for left in range(1, size - 1, 2):
        nets = {grid[row, column] for row in range(size) for column in (left, left + 1)}
        channel_nets.append(sorted({net for net in nets if net} | set(nodes), key=track_order.index))
    widest = max(len(nets) for nets in channel_nets) + 1
    channel_width = 2 * CLEARANCE + widest * WIRE_PITCH - (WIRE_PITCH - WIRE)
    column_x, track_x = [], {}
    x = origin
    for column in range(size):
        column_x.append(x)
        x += unit
        channel = column // 2
        if column % 2 and channel < len(channel_nets):
            slots = list(channel_nets[channel])
            slots.insert(slots.index(nodes[1]), None)
            for index, net in enumerate(slots):
                if net:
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
    # The NMOS row faces up and the PMOS row down onto one channel between them, so that a plate
    # track crosses one row only. Each plate net's fingers form a group, and the groups take
    # their places smallest bank first, each as near the middle of its tracks as is still
    # free: a fF on a small bank's plate is a larger share of its step. Hold and power-down
    # go as near the trunks as room allows. The port trunks stand left of both rows, over the
    # first plate strip, where the vss trunk lands.
    trunk_x = {net: origin + 1.0 + index * TRUNK_PITCH for index, net in enumerate(ports)}
    row_left = grid_round(max(trunk_x.values()) + TRUNK / 2 + 2.0)
    if row_left > min(track_x.values()) - 1.5 or trunk_x["vss"] > column_x[1] + unit:
        raise ValueError("the trunks do not fit over the first plate strip")
    rows = []
    for pmos in (False, True):
        groups = {}
        for device in array.switches:
            if device.pmos == pmos:
                plates = [net for net in device.columns if net in array.units]
                groups.setdefault(plates[0] if plates else None, []).append(device)
        taken, placed = [], []
        for plate in sorted(groups, key=lambda net: array.units.get(net, len(array.switches))):
            devices = groups[plate]
            width = sum(footprint(device) for device in devices) + DEVICE_GAP * (len(devices) - 1)
            if plate:
                xs = [x for (_, net), x in track_x.items() if net == plate]
                wanted = grid_round(sum(xs) / len(xs) - width / 2)
            else:
                wanted = row_left
            candidates = [wanted, row_left, array_right - width]
            candidates += [right + DEVICE_GAP for _, right in taken]
            candidates += [left - DEVICE_GAP - width for left, _ in taken]
            free = [x for x in candidates if row_left <= x and x + width <= array_right
                    and all(x + width + DEVICE_GAP <= left or x >= right + DEVICE_GAP for left, right in taken)]
            if not free:
                raise ValueError("the switches do not fit beside the array")
            x = min(free, key=lambda x: abs(x - wanted))
            taken.append((x, x + width))
            for device in devices:
                placed.append((device, x))
                x += footprint(device) + DEVICE_GAP
        rows.append(sorted(placed, key=lambda item: item[1]))
    rows_right = max(x + footprint(device) for row in rows for device, x in row)

    # CHANNEL
    # The NMOS terminals land in the lower band and the PMOS terminals in the upper one, so that
    # no stub from one row crosses a stub from the other. The plate tracks lie between their
    # nodes at a wider pitch, smallest bank next to its node, since every fF on a plate net
    # adds to its bank's step and a fF to its own node does not. Port tracks join their twins
    # at the trunks, and plate tracks at their tracks from the array.
    bands = []
    for row in rows:
        nets = {net for device, _ in row for net, _ in terminals(device)}
        bands.append(sorted(nets - set(plate_order) - set(nodes), key=lambda net: (ports.index(net), net)))
    middle = [nodes[0]] + plate_order + [nodes[1]]
    nmos_bottom = array_top + 2.0 + TAP_HEIGHT + TAP_GAP
    level = nmos_bottom + max(device.width for device, _ in rows[0]) + HEAD + CUT + 0.3 + 0.6
    track_y = {}
    for band, order in ((0, bands[0] + middle), (1, middle[::-1] + bands[1])):
        for net in order:
            pitch = PLATE_PITCH if net in middle else TRACK_PITCH
            if track_y:
                level += max(pitch, previous_pitch)
            track_y[band, net] = level
            previous_pitch = pitch
    pmos_bottom = level + 0.6 + 0.3 + HEAD + CUT
    pmos_top = pmos_bottom + max(device.width for device, _ in rows[1])
    taps = [("vss", False, array_top + 2.0, rows[0]), ("vdd", True, pmos_top + TAP_GAP, rows[1])]
    drawing.box(NWELL, rows[1][0][1] - 0.6, level + 0.6, rows_right + 0.6, pmos_top + TAP_GAP + TAP_HEIGHT + 0.4)
    switches_top = pmos_top + TAP_GAP + TAP_HEIGHT + 0.4

    stubs = []
    for band, (row, bottom, down) in enumerate(((rows[0], nmos_bottom, False), (rows[1], pmos_bottom, True))):
        implant = PSDM if down else NSDM
        previous = None
        for device, x in row:
            starts = drawing.mos(device, x, bottom, down)
            for (net, offset), start in zip(terminals(device), starts):
                stubs.append((band, net, x + offset, start))
            right = x + footprint(device)
            drawing.box(implant, x - IMPLANT, bottom - IMPLANT, right + IMPLANT, bottom + device.width + IMPLANT)
            if previous is not None and x - previous[0] < 2 * IMPLANT + 0.38:
                drawing.box(implant, previous[0], bottom - IMPLANT, x,
                            bottom + min(previous[1], device.width) + IMPLANT)
            previous = (right, device.width)

    # TAPS
    trunk_ends = {net: [] for net in ports}
    for net, is_pmos, bottom, row in taps:
        left, right = row[0][1], row[-1][1] + footprint(row[-1][0])
        drawing.box(TAP, left, bottom, right, bottom + TAP_HEIGHT)
        drawing.box(NSDM if is_pmos else PSDM, left - IMPLANT, bottom - IMPLANT, right + IMPLANT,
                    bottom + TAP_HEIGHT + IMPLANT)
        contact = bottom + 0.12
        for x in cuts(left + 0.12, right - 0.12, CUT, 0.5):
            drawing.box(LICON, x, contact, x + CUT, contact + CUT)
            drawing.box(MCON, x, contact, x + CUT, contact + CUT)
        drawing.box(LI, left + 0.04, contact, right - 0.04, contact + CUT)
        middle = contact + CUT / 2
        drawing.box(MET1, trunk_x[net] - 0.3, middle - STUB / 2, right, middle + STUB / 2)
        drawing.cut(VIA1, trunk_x[net], middle, 0.15)
        drawing.box(MET2, trunk_x[net] - 0.3, middle - 0.15, trunk_x[net] + 0.3, middle + 0.15)
        drawing.cut(VIA2, trunk_x[net], middle, 0.2)
        trunk_ends[net].append(middle)

    # FIXED CAPACITORS
    # Both C0 share one bottom plate above the switches, over the vss trunk. Each top plate is
    # reached by a riser from its node's track across the PMOS row.
    c0_side = max(array.fixed.values())
    plate_bottom = switches_top + 1.2 + CLEARANCE
    c0_left = origin
    c0_x = {}
    for node in nodes:
        c0_x[node] = c0_left
        c0_left += array.fixed[node] + UNIT_GAP
    plate_top = plate_bottom + PLATE_MARGIN + c0_side + PLATE_MARGIN
    plate_right = c0_left - UNIT_GAP + PLATE_MARGIN
    drawing.box(MET3, origin - PLATE_MARGIN, plate_bottom, plate_right, plate_top)
    trunk_ends["vss"] += [SPINE / 2, plate_bottom + 1.0]
    busy = list(track_x.values()) + list(trunk_x.values())
    risers = {}
    for node in nodes:
        side = array.fixed[node]
        left, bottom = c0_x[node], plate_bottom + PLATE_MARGIN
        drawing.box(CAPM, left, bottom, left + side, bottom + side)
        x = max(left + 2.0, row_left)
        while any(abs(x - other) < WIRE_PITCH + 0.3 for other in busy):
            x += WIRE_PITCH
        risers[node] = x
        riser_top = plate_bottom - 1.2
        drawing.box(MET3, x - WIRE / 2, track_y[1, node] - 0.2, x + WIRE / 2, riser_top)
        drawing.cut(VIA2, x, track_y[1, node], 0.2)
        drawing.cut(VIA3, x, riser_top - 0.2, 0.2)
        drawing.box(MET4, x - WIRE / 2, riser_top - 0.4, x + WIRE / 2, bottom + side - 0.1)
        plate_via_column(drawing, x, bottom + 0.3, bottom + side - 0.3)

    # PLATE TRACKS AND NODE SHEETS
    # Each track rises from its lowest stub across the NMOS row to its net's tracks in both
    # bands. Under the plate tracks of each side lies a metal 2 sheet of that side's node, fed
    # by the node's track in the channel. A plate track's capacitance to its own node drops out
    # of its bank's step, where the same capacitance to the substrate would add to it.
    for channel, nets in enumerate(channel_nets):
        lowest = min(min(ys) for (index, _), ys in reach.items() if index == channel) - 1.0
        for net in nets:
            x = track_x[channel, net]
            bottom = min(reach[channel, net]) - 0.3 if net in array.units else lowest
            drawing.box(MET3, x - WIRE / 2, bottom, x + WIRE / 2, max(track_y[0, net], track_y[1, net]) + 0.2)
            for band in (0, 1):
                drawing.cut(VIA2, x, track_y[band, net], 0.2)
        for node, toward in ((nodes[0], 1), (nodes[1], -1)):
            xs = [track_x[channel, net] for net in array.banks[node] if (channel, net) in track_x]
            near = track_x[channel, node] + toward * WIRE / 2
            far = min(xs) - WIRE / 2 - 0.3 if toward > 0 else max(xs) + WIRE / 2 + 0.3
            drawing.box(MET2, min(near, far), lowest, max(near, far), array_top)
            for y in cuts(lowest + 0.3, array_top - 0.3, 0.2, 5.0):
                drawing.cut(VIA2, track_x[channel, node], y + 0.1, 0.2)

    # SWITCH STUBS AND CHANNEL TRACKS
    spans = {}
    for band, net, x, start in stubs:
        level = track_y[band, net]
        drawing.box(MET1, x - STUB / 2, min(start, level - 0.16), x + STUB / 2, max(start, level + 0.16))
        drawing.cut(VIA1, x, level, 0.15)
        spans.setdefault((band, net), []).append(x)
    for (_, net), x in track_x.items():
        for band in (0, 1):
            spans[band, net].append(x)
    for node, x in risers.items():
        spans[1, node].append(x)
    for (band, net), xs in spans.items():
        level = track_y[band, net]
        left = trunk_x[net] if net in trunk_x else min(xs)
        drawing.box(MET2, left - 0.3, level - TRACK / 2, max(xs) + 0.3, level + TRACK / 2)
        if net in trunk_x:
            drawing.cut(VIA2, trunk_x[net], level, 0.2)
            trunk_ends[net].append(level)
        elif band == 0:
            drawing.label(MET2_LABEL, net, min(xs), level)

    # TRUNKS AND PORT LABELS
    low, high = array_top + 2.0, switches_top
    for net, ends in trunk_ends.items():
        x = trunk_x[net]
        bottom, top = min(ends + [low]) - 0.3, max(ends + [high]) + 0.3
        drawing.box(MET3, x - TRUNK / 2, bottom, x + TRUNK / 2, top)
        drawing.label(MET3_LABEL, net, x, (low + high) / 2)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/trim_array.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build(read_netlist(trim_array())).layout.write(str(target))


if __name__ == "__main__":
    main()
