import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trim_runs"
sys.path.insert(0, str(ROOT / "benches"))

import trim_table  # noqa: E402


def copy_runs(tmp_path):
    return Path(shutil.copytree(CASES, tmp_path / "runs"))


def test_known_runs(tmp_path):
    out = tmp_path / "trim.rst"
    trim_table.main(["trim_table", str(CASES), str(out), "--command", "signoff sim ... model ac --corner tt"])
    text = out.read_text()
    assert ".. Written by benches/trim_table.py" in text
    assert "    signoff sim ... model ac --corner tt" in text
    rows = text.split("   * - ")[1:]
    assert rows[1].split("\n     - ") == ["tt", "12", "10122.6", "10121.3", "0.012", "1.213", "12", "10121.3",
                                          "1.213\n"]
    # The model's code and the transistors' own code differ at ff_hot, and each keeps its own error
    assert rows[3].split("\n     - ") == ["ff_hot", "29", "10250.0", "10310.0", "0.582", "3.100", "30", "10002.7",
                                          "0.027\n"]


def test_missing_run_reads_failed_and_fails(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "ss_cold/spec/ac/ss_cold/command.log").unlink()
    out = tmp_path / "trim.rst"
    with pytest.raises(SystemExit, match="1 runs gave no figure"):
        trim_table.main(["trim_table", str(runs), str(out)])
    ss_cold = out.read_text().split("   * - ")[3]
    assert ss_cold.split("\n     - ")[6:] == ["failed", "failed", "failed\n"]


def test_garbled_figure_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("f0_model_hz = 10122.6", "f0_model_hz = 10122.6.1"))
    with pytest.raises(trim_table.TableError, match="not a number"):
        trim_table.model_figures(log)


def test_figure_left_out_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("f0_transistors_hz = 10121.3\n", ""))
    with pytest.raises(trim_table.TableError, match="no f0_transistors_hz"):
        trim_table.model_figures(log)


def test_code_out_of_range_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("trim_code = 12", "trim_code = 32"))
    with pytest.raises(trim_table.TableError, match="not a code"):
        trim_table.model_figures(log)
