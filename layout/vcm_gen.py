import sys
from pathlib import Path

from rows import (CAPM, CLEARANCE, MET2, MET3, PLATE_MARGIN, TRACK, Capacitor, Mos, Resistor, draw, dummy,
                  grid, plate_straps, row_width)
from rows import read_cell as read_devices

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import copied  # noqa: E402

# DIVIDER ORDER
# Lower (B) and upper (T) units of the divider from left to right, between the row's end dummies.
# Nine and eleven units have no common centre in a row of twenty, so a dummy (D) stands between
# the halves and both groups are centred on it.
ORDER = "BTBTBTBTBTDBBTBTBTBBT"
OUTPUT = "vcm"  # the divider's tap
SWITCHES = ["xmtop", "xmgnd"]  # rows from the bottom, over the divider
CAPACITOR = "xcdec"


# NETLIST
def read_cell(text):
    """Ports and devices of the vcm_gen subcircuit, by instance name."""
    return read_devices(text, "vcm_gen")


# DIVIDER
def divider(devices):
    """Names of the upper and lower units, each group in chain order from the cut switch."""
    chain = [name for name, device in devices.items() if isinstance(device, Resistor)]
    for upper, lower in zip(chain, chain[1:]):
        if devices[upper].top != devices[lower].bottom:
            raise ValueError(f"{lower} does not continue the divider from {upper}")
    taps = [index for index, name in enumerate(chain) if devices[name].top == OUTPUT]
    if len(taps) != 1:
        raise ValueError(f"the divider does not reach {OUTPUT} exactly once")
    return chain[:taps[0] + 1], chain[taps[0] + 1:]


def divider_row(devices):
    upper, lower = divider(devices)
    if (ORDER.count("T"), ORDER.count("B")) != (len(upper), len(lower)):
        raise ValueError(f"{len(upper)} upper and {len(lower)} lower units do not fit the order {ORDER}")

    # Every other unit of the chain is turned over, so that each link stays in one channel.
    turned = {}
    for index, name in enumerate(upper + lower):
        unit = devices[name]
        turned[name] = unit if index % 2 == 0 else Resistor(unit.length, unit.top, unit.bottom)
    queues = {"T": iter(upper), "B": iter(lower)}
    middle = dummy(devices[upper[0]])
    units = [middle if mark == "D" else turned[next(queues[mark])] for mark in ORDER]
    return [dummy(units[0]), *units, dummy(units[-1])]


# ROWS
def rows(devices):
    """The divider, then the cut and discharge switches in rows of their own.

    No switch shares a channel with the divider, whose stubs would otherwise fall on the
    switches' own at about the same x.
    """
    upper, lower = divider(devices)
    placed = set(upper + lower + SWITCHES + [CAPACITOR])
    left_out = sorted(set(devices) - placed)
    unknown = sorted(placed - set(devices))
    if left_out or unknown:
        raise ValueError(f"the rows leave out {left_out} and place {unknown}, which the cell lacks")
    if not isinstance(devices[CAPACITOR], Capacitor) or any(not isinstance(devices[name], Mos) for name in SWITCHES):
        raise ValueError("the switches or the decoupling capacitor are of another kind")
    return [divider_row(devices)] + [[devices[name]] for name in SWITCHES]


# DRAWING
def build(text=None):
    ports, devices = read_cell(copied("vcm_gen") if text is None else text)
    device_rows = rows(devices)
    drawing = draw("vcm_gen", device_rows, ports)
    capacitor = devices[CAPACITOR]
    top, bottom = capacitor.top, capacitor.bottom

    # DECOUPLING CAPACITOR
    # The plate stands right of every row, its top just above the channel over the discharge
    # switch, where the vcm and vss tracks run on to it.
    levels = {net: level for (index, net), level in drawing.track_y.items() if index == len(device_rows)}
    if top not in levels or bottom not in levels:
        raise ValueError("the top channel does not carry both plates' nets")
    landing = grid(drawing.origin + max(row_width(row) for row in device_rows) + 1.0)
    left = landing + 0.2 + CLEARANCE
    right = left + capacitor.width
    plate_top = grid(max(levels[top], levels[bottom]) + 1.5)
    plate_bottom = plate_top - capacitor.length
    drawing.box(CAPM, left, plate_bottom, right, plate_top)
    drawing.box(MET3, left - PLATE_MARGIN, plate_bottom - PLATE_MARGIN, right + PLATE_MARGIN,
                plate_top + PLATE_MARGIN)

    # The two nets' tracks can lie one pitch apart, too close for metal 3 pads above each other, so
    # the top plate's via lands 1 um left of the bottom plate's.
    reach = {bottom: landing, top: landing - 1.0}
    for net, x in reach.items():
        drawing.box(MET2, drawing.origin, levels[net] - TRACK / 2, x + 0.3, levels[net] + TRACK / 2)
        drawing.via2(x, levels[net])

    plate_straps(drawing, reach[top], levels[top], landing, levels[bottom], left, plate_bottom, plate_top)
    return drawing


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/vcm_gen.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build().layout.write(str(target))


if __name__ == "__main__":
    main()
