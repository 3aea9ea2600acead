import math
import os
import re
import sys
from collections import defaultdict

TOTAL = "onoise_total"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
SHOWN = 5
UNIT_MATCH = 0.02     # repeated units carry the same noise to within this share
SUM_MATCH = 0.02      # device powers must add up to the total to within this share
SIDES = {"p": "pn", "n": "pn", "a": "ab", "b": "ab"}


class MeasureError(Exception):
    pass


def read_totals(path):
    """Integrated output noise (V rms) of the whole circuit and of every generator, from print all."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    total, generators = None, {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a vector line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {name} is {text}")
        if name == TOTAL:
            total = value
        elif name.startswith(TOTAL) and name[len(TOTAL)] in "._":
            generators[name[len(TOTAL) + 1:]] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no {TOTAL}")
    if not generators:
        raise MeasureError(f"{path}: no device noise, so the noise analysis ran without its summary")
    return total, generators


def split_parts(generators):
    """Devices, and the flicker part of each: ngspice lists a device's own generators after its name."""
    devices, flicker = {}, 0.0
    for name, value in generators.items():
        owner = next((name[:cut] for cut in (name.rfind("."), name.rfind("_"))
                      if cut > 0 and name[:cut] in generators), None)
        if owner is None:
            devices[name] = value
        elif name[len(owner) + 1:] == "1overf":
            flicker += value ** 2
    return devices, flicker


def instance(device):
    """Our own instance path of a device, and whether it is a resistor body."""
    path = device.split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    # The kit wraps each MOS in a subcircuit with one BSIM4 instance, and res_xhigh_po_0p35
    # holds x0, whose two heads and body are separate generators.
    if path[-1].startswith("msky130_fd_pr__"):
        return ".".join(path[:-1]), False, False
    if len(path) > 2 and path[-2] == "x0":
        return ".".join(path[:-2]), True, "body" in path[-1]
    return ".".join(path), False, False


def contributors(devices):
    """Groups of repeated units, largest first, as (power, first instance, count)."""
    instances, resistor, bodies = defaultdict(float), 0.0, 0.0
    for device, value in devices.items():
        name, is_resistor, is_body = instance(device)
        instances[name] += value ** 2
        if is_resistor:
            resistor += value ** 2
        if is_body:
            bodies += value ** 2

    # Units of one array differ only in a trailing index or in the side letter, and carry
    # the same noise. Devices that share a name stem but not their noise stay apart.
    families = defaultdict(list)
    for name, power in instances.items():
        parent, _, own = name.rpartition(".")
        stem = re.sub(r"_?\d+$", "", own)
        if stem and stem[-1] in SIDES:
            stem = stem[:-1] + SIDES[stem[-1]]
        families[(parent, stem)].append((power, name))
    groups = []
    for members in families.values():
        members.sort(key=lambda member: (-member[0], member[1]))
        current = None
        for power, name in members:
            if current and abs(power - current[3]) <= UNIT_MATCH * current[3]:
                current[0] += power
                current[2] += 1
                continue
            current = [power, name, 1, power]
            groups.append(current)
    groups.sort(key=lambda group: (-group[0], group[1]))
    return [(power, name, count) for power, name, count, _ in groups], resistor, bodies


def shares(total, generators):
    devices, flicker = split_parts(generators)
    groups, resistor, bodies = contributors(devices)
    power = total ** 2
    summed = sum(group[0] for group in groups)
    if abs(summed - power) > SUM_MATCH * power:
        raise MeasureError(f"device noise adds up to {math.sqrt(summed):.4g} V rms, "
                           f"against {math.sqrt(power):.4g} V rms in total")
    if bodies <= 0:
        raise MeasureError("the res_xhigh_po bodies make no noise, so enable_noisy_r was not set")
    if len(groups) < SHOWN:
        raise MeasureError(f"only {len(groups)} contributors")
    top = [(100 * share / power, name, count) for share, name, count in groups[:SHOWN]]
    return top, 100 * resistor / power, 100 * flicker / power


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        top, resistor, flicker = shares(*read_totals(os.path.join(folder, "noise_devices.txt")))
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for rank, (share, name, count) in enumerate(top, 1):
        units = f" (one of {count} repeated units)" if count > 1 else ""
        print(f"noise contributor {rank}: {name}{units}, {share:.1f} % of the output noise power")
        print(f"noise_share_{rank}_pct = {share:.3f}")
    print(f"noise_resistor_pct = {resistor:.3f}")
    print(f"noise_flicker_pct = {flicker:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
