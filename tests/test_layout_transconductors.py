import os
import subprocess
import sys
from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import gm_in  # noqa: E402
import gm_q  # noqa: E402
from rows import (DEVICE_GAP, DIFF, INPUT_UNIT_MAX, MAX_ROW_WIDTH, MET2_LABEL, MET3_LABEL, POLY,  # noqa: E402
                  POLY_RESISTOR, Resistor, footprint, transconductor_rows)

sys.path.insert(0, ROOT)
from cells.netlists import GM_IN, GM_Q, NFET_LVT, PFET, transconductor, transconductor_ports  # noqa: E402

BLOCKS = [("gm_in", gm_in, GM_IN), ("gm_q", gm_q, GM_Q)]
NAMES = [name for name, _, _ in BLOCKS]


def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def is_dummy(device):
    ends = (device.bottom, device.top) if isinstance(device, Resistor) else \
        (device.source, device.gate, device.drain)
    return len(set(ends)) == 1 and ends[0] in ("vss", "vdd")


# PARALLEL UNITS MERGED, AS LVS SEES THEM
def schematic_devices(name, sizes):
    text = transconductor(name, transconductor_ports(sizes), sizes)
    transistors, resistors = Counter(), Counter()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        if words[4].startswith("sky130_fd_pr__res_xhigh_po"):
            resistors[frozenset(words[1:3]), float(values["l"])] += 1
            continue
        drain, gate, source, _, model = words[1:6]
        key = (model == PFET, model == NFET_LVT, frozenset((drain, source)), gate, float(values["l"]))
        transistors[key] += float(values["w"])
    return transistors, resistors


def drawn_devices(sizes):
    transistors, resistors = Counter(), Counter()
    for row in transconductor_rows(sizes):
        for device in row:
            if is_dummy(device):
                continue
            if isinstance(device, Resistor):
                resistors[frozenset((device.bottom, device.top)), device.length] += 1
            else:
                key = (device.pmos, device.lvt, frozenset((device.source, device.drain)), device.gate,
                       device.length)
                transistors[key] += device.width
    return transistors, resistors


@pytest.mark.parametrize("name, module, sizes", BLOCKS, ids=NAMES)
def test_drawn_devices_are_the_schematic_after_merging(name, module, sizes):
    schematic, drawn = schematic_devices(name, sizes), drawn_devices(sizes)
    assert drawn[1] == schematic[1]
    assert drawn[0].keys() == schematic[0].keys()
    for key, width in schematic[0].items():
        assert drawn[0][key] == pytest.approx(width)


@pytest.mark.parametrize("name, module, sizes", BLOCKS, ids=NAMES)
def test_units_follow_the_sizes(name, module, sizes):
    devices = [device for row in transconductor_rows(sizes) for device in row
               if not isinstance(device, Resistor) and not is_dummy(device)]

    def units(gate, drain):
        return [device for device in devices if device.gate == gate and device.drain == drain]

    for drain in ("sp", "sn"):
        tails = units(sizes.tail_gate, drain)
        assert len(tails) == sizes.tail_units
        assert {(device.width, device.length) for device in tails} == {(sizes.tail_width, sizes.tail_length)}
    for drain in ("cp", "cn"):
        loads = units("cml", drain)
        assert len(loads) == sizes.load_units
        assert {(device.width, device.length) for device in loads} == {(sizes.load_width, sizes.load_length)}
    inputs = units("inp", "outn") + units("inn", "outp")
    assert len({device.width for device in inputs}) == 1
    assert inputs[0].width <= INPUT_UNIT_MAX
    assert len(units("inp", "outn")) == len(units("inn", "outp")) >= 2


def centres(row):
    middles, x = [], 0.0
    for device in row:
        middles.append(x + footprint(device) / 2)
        x += footprint(device) + DEVICE_GAP
    return middles


# Each half of a pair has as many units as the other on every row, with the same mean x. A pair
# of one unit a side has no common centre, so its two units sit side by side.
PAIRS = [(lambda device: device.gate == "inp", lambda device: device.gate == "inn"),
         (lambda device: device.drain == "sp" and device.gate == "ndeg",
          lambda device: device.drain == "sn" and device.gate == "ndeg"),
         (lambda device: device.drain == "cp" and device.gate == "cml",
          lambda device: device.drain == "cn" and device.gate == "cml"),
         (lambda device: device.drain == "outp" and device.gate == "pcas",
          lambda device: device.drain == "outn" and device.gate == "pcas")]


@pytest.mark.parametrize("name, module, sizes", BLOCKS, ids=NAMES)
def test_pairs_keep_one_centre_on_every_row(name, module, sizes):
    for first, second in PAIRS:
        found = []
        for row in transconductor_rows(sizes):
            halves = [[(position, x) for position, (device, x) in enumerate(zip(row, centres(row)))
                       if not isinstance(device, Resistor) and side(device)] for side in (first, second)]
            assert len(halves[0]) == len(halves[1])
            if halves[0]:
                found.append(halves)
        assert found
        if sum(len(halves[0]) for halves in found) == 1:
            (first_position, _), (second_position, _) = found[0][0][0], found[0][1][0]
            assert abs(first_position - second_position) == 1
            continue
        for halves in found:
            assert sum(x for _, x in halves[0]) == pytest.approx(sum(x for _, x in halves[1]))


@pytest.mark.parametrize("name, module, sizes", BLOCKS, ids=NAMES)
def test_rows_fit_and_matched_rows_end_in_dummies(name, module, sizes):
    device_rows = transconductor_rows(sizes)
    assert all(isinstance(device, Resistor) for device in device_rows[0])
    assert {device.gate for device in device_rows[1]} == {"band0", "enb"}
    for row in device_rows:
        assert sum(footprint(device) for device in row) + DEVICE_GAP * (len(row) - 1) <= MAX_ROW_WIDTH
        if any(isinstance(device, Resistor) or device.gate in ("inp", "ndeg", "cml") for device in row):
            assert is_dummy(row[0]) and is_dummy(row[-1])


@pytest.mark.parametrize("name, module, sizes", BLOCKS, ids=NAMES)
def test_drawing_holds_every_unit_and_labels_every_port(name, module, sizes):
    drawing = module.build(sizes)
    device_rows = transconductor_rows(sizes)
    resistors = [device for row in device_rows for device in row if isinstance(device, Resistor)]
    bodies = sorted(round(shape.dbox.height(), 3) for shape in shapes(drawing, POLY_RESISTOR))
    assert bodies == sorted(device.length for device in resistors)

    gates = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*POLY))) & \
        db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*DIFF)))
    assert gates.merged().count() == sum(len(row) for row in device_rows) - len(resistors)

    labels = [shape.text.string for shape in shapes(drawing, MET3_LABEL)]
    assert sorted(labels) == sorted(transconductor_ports(sizes).split())
    inner = {shape.text.string for shape in shapes(drawing, MET2_LABEL)}
    assert {"sp", "sn", "tp", "tn", "cp", "cn"} <= inner  # read by the headroom replicas
    box = drawing.cell.dbbox()
    assert max(box.width(), box.height()) < 2 * min(box.width(), box.height())


GARBLED = [dict(tail_units=3), dict(tail_units=0), dict(load_units=0), dict(resistor_units=1),
           dict(input_width=240.003), dict(input_width=-10), dict(resistor_length=None),
           dict(input_model="sky130_fd_pr__nfet_g5v0d10v5")]


@pytest.mark.parametrize("change", GARBLED, ids=[next(iter(change)) + "=" + repr(next(iter(change.values())))
                                                 for change in GARBLED])
def test_garbled_sizes_are_refused(change):
    with pytest.raises(ValueError):
        gm_in.build(replace(GM_IN, **change))


def test_missing_sizes_are_refused():
    with pytest.raises(ValueError):
        gm_q.build(None)


@pytest.mark.parametrize("name", NAMES)
def test_script_writes_its_cell(name, tmp_path):
    target = tmp_path / "layout" / f"{name}.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", f"{name}.py"), str(target)], check=True)
    layout = db.Layout()
    layout.read(str(target))
    assert layout.top_cell().name == name


def test_script_fails_where_it_cannot_write(tmp_path):
    blocked = tmp_path / "file"
    blocked.write_text("")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "gm_q.py"), str(blocked / "gm_q.gds")],
                            capture_output=True, check=False)
    assert result.returncode != 0
