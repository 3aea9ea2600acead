import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_records  # noqa: E402

STEPS = 20000


def tone(cycles, amplitude=0.2, third_dbc=-60.0, fifth_dbc=-90.0, steps=STEPS):
    phase = 2 * np.pi * cycles * np.arange(steps) / steps
    return amplitude * (np.sin(phase) + 10 ** (third_dbc / 20) * np.sin(3 * phase + 0.4)
                        + 10 ** (fifth_dbc / 20) * np.cos(5 * phase))


# DEFAULTS OF THE MODEL

def test_model_defaults_read():
    table, gain = model_records.default_parameters(ROOT / "rtl/squelch_model.sv")
    assert len(table) == 32 and table[0] > table[-1]
    # within the peak gain row's 16.5 to 19.5 dB
    assert 10 ** (16.5 / 20) < gain < 10 ** (19.5 / 20)


def test_short_table_fails():
    with pytest.raises(model_records.RecordError, match="32 positive numbers"):
        model_records.default_parameters(CASES / "model_defaults_short.sv")


def test_trimmed_code_in_both_orders():
    assert model_records.trimmed([10.3e3, 9.9e3]) == (1, 9.9e3)
    assert model_records.trimmed([9.9e3, 10.3e3]) == (0, 9.9e3)


# SPECTRA

def test_coherent_frequency():
    frequency, cycles = model_records.coherent(10122.6, STEPS)
    assert (frequency, cycles) == (pytest.approx(10100.0), 202)


def test_tone_too_high_fails():
    with pytest.raises(model_records.RecordError, match="does not fit"):
        model_records.coherent(90e3, STEPS)


def test_known_harmonics():
    samples = tone(200)
    assert model_records.harmonics(samples, 200, (1,))[0] == pytest.approx(0.2, rel=1e-9)
    assert model_records.distortion_dbc(samples, 200, 3) == pytest.approx(-60.0, abs=1e-6)
    assert model_records.distortion_dbc(samples, 200, 5) == pytest.approx(-90.0, abs=1e-6)


def test_spurs_largest_first():
    samples = tone(200, third_dbc=-90.0, fifth_dbc=-60.0)
    spurs = model_records.largest_spurs(samples, 200, count=2)
    assert [round(frequency) for frequency, _ in spurs] == [50000, 30000]
    assert spurs[0][1] == pytest.approx(-60.0, abs=1e-6)


def test_garbled_record_fails():
    samples = tone(200)
    samples[7] = np.nan
    with pytest.raises(model_records.RecordError, match="nan"):
        model_records.harmonics(samples, 200)


def test_no_tone_fails():
    with pytest.raises(model_records.RecordError, match="no tone"):
        model_records.distortion_dbc(np.zeros(STEPS), 200, 3)


# TRANSISTORS' FIGURE

def test_transistors_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("res_tc_factor = 0.995071\nhd3_dbc = -74.02\nheadroom_mv = 40.1\n")
    assert model_records.transistors_hd3(log) == pytest.approx(-74.02)


def test_transistors_figure_missing(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("run_deck: ngspice failed\n")
    with pytest.raises(model_records.RecordError, match="no hd3_dbc"):
        model_records.transistors_hd3(log)


def test_comparison_in_both_orders():
    assert "0.8 dB below the transistors" in model_records.comparison_text(-74.8, -74.0)
    assert "0.8 dB above the transistors" in model_records.comparison_text(-74.0, -74.8)
    assert "missing" in model_records.comparison_text(-74.0, None)
