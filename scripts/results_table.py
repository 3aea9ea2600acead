#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
SIGMA = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
AT_TEXT = re.compile(r" \w+=\S+?(?=,| |$)")
BAND_PREFIX = "band1_"
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted"}

# DECIMALS BY UNIT
# Each to about a hundredth of its row's limit or better. A unit not listed keeps four
# significant digits, and a count none.
DECIMALS = {"%": 2, "dB": 2, "dBc": 1, "uV": 2, "uW": 1, "mV": 2, "us": 1, "deg": 1, "ns": 2, "V": 3}
SIGNIFICANT = {"uA": 3}

# FIGURES PRINTED TWICE A RUN
# In the order the bench prints them.
LABELS = {
    "cmfb_loop.phase_margin_deg": ("BP", "LP"),
    "pd.supply_ua": ("from operation", "from power-up"),
}

MARKERS = {
    "md": ("<!-- results table: written by scripts/results_table.py -->", "<!-- end of results table -->"),
    "rst": (".. results table: written by scripts/results_table.py", ".. end of results table"),
}


class TableError(Exception):
    pass


# READING A RUN

def limit_rows(config_path, root=Path(".")):
    """The rows of a configuration, those of the file it includes first."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config_path}: {error}") from None
    rows = limit_rows(root / config["include"], root) if "include" in config else []
    rows += config.get("spec", [])
    if not rows:
        raise TableError(f"{config_path}: no rows")
    return rows


def read_values(path):
    """Every value that signoff kept, by row, as (where, value, unit, netlist)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
                raise TableError(f"{path}: not a table of signoff values")
            for number, fields in enumerate(reader, start=2):
                if len(fields) != 5:
                    raise TableError(f"{path}, line {number}: {len(fields)} fields")
                row, where, value, unit, netlist = fields
                try:
                    number_value = float(value)
                except ValueError:
                    raise TableError(f"{path}, line {number}: value {value!r}") from None
                values.setdefault(row, []).append((where, number_value, unit, netlist))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    return values


def read_status(path):
    """signoff's own status of each row, keyed by the row's label in its table."""
    status = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise TableError(f"{path}: not signoff's table of rows")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: cannot read {line!r}")
        status[cells[0]] = cells[7]
    return status


# CELLS

def number(value, unit=""):
    if unit in DECIMALS:
        return f"{value:.{DECIMALS[unit]}f}"
    if unit in SIGNIFICANT:
        return f"{value:.{SIGNIFICANT[unit]}g}"
    if not unit and value == int(value):
        return f"{value:.0f}"
    return f"{value:.4g}"


def labelled(values, labels, unit):
    if not labels:
        return ", ".join(number(value, unit) for value in values)
    if len(values) != len(labels):
        raise TableError(f"{len(values)} values where the bench prints {len(labels)}")
    return ", ".join(f"{label} {number(value, unit)}" for label, value in zip(labels, values))


def corner_cell(entries, corner, unit="", labels=None):
    entries = [(AT_TEXT.sub("", where), value, unit, netlist) for where, value, unit, netlist in entries]
    exact = [value for where, value, _, _ in entries if where == corner]
    samples = [value for where, value, _, _ in entries
               if SAMPLE.match(where) and SAMPLE.match(where).group(1) == corner]
    sigma = [(value, SIGMA.match(where).group(2)) for where, value, _, _ in entries
             if SIGMA.match(where) and SIGMA.match(where).group(1) == corner]
    if samples:
        return f"{number(min(samples), unit)} to {number(max(samples), unit)} ({len(samples)} samples)"
    if sigma:
        low, high = min(value for value, _ in sigma), max(value for value, _ in sigma)
        return f"{number(low, unit)} to {number(high, unit)} (3 sigma of {sigma[0][1]})"
    return labelled(exact, labels, unit) if exact else "-"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    raise TableError(f"row {row['name']} has no limit")


def source_text(row, entries):
    kinds = sorted({NETLIST_WORDS.get(netlist, netlist) for _, _, _, netlist in entries})
    text = ", ".join(kinds) if kinds else "-"
    if row["figure"].startswith("model.") and kinds:
        return f"model, fitted on the {text}"
    return text


def in_band_one(row):
    return row.get("at", {}).get("band") == 1


def table_rows(limits, values, status):
    """One line a row, a band-1 row beside the band-0 row that it repeats."""
    names = {row["name"] for row in limits}
    lines, partner = {}, {}
    for row in limits:
        label = row.get("about", row["name"])
        if label not in status:
            raise TableError(f"row {row['name']} is missing from signoff's table")
        entries = values.get(row["name"], [])
        unit = row.get("unit", "")
        try:
            cells = [corner_cell(entries, corner, unit, LABELS.get(row["figure"])) for corner in CORNERS]
        except TableError as error:
            raise TableError(f"row {row['name']}: {error}") from None
        base = row["name"].removeprefix(BAND_PREFIX)
        if in_band_one(row) and base != row["name"] and base in names:
            partner[base] = (row, cells, entries, status[label])
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        empty = ["-"] * len(CORNERS)
        band_cells = (empty, cells) if in_band_one(row) else (cells, empty)
        lines[row["name"]] = [name, limit_text(row), unit, *band_cells[0], *band_cells[1],
                              source_text(row, entries), status[label]]
    for base, (row, cells, entries, band_status) in partner.items():
        line = lines[base]
        if limit_text(row) != line[1] or row.get("unit", "") != line[2]:
            raise TableError(f"row {row['name']} has another limit than {base}")
        line[3 + len(CORNERS):3 + 2 * len(CORNERS)] = cells
        kinds = sorted({line[-2], source_text(row, entries)} - {"-"})
        line[-2] = ", ".join(kinds) or "-"
        line[-1] = f"{line[-1]}; band 1 {band_status}"
    return list(lines.values())


# WRITING

HEADER = ["Row", "Limit", "Unit", *CORNERS, *(f"band 1 {corner}" for corner in CORNERS), "Netlist",
          "Status (signoff)"]


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def restructured(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell if cell != '-' else chr(92) + '-'}" for cell in row[1:]]
    return "\n".join(lines)


def replace_between(text, kind, table):
    begin, end = MARKERS[kind]
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the document needs exactly one pair of {kind} markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{table}\n\n{end}{tail}"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="build/signoff of a whole run")
    parser.add_argument("--config", action="append", required=True,
                        help="NAME=CONFIG, one for each configuration, in table order")
    parser.add_argument("--markdown", type=Path, action="append", default=[])
    parser.add_argument("--rst", type=Path, action="append", default=[])
    args = parser.parse_args(argv[1:])
    try:
        rows = []
        for config in args.config:
            name, _, limits = config.partition("=")
            folder = args.run / name / "spec"
            rows += table_rows(limit_rows(limits, Path.cwd()), read_values(folder / "values.csv"),
                               read_status(folder / "table.md"))
        for path, kind, table in [*((path, "md", markdown(rows)) for path in args.markdown),
                                  *((path, "rst", restructured(rows)) for path in args.rst)]:
            path.write_text(replace_between(path.read_text(), kind, table))
            print(f"wrote the results table into {path}")
    except (OSError, TableError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main(sys.argv)
