import os
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import bias_gen  # noqa: E402
from rows import DEVICE_GAP, DIFF, MET2_LABEL, MET3_LABEL, POLY, POLY_RESISTOR, Resistor, footprint  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "cells", "bias_gen.spice")
DRAWN_SCHEMATIC = os.path.join(ROOT, "cells", "drawn", "bias_gen.spice")
PORTS = ["vdd", "vss", "iref", "en", "enb", "ntail", "pcas", "ndeg", "band0"]


def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def is_dummy(device):
    ends = (device.bottom, device.top) if isinstance(device, Resistor) else \
        (device.source, device.gate, device.drain)
    return len(set(ends)) == 1 and ends[0] in ("vss", "vdd")


def device_rows():
    with open(SCHEMATIC) as handle:
        return bias_gen.rows(bias_gen.read_cell(handle.read())[1])


# EVERY UNIT AS THE LVS SCHEMATIC HAS IT
def schematic_units():
    units = Counter()
    with open(DRAWN_SCHEMATIC) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if not words or not words[0].startswith("x"):
                continue
            values = dict(word.split("=") for word in words if "=" in word)
            if words[4].startswith("sky130_fd_pr__res_xhigh_po"):
                units["res", frozenset(words[1:3]), float(values["l"])] += 1
                continue
            drain, gate, source, _, model = words[1:6]
            units[model.endswith("pfet_01v8"), frozenset((drain, source)), gate,
                  float(values["w"]), float(values["l"])] += 1
    return units


def drawn_units():
    units = Counter()
    for row in device_rows():
        for device in row:
            if is_dummy(device):
                continue
            if isinstance(device, Resistor):
                units["res", frozenset((device.bottom, device.top)), device.length] += 1
            else:
                units[device.pmos, frozenset((device.source, device.drain)), device.gate,
                      device.width, device.length] += 1
    return units


def test_every_schematic_unit_is_drawn_once_at_its_size():
    schematic = schematic_units()
    assert sum(schematic.values()) == 45  # 29 transistors and 16 resistor units
    assert drawn_units() == schematic


def test_matched_rows_end_in_dummies_and_the_chain_lies_under_its_tails():
    first, tails, reference, mirror, replica = device_rows()
    assert all(isinstance(device, Resistor) for device in first)
    assert is_dummy(first[0]) and is_dummy(first[-1]) and sum(not is_dummy(device) for device in first) == 16
    for row, gate, count in ((tails, "ndeg", 2), (reference, None, 8), (mirror, "pmir", 3), (replica, "pcas", 2)):
        assert is_dummy(row[0]) and is_dummy(row[count + 1])
        assert all(not is_dummy(device) for device in row[1:count + 1])
        if gate:
            assert {device.gate for device in row[1:count + 1]} == {gate}
    assert not any(isinstance(device, Resistor) for row in (tails, reference, mirror, replica) for device in row)


def test_mirror_units_sit_at_the_centre_of_the_reference_diode():
    reference = device_rows()[2]
    middles, x = [], 0.0
    for device in reference:
        middles.append(x + footprint(device) / 2)
        x += footprint(device) + DEVICE_GAP
    diode = [middle for device, middle in zip(reference, middles) if device.gate == "iref"]
    mirror = [middle for device, middle in zip(reference, middles) if device.gate == "ntail"]
    assert len(diode) == 6 and len(mirror) == 2
    assert sum(diode) / 6 == pytest.approx(sum(mirror) / 2)


def test_drawing_holds_every_unit_and_labels_every_port():
    drawing = bias_gen.build()
    rows = device_rows()
    resistors = [device for row in rows for device in row if isinstance(device, Resistor)]
    bodies = [round(shape.dbox.height(), 3) for shape in shapes(drawing, POLY_RESISTOR)]
    assert sorted(bodies) == sorted(device.length for device in resistors)
    gates = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*POLY))) & \
        db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*DIFF)))
    assert gates.merged().count() == sum(len(row) for row in rows) - len(resistors)
    labels = [shape.text.string for shape in shapes(drawing, MET3_LABEL)]
    assert sorted(labels) == sorted(PORTS)
    inner = {shape.text.string for shape in shapes(drawing, MET2_LABEL)}
    assert {"sdeg", "rdeg8", "ndsw", "pmir", "pdio2", "ncopy", "nrep", "nrs", "ncas"} <= inner


def test_ports_follow_the_schematic():
    with open(SCHEMATIC) as handle:
        ports, _ = bias_gen.read_cell(handle.read())
    assert ports == PORTS


def edited(old, new):
    with open(SCHEMATIC) as handle:
        text = handle.read()
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "unit left out": ("xmref6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8", "* xmref6"),
    "unit added": (".ends bias_gen", "xmref7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8\n.ends bias_gen"),
    "unknown model": ("xmsnk pcas ntail vss vss sky130_fd_pr__nfet_01v8 ",
                      "xmsnk pcas ntail vss vss sky130_fd_pr__nfet_01v8_lvt "),
    "body off its rail": ("xmtgp iref enb ntail vdd", "xmtgp iref enb ntail ntail"),
    "no length": ("xrdeg3 rdeg2 rdeg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10",
                  "xrdeg3 rdeg2 rdeg3 vss sky130_fd_pr__res_xhigh_po_0p35"),
    "no wire loads": ("* WIRE LOADS", "* LOADS"),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_schematic_is_refused(change):
    with pytest.raises(ValueError):
        bias_gen.build(edited(*change))


def test_resized_unit_is_drawn_at_its_new_size():
    drawing = bias_gen.build(edited("xrdeg3 rdeg2 rdeg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10",
                                    "xrdeg3 rdeg2 rdeg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=12"))
    bodies = sorted(round(shape.dbox.height(), 3) for shape in shapes(drawing, POLY_RESISTOR))
    assert bodies == [10] * 17 + [12]


def test_script_writes_its_cell(tmp_path):
    target = tmp_path / "layout" / "bias_gen.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "bias_gen.py"), str(target)], check=True)
    layout = db.Layout()
    layout.read(str(target))
    assert layout.top_cell().name == "bias_gen"
