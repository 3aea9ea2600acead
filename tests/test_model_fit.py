import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402

GM = 0.48e-6
GM_IN = 1.86e-6
GM_Q = 0.24e-6
A3 = {"in": 0.067, "q": 0.05, "cmfb": 0.08}
FREQUENCY = 1e3 * 10 ** (np.arange(21) / 10)


def trim_capacitance(code):
    return 5.2e-12 + 0.19e-12 * code


# SYNTHETIC BLOCK RUNS
# Every block is ideal unless a case says otherwise: real transconductances, no conductance,
# capacitance only where given, a buffer of exactly one.

def write_blocks(folder, cmfb_pf=0.0, in_pf=0.0, q_pf=0.0, gate_pf=0.0, buffer_pf=0.0, out_ns=0.0,
                 gm_scale=1.0, common_mode=0.002, ramp_cap=2e-9, impedance=1.0):
    """impedance divides every transconductance in the ramp and in AC alike, as band 1 does by 2."""
    folder.mkdir(parents=True, exist_ok=True)
    omega = 2 * np.pi * FREQUENCY
    gms = {"in": GM_IN / impedance, "q": GM_Q / impedance, "cmfb": GM / impedance}

    # Ramp up to 0.3 V, down to -0.3 V and back, with a capacitive current that flips with the slope
    time = np.linspace(0, 4e-3, 801)
    volts = np.interp(time, [0, 1e-3, 3e-3, 4e-3], [0, 0.3, -0.3, 0])
    slope = np.gradient(volts, time)
    lines = [" time v(drive) i(vout_in) i(vout_q) i(vout_cmfb)"]
    for index, (moment, volt) in enumerate(zip(time, volts)):
        currents = [gms[name] * gm_scale * (volt - A3[name] * volt ** 3) + ramp_cap * slope[index]
                    for name in model_fit.TRANSCONDUCTORS]
        lines.append(" ".join(f"{value:.12e}" for value in [moment, volt, *currents]))
    (folder / "block_ramp.txt").write_text("\n".join(lines) + "\n")

    def row(values):
        return " ".join(f"{part:.12e}" for value in values for part in (value.real, value.imag))

    fixture = {"in": (in_pf + cmfb_pf) * 1e-12, "q": (q_pf + cmfb_pf) * 1e-12, "cmfb": cmfb_pf * 1e-12}
    header = " ".join(model_fit.complex_header(model_fit.AC_IN_VECTORS))
    lines = [header]
    for index, frequency in enumerate(FREQUENCY):
        drive = [gms["in"], gms["q"], gms["cmfb"],
                 0, -1j * omega[index] * gate_pf * 1e-12, -1j * omega[index] * gate_pf * 1e-12,
                 -1j * omega[index] * buffer_pf * 1e-12, 0.5]
        lines.append(f"{frequency:.12e} " + row(drive))
    (folder / "block_ac_in.txt").write_text("\n".join(lines) + "\n")

    lines = [" ".join(model_fit.complex_header(model_fit.AC_OUT_VECTORS))]
    for index, frequency in enumerate(FREQUENCY):
        loads = [-(out_ns * 1e-9 + 1j * omega[index] * fixture[name]) for name in model_fit.TRANSCONDUCTORS]
        lines.append(f"{frequency:.12e} " + row(loads))
    (folder / "block_ac_out.txt").write_text("\n".join(lines) + "\n")

    rows = [f"{1e4:.12e} 0.0 {-2 * np.pi * 1e4 * trim_capacitance(code):.12e}" for code in range(32)]
    (folder / "block_trim.txt").write_text("\n".join(rows) + "\n")
    (folder / "block_op.txt").write_text(f"common_mode in={common_mode} q={common_mode} cmfb={common_mode}\n")
    return folder


def fitted(folder, wires=None, band=0):
    return model_fit.fit(model_fit.read_blocks(folder, wires or {"bp": 0.0, "lp": 0.0}), band)


# TRANSFER

def test_exact_cubic_is_recovered():
    volts = np.linspace(-0.2, 0.2, 41)
    gm, a3 = model_fit.transfer_fit(volts, 0.5e-6 * (volts - 0.07 * volts ** 3))
    assert gm == pytest.approx(0.5e-6, rel=1e-9)
    assert a3 == pytest.approx(0.07, rel=1e-6)


def test_expanding_cubic_keeps_its_sign():
    volts = np.linspace(-0.2, 0.2, 41)
    _, a3 = model_fit.transfer_fit(volts, 0.5e-6 * (volts + 0.04 * volts ** 3 + 0.3 * volts ** 5))
    assert a3 == pytest.approx(-0.04, rel=1e-6)


def test_inverted_transconductor_fails():
    volts = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.transfer_fit(volts, -0.5e-6 * volts)


def test_short_sweep_fails():
    volts = np.linspace(0, 0.2, 21)
    with pytest.raises(model_fit.FitError, match="cover"):
        model_fit.transfer_fit(volts, 0.5e-6 * volts)


def test_ramp_halves_cancel_the_capacitive_current(tmp_path):
    transfer = model_fit.read_transfer(write_blocks(tmp_path, ramp_cap=5e-9))
    for name in model_fit.TRANSCONDUCTORS:
        gm, a3 = model_fit.transfer_fit(*transfer[name])
        assert a3 == pytest.approx(A3[name], rel=2e-3)


def test_equivalent_cubic():
    assert model_fit.equivalent_a3(0.07, 0.07, 2.0) == pytest.approx(0.07)
    # A quarter period apart, so opposite signs do not cancel
    assert model_fit.equivalent_a3(-0.05, 0.05, 1.5) == pytest.approx(0.05)
    assert model_fit.equivalent_a3(0.0, 0.1, 1.5) == pytest.approx(0.2 / math.hypot(2, 2))
    assert model_fit.equivalent_a3(-0.1, 0.01, 1.5) < 0
    assert model_fit.equivalent_a3(0.01, -0.1, 1.5) < 0


# KNOWN TABLES

def test_ideal_blocks_give_gm_over_c(tmp_path):
    result = fitted(write_blocks(tmp_path))
    for code in range(32):
        expected = GM / (2 * np.pi * trim_capacitance(code))
        assert result.f0[code] == pytest.approx(expected, rel=2e-4)
    assert result.gain == pytest.approx(GM_IN / GM_Q, rel=1e-3)
    assert result.q == pytest.approx(GM / GM_Q, rel=5e-3)
    assert result.a3 == pytest.approx(model_fit.equivalent_a3(A3["q"], A3["cmfb"], result.q), rel=1e-3)
    assert result.figures["trim_code0_pf"] == pytest.approx(2 * 5.2, rel=1e-9)


def test_band1_grid_follows_the_lower_band(tmp_path):
    # A third of every transconductance takes the lower band edges of the last codes under band 0's grid
    folder = write_blocks(tmp_path, impedance=3.0)
    result = fitted(folder, band=1)
    for code in (0, 12, 31):
        assert result.f0[code] == pytest.approx(GM / 3 / (2 * np.pi * trim_capacitance(code)), rel=2e-4)
    assert result.gain == pytest.approx(GM_IN / GM_Q, rel=1e-3)
    assert result.q == pytest.approx(GM / GM_Q, rel=5e-3)
    with pytest.raises(model_fit.FitError, match="-3 dB point lies outside"):
        fitted(folder, band=0)


def test_response_grids():
    for band, (low, high) in enumerate([(2e3, 50e3), (1e3, 25e3)]):
        grid = model_fit.response_grid(band)
        assert grid[0] == pytest.approx(low)
        assert 0.99 * high < grid[-1] <= high


def test_parasitics_count_on_their_own_node(tmp_path):
    # gm_cmfb loads both nodes, gm_in, gm_q, gm_q's and gm_f's gates and the buffers load BP only
    result = fitted(write_blocks(tmp_path, cmfb_pf=0.1, in_pf=0.05, q_pf=0.02, gate_pf=0.03, buffer_pf=0.01),
                    wires={"bp": 40e-15, "lp": 20e-15})
    band_pass = 0.1 + 0.05 + 0.02 + 2 * 0.03 + 0.01 + 0.02
    low_pass = 0.1 + 0.03 + 0.01
    for code in (0, 17, 31):
        total = trim_capacitance(code) * 1e12
        expected = GM / (2 * np.pi * 1e-12 * math.sqrt((total + band_pass) * (total + low_pass)))
        assert result.f0[code] == pytest.approx(expected, rel=2e-4)
    assert result.figures["bp_parasitic_ff"] == pytest.approx(2e3 * band_pass, rel=1e-6)
    assert result.figures["lp_parasitic_ff"] == pytest.approx(2e3 * low_pass, rel=1e-6)


def test_output_conductance_lowers_gain(tmp_path):
    ideal = fitted(write_blocks(tmp_path / "ideal"))
    lossy = fitted(write_blocks(tmp_path / "lossy", out_ns=2.0))
    assert lossy.gain < ideal.gain
    assert lossy.figures["lp_conductance_pct"] == pytest.approx(100 * 2e-9 / GM_Q, rel=1e-6)


# BAD INPUTS

@pytest.mark.parametrize("name", ["block_ramp.txt", "block_ac_in.txt", "block_ac_out.txt", "block_trim.txt",
                                  "block_op.txt"])
def test_missing_file_fails(tmp_path, name):
    (write_blocks(tmp_path) / name).unlink()
    with pytest.raises(model_fit.FitError, match="missing"):
        model_fit.read_blocks(tmp_path, {"bp": 0.0, "lp": 0.0})


def test_garbled_ac_file_fails(tmp_path):
    folder = write_blocks(tmp_path)
    lines = (folder / "block_ac_in.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e-06", "e-O6", 1)
    (folder / "block_ac_in.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.read_blocks(folder, {"bp": 0.0, "lp": 0.0})


def test_short_trim_table_fails(tmp_path):
    folder = write_blocks(tmp_path)
    lines = (folder / "block_trim.txt").read_text().splitlines()
    (folder / "block_trim.txt").write_text("\n".join(lines[:31]) + "\n")
    with pytest.raises(model_fit.FitError, match="32 rows"):
        model_fit.read_blocks(folder, {"bp": 0.0, "lp": 0.0})


def test_renamed_column_fails(tmp_path):
    folder = write_blocks(tmp_path)
    text = (folder / "block_ac_out.txt").read_text().replace("i(vout_q)", "i(vout_x)")
    (folder / "block_ac_out.txt").write_text(text)
    with pytest.raises(model_fit.FitError, match="expected the columns"):
        model_fit.read_blocks(folder, {"bp": 0.0, "lp": 0.0})


def test_lost_common_mode_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="common mode"):
        fitted(write_blocks(tmp_path, common_mode=0.2))


def test_ramp_and_ac_must_agree(tmp_path):
    with pytest.raises(model_fit.FitError, match="disagree"):
        fitted(write_blocks(tmp_path, gm_scale=2.0))


def test_nan_in_ramp_fails(tmp_path):
    folder = write_blocks(tmp_path)
    lines = (folder / "block_ramp.txt").read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " ".join(fields)
    (folder / "block_ramp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_fit.FitError, match="nan"):
        model_fit.read_blocks(folder, {"bp": 0.0, "lp": 0.0})


# WIRE LOADS

def test_wire_loads_add_up_over_files():
    loads = model_fit.wire_loads([CASES / "model_wires_biquad.spice", CASES / "model_wires_core.spice"])
    assert loads["bp"] == pytest.approx(35e-15)
    assert loads["lp"] == pytest.approx(20e-15)


def test_unequal_legs_fail():
    with pytest.raises(model_fit.FitError, match="different"):
        model_fit.wire_loads([CASES / "model_wires_unequal.spice"])


def test_missing_wire_load_fails():
    with pytest.raises(model_fit.FitError, match="no wire load"):
        model_fit.wire_loads([CASES / "model_wires_core.spice"])
