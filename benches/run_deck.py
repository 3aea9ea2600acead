#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import res_tc
import wake

ROOT = Path(__file__).resolve().parents[1]

# ngspice goes on after many of these, so the log is searched as well as the exit code.
FAILURES = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|interrupted due to error|transient op failed|"
                      r"timestep too small|singular matrix|simulation\(s\) aborted|gmin stepping failed|"
                      r"source stepping failed|unable to open|undefined parameter|no such command|"
                      r"could not find a valid modelname|is not a valid .* line, ignored|"
                      r"too (few|many) parameters for subcircuit",
                      re.IGNORECASE | re.MULTILINE)

# The forms that signoff itself reads from a deck: an optional plot prefix and any spacing.
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|[-+]?(?:nan|inf)", re.IGNORECASE)

# converge.inc echoes this before any analysis. A transient operating point of ngspice's
# default length leaves the integrators short of DC.
LONG_TRANSIENT_OP = "operating-point fallback armed: 5 ms transient"

# A cell that the deck includes itself, as the fixture of a drawn block's own configuration.
FIXTURE = re.compile(r"^(\s*\.include\s+)(cells/\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# The band and the input common-mode shift, which rows of our own set through signoff's at.
ROW_PARAMETERS = ("band", "vin_shift")


class BenchError(Exception):
    pass


def environment(variables=None):
    variables = os.environ if variables is None else variables
    try:
        return {name: variables[f"SIGNOFF_{name.upper()}"] for name in
                ("dir", "header", "netlist", "temp", "res")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set, so the bench must run under signoff") from None


def restored_netlist(settings, folder):
    """Copy the cell netlist with the resistor's coefficient put back, and say so."""
    source, target = Path(settings["netlist"]), folder / "cells_tc.spice"
    try:
        scale, count = res_tc.restore(source, target, settings["res"], settings["temp"])
    except (OSError, ValueError, res_tc.NetlistError) as error:
        raise BenchError(f"{source}: {error}") from None
    print(f"res_xhigh_po lengths scaled by {scale:.6f} for {float(settings['temp']):g} C "
          f"({settings['res']} sheet): {count} bodies in {target.name}", file=sys.stderr)
    return target, scale


def restored_fixtures(deck_text, settings, folder):
    """The deck with each cell file that it includes swapped for a copy with the coefficient restored.

    A drawn block's configuration hands over only that block, so the bias and common-mode
    fixture around it comes from the deck, and its resistors must follow the same temperature.
    """
    try:
        res_tc.check_sheet(settings["res"])
        scale = res_tc.factor(float(settings["temp"]))
    except (ValueError, res_tc.NetlistError) as error:
        raise BenchError(str(error)) from None

    def restore(match):
        source = ROOT / match.group(2)
        target = folder / f"fixture_{source.name}"
        try:
            text, count = res_tc.rescale(source.read_text(), scale)
        except (OSError, ValueError, res_tc.NetlistError) as error:
            raise BenchError(f"{match.group(2)}: {error}") from None
        target.write_text(text)
        print(f"res_xhigh_po lengths scaled by {scale:.6f}: {count} bodies in {target.name}", file=sys.stderr)
        return f"{match.group(1)}{target}"

    return FIXTURE.sub(restore, deck_text)


def is_title(line):
    words = line.split()
    if not words or words[0][0] in ".+":
        return False
    # An element card (vdd vdd 0 1.8) in the first line would be swallowed as the title.
    return not (len(words) >= 3 and re.fullmatch(r"[A-Za-z]\w*", words[0]))


def compose(deck_text, header, netlist, parameters=None, hints=None):
    lines = deck_text.splitlines()
    if not lines or not is_title(lines[0]):
        raise BenchError("the deck does not begin with a title line")
    # A row's own parameters go last, after the deck's defaults, because the last .param wins.
    overrides = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    body = lines[1:]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    cut = ends[-1] if ends else len(body)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if hints is not None:
        head.append(f".include {hints}")
    return "\n".join([*head, *body[:cut], *overrides, *body[cut:]]) + "\n"


def row_parameters(variables=None):
    """The project's own row parameters (signoff's at) that signoff set for this run."""
    variables = os.environ if variables is None else variables
    found = {}
    for name in ROW_PARAMETERS:
        value = variables.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        if not NUMBER.fullmatch(value.strip()):
            raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {value!r}")
        found[name] = value.strip()
    return found


def check_log(output, returncode=0):
    bad = FAILURES.search(output)
    if returncode != 0 or bad:
        raise BenchError(bad.group(0).strip() if bad else f"exit code {returncode}")
    text = output.lower()
    started = text.count("transient op started")
    if started and text.count("transient op finished successfully") != started:
        raise BenchError("a transient operating point did not finish")
    if started and LONG_TRANSIENT_OP not in text:
        raise BenchError("an operating point fell back to a transient op of default length")


def run_ngspice(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    try:
        check_log(output, result.returncode)
    except BenchError as error:
        raise BenchError(f"{name}: ngspice failed ({error}), see {log}") from None
    return output


def noisy_init(folder, variables=None):
    """signoff's ngspice init for this run, with the behavioural resistors made noisy."""
    variables = os.environ if variables is None else variables
    source = variables.get("SPICE_USERINIT_DIR")
    if not source:
        raise BenchError("SPICE_USERINIT_DIR is not set, so signoff's ngspice init cannot be found")
    try:
        lines = (Path(source) / ".spiceinit").read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read signoff's .spiceinit: {error.strerror}") from None
    target = folder / ".spiceinit"
    target.write_text("\n".join([*lines, "set enable_noisy_r"]) + "\n")
    return target


def band_of(parameters):
    value = float(parameters.get("band", 0))
    if value not in (0, 1):
        raise BenchError(f"band {parameters['band']} is neither 0 nor 1")
    return int(value)


def wake_up(folder, text, band, name="wake"):
    """Run the deck's circuit from power-down and write its end state as the main run's hints."""
    started = time.monotonic()
    try:
        deck = wake.deck(text, band, name)
        try:
            run_ngspice(folder, name, deck)
        except BenchError as error:
            print(f"{error}; waking again in steps of {wake.FINE_STEP * 1e6:g} us", file=sys.stderr)
            name = f"{name}_fine"
            deck = wake.deck(text, band, name, wake.FINE_STEP)
            run_ngspice(folder, name, deck)
        hints, count = wake.hints(folder, deck, name)
    except wake.WakeError as error:
        raise BenchError(f"{name}: {error}") from None
    timing = wake.times(band)
    print(f"{name}: supply ramp and bias phase to {timing['release'] * 1e6:g} us, settled to "
          f"{timing['stop'] * 1e6:g} us, {count} node hints in {hints.name} "
          f"({time.monotonic() - started:.1f} s, {name}.log)", file=sys.stderr)
    return hints


def figures(output):
    lines = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.fullmatch(match.group(2)):
            lines.append(f"{match.group(1)} = {match.group(2)}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="post script, run with SIGNOFF_DIR set after the deck")
    parser.add_argument("--kit-resistors", action="store_true",
                        help="simulate the cells as signoff gives them, without the resistor coefficient")
    parser.add_argument("--noisy-resistors", action="store_true",
                        help="give the res_xhigh_po bodies their noise in the main run")
    parser.add_argument("--from-zero", action="store_true",
                        help="run a start-up deck from every node at 0 V, without the wake and its hints")
    args = parser.parse_args(argv[1:])
    try:
        settings = environment()
        folder = Path(settings["dir"])
        folder.mkdir(parents=True, exist_ok=True)
        deck = (ROOT / args.deck).read_text()
        if args.kit_resistors:
            netlist, scale = Path(settings["netlist"]), None
        else:
            netlist, scale = restored_netlist(settings, folder)
            deck = restored_fixtures(deck, settings, folder)
        parameters = row_parameters()
        hints = None
        if not args.from_zero:
            hints = wake_up(folder, compose(deck, settings["header"], netlist, parameters), band_of(parameters))
        # The noise sources add two nodes to every resistor body and slow every other analysis,
        # so only the noise run gets them, from a local init that ngspice reads before signoff's.
        if args.noisy_resistors:
            noisy_init(folder)
        output = run_ngspice(folder, "run", compose(deck, settings["header"], netlist, parameters, hints))
    except (OSError, ValueError, BenchError) as error:
        sys.exit(f"run_deck: {error}")

    if scale is not None:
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
