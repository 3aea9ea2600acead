import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import res_tc

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def lengths(text):
    return [float(value) for value in re.findall(r"l=(\S+)", text) if "res_xhigh" in text]


def test_factor_matches_the_model_card_at_the_corners():
    assert res_tc.factor(27) == 1
    assert res_tc.factor(-20) == pytest.approx(1.075054, abs=1e-6)
    assert res_tc.factor(85) == pytest.approx(0.923823, abs=1e-6)


@pytest.mark.parametrize("sheet", ["typ", "high", "low"])
@pytest.mark.parametrize("temp, expected", [(-20, 1.075), (85, 0.924)])
def test_restore_follows_the_0p35_card_about_27_c(tmp_path, sheet, temp, expected):
    # res_xhigh_po_0p35 calls the __base card: tc1 = -1.47e-3, tc2 = 2.7e-6, no sheet term, no tnom
    scale, count = res_tc.restore(os.path.join(CASES, "res_tc_cells.spice"), str(tmp_path / "out.spice"),
                                  sheet, temp)
    assert count == 2
    assert scale == pytest.approx(expected, abs=0.002)


def test_cold_lengthens_and_hot_shortens_the_effective_length():
    cold, count = res_tc.rescale(read("res_tc_cells.spice"), res_tc.factor(-20))
    hot, _ = res_tc.rescale(read("res_tc_cells.spice"), res_tc.factor(85))
    assert count == 2
    assert "xr1 a mid vss sky130_fd_pr__res_xhigh_po_0p35 l=29.02202 ; unit" in cold
    assert "l=24.94773" in hot
    # the body in metres keeps its unit and its scale
    assert "l=2.902202e-05" in cold


def test_other_devices_and_comments_are_left_alone():
    text, _ = res_tc.rescale(read("res_tc_cells.spice"), 1.1)
    assert "xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text
    assert text.startswith("* two bodies of 27 um")


def test_garbled_length_fails():
    with pytest.raises(res_tc.NetlistError):
        res_tc.rescale(read("res_tc_garbled.spice"), 1.1)


def test_body_without_length_fails():
    with pytest.raises(res_tc.NetlistError):
        res_tc.rescale("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n", 1.1)


def test_scale_outside_the_kit_fails():
    with pytest.raises(res_tc.NetlistError):
        res_tc.rescale(read("res_tc_cells.spice"), 2.0)


def test_command_line_fails_on_missing_netlist(tmp_path):
    with pytest.raises(SystemExit) as stop:
        res_tc.main(["res_tc.py", str(tmp_path / "none.spice"), str(tmp_path / "out"), "typ", "27"])
    assert "res_tc:" in str(stop.value)


def test_command_line_fails_on_unknown_corner(tmp_path):
    with pytest.raises(SystemExit):
        res_tc.main(["res_tc.py", os.path.join(CASES, "res_tc_cells.spice"), str(tmp_path / "out"),
                     "nominal", "27"])
