import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


# OPERATING-POINT HINTS

def test_hints_reach_every_fixture_of_their_cell():
    lines = model.block_hints((CASES / "model_hints.inc").read_text()).splitlines()
    assert ".nodeset v(buf_op)={-0.0079+0.5560*vdd}" in lines
    assert ".nodeset v(in_op)={-0.0078+0.5559*vdd}" in lines
    assert ".nodeset v(q_op)={-0.0078+0.5559*vdd}" in lines
    assert ".nodeset v(cmfb_on)={-0.0092+0.5563*vdd}" in lines
    assert ".nodeset v(q_cml)={-1.2021+0.9970*vdd}" in lines
    assert ".nodeset v(xin_loop.sp)={-0.3668+0.4796*vdd}" in lines
    assert ".nodeset v(xq_loop.sp)={-0.3668+0.4796*vdd}" in lines
    assert ".nodeset v(xcmfb.sp)={-0.3656+0.4794*vdd}" in lines
    assert ".nodeset v(xtrim.up0)={-0.0064+0.5519*vdd}" in lines
    assert not any("xtrim_lp" in line for line in lines)
    assert len(lines) == 11


def test_project_hints_all_have_a_place():
    text = model.block_hints((ROOT / "benches/nodeset_blocks.inc").read_text())
    assert ".nodeset v(xcmfb.r4)=" in text


def test_hint_on_an_unknown_node_fails():
    text = (CASES / "model_hints.inc").read_text() + ".nodeset v(xbq.xgm_new.sp)=0.4\n"
    with pytest.raises(model.BenchError, match="no place"):
        model.block_hints(text)


def test_garbled_hint_fails():
    text = (CASES / "model_hints.inc").read_text() + ".nodeset v(bpp={0.5*vdd}\n"
    with pytest.raises(model.BenchError, match="cannot read"):
        model.block_hints(text)


# DECKS

def test_temperature_follows_the_kit():
    text = model.compose("* title\n.include benches/converge.inc\n.end\n", "/run/header.spice", "/run/cells.spice",
                         -20.0, [".include block_hints.inc"])
    assert text.splitlines() == ["* title", ".include /run/header.spice", ".temp -20", ".include /run/cells.spice",
                                 ".include block_hints.inc", ".include benches/converge.inc", ".end"]


def test_corner_temperature_adds_no_line():
    text = model.compose("* title\n.end\n", "h", "n")
    assert ".temp" not in text


def test_deck_without_title_fails():
    with pytest.raises(model.BenchError, match="title"):
        model.compose("vdd vdd 0 1.8\n.end\n", "h", "n")


def test_row_parameters_follow_the_deck_defaults():
    deck = "* title\n.param band = 0\nvband band 0 {band * vdd}\n.end\n"
    lines = model.compose(deck, "h", "n", parameters={"trim_code": 7, "band": 1}).splitlines()
    assert lines[-3:] == [".param trim_code=7", ".param band=1", ".end"]
    assert lines.index(".param band = 0") < lines.index(".param band=1")


@pytest.mark.parametrize("parameters, band", [({}, 0), ({"band": "0"}, 0), ({"band": "1.0"}, 1), ({"band": "1"}, 1)])
def test_band_of_the_row(parameters, band):
    assert model.band_of(parameters) == band


@pytest.mark.parametrize("text, message", [("2", "neither"), ("0.5", "neither"), ("one", "not a number")])
def test_bad_band_fails(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.band_of({"band": text})


def test_garbled_band_in_the_environment_fails():
    with pytest.raises(model.run_deck.BenchError, match="SIGNOFF_BAND"):
        model.band_of(model.run_deck.row_parameters({"SIGNOFF_BAND": "1x"}))


def test_labels():
    assert [model.label(value) for value in (-20.0, 27.0, 85.0)] == ["m20", "27", "85"]
