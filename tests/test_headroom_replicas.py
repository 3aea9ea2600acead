import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/replicas"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import headroom_replicas  # noqa: E402
from cells import netlists  # noqa: E402
from headroom_replicas import NetlistError  # noqa: E402


def case(*names):
    return headroom_replicas.read_subcircuits([CASES / name for name in names])


def by_name(found):
    return {replica.name: replica for replica in found}


def core_replicas():
    paths = [ROOT / path for path in headroom_replicas.NETLISTS]
    return by_name(headroom_replicas.replicas(headroom_replicas.read_subcircuits(paths)))


# THE COMMITTED INCLUDE

def test_committed_include_matches_its_generator(tmp_path):
    target = tmp_path / "headroom_replicas.inc"
    headroom_replicas.main(["headroom_replicas", str(target)])
    assert target.read_text() == headroom_replicas.TARGET.read_text(), "headroom_replicas.inc is stale"


def test_include_says_where_it_comes_from():
    assert headroom_replicas.TARGET.read_text().startswith(headroom_replicas.GENERATED + "\n")


def test_every_signal_path_device_of_the_core_has_a_replica():
    found = core_replicas()
    blocks = {"gm_in": "gm_in", "gm_q": "gm_q", "gm_fb": "gm_cmfb", "gm_f": "gm_cmfb", "bufp": "out_buffer",
              "bufn": "out_buffer"}
    expected = {f"{block}_{device[1:]}" for block, cell in blocks.items()
                for device in headroom_replicas.SIGNAL_PATH[cell]}
    assert set(found) == expected
    assert len(found) == 62


def test_core_replicas_sit_on_the_original_nets():
    found = core_replicas()
    assert found["gm_in_inp"].nets == ("xcore.bpn", "inp", "xcore.xbq.xgm_in.sp", "0")
    assert found["gm_q_inp"].nets == ("xcore.bpn", "xcore.bpn", "xcore.xbq.xgm_q.sp", "0")
    assert found["gm_f_inn"].nets == ("xcore.lpp", "xcore.bpn", "xcore.xbq.xgm_f.sn", "0")
    assert found["gm_fb_tailp0"].nets == ("xcore.xbq.xgm_fb.sp", "xcore.ndeg", "xcore.xbq.xgm_fb.tp", "0")
    assert found["gm_fb_sensep"].nets == ("xcore.xbq.xgm_fb.fold", "xcore.bpp", "xcore.xbq.xgm_fb.ca", "0")
    assert found["gm_f_mirror"].nets == ("xcore.xbq.cml_lp", "xcore.xbq.xgm_f.fold", "vdd", "vdd")
    assert found["bufn_m5"].nets == ("outn", "xcore.xbufn.n1", "vdd", "vdd")


def test_core_replicas_take_the_cells_sizes():
    found = core_replicas()
    sizes = {"gm_in": netlists.GM_IN, "gm_q": netlists.GM_Q, "gm_fb": netlists.GM_CMFB}
    for block, size in sizes.items():
        pair, tail = found[f"{block}_inp"], found[f"{block}_tailn0"]
        assert pair.model == size.input_model
        assert f"w={size.input_width:g}" in pair.parameters and f"l={size.input_length:g}" in pair.parameters
        assert f"w={size.tail_width:g}" in tail.parameters and f"l={size.tail_length:g}" in tail.parameters
    assert found["gm_f_sensen"].parameters[:2] == (f"w={netlists.GM_CMFB.sense_width:g}",
                                                   f"l={netlists.GM_CMFB.sense_length:g}")
    assert found["bufp_m5"].parameters[:2] == ("w=64", "l=1")


def test_benches_place_the_core_as_the_include_names_it():
    core_ports = headroom_replicas.read_subcircuits([ROOT / "spice/squelch_core.spice"])["squelch_core"][0]
    for deck in ("benches/ac.sp", "benches/hd3.sp"):
        text = (ROOT / deck).read_text()
        assert ".include benches/headroom_replicas.inc" in text
        assert ".include benches/core.inc" in text, deck
    text = (ROOT / "benches/core.inc").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xcore "))
    nets = line.split()[1:-1]
    assert len(nets) == len(core_ports)
    for net, port in zip(nets, core_ports):
        assert net == port or (port == headroom_replicas.GROUND_PIN and net in ("0", "vss"))


# A SMALL CORE

def test_ports_are_followed_up_to_the_core():
    found = by_name(headroom_replicas.replicas(case("core.spice", "biquad.spice", "gm_in.spice")))
    assert list(found) == ["gm_in_" + device[1:] for device in headroom_replicas.TRANSCONDUCTOR]
    # gm_in's outn is the biquad's bpp, an inner net of the core
    assert found["gm_in_inp"].nets == ("xcore.bpp", "inp", "xcore.xbq.xgm_in.sp", "0")
    assert found["gm_in_inn"].nets == ("xcore.bpn", "inn", "xcore.xbq.xgm_in.sn", "0")
    assert found["gm_in_loadp0"].nets == ("xcore.xbq.xgm_in.cp", "xcore.xbq.cml", "vdd", "vdd")
    assert found["gm_in_inp"].parameters == ("w=240", "l=4", "ad=69.6", "as=69.6")


def test_replica_lines_copy_every_terminal():
    found = headroom_replicas.replicas(case("core.spice", "biquad.spice", "gm_in.spice"))
    lines = headroom_replicas.include_text(found).splitlines()
    assert "ehr_gm_in_casn0_d hr_gm_in_casn0_d 0 xcore.bpp 0 1" in lines
    assert "ehr_gm_in_casn0_s hr_gm_in_casn0_s 0 xcore.xbq.xgm_in.cn 0 1" in lines
    assert ("xhr_gm_in_casn0 hr_gm_in_casn0_d hr_gm_in_casn0_g hr_gm_in_casn0_s hr_gm_in_casn0_b "
            "sky130_fd_pr__pfet_01v8 w=2 l=1") in lines
    assert "set headroom_nfet_lvt = ( gm_in_inp gm_in_inn )" in lines
    assert "set headroom_nfet = ( gm_in_tailp0 gm_in_tailn0 )" in lines


@pytest.mark.parametrize("names, message", [
    (("core.spice", "biquad.spice", "gm_in_short.spice"), "no device xtailn0"),
    (("core.spice", "biquad.spice", "gm_in_resistor.spice"), "not a four-terminal MOS"),
    (("core.spice", "biquad_few_nets.spice", "gm_in.spice"), "6 nets for the 7 ports of gm_in"),
    (("biquad.spice", "gm_in.spice"), "no .subckt squelch_core"),
])
def test_broken_netlists_fail(names, message):
    with pytest.raises(NetlistError, match=message):
        headroom_replicas.replicas(case(*names))


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="has no .ends"):
        case("gm_in_open.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        headroom_replicas.read_subcircuits([tmp_path / "absent.spice"])
