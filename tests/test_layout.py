import os
import sys
from dataclasses import replace

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from gm_cmfb import GM_CMFB, LVTN, MET3_LABEL, POLY_RESISTOR, build, centroid  # noqa: E402

PORTS = {"vdd", "vss", "inp", "inn", "outp", "outn", "sensep", "sensen", "ntail", "pcas",
         "vcm", "cml", "en", "enb"}


# KLayout frees the shapes with their layout, so a test keeps its drawing while it reads them.
def shapes(drawing, layer):
    return list(drawing.cell.shapes(drawing.layout.layer(*layer)).each())


def test_centroid_gives_both_lists_one_centre():
    order = centroid(["a"] * 4, ["b"] * 4)
    assert order == ["a", "b", "b", "a", "a", "b", "b", "a"]
    centre = lambda tag: sum(i for i, item in enumerate(order) if item == tag) / 4
    assert centre("a") == centre("b")


def test_every_port_is_labelled_once_on_metal3():
    drawing = build(GM_CMFB)
    labels = [shape.text.string for shape in shapes(drawing, MET3_LABEL)]
    assert sorted(labels) == sorted(PORTS)


def test_resistor_units_follow_the_sizes():
    for length, count in ((27, 8), (20, 7)):
        drawing = build(replace(GM_CMFB, resistor_length=length, resistor_units=count))
        bodies = [shape.dbox.height() for shape in shapes(drawing, POLY_RESISTOR)]
        assert len(bodies) == count + 2  # and a dummy at each end
        assert all(abs(body - length) < 1e-9 for body in bodies)


def test_lvtn_only_with_a_low_threshold_input():
    plain = build(replace(GM_CMFB, input_model="sky130_fd_pr__nfet_01v8"))
    assert not shapes(plain, LVTN)
    lvt = build(replace(GM_CMFB, input_model="sky130_fd_pr__nfet_01v8_lvt"))
    region = db.Region(lvt.cell.begin_shapes_rec(lvt.layout.layer(*LVTN)))
    assert region.count() == 1
