import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT))
from cells.netlists import TRIM_C0_SIDE, TRIM_CU_SIDE, trim_array  # noqa: E402
from trim_array import (CAPM, MET2_LABEL, MET3, MET3_LABEL, UNIT_GAP, build, placement,  # noqa: E402
                        read_netlist)

NETLIST = trim_array()
PORTS = {"vdd", "vss", "np", "nn", "vcm", "hold", "holdb", "en", "enb",
         "t0", "t1", "t2", "t3", "t4", "tb0", "tb1", "tb2", "tb3", "tb4"}


@pytest.fixture(scope="module")
def drawing():
    return build(read_netlist(NETLIST))


def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def test_banks_follow_the_netlist():
    array = read_netlist(NETLIST)
    assert array.unit == TRIM_CU_SIDE
    assert array.fixed == {"np": TRIM_C0_SIDE, "nn": TRIM_C0_SIDE}
    for side in "pn":
        assert [array.units[f"u{side}{bit}"] for bit in range(5)] == [1, 2, 4, 8, 16]


def test_every_unit_and_dummy_is_drawn(drawing):
    array = read_netlist(NETLIST)
    counts = {}
    for net, _, _ in drawing.units:
        counts[net] = counts.get(net, 0) + 1
    dummies = counts.pop(None)
    assert counts == array.units
    assert dummies == 10 * 10 - 62
    sides = sorted(round(shape.dbox.width(), 3) for shape in shapes(drawing, CAPM))
    assert sides == [TRIM_CU_SIDE] * 100 + [TRIM_C0_SIDE] * 2


def test_each_select_switch_has_a_finger_per_unit():
    array = read_netlist(NETLIST)
    for plate, count in array.units.items():
        node = "n" + plate[1]
        selects = [device for device in array.switches if set(device.columns) == {plate, node}]
        assert sorted(len(device.columns) - 1 for device in selects) == [count, count]
        assert {device.pmos for device in selects} == {False, True}
        for device in selects:
            assert device.columns[::2] == (node,) * (count // 2 + 1)


def test_every_bank_is_centred(drawing):
    pitch = TRIM_CU_SIDE + UNIT_GAP
    xs = [x for _, x, _ in drawing.units]
    ys = [y for _, _, y in drawing.units]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    banks = {}
    for net, x, y in drawing.units:
        if net:
            banks.setdefault(net, []).append((x, y))
    for net, places in banks.items():
        centre = [sum(place[axis] for place in places) / len(places) for axis in (0, 1)]
        error = max(abs(centre[0] - middle[0]), abs(centre[1] - middle[1]))
        assert error < (pitch if len(places) == 1 else 1e-6), net


def test_sides_alternate_like_a_checkerboard():
    array = read_netlist(NETLIST)
    grid = placement(array.banks)
    side = {plate: node for node, plates in array.banks.items() for plate in plates}
    for (row, column), net in grid.items():
        for neighbour in ((row + 1, column), (row, column + 1)):
            other = grid.get(neighbour)
            if net and other:
                assert side[net] != side[other]


def test_placement_follows_the_bit_count():
    grid = placement({"np": ["a0", "a1", "a2"], "nn": ["b0", "b1", "b2"]})
    counts = {}
    for net in grid.values():
        counts[net] = counts.get(net, 0) + 1
    assert counts == {"a0": 1, "a1": 2, "a2": 4, "b0": 1, "b1": 2, "b2": 4, None: 6 * 6 - 14}


def test_every_bottom_plate_is_one_piece_of_metal3(drawing):
    metal3 = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*MET3))).merged()
    plates = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*CAPM)))
    assert metal3.interacting(plates).count() == 1
    assert (plates - metal3).is_empty()


def test_ports_and_plate_nets_are_labelled(drawing):
    ports = [shape.text.string for shape in shapes(drawing, MET3_LABEL)]
    assert sorted(ports) == sorted(PORTS)
    plates = {shape.text.string for shape in shapes(drawing, MET2_LABEL)}
    assert plates == set(read_netlist(NETLIST).units)


def test_a_bank_short_of_a_unit_is_refused():
    missing = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("xcup4_15 "))
    with pytest.raises(ValueError, match="binary-weighted"):
        read_netlist(missing)


def test_a_garbled_line_is_refused():
    garbled = NETLIST.replace("xcun2_1 un2 vss sky130_fd_pr__cap_mim_m3_1", "xcun2_1 un2 vss mim_cap")
    with pytest.raises(ValueError, match="unread line"):
        read_netlist(garbled)


def test_a_missing_subcircuit_is_refused():
    with pytest.raises(ValueError, match="no trim_array subcircuit"):
        read_netlist("")


def test_wire_loads_are_refused():
    loaded = trim_array().replace(".ends trim_array", "cw_np np vss 20f\n.ends trim_array")
    with pytest.raises(ValueError, match="unread line"):
        read_netlist(loaded)
