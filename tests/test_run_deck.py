import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import run_deck  # noqa: E402

FAKE_NGSPICE = """#!/bin/sh
if [ "$2" = wake.sp ] && [ -n "$FAKE_WAKE_FAILS" ]; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 5.3e-06, timestep = 1.25e-18"
  exit 1
fi
if [ "$2" = wake_fine.sp ] && [ "$FAKE_WAKE_FAILS" = twice ]; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 5.3e-06, timestep = 1.25e-18"
  exit 1
fi
if [ "$2" = wake.sp ] || [ "$2" = wake_fine.sp ]; then
  cp "$FAKE_NODES" "${2%.sp}_nodes.txt"
  exit 0
fi
cat "$FAKE_LOG"
exit "${FAKE_EXIT:-0}"
"""


def settings(folder, **changes):
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
              "SIGNOFF_NETLIST": str(CASES / "res_tc_cells.spice"), "SIGNOFF_TEMP": "-20",
              "SIGNOFF_RES": "high"}
    values.update(changes)
    return values


# COMPOSING THE DECK

def test_header_and_cells_follow_the_title():
    text = run_deck.compose("* bench title\nvdd vdd 0 1.8\n.end\n", "/run/header.spice", "/run/cells_tc.spice")
    assert text.splitlines() == ["* bench title", ".include /run/header.spice", ".include /run/cells_tc.spice",
                                 "vdd vdd 0 1.8", ".end"]


def test_plain_text_title_is_kept():
    text = run_deck.compose("squelch-biquad input-referred noise\n.end\n", "h", "n")
    assert text.startswith("squelch-biquad input-referred noise\n.include h\n.include n\n")


@pytest.mark.parametrize("deck", ["", "\nvdd vdd 0 1.8\n", ".include benches/fixture.inc\n.end\n",
                                  "vdd vdd 0 1.8\n.end\n", "+ l=27\n"])
def test_deck_without_title_fails(deck):
    with pytest.raises(run_deck.BenchError, match="title"):
        run_deck.compose(deck, "h", "n")


# FIGURES

def test_name_number_lines_pass_through():
    lines = run_deck.figures((CASES / "run_deck_clean.log").read_text())
    assert lines == ["trim_code = 12", "tone_hz = 10117.2", "best_gain = 1.752000e+01", "hd3_dbc = -73.5",
                     "peak_gain_db = 17.59", "error_count = 0"]


# ENVIRONMENT AND NETLIST

def test_missing_variable_fails(tmp_path):
    values = settings(tmp_path)
    del values["SIGNOFF_NETLIST"]
    with pytest.raises(run_deck.BenchError, match="SIGNOFF_NETLIST"):
        run_deck.environment(values)


def test_missing_netlist_fails(tmp_path):
    chosen = run_deck.environment(settings(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))
    with pytest.raises(run_deck.BenchError, match="none.spice"):
        run_deck.restored_netlist(chosen, tmp_path)


def test_netlist_without_resistor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
    with pytest.raises(run_deck.BenchError, match="no res_xhigh_po body"):
        run_deck.restored_netlist(run_deck.environment(settings(tmp_path, SIGNOFF_NETLIST=str(netlist))), tmp_path)


def test_restored_netlist_is_scaled_for_the_corner(tmp_path):
    target, scale = run_deck.restored_netlist(run_deck.environment(settings(tmp_path)), tmp_path)
    assert scale == pytest.approx(1.07505, abs=1e-5)
    assert "l=29.02202" in target.read_text()


def test_fixture_cells_of_the_deck_are_restored_too(tmp_path):
    deck = "* bench\n.include cells/bias_gen.spice\n.include benches/converge.inc\n.end\n"
    text = run_deck.restored_fixtures(deck, run_deck.environment(settings(tmp_path)), tmp_path)
    copy = tmp_path / "fixture_bias_gen.spice"
    assert text.splitlines()[1] == f".include {copy}"
    assert text.splitlines()[2] == ".include benches/converge.inc"
    lengths = {line.split()[0]: line.split()[5] for line in copy.read_text().splitlines()
               if line.startswith("xrdeg")}
    assert len(lengths) == 16
    assert set(lengths.values()) == {"l=10.7461"}  # 0.0592 + 9.9408 x 1.075054


def test_missing_fixture_cell_fails(tmp_path):
    deck = "* bench\n.include cells/no_such_cell.spice\n.end\n"
    with pytest.raises(run_deck.BenchError, match="no_such_cell"):
        run_deck.restored_fixtures(deck, run_deck.environment(settings(tmp_path)), tmp_path)


def test_fixture_at_an_unknown_resistor_corner_fails(tmp_path):
    deck = "* bench\n.include cells/bias_gen.spice\n.end\n"
    with pytest.raises(run_deck.BenchError, match="resistor corner"):
        run_deck.restored_fixtures(deck, run_deck.environment(settings(tmp_path, SIGNOFF_RES="middle")), tmp_path)


# NGSPICE LOG

def test_clean_log_passes():
    run_deck.check_log((CASES / "run_deck_clean.log").read_text())


def test_error_line_fails():
    with pytest.raises(run_deck.BenchError, match="Error"):
        run_deck.check_log((CASES / "run_deck_error.log").read_text())


def test_transient_op_of_default_length_fails():
    with pytest.raises(run_deck.BenchError, match="default length"):
        run_deck.check_log((CASES / "run_deck_short_op.log").read_text())


def test_unfinished_transient_op_fails():
    text = (CASES / "run_deck_clean.log").read_text().replace("Transient op finished successfully", "")
    with pytest.raises(run_deck.BenchError, match="did not finish"):
        run_deck.check_log(text)


def test_exit_code_fails():
    with pytest.raises(run_deck.BenchError, match="exit code 1"):
        run_deck.check_log("", returncode=1)


# WHOLE COMMAND WITH A STAND-IN NGSPICE

def run(tmp_path, log, post=None, extra=(), nodes=CASES / "wake/wake_nodes.txt", wake_fails=""):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    fake = tmp_path / "bin"
    fake.mkdir(exist_ok=True)
    (fake / "ngspice").write_text(FAKE_NGSPICE)
    (fake / "ngspice").chmod(stat.S_IRWXU)
    environment = {**os.environ, **settings(folder), "FAKE_LOG": str(log),
                   "FAKE_NODES": str(nodes), "FAKE_WAKE_FAILS": wake_fails,
                   "PATH": f"{fake}{os.pathsep}{os.environ['PATH']}"}
    command = [sys.executable, str(ROOT / "benches/run_deck.py"), "tests/cases/run_deck_deck.sp", *extra]
    if post:
        command += ["--post", post]
    return subprocess.run(command, capture_output=True, text=True, env=environment), folder


def test_command_prints_factor_figures_and_post(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run/noise_devices.txt").write_text((CASES / "noise_devices.txt").read_text())
    result, folder = run(tmp_path, CASES / "run_deck_clean.log", post="benches/noise_post.py")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "res_tc_factor = 1.075054"
    assert "hd3_dbc = -73.5" in lines
    assert "noise_share_1_pct = 67.114" in lines
    deck = (folder / "run.sp").read_text().splitlines()
    assert deck[:4] == ["squelch-biquad bench of the command test", f".include {folder / 'header.spice'}",
                        f".include {folder / 'cells_tc.spice'}", f".include {folder / 'wake_nodeset.inc'}"]
    wake = (folder / "wake.sp").read_text()
    assert "vdd vdd 0 pwl(0 0 1e-05 {vdd})" in wake
    assert "tran 1e-06 0.000105 0.000103 1e-06 uic" in wake


def test_kit_resistors_keep_the_given_cells(tmp_path):
    result, folder = run(tmp_path, CASES / "run_deck_clean.log", extra=["--kit-resistors"])
    assert result.returncode == 0, result.stderr
    assert "res_tc_factor" not in result.stdout
    assert f".include {CASES / 'res_tc_cells.spice'}" in (folder / "run.sp").read_text()
    assert not (folder / "cells_tc.spice").exists()


def test_start_up_deck_runs_from_zero_without_a_wake(tmp_path):
    result, folder = run(tmp_path, CASES / "run_deck_clean.log", extra=["--from-zero"],
                         nodes=CASES / "wake/none.txt")
    assert result.returncode == 0, result.stderr
    assert not (folder / "wake.sp").exists()
    deck = (folder / "run.sp").read_text().splitlines()
    assert deck[2] == f".include {folder / 'cells_tc.spice'}"
    assert not any("nodeset" in line for line in deck)
    assert "res_tc_factor = 1.075054" in result.stdout


def test_command_fails_when_the_wake_writes_no_nodes(tmp_path):
    result, folder = run(tmp_path, CASES / "run_deck_clean.log", nodes=CASES / "wake/none.txt")
    assert result.returncode != 0
    assert "wake" in result.stderr
    assert not (folder / "run.sp").exists()


def test_failed_wake_is_run_again_in_finer_steps(tmp_path):
    result, folder = run(tmp_path, CASES / "run_deck_clean.log", wake_fails="once")
    assert result.returncode == 0, result.stderr
    assert "waking again in steps of 0.1 us" in result.stderr
    assert "tran 1e-07 " in (folder / "wake_fine.sp").read_text()
    assert "tran 1e-06 " in (folder / "wake.sp").read_text()
    assert f".include {folder / 'wake_fine_nodeset.inc'}" in (folder / "run.sp").read_text()


def test_wake_that_fails_in_finer_steps_too_fails(tmp_path):
    result, folder = run(tmp_path, CASES / "run_deck_clean.log", wake_fails="twice")
    assert result.returncode != 0
    assert "wake_fine: ngspice failed" in result.stderr
    assert not (folder / "run.sp").exists()


def test_command_fails_on_an_error_line(tmp_path):
    result, _ = run(tmp_path, CASES / "run_deck_error.log")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "res_tc_factor" not in result.stdout


def test_command_fails_when_its_post_script_fails(tmp_path):
    result, _ = run(tmp_path, CASES / "run_deck_clean.log", post="benches/noise_post.py")
    assert result.returncode != 0
    assert "noise_post.py failed" in result.stderr


# ROW PARAMETERS

def test_row_parameters_follow_the_deck_defaults():
    deck = "* bench\n.param band = 0\nvband band 0 {band * vdd}\n.end\n"
    lines = run_deck.compose(deck, "h", "n", {"band": "1"}).splitlines()
    assert lines.index(".param band=1") > lines.index(".param band = 0")
    assert lines[-1] == ".end"


def test_row_parameters_without_end_go_last():
    lines = run_deck.compose("* bench\nvdd vdd 0 1.8\n", "h", "n", {"vin_shift": "-0.1"}).splitlines()
    assert lines[-1] == ".param vin_shift=-0.1"


def test_hints_follow_the_cells():
    lines = run_deck.compose("* bench\nvdd vdd 0 1.8\n.end\n", "h", "n", hints="w.inc").splitlines()
    assert lines[:4] == ["* bench", ".include h", ".include n", ".include w.inc"]


@pytest.mark.parametrize("band, expected", [({}, 0), ({"band": "1.0"}, 1)])
def test_band_is_read(band, expected):
    assert run_deck.band_of(band) == expected


def test_third_band_fails():
    with pytest.raises(run_deck.BenchError, match="neither 0 nor 1"):
        run_deck.band_of({"band": "2"})


def test_row_parameters_are_read_from_signoff():
    found = run_deck.row_parameters({"SIGNOFF_BAND": "1", "SIGNOFF_VIN_SHIFT": "-0.1", "SIGNOFF_TEMP": "27"})
    assert found == {"band": "1", "vin_shift": "-0.1"}
    assert run_deck.row_parameters({"SIGNOFF_TEMP": "27"}) == {}


def test_garbled_row_parameter_fails():
    with pytest.raises(run_deck.BenchError, match="SIGNOFF_BAND"):
        run_deck.row_parameters({"SIGNOFF_BAND": "one"})


# NOISY RESISTORS
def test_noisy_init_keeps_signoff_lines_and_adds_the_flag(tmp_path):
    source, folder = tmp_path / "spice", tmp_path / "run"
    source.mkdir()
    folder.mkdir()
    (source / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    target = run_deck.noisy_init(folder, {"SPICE_USERINIT_DIR": str(source)})
    assert target.read_text().splitlines() == ["set num_threads=1", "set ngbehavior=hsa", "set enable_noisy_r"]


def test_noisy_init_without_signoff_init_fails(tmp_path):
    with pytest.raises(run_deck.BenchError, match="SPICE_USERINIT_DIR"):
        run_deck.noisy_init(tmp_path, {})
    with pytest.raises(run_deck.BenchError, match="cannot read"):
        run_deck.noisy_init(tmp_path, {"SPICE_USERINIT_DIR": str(tmp_path / "none")})
