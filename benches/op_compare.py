#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

LIMIT_PCT = 0.1
FIGURE = re.compile(r"^\s*(best_code|f0_hz)\s*=\s*(\S+)\s*$")


class CompareError(Exception):
    pass


def read_run(log):
    """best_code and f0_hz from an ac bench's command.log, and the transient fallbacks of its run.log."""
    path = Path(log)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise CompareError(f"{path}: {name} is printed twice")
        found[name] = value
    missing = [name for name in ("best_code", "f0_hz") if name not in found]
    if missing:
        raise CompareError(f"{path}: no {' or '.join(missing)}")
    try:
        code, f0 = float(found["best_code"]), float(found["f0_hz"])
    except ValueError:
        raise CompareError(f"{path}: best_code {found['best_code']!r} or f0_hz {found['f0_hz']!r} "
                           f"is not a number") from None
    if not code.is_integer() or not 0 <= code <= 31:
        raise CompareError(f"{path}: best_code {found['best_code']} is not a code from 0 to 31")
    if not math.isfinite(f0) or f0 <= 0:
        raise CompareError(f"{path}: f0_hz {found['f0_hz']} is not a positive frequency")

    # The deck's own log, beside the command log
    deck_log = path.parent / "run.log"
    try:
        fallbacks = deck_log.read_text(errors="replace").lower().count("transient op started")
    except OSError as error:
        raise CompareError(f"{deck_log}: {error.strerror}") from None
    return int(code), f0, fallbacks


def difference_pct(first, second):
    return 100 * abs(first - second) / (0.5 * (first + second))


def compare(name, hinted, bare):
    """A line for the pair, and whether it agrees."""
    code_a, f0_a, fallbacks_a = hinted
    code_b, f0_b, fallbacks_b = bare
    spread = difference_pct(f0_a, f0_b)
    problems = []
    if code_a != code_b:
        problems.append(f"best code {code_a} against {code_b}")
    if spread > LIMIT_PCT:
        problems.append(f"f0 differs by {spread:.4f} % (at most {LIMIT_PCT} %)")
    if fallbacks_a or fallbacks_b:
        problems.append(f"transient operating points: {fallbacks_a} in the project, {fallbacks_b} in the copy")
    verdict = "agree" if not problems else "DIFFER: " + "; ".join(problems)
    line = (f"{name}: project code {code_a}, f0 {f0_a:.2f} Hz; copy code {code_b}, f0 {f0_b:.2f} Hz; "
            f"f0 apart by {spread:.4f} %; {verdict}")
    return line, not problems


def removed_hints(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    if not lines:
        return "no stored hints remain in the project, so the copy differs from it only in its folder"
    files = sorted({line.split(":", 1)[0] for line in lines})
    return f"{len(lines)} stored hint lines removed in the copy, from {', '.join(files)}"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--removed", required=True, help="list of the stored hint lines removed in the copy")
    parser.add_argument("--pair", nargs=3, action="append", required=True,
                        metavar=("NAME", "PROJECT_LOG", "COPY_LOG"))
    args = parser.parse_args(argv[1:])
    try:
        print(removed_hints(args.removed))
        agreed = True
        for name, project, copy in args.pair:
            line, same = compare(name, read_run(project), read_run(copy))
            print(line)
            agreed = agreed and same
    except CompareError as error:
        print(f"op_compare: {error}", file=sys.stderr)
        return 1
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
