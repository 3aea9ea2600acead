#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "squelch_logic_tb"
TESTBENCH = ROOT / "tb/squelch_logic_tb.sv"
SEQUENCER = ROOT / "rtl/squelch_seq.sv"
MODEL = ROOT / "rtl/squelch_model.sv"

FAILURES = re.compile(r"^failures = (\S*)\s*$")


class BenchError(Exception):
    pass


def failure_count(text):
    """The count from the testbench's one closing line."""
    found = [FAILURES.match(line) for line in text.splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"unreadable failure count {found[0]!r}")
    return int(found[0])


def build(work, sources):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    objects = work / "obj_dir"
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-j", "1",
               "--top-module", TOP, "--Mdir", str(objects), *map(str, sources)]
    log = work / "build.log"
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                check=False)
    binary = objects / f"V{TOP}"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator build failed (exit code {result.returncode}), see {log}")
    return binary


def run(work, sources):
    binary = build(work, sources)
    result = subprocess.run([str(binary)], cwd=work, capture_output=True, text=True, check=False)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the testbench stopped with exit code {result.returncode}, "
                         f"see {work / 'run.log'}")
    return result.stdout, failure_count(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER)
    args = parser.parse_args()

    work = args.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            sys.exit("logic: give --work or run under signoff")
        work = Path(os.environ["SIGNOFF_DIR"])
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        text, failures = run(work, [TESTBENCH, args.sequencer.resolve(), MODEL])
    except BenchError as error:
        sys.exit(f"logic: {error}")

    sys.stderr.write("".join(line + "\n" for line in text.splitlines()
                             if not FAILURES.match(line)))
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
