import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/op_compare"
sys.path.insert(0, str(ROOT / "benches"))

import op_compare  # noqa: E402


def run(*pairs, removed=CASES / "no_hints.txt"):
    command = [sys.executable, str(ROOT / "benches/op_compare.py"), "--removed", str(removed)]
    for name, project, copy in pairs:
        command += ["--pair", name, str(CASES / project / "command.log"), str(CASES / copy / "command.log")]
    return subprocess.run(command, capture_output=True, text=True)


# READING A RUN

def test_run_is_read():
    assert op_compare.read_run(CASES / "project/command.log") == (1, 9868.09, 0)


def test_fallbacks_are_counted():
    assert op_compare.read_run(CASES / "fallback/command.log")[2] == 1


@pytest.mark.parametrize("folder, message", [("garbled", "not a number"), ("missing", "No such file"),
                                             ("no_run_log", "run.log")])
def test_bad_run_fails(folder, message):
    with pytest.raises(op_compare.CompareError, match=message):
        op_compare.read_run(CASES / folder / "command.log")


def test_log_without_figures_fails():
    with pytest.raises(op_compare.CompareError, match="no best_code or f0_hz"):
        op_compare.read_run(CASES / "project/run.log")


# COMPARING TWO RUNS

@pytest.mark.parametrize("first, second", [(10000.0, 10009.9), (10009.9, 10000.0)])
def test_f0_just_inside_agrees(first, second):
    line, same = op_compare.compare("band 0", (1, first, 0), (1, second, 0))
    assert same, line
    assert "0.0990 %" in line


@pytest.mark.parametrize("first, second", [(10000.0, 10010.1), (10010.1, 10000.0)])
def test_f0_just_outside_differs(first, second):
    line, same = op_compare.compare("band 0", (1, first, 0), (1, second, 0))
    assert not same
    assert "0.1009 %" in line


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_unequal_codes_differ(first, second):
    line, same = op_compare.compare("band 1", (first, 5000.0, 0), (second, 5000.0, 0))
    assert not same
    assert f"best code {first} against {second}" in line


def test_fallback_differs():
    _, same = op_compare.compare("band 0", (1, 9868.09, 0), (1, 9868.09, 2))
    assert not same


# WHOLE COMMAND

def test_equal_runs_pass_and_say_no_hints_remain():
    result = run(("band 0", "project", "copy"), ("band 1", "copy", "project"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("no stored hints remain")
    assert lines[1].startswith("band 0: project code 1, f0 9868.09 Hz; copy code 1, f0 9866.40 Hz")
    assert lines[1].endswith("agree")


def test_removed_hints_are_counted():
    result = run(("band 0", "project", "copy"), removed=CASES / "two_hints.txt")
    assert result.stdout.splitlines()[0] == "2 stored hint lines removed in the copy, from benches/example.inc, benches/other.sp"


def test_unequal_codes_fail():
    result = run(("band 0", "project", "copy"), ("band 1", "project", "other_code"))
    assert result.returncode == 1
    assert "DIFFER: best code 1 against 2" in result.stdout


@pytest.mark.parametrize("copy", ["garbled", "missing"])
def test_garbled_or_missing_log_fails(copy):
    result = run(("band 0", "project", copy))
    assert result.returncode == 1
    assert "op_compare:" in result.stderr


def test_missing_removed_list_fails():
    result = run(("band 0", "project", "copy"), removed=CASES / "none.txt")
    assert result.returncode == 1
