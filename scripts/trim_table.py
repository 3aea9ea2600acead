#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

TARGET_HZ = (10e3, 5e3)
BANDS = (0, 1)
CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_FIGURES = ("band", "trim_code", "f0_model_hz", "f0_transistors_hz", "f0_error_pct")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
BEST = re.compile(r"^band (\S+), best code (\d+), f0 (\S+) Hz\b")


class TableError(Exception):
    pass


def command_log(folder, band, bench, corner, whole=False):
    """signoff names a run at band = 1 after its corner and the value it set.

    make trim gives each corner and band a folder of its own, and a whole signoff run holds them all.
    signoff sim writes the value that --at gave (band_1.0), and signoff run the row's own (band_1).
    """
    if whole:
        run = f"{corner}_band_1" if band else corner
        return Path(folder) / "spec" / bench / run / "command.log"
    run = f"{corner}_band_1.0" if band else corner
    return Path(folder) / f"band{band}" / corner / "spec" / bench / run / "command.log"


def read_lines(log):
    if not log.is_file():
        raise TableError(f"{log}: missing")
    return [line.strip() for line in log.read_text(errors="replace").splitlines()]


def number(text, log, name):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{log}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{log}: {name} is not finite")
    return value


def model_figures(log, band):
    figures = {}
    for line in read_lines(log):
        match = FIGURE.match(line)
        if match and match.group(1) in MODEL_FIGURES:
            figures[match.group(1)] = number(match.group(2), log, match.group(1))
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    if figures["trim_code"] != int(figures["trim_code"]) or not 0 <= figures["trim_code"] <= 31:
        raise TableError(f"{log}: trim_code {figures['trim_code']:g} is not a code")
    if figures["band"] != band:
        raise TableError(f"{log}: the model ran in band {figures['band']:g}, not in band {band}")
    return figures


def own_best(log, band):
    """The ac bench's own best code and its centre frequency, from its summary line."""
    for line in read_lines(log):
        match = BEST.match(line)
        if match:
            found = number(match.group(1), log, "band")
            if found != band:
                raise TableError(f"{log}: the ac bench ran in band {found:g}, not in band {band}")
            return int(match.group(2)), number(match.group(3), log, "f0")
    raise TableError(f"{log}: no best-code line")


def error_pct(frequency, band):
    return 100 * abs(frequency - TARGET_HZ[band]) / TARGET_HZ[band]


def row(folder, band, corner, whole=False):
    """Text cells of one corner in one band, and what went missing. A missing run reads failed."""
    cells, problems = [corner], []
    try:
        model = model_figures(command_log(folder, band, "model", corner, whole), band)
        cells += [f"{model['trim_code']:.0f}", f"{model['f0_model_hz']:.1f}", f"{model['f0_transistors_hz']:.1f}",
                  f"{model['f0_error_pct']:.3f}", f"{error_pct(model['f0_transistors_hz'], band):.3f}"]
    except TableError as error:
        cells += ["failed"] * 5
        problems.append(str(error))
    try:
        code, frequency = own_best(command_log(folder, band, "ac", corner, whole), band)
        cells += [str(code), f"{frequency:.1f}", f"{error_pct(frequency, band):.3f}"]
    except TableError as error:
        cells += ["failed"] * 3
        problems.append(str(error))
    return cells, problems


def header(band):
    target = f"{TARGET_HZ[band] / 1e3:g} kHz"
    return ["Corner", "Model code", "Model f0 (Hz)", "Transistors' f0 at the model code (Hz)",
            "Model against transistors (%)", f"Transistors' error from {target} (%)", "Transistors' own best code",
            "Its f0 (Hz)", f"Its error from {target} (%)"]


def document(tables, commands, source="``make trim``"):
    """The page, with one table for each band's rows."""
    title = "Trim on the model and on transistors"
    lines = [title, "=" * len(title), "",
             ".. Written by scripts/trim_table.py from the runs of the commands below.", "",
             "The model bench fits the real-number model to block runs at each corner in the band of its run, "
             "searches the trim code on the model and runs the whole core on transistors at that code in the "
             "same band. The ac bench sweeps the whole core over all 32 codes and picks its own best code. Both "
             "restore the temperature coefficient of res_xhigh_po in their copy of the cells. gm_cmfb, gm_in, gm_q "
             "and both trim arrays are simulated from their extracted layouts, and the other blocks from their "
             "schematics. A cell reads failed where a run printed no figure.", "",
             f"The runs come from {source}::", ""]
    lines += [f"    {command}" for command in commands]
    for band, rows in tables.items():
        heading = f"Band {band} ({TARGET_HZ[band] / 1e3:g} kHz)"
        lines += ["", heading, "-" * len(heading), "", ".. list-table::", "   :header-rows: 1", ""]
        for cells in [header(band)] + rows:
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder with band0 and band1, each with one signoff sim output folder a corner")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("--command", action="append", default=[], help="command that made the runs")
    parser.add_argument("--whole-run", action="store_true", help="RUNS is one signoff run with every corner and band")
    parser.add_argument("--source", default="``make trim``", help="what made the runs, as the page names it")
    args = parser.parse_args(argv[1:])
    tables, problems = {band: [] for band in BANDS}, []
    for band in BANDS:
        for corner in CORNERS:
            cells, missing = row(args.runs, band, corner, args.whole_run)
            tables[band].append(cells)
            problems += missing
    Path(args.out).write_text(document(tables, args.command, args.source))
    if problems:
        sys.exit(f"trim_table: {len(problems)} runs gave no figure, first {problems[0]}; see {args.out}")
    print(f"{len(CORNERS)} corners in {len(BANDS)} bands written to {args.out}")


if __name__ == "__main__":
    main(sys.argv)
