import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402


def model_impulse(f0, gain, quality, steps=model_run.RESPONSE_STEPS, step=model_run.STEP_S,
                  impulse=model_run.IMPULSE_V):
    """The linear part of squelch_model, stepped exactly as the RTL steps it."""
    omega = 2 / step * math.tan(math.pi * f0 * step)
    k = omega * step / 2
    band_pass = low_pass = last_input = 0.0
    output = []
    for index in range(steps):
        value = impulse if index == 0 else 0.0
        following = (band_pass * (1 - k / quality - k * k) + k * gain / quality * (value + last_input)
                     - 2 * k * low_pass) / (1 + k / quality + k * k)
        low_pass = low_pass + k * (band_pass + following)
        band_pass, last_input = following, value
        output.append(band_pass)
    return np.array(output)


def write_responses(path, tables, steps=model_run.RESPONSE_STEPS):
    lines = [f"{code} {value:.17e}" for code, samples in enumerate(tables) for value in samples[:steps]]
    path.write_text("\n".join(lines) + "\n")
    return path


# ANALYSIS

@pytest.mark.parametrize("f0", [6.2e3, 10.0e3, 19.5e3])
def test_known_biquad(f0):
    result = model_run.analyse(model_impulse(f0, 7.4, 1.93))
    assert result.f0 == pytest.approx(f0, rel=1e-5)
    assert result.gain_db == pytest.approx(20 * math.log10(7.4), abs=1e-3)
    assert result.q == pytest.approx(1.93, rel=5e-3)  # the bilinear map warps the band edges slightly


def test_gain_scales_with_the_impulse():
    result = model_run.analyse(2 * model_impulse(1e4, 7.4, 2.0))
    assert result.gain_db == pytest.approx(20 * math.log10(14.8), abs=1e-3)


def test_response_cut_short_fails():
    with pytest.raises(model_run.RunError, match="died away"):
        model_run.analyse(model_impulse(1e4, 7.4, 40.0, steps=2048))


def test_silent_model_fails():
    with pytest.raises(model_run.RunError, match="no response"):
        model_run.analyse(np.zeros(model_run.RESPONSE_STEPS))


def test_nearest_code_in_both_orders():
    low, high = model_run.Response(9.9e3, 17.0, 1.9), model_run.Response(10.05e3, 17.0, 1.9)
    assert model_run.nearest_code([low, high]) == 1
    assert model_run.nearest_code([high, low]) == 0


def test_nearest_code_in_band1():
    responses = [model_run.Response(f0, 17.0, 1.9) for f0 in (10.02e3, 7.1e3, 5.03e3, 4.9e3)]
    assert model_run.nearest_code(responses, model_run.TARGET_HZ[1]) == 2
    assert model_run.nearest_code(responses[::-1], model_run.TARGET_HZ[1]) == 1
    assert model_run.nearest_code(responses, model_run.TARGET_HZ[0]) == 0


def test_band1_span_reaches_its_lowest_codes():
    # At 2.4 kHz and Q 1.9 the lower band edge is near 1.84 kHz, under band 0's span
    samples = model_impulse(2.4e3, 7.4, 1.9)
    assert model_run.analyse(samples, span=model_run.SEARCH_SPAN_HZ[1]).f0 == pytest.approx(2.4e3, rel=1e-5)
    with pytest.raises(model_run.RunError, match="outside"):
        model_run.analyse(samples, span=model_run.SEARCH_SPAN_HZ[0])


# RESPONSE FILE

def test_responses_read_back(tmp_path):
    tables = [model_impulse(14e3 - 200 * code, 7.4, 1.9, steps=64) for code in range(32)]
    data = model_run.read_responses(write_responses(tmp_path / "t27.txt", tables, 64), steps=64)
    assert data.shape == (32, 64)
    assert data[31, 5] == pytest.approx(tables[31][5], rel=1e-15)


def test_missing_code_fails(tmp_path):
    tables = [np.ones(64)] * 31
    with pytest.raises(model_run.RunError, match="in order"):
        model_run.read_responses(write_responses(tmp_path / "t27.txt", tables, 64), steps=64)


def test_garbled_line_fails(tmp_path):
    path = write_responses(tmp_path / "t27.txt", [np.ones(64)] * 32, 64)
    lines = path.read_text().splitlines()
    lines[70] = "1 1.0e+00 extra"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_run.RunError, match="expected a code and a value"):
        model_run.read_responses(path, steps=64)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_run.RunError, match="missing"):
        model_run.read_responses(tmp_path / "t27.txt")


# PARAMETER FILE

def parameter_set(name="t27", count=32, gain=7.4, band=0):
    return model_run.ParameterSet(name=name, f0=[14e3 - 230 * code for code in range(count)], gain=gain, q=1.93,
                                  a3=0.069, band=band)


def test_parameter_file_holds_every_set():
    text = model_run.parameter_file([parameter_set("t27"), parameter_set("tm20")], "a test")
    assert text.startswith("// Written by model/model.py from a test.")
    assert text.count("model_sweep #(") == 2
    assert ".F0('{1.400000000e+04, 1.377000000e+04," in text
    assert "wait (t27.done && tm20.done);" in text
    assert text.count(".BAND(1'b0)") == 2


def test_parameter_file_carries_the_band():
    text = model_run.parameter_file([parameter_set("t27", band=1)], "a test")
    assert "model_sweep #(.NAME(\"t27\"), .BAND(1'b1), .F0('{1.400000000e+04," in text


@pytest.mark.parametrize("item", [parameter_set(count=31), parameter_set(name="27"), parameter_set(gain=math.nan),
                                  parameter_set(band=2)])
def test_bad_parameter_set_fails(item):
    with pytest.raises(model_run.RunError):
        model_run.parameter_file([item], "a test")


def test_model_peaks_at_its_table(tmp_path):
    """The RTL and its sweep bench, compiled by Verilator: every code peaks at its band's table.

    Band 1's table is not half of band 0's default, so a model that read the wrong table would miss it.
    """
    tables = {0: [14.4e3 / (1 + 0.0345 * code) for code in range(32)],
              1: [6.3e3 / (1 + 0.0345 * code) for code in range(32)]}
    sets = [model_run.ParameterSet(name=f"band{band}", f0=table, gain=7.4, q=1.93, a3=0.069, band=band)
            for band, table in tables.items()]
    parameters = tmp_path / "model_params.sv"
    parameters.write_text(model_run.parameter_file(sets, "a test"))
    model_run.simulate(model_run.build(tmp_path, parameters), tmp_path)
    for band, table in tables.items():
        samples = model_run.read_responses(tmp_path / f"band{band}.txt")
        for code in (0, 12, 31):
            result = model_run.analyse(samples[code], span=model_run.SEARCH_SPAN_HZ[band])
            assert result.f0 == pytest.approx(table[code], rel=1e-5)
            assert result.gain_db == pytest.approx(20 * math.log10(7.4), abs=0.01)
            assert result.q == pytest.approx(1.93, rel=5e-3)
