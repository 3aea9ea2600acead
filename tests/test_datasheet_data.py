import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_data as data  # noqa: E402

GRID = [2e3 * 10 ** (index / 100) for index in range(141)]
VDD = 1.8


# SYNTHETIC AC SWEEPS

def band_pass(frequency, centre, quality=2.0, gain=8.0):
    ratio = frequency / centre - centre / frequency
    return gain / math.sqrt(1 + (quality * ratio) ** 2)


def centres(top=14.4e3, step=0.0345):
    return [top / (1 + step * code) for code in range(32)]


def write_sweeps(path, centre_list):
    lines = [f" {frequency:.8e}  {band_pass(frequency, centre):.8e} "
             for centre in centre_list for frequency in GRID]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_centre_frequencies_known_answer(tmp_path):
    expected = centres()
    found = data.centre_frequencies(data.code_responses(write_sweeps(tmp_path / "ac_sweep.txt", expected)))
    assert len(found) == 32
    for code in range(32):
        assert found[code] == pytest.approx(expected[code], rel=2e-3)


def test_centre_frequencies_follow_a_halved_array(tmp_path):
    halved = [centre / 2 for centre in centres(top=28.8e3)]
    found = data.centre_frequencies(data.code_responses(write_sweeps(tmp_path / "ac_sweep.txt", halved)))
    assert found[0] == pytest.approx(14.4e3, rel=2e-3)
    assert found[31] == pytest.approx(14.4e3 / (1 + 0.0345 * 31), rel=2e-3)


def test_trimmed_code_known_answer(tmp_path):
    # code 12 at 10.184 kHz (1.84 %), code 13 at 9.941 kHz (0.59 %)
    found = data.centre_frequencies(data.code_responses(write_sweeps(tmp_path / "ac_sweep.txt", centres())))
    best = data.trimmed_code(found)
    assert best == 13
    assert data.error_pct(found[best]) == pytest.approx(0.59, abs=0.05)


def test_trimmed_code_both_orders():
    assert data.trimmed_code([9.0e3, 10.5e3]) == 1
    assert data.trimmed_code([10.5e3, 9.0e3]) == 0
    assert data.trimmed_code([11.0e3, 9.5e3, 9.2e3]) == 1
    assert data.trimmed_code([9.2e3, 9.5e3, 11.0e3]) == 1


def test_trimmed_code_tie_takes_lower_code():
    assert data.trimmed_code([10.2e3, 9.8e3]) == 0


def test_error_pct_sign_and_scale():
    assert data.error_pct(10.2e3) == pytest.approx(2.0)
    assert data.error_pct(9.8e3) == pytest.approx(2.0)
    assert data.error_pct(20e3) == pytest.approx(100.0)


@pytest.mark.parametrize("values", [[], [10e3, float("nan")], [10e3, -9e3]])
def test_trimmed_code_refuses_bad_centres(values):
    with pytest.raises(data.DataError):
        data.trimmed_code(values)


def test_sweeps_missing(tmp_path):
    with pytest.raises(data.DataError, match="missing"):
        data.code_responses(tmp_path / "ac_sweep.txt")


def test_sweeps_garbled():
    with pytest.raises(data.DataError, match="not a number"):
        data.code_responses(CASES / "datasheet/ac_sweep_garbled.txt")


def test_sweeps_short():
    with pytest.raises(data.DataError, match="1 sweeps"):
        data.code_responses(CASES / "ac_short/ac_sweep.txt")


def test_peak_at_the_sweep_edge_fails(tmp_path):
    edge = centres()
    edge[31] = 1.5e3
    responses = data.code_responses(write_sweeps(tmp_path / "ac_sweep.txt", edge))
    with pytest.raises(data.DataError, match="code 31"):
        data.centre_frequencies(responses)


# NETLIST SOURCES

def test_sources_extracted_and_schematic():
    sources = data.netlist_sources(CASES / "datasheet/cells_extracted.spice")
    assert sources == {"gm_cmfb": "extracted", "gm_in": "schematic", "out_buffer": "schematic"}
    label = data.source_label(sources, ["gm_in", "gm_cmfb", "out_buffer"])
    assert label == "transistors, gm_cmfb extracted, other blocks from their schematics"


def test_sources_all_schematic():
    sources = data.netlist_sources(CASES / "datasheet/cells_schematic.spice")
    assert data.source_label(sources, ["gm_cmfb", "gm_in"]) == "transistors, every block from its schematic"


def test_sources_unknown_note_fails():
    with pytest.raises(data.DataError, match="unknown source"):
        data.netlist_sources(CASES / "datasheet/cells_garbled.spice")


def test_sources_without_title_fails():
    with pytest.raises(data.DataError, match="not a cells file"):
        data.netlist_sources(CASES / "datasheet/cells_no_title.spice")


def test_sources_missing_file(tmp_path):
    with pytest.raises(data.DataError, match="cannot read"):
        data.netlist_sources(tmp_path / "cells.spice")


def test_source_label_needs_every_block():
    sources = data.netlist_sources(CASES / "datasheet/cells_extracted.spice")
    with pytest.raises(data.DataError, match="trim_array"):
        data.source_label(sources, ["gm_cmfb", "trim_array"])


# RUNS AND COMMANDS

COMMANDS = [f"signoff sim signoff/squelch_biquad.toml {bench} --corner {corner} --samples 0 "
            f"--out build/datasheet/{bench}_{corner}"
            for bench, corner in (("ac", "tt"), ("ac", "ss_cold"), ("system", "tt"))]


def test_run_command_picks_its_run():
    assert data.run_command(COMMANDS, "build/datasheet", "ac", "ss_cold") == COMMANDS[1]
    assert data.run_command(COMMANDS, "build/datasheet", "system", "tt") == COMMANDS[2]


def test_run_command_missing_or_twice():
    with pytest.raises(data.DataError, match="0 commands"):
        data.run_command(COMMANDS, "build/datasheet", "ac", "ff_hot")
    with pytest.raises(data.DataError, match="2 commands"):
        data.run_command(COMMANDS + COMMANDS[:1], "build/datasheet", "ac", "tt")


def test_run_folder(tmp_path):
    folder = tmp_path / "ac_tt/spec/ac/tt"
    folder.mkdir(parents=True)
    assert data.run_folder(tmp_path, "ac", "tt") == folder
    with pytest.raises(data.DataError, match="no run of ac at ff_hot"):
        data.run_folder(tmp_path, "ac", "ff_hot")


def test_run_folder_of_a_whole_run(tmp_path):
    folder = tmp_path / "spec/ac/ss_cold"
    folder.mkdir(parents=True)
    assert data.run_folder(tmp_path, "ac", "ss_cold", whole=True) == folder
    # a signoff sim folder is not read as a whole run, nor the other way round
    (tmp_path / "ac_tt/spec/ac/tt").mkdir(parents=True)
    with pytest.raises(data.DataError, match="no run of ac at tt"):
        data.run_folder(tmp_path, "ac", "tt", whole=True)
    with pytest.raises(data.DataError, match="no run of ac at ss_cold"):
        data.run_folder(tmp_path, "ac", "ss_cold")


# WAKE-UP

def write_wake(path, ready_at=1083e-6, amplitude=0.2):
    time = np.arange(0, 2.2e-3, 0.25e-6)
    vdd = np.clip(time / 10e-6, 0, 1) * VDD
    pd = vdd.copy()
    for at, level in ((100e-6, 0.0), (250e-6, VDD), (280e-6, 0.0)):
        pd = np.where(time >= at, level, pd)
    ready = np.where(time >= ready_at, VDD, 0.0)
    tone = np.sin(2 * math.pi * 10e3 * time)
    table = np.column_stack([time, vdd, pd, ready, 0.99 + amplitude / 2 * tone,
                             0.99 - amplitude / 2 * tone, 0.99 + 0.0125 * tone, 0.99 - 0.0125 * tone])
    header = "time v(vdd) v(pd) v(ready) v(outp) v(outn) v(srcp) v(srcn)"
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


def test_wake_known_answer(tmp_path):
    traces = data.wake_traces(write_wake(tmp_path / "wake.txt"))
    assert traces["pd_fall"] == pytest.approx(280e-6, abs=0.5e-6)
    assert traces["ready_rise"] == pytest.approx(1083e-6, abs=0.5e-6)
    assert traces["figures"]["ready_us"] == pytest.approx(803.0, abs=0.5)
    assert traces["figures"]["gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.025), abs=0.02)

    # OUTP - OUTN, not its negative or the single leg: a quarter period in, the tone is at +0.2 V
    quarter = np.argmin(np.abs(traces["time"] - 1.525e-3))
    assert traces["output"][quarter] == pytest.approx(0.2, abs=1e-3)
    assert traces["source"][quarter] == pytest.approx(0.025, abs=1e-4)


def test_wake_ready_moves_with_the_run(tmp_path):
    traces = data.wake_traces(write_wake(tmp_path / "wake.txt", ready_at=1100e-6))
    assert traces["ready_rise"] == pytest.approx(1100e-6, abs=0.5e-6)
    assert traces["figures"]["ready_us"] == pytest.approx(820.0, abs=0.5)


def test_wake_missing(tmp_path):
    with pytest.raises(data.DataError, match="no such waveform file"):
        data.wake_traces(tmp_path / "wake.txt")


def test_wake_garbled():
    with pytest.raises(data.DataError, match="not numeric"):
        data.wake_traces(CASES / "system_wake_garbled.txt")


def test_wake_missing_column():
    with pytest.raises(data.DataError, match="missing columns"):
        data.wake_traces(CASES / "system_wake_missing_column.txt")


def test_wake_cut_short(tmp_path):
    path = write_wake(tmp_path / "wake.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4000]) + "\n")
    with pytest.raises(data.DataError):
        data.wake_traces(path)
