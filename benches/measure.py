"""Waveform arithmetic shared by the post scripts of the benches."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    print(f"measure error: {message}", file=sys.stderr)
    sys.exit(1)


# READERS

def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def numbers(path, numbered_lines, columns):
    """Float rows of a table, every row exactly as wide as columns, all finite."""
    rows = []
    for number, line in numbered_lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return data


def read_columns(path, columns):
    """Read an ngspice wrdata file (one scale column before each vector) as float rows."""
    return numbers(path, enumerate(read_lines(path), 1), columns)


def read_waveform(path):
    """Time and value of a two-column wrdata file, time strictly rising."""
    data = read_columns(path, 2)
    time, value = data[:, 0], data[:, 1]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, value


def read_final_nodes(path):
    """Node voltages at the last time point of a wrdata file written with wr_vecnames.

    Scale columns (time) and branch currents (names with '#') are dropped.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    values = lines[-1].split()
    if len(names) != len(values):
        raise MeasureError(f"{path}: last line has {len(values)} fields for {len(names)} names")
    table = {}
    for name, field in zip(names, values):
        if name == "time" or "#" in name:
            continue
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {field}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        table[name] = value
    if not table:
        raise MeasureError(f"{path}: no nodes")
    return table


def read_named_values(path):
    """NAME = VALUE lines, as ngspice prints scalars, by name."""
    table = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        name, equals, field = (part.strip() for part in line.partition("="))
        if not equals or not name or len(name.split()) != 1:
            raise MeasureError(f"{path}:{number}: not NAME = VALUE: {line.strip()}")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in table:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        table[name] = value
    if not table:
        raise MeasureError(f"{path}: no data")
    return table


# HEADROOM

def read_headroom(path, periods):
    """Each device's least |Vds| - |Vdsat|, from a file that the deck took over the last periods.

    Its periods entry is the deck's window, which must be the one asked for.
    """
    table = read_named_values(path)
    window = table.pop("periods", None)
    if window is None:
        raise MeasureError(f"{path}: no window length (periods)")
    if window != periods:
        raise MeasureError(f"{path}: headroom taken over {window:g} periods, not {periods:g}")
    return table


def least_headroom(margins):
    """Smallest margin and its device; of equal margins, the first device by name."""
    if not margins:
        raise MeasureError("no device headroom")
    device = min(sorted(margins), key=lambda name: margins[name])
    return margins[device], device


# HARMONICS

def harmonic_amplitudes(time, value, frequency, periods, orders=(1, 3)):
    """Amplitudes of the given harmonics over the last whole periods of a tone.

    The waveform is resampled on a uniform grid of 256 points a period, so the window
    holds exactly an integer number of periods and the DFT bins fall on the harmonics.
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError("tone frequency and period count must be positive")
    window = periods / frequency
    end = time[-1]
    start = end - window
    if start < time[0]:
        raise MeasureError(f"run ends at {end:.6g} s, too short for {periods} periods")
    points = 256 * periods
    grid = start + np.arange(points) * (window / points)
    sampled = np.interp(grid, time, value)
    spectrum = np.fft.rfft(sampled) / points * 2
    return [abs(spectrum[order * periods]) for order in orders]


def distortion_dbc(time, value, frequency, periods, order=3):
    fundamental, harmonic = harmonic_amplitudes(time, value, frequency, periods, (1, order))
    if fundamental <= 0:
        raise MeasureError("no tone at the fundamental")
    return 20 * math.log10(max(harmonic, 1e-30) / fundamental)


# NODE COMPARISON

def largest_difference(first, second):
    """Largest absolute difference between two node tables, and its node."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise MeasureError(f"node lists differ: {', '.join(missing[:5])}")
    worst = max(first, key=lambda node: abs(first[node] - second[node]))
    return abs(first[worst] - second[worst]), worst
