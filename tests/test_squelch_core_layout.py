import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import squelch_core  # noqa: E402
from rows import MET3, MET3_LABEL, MET4  # noqa: E402

PORTS = ["vdd", "vss", "inp", "inn", "iref", "outp", "outn", "trim0", "trim1", "trim2", "trim3", "trim4",
         "band", "bias_en", "hold_in", "ready_in", "ready"]
PIN_LAYERS = (squelch_core.MET3_PIN, squelch_core.MET4_PIN)


@pytest.fixture(scope="module")
def leaf_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leaves")
    drawn = {cell for name, cell, _, _ in squelch_core.INSTANCES if name not in squelch_core.KEEP_OUT}
    for cell in sorted(drawn):
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(folder / f"{cell}.gds")],
                       check=True)
    return folder


@pytest.fixture(scope="module")
def drawing(leaf_folder):
    return squelch_core.build(leaf_folder)


def texts(drawing, layer):
    return [text.dtext for text in drawing.cell.shapes(drawing.layout.layer(*layer)).each(db.Shapes.STexts)]


def region(drawing, layer):
    return db.Region(drawing.cell.shapes(drawing.layout.layer(*layer))).merged()


# PINS
def test_every_port_has_a_labelled_pin_on_the_edge(drawing):
    edge = drawing.cell.dbbox()
    assert (edge.left, edge.bottom) == (0, 0)
    assert (edge.width(), edge.height()) == pytest.approx(drawing.size)
    on_edge = set()
    for layer in PIN_LAYERS:
        pins = region(drawing, layer)
        for text in texts(drawing, layer):
            point = db.Point(round(text.x * 1000), round(text.y * 1000))
            shape = [polygon.bbox().to_dtype(0.001) for polygon in pins.each() if polygon.inside(point)]
            assert shape, f"the label {text.string} is on no pin shape"
            box = shape[0]
            if min(box.left - edge.left, box.bottom - edge.bottom, edge.right - box.right, edge.top - box.top) < 1e-6:
                on_edge.add(text.string)
    assert on_edge == set(PORTS)
    assert sorted(drawing.pins) == sorted(PORTS)


def test_signal_pins_are_metal3_shapes_on_their_own_wires(drawing):
    wires = region(drawing, MET3)
    for net, box in drawing.pins.items():
        pin = db.Region(squelch_core.database_box(box))
        assert (pin - wires).is_empty(), f"{net}'s pin shape is not on its wire"


def test_inner_nets_are_labelled_on_their_tracks(drawing):
    labels = {text.string for text in texts(drawing, MET3_LABEL)}
    assert {"bpp", "bpn", "lpp", "lpn", "vcm", "en", "enb", "t0", "tb4", "band0"} <= labels
    assert not labels & set(PORTS)


# PAIRS
def test_pairs_are_placed_as_mirror_images_about_the_spine(drawing):
    axis = (squelch_core.LEFT_COLUMN_RIGHT + squelch_core.spine_right()) / 2
    for first, second in squelch_core.PAIRS:
        left, right = drawing.instances[first], drawing.instances[second]
        assert left.cell is right.cell
        assert left.mirrored and not right.mirrored
        assert left.box.bottom == pytest.approx(right.box.bottom)
        assert left.box.height() == pytest.approx(right.box.height())
        assert axis - left.box.right == pytest.approx(right.box.left - axis)
        assert left.trans.is_mirror() and not right.trans.is_mirror()


def test_every_cell_stands_against_the_spine(drawing):
    for name, item in drawing.instances.items():
        edge = item.box.right if item.mirrored else item.box.left
        spine_edge = squelch_core.LEFT_COLUMN_RIGHT if item.mirrored else squelch_core.spine_right()
        assert edge == pytest.approx(spine_edge), name


def test_twin_tracks_of_the_integrating_nodes_are_equal(drawing):
    metal = region(drawing, MET3)
    lengths = {}
    for net in ("bpp", "bpn", "lpp", "lpn"):
        x = round(drawing.tracks[net] * 1000)
        probe = db.Region(db.Box(x - 10, 0, x + 10, round(drawing.size[1] * 1000)))
        pieces = [polygon.bbox() for polygon in (metal & probe).each() if polygon.bbox().width() == 20]
        lengths[net] = max(piece.height() for piece in pieces) / 1000
    assert lengths["bpp"] == pytest.approx(lengths["bpn"], abs=2.0)
    assert lengths["lpp"] == pytest.approx(lengths["lpn"], abs=2.0)
    assert lengths["lpp"] < lengths["bpp"]


def test_every_leaf_port_gets_its_stub(drawing):
    via3 = db.Region(drawing.cell.shapes(drawing.layout.layer(*squelch_core.VIA3)))
    met4 = region(drawing, MET4)
    for name, item in drawing.instances.items():
        for port in item.leaf.nets:
            trunk = squelch_core.database_box(item.cell.trunks[port].transformed(item.trans))
            extended = db.Region(trunk) + (region(drawing, MET3) & db.Region(trunk.enlarged(0, 2_000_000)))
            landed = via3 & extended.merged().interacting(db.Region(trunk))
            assert not (landed & met4).is_empty(), f"{name}.{port} has no stub"


def test_no_strap_via_lands_on_a_mim_plate(drawing):
    via3 = db.Region(drawing.cell.shapes(drawing.layout.layer(*squelch_core.VIA3)))
    for name, item in drawing.instances.items():
        plates = item.cell.plates.transformed(item.trans.to_itype(0.001))
        assert (via3 & plates).is_empty(), name
        assert via3.interacting(plates.sized(1340)).is_empty(), name


# REFUSED FLOORPLANS
def test_overlapping_cells_are_refused(leaf_folder, monkeypatch):
    moved = [(name, cell, side, 400.0 if name == "xgm_q" else y) for name, cell, side, y in squelch_core.INSTANCES]
    monkeypatch.setattr(squelch_core, "INSTANCES", moved)
    with pytest.raises(ValueError, match="closer than"):
        squelch_core.build(leaf_folder)


def test_a_pair_at_two_heights_is_refused(leaf_folder, monkeypatch):
    moved = [(name, cell, side, y + 1.0 if name == "xbufn" else y) for name, cell, side, y in squelch_core.INSTANCES]
    monkeypatch.setattr(squelch_core, "INSTANCES", moved)
    with pytest.raises(ValueError, match="pair"):
        squelch_core.build(leaf_folder)


def test_a_net_without_a_track_is_refused(leaf_folder, monkeypatch):
    monkeypatch.setattr(squelch_core, "TRACKS", [track for track in squelch_core.TRACKS if track[0] != "bpn"])
    with pytest.raises(KeyError):
        squelch_core.build(leaf_folder)


def test_script_writes_its_cell(leaf_folder, tmp_path):
    target = tmp_path / "squelch_core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "squelch_core.py"), str(target), str(leaf_folder)],
                   check=True)
    layout = db.Layout()
    layout.read(str(target))
    assert layout.top_cell().name == "squelch_core"
