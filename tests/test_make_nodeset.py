import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from make_nodeset import DumpError, nodeset_lines, read_dump

CASES = os.path.join(ROOT, "tests", "cases")


def dump(name):
    return read_dump(os.path.join(CASES, name))


def test_hint_picks_each_corner_by_supply():
    lines = nodeset_lines(dump("op_dump_tt.txt"), dump("op_dump_ss_cold.txt"), dump("op_dump_ff_hot.txt"))
    assert ".nodeset v(xcore.bpp)={vdd < 1.7 ? 0.8803 : (vdd > 1.9 ? 1.0799 : 0.9800)}" in lines


def test_control_nets_and_kit_internals_get_no_hint():
    nodes = dump("op_dump_tt.txt")
    assert "xcore.t0" not in nodes and "xcore.enb" not in nodes
    assert not any("#" in name for name in nodes)
    assert "bias_en" not in nodes
    assert "xcore.xbq.xgm_f.xr1.x0.rbody_3" not in nodes


def test_nodes_inside_the_drawn_cells_devices_get_no_hint():
    nodes = dump("op_dump_drawn.txt")
    assert "xcore.xbq.xgm_fb.x33.x0.t1" not in nodes and "xcore.xbq.xgm_f.x12.x0.t2" not in nodes
    assert nodes["xcore.xbq.xgm_fb.sp"] == 0.386 and nodes["xcore.xbq.xgm_f.r4"] == 0.386
    assert nodes["xcore.xbq.xgm_in.xr1.x0.t1"] == 0.3853


def test_different_node_lists_fail():
    typical = dump("op_dump_tt.txt")
    shorter = dict(typical)
    shorter.pop("xcore.bpp")
    with pytest.raises(DumpError, match="different nodes"):
        nodeset_lines(typical, shorter, typical)


def test_garbled_dump_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("xcore.bpp = nonsense\n")
    with pytest.raises(DumpError, match="not a number"):
        read_dump(str(path))


def test_missing_dump_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "make_nodeset.py"),
                             os.path.join(CASES, "absent.txt"), "x", "y"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert ".nodeset" not in result.stdout
