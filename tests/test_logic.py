import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOG = """trim code 12, F0 9997.0 Hz
FAIL at 900.269 us: READY rose at edge 26 after PD fell, due at edge 27
PD fall 1: READY 811.462 us after it, tone -0.0014 dB from settled, gain 7.390
failures = 2
- tb/squelch_logic_tb.sv:235: Verilog $finish
"""


# CLOSING LINE

def test_known_failure_count():
    assert logic.failure_count(LOG) == 2
    assert logic.failure_count(LOG.replace("failures = 2", "failures = 0")) == 0


@pytest.mark.parametrize("text, message", [
    (LOG.replace("failures = 2\n", ""), "found 0"),
    (LOG + "failures = 0\n", "found 2"),
    (LOG.replace("failures = 2", "failures = two"), "unreadable"),
    (LOG.replace("failures = 2", "failures = -1"), "unreadable"),
    (LOG.replace("failures = 2", "failures = "), "unreadable"),
    ("", "found 0"),
])
def test_missing_or_garbled_count_fails(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.failure_count(text)


# TESTBENCH ON THE SEQUENCER

def patched_sequencer(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/squelch_seq.sv", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl/squelch_seq.sv"


def test_sequencer_passes(tmp_path):
    _, failures = logic.run(tmp_path, [logic.TESTBENCH, logic.SEQUENCER, logic.MODEL])
    assert failures == 0


def test_short_settle_phase_is_caught(tmp_path):
    sequencer = patched_sequencer(tmp_path, FAULTS / "settle_one_period_short.patch")
    text, failures = logic.run(tmp_path, [logic.TESTBENCH, sequencer, logic.MODEL])
    assert failures > 0
    assert "READY rose at edge 26 after PD fell, due at edge 27" in text


def test_restart_in_bias_phase_is_caught(tmp_path):
    sequencer = patched_sequencer(tmp_path, CASES / "restart_in_bias_phase.patch")
    text, failures = logic.run(tmp_path, [logic.TESTBENCH, sequencer, logic.MODEL])
    assert failures > 0
    assert "edge 3 after PD fell: bias_en=1 hold=0" in text


def test_build_error_fails(tmp_path):
    broken = tmp_path / "squelch_seq.sv"
    broken.write_text((ROOT / "rtl/squelch_seq.sv").read_text().replace("endmodule", ""))
    with pytest.raises(logic.BenchError, match="verilator build failed"):
        logic.run(tmp_path, [logic.TESTBENCH, broken, logic.MODEL])
