#!/usr/bin/env python3
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ac_post
import measure
import model_fit
import model_run
import res_tc
import run_deck

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DECK = ROOT / "model/model_blocks.sp"
TRIM_DECK = ROOT / "model/model_trim.sp"
CORE_DECK = ROOT / "model/model_core.sp"
WIRE_NETLISTS = [ROOT / "spice/biquad.spice", ROOT / "spice/squelch_core.spice"]
DRIFT_CORNER = "tt"
DRIFT_TEMPERATURES = (-20.0, 85.0)

# HINT NAMES
# The block runs start from the core's own wake, renamed to the fixtures of the block deck that
# hold the same cell in the same place. The fixtures have no integrating capacitors, so their
# common-mode loops ring in a transient of their own and cannot be woken alone.
HINT_PREFIXES = {
    "xbq.xgm_in.": ["xin."],
    "xbq.xgm_q.": ["xq."],
    "xbq.xgm_fb.": ["xin_loop.", "xq_loop."],
    "xbq.xgm_f.": ["xcmfb."],
    "xbq.xtrim_bp.": ["xtrim."],
    "xbias.": ["xbias."],
    "xvcm.": ["xvcm."],
    "xbufp.": ["xbufp."],
    "xbufn.": ["xbufn."],
}
HINT_NODES = {
    "xbq.cml_bp": ["in_cml", "q_cml"], "xbq.cml_lp": ["cmfb_cml"],
    "bpp": ["in_op", "q_op"], "bpn": ["in_on", "q_on"], "lpp": ["cmfb_op"], "lpn": ["cmfb_on"],
    "ntail": ["ntail"], "ndeg": ["ndeg"], "pcas": ["pcas"], "vcm": ["vcm"],
}
OUTPUT_NODES = {"outp": ["buf_op"], "outn": ["buf_on"]}
HINT = re.compile(r"^\.nodeset\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def block_hints(text):
    """The block deck's .nodeset lines from the core wake's hints. Nodes with no fixture are left out."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = HINT.match(line.strip())
        if not match:
            raise BenchError(f"cannot read the hint {line.strip()!r}")
        node, value = match.groups()
        if node in OUTPUT_NODES:
            targets = OUTPUT_NODES[node]
        elif node.startswith("xcore."):
            inner = node[len("xcore."):]
            prefix = next((prefix for prefix in HINT_PREFIXES if inner.startswith(prefix)), None)
            targets = HINT_NODES.get(inner) or (
                [target + inner[len(prefix):] for target in HINT_PREFIXES[prefix]] if prefix else [])
        else:
            targets = []
        lines += [f".nodeset v({target})={value}" for target in targets]
    for fixture in ("xin.", "xq.", "xcmfb.", "in_op", "cmfb_op"):
        if not any(line.startswith(f".nodeset v({fixture}") for line in lines):
            raise BenchError(f"no hint of the core's wake reaches {fixture.rstrip('.')} in the block deck")
    return "\n".join(lines) + "\n"


def compose(deck_text, header, netlist, temperature=None, extra=(), parameters=None):
    """Title, the kit, a .temp that overrides the corner's, the restored cells, then the deck.

    The parameters go after the deck's own defaults, in front of its .end, because the last .param wins.
    """
    lines = deck_text.splitlines()
    if not lines or not run_deck.is_title(lines[0]):
        raise BenchError("the deck does not begin with a title line")
    head = [lines[0], f".include {header}"]
    if temperature is not None:
        head.append(f".temp {temperature:g}")
    body = lines[1:]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    cut = ends[-1] if ends else len(body)
    overrides = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([*head, f".include {netlist}", *extra, *body[:cut], *overrides, *body[cut:]]) + "\n"


def band_of(parameters):
    """The row's band from signoff's at, 0 when the row sets none."""
    text = parameters.get("band", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"band {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"band {text} is neither 0 nor 1")
    return int(value)


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


# BLOCK RUNS

def block_run(settings, temperature, corner_temperature, wires, hints, band):
    """Block deck at one temperature with its own restored cells, read and fitted."""
    folder = Path(settings["dir"]) / f"blocks_{label(temperature)}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_tc.spice"
    try:
        scale, count = res_tc.restore(settings["netlist"], netlist, settings["res"], temperature)
    except (OSError, ValueError, res_tc.NetlistError) as error:
        raise BenchError(f"{settings['netlist']}: {error}") from None
    print(f"res_xhigh_po lengths scaled by {scale:.6f} for {temperature:g} C ({settings['res']} sheet): "
          f"{count} bodies in {folder.name}/{netlist.name}", file=sys.stderr)

    (folder / "block_hints.inc").write_text(hints)
    override = None if temperature == corner_temperature else temperature
    text = compose(BLOCK_DECK.read_text(), settings["header"], netlist, override, [".include block_hints.inc"],
                   {"band": band})
    started = time.monotonic()
    run_deck.run_ngspice(folder, "blocks", text)
    run_deck.run_ngspice(folder, "trim", compose(TRIM_DECK.read_text(), settings["header"], netlist, override))
    print(f"block runs at {temperature:g} C in band {band}: gm_in, gm_q and gm_cmfb in a transfer ramp and AC, "
          f"the buffers, and the trim array at 32 codes ({time.monotonic() - started:.1f} s, "
          f"{folder.name}/blocks.log, {folder.name}/trim.log)", file=sys.stderr)
    return scale, netlist, model_fit.fit(model_fit.read_blocks(folder, wires), band)


# WHOLE CORE

def core_wake(settings, band):
    """The whole core woken from power-down at code 0 on the corner's restored cells."""
    folder = Path(settings["dir"]) / "core"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_tc.spice"
    try:
        scale, count = res_tc.restore(settings["netlist"], netlist, settings["res"], settings["temp"])
    except (OSError, ValueError, res_tc.NetlistError) as error:
        raise BenchError(f"{settings['netlist']}: {error}") from None
    print(f"res_xhigh_po lengths scaled by {scale:.6f} for {float(settings['temp']):g} C ({settings['res']} "
          f"sheet): {count} bodies in core/{netlist.name}", file=sys.stderr)
    text = compose(CORE_DECK.read_text(), settings["header"], netlist, parameters={"trim_code": 0, "band": band})
    return netlist, run_deck.wake_up(folder, text, band)


def core_run(settings, netlist, hints, code, band):
    folder = Path(settings["dir"]) / "core"
    text = compose(CORE_DECK.read_text(), settings["header"], netlist, extra=[f".include {hints}"],
                   parameters={"trim_code": code, "band": band})
    started = time.monotonic()
    run_deck.run_ngspice(folder, "core", text)
    sweep = measure.read_columns(folder / "core_sweep.txt", 2)
    if np.any(sweep[:, 1] <= 0):
        raise BenchError("the core's gain is not positive everywhere")
    frequency, gain_db = list(sweep[:, 0]), list(20 * np.log10(sweep[:, 1]))
    centre, peak_db = ac_post.peak(frequency, gain_db)
    quality = ac_post.quality(frequency, gain_db, centre, peak_db)
    print(f"whole core at code {code} in band {band}: AC from {frequency[0] / 1e3:g} to {frequency[-1] / 1e3:g} kHz "
          f"({time.monotonic() - started:.1f} s, core/core.log)", file=sys.stderr)
    return model_run.Response(f0=centre, gain_db=peak_db, q=quality)


# MODEL

def model_search(settings, sets):
    folder = Path(settings["dir"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "model_params.sv"
    parameters.write_text(model_run.parameter_file(sets, f"the block runs at {settings['corner']}"))
    started = time.monotonic()
    binary = model_run.build(folder, parameters)
    model_run.simulate(binary, folder)
    results = {}
    for item in sets:
        samples = model_run.read_responses(folder / f"{item.name}.txt")
        span = model_run.SEARCH_SPAN_HZ[item.band]
        results[item.name] = [model_run.analyse(samples[code], span=span) for code in range(model_run.CODES)]
    print(f"model: Verilator build and impulse response at every code of {len(sets)} parameter "
          f"set(s) ({time.monotonic() - started:.1f} s, model/model_params.sv)", file=sys.stderr)
    return results


def main():
    try:
        settings = run_deck.environment()
        corner = settings["corner"] = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set, so the bench must run under signoff")
        corner_temperature = float(settings["temp"])
        band = band_of(run_deck.row_parameters())
        Path(settings["dir"]).mkdir(parents=True, exist_ok=True)
        wires = model_fit.wire_loads(WIRE_NETLISTS)
        core_cells, core_hints = core_wake(settings, band)
        hints = block_hints(core_hints.read_text())

        # The drift is band 0's alone, so a band-1 run fits at the corner's temperature only.
        drifting = corner == DRIFT_CORNER and band == 0
        temperatures = [corner_temperature]
        if drifting:
            temperatures += [value for value in DRIFT_TEMPERATURES if value != corner_temperature]
        fits, scale = {}, None
        for temperature in temperatures:
            factor, _, fits[temperature] = block_run(settings, temperature, corner_temperature, wires, hints, band)
            if temperature == corner_temperature:
                scale = factor

        sets = [model_run.ParameterSet(name=f"t{label(temperature)}", f0=item.f0, gain=item.gain, q=item.q,
                                       a3=item.a3, band=band) for temperature, item in fits.items()]
        results = model_search(settings, sets)
        own = results[sets[0].name]
        code = model_run.nearest_code(own, model_run.TARGET_HZ[band])
        core = core_run(settings, core_cells, core_hints, code, band)
    except (OSError, BenchError, run_deck.BenchError, model_fit.FitError, model_run.RunError,
            measure.MeasureError, ac_post.MeasureError) as error:
        sys.exit(f"model: {error}")

    fit = fits[corner_temperature]
    figures = {
        "band": band,
        "res_tc_factor": scale,
        "trim_code": code,
        "f0_model_hz": own[code].f0,
        "f0_transistors_hz": core.f0,
        "f0_error_pct": 100 * abs(own[code].f0 - core.f0) / core.f0,
        "model_gain_db": own[code].gain_db,
        "model_q": own[code].q,
        "transistors_gain_db": core.gain_db,
        "transistors_q": core.q,
        "fit_f0_hz": fit.f0[code],
        "fit_f0_code0_hz": fit.f0[0],
        "fit_f0_code31_hz": fit.f0[-1],
        "fit_gain": fit.gain,
        "fit_q": fit.q,
        "fit_a3_per_v2": fit.a3,
        **fit.figures,
    }
    if drifting:
        target = model_run.TARGET_HZ[0]
        drift = {temperature: results[f"t{label(temperature)}"][code].f0 for temperature in temperatures}
        for temperature in DRIFT_TEMPERATURES:
            figures[f"f0_model_{label(temperature)}c_hz"] = drift[temperature]
        figures["temp_drift_pct"] = max(100 * abs(value - target) / target for value in drift.values())

    missing = [name for name, value in figures.items() if value is None or not math.isfinite(value)]
    if missing:
        sys.exit(f"model: no value for {', '.join(missing)}")
    print(f"f0 table of the fit in band {band} (Hz, codes 0 to 31): "
          + " ".join(f"{value:.1f}" for value in fit.f0), file=sys.stderr)
    print("f0_model_hz, model_gain_db, model_q, the f0_model_*_hz at other temperatures and temp_drift_pct "
          "come from the real-number model run in Verilator; fit_* and the block figures from the fit of "
          "the block runs; f0_transistors_hz and transistors_* from the whole core on transistors",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
