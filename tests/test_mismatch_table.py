import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/mismatch_ss"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_table  # noqa: E402


def build(folder=CASE):
    return mismatch_table.table(mismatch_table.runs(folder / "ac", "ac", "ss_cold"),
                                mismatch_table.runs(folder / "hd3", "hd3", "ss_cold"))


def column(header, rows, name):
    index = header.index(name)
    return {row[0]: row[index] for row in rows}


def test_samples_and_extremes():
    header, rows, missing = build()
    assert not missing
    assert [row[0] for row in rows] == ["nominal", "1", "2", "least", "greatest"]
    # sample 1 is the lower in headroom and the higher in hd3, so both orders are picked
    assert column(header, rows, "headroom_mv") == {"nominal": "21", "1": "12", "2": "18",
                                                   "least": "12", "greatest": "18"}
    assert column(header, rows, "hd3_dbc (hd3)") == {"nominal": "-76", "1": "-70", "2": "-80",
                                                     "least": "-80", "greatest": "-70"}
    assert column(header, rows, "bp_offset_mv")["least"] == "-20"
    assert column(header, rows, "lp_offset_mv")["greatest"] == "15"
    assert column(header, rows, "headroom_mv (hd3)")["least"] == "30"
    # each sample's own code, and the ends of the trim range that the samples reach
    assert column(header, rows, "best_code") == {"nominal": "1", "1": "0", "2": "2",
                                                 "least": "0", "greatest": "2"}
    assert column(header, rows, "trim_code (hd3)") == column(header, rows, "best_code")


def test_document_holds_the_command_and_every_column():
    header, rows, _ = build()
    text = mismatch_table.document(header, rows, ["signoff sim X ac"], "ss_cold")
    assert text.startswith("Mismatch samples at ss_cold\n")
    assert "    signoff sim X ac\n" in text
    for name in mismatch_table.AC_FIGURES + ["hd3_dbc (hd3)"]:
        assert f"     - {name}\n" in text


def test_missing_figure_is_written_as_failed_and_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case/hd3/spec/hd3/ss_cold_sample_2/command.log"
    log.write_text(log.read_text().replace("hd3_dbc = -80\n", "hd3: ngspice failed\n"))
    header, rows, missing = build(tmp_path / "case")
    assert missing == ["hd3.hd3_dbc of sample 2"]
    assert column(header, rows, "hd3_dbc (hd3)")["2"] == "failed"
    out = tmp_path / "table.rst"
    with pytest.raises(SystemExit):
        mismatch_table.main(["mismatch_table.py", str(tmp_path / "case/ac"), str(tmp_path / "case/hd3"), str(out)])
    assert "failed" in out.read_text()


def test_garbled_figure_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case/ac/spec/ac/ss_cold_sample_1/command.log"
    log.write_text(log.read_text().replace("headroom_mv = 12", "headroom_mv = twelve"))
    with pytest.raises(mismatch_table.TableError, match="not a number"):
        build(tmp_path / "case")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(mismatch_table.TableError, match="no mismatch sample"):
        mismatch_table.runs(tmp_path, "ac", "ss_cold")


def test_unequal_sample_sets_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    shutil.rmtree(tmp_path / "case/hd3/spec/hd3/ss_cold_sample_2")
    with pytest.raises(mismatch_table.TableError, match="differ"):
        build(tmp_path / "case")


def test_run_label_follows_signoff_folder_names():
    at = [mismatch_table.parameter("vin_shift=-0.1"), mismatch_table.parameter("band=0")]
    assert mismatch_table.run_label("ss_cold", at) == "ss_cold_band_0.0_vin_shift_-0.1"
    assert mismatch_table.run_label("ss_cold", [mismatch_table.parameter("band=1")]) == "ss_cold_band_1.0"
    assert mismatch_table.run_label("ss_cold") == "ss_cold"


def test_runs_at_a_parameter_are_kept_apart(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    for bench in ("ac", "hd3"):
        base = tmp_path / f"case/{bench}/spec/{bench}"
        for run in list(base.iterdir()):
            run.rename(base / run.name.replace("ss_cold", "ss_cold_band_0.0_vin_shift_-0.1"))
        # a sample of another level in the same folder must be left out
        shutil.copytree(base / "ss_cold_band_0.0_vin_shift_-0.1_sample_1", base / "ss_cold_band_1.0_sample_3")
    out = tmp_path / "table.rst"
    mismatch_table.main(["mismatch_table.py", str(tmp_path / "case/ac"), str(tmp_path / "case/hd3"), str(out),
                         "--at", "vin_shift=-0.1", "--at", "band=0"])
    text = out.read_text()
    assert text.startswith("Mismatch samples at ss_cold, band = 0, vin_shift = -0.1\n")
    assert "``band`` to 0 and ``vin_shift`` to -0.1" in text
    assert "   * - 3\n" not in text and "   * - 2\n" in text
    with pytest.raises(SystemExit, match="no mismatch sample"):
        mismatch_table.main(["mismatch_table.py", str(tmp_path / "case/ac"), str(tmp_path / "case/hd3"), str(out),
                             "--at", "vin_shift=0.1", "--at", "band=0"])


@pytest.mark.parametrize("text", ["vin_shift", "vin_shift=low", "=0.1", "vin_shift=0.1V"])
def test_garbled_parameter_fails(text):
    with pytest.raises(mismatch_table.TableError, match="NAME=NUMBER"):
        mismatch_table.parameter(text)


def test_parameter_given_twice_fails(tmp_path):
    with pytest.raises(SystemExit, match="twice"):
        mismatch_table.main(["mismatch_table.py", str(CASE / "ac"), str(CASE / "hd3"), str(tmp_path / "table.rst"),
                             "--at", "band=0", "--at", "band=1"])


def test_searched_samples_leave_the_range_to_the_nominal_run(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    for sample in (1, 2):
        log = tmp_path / f"case/ac/spec/ac/ss_cold_sample_{sample}/command.log"
        kept = [line for line in log.read_text().splitlines()
                if line.split(" = ")[0] not in mismatch_table.RANGE_FIGURES]
        log.write_text("\n".join(kept) + "\n")
    header, rows, missing = build(tmp_path / "case")
    assert not missing
    assert column(header, rows, "trim_step_max_pct") == {"nominal": "3.38", "1": "search", "2": "search",
                                                         "least": "search", "greatest": "search"}
    assert column(header, rows, "f0_error_pct")["1"] != "search"


def test_nominal_run_without_its_range_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    log = tmp_path / "case/ac/spec/ac/ss_cold/command.log"
    log.write_text(log.read_text().replace("trim_step_max_pct = 3.38\n", ""))
    _, rows, missing = build(tmp_path / "case")
    assert missing == ["ac.trim_step_max_pct of sample 0"]
