import sys
from pathlib import Path

from rows import Resistor, draw, dummy
from rows import read_cell as read_devices

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import without_wire_loads  # noqa: E402

SCHEMATIC = ROOT / "cells/bias_gen.spice"

# ROWS FROM THE BOTTOM
# The tail chain sits under its two tail units, and each matched group has a dummy at either end.
CHAIN = [f"xrdeg{index}" for index in range(1, 17)]
TAILS = ["xmdeg1", "xmdeg2"]
NMOS_SWITCHES = ["xmdband", "xmdsw", "xmtgn", "xmcut", "xmpdn", "xmccut"]
REFERENCE = ["xmref1", "xmref2", "xmref3", "xmsnk", "xmcopy", "xmref4", "xmref5", "xmref6"]
MIRROR = ["xmpdio", "xmpout", "xmpdio2"]  # band 1's second diode keeps the diode's centre on xmpout
PMOS_SWITCHES = ["xmpband", "xmtgp", "xmtup", "xmpup", "xmpup2", "xmdup", "xmdpup"]
REPLICA = ["xmrepa", "xmrepb"]
CASCODE = ["xmcas"]
PLACED = CHAIN + TAILS + NMOS_SWITCHES + REFERENCE + MIRROR + PMOS_SWITCHES + REPLICA + CASCODE


def read_cell(text):
    """Ports and devices of the bias_gen subcircuit without its wire loads, by instance name."""
    return read_devices(without_wire_loads(text), "bias_gen")


def turned(chain):
    """Every other unit upside down, so that each link between two units stays in one channel."""
    return [unit if index % 2 == 0 else Resistor(unit.length, unit.top, unit.bottom)
            for index, unit in enumerate(chain)]


def rows(devices):
    left_out = sorted(set(devices) - set(PLACED))
    unknown = sorted(set(PLACED) - set(devices))
    if left_out or unknown:
        raise ValueError(f"the rows leave out {left_out} and place {unknown}, which the cell lacks")

    def units(names):
        return [devices[name] for name in names]

    def flanked(names):
        group = units(names)
        return [dummy(group[0]), *group, dummy(group[-1])]

    chain = turned(units(CHAIN))
    return [
        [dummy(chain[0]), *chain, dummy(chain[-1])],
        flanked(TAILS) + units(NMOS_SWITCHES),
        flanked(REFERENCE),
        flanked(MIRROR) + units(PMOS_SWITCHES),
        flanked(REPLICA) + units(CASCODE),
    ]


def build(text=None):
    ports, devices = read_cell(SCHEMATIC.read_text() if text is None else text)
    return draw("bias_gen", rows(devices), ports)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/bias_gen.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build().layout.write(str(target))


if __name__ == "__main__":
    main()
