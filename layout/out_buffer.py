import sys
from dataclasses import dataclass
from pathlib import Path

from rows import (CAPM, CLEARANCE, MAX_ROW_WIDTH, MET2, MET3, PLATE_MARGIN, TRACK, Mos, centroid,
                  draw, grid, plate_straps, row_width)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import MIM, NFET, PFET, copied  # noqa: E402


@dataclass(frozen=True)
class Device:
    model: str
    nets: tuple
    width: float
    length: float


@dataclass(frozen=True)
class Buffer:
    ports: tuple
    devices: dict  # instance name to Device, in netlist order


# NETLIST
def read_netlist(text):
    """The devices of the out_buffer subcircuit as the layout needs them."""
    ports, devices = None, {}
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt" and words[1] == "out_buffer":
            ports = tuple(words[2:])
            continue
        if words[0] == ".ends":
            break
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if ports is None or not words[0].startswith("x") or len(models) != 1:
            raise ValueError(f"unread line in out_buffer: {raw}")
        nets, model = tuple(words[1:models[0]]), words[models[0]]
        try:
            values = dict(word.split("=", 1) for word in words[models[0] + 1:])
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise ValueError(f"unread line in out_buffer: {raw}") from None
        transistor = model in (NFET, PFET) and len(nets) == 4 and nets[3] == ("vdd" if model == PFET else "vss")
        if not transistor and not (model == MIM and len(nets) == 2):
            raise ValueError(f"unread device in out_buffer: {raw}")
        devices[words[0]] = Device(model, nets, width, length)
    if ports is None:
        raise ValueError("no out_buffer subcircuit")
    return Buffer(ports, devices)


# UNITS
def unit(device, width=None):
    drain, gate, source, _ = device.nets
    return Mos(device.model == PFET, device.width if width is None else width, device.length, source, gate, drain)


def split(device, count):
    width = grid(device.width / count)
    if count < 1 or abs(width * count - device.width) > 1e-9:
        raise ValueError(f"a width of {device.width} um has no {count} equal units on the 5 nm grid")
    return [unit(device, width)] * count


def dummy(device):
    rail = "vdd" if device.pmos else "vss"
    return Mos(device.pmos, device.width, device.length, rail, rail, rail)


def spread(first, second):
    """Both lists of units on as few rows as fit, each row symmetric about its middle."""
    for count in range(1, len(first) + 1):
        if len(first) % count or len(second) % count:
            continue
        total = (len(first) + len(second)) // count
        places = {int((index + 0.5) * total * count / len(first)) for index in range(len(first) // count)}
        row = [first[0] if place in places else second[0] for place in range(total)]
        row = [dummy(row[0])] + row + [dummy(row[0])]
        if row == row[::-1] and row_width(row) <= MAX_ROW_WIDTH:
            return [row] * count
    raise ValueError(f"{len(first)} and {len(second)} units do not share symmetric rows")


# ROWS
def take(cell, prefix):
    found = [device for name, device in cell.devices.items() if name.startswith(prefix)]
    if not found or len(set(found)) != 1:
        raise ValueError(f"the {prefix} units are missing or differ")
    return found


def rows(cell):
    """Rows from the bottom: tail and sink units, the input pair, then the PMOS mirror and output stage."""
    devices = cell.devices
    used = {name for name in devices if name.startswith(("xmt1_", "xmt2_"))} | \
        {"xm1", "xm2", "xm3", "xm4", "xm5", "xmpu1", "xmpu2", "xmpd", "xcc"}
    missing = used - set(devices)
    unknown = set(devices) - used
    if missing or unknown:
        raise ValueError(f"out_buffer devices missing {sorted(missing)} or unread {sorted(unknown)}")

    # The tail units and the output sink units form one mirror off ntail, so they share rows
    # in the ratio of their counts.
    tails = [unit(device) for device in take(cell, "xmt1_")]
    sinks = [unit(device) for device in take(cell, "xmt2_")]
    tail_rows = spread(tails, sinks)

    pair = centroid(split(devices["xm1"], 2), split(devices["xm2"], 2))
    input_row = [dummy(pair[0])] + pair + [dummy(pair[0]), unit(devices["xmpd"])]

    # Every PMOS gate of the mirror and the output stage is one unit, so the ratio of xm5 to
    # xm4 is a count of units. The output units flank the mirror's ABBA group.
    mirror = centroid(split(devices["xm4"], 2), split(devices["xm3"], 2))
    count = devices["xm5"].width / mirror[0].width
    if count != int(count) or int(count) % 2:
        raise ValueError(f"xm5 is not an even number of {mirror[0].width} um units")
    outputs = split(devices["xm5"], int(count))
    half = len(outputs) // 2
    stage = outputs[:half] + mirror + outputs[half:]
    pmos_row = [dummy(stage[0])] + stage + [dummy(stage[0]), unit(devices["xmpu1"]), unit(devices["xmpu2"])]
    return tail_rows + [input_row, pmos_row]


# DRAWING
def build(cell, name="out_buffer"):
    device_rows = rows(cell)
    drawing = draw(name, device_rows, list(cell.ports))
    capacitor = cell.devices["xcc"]
    top, bottom = capacitor.nets

    # MILLER CAPACITOR
    # It stands beside the input and output rows, above the tracks of the wide tail rows, and
    # the n1 and out tracks of the top channel run on to it.
    channel = len(device_rows)
    levels = {net: level for (index, net), level in drawing.track_y.items() if index == channel}
    floor = max(level for (index, _), level in drawing.track_y.items() if index < channel - 1)
    landing = grid(drawing.origin + max(row_width(row) for row in device_rows[-2:]) + 1.0)
    left = landing + 0.2 + CLEARANCE
    right = left + capacitor.width
    plate_bottom = grid(floor + 1.0)
    plate_top = plate_bottom + capacitor.length
    if not (plate_bottom + 0.5 < levels[bottom] and levels[top] + 1.0 < plate_top):
        raise ValueError("the top channel does not reach the Miller capacitor")
    drawing.box(CAPM, left, plate_bottom, right, plate_top)
    drawing.box(MET3, left - PLATE_MARGIN, plate_bottom - PLATE_MARGIN, right + PLATE_MARGIN,
                plate_top + PLATE_MARGIN)
    for net in (top, bottom):
        drawing.box(MET2, drawing.origin, levels[net] - TRACK / 2, landing + 0.3, levels[net] + TRACK / 2)
        drawing.via2(landing, levels[net])

    plate_straps(drawing, landing, levels[top], landing, levels[bottom], left, plate_bottom, plate_top)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/out_buffer.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build(read_netlist(copied("out_buffer"))).layout.write(str(target))


if __name__ == "__main__":
    main()
