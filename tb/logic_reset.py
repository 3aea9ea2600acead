#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb/squelch_seq_reset_tb.sv"
SEQUENCER = ROOT / "rtl/squelch_seq.sv"
GATE_LEVEL = ROOT / "build/seq/squelch_seq_gl.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/verilog")

COUNTS = re.compile(r"^(samples|unknown_outputs) = (\S*)\s*$")


class BenchError(Exception):
    pass


def read_counts(text):
    """Sample and unknown-output counts from one run's closing lines."""
    counts = {}
    for line in text.splitlines():
        match = COUNTS.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"'{name}' printed twice")
        if not value.isdigit():
            raise BenchError(f"unreadable count {line.strip()!r}")
        counts[name] = int(value)
    for name in ("samples", "unknown_outputs"):
        if name not in counts:
            raise BenchError(f"no '{name} = N' line")
    if counts["samples"] == 0:
        raise BenchError("no output was sampled")
    return counts


def simulate(work, name, sources, defines=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_command = ["iverilog", "-g2012", *(f"-D{define}" for define in defines),
                       "-o", str(image), *map(str, sources)]
    result = subprocess.run(compile_command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        log.write_text(result.stdout + result.stderr)
        raise BenchError(f"{name}: iverilog failed, see {log}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True,
                            check=False)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp stopped with exit code {result.returncode}, see {log}")
    try:
        return read_counts(result.stdout), result.stdout
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


def runs(sequencer, gate_level):
    """The RTL alone, and the gate-level netlist with the kit's functional cell models."""
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    return {
        "rtl": ([TESTBENCH, sequencer], ()),
        "gate_level": ([TESTBENCH, gate_level, *kit], ("FUNCTIONAL", "UNIT_DELAY=#1")),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER)
    parser.add_argument("--gate-level", type=Path, default=GATE_LEVEL)
    args = parser.parse_args()

    work = args.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            sys.exit("logic_reset: give --work or run under signoff")
        work = Path(os.environ["SIGNOFF_DIR"])
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for name, (sources, defines) in runs(args.sequencer.resolve(),
                                             args.gate_level.resolve()).items():
            counts, text = simulate(work, name, sources, defines)
            sys.stderr.write("".join(f"{name}: {line}\n" for line in text.splitlines()
                                     if line.startswith("UNKNOWN")))
            print(f"{name}: {counts['unknown_outputs']} unknown of {counts['samples']} samples",
                  file=sys.stderr)
            total += counts["unknown_outputs"]
    except BenchError as error:
        sys.exit(f"logic_reset: {error}")

    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
