import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import noise_post  # noqa: E402

# Output noise power of the case, in 1e-12 V^2: gm_in tails 16, buffer pair 4.5, gm_in
# resistors 2, buffer xm3 1, gm_q load 0.25, bias mirror 0.09.
POWER = 23.84


def shares(path):
    return noise_post.shares(*noise_post.read_totals(path))


def test_largest_groups_and_their_shares():
    top, resistor, flicker = shares(CASES / "noise_devices.txt")
    assert [name for _, name, _ in top] == [
        "xcore.xbq.xgm_in.xtailn0", "xcore.xbufp.xm1", "xcore.xbq.xgm_in.xr1",
        "xcore.xbufp.xm3", "xcore.xbq.xgm_q.xloadp0"]
    assert [count for _, _, count in top] == [4, 2, 2, 1, 1]
    assert [share for share, _, _ in top] == pytest.approx(
        [100 * 16 / POWER, 100 * 4.5 / POWER, 100 * 2 / POWER, 100 / POWER, 100 * 0.25 / POWER], abs=1e-3)
    assert resistor == pytest.approx(100 * 2 / POWER, abs=1e-3)
    assert flicker == pytest.approx(100 * 12 / POWER, abs=1e-3)


def test_order_of_the_file_does_not_change_the_ranking(tmp_path):
    lines = (CASES / "noise_devices.txt").read_text().splitlines()
    reversed_case = tmp_path / "noise_devices.txt"
    reversed_case.write_text("\n".join(reversed(lines)) + "\n")
    assert shares(reversed_case) == shares(CASES / "noise_devices.txt")


def test_units_with_other_noise_stay_apart():
    devices = {"m.xa.xm1.msky130_fd_pr__nfet_01v8": 2.0, "m.xa.xm2.msky130_fd_pr__nfet_01v8": 1.0}
    groups, _, _ = noise_post.contributors(devices)
    assert [(power, name, count) for power, name, count in groups] == [(4.0, "xa.xm1", 1), (1.0, "xa.xm2", 1)]
    groups, _, _ = noise_post.contributors(dict(reversed(devices.items())))
    assert [name for _, name, _ in groups] == ["xa.xm1", "xa.xm2"]


def test_silent_resistor_bodies_fail():
    with pytest.raises(noise_post.MeasureError, match="enable_noisy_r"):
        shares(CASES / "noise_devices_quiet_r.txt")


def test_garbled_line_fails():
    with pytest.raises(noise_post.MeasureError, match="not a vector line"):
        noise_post.read_totals(CASES / "noise_devices_garbled.txt")


def test_total_that_the_devices_do_not_add_up_to_fails(tmp_path):
    text = (CASES / "noise_devices.txt").read_text().replace("onoise_total = 4.882622e-06",
                                                             "onoise_total = 9.765244e-06")
    case = tmp_path / "noise_devices.txt"
    case.write_text(text)
    with pytest.raises(noise_post.MeasureError, match="adds up"):
        shares(case)


def test_missing_file_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "noise_share_1_pct" not in result.stdout


def test_script_prints_the_figures(tmp_path):
    (tmp_path / "noise_devices.txt").write_text((CASES / "noise_devices.txt").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, check=True)
    assert "noise_share_1_pct = 67.114" in result.stdout
    assert "noise contributor 1: xcore.xbq.xgm_in.xtailn0 (one of 4 repeated units)" in result.stdout
    assert "noise_share_5_pct = 1.049" in result.stdout
