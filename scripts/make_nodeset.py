"""Write the operating-point hints from five 'print all' dumps of the ac bench at tt.

Usage: python3 scripts/make_nodeset.py LOW HIGH SHIFTED BAND1_LOW BAND1_HIGH CORE_HINTS BLOCK_HINTS

The dumps are op_nodes.txt of the ac bench at tt (make nodeset): LOW and HIGH at each end of
the supply range with the input at one level, SHIFTED with the input moved by vin_shift, all
three in band 0, and BAND1_LOW and BAND1_HIGH at each end of the supply range in band 1.
Each hint is a plane in vdd and vin_shift for each band, so it holds at any supply, input
level and band and is never picked by any of them. CORE_HINTS names the nodes as the benches
around squelch_core do (xcore.*, outp, outn). BLOCK_HINTS drops the xcore. prefix and the
vin_shift term, for benches that place the core's blocks at their own top level and drive
them at the nominal input level.
"""

import math
import re
import sys
from dataclasses import dataclass

# Digital control nets change with the trim code, the band and the bench, so they get no hint.
CONTROL = re.compile(r"^xcore\.(t|tb)[0-4]$|^xcore\.(en|enb|hold|holdb|band0|band1)$")
# Nodes inside a kit device (the terminals of each res_xhigh_po body) are left to Newton.
# The hints then name only nets of our own cells, which an extracted cell keeps.
KIT_INTERNAL = re.compile(r"\.x0\.[^.]+$|#")
OUTPUTS = ("outp", "outn")
SUPPLY = "vdd"
INPUT = "cm"  # the ac bench's input common-mode source
BAND = "band"  # the ac bench's band line, 0 or vdd
INPUT_FRACTION = 0.55
LEAST_SPAN_V = 0.1
SUPPLY_RANGE_V = (1.62, 1.98)
LEAST_SHIFT_V = 0.05
SAME_SHIFT_V = 1e-3
# A shift term under this slope moves its hint by less than 1 mV over the 0.1 V range.
LEAST_SHIFT_SLOPE = 0.01
# A band term under this step moves its hint by less than 1 mV over the supply range.
LEAST_BAND_STEP_V = 1e-3
SAME_BAND = 0.01


class DumpError(Exception):
    pass


@dataclass(frozen=True)
class Dump:
    supply: float
    shift: float  # input level less 0.55 VDD
    band: float
    nodes: dict


def read_dump(path):
    """Return the supply, the input shift, the band and the hinted nodes of one dump."""
    nodes, supply, level_in, band_line = {}, None, None, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            name, equals, value = line.partition("=")
            if not equals:
                continue
            name = name.strip()
            wanted = name in (SUPPLY, INPUT, BAND) or name in OUTPUTS or (
                name.startswith("xcore.") and not CONTROL.match(name) and not KIT_INTERNAL.search(name))
            if not wanted:
                continue
            try:
                level = float(value)
            except ValueError:
                raise DumpError(f"{path}:{number}: not a number: {value.strip()}") from None
            if not math.isfinite(level):
                raise DumpError(f"{path}:{number}: not a finite voltage: {value.strip()}")
            if name == SUPPLY:
                supply = level
            elif name == INPUT:
                level_in = level
            elif name == BAND:
                band_line = level
            else:
                nodes[name] = level
    if supply is None:
        raise DumpError(f"{path}: no supply node {SUPPLY}")
    if level_in is None:
        raise DumpError(f"{path}: no input common-mode node {INPUT}")
    if band_line is None:
        raise DumpError(f"{path}: no band line {BAND}")
    if not any(name.startswith("xcore.") for name in nodes) or any(name not in nodes for name in OUTPUTS):
        raise DumpError(f"{path}: no node of xcore, or no {' or '.join(OUTPUTS)}")
    return Dump(supply, level_in - INPUT_FRACTION * supply, band_line / supply, nodes)


def check_pair(low, high, name):
    if high.supply - low.supply < LEAST_SPAN_V:
        raise DumpError(f"the {name}high dump's supply ({high.supply} V) must exceed the {name}low one's "
                        f"({low.supply} V) by {LEAST_SPAN_V} V")
    if abs(high.shift - low.shift) > SAME_SHIFT_V:
        raise DumpError(f"the {name}low and {name}high dumps must share one input level "
                        f"(shifts {low.shift:+.4f} V and {high.shift:+.4f} V)")


def planes_through(low, high, shifted, band_low, band_high):
    """Offset, supply slope and shift slope of every node in band 0, and the band-1 difference
    as a step and a supply slope, from the five dumps."""
    dumps = (("low", low, 0), ("high", high, 0), ("shifted", shifted, 0), ("band-1 low", band_low, 1),
             ("band-1 high", band_high, 1))
    if any(dump.nodes.keys() != low.nodes.keys() for _, dump, _ in dumps):
        raise DumpError("the dumps hold different nodes")
    for name, dump, band in dumps:
        if abs(dump.band - band) > SAME_BAND:
            raise DumpError(f"the {name} dump must be in band {band} (its band line is at {dump.band:.3f} VDD)")
    check_pair(low, high, "")
    check_pair(band_low, band_high, "band-1 ")
    span = high.supply - low.supply
    moved = shifted.shift - low.shift
    if abs(moved) < LEAST_SHIFT_V:
        raise DumpError(f"the shifted dump's input must differ from the others' by {LEAST_SHIFT_V} V "
                        f"(it differs by {moved:+.4f} V)")
    fits = {}
    for name, low_level in low.nodes.items():
        slope = (high.nodes[name] - low_level) / span
        base = low_level - slope * low.supply  # offset at the low dump's shift
        shift_slope = (shifted.nodes[name] - base - slope * shifted.supply) / moved
        offset = base - shift_slope * low.shift

        def difference(dump):
            return dump.nodes[name] - (offset + slope * dump.supply + shift_slope * dump.shift)

        band_slope = (difference(band_high) - difference(band_low)) / (band_high.supply - band_low.supply)
        band_step = difference(band_low) - band_slope * band_low.supply
        fits[name] = (offset, slope, shift_slope, band_step, band_slope)
    return fits


def nodeset_lines(fits, strip="", shift=True):
    lines = []
    for name in sorted(fits):
        offset, slope, shift_slope, band_step, band_slope = fits[name]
        node = name[len(strip):] if strip and name.startswith(strip) else name
        value = f"{offset:.4f}{slope:+.4f}*vdd"
        if shift and abs(shift_slope) >= LEAST_SHIFT_SLOPE:
            value += f"{shift_slope:+.4f}*vin_shift"
        if max(abs(band_step + band_slope * supply) for supply in SUPPLY_RANGE_V) >= LEAST_BAND_STEP_V:
            value += f"{band_step:+.4f}*band{band_slope:+.4f}*band*vdd"
        lines.append(f".nodeset v({node})={{{value}}}")
    return lines


HEADER = """\
* Generated by scripts/make_nodeset.py (make nodeset) from the ac bench's operating point at
* tt, code 0, with the supply at {low:g} V and {high:g} V, at {shifted:g} V with the input
* {moved:+g} V off 0.55 VDD, and in band 1 at {band_low:g} V and {band_high:g} V. Regenerate it
* rather than edit it. Every hint is a plane in the supply and the input level for each band,
* so no corner picks it. The band term needs its own supply slope, because some nodes follow
* the supply in one band only (the CMFB's band sink). The output buffers' outputs must be
* hinted too: left at 0 V, they keep Newton steps from converging wherever the other hints
* are not exact.
"""

BLOCK_NOTE = """\
* The benches that read these hints drive the blocks at 0.55 VDD, so the input term is left out.
* The deck must define band.
"""

CORE_NOTE = """\
* The deck must define band, and vin_shift, the input level less 0.55 VDD.
"""


def main(argv):
    if len(argv) != 8:
        sys.exit("usage: make_nodeset.py LOW HIGH SHIFTED BAND1_LOW BAND1_HIGH CORE_HINTS BLOCK_HINTS")
    try:
        low, high, shifted, band_low, band_high = (read_dump(path) for path in argv[1:6])
        fits = planes_through(low, high, shifted, band_low, band_high)
    except (OSError, DumpError) as error:
        sys.exit(f"make_nodeset: {error}")
    header = HEADER.format(low=low.supply, high=high.supply, shifted=shifted.supply,
                           moved=round(shifted.shift - low.shift, 4), band_low=band_low.supply,
                           band_high=band_high.supply)
    with open(argv[6], "w") as handle:
        handle.write(header + CORE_NOTE + "\n".join(nodeset_lines(fits)) + "\n")
    with open(argv[7], "w") as handle:
        handle.write(header + BLOCK_NOTE + "\n".join(nodeset_lines(fits, strip="xcore.", shift=False)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
