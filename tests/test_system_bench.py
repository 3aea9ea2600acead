import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import system  # noqa: E402
import wake  # noqa: E402
from run_deck import BenchError  # noqa: E402


def levels(line):
    """(time, level) pairs of one PWL pin source, levels in units of vdd."""
    body = re.search(r"pwl\((.*)\)", line).group(1)
    words = body.split()
    return [(float(words[i]), int(re.fullmatch(r"\{vdd\*(\d)\}", words[i + 1]).group(1)))
            for i in range(0, len(words), 2)]


def test_pin_sources_step_to_second_code_and_back():
    lines = system.pin_sources([12, 17], [0, 1], [1e-3, 2e-3]).splitlines()
    assert [line.split()[1] for line in lines] == ["trim0", "trim1", "trim2", "trim3", "trim4", "band"]
    # 12 is 01100 and 17 is 10001, bit 4 first.
    expected = {"trim0": (0, 1), "trim1": (0, 0), "trim2": (1, 0), "trim3": (1, 0),
                "trim4": (0, 1), "band": (0, 1)}
    for line in lines:
        first, second = expected[line.split()[1]]
        points = levels(line)
        assert [level for _, level in points] == [first, first, second, second, first]
        assert points[1][0] == pytest.approx(1e-3) and points[3][0] == pytest.approx(2e-3)


def test_pin_sources_start_in_band_1():
    band = system.pin_sources([13, 12], [1, 0], [1e-3, 2e-3]).splitlines()[-1]
    assert [level for _, level in levels(band)] == [1, 1, 0, 0, 1]


@pytest.mark.parametrize("given, band", [({}, 0), ({"band": "0"}, 0), ({"band": "1.0"}, 1)])
def test_read_band(given, band):
    assert system.read_band(given) == band


@pytest.mark.parametrize("given", [{"band": "2"}, {"band": "0.5"}])
def test_read_band_rejects_other_values(given):
    with pytest.raises(BenchError, match="neither 0 nor 1"):
        system.read_band(given)


def test_band_change_run_covers_both_windows():
    changes = [system.CLOCK_START + (edge + 0.5) * system.CLOCK_PERIOD
               for edge in (system.FIRST_CHANGE_EDGE, system.SECOND_CHANGE_EDGE)]
    ready = [at + system.READY_AFTER_CHANGE * system.CLOCK_PERIOD for at in changes]
    # READY after the wake-up is due at edge 27, before the first change.
    assert system.CLOCK_START + 27 * system.CLOCK_PERIOD < changes[0]
    # The band-1 settled window ends before the change back.
    assert ready[0] + system.measure.SETTLED_DELAY + 1 / 5e3 < changes[1]


def test_trim_search_deck_wakes_from_power_down():
    fixture = system.FIXTURE.format(header="h", netlist="n", root=ROOT, core="c", vin_shift=0)
    deck = system.SEARCH_DECK.format(fixture=fixture, band=1, sweeps="ac dec 200 1k 25k",
                                     sources=system.CODE_SOURCES.format(prefix="core_"))
    text = wake.deck(deck, 1, "wake_band1")
    assert "vdd vdd 0 pwl(0 0 1e-05 {vdd})" in text
    assert "vbias bias_en 0 pwl(0 0 1.5e-05 0 1.51e-05 {vdd})" in text
    assert "vhold hold_in 0 pwl(0 0 1e-05 {vdd} 4.5e-05 {vdd} 4.51e-05 0)" in text
    assert "ac dec" not in text and "wrdata wake_band1_nodes.txt all" in text
    assert "nodeset" not in system.FIXTURE

# TRIM SEARCH

def fake_search(folder, monkeypatch, peak):
    """Stand-ins for the wake and ngspice that answer each code with a band-pass peaking at peak(code)."""
    runs = []

    def run_ngspice(workdir, name, text):
        codes = [int(code) for code in re.findall(r"alterparam code = (\d+)", text)]
        runs.append(codes)
        frequency = np.logspace(np.log10(2e3), np.log10(50e3), 281)
        for code, path in zip(codes, re.findall(r"wrdata (\S+) gain", text)):
            gain = 1 / np.sqrt(1 + 4 * (frequency / peak(code) - peak(code) / frequency) ** 2)
            rows = "\n".join(f" {f:.8e}  {g:.8e}" for f, g in zip(frequency, gain))
            (workdir / path).write_text(f" frequency       gain\n{rows}\n")

    monkeypatch.setattr(system.run_deck, "wake_up", lambda workdir, deck, band, name: folder / f"{name}.inc")
    monkeypatch.setattr(system, "run_ngspice", run_ngspice)
    return runs


def test_trim_search_runs_one_code_a_step_then_the_crossing(tmp_path, monkeypatch):
    runs = fake_search(tmp_path, monkeypatch, lambda code: 14050 - 200 * code)
    assert system.trim_search(tmp_path, "fixture", 0) == 20
    assert runs == [[16], [24], [20], [22], [21], [19]]


def test_trim_search_in_band_1_aims_at_five_kilohertz(tmp_path, monkeypatch):
    runs = fake_search(tmp_path, monkeypatch, lambda code: (14050 - 200 * code) / 2)
    assert system.trim_search(tmp_path, "fixture", 1, range(17, 24)) == 20
    assert runs == [[20], [22], [21], [19]]


def test_trim_search_at_the_edge_of_a_part_range_fails(tmp_path, monkeypatch):
    fake_search(tmp_path, monkeypatch, lambda code: 14050 - 200 * code)
    with pytest.raises(system.measure.MeasureError, match="edge of the codes searched"):
        system.trim_search(tmp_path, "fixture", 0, range(10, 17))
