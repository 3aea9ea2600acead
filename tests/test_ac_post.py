import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ac_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GRID = [2e3 * 10 ** (index / 100) for index in range(141)]


def band_pass(frequency, centre, quality, gain):
    ratio = frequency / centre - centre / frequency
    return gain / math.sqrt(1 + (quality * ratio) ** 2)


def centres(top=13.6e3, step=0.031):
    return [top / (1 + step * code) for code in range(32)]


def nearest_codes(centre_list, band=0):
    best = min(range(32), key=lambda code: abs(centre_list[code] - ac_post.TARGET_HZ[band]))
    return [code for code in (best - 1, best, best + 1) if 0 <= code < 32]


def write_case(folder, centre_list, qualities=None, gains=None, margins=None, offsets=(0.0, 0.0),
               band=0, commons=(0.0, 0.0), grid=GRID, op_codes=None, swept=None):
    qualities = qualities or [2.0] * 32
    gains = gains or [8.0] * 32
    margins = margins or {"gm_in_inp": 0.3, "gm_in_loadp0": 0.2}
    op_codes = nearest_codes(centre_list, band) if op_codes is None else op_codes
    codes = list(range(32)) if swept is None else swept
    mode = "all" if swept is None else "search"
    (folder / "ac_codes.txt").write_text("\n".join([f"mode {mode}"] + [f"code {code}" for code in codes]) + "\n")
    sweep = []
    for code in codes:
        for frequency in grid:
            value = band_pass(frequency, centre_list[code], qualities[code], gains[code])
            sweep.append(f" {frequency:.8e}  {value:.8e} ")
    (folder / "ac_sweep.txt").write_text("\n".join(sweep) + "\n")

    lines = [f"band {band}"]
    for code in op_codes:
        lines.append(f"code {code}")
        lines.append(f"offset bp={offsets[0]:.6g} lp={offsets[1]:.6g}")
        lines.append(f"common bp={commons[0]:.6g} lp={commons[1]:.6g}")
        lines.append("margin " + " ".join(f"{name}={value}" for name, value in margins.items()))
    (folder / "ac_op.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, capsys):
    status = ac_post.main(["ac_post", str(folder)])
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, output


def test_known_band_pass(tmp_path, capsys):
    centre_list = centres()
    status, values, _ = run(write_case(tmp_path, centre_list, offsets=(0.004, -0.007)), capsys)
    assert status == 0

    best = min(centre_list, key=lambda centre: abs(centre - 10e3))
    assert values["f0_error_pct"] == pytest.approx(100 * abs(best - 10e3) / 10e3, abs=0.02)
    assert values["peak_gain_db"] == pytest.approx(20 * math.log10(8), abs=0.01)
    assert values["atten_half_db"] == pytest.approx(10.0, abs=0.05)
    assert values["atten_double_db"] == pytest.approx(10.0, abs=0.05)
    assert values["trim_step_max_pct"] == pytest.approx(100 * 0.031 / 1.031, abs=0.01)
    span = 100 * (centre_list[0] - centre_list[-1]) / (centre_list[0] + centre_list[-1])
    assert values["trim_span_pct"] == pytest.approx(span, abs=0.01)
    assert values["trim_gain_spread_db"] == pytest.approx(0, abs=0.005)
    assert values["trim_q_spread_pct"] == pytest.approx(0, abs=0.2)
    assert values["bp_offset_mv"] == pytest.approx(4.0)
    assert values["lp_offset_mv"] == pytest.approx(-7.0)


def test_quality_of_a_known_band(tmp_path):
    centre_list = centres()
    write_case(tmp_path, centre_list, qualities=[1.5] * 32)
    sweeps = ac_post.read_sweeps(tmp_path / "ac_sweep.txt")
    frequencies, gains_db = sweeps[12]
    centre, peak_db = ac_post.peak(frequencies, gains_db)
    assert centre == pytest.approx(centre_list[12], rel=1e-3)
    assert ac_post.quality(frequencies, gains_db, centre, peak_db) == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("quality", [1.5, 2.0, 3.0])
def test_q_and_f0_of_the_best_code(tmp_path, capsys, quality):
    centre_list = centres()
    qualities = [1.0] * 32
    best = min(range(32), key=lambda code: abs(centre_list[code] - 10e3))
    qualities[best] = quality
    _, values, _ = run(write_case(tmp_path, centre_list, qualities=qualities), capsys)
    assert values["q_factor"] == pytest.approx(quality, rel=0.01)
    assert values["f0_hz"] == pytest.approx(centre_list[best], rel=1e-3)


def test_best_code_on_either_side(tmp_path, capsys):
    below = [11e3] * 32
    below[20] = 9.95e3
    below[21] = 10.1e3
    _, values, _ = run(write_case(tmp_path, below), capsys)
    assert values["f0_error_pct"] == pytest.approx(0.5, abs=0.02)

    above = [11e3] * 32
    above[20] = 10.08e3
    above[21] = 9.85e3
    _, values, _ = run(write_case(tmp_path, above), capsys)
    assert values["f0_error_pct"] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("code", [0, 31])
def test_spreads_at_either_end(tmp_path, capsys, code):
    gains = [8.0] * 32
    gains[code] = 8.0 * 10 ** (0.2 / 20)
    qualities = [2.0] * 32
    qualities[code] = 2.1
    _, values, _ = run(write_case(tmp_path, centres(), qualities=qualities, gains=gains), capsys)
    assert values["trim_gain_spread_db"] == pytest.approx(0.2, abs=0.01)
    assert values["trim_q_spread_pct"] == pytest.approx(100 * 0.1 / (2 + 0.1 / 32), abs=0.3)


@pytest.mark.parametrize("code", [0, 30])
def test_largest_step_at_either_end(tmp_path, capsys, code):
    centre_list = centres(step=0.02)
    centre_list[code + 1:] = [centre / 1.05 for centre in centre_list[code + 1:]]
    _, values, _ = run(write_case(tmp_path, centre_list), capsys)
    expected = 100 * (1 - centre_list[code + 1] / centre_list[code])
    assert values["trim_step_max_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_worst_device(tmp_path, capsys, order):
    margins = dict(list({"gm_in_inp": 0.25, "gm_f_tailp0": 0.14, "gm_q_casn0": 0.3}.items())[::order])
    _, values, _ = run(write_case(tmp_path, centres(), margins=margins), capsys)
    assert values["headroom_mv"] == pytest.approx(40.0)


def test_headroom_of_quiet_loads(tmp_path, capsys):
    margins = {"gm_in_loadp0": 0.03, "gm_in_inp": 0.2}
    _, values, _ = run(write_case(tmp_path, centres(), margins=margins), capsys)
    assert values["headroom_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sense, worst", [(0.2, ("gm_fb_mirror", 30.0)), (0.12, ("gm_fb_sensep", 20.0))])
def test_cmfb_mirror_is_quiet_and_its_sense_pair_is_not(tmp_path, capsys, order, sense, worst):
    margins = dict(list({"gm_fb_mirror": 0.03, "gm_fb_sensep": sense, "gm_fb_fold": 0.5}.items())[::order])
    _, values, output = run(write_case(tmp_path, centres(), margins=margins), capsys)
    assert values["headroom_mv"] == pytest.approx(worst[1])
    assert f"least headroom at {worst[0]}" in output.out


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_names_its_device(tmp_path, capsys, order):
    margins = dict(list({"bufp_m1": 0.16, "gm_f_tailp0": 0.14, "gm_q_loadn0": 0.05}.items())[::order])
    _, values, output = run(write_case(tmp_path, centres(), margins=margins), capsys)
    assert values["headroom_mv"] == pytest.approx(40.0)
    assert "least headroom at gm_f_tailp0" in output.out


@pytest.mark.parametrize("value", ["nan", "inf", "", "0.1.2"])
def test_unreadable_margin_fails(tmp_path, capsys, value):
    folder = write_case(tmp_path, centres(), margins={"gm_in_inp": 0.3, "gm_fb_sensep": value})
    status, values, output = run(folder, capsys)
    assert status == 1 and not values
    assert "gm_fb_sensep" in output.err


def test_margin_given_twice_fails(tmp_path, capsys):
    folder = write_case(tmp_path, centres(), op_codes=[4, 5, 6])
    text = (folder / "ac_op.txt").read_text().replace("code 5\n", "code 5\nmargin gm_in_inp=0.5\n")
    (folder / "ac_op.txt").write_text(text)
    status, values, output = run(folder, capsys)
    assert status == 1 and not values
    assert "given twice" in output.err


def test_code_missing_a_device_fails(tmp_path, capsys):
    folder = write_case(tmp_path, centres(), margins={"gm_in_inp": 0.3, "gm_fb_mirror": 0.2},
                        op_codes=[16, 17, 18])
    lines = (folder / "ac_op.txt").read_text().splitlines()
    start = lines.index("code 17")
    lines[start + 3] = "margin gm_in_inp=0.3"
    (folder / "ac_op.txt").write_text("\n".join(lines) + "\n")
    status, values, output = run(folder, capsys)
    assert status == 1 and not values
    assert "code 17" in output.err


# OPERATING POINTS NEAR THE BEST CODE
def test_offsets_come_from_the_best_code_alone(tmp_path, capsys):
    centre_list = centres()
    codes = nearest_codes(centre_list)
    best = codes[1]
    folder = write_case(tmp_path, centre_list, op_codes=codes)
    lines = ["band 0"]
    for code in codes:
        lines += [f"code {code}", f"offset bp={code * 1e-3:g} lp={-2 * code * 1e-3:g}",
                  f"common bp={code * 1e-4:g} lp=0", f"margin gm_in_inp={0.2 + code * 1e-3:g}"]
    (folder / "ac_op.txt").write_text("\n".join(lines) + "\n")
    status, values, _ = run(folder, capsys)
    assert status == 0
    assert values["best_code"] == best
    assert values["bp_offset_mv"] == pytest.approx(best)
    assert values["lp_offset_mv"] == pytest.approx(-2 * best)
    assert values["bp_common_mv"] == pytest.approx(0.1 * best)
    assert values["headroom_mv"] == pytest.approx(100 + best)


@pytest.mark.parametrize("code", [0, 31])
def test_best_code_at_either_end_of_the_range(tmp_path, capsys, code):
    centre_list = [11e3] * 32
    centre_list[code] = 10.05e3
    folder = write_case(tmp_path, centre_list, op_codes=nearest_codes(centre_list))
    status, values, _ = run(folder, capsys)
    assert status == 0
    assert values["best_code"] == code


@pytest.mark.parametrize("shift", [-2, 2])
def test_best_code_without_an_operating_point_fails(tmp_path, capsys, shift):
    centre_list = centres()
    codes = [code + shift for code in nearest_codes(centre_list)]
    status, values, output = run(write_case(tmp_path, centre_list, op_codes=codes), capsys)
    assert status == 1 and not values
    best = nearest_codes(centre_list)[1]
    assert f"no operating point for the best code {best}" in output.err


def test_no_operating_point_at_all_fails(tmp_path, capsys):
    status, values, output = run(write_case(tmp_path, centres(), op_codes=[]), capsys)
    assert status == 1 and not values
    assert "no operating point" in output.err


@pytest.mark.parametrize("line, message", [("code 32", "not one of 0 to 31"), ("code -1", "not one of 0 to 31"),
                                           ("code 12.5", "not one of 0 to 31"), ("code 13", "given twice")])
def test_bad_or_repeated_code_fails(tmp_path, capsys, line, message):
    folder = write_case(tmp_path, centres(), op_codes=[12, 13, 14])
    text = (folder / "ac_op.txt").read_text().replace("code 14\n", f"{line}\n")
    (folder / "ac_op.txt").write_text(text)
    status, values, output = run(folder, capsys)
    assert status == 1 and not values
    assert message in output.err


@pytest.mark.parametrize("name", ["ac_garbled", "ac_short", "ac_transient_op", "ac_transient_op_failed", "ac_edge_peak"])
def test_bad_input_fails_without_figures(tmp_path, capsys, name):
    folder = tmp_path / name
    folder.mkdir()
    write_case(folder, centres())
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)
    status, values, output = run(folder, capsys)
    assert status == 1
    assert values == {}
    assert "ac_post:" in output.err


def test_lengthened_transient_op_is_accepted(tmp_path, capsys):
    write_case(tmp_path, centres())
    shutil.copy(CASES / "ac_transient_op_long" / "run.log", tmp_path / "run.log")
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert "f0_error_pct" in values


def test_missing_files_fail(tmp_path, capsys):
    status, values, output = run(tmp_path, capsys)
    assert status == 1
    assert values == {}
    assert "missing" in output.err


def test_half_and_double_are_not_swapped(tmp_path, capsys):
    pole = 15e3
    lines = []
    for code in range(32):
        for frequency in GRID:
            value = band_pass(frequency, 10e3, 2.0, 8.0) / math.sqrt(1 + (frequency / pole) ** 2)
            lines.append(f" {frequency:.8e}  {value:.8e} ")
    write_case(tmp_path, [10e3] * 32)
    (tmp_path / "ac_sweep.txt").write_text("\n".join(lines) + "\n")

    def response_db(frequency):
        return 20 * math.log10(band_pass(frequency, 10e3, 2.0, 8.0) / math.sqrt(1 + (frequency / pole) ** 2))

    dense = [8e3 * 10 ** (index / 20000) for index in range(4000)]
    centre = max(dense, key=response_db)
    peak_db = response_db(centre)
    _, values, _ = run(tmp_path, capsys)
    assert values["atten_half_db"] == pytest.approx(peak_db - response_db(centre / 2), abs=0.05)
    assert values["atten_double_db"] == pytest.approx(peak_db - response_db(2 * centre), abs=0.05)
    assert values["atten_double_db"] - values["atten_half_db"] > 2


# BANDS
def test_band_one_targets_five_kilohertz(tmp_path, capsys):
    grid = [1e3 * 10 ** (index / 100) for index in range(171)]
    centre_list = centres(top=6.8e3)
    folder = write_case(tmp_path, centre_list, band=1, commons=(0.012, -0.003), grid=grid)
    status, values, output = run(folder, capsys)
    assert status == 0
    best = min(range(32), key=lambda code: abs(centre_list[code] - 5e3))
    assert values["best_code"] == best
    assert values["f0_error_pct"] == pytest.approx(100 * abs(centre_list[best] - 5e3) / 5e3, abs=0.02)
    assert values["atten_half_db"] == pytest.approx(10.0, abs=0.05)
    assert values["bp_common_mv"] == pytest.approx(12.0)
    assert values["lp_common_mv"] == pytest.approx(-3.0)
    assert "band 1, best code" in output.out


def test_band_zero_code_differs_from_band_one(tmp_path, capsys):
    centre_list = centres()
    status, values, _ = run(write_case(tmp_path, centre_list), capsys)
    assert status == 0
    assert values["best_code"] == min(range(32), key=lambda code: abs(centre_list[code] - 10e3))


@pytest.mark.parametrize("line", ["", "band 2", "band one"])
def test_bad_band_line_fails(tmp_path, capsys, line):
    folder = write_case(tmp_path, centres())
    text = (folder / "ac_op.txt").read_text().splitlines()
    text[0] = line
    (folder / "ac_op.txt").write_text("\n".join(text) + "\n")
    status, values, _ = run(folder, capsys)
    assert status != 0 and not values


def test_missing_common_mode_fails(tmp_path, capsys):
    folder = write_case(tmp_path, centres())
    text = [line for line in (folder / "ac_op.txt").read_text().splitlines()
            if not line.startswith("common")]
    (folder / "ac_op.txt").write_text("\n".join(text) + "\n")
    status, values, _ = run(folder, capsys)
    assert status != 0 and not values


# MISMATCH SAMPLES: CODES FROM A SEARCH

def search_codes(centre_list, target=10e3):
    """The order in which the deck's search sweeps the codes, for f0 falling with the code."""
    low, high, order = 0, 32, []
    code = 16
    while True:
        order.append(code)
        if centre_list[code] >= target:
            low = code
        else:
            high = code
        if high - low <= 1:
            break
        code = (low + high) // 2
    for candidate in (low - 1, low, low + 1, low + 2):
        if 0 <= candidate <= 31 and candidate not in order:
            order.append(candidate)
    return order


@pytest.mark.parametrize("top", [13.6e3, 12.1e3])
def test_search_gives_the_trimmed_figures_of_a_full_sweep(tmp_path, capsys, top):
    centre_list = centres(top=top)
    full = tmp_path / "full"
    sample = tmp_path / "sample"
    full.mkdir()
    sample.mkdir()
    _, everything, _ = run(write_case(full, centre_list), capsys)
    codes = search_codes(centre_list)
    assert len(codes) < 12
    status, values, output = run(write_case(sample, centre_list, swept=codes), capsys)
    assert status == 0
    for name in ("best_code", "f0_error_pct", "f0_hz", "q_factor", "peak_gain_db", "atten_half_db",
                 "atten_double_db", "headroom_mv"):
        assert values[name] == pytest.approx(everything[name])
    assert not [name for name in values if name.startswith("trim_")]
    assert "mismatch sample" in output.out


@pytest.mark.parametrize("side", [-1, 1])
def test_search_without_a_neighbour_of_the_best_code_fails(tmp_path, capsys, side):
    centre_list = centres()
    best = nearest_codes(centre_list)[1]
    codes = [code for code in search_codes(centre_list) if code != best + side]
    status, values, output = run(write_case(tmp_path, centre_list, swept=codes), capsys)
    assert status == 1 and not values
    assert "not bracketed" in output.err


@pytest.mark.parametrize("lines, message", [
    (["code 0"], "no mode line"),
    (["mode all"] + [f"code {code}" for code in range(31)], "mode all must sweep"),
    (["mode all"] + [f"code {code}" for code in reversed(range(32))], "mode all must sweep"),
    (["mode search", "code 16", "mode search"], "must come once"),
    (["mode sweep", "code 16"], "neither all nor search"),
    (["mode search", "code 16", "code 16"], "swept twice"),
    (["mode search", "code 32", "code 8"], "not one of"),
    (["mode search", "code sixteen"], "bad code line"),
    (["mode search", "codes 16"], "unexpected line"),
])
def test_bad_codes_file_fails(tmp_path, capsys, lines, message):
    write_case(tmp_path, centres())
    (tmp_path / "ac_codes.txt").write_text("\n".join(lines) + "\n")
    status, values, output = run(tmp_path, capsys)
    assert status == 1 and not values
    assert message in output.err


def test_missing_codes_file_fails(tmp_path, capsys):
    write_case(tmp_path, centres())
    (tmp_path / "ac_codes.txt").unlink()
    status, values, output = run(tmp_path, capsys)
    assert status == 1 and not values
    assert "ac_codes.txt: missing" in output.err


def test_more_sweeps_than_codes_fails(tmp_path, capsys):
    centre_list = centres()
    codes = search_codes(centre_list)
    write_case(tmp_path, centre_list, swept=codes)
    (tmp_path / "ac_codes.txt").write_text("\n".join(["mode search"] + [f"code {code}" for code in codes[:-1]]) + "\n")
    status, values, output = run(tmp_path, capsys)
    assert status == 1 and not values
    assert "sweeps, expected one for each of" in output.err


# CODES ALIKE IN CAPACITANCE

def twin_centres(offset):
    """Codes 16 apart give nearly one f0, as with the largest bank on the bit-3 lines."""
    base = centres()[:16]
    return base + [centre * (1 + offset) for centre in base]


@pytest.mark.parametrize("offset", [1e-7, -1e-7])
def test_tie_goes_to_the_code_with_an_operating_point(tmp_path, capsys, offset):
    centre_list = twin_centres(offset)
    low = min(range(16), key=lambda code: abs(centre_list[code] - 10e3))
    twin = low + 16
    status, values, _ = run(write_case(tmp_path, centre_list, op_codes=[twin - 1, twin, twin + 1]), capsys)
    assert status == 0
    assert values["best_code"] == twin
    assert values["trim_step_max_pct"] > 20


def test_a_code_beyond_the_tie_is_not_taken(tmp_path, capsys):
    centre_list = twin_centres(2e-3)
    nearest = min(range(32), key=lambda code: abs(centre_list[code] - 10e3))
    other = nearest + 16 if nearest < 16 else nearest - 16
    status, values, output = run(write_case(tmp_path, centre_list, op_codes=[other - 1, other, other + 1]), capsys)
    assert status == 1 and not values
    assert f"no operating point for the best code {nearest}" in output.err
