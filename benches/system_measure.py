#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

WAVE_COLUMNS = ["vdd", "pd", "ready", "outp", "outn", "srcp", "srcn"]
FIGURES = ["ready_us", "cm_error_mv", "tone_error_db", "ready_early_v", "gain_db"]
BAND_CHANGE_COLUMNS = ["vdd", "pd", "band", "ready", "outp", "outn", "srcp", "srcn"]
BAND_CHANGE_FIGURES = ["ready_us", "cm_error_mv", "tone_error_db",
                       "to_band1_ready_us", "to_band1_cm_error_mv", "to_band1_tone_error_db",
                       "to_band1_gain_db", "to_band0_ready_us", "to_band0_cm_error_mv",
                       "to_band0_tone_error_db", "to_band0_gain_db"]

TONE_HZ = 10e3
CLOCK_HZ = 32768.0
SEQUENCE_PERIODS = 26  # synchroniser 2, bias 8, settle 16
SETTLED_DELAY = 0.5e-3
TARGET_HZ = 10e3


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no samples")

    header = [_bare_name(word) for word in lines[0].split()]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} values, "
                               f"expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")

    columns = {name: table[:, header.index(name)] for name in wanted}
    columns[header[0]] = table[:, 0]
    return columns


def _bare_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def check_scale(scale, path="waveform"):
    if len(scale) < 3 or np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not increasing")


# CROSSINGS AND TONES

def crossings(time, values, level, edge):
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"unknown edge {edge}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tone(time, values, start, freq):
    """Amplitude and mean of a tone over the one period that begins at start."""
    period = 1.0 / freq
    if start < time[0] or start + period > time[-1]:
        raise MeasureError(f"the window {start * 1e3:.3f} to {(start + period) * 1e3:.3f} ms "
                           f"lies outside the run ({time[0] * 1e3:.3f} to {time[-1] * 1e3:.3f} ms)")
    grid = start + np.arange(400) * period / 400
    sampled = np.interp(grid, time, values)
    phase = 2 * math.pi * freq * (grid - start)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(a, b), mean


def max_between(time, values, start, end):
    inside = (time >= start) & (time <= end)
    edges = np.interp([start, end], time, values)
    return max(float(np.max(values[inside], initial=-np.inf)), float(np.max(edges)))


# WAKE-UP FIGURES

def run_axis(waves):
    """The checked time axis, its end, and half the final supply as the logic threshold."""
    time = waves["time"]
    check_scale(time)
    level = waves["vdd"][-1] / 2
    if level <= 0.1:
        raise MeasureError("the supply never came up")
    return time, time[-1], level


def wake_figures(waves, tone_hz=TONE_HZ, clock_hz=CLOCK_HZ):
    time, end, level = run_axis(waves)

    pd_rises = crossings(time, waves["pd"], level, "rise")
    pd_falls = crossings(time, waves["pd"], level, "fall")
    if len(pd_rises) == 0 or len(pd_falls) == 0 or pd_falls[-1] < pd_rises[0]:
        raise MeasureError("PD never rose and fell")
    pd_fall = pd_falls[-1]

    # READY is watched from the first PD rise through half the final supply. Below that the
    # supply is too low for any CMOS output, READY's buffer included, to hold a level.
    quiet_end = pd_fall + SEQUENCE_PERIODS / clock_hz
    if quiet_end > end:
        raise MeasureError(f"the run ends at {end * 1e3:.3f} ms, before a full sequence "
                           f"after the last PD fall ({quiet_end * 1e3:.3f} ms)")
    ready_early = max_between(time, waves["ready"], pd_rises[0], quiet_end)

    ready_rises = crossings(time, waves["ready"], level, "rise")
    ready_rises = ready_rises[ready_rises > pd_fall]
    if len(ready_rises) == 0:
        raise MeasureError("READY never rose after the last PD fall")
    ready = ready_rises[0]

    # The final common mode comes from the last tone period, which must follow the settled window.
    period = 1.0 / tone_hz
    settled = ready + SETTLED_DELAY
    final = end - period
    if final < settled + period:
        raise MeasureError(f"the run ends at {end * 1e3:.3f} ms, and needs "
                           f"{(settled + 2 * period) * 1e3:.3f} ms for the settled and final windows")

    differential = waves["outp"] - waves["outn"]
    common = (waves["outp"] + waves["outn"]) / 2
    source = waves["srcp"] - waves["srcn"]

    # Each common-mode value is the mean over one tone period, so leakage of the tone averages out.
    tone_ready, _ = tone(time, differential, ready, tone_hz)
    tone_settled, _ = tone(time, differential, settled, tone_hz)
    tone_source, _ = tone(time, source, settled, tone_hz)
    _, cm_ready = tone(time, common, ready, tone_hz)
    _, cm_final = tone(time, common, final, tone_hz)
    if min(tone_ready, tone_settled, tone_source) <= 0:
        raise MeasureError("no tone at the output or at the source")

    return {
        "ready_us": (ready - pd_fall) * 1e6,
        "cm_error_mv": abs(cm_ready - cm_final) * 1e3,
        "tone_error_db": abs(20 * math.log10(tone_ready / tone_settled)),
        "ready_early_v": ready_early,
        "gain_db": 20 * math.log10(tone_settled / tone_source),
    }


# BAND CHANGES

def band_hz(band):
    """Centre frequency of a band: 10 kHz in band 0, an octave lower in band 1."""
    if band not in (0, 1):
        raise MeasureError(f"band {band} is neither 0 nor 1")
    return TONE_HZ / (1 + band)


def band_change_figures(waves):
    """READY, common mode and tone after each BAND change, and the worse of the two changes."""
    time, end, level = run_axis(waves)

    pd_falls = crossings(time, waves["pd"], level, "fall")
    if len(pd_falls) == 0:
        raise MeasureError("PD never fell")
    if np.any(crossings(time, waves["pd"], level, "rise") > pd_falls[0]):
        raise MeasureError("PD rose after it fell, so the BAND changes are not alone")

    changes = sorted([(at, 1) for at in crossings(time, waves["band"], level, "rise")] +
                     [(at, 0) for at in crossings(time, waves["band"], level, "fall")])
    changes = [(at, band) for at, band in changes if at > pd_falls[0]]
    if sorted(band for _, band in changes) != [0, 1]:
        raise MeasureError(f"expected one BAND change each way after PD fell, found "
                           f"{len(changes)}")

    ready_rises = crossings(time, waves["ready"], level, "rise")
    ready_falls = crossings(time, waves["ready"], level, "fall")
    differential = waves["outp"] - waves["outn"]
    common = (waves["outp"] + waves["outn"]) / 2
    source = waves["srcp"] - waves["srcn"]

    # Each change must find READY high, clear it and raise it again, and the window 0.5 ms after
    # READY must end before the next change.
    figures = {}
    for index, (at, band) in enumerate(changes):
        name = f"to_band{band}"
        limit = changes[index + 1][0] if index + 1 < len(changes) else end
        if np.interp(at, time, waves["ready"]) <= level:
            raise MeasureError(f"READY is low at the change to band {band} "
                               f"({at * 1e3:.3f} ms)")
        falls = ready_falls[(ready_falls > at) & (ready_falls < limit)]
        if len(falls) == 0:
            raise MeasureError(f"READY did not fall after the change to band {band}")
        rises = ready_rises[(ready_rises > falls[0]) & (ready_rises < limit)]
        if len(rises) == 0:
            raise MeasureError(f"READY did not rise again after the change to band {band}")
        ready = rises[0]

        tone_hz = band_hz(band)
        period = 1.0 / tone_hz
        settled = ready + SETTLED_DELAY
        if settled + period > limit:
            raise MeasureError(f"the settled window after the change to band {band} ends at "
                               f"{(settled + period) * 1e3:.3f} ms, past "
                               f"{limit * 1e3:.3f} ms")
        tone_ready, _ = tone(time, differential, ready, tone_hz)
        tone_settled, _ = tone(time, differential, settled, tone_hz)
        _, cm_ready = tone(time, common, ready, tone_hz)
        _, cm_settled = tone(time, common, settled, tone_hz)
        tone_source, _ = tone(time, source, settled, tone_hz)
        if min(tone_ready, tone_settled, tone_source) <= 0:
            raise MeasureError(f"no tone at the output or at the source in band {band}")

        figures[f"{name}_ready_us"] = (ready - at) * 1e6
        figures[f"{name}_cm_error_mv"] = abs(cm_ready - cm_settled) * 1e3
        figures[f"{name}_tone_error_db"] = abs(20 * math.log10(tone_ready / tone_settled))
        figures[f"{name}_gain_db"] = 20 * math.log10(tone_settled / tone_source)

    for figure in ("ready_us", "cm_error_mv", "tone_error_db"):
        figures[figure] = max(figures[f"to_band{band}_{figure}"] for band in (0, 1))
    return figures


# TRIM SEARCH

def peak_frequency(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(freq) < 3 or len(freq) != len(gain) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the AC sweep is empty or its frequencies are not increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("the AC sweep holds gains that are not positive")
    index = int(np.argmax(gain))
    if index == 0 or index == len(gain) - 1:
        raise MeasureError(f"the peak lies at the edge of the sweep ({freq[index]:.4g} Hz)")

    # Parabola through the three points around the peak, in log frequency and dB.
    x = np.log10(freq[index - 1:index + 2])
    y = 20 * np.log10(gain[index - 1:index + 2])
    curve = np.polyfit(x, y, 2)
    if curve[0] >= 0:
        return float(freq[index])
    return float(10 ** (-curve[1] / (2 * curve[0])))


def best_code(peaks, target=TARGET_HZ):
    if not peaks:
        raise MeasureError("no trim code was simulated")
    return min(sorted(peaks), key=lambda code: abs(peaks[code] - target))


def search_codes(sweep, codes, target=TARGET_HZ):
    """Best code of a contiguous range by successive approximation, and the peaks it swept.

    f0 falls as the code rises. Each halving keeps f0 at low at or above the target and f0 at
    high below it, with the ends of the range taken on trust, so the target ends up between low
    and low + 1. Those two and their outer neighbours are swept in one go, so that a one-step
    non-monotonic pair next to the crossing cannot hide the nearest code. sweep takes a list of
    codes and gives their peak frequencies.
    """
    if len(codes) == 0 or codes.step != 1:
        raise MeasureError("the codes to search are not a contiguous range")
    peaks = {}
    low, high = codes.start, codes.stop
    while high - low > 1:
        middle = (low + high) // 2
        peaks.update(sweep([middle]))
        if peaks[middle] >= target:
            low = middle
        else:
            high = middle
    around = [code for code in range(low - 1, low + 3) if code in codes and code not in peaks]
    if around:
        peaks.update(sweep(around))
    return best_code(peaks, target), peaks


def format_figures(figures, names=FIGURES):
    # Rounding first keeps a tiny negative value from printing as -0.0000.
    return "\n".join(f"{name} = {round(figures[name], 4) + 0.0:.4f}" for name in names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves")
    args = parser.parse_args()
    try:
        figures = wake_figures(read_columns(args.waves, WAVE_COLUMNS))
    except MeasureError as error:
        sys.exit(f"system: {error}")
    print(format_figures(figures))


if __name__ == "__main__":
    main()
