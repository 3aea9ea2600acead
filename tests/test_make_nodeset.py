import os
import re
import subprocess
import sys
from dataclasses import replace

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from make_nodeset import DumpError, nodeset_lines, planes_through, read_dump

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "make_nodeset.py")
HINT = re.compile(r"^\.nodeset v\((\S+)\)=\{(\S+?)([+-][\d.]+)\*vdd(?:([+-][\d.]+)\*vin_shift)?(?:([+-][\d.]+)\*band([+-][\d.]+)\*band\*vdd)?\}$")


def dump(name):
    return read_dump(os.path.join(CASES, name))


DUMPS = ("op_dump_low.txt", "op_dump_high.txt", "op_dump_shifted.txt", "op_dump_band1_low.txt",
         "op_dump_band1_high.txt")


def five_dumps():
    return tuple(dump(name) for name in DUMPS)


def hints(lines):
    """Node name to (offset, supply slope, shift slope, band step, band supply slope) of each hint."""
    parsed = {}
    for line in lines:
        match = HINT.match(line)
        assert match, line
        node, *numbers = match.groups()
        parsed[node] = tuple(float(number or 0) for number in numbers)
    return parsed


def level(hint, supply, shift=0.0, band=0):
    offset, slope, shift_slope, band_step, band_slope = hint
    return offset + slope * supply + shift_slope * shift + band * (band_step + band_slope * supply)


def run_script(*paths):
    return subprocess.run([sys.executable, SCRIPT, *map(str, paths)], capture_output=True, text=True)


# SUPPLY
def test_hint_follows_the_supply_between_the_two_solutions():
    written = hints(nodeset_lines(planes_through(*five_dumps())))
    # bpp sits at 0.9 V and 1.1 V, so at 1.8 V it must be at 1.0 V
    assert level(written["xcore.bpp"], 1.8) == pytest.approx(1.0, abs=1e-3)
    assert level(written["xcore.bpp"], 1.62) == pytest.approx(0.9, abs=1e-3)
    # cml_bp is 1.2 V below the supply at both ends
    assert written["xcore.xbq.cml_bp"][1] == pytest.approx(1.0, abs=1e-3)
    assert level(written["xcore.xbq.cml_bp"], 1.7) == pytest.approx(1.7 - 1.2, abs=1e-3)
    # ntail does not move with the supply
    assert written["xcore.ntail"][:3] == pytest.approx((0.645, 0.0, 0.0), abs=1e-4)


# INPUT LEVEL
def test_input_shift_is_read_from_the_input_node():
    low, high, shifted, _, _ = five_dumps()
    assert low.shift == pytest.approx(0.0, abs=1e-9)
    assert high.shift == pytest.approx(0.0, abs=1e-9)
    assert shifted.shift == pytest.approx(-0.1, abs=1e-9)


def test_hint_follows_the_input_level():
    written = hints(nodeset_lines(planes_through(*five_dumps())))
    # gm_in's source sits at 0.435 V at 1.8 V and follows the input by 0.85
    source = written["xcore.xbq.xgm_in.sp"]
    assert source[2] == pytest.approx(0.85, abs=1e-3)
    assert level(source, 1.8) == pytest.approx(0.435, abs=1e-3)
    assert level(source, 1.8, -0.1) == pytest.approx(0.35, abs=1e-3)
    assert level(source, 1.98, 0.1) == pytest.approx(0.52 + 0.085, abs=1e-3)


def test_shift_of_either_sign_gives_the_same_plane():
    low, high, shifted, band_low, band_high = five_dumps()
    name = "xcore.xbq.xgm_in.sp"
    # the same plane seen from 0.1 V above the nominal input instead of below it
    raised = replace(shifted, shift=0.1, nodes={**shifted.nodes, name: 0.52})
    below = planes_through(low, high, shifted, band_low, band_high)
    above = planes_through(low, high, raised, band_low, band_high)
    assert above[name] == pytest.approx(below[name], abs=1e-9)
    assert above[name][2] == pytest.approx(0.85, abs=1e-3)


def test_nodes_that_ignore_the_input_get_no_shift_term():
    lines = nodeset_lines(planes_through(*five_dumps()))
    shifted = [line for line in lines if "vin_shift" in line]
    assert [line.split(")")[0] for line in shifted] == [".nodeset v(xcore.xbq.xgm_in.sp"]


# BAND
def test_hint_steps_with_the_band():
    written = hints(nodeset_lines(planes_through(*five_dumps())))
    # band 1 lifts cml_bp by 0.1 V and drops ntail by 40 mV at every supply
    assert written["xcore.xbq.cml_bp"][3:] == pytest.approx((0.1, 0.0), abs=1e-4)
    assert written["xcore.ntail"][3:] == pytest.approx((-0.04, 0.0), abs=1e-4)
    assert level(written["xcore.xbq.cml_bp"], 1.8, band=1) == pytest.approx(0.7, abs=1e-3)
    assert level(written["xcore.ntail"], 1.8, band=1) == pytest.approx(0.605, abs=1e-3)
    unbanded = [line for line in nodeset_lines(planes_through(*five_dumps())) if "*band" not in line]
    assert [line.split("=")[0] for line in unbanded] == [".nodeset v(outn)", ".nodeset v(outp)", ".nodeset v(xcore.bpp)",
                                                         ".nodeset v(xcore.xbq.xgm_in.sp)"]


def test_node_that_follows_the_supply_in_one_band_only():
    written = hints(nodeset_lines(planes_through(*five_dumps())))
    # sinkb sits 1.28 V under the supply in band 0 and at 0 V in band 1
    sink = written["xcore.xbq.xgm_f.sinkb"]
    assert sink[3:] == pytest.approx((1.28, -1.0), abs=1e-4)
    for supply in (1.62, 1.8, 1.98):
        assert level(sink, supply) == pytest.approx(supply - 1.28, abs=1e-3)
        assert level(sink, supply, band=1) == pytest.approx(0.0, abs=1e-3)


def test_block_hints_drop_the_core_prefix_and_the_shift_term_and_keep_the_band():
    written = nodeset_lines(planes_through(*five_dumps()), strip="xcore.", shift=False)
    assert not any("vin_shift" in line for line in written)
    parsed = hints(written)
    assert set(parsed) == {"bpp", "ntail", "xbq.cml_bp", "xbq.xgm_f.sinkb", "xbq.xgm_in.sp", "outp", "outn"}
    assert level(parsed["xbq.xgm_in.sp"], 1.8) == pytest.approx(0.435, abs=1e-3)
    assert parsed["xbq.cml_bp"][3:] == pytest.approx((0.1, 0.0), abs=1e-4)


def test_outputs_are_hinted_and_control_nets_and_kit_internals_are_not():
    low = dump("op_dump_low.txt")
    assert low.supply == 1.62
    assert low.nodes["outp"] == 0.9 and low.nodes["outn"] == 0.89
    for name in ("xcore.t0", "xcore.enb", "xcore.band0", "xcore.band1", "xcore.xbq.xgm_in.xr1.x0.t1", "xcore.xbq.xgm_in.xr1.x0.rbody_3",
                 "xcore.xen_b.a_27_47#", "vdd#branch", "iref", "vdd", "cm", "band"):
        assert name not in low.nodes


# BAD DUMPS
def test_dumps_in_the_wrong_order_fail():
    low, high, shifted, band_low, band_high = five_dumps()
    with pytest.raises(DumpError, match="the high dump's supply"):
        planes_through(high, low, shifted, band_low, band_high)
    with pytest.raises(DumpError, match="the band-1 high dump's supply"):
        planes_through(low, high, shifted, band_high, band_low)


def test_dumps_in_the_wrong_band_fail():
    low, high, shifted, band_low, band_high = five_dumps()
    with pytest.raises(DumpError, match="band-1 high dump must be in band 1"):
        planes_through(low, high, shifted, band_low, high)
    with pytest.raises(DumpError, match="shifted dump must be in band 0"):
        planes_through(low, high, replace(shifted, band=1.0), band_low, band_high)


def test_low_and_high_at_different_input_levels_fail():
    low, high, shifted, band_low, band_high = five_dumps()
    with pytest.raises(DumpError, match="share one input level"):
        planes_through(low, replace(high, shift=-0.05), shifted, band_low, band_high)
    with pytest.raises(DumpError, match="band-1 low and band-1 high dumps must share"):
        planes_through(low, high, shifted, band_low, replace(band_high, shift=-0.1))


def test_shifted_dump_at_the_same_input_level_fails():
    low, high, shifted, band_low, band_high = five_dumps()
    with pytest.raises(DumpError, match="must differ"):
        planes_through(low, high, replace(shifted, shift=0.01), band_low, band_high)


def test_different_node_lists_fail():
    low, high, shifted, band_low, band_high = five_dumps()
    shorter = dict(band_high.nodes)
    shorter.pop("xcore.bpp")
    with pytest.raises(DumpError, match="different nodes"):
        planes_through(low, high, shifted, band_low, replace(band_high, nodes=shorter))


def test_garbled_dump_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("vdd = 1.8\nband = 0\ncm = 0.99\noutp = 1\noutn = 1\nxcore.bpp = nonsense\n")
    with pytest.raises(DumpError, match="not a number"):
        read_dump(str(path))


def test_dump_without_supply_fails(tmp_path):
    path = tmp_path / "no_supply.txt"
    path.write_text("band = 0\ncm = 0.99\noutp = 1\noutn = 1\nxcore.bpp = 1\n")
    with pytest.raises(DumpError, match="no supply"):
        read_dump(str(path))


def test_dump_without_input_node_fails(tmp_path):
    path = tmp_path / "no_input.txt"
    path.write_text("vdd = 1.8\nband = 0\noutp = 1\noutn = 1\nxcore.bpp = 1\n")
    with pytest.raises(DumpError, match="no input common-mode node"):
        read_dump(str(path))


def test_dump_without_band_line_fails(tmp_path):
    path = tmp_path / "no_band.txt"
    path.write_text("vdd = 1.8\ncm = 0.99\noutp = 1\noutn = 1\nxcore.bpp = 1\n")
    with pytest.raises(DumpError, match="no band line"):
        read_dump(str(path))


# SCRIPT
def test_missing_dump_fails_and_writes_nothing(tmp_path):
    core, blocks = tmp_path / "core.inc", tmp_path / "blocks.inc"
    result = run_script(*(os.path.join(CASES, name) for name in DUMPS[:4]), os.path.join(CASES, "absent.txt"),
                        core, blocks)
    assert result.returncode != 0
    assert not core.exists() and not blocks.exists()


def test_script_without_the_band_1_dumps_fails(tmp_path):
    core, blocks = tmp_path / "core.inc", tmp_path / "blocks.inc"
    result = run_script(*(os.path.join(CASES, name) for name in DUMPS[:3]), core, blocks)
    assert result.returncode != 0
    assert not core.exists() and not blocks.exists()


def test_script_writes_both_files(tmp_path):
    core, blocks = tmp_path / "core.inc", tmp_path / "blocks.inc"
    result = run_script(*(os.path.join(CASES, name) for name in DUMPS), core, blocks)
    assert result.returncode == 0, result.stderr
    assert "Generated by scripts/make_nodeset.py" in core.read_text()
    assert ".nodeset v(xcore.xbq.xgm_in.sp)=" in core.read_text()
    assert "*vin_shift}" in core.read_text()
    assert ".nodeset v(bpp)=" in blocks.read_text()
    assert "*vin_shift" not in blocks.read_text()
    assert ".nodeset v(xbq.xgm_f.sinkb)={-1.2800+1.0000*vdd+1.2800*band-1.0000*band*vdd}" in blocks.read_text()
