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


def table_rows(text, band):
    """Rows of one band's table, the header first, each as its list of cells."""
    section = text.split(f"Band {band} (")[1].split("\nBand ")[0]
    return [row.rstrip("\n").split("\n     - ") for row in section.split("   * - ")[1:]]


def test_known_runs(tmp_path):
    out = tmp_path / "trim.rst"
    trim_table.main(["trim_table", str(CASES), str(out), "--command", "signoff sim ... model ac --corner tt"])
    text = out.read_text()
    assert ".. Written by scripts/trim_table.py" in text
    assert "    signoff sim ... model ac --corner tt" in text
    assert text.index("Band 0 (10 kHz)") < text.index("Band 1 (5 kHz)")
    band0, band1 = table_rows(text, 0), table_rows(text, 1)
    assert band0[0][5] == "Transistors' error from 10 kHz (%)"
    assert band1[0][5] == "Transistors' error from 5 kHz (%)"
    assert band0[1] == ["tt", "12", "10122.6", "10121.3", "0.012", "1.213", "12", "10121.3", "1.213"]
    # The model's code and the transistors' own code differ at ff_hot, and each keeps its own error
    assert band0[3] == ["ff_hot", "29", "10250.0", "10310.0", "0.582", "3.100", "30", "10002.7", "0.027"]
    # Band 1's errors are taken from 5 kHz
    assert band1[1] == ["tt", "13", "5001.2", "4992.0", "0.184", "0.160", "13", "4992.0", "0.160"]
    assert band1[3] == ["ff_hot", "28", "5060.0", "5110.0", "0.978", "2.200", "29", "4990.3", "0.194"]


def test_missing_run_reads_failed_and_fails(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "band0/ss_cold/spec/ac/ss_cold/command.log").unlink()
    out = tmp_path / "trim.rst"
    with pytest.raises(SystemExit, match="1 runs gave no figure"):
        trim_table.main(["trim_table", str(runs), str(out)])
    assert table_rows(out.read_text(), 0)[2][6:] == ["failed", "failed", "failed"]
    assert "failed" not in table_rows(out.read_text(), 1)[2]


def test_missing_band1_run_fails(tmp_path):
    runs = copy_runs(tmp_path)
    shutil.rmtree(runs / "band1/tt/spec/model")
    out = tmp_path / "trim.rst"
    with pytest.raises(SystemExit, match="1 runs gave no figure"):
        trim_table.main(["trim_table", str(runs), str(out)])
    assert table_rows(out.read_text(), 1)[1][1:6] == ["failed"] * 5


@pytest.mark.parametrize("found, expected", [(0, 1), (1, 0)])
def test_run_in_the_other_band_fails(tmp_path, found, expected):
    runs = copy_runs(tmp_path)
    log = trim_table.command_log(runs, expected, "model", "tt")
    text = log.read_text()
    log.write_text(text.replace(f"band = {expected}", f"band = {found}"))
    with pytest.raises(trim_table.TableError, match=f"ran in band {found}, not in band {expected}"):
        trim_table.model_figures(log, expected)


@pytest.mark.parametrize("found, expected", [(0, 1), (1, 0)])
def test_ac_run_in_the_other_band_fails(tmp_path, found, expected):
    runs = copy_runs(tmp_path)
    log = trim_table.command_log(runs, expected, "ac", "ss_cold")
    log.write_text(log.read_text().replace(f"band {expected}, best code", f"band {found}, best code"))
    with pytest.raises(trim_table.TableError, match=f"ran in band {found}, not in band {expected}"):
        trim_table.own_best(log, expected)


def test_summary_without_band_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = trim_table.command_log(runs, 0, "ac", "tt")
    log.write_text(log.read_text().replace("band 0, best code", "best code"))
    with pytest.raises(trim_table.TableError, match="no best-code line"):
        trim_table.own_best(log, 0)


def test_band1_run_folder_name():
    log = trim_table.command_log("runs", 1, "ac", "ss_cold")
    assert log == Path("runs/band1/ss_cold/spec/ac/ss_cold_band_1.0/command.log")
    assert trim_table.command_log("runs", 0, "ac", "ss_cold") == Path("runs/band0/ss_cold/spec/ac/ss_cold/command.log")


def test_garbled_figure_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "band0/tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("f0_model_hz = 10122.6", "f0_model_hz = 10122.6.1"))
    with pytest.raises(trim_table.TableError, match="not a number"):
        trim_table.model_figures(log, 0)


def test_figure_left_out_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "band0/tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("f0_transistors_hz = 10121.3\n", ""))
    with pytest.raises(trim_table.TableError, match="no f0_transistors_hz"):
        trim_table.model_figures(log, 0)


def test_code_out_of_range_fails(tmp_path):
    runs = copy_runs(tmp_path)
    log = runs / "band0/tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("trim_code = 12", "trim_code = 32"))
    with pytest.raises(trim_table.TableError, match="not a code"):
        trim_table.model_figures(log, 0)


def test_whole_run_reads_every_corner_and_band_from_one_folder(tmp_path):
    whole = tmp_path / "whole"
    for log in CASES.glob("band*/*/spec/*/*/command.log"):
        # a whole signoff run names the band-1 runs after the row's value, band_1
        bench, run = log.parts[-3], log.parts[-2].replace("_band_1.0", "_band_1")
        target = whole / "spec" / bench / run / "command.log"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(log, target)
    out = tmp_path / "trim.rst"
    trim_table.main(["trim_table", str(whole), str(out), "--whole-run", "--source", "the CI run",
                     "--command", "signoff run signoff/squelch_biquad.toml"])
    text = out.read_text()
    assert "The runs come from the CI run::\n\n    signoff run signoff/squelch_biquad.toml\n" in text
    assert table_rows(text, 0)[3] == ["ff_hot", "29", "10250.0", "10310.0", "0.582", "3.100", "30", "10002.7", "0.027"]
    assert table_rows(text, 1)[1] == ["tt", "13", "5001.2", "4992.0", "0.184", "0.160", "13", "4992.0", "0.160"]
    # the per-corner layout of make trim is not a whole run
    with pytest.raises(SystemExit, match="12 runs gave no figure"):
        trim_table.main(["trim_table", str(CASES), str(tmp_path / "none.rst"), "--whole-run"])


def test_page_names_make_trim_by_default(tmp_path):
    out = tmp_path / "trim.rst"
    trim_table.main(["trim_table", str(CASES), str(out)])
    assert "The runs come from ``make trim``::" in out.read_text()
