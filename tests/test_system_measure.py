import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import system_measure as measure  # noqa: E402

VDD = 1.8
PD_EDGES = [(100e-6, "fall"), (250e-6, "rise"), (280e-6, "fall")]
READY_AT = 1083e-6


# SYNTHETIC WAKE-UP

def wake(end=2.2e-3, ready_at=READY_AT, out_amplitude=0.2, first_amplitude=None,
         cm_step=0.0, bumps=()):
    time = np.arange(0, end, 0.25e-6)
    vdd = np.clip(time / 10e-6, 0, 1) * VDD

    pd = vdd.copy()
    for at, edge in PD_EDGES:
        pd = np.where(time >= at, VDD if edge == "rise" else 0.0, pd)

    ready = np.where(time >= ready_at, VDD, 0.0)
    for start, height in bumps:
        ready = np.where((time >= start) & (time < start + 5e-6), height, ready)

    phase = 2 * math.pi * 10e3 * time
    amplitude = np.full_like(time, out_amplitude)
    if first_amplitude is not None:
        amplitude = np.where(time < ready_at + 0.2e-3, first_amplitude, out_amplitude)
    common = 0.99 + np.where(time < ready_at + 0.2e-3, cm_step, 0.0)
    return {
        "time": time, "vdd": vdd, "pd": pd, "ready": ready,
        "outp": common + amplitude / 2 * np.sin(phase),
        "outn": common - amplitude / 2 * np.sin(phase),
        "srcp": 0.99 + 0.0125 * np.sin(phase),
        "srcn": 0.99 - 0.0125 * np.sin(phase),
    }


def write_wake(path, waves):
    names = ["time"] + measure.WAVE_COLUMNS
    header = " ".join(["time"] + [f"v({name})" for name in measure.WAVE_COLUMNS])
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")


def test_known_wake_figures():
    figures = measure.wake_figures(wake(first_amplitude=0.18, cm_step=0.004))
    assert figures["ready_us"] == pytest.approx(803.0, abs=0.5)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.025), abs=0.02)
    assert figures["tone_error_db"] == pytest.approx(20 * math.log10(0.2 / 0.18), abs=0.02)
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["ready_early_v"] == pytest.approx(0.0, abs=1e-9)


def test_gain_catches_factor_two():
    full = measure.wake_figures(wake(out_amplitude=0.2))
    half = measure.wake_figures(wake(out_amplitude=0.1))
    assert full["gain_db"] - half["gain_db"] == pytest.approx(6.02, abs=0.02)


def test_ready_time_from_last_pd_fall():
    figures = measure.wake_figures(wake(ready_at=1100e-6))
    assert figures["ready_us"] == pytest.approx(820.0, abs=0.5)


def test_ready_time_uses_rising_edge():
    waves = wake()
    waves["ready"] = VDD - waves["ready"]
    with pytest.raises(measure.MeasureError, match="READY never rose"):
        measure.wake_figures(waves)


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_ready_early_takes_highest(first, second):
    figures = measure.wake_figures(wake(bumps=[(60e-6, first), (260e-6, second)]))
    assert figures["ready_early_v"] == pytest.approx(0.08, abs=1e-9)


def test_ready_early_covers_a_full_sequence():
    figures = measure.wake_figures(wake(bumps=[(1060e-6, 0.3)]))
    assert figures["ready_early_v"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("first, error_db", [(0.18, 0.915), (0.22, 0.828)])
def test_tone_error_in_both_directions(first, error_db):
    figures = measure.wake_figures(wake(first_amplitude=first))
    assert figures["tone_error_db"] == pytest.approx(error_db, abs=0.01)


@pytest.mark.parametrize("step", [0.006, -0.006])
def test_cm_error_is_absolute(step):
    figures = measure.wake_figures(wake(cm_step=step))
    assert figures["cm_error_mv"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("end", [1.0e-3, 1.65e-3, 1.78e-3])
def test_cut_waveform_fails(end):
    with pytest.raises(measure.MeasureError, match="run ends"):
        measure.wake_figures(wake(end=end))


# TRIM SEARCH

def test_peak_frequency_of_sweep():
    sweep = measure.read_columns(CASES / "system_trim_sweep.txt", ["gain"])
    peak = measure.peak_frequency(sweep["frequency"], sweep["gain"])
    assert 9.9e3 < peak < 10.3e3


def test_peak_frequency_of_known_curve():
    freq = np.logspace(3, 5, 401)
    gain = 8 / np.sqrt(1 + 4 * (freq / 12e3 - 12e3 / freq) ** 2)
    assert measure.peak_frequency(freq, gain) == pytest.approx(12e3, rel=0.002)


def test_peak_at_sweep_edge_fails():
    freq = np.linspace(1e3, 5e3, 10)
    with pytest.raises(measure.MeasureError, match="edge of the sweep"):
        measure.peak_frequency(freq, freq)


@pytest.mark.parametrize("peaks, code", [({3: 9.9e3, 4: 10.2e3}, 3), ({3: 10.2e3, 4: 9.9e3}, 4)])
def test_best_code_in_both_orders(peaks, code):
    assert measure.best_code(peaks) == code


# BAD INPUTS

@pytest.mark.parametrize("case, message", [
    ("system_wake_garbled.txt", "not numeric"),
    ("system_wake_missing_column.txt", "missing columns srcn"),
    ("no_such_file.txt", "no such waveform file"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_columns(CASES / case, measure.WAVE_COLUMNS)


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "benches/system_measure.py"), str(path)],
                          capture_output=True, text=True, check=False)


def test_cli_prints_figures(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path, wake())
    result = run_cli(path)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == measure.FIGURES


@pytest.mark.parametrize("case", ["system_wake_garbled.txt", "no_such_file.txt"])
def test_cli_bad_file_prints_no_figure(case):
    result = run_cli(CASES / case)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "system:" in result.stderr


def test_cli_cut_waveform_prints_no_figure(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path, wake(end=1.5e-3))
    result = run_cli(path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "run ends" in result.stderr
