import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT))
from cells.netlists import copied  # noqa: E402
from rows import (CAPM, DEVICE_GAP, DIFF, MET3, MET3_LABEL, POLY, POLY_RESISTOR, VIA2, Mos, Resistor,  # noqa: E402
                  footprint)
from vcm_gen import Capacitor, build, divider, read_cell, rows  # noqa: E402

NETLIST = copied("vcm_gen")
PORTS = ["vdd", "vss", "en", "enb", "vcm"]


@pytest.fixture(scope="module")
def cell():
    return read_cell(NETLIST)


@pytest.fixture(scope="module")
def drawing():
    return build()


def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def region(drawing, layer):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*layer)))


def is_dummy(device):
    ends = (device.bottom, device.top) if isinstance(device, Resistor) else (device.source, device.gate, device.drain)
    return set(ends) == {"vss"} or set(ends) == {"vdd"}


def key(device):
    if isinstance(device, Resistor):
        return "res", frozenset((device.bottom, device.top)), device.length
    return device.pmos, frozenset((device.source, device.drain)), device.gate, device.width, device.length


# EVERY DEVICE AS THE LVS SCHEMATIC HAS IT
def test_every_schematic_device_is_drawn_once_at_its_size(cell):
    ports, devices = cell
    assert ports == PORTS
    assert len(devices) == 23  # 20 divider units, two switches and the MIM
    placed = [device for row in rows(devices) for device in row if not is_dummy(device)]
    schematic = [device for device in devices.values() if not isinstance(device, Capacitor)]
    assert Counter(key(device) for device in placed) == Counter(key(device) for device in schematic)
    assert {(device.width, device.length) for device in placed if isinstance(device, Mos)} == {(1, 1), (2, 1)}


def test_divider_is_nine_units_over_eleven(cell):
    _, devices = cell
    upper, lower = divider(devices)
    assert len(upper) == 9 and len(lower) == 11
    assert devices[upper[0]].bottom == "ntop" and devices[lower[-1]].top == "vss"


# INTERLEAVED DIVIDER
def test_both_halves_of_the_divider_share_one_centre(cell):
    _, devices = cell
    upper, lower = ({key(devices[name]) for name in half} for half in divider(devices))
    row = rows(devices)[0]
    assert all(isinstance(device, Resistor) for device in row)
    assert is_dummy(row[0]) and is_dummy(row[-1])
    middles, x = [], 0.0
    for device in row:
        middles.append(x + footprint(device) / 2)
        x += footprint(device) + DEVICE_GAP
    centre = (middles[0] + middles[-1]) / 2
    for half, count in ((upper, 9), (lower, 11)):
        places = [middle for device, middle in zip(row, middles) if key(device) in half]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)

    # no more than two units of one half side by side
    marks = "".join("D" if is_dummy(device) else "T" if key(device) in upper else "B" for device in row)
    assert "TTT" not in marks and "BBB" not in marks


def test_each_link_of_the_divider_stays_in_one_channel(cell):
    _, devices = cell
    row = rows(devices)[0]
    below = {device.bottom for device in row if not is_dummy(device)}
    above = {device.top for device in row if not is_dummy(device)}
    assert not below & above


# DRAWING
def test_every_device_is_drawn_and_every_port_labelled(cell, drawing):
    device_rows = rows(cell[1])
    resistors = [device for row in device_rows for device in row if isinstance(device, Resistor)]
    bodies = [round(shape.dbox.height(), 3) for shape in shapes(drawing, POLY_RESISTOR)]
    assert sorted(bodies) == [device.length for device in resistors]
    assert len(bodies) == 23
    gates = region(drawing, POLY) & region(drawing, DIFF)
    assert gates.merged().count() == 2
    assert sorted(shape.text.string for shape in shapes(drawing, MET3_LABEL)) == sorted(PORTS)


def test_decoupling_capacitor_is_drawn_to_its_size(cell, drawing):
    capacitor = cell[1]["xcdec"]
    plates = shapes(drawing, CAPM)
    assert len(plates) == 1
    assert (plates[0].dbox.width(), plates[0].dbox.height()) == pytest.approx((capacitor.width, capacitor.length))
    plate = region(drawing, CAPM)
    assert (plate - region(drawing, MET3).merged()).is_empty()
    assert region(drawing, VIA2).interacting(plate).is_empty()


# REFUSED SCHEMATICS
def edited(old, new):
    assert old in NETLIST
    return NETLIST.replace(old, new, 1)


GARBLED = {
    "unit left out": ("xrb4 nb3 nb4 vss sky130_fd_pr__res_xhigh_po_0p35 l=20", "* xrb4"),
    "device added": (".ends vcm_gen", "xmextra vcm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends vcm_gen"),
    "unknown model": ("xmgnd vcm enb vss vss sky130_fd_pr__nfet_01v8 ", "xmgnd vcm enb vss vss sky130_fd_pr__nfet_01v8_lvt "),
    "ratio changed": ("xrt9 nt8 vcm vss", "xrt9 nt8 nb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20\nxrb0 nb0 vcm vss"),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_schematic_is_refused(change):
    with pytest.raises(ValueError):
        build(edited(*change))


def test_wire_loads_are_refused():
    with pytest.raises(ValueError, match="unread line"):
        read_cell((ROOT / "cells" / "vcm_gen.spice").read_text())


def test_script_writes_its_cell(tmp_path):
    target = tmp_path / "layout" / "vcm_gen.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "vcm_gen.py"), str(target)], check=True)
    layout = db.Layout()
    layout.read(str(target))
    assert layout.top_cell().name == "vcm_gen"
