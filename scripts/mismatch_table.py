#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

# COLUMNS
# Each sample's own trim code and the unlocked operating-point figures first, then every figure
# that a locked row judges. The ac bench sweeps the whole trim range only without mismatch, and
# a sample searches its code as a tester does, so the range figures come from the nominal run.
RANGE_FIGURES = ["trim_step_max_pct", "trim_span_pct", "trim_gain_spread_db", "trim_q_spread_pct"]
AC_FIGURES = ["best_code", "headroom_mv", "bp_offset_mv", "lp_offset_mv", "f0_error_pct", "q_factor",
              "peak_gain_db", "atten_half_db", "atten_double_db"] + RANGE_FIGURES
SEARCHED = "search"
HD3_FIGURES = ["trim_code", "hd3_dbc", "headroom_mv"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class TableError(Exception):
    pass


def read_figures(log):
    """The name = number lines of one run's command log."""
    if not log.is_file():
        raise TableError(f"{log}: missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    return figures


def runs(folder, bench, corner):
    """{sample number: figures}, 0 for the run without mismatch, from a signoff sim output folder."""
    base = Path(folder) / "spec" / bench
    found = {}
    for run in sorted(base.glob(f"{corner}*")) if base.is_dir() else []:
        if run.name == corner:
            found[0] = read_figures(run / "command.log")
        elif (match := SAMPLE.search(run.name)) and run.name == f"{corner}_sample_{match.group(1)}":
            found[int(match.group(1))] = read_figures(run / "command.log")
    if not [sample for sample in found if sample]:
        raise TableError(f"{base}: no mismatch sample at {corner}")
    return found


def table(ac_runs, hd3_runs):
    """Rows of text cells, and the list of what is missing. A missing figure stays in as 'failed'."""
    if set(ac_runs) != set(hd3_runs):
        raise TableError(f"the ac samples {sorted(ac_runs)} and the hd3 samples {sorted(hd3_runs)} differ")
    columns = [("ac", name, AC_FIGURES) for name in AC_FIGURES] + [("hd3", name, HD3_FIGURES) for name in HD3_FIGURES]
    rows, missing, values = [], [], {index: [] for index in range(len(columns))}
    for sample in sorted(ac_runs):
        cells = ["nominal" if sample == 0 else str(sample)]
        for index, (bench, name, _) in enumerate(columns):
            value = (ac_runs if bench == "ac" else hd3_runs)[sample].get(name)
            if value is None and sample and bench == "ac" and name in RANGE_FIGURES:
                cells.append(SEARCHED)
                continue
            if value is None or not math.isfinite(value):
                missing.append(f"{bench}.{name} of sample {sample}")
                cells.append("failed")
                continue
            cells.append(f"{value:.4g}")
            if sample:
                values[index].append(value)
        rows.append(cells)
    def extreme(index, pick):
        if values[index]:
            return f"{pick(values[index]):.4g}"
        searched = all(row[index + 1] == SEARCHED for row in rows[1:])
        return SEARCHED if searched and len(rows) > 1 else "failed"

    for label, pick in (("least", min), ("greatest", max)):
        rows.append([label] + [extreme(index, pick) for index in range(len(columns))])
    header = ["Sample"] + [f"{name} ({bench})" if bench == "hd3" else name for bench, name, _ in columns]
    return header, rows, missing


def parameter(text):
    """NAME=VALUE of signoff's --at, as (name, value)."""
    name, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not re.fullmatch(r"[-+]?\d+(\.\d+)?", value):
        raise TableError(f"--at takes one NAME=NUMBER, not {text!r}")
    return name.lower(), float(value)


def run_label(corner, at=()):
    """The run folders' prefix that signoff sim gives a corner and its --at parameters."""
    # signoff sorts the parameters by name and prints each value as a float (band_1.0).
    return "_".join([corner] + [f"{name}_{value}" for name, value in sorted(at)])


def document(header, rows, commands, corner, at=()):
    title = f"Mismatch samples at {corner}" + "".join(f", {name} = {value:g}" for name, value in sorted(at))
    lines = [title, "=" * len(title), "",
             ".. Written by scripts/mismatch_table.py from the runs of the commands below.", "",
             "The runs come from ``make mismatch-ss``::", ""]
    lines += [f"    {command}" for command in commands]
    lines += [""]
    if at:
        lines += ["Every run sets " + " and ".join(f"``{name}`` to {value:g}" for name, value in sorted(at)) + "."]
    lines += ["Both benches restore the temperature coefficient of res_xhigh_po in their copy of the cells. "
              "The first line is the run without mismatch, and the last two are the least and greatest "
              "value over the samples. A cell reads failed where a run printed no figure. A mismatch "
              "sample finds its code by a search of a few codes, as a tester trims, so its trim-range "
              f"cells read {SEARCHED}, and those figures come from the run without mismatch.", "",
              ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("ac", help="output folder of signoff sim for the ac bench")
    parser.add_argument("hd3", help="output folder of signoff sim for the hd3 bench")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE that signoff sim's --at set")
    parser.add_argument("--command", action="append", default=[], help="command that made the runs")
    args = parser.parse_args(argv[1:])
    try:
        at = [parameter(text) for text in args.at]
        if len({name for name, _ in at}) != len(at):
            raise TableError(f"a parameter is given twice in --at {args.at}")
        label = run_label(args.corner, at)
        header, rows, missing = table(runs(args.ac, "ac", label), runs(args.hd3, "hd3", label))
    except TableError as error:
        sys.exit(f"mismatch_table: {error}")
    Path(args.out).write_text(document(header, rows, args.command, args.corner, at))
    if missing:
        sys.exit(f"mismatch_table: {len(missing)} figures missing, first {missing[0]}; see {args.out}")
    print(f"{len(rows) - 3} samples at {label} written to {args.out}")


if __name__ == "__main__":
    main(sys.argv)
