import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import seq_gl_spice as converter  # noqa: E402

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


@pytest.fixture
def design():
    return json.loads((CASES / "seq_gl_small.json").read_text())


def instances(text):
    return {line.split()[-1]: line.split()[1:-1] for line in text.splitlines()
            if line.startswith("x")}


def test_ports_and_pin_order(design):
    text = converter.to_spice(design, "squelch_seq", converter.kit_pin_orders(KIT))
    assert text.splitlines()[0] == (
        ".subckt squelch_seq_gl clk pd trim_pin_0 trim_pin_1 trim_pin_2 trim_pin_3 trim_pin_4 "
        "band_pin bias_en hold ready trim_0 trim_1 trim_2 trim_3 trim_4 band vdd vss")
    cells = instances(text)
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["clk", "count_0", "n7", "vss", "vss", "vdd",
                                                 "vdd", "bias_en"]
    assert cells["sky130_fd_sc_hd__nor2_1"] == ["bias_en", "pd", "vss", "vss", "vdd", "vdd", "hold"]
    assert cells["sky130_fd_sc_hd__nand2_1"][:2] == ["bias_en", "count_1"]
    assert cells["sky130_fd_sc_hd__conb_1"][4] == "count_0"
    assert cells["sky130_fd_sc_hd__dfstp_1"][:2] == ["clk", "trim_pin_3"]
    assert cells["sky130_fd_sc_hd__dfstp_1"][-1] == "trim_3"


def test_unknown_cell_fails(design):
    design["modules"]["squelch_seq"]["cells"]["tie"]["type"] = "sky130_fd_sc_hd__buf_8"
    with pytest.raises(ValueError, match="not a kit cell"):
        converter.to_spice(design, "squelch_seq", converter.kit_pin_orders(KIT))


def test_constant_pin_fails(design):
    design["modules"]["squelch_seq"]["cells"]["hold_gate"]["connections"]["B"] = ["1"]
    with pytest.raises(ValueError, match="constant"):
        converter.to_spice(design, "squelch_seq", converter.kit_pin_orders(KIT))


def test_missing_port_fails(design):
    broken = copy.deepcopy(design)
    del broken["modules"]["squelch_seq"]["ports"]["ready"]
    with pytest.raises(ValueError, match="exactly the ports"):
        converter.to_spice(broken, "squelch_seq", converter.kit_pin_orders(KIT))


def test_narrow_bus_fails(design):
    broken = copy.deepcopy(design)
    broken["modules"]["squelch_seq"]["ports"]["trim"]["bits"].pop()
    with pytest.raises(ValueError, match=r"trim\[4:0\]"):
        converter.to_spice(broken, "squelch_seq", converter.kit_pin_orders(KIT))


def test_garbled_json_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow/seq_gl_spice.py"),
                             str(CASES / "system_wake_garbled.txt"), str(kit), str(output)],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "seq_gl_spice:" in result.stderr
    assert not output.exists()
