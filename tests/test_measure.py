import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import (MeasureError, distortion_dbc, harmonic_amplitudes, largest_difference,
                     least_headroom, read_final_nodes, read_headroom, read_named_values,
                     read_waveform)

CASES = os.path.join(ROOT, "tests", "cases")


def tone(frequency, first, third, stop, points=20000, offset=0.0):
    # uneven steps, as an ngspice transient gives
    steps = np.linspace(1.0, 2.0, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= stop / time[-1]
    value = (offset + first * np.sin(2 * math.pi * frequency * time)
             + third * np.sin(2 * math.pi * 3 * frequency * time + 0.3))
    return time, value


# HARMONICS

def test_known_third_harmonic():
    time, value = tone(9876.0, 0.2, 0.002, 1.5e-3)
    assert distortion_dbc(time, value, 9876.0, 10) == pytest.approx(-40.0, abs=0.05)


def test_doubled_harmonic_moves_six_db():
    time, value = tone(9876.0, 0.2, 0.004, 1.5e-3)
    assert distortion_dbc(time, value, 9876.0, 10) == pytest.approx(-33.98, abs=0.05)


def test_amplitudes_ignore_offset():
    time, value = tone(10e3, 0.3, 0.0, 1.2e-3, offset=0.99)
    first, third = harmonic_amplitudes(time, value, 10e3, 10)
    assert first == pytest.approx(0.3, rel=1e-3)
    assert third < 1e-5


def test_window_longer_than_run_fails():
    time, value = tone(10e3, 0.3, 0.0, 0.8e-3)
    with pytest.raises(MeasureError, match="too short"):
        distortion_dbc(time, value, 10e3, 10)


# READERS

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_waveform(str(tmp_path / "absent.txt"))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0 1.0\n 1e-6 nonsense\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_waveform(str(path))


def test_time_running_back_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" 0.0 1.0\n 2e-6 1.0\n 1e-6 1.0\n")
    with pytest.raises(MeasureError, match="does not rise"):
        read_waveform(str(path))


def test_final_nodes_drop_scales_and_branches():
    table = read_final_nodes(os.path.join(ROOT, "tests", "cases", "pd_nodes_a.txt"))
    assert table == {"o": 0.5, "vdd": 1.8, "x1.n1": 0.25}


def test_final_nodes_short_line_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time o\n 0 1\n 1e-6\n")
    with pytest.raises(MeasureError, match="fields"):
        read_final_nodes(str(path))


# NODE COMPARISON

def test_largest_difference_either_order():
    first = {"a": 0.0, "b": 0.3, "c": 1.0}
    second = {"a": 0.01, "b": 0.0, "c": 1.05}
    assert largest_difference(first, second) == (pytest.approx(0.3), "b")
    assert largest_difference(second, first) == (pytest.approx(0.3), "b")


def test_different_node_lists_fail():
    with pytest.raises(MeasureError, match="node lists differ"):
        largest_difference({"a": 0.0}, {"b": 0.0})


# HEADROOM

def headroom_file(path, margins, periods=10):
    # as ngspice prints scalars with numdgt set to 12
    lines = [f"periods = {periods:.12e}"] + [f"{device} = {margin:.12e}" for device, margin in margins.items()]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_headroom_of_a_run():
    margins = read_headroom(os.path.join(CASES, "hd3_headroom.txt"), 10)
    assert len(margins) == 62
    assert margins["gm_in_inp"] == pytest.approx(0.2918, abs=1e-4)
    margin, device = least_headroom(margins)
    assert device == "gm_f_loadp0"
    assert margin == pytest.approx(0.0932, abs=1e-4)


@pytest.mark.parametrize("margins, worst", [
    ({"gm_in_tailp0": 0.03, "gm_fb_casn0": 0.08}, ("gm_in_tailp0", 0.03)),
    ({"gm_in_tailp0": 0.08, "gm_fb_casn0": 0.03}, ("gm_fb_casn0", 0.03)),
    ({"bufp_m5": 0.002, "bufn_m5": -0.05}, ("bufn_m5", -0.05)),
    ({"bufp_m5": -0.05, "bufn_m5": 0.002}, ("bufp_m5", -0.05)),
])
def test_least_headroom_in_both_orders(margins, worst):
    assert least_headroom(margins) == (worst[1], worst[0])


@pytest.mark.parametrize("names", [("gm_in_tailp0", "gm_in_tailn0"), ("gm_in_tailn0", "gm_in_tailp0")])
def test_equal_headroom_goes_to_the_first_name(names):
    assert least_headroom({name: 0.05 for name in names}) == (0.05, "gm_in_tailn0")


def test_headroom_reads_every_device(tmp_path):
    path = headroom_file(tmp_path / "headroom.txt", {"gm_q_inp": 0.125, "bufp_m1": -0.0125})
    assert read_headroom(path, 10) == {"gm_q_inp": 0.125, "bufp_m1": -0.0125}


def test_headroom_over_another_window_fails(tmp_path):
    path = headroom_file(tmp_path / "headroom.txt", {"gm_q_inp": 0.1}, periods=5)
    with pytest.raises(MeasureError, match="5 periods, not 10"):
        read_headroom(path, 10)


@pytest.mark.parametrize("text, message", [
    ("gm_q_inp = 1.0e-01\n", "no window length"),
    ("periods = 1.0e+01\n", "no device headroom"),
    ("periods = 1.0e+01\ngm_q_inp = nonsense\n", "not a number"),
    ("periods = 1.0e+01\ngm_q_inp 1.0e-01\n", "not NAME = VALUE"),
    ("periods = 1.0e+01\ngm_q_inp = 1.0e-01\ngm_q_inp = 2.0e-01\n", "appears twice"),
    ("periods = 1.0e+01\ngm_q_inp = nan\n", "not finite"),
    ("\n", "no data"),
])
def test_garbled_headroom_fails(tmp_path, text, message):
    path = tmp_path / "headroom.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        least_headroom(read_headroom(str(path), 10))


def test_missing_headroom_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_named_values(str(tmp_path / "absent.txt"))


# POST SCRIPTS

def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def hd3_run(folder, margins):
    time, value = tone(10e3, 0.2, 0.002, 1.5e-3)
    np.savetxt(folder / "hd3_output.txt", np.column_stack((time, value)))
    (folder / "hd3_tone.txt").write_text(" 0.0 10000.0\n")
    if margins is not None:
        headroom_file(folder / "hd3_headroom.txt", margins)


@pytest.mark.parametrize("margins, worst", [
    ({"gm_in_tailp0": 0.03, "gm_fb_casn0": 0.08}, "gm_in_tailp0"),
    ({"gm_in_tailp0": 0.08, "gm_fb_casn0": 0.03}, "gm_fb_casn0"),
])
def test_hd3_post_prints_known_figures(tmp_path, margins, worst):
    hd3_run(tmp_path, margins)
    result = run_post("hd3_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "hd3_dbc = -40.00" in result.stdout
    assert f"least headroom at {worst}" in result.stdout
    assert "headroom_mv = 30.0" in result.stdout


def test_hd3_post_without_headroom_fails(tmp_path):
    hd3_run(tmp_path, None)
    result = run_post("hd3_post.py", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert "hd3_headroom.txt" in result.stderr


def test_hd3_post_cut_waveform_fails(tmp_path):
    time, value = tone(10e3, 0.2, 0.002, 0.5e-3)
    np.savetxt(tmp_path / "hd3_output.txt", np.column_stack((time, value)))
    (tmp_path / "hd3_tone.txt").write_text(" 0.0 10000.0\n")
    result = run_post("hd3_post.py", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert "too short" in result.stderr


def test_pd_post_reports_worst_node(tmp_path):
    cases = os.path.join(ROOT, "tests", "cases")
    for name, case in (("pd_nodes_operation.txt", "pd_nodes_a.txt"),
                       ("pd_nodes_power_up.txt", "pd_nodes_b.txt")):
        with open(os.path.join(cases, case)) as source:
            (tmp_path / name).write_text(source.read())
    result = run_post("pd_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "float_mv = 40.00" in result.stdout
    assert "x1.n1" in result.stdout


def test_pd_post_missing_run_fails(tmp_path):
    result = run_post("pd_post.py", tmp_path)
    assert result.returncode != 0
    assert "float_mv" not in result.stdout


# TRIM SEARCH

def trim_search(folder, inductance, band=0, c0="16n", msb=16):
    """Best code, its f0 and the number of AC sweeps of the search on an RLC band-pass."""
    deck = folder / "trim_search.sp"
    deck.write_text(f"""trim search on an RLC band-pass with a binary capacitor bank
.param inductance={inductance} c0={c0} cu=0.5n msb={msb}
vband band 0 {1.8 * band}
.include {CASES}/trim_search_rlc.inc
.include {ROOT}/benches/trim_search.inc
.control
echo "best_code = $&best_code"
echo "best_f0 = $&best_f0"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("best_"))
    return int(float(figures["best_code"])), float(figures["best_f0"]), result.stdout.count("Data Rows : 201")


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def test_trim_search_finds_known_code(tmp_path):
    # L = 10 mH with C = 16 nF + code x 0.5 nF: code 19 gives 9966.7 Hz, the nearest to 10 kHz
    code, f0, sweeps = trim_search(tmp_path, "10m")
    assert code == 19
    assert f0 == pytest.approx(resonance(10e-3, 25.5e-9), rel=1e-3)
    assert sweeps <= 7


def test_trim_search_in_band_one_aims_at_five_kilohertz(tmp_path):
    # Four times the inductance halves every code's centre: code 19 gives 4983 Hz, the nearest
    # to 5 kHz, where a search still aimed at 10 kHz would stop at code 0 (6.29 kHz).
    code, f0, sweeps = trim_search(tmp_path, "40m", band=1)
    assert code == 19
    assert f0 == pytest.approx(resonance(40e-3, 25.5e-9), rel=1e-3)
    assert sweeps <= 7


@pytest.mark.parametrize("inductance, expected", [("20m", 0), ("5m", 31)])
def test_trim_search_stops_at_either_end(tmp_path, inductance, expected):
    # 20 mH puts code 0 at 8.9 kHz, below the target, and 5 mH puts code 31 at 12.7 kHz, above it
    code, f0, sweeps = trim_search(tmp_path, inductance)
    assert code == expected
    assert f0 == pytest.approx(resonance(float(inductance[:-1]) * 1e-3, 16e-9 + expected * 0.5e-9), rel=1e-3)


def test_trim_search_sees_past_a_non_monotonic_pair(tmp_path):
    # With the top bit at 14.6 units, code 16 sits above code 15. The halving ends between codes
    # 16 (10060 Hz) and 17 (9960 Hz), but the nearest to 10 kHz is code 15 (10020 Hz).
    code, f0, sweeps = trim_search(tmp_path, "10m", c0="17.73n", msb=14.6)
    assert code == 15
    assert f0 == pytest.approx(resonance(10e-3, 25.23e-9), rel=1e-3)
