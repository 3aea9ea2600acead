"""Restore the temperature coefficient of res_xhigh_po in a copy of a cell netlist.

ngspice turns the body of res_xhigh_po into a behavioural element and drops the model card's
tc1 and tc2. Scaling each body's effective length (l - 0.0592 um) by the card's own
1 + tc1 (T - 27) + tc2 (T - 27)^2 puts the coefficient back. Schematic and extracted
netlists are rewritten alike.
"""

import math
import re
import sys

# MODEL CARD OF THE BODY
# res_xhigh_po_0p35 calls the kit's __base card, whose body has no sheet term and no tnom, so
# ngspice's 27 C applies. The combined library's generic card multiplies its sheet term by the
# whole sheet resistance (-2.47e-3/K at 2000 ohm/sq), where the foundry's generic card takes only
# the corner's deviation, so that value is not used here.
TNOM = 27.0
TC1 = -1.47e-3
TC2 = 2.7e-6
LENGTH_OFFSET_UM = 0.0592
SHEETS = ("typ", "high", "low")

MODEL = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\w+)?$", re.IGNORECASE)
LENGTH = re.compile(r"^(l\s*=\s*)(\S+)$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def factor(temp):
    delta = temp - TNOM
    return 1 + TC1 * delta + TC2 * delta * delta


def check_sheet(sheet):
    if sheet not in SHEETS:
        raise NetlistError(f"unknown resistor corner {sheet!r}")


def parse_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def scaled_length(text, scale):
    # The card takes l in um. A length written in metres keeps its unit.
    length = parse_number(text)
    offset = LENGTH_OFFSET_UM if length >= 1e-3 else LENGTH_OFFSET_UM * 1e-6
    if length <= offset:
        raise NetlistError(f"length {text} is no longer than the card's offset")
    return offset + (length - offset) * scale


def join_continuations(lines):
    logical = []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line.rstrip("\n"))
    return logical


def rescale(text, scale):
    """Return the netlist with every res_xhigh_po body length scaled, and the count of bodies."""
    if not (math.isfinite(scale) and 0.5 < scale < 1.5):
        raise NetlistError(f"scale {scale} is outside any temperature of the kit")
    out, count = [], 0
    for line in join_continuations(text.splitlines()):
        body, _, comment = line.partition(";")
        fields = body.split()
        model_at = next((index for index, field in enumerate(fields) if MODEL.match(field)), None)
        if not fields or not fields[0].lower().startswith("x") or model_at is None:
            out.append(line)
            continue
        parameters = " ".join(fields[model_at + 1:])
        parameters = re.sub(r"\s*=\s*", "=", parameters).split()
        lengths = [index for index, field in enumerate(parameters) if LENGTH.match(field)]
        if len(lengths) != 1 or model_at < 4:
            raise NetlistError(f"cannot read the resistor line {line.strip()!r}")
        index = lengths[0]
        value = LENGTH.match(parameters[index]).group(2)
        parameters[index] = f"l={scaled_length(value, scale):.7g}"
        rewritten = " ".join(fields[:model_at + 1] + parameters)
        out.append(rewritten + (f" ;{comment}" if comment else ""))
        count += 1
    return "\n".join(out) + "\n", count


def restore(source, target, sheet, temp):
    """Write source to target with every body scaled for the sheet corner and temperature.

    Returns the scale and the number of bodies. The sheet corner is checked and logged, though
    the 0p35 card's coefficient is the same at each. A netlist without a body is refused, because
    a bench that picks the trim code must not run silently without the coefficient.
    """
    check_sheet(sheet)
    scale = factor(float(temp))
    with open(source) as handle:
        text, count = rescale(handle.read(), scale)
    if count == 0:
        raise NetlistError(f"{source}: no res_xhigh_po body")
    with open(target, "w") as handle:
        handle.write(text)
    return scale, count


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: res_tc.py NETLIST OUT SHEET(typ|high|low) TEMP")
    source, target, sheet, temp = argv[1:]
    try:
        scale, count = restore(source, target, sheet, temp)
    except (OSError, ValueError, NetlistError) as error:
        sys.exit(f"res_tc: {error}")
    print(f"res_xhigh_po: {count} bodies, effective length scaled by {scale:.6f} "
          f"({sheet} sheet, {float(temp):g} C)")


if __name__ == "__main__":
    main(sys.argv)
