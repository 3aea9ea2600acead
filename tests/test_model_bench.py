import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


# HINTS FROM THE CORE'S WAKE

def test_hints_reach_every_fixture_of_their_cell():
    lines = model.block_hints((CASES / "model_core_hints.inc").read_text()).splitlines()
    assert lines == [".nodeset v(buf_op)=0.9981", ".nodeset v(in_op)=0.9957", ".nodeset v(q_op)=0.9957", ".nodeset v(cmfb_op)=0.9962",
                     ".nodeset v(vcm)=0.9871", ".nodeset v(cmfb_cml)=0.5412", ".nodeset v(xcmfb.sp)=0.4975",
                     ".nodeset v(xin_loop.sp)=0.4971", ".nodeset v(xq_loop.sp)=0.4971",
                     ".nodeset v(xin.sn)=0.5555", ".nodeset v(xq.sp)=0.4969"]


def test_hints_without_the_gm_cmfb_fixture_fail():
    text = "".join(line + "\n" for line in (CASES / "model_core_hints.inc").read_text().splitlines()
                   if "xgm_f." not in line)
    with pytest.raises(model.BenchError, match="xcmfb"):
        model.block_hints(text)


def test_garbled_hint_fails():
    text = (CASES / "model_core_hints.inc").read_text() + ".nodeset v(xcore.bpn=0.99\n"
    with pytest.raises(model.BenchError, match="cannot read"):
        model.block_hints(text)


# DECKS

def test_temperature_follows_the_kit():
    text = model.compose("* title\n.include benches/converge.inc\n.end\n", "/run/header.spice", "/run/cells.spice",
                         -20.0, [".include wake_nodeset.inc"])
    assert text.splitlines() == ["* title", ".include /run/header.spice", ".temp -20", ".include /run/cells.spice",
                                 ".include wake_nodeset.inc", ".include benches/converge.inc", ".end"]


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
