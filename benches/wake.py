import re
from pathlib import Path

from measure import MeasureError, read_final_nodes

ROOT = Path(__file__).resolve().parents[1]

# WAKE TIMING
# The supply ramps with bias_en low and the integrators held, bias_en rises with hold still high
# as in the sequencer's bias phase, and hold then falls for the loops to settle. Band 1's
# envelope is twice as slow, so it settles for twice as many steps.
# Steps stay at 1 us: at 4 us the bias currents' turn-on drives res_xhigh_po bodies out of their
# model at ss_cold and the run ends in "timestep too small".
RAMP = 10e-6
EDGE = 0.1e-6
BIAS_START = 15e-6
STEP = 1e-6
# A mismatch sample can still end in "timestep too small" at 1 us, in the ramp or as the bias
# turns on (2 of 48 samples at ss_cold). The runner then wakes it once more at 0.1 us, which
# costs about seven times as long.
FINE_STEP = 0.1e-6
BIAS_STEPS = 30
SETTLE_STEPS = 60
KEPT_STEPS = 2

# UNHINTED NETS
# The core's code and control lines swing rail to rail when a bench changes the code, and a hint
# at the wake's code 0 sends the next code's Newton steps off to tens of volts. They sit at the
# top level or one level down (xcore.t0). Nodes inside a kit device get no hint either: a hint on
# the node that ngspice adds to each res_xhigh_po body drove cmfb_loop's Newton steps to
# hundreds of volts. Nor do the nodes that the deck's own sources drive.
CONTROL_NETS = re.compile(r"^([^.]+\.)?((t|tb)[0-4]|en|enb|hold|holdb|band0)$")
KIT_INTERNAL = re.compile(r"\.x0\.[^.]+$")

# CONTROL LINES BY THE NODE THEY DRIVE
SUPPLY = "pwl(0 0 {ramp:.6g} {{vdd}})"
ENABLE = "pwl(0 0 {bias:.6g} 0 {bias_edge:.6g} {{vdd}})"
ENABLE_BAR = "pwl(0 0 {ramp:.6g} {{vdd}} {bias:.6g} {{vdd}} {bias_edge:.6g} 0)"
HOLD = "pwl(0 0 {ramp:.6g} {{vdd}} {release:.6g} {{vdd}} {release_edge:.6g} 0)"
HOLD_BAR = "pwl(0 0 {release:.6g} 0 {release_edge:.6g} {{vdd}})"
ROLES = {"vdd": SUPPLY, "ref_supply": SUPPLY, "bias_en": ENABLE, "en": ENABLE, "enb": ENABLE_BAR,
         "hold_in": HOLD, "hold": HOLD, "holdb": HOLD_BAR}

TRANSIENT = re.compile(r"\b(sin|pwl|pulse|exp|sffm|am)\s*\(", re.IGNORECASE)
DC = re.compile(r"\bdc\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(benches/\S+)\s*$", re.IGNORECASE)


class WakeError(Exception):
    pass


def times(band):
    release = BIAS_START + BIAS_STEPS * STEP
    stop = release + SETTLE_STEPS * (1 + band) * STEP
    return {"ramp": RAMP, "bias": BIAS_START, "bias_edge": BIAS_START + EDGE, "release": release,
            "release_edge": release + EDGE, "step": STEP, "stop": stop, "start": stop - KEPT_STEPS * STEP}


def expand(lines, root=ROOT, seen=()):
    """The deck with the project's own bench includes written out, so their sources can be rewritten."""
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        path = root / match.group(1)
        if path in seen:
            raise WakeError(f"{match.group(1)} includes itself")
        try:
            text = path.read_text()
        except OSError as error:
            raise WakeError(f"cannot read {match.group(1)}: {error.strerror}") from None
        out += expand(text.splitlines(), root, (*seen, path))
    return out


def joined(lines):
    """Continuation lines joined to their card."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def without_control(lines):
    out, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside:
            out.append(line)
    return out


def strip_transient(card):
    """The card without its transient function, which a source with a dc value leaves to the wake."""
    match = TRANSIENT.search(card)
    if not match:
        return card
    depth, end = 0, None
    for index in range(match.end() - 1, len(card)):
        depth += {"(": 1, ")": -1}.get(card[index], 0)
        if depth == 0:
            end = index + 1
            break
    if end is None:
        raise WakeError(f"unbalanced parentheses in {card.strip()!r}")
    return strip_transient((card[:match.start()] + card[end:]).rstrip())


def rewrite_source(card, timing):
    words = card.split()
    if len(words) < 3 or words[0][0].lower() not in "vi" or card.lstrip().startswith("."):
        return card
    role = ROLES.get(words[1].lower()) if words[0][0].lower() == "v" else None
    if role and words[2] == "0":
        return f"{words[0]} {words[1]} 0 {role.format(**timing)}"
    if DC.search(card):
        return strip_transient(card)
    return card


def deck(text, band, name="wake", step=STEP):
    """The wake deck: the same circuit and parameters, its controls driven as at power-up."""
    lines = text.splitlines()
    if not lines:
        raise WakeError("empty deck")
    timing = times(band)
    body = without_control(joined(expand(lines[1:])))
    body = [line for line in body if line.strip().lower() != ".end"]
    found = {words[1].lower() for words in (line.split() for line in body)
             if len(words) > 2 and words[0][0].lower() == "v" and words[1].lower() in ROLES and words[2] == "0"}
    if not found & {"vdd"}:
        raise WakeError("no source drives vdd, so there is no supply to ramp")
    if not found & {"bias_en", "en"}:
        raise WakeError("no source drives bias_en or en, so the core cannot wake from power-down")
    control = [
        ".control",
        f"tran {step:.6g} {timing['stop']:.6g} {timing['start']:.6g} {step:.6g} uic",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}_nodes.txt all",
        ".endc",
    ]
    return "\n".join([lines[0], *(rewrite_source(line, timing) for line in body), *control, ".end"]) + "\n"


def driven_nodes(text):
    """Nodes that an independent voltage source of the deck ties to ground."""
    return {words[1].lower() for words in (line.split() for line in text.splitlines())
            if len(words) > 2 and words[0][0].lower() == "v" and words[2] == "0"}


def hints(folder, text, name="wake"):
    """Every other node's voltage at the wake's last time point, as .nodeset lines in NAME_nodeset.inc."""
    try:
        nodes = read_final_nodes(str(Path(folder) / f"{name}_nodes.txt"))
    except MeasureError as error:
        raise WakeError(str(error)) from None
    skipped = driven_nodes(text)
    kept = {name: value for name, value in nodes.items()
            if name not in skipped and not CONTROL_NETS.search(name) and not KIT_INTERNAL.search(name)}
    if not kept:
        raise WakeError(f"{name}_nodes.txt holds no node to hint")
    lines = [f"* Node voltages at the end of the wake run ({name}.sp), written by benches/wake.py"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(kept.items())]
    path = Path(folder) / f"{name}_nodeset.inc"
    path.write_text("\n".join(lines) + "\n")
    return path, len(kept)
