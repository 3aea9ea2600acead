from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

GENERATED = "* Typed out by cells/netlists.py, which is the file to edit."
COPIED = "* Copied by cells/netlists.py from cells/{name}.spice, the file to edit, less its wire loads."
COPIED_LEVELS = ("* Copied by cells/netlists.py from spice/squelch_core.spice and spice/biquad.spice, the files "
                 "to edit, less their wire loads.")
LEVELS = HERE.parent / "spice"

UNIT_RES_L = 27      # 200 kOhm at tt
TAIL_RES_L = 10      # 74 kOhm at tt, about 0.1 V under 16 tail units
TAIL_REFERENCE_UNITS = 16  # tail units over one TAIL_RES_L unit
SWITCH_UNITS = 8     # band switch units across one unit of a bypassed segment
TRIM_CU_SIDE = 13.67  # Cu, um
TRIM_C0_SIDE = 68.43  # C0 less the node parasitics, two Cu below the first 71.16 um (dw 0.15 um), um
INPUT_WIDTH_PER_TAIL_UNIT = 2.5  # um, the common input density of gm_q and gm_cmfb
NOMINAL_TAIL_DROP = 0.533  # V, I R of every pair whose tail scales as 1/R
NOMINAL_UNIT_PRODUCT = 32  # R_u times tail units a side that gives that drop


# Two tail units of W=1 L=16 carry what one W=1 L=8 reference unit of bias_gen carries
# (1/6 uA, within 2% at every corner), with four times its gate area.
@dataclass(frozen=True)
class Sizes:  # widths and lengths in um
    tail_units: int  # a side
    load_units: int  # a side, one per 1/6 uA
    resistor_units: int
    input_width: float
    input_length: float = 4
    input_model: str = NFET
    tail_width: float = 1
    tail_length: float = 16
    load_width: float = 1
    load_length: float = 20
    cascode_width: float = 2
    cascode_length: float = 1
    resistor_length: float = UNIT_RES_L
    tail_gate: str = "ntail"
    tail_resistor: bool = False  # TAIL_RES_L units under each side's tails

    # CMFB, gm_cmfb only
    sense_width: float = 8
    sense_length: float = 2
    cmfb_tail_units: int = 6  # a side
    fold_width: float = 10
    fold_length: float = 2
    diode_units: int = 6
    sink_units: int = 18
    band_sink_units: int = 6  # off in band 1


# gm_in's pair is six times as wide for its current as the others, so that its source node
# clears the tails with the input 0.1 V below 0.55 VDD at ss_cold.
GM_IN = Sizes(tail_units=16, load_units=8, resistor_units=2, input_width=240,
              input_model=NFET_LVT, tail_gate="ndeg", tail_resistor=True)
# gm_q's 18 R_u take back the damping that the integrating nodes' output conductance adds
# (about 11 %), for a Q of 2.
GM_Q = Sizes(tail_units=2, load_units=1, resistor_units=18, input_width=5,
             input_model=NFET_LVT, tail_gate="ndeg", tail_resistor=True)
GM_CMFB = Sizes(tail_units=4, load_units=2, resistor_units=8, input_width=10,
                input_model=NFET_LVT, tail_gate="ndeg", tail_resistor=True)


def unit_count(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def mos(name, drain, gate, source, body, model, width, length, note=""):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return line + (f" ; {note}" if note else "")


def units(prefix, count, drain, gate, source, body, model, width, length, note):
    return [mos(f"{prefix}{index}", drain, gate, source, body, model, width, length,
                note if index == 0 else "")
            for index in range(count)]


def degeneration_nodes(count):
    """The whole chain of band 1 from sp to sn, with dp and dn at the ends of band 0's chain."""
    half = count // 2
    return (["sp"] + [f"bp{index}" for index in range(1, half)] + ["dp"]
            + [f"r{index}" for index in range(1, count)] + ["dn"]
            + [f"bn{index}" for index in range(half - 1, 0, -1)] + ["sn"])


def resistor_chain(count, length, note):
    """The chain between the band-1 segments, dp to dn."""
    nodes = ["dp"] + [f"r{index}" for index in range(1, count)] + ["dn"]
    lines = []
    for index in range(count):
        line = f"xr{index + 1} {nodes[index]} {nodes[index + 1]} vss {RES} l={length:g}"
        lines.append(line + (f" ; {note}" if index == 0 else ""))
    return lines, nodes[count // 2]


def band_segment(side, count, length):
    """Half the chain again between a source node and the chain, bypassed in band 0."""
    source, end = f"s{side}", f"d{side}"
    nodes = [source] + [f"b{side}{index}" for index in range(1, count)] + [end]
    lines = [f"xrb{side}{index + 1} {nodes[index]} {nodes[index + 1]} vss {RES} l={length:g}"
             for index in range(count)]
    lines[0] += f" ; {unit_count(count, 'unit')} a side, R/2 again in band 1, the degeneration's own unit"
    return lines


def tail_chain(side, tail_units):
    """Nodes of one side's tail resistor chain in band 1, from the tail sources down to vss.

    The lower half is the band-1 segment, bypassed in band 0 at the node returned second."""
    count = TAIL_REFERENCE_UNITS // tail_units
    nodes = [f"t{side}"] + [f"t{side}{index}" for index in range(1, 2 * count)] + ["vss"]
    return nodes, nodes[count]


def band_switch_count(segment_units):
    """Switch units across a band-1 segment. One at least, or a 9-unit segment would get none."""
    return max(1, SWITCH_UNITS // segment_units)


def switch_share(sizes):
    """On-resistance of one side's band switches in percent of R at ss_cold, 0.16 % at 8 R_u a unit."""
    return 0.16 * 2 * SWITCH_UNITS / (band_switch_count(sizes.resistor_units // 2) * sizes.resistor_units)


def switch_units(prefix, count, drain, source, note):
    return units(prefix, band_switch_count(count), drain, "band0", source, "vss", NFET, 1, 0.5, note)


def tail_note(sizes):
    tail_units, resistor_units = sizes.tail_units, sizes.resistor_units
    note = (f"{unit_count(tail_units, 'tail unit')} a side, the current of "
            f"{unit_count(tail_units // 2, 'reference unit')} for {resistor_units} R_u, so that ")
    drop = NOMINAL_TAIL_DROP * resistor_units * tail_units / NOMINAL_UNIT_PRODUCT
    if abs(drop - NOMINAL_TAIL_DROP) < 0.01:
        note += "I R stays near 0.53 V"
    else:
        note += (f"I R is {drop:.2f} V. A 1/R tail has no whole-unit form here, and the larger I R only "
                 "lowers the 2/gm share of this pair a little, which the Q target absorbs")
    return note + ". Long units halve the current mismatch, which sets the LP offset"


def input_note(sizes):
    if sizes.input_model == NFET_LVT and sizes.tail_resistor:
        return "low threshold lifts the source node about 0.1 V, the drop of the tail resistors"
    if sizes.input_model == NFET_LVT:
        return ("low threshold lifts the source node about 0.1 V above the tails, "
                "which the LP offset takes back from gm_fb at ss_cold")
    return "weak inversion keeps Vgs low for the tails at ss_cold"


def density_note(sizes):
    ratio = sizes.input_width / (INPUT_WIDTH_PER_TAIL_UNIT * sizes.tail_units)
    if ratio == 1:
        return "the common current density of the signal pairs"
    return (f"{ratio:g} times the common width per unit of current, for tail margin "
            "at the low end of the input common mode")


def transconductor(name, ports, sizes, extra=()):
    tail_units, load_units = sizes.tail_units, sizes.load_units
    resistor_units = sizes.resistor_units
    lines = [GENERATED, f".subckt {name} {ports}", "", "* INPUT PAIR"]
    lines.append(mos("xinp", "outn", "inp", "sp", "vss", sizes.input_model, sizes.input_width,
                     sizes.input_length, input_note(sizes)))
    lines.append(mos("xinn", "outp", "inn", "sn", "vss", sizes.input_model, sizes.input_width,
                     sizes.input_length, density_note(sizes)))

    # Narrow devices of the kit carry a different current per um than wide ones,
    # so every current source and load is built from repeated unit devices.
    lines += ["", "* SPLIT TAILS"]
    gate = sizes.tail_gate
    source_p, source_n = ("tp", "tn") if sizes.tail_resistor else ("vss", "vss")
    lines += units("xtailp", tail_units, "sp", gate, source_p, "vss", NFET,
                   sizes.tail_width, sizes.tail_length,
                   tail_note(sizes))
    lines += units("xtailn", tail_units, "sn", gate, source_n, "vss", NFET,
                   sizes.tail_width, sizes.tail_length, "")

    # The degenerated reference of bias_gen drives ndeg, so the tails keep their current
    # while their noise current is divided by about 1 + gm Rs.
    if sizes.tail_resistor:
        lines += ["", "* TAIL DEGENERATION"]
        count = TAIL_REFERENCE_UNITS // sizes.tail_units
        for side in "pn":
            chain, bypass = tail_chain(side, sizes.tail_units)
            for index, (top, bottom) in enumerate(zip(chain, chain[1:])):
                line = f"xrt{side}{index + 1} {top} {bottom} vss {RES} l={TAIL_RES_L:g}"
                if side == "p" and index == 0:
                    line += (f" ; {unit_count(count, 'unit')} a side in band 0 and twice that in "
                             "band 1, so that every tail unit sits over the same resistance as in "
                             "the ndeg reference")
                lines.append(line)
            lines += units(f"xbt{side}", max(1, SWITCH_UNITS // count), bypass, "band0", "vss", "vss",
                           NFET, 1, 0.5,
                           "shorts the lower half in band 0, long against leakage at 85 C"
                           if side == "p" else "")

    lines += ["", "* DEGENERATION"]
    chain = resistor_chain(resistor_units, sizes.resistor_length, f"{resistor_units} R_u in series")[0]
    lines += chain

    # Each segment doubles the chain in band 1 and its switch shorts it in band 0. The
    # switch units go as 1/R, so that R_on/R is the same small share in every transconductor.
    lines += ["", "* BAND-1 SEGMENTS"]
    half = resistor_units // 2
    for side in "pn":
        lines += band_segment(side, half, sizes.resistor_length)
        lines += switch_units(f"xbs{side}", half, f"s{side}", f"d{side}",
                              f"{unit_count(band_switch_count(half), 'switch unit')} across {half} R_u, "
                              f"each side's about {switch_share(sizes):.2f} % of R in band 0 at ss_cold"
                              if side == "p" else "")

    # The loads are as long as the kit allows. A lower gm at the same current gives less
    # noise current, and the pcas replica of bias_gen is lengthened with them.
    lines += ["", "* CASCODED LOADS"]
    lines += units("xloadp", load_units, "cp", "cml", "vdd", "vdd", PFET,
                   sizes.load_width, sizes.load_length,
                   f"{unit_count(load_units, 'load unit')}, one per 1/6 uA of tail, long for a low gm")
    lines += units("xloadn", load_units, "cn", "cml", "vdd", "vdd", PFET,
                   sizes.load_width, sizes.load_length, "")
    lines += units("xcasp", load_units, "outp", "pcas", "cp", "vdd", PFET,
                   sizes.cascode_width, sizes.cascode_length,
                   f"{unit_count(load_units, 'cascode unit')}, one per load unit")
    lines += units("xcasn", load_units, "outn", "pcas", "cn", "vdd", PFET,
                   sizes.cascode_width, sizes.cascode_length, "")

    lines += list(extra)

    lines += ["", "* POWER-DOWN"]
    lines.append(mos("xpdcp", "cp", "enb", "vss", "vss", NFET, 1, 0.5, "cascode sources"))
    lines.append(mos("xpdcn", "cn", "enb", "vss", "vss", NFET, 1, 0.5))

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cmfb_lines(sizes):
    lines = ["", "* CMFB SENSE PAIRS",
             "* The sense gates have their own ports, tied to the outputs one level up, so that a",
             "* bench can open the common-mode loop there."]
    width, length = sizes.sense_width, sizes.sense_length
    lines.append(mos("xsensep", "fold", "sensep", "ca", "vss", NFET, width, length,
                     "senses outp against vcm. Wide for a low Vgs, which lifts ca for its tail at ss_cold"))
    lines.append(mos("xrefp", "vdd", "vcm", "ca", "vss", NFET, width, length))
    lines.append(mos("xsensen", "fold", "sensen", "cb", "vss", NFET, width, length,
                     "senses outn against vcm"))
    lines.append(mos("xrefn", "vdd", "vcm", "cb", "vss", NFET, width, length))
    lines += units("xtaila", sizes.cmfb_tail_units, "ca", "ntail", "vss", "vss", NFET,
                   sizes.tail_width, sizes.tail_length,
                   f"{unit_count(sizes.cmfb_tail_units, 'tail unit')}, 0.5 uA")
    lines += units("xtailb", sizes.cmfb_tail_units, "cb", "ntail", "vss", "vss", NFET,
                   sizes.tail_width, sizes.tail_length, "")

    lines += ["", "* FOLD INTO CML",
              "* A diode fed straight from the sense pairs would hold their drains at cml, which is",
              "* 0.34 V at ss_cold. The sensed current is mirrored and taken from a fixed sink instead,",
              "* so a rising common mode raises cml and turns the loads down."]
    lines.append(mos("xfold", "fold", "fold", "vdd", "vdd", PFET, sizes.fold_width, sizes.fold_length,
                     "wide so the sense drains sit high"))
    lines.append(mos("xmirror", "cml", "fold", "vdd", "vdd", PFET, sizes.fold_width, sizes.fold_length))
    lines += units("xdiode", sizes.diode_units, "cml", "cml", "vdd", "vdd", PFET,
                   sizes.load_width, sizes.load_length,
                   f"{unit_count(sizes.diode_units, 'load unit')}, 1 uA")
    # The diode carries the sink less the fold current. Band 1 halves every load unit's
    # current, so a third of the sink is switched off to halve the diode's share with it.
    fixed = sizes.sink_units - sizes.band_sink_units
    lines += units("xsink", fixed, "sink", "ntail", "vss", "vss", NFET,
                   sizes.tail_width, sizes.tail_length,
                   f"{unit_count(fixed, 'tail unit')}, 1 uA in both bands")
    lines += units("xsinkb", sizes.band_sink_units, "sinkb", "ntail", "vss", "vss", NFET,
                   sizes.tail_width, sizes.tail_length,
                   f"{unit_count(sizes.band_sink_units, 'tail unit')}, 0.5 uA in band 0 only")
    lines.append(mos("xsinkband", "sink", "band0", "sinkb", "vss", NFET, 1, 0.5,
                     "in the drain, so the units' own current is untouched"))
    lines.append(mos("xsinkswitch", "cml", "en", "sink", "vss", NFET, 2, 0.5,
                     "opens the sink in power-down"))

    lines += ["", "* CMFB POWER-DOWN"]
    lines.append(mos("xpdcml", "cml", "en", "vdd", "vdd", PFET, 1, 0.5, "loads off"))
    lines.append(mos("xpdfold", "fold", "en", "vdd", "vdd", PFET, 1, 0.5))
    return lines


def trim_array():
    ports = "vdd vss np nn vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4"
    lines = [GENERATED, f".subckt trim_array {ports}", "", "* FIXED CAPACITORS"]
    lines.append(f"xc0p np vss {MIM} w={TRIM_C0_SIDE} l={TRIM_C0_SIDE} ; C0 less the node parasitics, "
                 "with ss_cold near code 1 and ff_hot near code 29, and the array's own largest step under 4 %")
    lines.append(f"xc0n nn vss {MIM} w={TRIM_C0_SIDE} l={TRIM_C0_SIDE}")
    for side in "pn":
        node = "n" + side
        lines += ["", f"* UNIT CAPACITORS, {node.upper()}"]
        for bit in range(5):
            for index in range(2 ** bit):
                note = (" ; Cu, about 0.037 of C0 with the node parasitics counted: 2.1:1 of span"
                        if bit == 0 and side == "p" else "")
                lines.append(f"xcu{side}{bit}_{index} u{side}{bit} vss {MIM} "
                             f"w={TRIM_CU_SIDE} l={TRIM_CU_SIDE}{note}")
        lines += ["", f"* SELECT AND PARK SWITCHES, {node.upper()}"]
        for bit in range(5):
            count = 2 ** bit
            first = bit == 0 and side == "p"
            plate = f"u{side}{bit}"
            lines.append(mos(f"xsn{side}{bit}", plate, f"t{bit}", node, "vss", NFET, 2 * count, 0.15,
                             "2 um a unit keeps the unit RC near 0.06 us at ss_cold" if first else ""))
            lines.append(mos(f"xsp{side}{bit}", plate, f"tb{bit}", node, "vdd", PFET, 4 * count, 0.15,
                             "PMOS twice as wide for a flat on-resistance across the swing"
                             if first else ""))
            lines.append(mos(f"xkn{side}{bit}", plate, f"tb{bit}", "vcm", "vss", NFET, 1, 0.15,
                             "parking holds DC only" if first else ""))
            lines.append(mos(f"xkp{side}{bit}", plate, f"t{bit}", "vcm", "vdd", PFET, 2, 0.15))
    lines += ["", "* HOLD SWITCH"]
    lines.append(mos("xholdn", "np", "hold", "nn", "vss", NFET, 2, 0.15,
                     "shorts the node pair in the bias phase; minimum length for a low on-resistance"))
    lines.append(mos("xholdp", "np", "holdb", "nn", "vdd", PFET, 4, 0.15))
    lines += ["", "* POWER-DOWN"]
    lines.append(mos("xpdp", "np", "enb", "vss", "vss", NFET, 1, 0.5, "long channel for low leakage"))
    lines.append(mos("xpdn", "nn", "enb", "vss", "vss", NFET, 1, 0.5))
    lines.append(".ends trim_array")
    return "\n".join(lines) + "\n"


def without_wire_loads(text):
    """A hand-written cell less its WIRE LOADS section and the blank line above it."""
    lines = text.splitlines()
    try:
        start = lines.index("* WIRE LOADS")
        end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    except (ValueError, StopIteration):
        raise ValueError("the cell has no WIRE LOADS section before its .ends") from None
    loads = lines[start + 1:end]
    if not all(line.startswith(("cw_", "*")) for line in loads):
        raise ValueError("the WIRE LOADS section holds more than cw_ capacitors")
    if start > 0 and not lines[start - 1].strip():
        start -= 1
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def copied(name):
    return COPIED.format(name=name) + "\n" + without_wire_loads((HERE / f"{name}.spice").read_text())


def copied_levels():
    """The macro and its biquad, less the wire loads that the drawn macro's own wiring replaces."""
    return "\n".join([COPIED_LEVELS] + [without_wire_loads((LEVELS / f"{name}.spice").read_text())
                                         for name in ("squelch_core", "biquad")])


def transconductor_ports(sizes):
    return f"vdd vss inp inn outp outn {sizes.tail_gate} pcas cml enb band0"


def main(folder=HERE):
    cmfb_ports = "vdd vss inp inn outp outn sensep sensen ntail ndeg pcas vcm cml en enb band0"
    netlists = {
        "gm_in": transconductor("gm_in", transconductor_ports(GM_IN), GM_IN),
        "gm_q": transconductor("gm_q", transconductor_ports(GM_Q), GM_Q),
        "gm_cmfb": transconductor("gm_cmfb", cmfb_ports, GM_CMFB, cmfb_lines(GM_CMFB)),
        "trim_array": trim_array(),
        "drawn/bias_gen": copied("bias_gen"),
        "drawn/out_buffer": copied("out_buffer"),
        "drawn/vcm_gen": copied("vcm_gen"),
    }
    netlists["drawn/squelch_core"] = copied_levels()

    # The main configuration simulates bias_gen, vcm_gen and the output buffer from their schematics,
    # wire loads included, until it takes their layouts. Their own configurations match the layouts
    # against these copies without the loads, since signoff's LVS refuses ideal elements.
    (Path(folder) / "drawn").mkdir(exist_ok=True)
    for name, text in netlists.items():
        (Path(folder) / f"{name}.spice").write_text(text)


if __name__ == "__main__":
    main()
