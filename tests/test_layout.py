import os
import sys
from dataclasses import replace

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from gm_cmfb import GM_CMFB, build, rows  # noqa: E402
from rows import (DEVICE_GAP, LVTN, MAX_ROW_WIDTH, MET2_LABEL, MET3_LABEL, POLY_RESISTOR,  # noqa: E402
                  TAIL_RES_L, Mos, Resistor, centroid, footprint, quads, wrap)

sys.path.insert(0, os.path.join(ROOT, "benches"))
import headroom_replicas  # noqa: E402

PORTS = {"vdd", "vss", "inp", "inn", "outp", "outn", "sensep", "sensen", "ntail", "ndeg", "pcas",
         "vcm", "cml", "en", "enb", "band0"}


# KLayout frees the shapes with their layout, so a test keeps its drawing while it reads them.
def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def test_centroid_gives_both_lists_one_centre():
    order = centroid(["a"] * 4, ["b"] * 4)
    assert order == ["a", "b", "b", "a", "a", "b", "b", "a"]
    centre = lambda tag: sum(i for i, item in enumerate(order) if item == tag) / 4
    assert centre("a") == centre("b")


def test_wrap_folds_whole_groups_and_mirrors_every_other_row():
    unit = dict(pmos=False, width=1, length=16, source="vss", gate="ntail")
    a, b, dummy = Mos(**unit, drain="a"), Mos(**unit, drain="b"), Mos(**unit, drain="vss")
    folded = wrap(quads(a, b, 6), dummy)
    assert [[device.drain for device in row] for row in folded] == [
        ["vss", "a", "b", "b", "a", "vss"],
        ["vss", "b", "a", "a", "b", "vss"],
        ["vss", "a", "b", "b", "a", "vss"],
    ]


def centres(row):
    """x of the middle of every device in a row, from its left end."""
    middles, x = [], 0.0
    for device in row:
        middles.append(x + footprint(device) / 2)
        x += footprint(device) + DEVICE_GAP
    return middles


# Each half of a pair has as many units as the other on every row, with the same mean x, so
# the pair keeps one centre whatever the row heights.
PAIRS = [(GM_CMFB.tail_gate, "sp", "sn"), ("ntail", "ca", "cb"), ("cml", "cp", "cn"),
         ("pcas", "outp", "outn")]


def test_folded_pairs_keep_one_centre_on_every_row():
    device_rows = rows(GM_CMFB)
    for gate, first, second in PAIRS:
        rows_used = 0
        for row in device_rows:
            halves = [[x for device, x in zip(row, centres(row)) if isinstance(device, Mos)
                       and device.gate == gate and device.drain == drain]
                      for drain in (first, second)]
            assert len(halves[0]) == len(halves[1])
            if halves[0]:
                rows_used += 1
                assert abs(sum(halves[0]) - sum(halves[1])) < 1e-9
        assert rows_used > 0
    inputs = [[device.gate for device in row if isinstance(device, Mos) and device.lvt]
              for row in device_rows]
    assert ["inp", "inn", "inn", "inp"] in [[gate for gate in row if gate != "vss"] for row in inputs]


def is_dummy(device):
    ends = (device.bottom, device.top) if isinstance(device, Resistor) else \
        (device.source, device.gate, device.drain)
    return len(set(ends)) == 1 and ends[0] in ("vss", "vdd")


def test_matched_rows_end_in_dummies_and_fit_the_width():
    matched_rows = 0
    for row in rows(GM_CMFB):
        width = sum(footprint(device) for device in row) + DEVICE_GAP * (len(row) - 1)
        assert width <= MAX_ROW_WIDTH
        if any(isinstance(device, Resistor) or device.gate in ("inp", "ntail", "cml")
               and device.drain in ("outn", "sp", "sn", "ca", "cb", "cp", "cn") for device in row):
            matched_rows += 1
            assert is_dummy(row[0]) and is_dummy(row[-1])
    assert matched_rows >= 4  # degeneration, input, tails, loads


def test_cell_is_close_to_square():
    drawing = build(GM_CMFB)
    box = drawing.cell.dbbox()
    assert max(box.width(), box.height()) < 2 * min(box.width(), box.height())
    assert box.width() * box.height() < 41776  # um2 before the rows were folded


def test_every_port_is_labelled_once_on_metal3():
    drawing = build(GM_CMFB)
    labels = [shape.text.string for shape in shapes(drawing, MET3_LABEL)]
    assert sorted(labels) == sorted(PORTS)


def test_every_inner_net_of_the_headroom_replicas_is_labelled():
    subcircuits = headroom_replicas.read_subcircuits(
        [os.path.join(ROOT, path) for path in headroom_replicas.NETLISTS])
    inner = set()
    for replica in headroom_replicas.replicas(subcircuits):
        for net in replica.nets:
            for block in ("xcore.xbq.xgm_fb.", "xcore.xbq.xgm_f."):
                if net.startswith(block):
                    inner.add(net[len(block):])
    assert inner == {"sp", "sn", "tp", "tn", "cp", "cn", "ca", "cb", "fold"}
    drawing = build(GM_CMFB)
    labels = {shape.text.string for shape in shapes(drawing, MET2_LABEL)}
    assert inner <= labels


def test_resistor_units_follow_the_sizes():
    for length, count in ((27, 8), (20, 7)):
        drawing = build(replace(GM_CMFB, resistor_length=length, resistor_units=count,
                                tail_resistor=False))
        bodies = [shape.dbox.height() for shape in shapes(drawing, POLY_RESISTOR)]
        assert len(bodies) == count + 2 * (count // 2) + 2  # band-1 segments, and a dummy at each end
        assert all(abs(body - length) < 1e-9 for body in bodies)


def test_tail_chains_follow_the_tail_units():
    for tail_units, chain in ((4, 4), (2, 8)):
        drawing = build(replace(GM_CMFB, tail_units=tail_units, tail_resistor=True))
        bodies = [shape.dbox.height() for shape in shapes(drawing, POLY_RESISTOR)]
        short = [body for body in bodies if abs(body - TAIL_RES_L) < 1e-9]
        assert len(short) == 4 * chain + 2  # doubled for band 1, and a dummy at each end
        assert len(bodies) - len(short) == 2 * GM_CMFB.resistor_units + 2


def test_tail_sources_follow_the_tail_resistors():
    for tail_resistor, sources in ((True, {"tp", "tn"}), (False, {"vss"})):
        device_rows = rows(replace(GM_CMFB, tail_resistor=tail_resistor))
        found = {device.source for row in device_rows for device in row
                 if isinstance(device, Mos) and device.drain in ("sp", "sn")
                 and device.gate in ("ntail", "ndeg")}
        assert found == sources


def test_every_resistor_is_in_the_first_row():
    # A resistor row higher up would reach the channel below it at the same x as the row beneath.
    device_rows = rows(GM_CMFB)
    assert all(isinstance(device, Resistor) for device in device_rows[0])
    assert not any(isinstance(device, Resistor) for row in device_rows[1:] for device in row)


def test_lvtn_only_with_a_low_threshold_input():
    plain = build(replace(GM_CMFB, input_model="sky130_fd_pr__nfet_01v8"))
    assert not shapes(plain, LVTN)
    lvt = build(replace(GM_CMFB, input_model="sky130_fd_pr__nfet_01v8_lvt"))
    region = db.Region(lvt.cell.begin_shapes_rec(lvt.layout.layer(*LVTN)))
    assert region.count() == 1
