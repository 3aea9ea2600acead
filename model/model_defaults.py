#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CODES = 32
BANDS = (0, 1)
TABLE = re.compile(r"^f0 table of the fit in band (\d+) \(Hz, codes 0 to 31\): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FIGURES = ("band", "fit_gain", "fit_q", "fit_a3_per_v2")

# The written lines run from the defaults comment to the A3 line of the model's parameter list.
FIRST_LINE = re.compile(r"^ *// Defaults are .*\n", re.MULTILINE)
LAST_LINE = re.compile(r"^ *parameter real A3\b.*\n", re.MULTILINE)


class DefaultsError(Exception):
    pass


def number(text, log, name):
    try:
        value = float(text)
    except ValueError:
        raise DefaultsError(f"{log}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DefaultsError(f"{log}: {name} is not finite")
    return value


def read_fit(log, band):
    """The fitted table, gain, Q and cubic term that one model bench run printed in its log."""
    log = Path(log)
    if not log.is_file():
        raise DefaultsError(f"{log}: missing")
    figures, table = {}, None
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        match = TABLE.match(line)
        if match:
            if int(match.group(1)) != band:
                raise DefaultsError(f"{log}: the table is band {match.group(1)}'s, not band {band}'s")
            table = [number(field, log, "an f0 entry") for field in match.group(2).split()]
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = number(match.group(2), log, match.group(1))
    missing = [name for name in FIGURES if name not in figures] + (["the f0 table"] if table is None else [])
    if missing:
        raise DefaultsError(f"{log}: no {', '.join(missing)}")
    if figures["band"] != band:
        raise DefaultsError(f"{log}: the model ran in band {figures['band']:g}, not in band {band}")
    if len(table) != CODES or min(table) <= 0:
        raise DefaultsError(f"{log}: the f0 table needs {CODES} positive entries")
    return {"f0": table, "gain": figures["fit_gain"], "q": figures["fit_q"], "a3": figures["fit_a3_per_v2"]}


def table_lines(name, values, comment):
    rows = [", ".join(f"{value:.1f}" for value in values[start:start + 8]) for start in range(0, CODES, 8)]
    return ([f"    parameter real {name}[32] = '{{"] + [f"        {row}," for row in rows[:-1]]
            + [f"        {rows[-1]}}},  // {comment}"])


def parameter_lines(fits):
    """The model's default parameters: each band's table, then the one gain, Q and cubic term of band 0."""
    first = fits[0]
    return "\n".join([
        "    // Defaults are the fits of the model bench at tt in each band, written by model/model_defaults.py.",
        *table_lines("F0", fits[0]["f0"], "Hz at each code"),
        *table_lines("F0_BAND1", fits[1]["f0"], "Hz at each code, band 1"),
        f"    parameter real GAIN = {first['gain']:.3f},  // peak gain, V/V",
        f"    parameter real Q    = {first['q']:.3f},",
        f"    parameter real A3   = {first['a3']:.4f}, // cubic term of each transconductor, 1/V^2",
    ]) + "\n"


def rewrite(source, fits):
    first, last = FIRST_LINE.search(source), LAST_LINE.search(source)
    if not first or not last or last.start() < first.start():
        raise DefaultsError("the model has no defaults comment followed by an A3 parameter")
    return source[:first.start()] + parameter_lines(fits) + source[last.end():]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("band0", help="command.log of the model bench at tt in band 0")
    parser.add_argument("band1", help="command.log of the model bench at tt in band 1")
    parser.add_argument("model", help="the model's source, rewritten in place")
    args = parser.parse_args(argv[1:])
    try:
        fits = {band: read_fit(log, band) for band, log in zip(BANDS, (args.band0, args.band1))}
        path = Path(args.model)
        path.write_text(rewrite(path.read_text(), fits))
    except (OSError, DefaultsError) as error:
        sys.exit(f"model_defaults: {error}")
    for name in ("gain", "q", "a3"):
        print(f"fit_{name}: {fits[0][name]:.6g} in band 0, {fits[1][name]:.6g} in band 1")
    print(f"defaults written to {args.model}")


if __name__ == "__main__":
    main(sys.argv)
