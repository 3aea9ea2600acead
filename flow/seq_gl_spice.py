#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

PORTS = ["clk", "pd", "bias_en", "hold", "ready"]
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
    if sorted(ports) != sorted(PORTS) or any(len(ports[p]["bits"]) != 1 for p in PORTS):
        raise ValueError(f"{top} must have exactly the one-bit ports {' '.join(PORTS)}")

    names = net_names(module)
    for port in PORTS:
        names[ports[port]["bits"][0]] = port

    lines = [f".subckt {top}_gl {' '.join(PORTS)} vdd vss"]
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
