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


def table_sweep(table, batches):
    def sweep(codes):
        batches.append(list(codes))
        return {code: table[code] for code in codes}
    return sweep


def test_search_matches_a_sweep_of_every_code():
    # 200 Hz a code from 14 kHz down, the target a third and two thirds of the way to the next,
    # and beyond either end
    table = {code: 14e3 - 200 * code for code in range(32)}
    for target in [14e3 - 200 * (code + share) for code in range(-1, 32) for share in (1 / 3, 2 / 3)]:
        batches = []
        code, peaks = measure.search_codes(table_sweep(table, batches), range(32), target)
        assert code == measure.best_code(table, target)
        assert len(peaks) <= 7 and len(batches) <= 6


def test_search_halves_then_sweeps_around_the_crossing():
    table = {code: 14050 - 200 * code for code in range(32)}
    batches = []
    code, peaks = measure.search_codes(table_sweep(table, batches), range(32), 10e3)
    assert code == 20
    assert batches == [[16], [24], [20], [22], [21], [19]]


def test_search_sees_past_a_non_monotonic_pair():
    # Code 16 peaks above code 15, so the halving ends between 16 and 17, one code away from 15.
    table = {code: 13020 - 200 * code for code in range(32)}
    table[16], table[17] = 10060.0, 9960.0
    code, _ = measure.search_codes(table_sweep(table, []), range(32), 10e3)
    assert code == 15 == measure.best_code(table, 10e3)


@pytest.mark.parametrize("straddle, code", [((10050.0, 9990.0), 13), ((10010.0, 9950.0), 12)])
def test_search_picks_the_nearer_of_the_straddling_codes(straddle, code):
    table = {code: 14e3 - 300 * code for code in range(32)}
    table[12], table[13] = straddle
    assert measure.search_codes(table_sweep(table, []), range(32), 10e3)[0] == code


def test_search_keeps_the_lower_code_on_a_tie():
    table = {code: 14e3 - 200 * code for code in range(32)}
    target = (table[12] + table[13]) / 2
    assert measure.search_codes(table_sweep(table, []), range(32), target)[0] == 12


def test_search_stays_inside_its_range():
    table = {code: 14050 - 200 * code for code in range(32)}
    batches = []
    code, peaks = measure.search_codes(table_sweep(table, batches), range(17, 24), 10e3)
    assert code == 20
    assert set(peaks) <= set(range(17, 24))


@pytest.mark.parametrize("codes", [range(0), range(0, 32, 2)])
def test_search_needs_a_contiguous_range(codes):
    with pytest.raises(measure.MeasureError, match="contiguous"):
        measure.search_codes(table_sweep({}, []), codes)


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


# BAND CHANGES

CLOCK = 1 / 32768
FIRST_CHANGE = 15e-6 + 28.5 * CLOCK
SECOND_CHANGE = 15e-6 + 70.5 * CLOCK


def band_change(start_band=0, ready_after=(565e-6, 565e-6), first_amplitude=(None, None),
                cm_step=(0.0, 0.0), out_amplitude=(0.2, 0.2), end=3.35e-3, ready_falls=(True, True)):
    """Two BAND changes, READY falling 2.5 clock periods after each and rising again later."""
    time = np.arange(0, end, 0.25e-6)
    vdd = np.clip(time / 10e-6, 0, 1) * VDD
    pd = np.where((time >= 10e-6) & (time < 30e-6), VDD, 0.0)
    pd = np.where(time < 10e-6, vdd, pd)

    bands = (start_band, 1 - start_band, start_band)
    changes = (FIRST_CHANGE, SECOND_CHANGE)
    segment = np.searchsorted(changes, time, side="right")
    band = np.array(bands)[segment] * VDD
    freq = np.array([measure.band_hz(b) for b in bands])[segment]

    # Phase kept across each change, as the bench's source does.
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(2 * math.pi * freq[:-1] * np.diff(time))

    ready = np.where(time >= 15e-6 + 27 * CLOCK, VDD, 0.0)
    amplitude = np.full_like(time, out_amplitude[0])
    common = np.full_like(time, 0.99)
    for index, at in enumerate(changes):
        rise = at + ready_after[index]
        low = (time >= at + 2.5 * CLOCK) & (time < rise) if ready_falls[index] else time < 0
        ready = np.where(low, 0.0, ready)
        after = time >= at
        amplitude = np.where(after, out_amplitude[index], amplitude)
        period = 1 / measure.band_hz(bands[index + 1])
        early = (time >= at) & (time < rise + period)
        if first_amplitude[index] is not None:
            amplitude = np.where(early, first_amplitude[index], amplitude)
        common = np.where(early, 0.99 + cm_step[index], common)
    return {
        "time": time, "vdd": vdd, "pd": pd, "band": band, "ready": ready,
        "outp": common + amplitude / 2 * np.sin(phase),
        "outn": common - amplitude / 2 * np.sin(phase),
        "srcp": 0.99 + 0.0125 * np.sin(phase),
        "srcn": 0.99 - 0.0125 * np.sin(phase),
    }


def test_known_band_change_figures():
    figures = measure.band_change_figures(band_change(
        ready_after=(560e-6, 540e-6), first_amplitude=(0.18, None), cm_step=(0.0, -0.004)))
    assert figures["to_band1_ready_us"] == pytest.approx(560.0, abs=0.5)
    assert figures["to_band0_ready_us"] == pytest.approx(540.0, abs=0.5)
    assert figures["ready_us"] == pytest.approx(560.0, abs=0.5)
    assert figures["to_band1_tone_error_db"] == pytest.approx(0.915, abs=0.01)
    assert figures["to_band0_tone_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["to_band0_cm_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["to_band1_gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.025), abs=0.02)


def test_band_change_gain_catches_factor_two():
    figures = measure.band_change_figures(band_change(out_amplitude=(0.1, 0.2)))
    assert figures["to_band0_gain_db"] - figures["to_band1_gain_db"] == pytest.approx(6.02, abs=0.02)


def test_band_change_starting_in_band_1():
    figures = measure.band_change_figures(band_change(start_band=1, ready_after=(560e-6, 540e-6),
                                                      end=3.45e-3))
    assert figures["to_band0_ready_us"] == pytest.approx(560.0, abs=0.5)
    assert figures["to_band1_ready_us"] == pytest.approx(540.0, abs=0.5)


@pytest.mark.parametrize("ready_after, worst", [((560e-6, 500e-6), 560.0), ((500e-6, 560e-6), 560.0)])
def test_band_change_ready_worst_in_both_orders(ready_after, worst):
    figures = measure.band_change_figures(band_change(ready_after=ready_after))
    assert figures["ready_us"] == pytest.approx(worst, abs=0.5)


@pytest.mark.parametrize("first_amplitude", [(0.18, 0.19), (0.19, 0.18)])
def test_band_change_tone_worst_in_both_orders(first_amplitude):
    figures = measure.band_change_figures(band_change(first_amplitude=first_amplitude))
    assert figures["tone_error_db"] == pytest.approx(0.915, abs=0.01)


@pytest.mark.parametrize("cm_step", [(0.006, -0.002), (0.002, -0.006)])
def test_band_change_cm_worst_in_both_orders(cm_step):
    figures = measure.band_change_figures(band_change(cm_step=cm_step))
    assert figures["cm_error_mv"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("falls, message", [((False, True), "did not fall after the change to band 1"),
                                            ((True, False), "did not fall after the change to band 0")])
def test_band_change_ready_must_fall(falls, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.band_change_figures(band_change(ready_falls=falls))


def test_band_change_ready_must_rise_before_next_change():
    with pytest.raises(measure.MeasureError, match="did not rise again after the change to band 1"):
        measure.band_change_figures(band_change(ready_after=(1.4e-3, 565e-6)))


def test_band_change_inverted_ready_fails():
    waves = band_change()
    waves["ready"] = VDD - waves["ready"]
    with pytest.raises(measure.MeasureError, match="READY is low at the change"):
        measure.band_change_figures(waves)


@pytest.mark.parametrize("ready_after, end, message", [
    ((700e-6, 565e-6), 3.35e-3, "settled window after the change to band 1"),
    ((565e-6, 565e-6), 3.2e-3, "settled window after the change to band 0"),
])
def test_band_change_windows_must_fit(ready_after, end, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.band_change_figures(band_change(ready_after=ready_after, end=end))


def test_band_change_needs_both_directions():
    waves = band_change()
    waves["band"] = np.where(waves["time"] < FIRST_CHANGE, 0.0, VDD)
    with pytest.raises(measure.MeasureError, match="one BAND change each way"):
        measure.band_change_figures(waves)


def test_band_change_pd_pulse_fails():
    waves = band_change()
    waves["pd"] = np.where((waves["time"] > 1.0e-3) & (waves["time"] < 1.01e-3), VDD, waves["pd"])
    with pytest.raises(measure.MeasureError, match="PD rose after it fell"):
        measure.band_change_figures(waves)


@pytest.mark.parametrize("case, message", [
    ("system_band_change_garbled.txt", "not numeric"),
    ("system_wake_missing_column.txt", "missing columns band"),
])
def test_band_change_bad_file_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_columns(CASES / case, measure.BAND_CHANGE_COLUMNS)


def test_band_hz_rejects_other_bands():
    assert measure.band_hz(1) == pytest.approx(5e3)
    with pytest.raises(measure.MeasureError, match="neither 0 nor 1"):
        measure.band_hz(2)
