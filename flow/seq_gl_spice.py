#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

PORTS = {"clk": 1, "pd": 1, "trim_pin": 5, "band_pin": 1,
         "bias_en": 1, "hold": 1, "ready": 1, "trim": 5, "band": 1}  # name: width
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_pin_orders(spice_text):
    orders = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text,
                             re.IGNORECASE | re.MULTILINE):
        orders[match.group(1)] = match.group(2).split()
    return orders


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if net["hide_name"]:
                names[bit] = f"n{bit}"
            elif len(net["bits"]) == 1:
                names[bit] = name
            else:
                names[bit] = f"{name}_{index}"
    return names


def to_spice(design, top, orders):
    try:
        module = design["modules"][top]
    except KeyError:
        raise ValueError(f"module {top} is missing from the netlist") from None

    ports = module["ports"]
    if sorted(ports) != sorted(PORTS) or any(len(ports[p]["bits"]) != PORTS[p] for p in PORTS):
        expected = " ".join(name if width == 1 else f"{name}[{width - 1}:0]"
                            for name, width in PORTS.items())
        raise ValueError(f"{top} must have exactly the ports {expected}")

    # Bus bits are named from bit 0 up (trim_0 to trim_4).
    names = net_names(module)
    pins = []
    for port, width in PORTS.items():
        for index, bit in enumerate(ports[port]["bits"]):
            if isinstance(bit, str):
                raise ValueError(f"port {port} is tied to constant {bit}")
            pins.append(port if width == 1 else f"{port}_{index}")
            names[bit] = pins[-1]

    lines = [f".subckt {top}_gl {' '.join(pins)} vdd vss"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {cell_name} is {kind}, which is not a kit cell")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                nodes.append(f"nc_{index}_{pin}")
                continue
            if isinstance(bits[0], str):
                raise ValueError(f"pin {pin} of {cell_name} is tied to constant {bits[0]}")
            nodes.append(names[bits[0]])
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}_gl")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="squelch_seq")
    args = parser.parse_args()

    try:
        design = json.loads(Path(args.json).read_text())
        orders = kit_pin_orders(Path(args.kit_spice).read_text())
        text = to_spice(design, args.top, orders)
    except (OSError, ValueError) as error:
        sys.exit(f"seq_gl_spice: {error}")

    cells = sorted({line.split()[-1] for line in text.splitlines() if line.startswith("x")})
    header = "* kit cells: " + " ".join(cells) + "\n"
    Path(args.output).write_text(header + text)


if __name__ == "__main__":
    main()
