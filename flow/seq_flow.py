#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
NETLIST = ROOT / "build/seq/squelch_seq_gl.v"
DESIGN = Path("sky130hd/squelch_seq/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^== (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(.+?)\s+(-?\d+(?:\.\d+)?)$")
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


class ReportError(Exception):
    pass


# CORNER SLACK REPORT

def corner_slacks(path):
    """Worst slack of each corner and check in the flow's 6_corner_slack.rpt, in ns."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")

    slacks, section, in_table = {}, None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        heading = SECTION.match(line)
        if heading:
            section = heading.groups()
            if section[0] not in CORNERS or section[1] not in CHECKS:
                raise ReportError(f"{path}: line {number}: unknown section {line!r}")
            if section in slacks:
                raise ReportError(f"{path}: line {number}: {line!r} given twice")
            slacks[section] = None
            in_table = False
        elif line.startswith("Group") and line.split()[-1] == "Slack":
            if in_table or section is None:
                raise ReportError(f"{path}: line {number}: a slack table outside its own section")
            in_table = True
        elif not line or set(line) == {"-"}:
            continue
        elif line.startswith("No paths found"):
            raise ReportError(f"{path}: line {number}: no timed paths in {' '.join(section)}")
        elif in_table and section:
            row = GROUP_ROW.match(line)
            if not row:
                raise ReportError(f"{path}: line {number}: unreadable slack row {line!r}")
            value = float(row.group(2))
            slacks[section] = value if slacks[section] is None else min(slacks[section], value)
        else:
            raise ReportError(f"{path}: line {number}: unexpected {line!r}")

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if slacks.get((corner, check)) is None]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    return slacks[(corner, check)], corner


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such metrics file") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None


def check_stock_slacks(slacks, path):
    """Hold the per-corner worst slacks to the flow's own metrics, which give 6 digits."""
    path = Path(path)
    metrics = read_metrics(path)

    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        stock = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(stock, (int, float)) or isinstance(stock, bool):
            raise ReportError(f"{path}: no slack under {key}")
        worst, corner = worst_slack(slacks, check)
        if abs(worst - stock) > max(1e-3, 1e-5 * abs(stock)):
            raise ReportError(f"{path}: {key} is {stock}, but the {corner} corner's {check} "
                              f"slack is {worst}")


# ROUTING

def route_violations(path):
    """Detailed-routing DRC errors and antenna violations from the route step's metrics."""
    path = Path(path)
    metrics = read_metrics(path)

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        counts[key] = value
    return counts


# DERATE

def derate_pct(path):
    """Smallest derate, early or late, in the SDC that the flow wrote with its final design."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such SDC")

    margins = {"-early": [], "-late": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        command = DERATE.match(line.strip())
        if not command:
            continue
        words = command.group(1).split()
        sides = [word for word in words if word in margins]
        try:
            factor = float(words[-1])
        except (IndexError, ValueError):
            raise ReportError(f"{path}: line {number}: unreadable derate {line.strip()!r}") from None
        if len(sides) != 1:
            raise ReportError(f"{path}: line {number}: derate without one of -early, -late")
        margins[sides[0]].append(100.0 * (1.0 - factor if sides[0] == "-early" else factor - 1.0))

    if not margins["-early"] or not margins["-late"]:
        raise ReportError(f"{path}: needs both an early and a late derate")
    return min(min(margins["-early"]), min(margins["-late"]))


# FLOW

def run_flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name the OpenROAD flow")
    if not NETLIST.is_file():
        raise ReportError(f"{NETLIST} is missing (run make seq first)")

    # A folder with an earlier run's reports could pass for this one.
    if work.exists() and any(work.iterdir()):
        raise ReportError(f"{work} is not empty")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"SEQ_NETLIST={NETLIST}", f"NUM_CORES={threads}", "finish"]
    log = work / "flow.log"
    # Run from make -j4 check, the flow stopped on "No rule to make target" for its floorplan's
    # SDC, and it had passed under plain make. The calling make's flags and jobserver are not
    # handed down, so the flow's make starts as from a shell.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        raise ReportError(f"the flow stopped with exit code {result.returncode}, see {log}")


def figures(work):
    slacks = corner_slacks(work / "reports" / DESIGN / "6_corner_slack.rpt")
    check_stock_slacks(slacks, work / "logs" / DESIGN / "6_report.json")
    violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    derate = derate_pct(work / "results" / DESIGN / "6_final.sdc")
    return slacks, violations, derate


# PICTURE

def save_picture(work, path):
    """The flow's own image of the routed block in 64 colours, tagged with the script that made it."""
    from PIL import Image, PngImagePlugin

    image = work / "reports" / DESIGN / "final_routing.webp.png"
    data = image.read_bytes() if image.is_file() else b""
    if not data.startswith(b"\x89PNG\r\n\x1a\n"):
        raise ReportError(f"{image}: no PNG image of the routed block")
    # The flow writes full RGBA, about 0.5 MB; a palette keeps every layer's colour at a fifth of that.
    with Image.open(image) as routed:
        palette = routed.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    tags = PngImagePlugin.PngInfo()
    tags.add_text("Software", "flow/seq_flow.py from the flow's final_routing image (make flow-png)")
    palette.save(path, optimize=True, pnginfo=tags)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="flow folder (default $SIGNOFF_DIR/orfs)")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--picture", type=Path, help="PNG of the routed block to write")
    args = parser.parse_args()

    work = args.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            sys.exit("flow: give --work or run under signoff")
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"

    try:
        run_flow(work.resolve(), args.threads)
        slacks, violations, derate = figures(work.resolve())
        if args.picture:
            save_picture(work.resolve(), args.picture)
    except ReportError as error:
        sys.exit(f"flow: {error}")

    for (corner, check), value in sorted(slacks.items()):
        print(f"{corner} corner, {check} slack {value:.4f} ns", file=sys.stderr)
    for key, value in violations.items():
        print(f"{key}: {value}", file=sys.stderr)
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup')[0]:.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold')[0]:.4f}")
    print(f"route_violations = {sum(violations.values())}")
    print(f"derate_pct = {derate:.2f}")


if __name__ == "__main__":
    main()
