import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from crossings_table import BENCHES, CROSSINGS, TableError, document

CASES = ROOT / "tests" / "cases" / "crossings"
LIMITS = ROOT / "signoff" / "squelch_biquad.limits.toml"
SCRIPT = ROOT / "scripts" / "crossings_table.py"


def make_runs(root):
    """A run of every bench at every crossing: ac from the command bench's files, the rest
    from one loop bench's files."""
    for crossing, _, _ in CROSSINGS:
        for bench in BENCHES:
            kind = "ac" if bench == "ac" else "loop"
            spec = root / crossing / bench / "spec"
            folder = spec / bench / crossing
            folder.mkdir(parents=True)
            shutil.copy(CASES / f"{kind}_table.md", spec / "table.md")
            shutil.copy(CASES / f"{kind}_values.csv", spec / "values.csv")
            log = "command.log" if kind == "ac" else "run.log"
            shutil.copy(CASES / f"{kind}_{log}", folder / log)
    return root


def table_rows(text, title):
    """Rows of one list-table as lists of cells."""
    lines = text.split(f".. list-table:: {title}")[1].split(".. list-table::")[0].splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


def find(rows, first):
    matches = [row for row in rows if row[0] == first]
    assert len(matches) == 1, first
    return matches[0]


def test_rows_and_figures_land_under_their_crossing(tmp_path):
    runs = make_runs(tmp_path)
    log = runs / "ss_passive_low" / "ac" / "spec" / "ac" / "ss_passive_low" / "command.log"
    log.write_text(log.read_text().replace("headroom_mv = 47.229", "headroom_mv = 12.5"))
    text = document(runs, LIMITS)

    rows = table_rows(text, "Rows of the specification")
    assert find(rows, "f0_trimmed (ac)")[1:] == ["at most 2 %"] + ["0.42094 (met on the schematic)"] * 4
    assert find(rows, "cmfb_stability (cmfb_loop)")[2] == "75.683 (met on the schematic)"

    assert "on the schematic netlists" in text

    figures = table_rows(text, "Figures printed by the benches")
    assert find(figures, "headroom_mv (ac)")[1:] == ["47.23", "47.23", "12.5", "47.23"]
    assert find(figures, "peak_gain_db (ac)")[1] == "17.51"
    assert find(figures, "crossover_bp (power)")[1] == "1.496e+05"


def test_repeated_figures_keep_their_print_order(tmp_path):
    runs = make_runs(tmp_path)
    text = document(runs, LIMITS)
    assert find(table_rows(text, "Figures printed by the benches"), "phase_margin_deg (cmfb_loop)")[1] == "75.68 / 89.02"

    log = runs / "ss_cold" / "cmfb_loop" / "spec" / "cmfb_loop" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("= 75.683", "= 0.5").replace("= 89.017", "= 75.683").replace("= 0.5", "= 89.017"))
    text = document(runs, LIMITS)
    assert find(table_rows(text, "Figures printed by the benches"), "phase_margin_deg (cmfb_loop)")[1] == "89.02 / 75.68"


def test_transient_operating_points_are_counted(tmp_path):
    runs = make_runs(tmp_path)
    log = runs / "ff_passive_high" / "pd" / "spec" / "pd" / "ff_passive_high" / "run.log"
    log.write_text(log.read_text() + "Note: Transient op started\nNote: Transient op finished successfully\n")
    rows = table_rows(document(runs, LIMITS), "Operating points that fell back to the transient")
    assert find(rows, "ac")[1:] == ["0", "0", "0", "0"]
    assert find(rows, "pd")[1:] == ["1", "1", "1", "2"]


def test_missing_run_fails(tmp_path):
    runs = make_runs(tmp_path)
    shutil.rmtree(runs / "ff_hot_vdd_1.62" / "startup")
    with pytest.raises(TableError, match="expected one run folder"):
        document(runs, LIMITS)


def test_garbled_figure_fails(tmp_path):
    runs = make_runs(tmp_path)
    log = runs / "ss_cold" / "ac" / "spec" / "ac" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("headroom_mv = 47.229", "headroom_mv = nan(ind)"))
    with pytest.raises(TableError, match="not a number"):
        document(runs, LIMITS)


def test_rows_that_disagree_fail(tmp_path):
    runs = make_runs(tmp_path)
    values = runs / "ss_cold" / "ac" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("peak_gain,", "reject_half,"))
    with pytest.raises(TableError, match="different rows"):
        document(runs, LIMITS)


def test_failure_writes_no_table(tmp_path):
    out = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent"), str(LIMITS), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


def test_rows_with_their_own_band_are_left_out(tmp_path):
    runs = make_runs(tmp_path / "runs")
    for table in runs.glob("*/ac/spec/table.md"):
        table.write_text(table.read_text() + "| band 1: peak gain | at least 16.5 | 17.2 | dB | tt | 17.2 | 17.2 | met |\n")
    for values in runs.glob("*/ac/spec/values.csv"):
        values.write_text(values.read_text() + "band1_peak_gain,tt,17.2,dB,schematic\n")
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{LIMITS}"\n\n[[spec]]\nname = "band1_peak_gain"\nfigure = "ac.peak_gain_db"\n'
                      'min = 16.5\nat = {band = 1}\nabout = "band 1: peak gain"\n')
    text = document(runs, config)
    assert "band1_peak_gain" not in text
    assert find(table_rows(text, "Rows of the specification"), "f0_trimmed (ac)")[1] == "at most 2 %"
    with pytest.raises(TableError, match="unknown row"):
        document(runs, LIMITS)
