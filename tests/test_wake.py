import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/wake"
sys.path.insert(0, str(ROOT / "benches"))

import wake  # noqa: E402


def card(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


# TIMING

def test_band_1_settles_twice_as_long():
    first, second = wake.times(0), wake.times(1)
    assert first["release"] == second["release"] == pytest.approx(45e-6)
    assert first["stop"] == pytest.approx(105e-6)
    assert second["stop"] - second["release"] == pytest.approx(2 * (first["stop"] - first["release"]))
    assert first["start"] == pytest.approx(103e-6)


# WAKE DECK

def test_controls_are_driven_as_at_power_up():
    text = wake.deck((CASES / "deck.sp").read_text(), 0)
    assert card(text, "vsup") == "vsup vdd 0 pwl(0 0 1e-05 {vdd})"
    assert card(text, "vref_supply") == "vref_supply ref_supply 0 pwl(0 0 1e-05 {vdd})"
    assert card(text, "ven") == "ven bias_en 0 pwl(0 0 1.5e-05 0 1.51e-05 {vdd})"
    assert card(text, "venb") == "venb enb 0 pwl(0 0 1e-05 {vdd} 1.5e-05 {vdd} 1.51e-05 0)"
    assert card(text, "vhold") == "vhold hold_in 0 pwl(0 0 1e-05 {vdd} 4.5e-05 {vdd} 4.51e-05 0)"
    assert card(text, "vholdb") == "vholdb holdb 0 pwl(0 0 4.5e-05 0 4.51e-05 {vdd})"


def test_other_sources_keep_their_dc_level():
    text = wake.deck((CASES / "deck.sp").read_text(), 1)
    assert card(text, "vsp") == "vsp sp 0 dc {vcm_in} ac 0.5"
    assert card(text, "vdrive") == "vdrive drive 0 dc 0 ac 1"
    assert card(text, "vpd") == "vpd pd 0 pwl(0 {vdd} 1 {vdd})"
    assert card(text, "iref") == "iref ref_supply iref 1u"
    assert card(text, "xcore").endswith("ready_in ready squelch_core")


def test_analyses_are_replaced_by_the_wake():
    lines = wake.deck((CASES / "deck.sp").read_text(), 1).splitlines()
    assert lines[0] == "* bench of the wake test"
    assert ".option itl1=500" in lines
    assert "op" not in lines and "optran 1 0 0 10u 5m 0" not in lines
    assert lines.count(".control") == 1
    assert lines[-7:] == [".control", "tran 1e-06 0.000165 0.000163 1e-06 uic", "set wr_vecnames",
                          "set wr_singlescale", "wrdata wake_nodes.txt all", ".endc", ".end"]


@pytest.mark.parametrize("drop, message", [("vsup", "vdd"), ("ven", "bias_en")])
def test_deck_without_supply_or_enable_fails(drop, message):
    text = "\n".join(line for line in (CASES / "deck.sp").read_text().splitlines() if not line.startswith(drop + " "))
    with pytest.raises(wake.WakeError, match=message):
        wake.deck(text, 0)


def test_unbalanced_source_fails():
    with pytest.raises(wake.WakeError, match="unbalanced"):
        wake.strip_transient("vsp sp 0 dc 0.9 sin(0.9 0 10k")


def test_missing_include_fails():
    with pytest.raises(wake.WakeError, match="cannot read"):
        wake.deck("* bench\n.include benches/none.inc\nvdd vdd 0 {vdd}\nven bias_en 0 {vdd}\n.end\n", 0)


# HINTS

def test_hints_hold_the_last_point_of_every_free_node(tmp_path):
    (tmp_path / "wake_nodes.txt").write_text((CASES / "wake_nodes.txt").read_text())
    path, count = wake.hints(tmp_path, wake.deck((CASES / "deck.sp").read_text(), 0))
    lines = path.read_text().splitlines()
    assert path.name == "wake_nodeset.inc" and count == 4
    assert lines[1:] == [".nodeset v(outp)=0.9903", ".nodeset v(xcore.vcm)=0.9871",
                         ".nodeset v(xcore.xbias.rdeg10)=0.0471", ".nodeset v(xcore.xvcm.nt1)=1.7048"]


def test_garbled_nodes_fail(tmp_path):
    (tmp_path / "wake_nodes.txt").write_text((CASES / "garbled_nodes.txt").read_text())
    with pytest.raises(wake.WakeError, match="outp is not a number"):
        wake.hints(tmp_path, "")


def test_missing_nodes_fail(tmp_path):
    with pytest.raises(wake.WakeError, match="cannot read"):
        wake.hints(tmp_path, "")
