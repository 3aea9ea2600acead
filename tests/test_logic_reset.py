import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset as reset  # noqa: E402

LOG = """UNKNOWN at 15.269 us after rising clock edge: bias_en=x hold=x ready=x
samples = 163
unknown_outputs = 1
"""


# CLOSING LINES

def test_known_counts():
    assert reset.read_counts(LOG) == {"samples": 163, "unknown_outputs": 1}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("unknown_outputs = 1\n", ""), "no 'unknown_outputs = N' line"),
    (LOG.replace("samples = 163\n", ""), "no 'samples = N' line"),
    (LOG.replace("samples = 163", "samples = 0"), "no output was sampled"),
    (LOG.replace("unknown_outputs = 1", "unknown_outputs = 1x"), "unreadable"),
    (LOG + "unknown_outputs = 0\n", "printed twice"),
    ("READY did not rise in the last wake-up\nsamples = 163\n", "no 'unknown_outputs"),
])
def test_missing_or_garbled_counts_fail(text, message):
    with pytest.raises(reset.BenchError, match=message):
        reset.read_counts(text)


# RESET TEST ON THE RTL

def test_sequencer_has_no_unknown_output(tmp_path):
    counts, _ = reset.simulate(tmp_path, "rtl", [reset.TESTBENCH, reset.SEQUENCER])
    assert counts["unknown_outputs"] == 0
    assert counts["samples"] > 100


def test_flop_without_reset_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/squelch_seq.sv", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "ready_without_reset.patch")],
                   cwd=copy, check=True)
    counts, text = reset.simulate(tmp_path, "rtl", [reset.TESTBENCH, copy / "rtl/squelch_seq.sv"])
    assert counts["unknown_outputs"] > 0
    assert "UNKNOWN at" in text and "ready=x" in text


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset.BenchError, match="is missing"):
        reset.simulate(tmp_path, "rtl", [reset.TESTBENCH, tmp_path / "absent.sv"])
