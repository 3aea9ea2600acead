#!/usr/bin/env python3
"""Run a bench deck on a copy of the cell netlist whose res_xhigh_po bodies carry the kit's
temperature coefficient, then its post script."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import res_tc

ROOT = Path(__file__).resolve().parents[1]

# ngspice goes on after many of these, so the log is searched as well as the exit code.
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|transient op failed|timestep too small|singular matrix|"
                      r"simulation\(s\) aborted|gmin stepping failed|source stepping failed|"
                      r"unable to open|undefined parameter|no such command|could not find a valid modelname",
                      re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


class BenchError(Exception):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in
                ("dir", "header", "netlist", "temp", "res")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set, so the bench must run under signoff") from None


def restored_netlist(settings, folder):
    """Copy the cell netlist with the resistor's coefficient put back, and say so."""
    source = Path(settings["netlist"])
    if settings["res"] not in res_tc.SHEET_OHMS:
        raise BenchError(f"unknown resistor corner {settings['res']!r}")
    scale = res_tc.factor(res_tc.SHEET_OHMS[settings["res"]], float(settings["temp"]))
    try:
        text, count = res_tc.rescale(source.read_text(), scale)
    except (OSError, res_tc.NetlistError) as error:
        raise BenchError(f"{source}: {error}") from None
    if count == 0:
        raise BenchError(f"{source}: no res_xhigh_po body to scale")
    target = folder / "cells_tc.spice"
    target.write_text(text)
    print(f"res_xhigh_po lengths scaled for {float(settings['temp']):g} C "
          f"({settings['res']} sheet): {count} bodies", file=sys.stderr)
    return target, scale


def compose(deck_text, header, netlist):
    lines = deck_text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise BenchError("the deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_ngspice(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    bad = FAILURES.search(output)
    if result.returncode != 0 or bad:
        detail = bad.group(0).strip() if bad else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {log}")
    return output


def figures(output):
    return [line.strip() for line in output.splitlines() if FIGURE.match(line)]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="post script, run with SIGNOFF_DIR set after the deck")
    args = parser.parse_args(argv[1:])
    try:
        settings = environment()
        folder = Path(settings["dir"])
        folder.mkdir(parents=True, exist_ok=True)
        netlist, scale = restored_netlist(settings, folder)
        deck = (ROOT / args.deck).read_text()
        output = run_ngspice(folder, "run", compose(deck, settings["header"], netlist))
    except (OSError, ValueError, BenchError) as error:
        sys.exit(f"run_deck: {error}")

    print(f"res_tc_factor = {scale:.6f}")
    print("\n".join(figures(output)))
    if args.post:
        post = subprocess.run([sys.executable, str(ROOT / args.post)], cwd=ROOT,
                              stdout=subprocess.PIPE, text=True, check=False)
        print(post.stdout, end="")
        if post.returncode != 0:
            sys.exit(f"run_deck: {args.post} failed with exit code {post.returncode}")


if __name__ == "__main__":
    main(sys.argv)
