import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model_defaults"
sys.path.insert(0, str(ROOT / "benches"))

import model_defaults  # noqa: E402

MODEL_HEAD = """module squelch_model #(
    // Defaults are the fit of the model bench at tt.
    parameter real F0[32] = '{32{1.0}},
    parameter real GAIN = 1.0,  // peak gain, V/V
    parameter real A3   = 0.0, // cubic term of each transconductor, 1/V^2
    parameter real STEP = 1.0e-6  // s
) ();
endmodule
"""


def fits():
    return {band: model_defaults.read_fit(CASES / f"band{band}.log", band) for band in (0, 1)}


def test_known_logs():
    found = fits()
    assert found[0]["f0"][0] == pytest.approx(14460.1)
    assert found[0]["f0"][31] == pytest.approx(6725.7)
    assert found[0]["gain"] == pytest.approx(7.27828)
    assert found[0]["q"] == pytest.approx(1.83581)
    assert found[0]["a3"] == pytest.approx(0.0719197)
    assert len(found[1]["f0"]) == 32


def test_written_lines():
    found = fits()
    found[1]["f0"] = [7000.0 - 100 * code for code in range(32)]
    lines = model_defaults.rewrite(MODEL_HEAD, found).splitlines()
    assert lines[1] == ("    // Defaults are the fits of the model bench at tt in each band, written by "
                        "model/model_defaults.py.")
    assert lines[2] == "    parameter real F0[32] = '{"
    assert lines[3] == "        14460.1, 13939.1, 13456.5, 13004.2, 12588.5, 12193.2, 11822.4, 11472.0,"
    assert lines[6].endswith("6844.6, 6725.7},  // Hz at each code")
    assert lines[7] == "    parameter real F0_BAND1[32] = '{"
    assert lines[8].startswith("        7000.0, 6900.0,")
    assert lines[11].endswith("3900.0},  // Hz at each code, band 1")
    assert lines[12:15] == ["    parameter real GAIN = 7.278,  // peak gain, V/V", "    parameter real Q    = 1.836,",
                            "    parameter real A3   = 0.0719, // cubic term of each transconductor, 1/V^2"]
    assert lines[15] == "    parameter real STEP = 1.0e-6  // s"


@pytest.mark.parametrize("given, expected", [(0, 1), (1, 0)])
def test_log_of_the_other_band_fails(given, expected):
    with pytest.raises(model_defaults.DefaultsError, match=f"band {given}"):
        model_defaults.read_fit(CASES / f"band{given}.log", expected)


def test_swapped_logs_leave_the_model_alone(tmp_path):
    model = tmp_path / "model.sv"
    model.write_text(MODEL_HEAD)
    with pytest.raises(SystemExit, match="not band 0's"):
        model_defaults.main(["model_defaults", str(CASES / "band1.log"), str(CASES / "band0.log"), str(model)])
    assert model.read_text() == MODEL_HEAD


def test_garbled_table_entry_fails(tmp_path):
    log = Path(shutil.copy(CASES / "band0.log", tmp_path / "band0.log"))
    log.write_text(log.read_text().replace(" 10004.1 ", " 10004.1.5 ", 1))
    with pytest.raises(model_defaults.DefaultsError, match="not a number"):
        model_defaults.read_fit(log, 0)


def test_short_table_fails(tmp_path):
    log = Path(shutil.copy(CASES / "band0.log", tmp_path / "band0.log"))
    log.write_text(log.read_text().replace(" 6725.7\n", "\n", 1))
    with pytest.raises(model_defaults.DefaultsError, match="32 positive"):
        model_defaults.read_fit(log, 0)


def test_missing_figure_fails(tmp_path):
    log = Path(shutil.copy(CASES / "band0.log", tmp_path / "band0.log"))
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("fit_q =")))
    with pytest.raises(model_defaults.DefaultsError, match="no fit_q"):
        model_defaults.read_fit(log, 0)


def test_missing_log_fails(tmp_path):
    with pytest.raises(model_defaults.DefaultsError, match="missing"):
        model_defaults.read_fit(tmp_path / "band0.log", 0)


def test_model_without_defaults_comment_fails():
    with pytest.raises(model_defaults.DefaultsError, match="no defaults comment"):
        model_defaults.rewrite(MODEL_HEAD.replace("// Defaults are", "// Values are"), fits())
