import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests/cases/results_run"
sys.path.insert(0, str(ROOT / "benches"))

import results_table  # noqa: E402


def rows():
    return results_table.table_rows(results_table.limit_rows(RUN / "limits.toml"),
                                     results_table.read_values(RUN / "main/spec/values.csv"),
                                     results_table.read_status(RUN / "main/spec/table.md"))


def by_name():
    return {row[0]: row for row in rows()}


# KNOWN RUN

def test_corner_values_land_in_their_columns():
    row = by_name()["f0_trimmed"]
    assert row[1:3] == ["at most 2", "%"]
    assert row[3:6] == ["1.21", "0.05", "0.03"]
    assert row[6:9] == ["-", "-", "-"]
    assert row[9:] == ["schematic", "met on the schematic"]


def test_samples_give_their_range_whatever_the_order():
    assert by_name()["f0_mismatch"][3] == "0.50 to 1.25 (3 samples)"
    assert by_name()["gain_mismatch"][3] == "17.12 to 17.64 (3 sigma of 16)"
    entries = [("tt sample 1", 0.75, "%", "schematic"), ("tt sample 2", 0.5, "%", "schematic")]
    forward = results_table.corner_cell(entries, "tt", "%")
    assert forward == results_table.corner_cell(entries[::-1], "tt", "%") == "0.50 to 0.75 (2 samples)"


def test_stretch_row_and_signoff_status_are_kept():
    row = by_name()["noise (stretch)"]
    assert row[3:6] == ["42.50", "50.70", "-"]
    assert row[10] == "missed on the schematic (stretch)"


def test_both_loops_and_the_extracted_netlist():
    row = by_name()["loops"]
    assert row[1:3] == ["at least 45", "deg"]
    assert row[3] == "BP 73.6, LP 88.7"
    assert row[9] == "extracted"


def test_tables_are_written_between_the_markers(tmp_path):
    readme = tmp_path / "README.md"
    begin, end = results_table.MARKERS["md"]
    readme.write_text(f"intro\n{begin}\nstale table\n{end}\nafter\n")
    sheet = tmp_path / "sheet.rst"
    begin_rst, end_rst = results_table.MARKERS["rst"]
    sheet.write_text(f"intro\n\n{begin_rst}\n\nstale table\n\n{end_rst}\n\nafter\n")
    run = tmp_path / "run"
    shutil.copytree(RUN / "main", run / "main")
    results_table.main(["results_table.py", str(run), "--config", f"main={RUN / 'limits.toml'}",
                        "--markdown", str(readme), "--rst", str(sheet)])
    text = readme.read_text()
    assert "stale table" not in text and text.startswith("intro\n") and text.endswith("after\n")
    assert "| f0_trimmed | at most 2 | % | 1.21 | 0.05 | 0.03 | - | - | - | schematic |" in text
    assert "   * - noise (stretch)" in sheet.read_text()


def test_model_rows_say_so():
    row = by_name()["agreement"]
    assert row[9] == "model, fitted on the schematic"
    assert by_name()["f0_trimmed"][9] == "schematic"


# RESOLUTION AND LABELS

@pytest.mark.parametrize("value, unit, text", [
    (0.951173, "%", "0.95"), (-73.384, "dBc", "-73.4"), (18.0594, "dB", "18.06"), (803.121, "us", "803.1"),
    (0.0145392, "uA", "0.0145"), (3.05123e4, "ns", "30512.30"), (0, "", "0"), (2.5, "", "2.5"),
])
def test_each_unit_keeps_its_resolution(value, unit, text):
    assert results_table.number(value, unit) == text


def test_figures_printed_twice_are_labelled_in_print_order():
    entries = [("ff_hot", 0.0142, "uA", "schematic"), ("ff_hot", 0.0151, "uA", "schematic")]
    labels = results_table.LABELS["pd.supply_ua"]
    assert results_table.corner_cell(entries, "ff_hot", "uA", labels) == \
        "from operation 0.0142, from power-up 0.0151"
    assert results_table.corner_cell(entries[::-1], "ff_hot", "uA", labels) == \
        "from operation 0.0151, from power-up 0.0142"


def test_a_third_figure_of_a_labelled_pair_fails():
    entries = [("tt", 60.0, "deg", "schematic")] * 3
    with pytest.raises(results_table.TableError, match="3 values where the bench prints 2"):
        results_table.corner_cell(entries, "tt", "deg", results_table.LABELS["cmfb_loop.phase_margin_deg"])


# BAND 1 BESIDE BAND 0

def band_rows():
    bands = RUN / "bands/spec"
    return {row[0]: row for row in results_table.table_rows(
        results_table.limit_rows(RUN / "bands.toml", ROOT), results_table.read_values(bands / "values.csv"),
        results_table.read_status(bands / "table.md"))}


def test_band_one_row_lands_beside_its_band_zero_row():
    rows = band_rows()
    assert "band1_f0_trimmed" not in rows
    assert rows["f0_trimmed"][3:9] == ["1.21", "0.05", "0.03", "0.95", "1.50", "0.19"]
    assert rows["f0_trimmed"][10] == "met on the schematic; band 1 met on the schematic"
    assert rows["noise (stretch)"][6:9] == ["29.25", "-", "-"]


def test_rows_without_a_band_zero_twin_keep_their_own_line():
    rows = band_rows()
    assert rows["band_change"][3:9] == ["-", "-", "-", "488.3", "-", "-"]
    assert rows["input_low_f0_trimmed"][3:9] == ["-", "0.61", "-", "-", "-", "-"]


def test_included_rows_come_first():
    names = [row["name"] for row in results_table.limit_rows(RUN / "bands.toml", ROOT)]
    assert names[0] == "f0_trimmed" and names[-1] == "input_low_f0_trimmed"


def test_band_one_row_with_another_limit_fails(tmp_path):
    config = tmp_path / "bands.toml"
    config.write_text((RUN / "bands.toml").read_text().replace("max = 2\nunit", "max = 3\nunit", 1))
    with pytest.raises(results_table.TableError, match="another limit"):
        results_table.table_rows(results_table.limit_rows(config, ROOT),
                                 results_table.read_values(RUN / "bands/spec/values.csv"),
                                 results_table.read_status(RUN / "bands/spec/table.md"))


# MISSING OR GARBLED

def test_configuration_without_rows_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text("[vars]\n")
    with pytest.raises(results_table.TableError, match="no rows"):
        results_table.limit_rows(config, ROOT)
    with pytest.raises(results_table.TableError):
        results_table.limit_rows(tmp_path / "absent.toml", ROOT)


def test_row_missing_from_signoff_table_fails(tmp_path):
    table = tmp_path / "table.md"
    lines = (RUN / "main/spec/table.md").read_text().splitlines()
    table.write_text("\n".join(line for line in lines if not line.startswith("| loops")) + "\n")
    with pytest.raises(results_table.TableError, match="loops is missing"):
        results_table.table_rows(results_table.limit_rows(RUN / "limits.toml"),
                                 results_table.read_values(RUN / "main/spec/values.csv"),
                                 results_table.read_status(table))


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nf0_trimmed,tt,one,%,schematic\n", "value 'one'"),
    ("row,where,value,unit,netlist\nf0_trimmed,tt,1.2,%\n", "4 fields"),
    ("name,corner,value\n", "not a table"),
    ("", "not a table"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results_table.TableError, match=message):
        results_table.read_values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "values.csv")
    with pytest.raises(results_table.TableError):
        results_table.read_status(tmp_path / "table.md")
    with pytest.raises(results_table.TableError, match="not signoff's table"):
        (tmp_path / "table.md").write_text("| Name | Value |\n")
        results_table.read_status(tmp_path / "table.md")


def test_missing_markers_fail():
    with pytest.raises(results_table.TableError, match="markers"):
        results_table.replace_between("no markers here\n", "md", "table")
