"""Write the crossings table from the runs of make crossings.

Usage: python3 scripts/crossings_table.py RUNS LIMITS OUT

RUNS holds one folder a crossing and, in it, one signoff sim output folder a bench. The rows'
values and status are signoff's own (spec/values.csv and spec/table.md of each run), the other
figures are the lines that the bench printed, and the count of transient operating points is
read from the simulator's logs.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CROSSINGS = [
    ("ss_cold", "slow and cold", "ss, -20 C, 1.62 V, res and cap high"),
    ("ff_hot_vdd_1.62", "fast and hot at low supply", "ff, 85 C, 1.62 V, res and cap low"),
    ("ss_passive_low", "slow transistors, low passives", "ss, -20 C, 1.62 V, res and cap low"),
    ("ff_passive_high", "fast transistors, high passives", "ff, 85 C, 1.98 V, res and cap high"),
]
BENCHES = ["ac", "cmfb_loop", "buffer_loop", "startup", "pd", "power"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
LOOKS_LIKE_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRANSIENT_OP = "Transient op started"


class TableError(Exception):
    pass


def run_folder(runs, crossing, bench):
    """The one simulation folder of a bench at a crossing."""
    spec = runs / crossing / bench / "spec"
    folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir()) if (spec / bench).is_dir() else []
    if len(folders) != 1:
        raise TableError(f"{spec / bench}: expected one run folder, found {len(folders)}")
    return spec, folders[0]


def printed_figures(folder):
    """Figures in print order, by name, from the bench's own output."""
    command = folder / "command.log"
    logs = [command] if command.is_file() else [folder / "run.log", folder / "post.log"]
    figures = {}
    for log in logs:
        if not log.is_file():
            if log.name == "post.log":
                continue
            raise TableError(f"{log}: missing")
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            elif LOOKS_LIKE_FIGURE.match(line) and "#" not in line:
                raise TableError(f"{log}:{number}: not a number: {line.strip()!r}")
    if not figures:
        raise TableError(f"{folder}: the bench printed no figure")
    return figures


def transient_ops(folder):
    return sum(log.read_text(errors="replace").count(TRANSIENT_OP) for log in folder.glob("*.log"))


def row_names(config_path, root=Path(".")):
    """Every row of a configuration and of the file it includes, by its label in signoff's table."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    names = row_names(root / config["include"], root) if "include" in config else {}
    names.update({spec.get("about", spec["name"]): spec["name"] for spec in config.get("spec", [])})
    return names


def pinned_rows(config_path, root=Path(".")):
    """Rows that set a band or an input level of their own, which a crossing pinned to band 0
    at the nominal level does not run."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    pinned = pinned_rows(root / config["include"], root) if "include" in config else set()
    return pinned | {spec["name"] for spec in config.get("spec", []) if "at" in spec}


def row_status(spec, names, pinned=frozenset()):
    """Worst value, unit, limit and status of each row, as signoff wrote them."""
    table = spec / "table.md"
    if not table.is_file():
        raise TableError(f"{table}: missing")
    rows = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{table}: unexpected line {line!r}")
        about, limit, worst, unit, _, _, _, status = cells
        if about not in names:
            raise TableError(f"{table}: unknown row {about!r}")
        if names[about] not in pinned:
            rows[names[about]] = (worst, unit, limit, status)
    values = spec / "values.csv"
    if not values.is_file():
        raise TableError(f"{values}: missing")
    with values.open() as handle:
        records = list(csv.DictReader(handle))
    if {record["row"] for record in records} - set(pinned) != set(rows):
        raise TableError(f"{spec}: table.md and values.csv name different rows")
    return rows, {record["netlist"] for record in records}


def short(value):
    return f"{value:.4g}"


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def document(runs, config_path, root=Path(".")):
    names, pinned = row_names(config_path, root), pinned_rows(config_path, root)
    rows, figures, operating, netlists = {}, {}, {}, set()
    for crossing, _, _ in CROSSINGS:
        for bench in BENCHES:
            spec, folder = run_folder(runs, crossing, bench)
            statuses, kinds = row_status(spec, names, pinned)
            netlists |= kinds
            for row, (worst, unit, limit, status) in statuses.items():
                rows.setdefault((bench, row), {"limit": f"{limit} {unit}"})[crossing] = f"{worst} ({status})"
            for name, values in printed_figures(folder).items():
                figures.setdefault((bench, name), {})[crossing] = " / ".join(short(v) for v in values)
            operating.setdefault(bench, {})[crossing] = str(transient_ops(folder))

    labels = [f"{label} ({where})" for _, label, where in CROSSINGS]
    keys = [crossing for crossing, _, _ in CROSSINGS]
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench was run once at every crossing that the specification's",
             "ranges allow, by ``make crossings`` outside CI. The passive corners come from",
             "``crossings/squelch_biquad_crossings.toml``. Values and status of the rows are",
             f"signoff's own, on the {' and '.join(sorted(netlists))} netlists. signoff says schematic",
             "where any block of a bench is simulated from its schematic. The drawn gm_cmfb (gm_fb and",
             "gm_f), gm_in, gm_q and both trim arrays are simulated from their extracted layouts",
             "wherever a bench holds them, and the other blocks from their schematics. A dash is a",
             "figure that the bench did not print there.",
             "Every crossing runs band 0 with the input at 0.55 VDD, so the rows of the project's own",
             "that set a band or an input level are left out.", ""]
    body = [[f"{row} ({bench})", cells["limit"]] + [cells.get(key, "-") for key in keys]
            for (bench, row), cells in sorted(rows.items())]
    lines += list_table("Rows of the specification", ["Row", "Limit"] + labels, body)
    body = [[f"{name} ({bench})"] + [cells.get(key, "-") for key in keys]
            for (bench, name), cells in sorted(figures.items())]
    lines += list_table("Figures printed by the benches", ["Figure"] + labels, body)
    body = [[bench] + [operating[bench][key] for key in keys] for bench in BENCHES]
    lines += list_table("Operating points that fell back to the transient", ["Bench"] + labels, body)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: crossings_table.py RUNS CONFIG OUT")
    try:
        text = document(Path(argv[1]), Path(argv[2]))
    except (OSError, ValueError, tomllib.TOMLDecodeError, TableError) as error:
        sys.exit(f"crossings_table: {error}")
    Path(argv[3]).write_text(text + "\n")


if __name__ == "__main__":
    main(sys.argv)
