import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT))
from cells.netlists import PFET, copied  # noqa: E402
from out_buffer import build, read_netlist, rows  # noqa: E402
from rows import (CAPM, DEVICE_GAP, DIFF, MAX_ROW_WIDTH, MET2_LABEL, MET3, MET3_LABEL, POLY, VIA2,  # noqa: E402
                  footprint)

NETLIST = copied("out_buffer")
PORTS = ["vdd", "vss", "in", "out", "fb", "ntail", "en", "enb"]


@pytest.fixture(scope="module")
def cell():
    return read_netlist(NETLIST)


@pytest.fixture(scope="module")
def drawing(cell):
    return build(cell)


def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def region(drawing, layer):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*layer)))


def is_dummy(device):
    return len({device.source, device.gate, device.drain}) == 1


def centres(row):
    middles, x = [], 0.0
    for device in row:
        middles.append(x + footprint(device) / 2)
        x += footprint(device) + DEVICE_GAP
    return middles


# PARALLEL UNITS MERGED, AS LVS SEES THEM
def test_drawn_transistors_are_the_schematic_after_merging(cell):
    schematic, drawn = Counter(), Counter()
    for device in cell.devices.values():
        if device.model == PFET or device.model.startswith("sky130_fd_pr__nfet"):
            drain, gate, source, _ = device.nets
            schematic[device.model == PFET, frozenset((drain, source)), gate, device.length] += device.width
    for row in rows(cell):
        for device in row:
            if not is_dummy(device):
                drawn[device.pmos, frozenset((device.drain, device.source)), device.gate,
                      device.length] += device.width
    assert drawn.keys() == schematic.keys()
    for key, width in schematic.items():
        assert drawn[key] == pytest.approx(width)


def test_units_follow_the_schematic(cell):
    devices = [device for row in rows(cell) for device in row if not is_dummy(device)]
    tails = [device for device in devices if device.gate == "ntail" and device.drain == "ntl"]
    sinks = [device for device in devices if device.gate == "ntail" and device.drain == "out"]
    assert len(tails) == 6 and len(sinks) == 24
    assert {(device.width, device.length) for device in tails + sinks} == {(1, 8)}
    inputs = [device for device in devices if device.gate in ("in", "fb")]
    assert Counter(device.gate for device in inputs) == {"in": 2, "fb": 2}
    assert {(device.width, device.length) for device in inputs} == {(2, 2)}
    stage = [device for device in devices if device.pmos and device.gate == "nm"]
    stage += [device for device in devices if device.pmos and device.gate == "n1"]
    assert Counter(device.drain for device in stage) == {"nm": 2, "n1": 2, "out": 16}
    assert {(device.width, device.length) for device in stage} == {(4, 1)}


# Each group has the same mean x on every row that holds it, so tail and sink, the two sides of
# the pair and the mirror with its output stage share one centre.
GROUPS = [("ntail", "ntl"), ("ntail", "out"), ("in", "n1"), ("fb", "nm"), ("nm", "nm"), ("nm", "n1"),
          ("n1", "out")]


def test_matched_groups_share_one_centre(cell):
    for row in rows(cell):
        places = {group: [x for device, x in zip(row, centres(row))
                          if (device.gate, device.drain) == group and not is_dummy(device)]
                  for group in GROUPS}
        means = [sum(xs) / len(xs) for xs in places.values() if xs]
        assert means
        assert max(means) - min(means) < 1e-9


def test_rows_fit_and_end_in_dummies(cell):
    for row in rows(cell):
        assert sum(footprint(device) for device in row) + DEVICE_GAP * (len(row) - 1) <= MAX_ROW_WIDTH
        matched = [index for index, device in enumerate(row) if device.gate in ("ntail", "in", "fb", "nm", "n1")]
        assert is_dummy(row[min(matched) - 1]) and is_dummy(row[max(matched) + 1])
    pair = [device.gate for device in rows(cell)[-2] if device.gate in ("in", "fb")]
    assert pair == ["in", "fb", "fb", "in"]


def test_every_transistor_is_drawn_and_every_port_labelled(cell, drawing):
    gates = region(drawing, POLY) & region(drawing, DIFF)
    assert gates.merged().count() == sum(len(row) for row in rows(cell))
    assert sorted(shape.text.string for shape in shapes(drawing, MET3_LABEL)) == sorted(PORTS)
    assert {"n1", "nm", "ntl"} <= {shape.text.string for shape in shapes(drawing, MET2_LABEL)}


def test_miller_capacitor_is_drawn_to_its_size(cell, drawing):
    capacitor = cell.devices["xcc"]
    plates = shapes(drawing, CAPM)
    assert len(plates) == 1
    assert (plates[0].dbox.width(), plates[0].dbox.height()) == pytest.approx((capacitor.width, capacitor.length))
    plate = region(drawing, CAPM)
    metal3 = region(drawing, MET3).merged()
    assert metal3.interacting(plate).count() == 1
    assert (plate - metal3).is_empty()
    assert region(drawing, VIA2).interacting(plate).is_empty()


def test_a_device_the_layout_does_not_know_is_refused():
    extra = NETLIST.replace(".ends out_buffer", "xmextra out en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                            ".ends out_buffer")
    with pytest.raises(ValueError, match="unread"):
        rows(read_netlist(extra))


def test_an_output_stage_of_no_whole_units_is_refused():
    odd = NETLIST.replace("pfet_01v8 w=64 l=1", "pfet_01v8 w=62 l=1")
    with pytest.raises(ValueError, match="xm5"):
        rows(read_netlist(odd))


def test_wire_loads_are_refused():
    with pytest.raises(ValueError, match="unread line"):
        read_netlist((ROOT / "cells" / "out_buffer.spice").read_text())


def test_script_writes_its_cell(tmp_path):
    target = tmp_path / "layout" / "out_buffer.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "out_buffer.py"), str(target)], check=True)
    layout = db.Layout()
    layout.read(str(target))
    assert layout.top_cell().name == "out_buffer"
