import math
import os
import sys
from pathlib import Path

CODES = 32
TARGET_HZ = {0: 10e3, 1: 5e3}  # by band
SIGNAL_PEAK_V = 0.1
HALF_POWER_DB = 10 * math.log10(2)
TIE_PCT = 0.01  # of the target, far above the deck's and this script's difference in a peak

# Devices whose drain-source voltage carries no signal: the transconductors' loads sit under
# a cascode and the CMFB mirror drives cml, which moves with the common mode only. Every other
# device (pairs, tails, cascodes, sense pairs, fold diode, buffers) keeps 0.1 V for the swing.
QUIET_DEVICES = ("load", "mirror")


class MeasureError(Exception):
    pass


def read_sweeps(path, count=CODES):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected frequency and gain, got {line.strip()!r}")
        try:
            frequency, gain = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(gain)) or frequency <= 0 or gain <= 0:
            raise MeasureError(f"{path}:{number}: frequency and gain must be positive: {line.strip()!r}")
        if not blocks or frequency <= blocks[-1][0][-1]:
            blocks.append(([], []))
        blocks[-1][0].append(frequency)
        blocks[-1][1].append(gain)

    if len(blocks) != count:
        raise MeasureError(f"{path}: {len(blocks)} sweeps, expected one for each of {count} codes")
    grid = blocks[0][0]
    for index, (frequencies, _) in enumerate(blocks):
        if frequencies != grid:
            raise MeasureError(f"{path}: sweep {index + 1} has another frequency grid")
    if len(grid) < 5:
        raise MeasureError(f"{path}: {len(grid)} points a sweep is too few")
    return [(frequencies, [20 * math.log10(gain) for gain in gains]) for frequencies, gains in blocks]


def read_codes(path):
    """The deck's sweep mode (all or search) and its codes in the order swept."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    mode, codes = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("mode", "code"):
            raise MeasureError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if fields[0] == "mode":
            if mode is not None or codes:
                raise MeasureError(f"{path}:{number}: the mode must come once, before the codes")
            if fields[1] not in ("all", "search"):
                raise MeasureError(f"{path}:{number}: mode {fields[1]!r} is neither all nor search")
            mode = fields[1]
            continue
        try:
            code = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: bad code line {line.strip()!r}") from None
        if code not in range(CODES):
            raise MeasureError(f"{path}:{number}: code {fields[1]} is not one of 0 to {CODES - 1}")
        if int(code) in codes:
            raise MeasureError(f"{path}:{number}: code {int(code)} swept twice")
        codes.append(int(code))
    if mode is None:
        raise MeasureError(f"{path}: no mode line")
    if mode == "all" and codes != list(range(CODES)):
        raise MeasureError(f"{path}: mode all must sweep codes 0 to {CODES - 1} in order, not {codes}")
    if mode == "search" and len(codes) < 2:
        raise MeasureError(f"{path}: a search of {len(codes)} codes cannot bracket the target")
    return mode, codes


def read_operating_points(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    points = {}
    band = None
    current = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "band":
            try:
                band = float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: bad band line {line.strip()!r}") from None
            if band not in (0, 1):
                raise MeasureError(f"{path}:{number}: band {fields[1]} is neither 0 nor 1")
            band = int(band)
            continue
        if kind == "code":
            try:
                code = float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: bad code line {line.strip()!r}") from None
            if code not in range(CODES):
                raise MeasureError(f"{path}:{number}: code {fields[1]} is not one of 0 to {CODES - 1}")
            current = int(code)
            if current in points:
                raise MeasureError(f"{path}:{number}: code {current} given twice")
            points[current] = {"offset": {}, "common": {}, "margin": {}}
            continue
        if kind not in ("offset", "common", "margin") or current is None:
            raise MeasureError(f"{path}:{number}: unexpected line {line.strip()!r}")
        for pair in fields[1:]:
            name, _, value = pair.partition("=")
            try:
                number_value = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {pair!r}") from None
            if not math.isfinite(number_value):
                raise MeasureError(f"{path}:{number}: not a finite number: {pair!r}")
            if name in points[current][kind]:
                raise MeasureError(f"{path}:{number}: {name} given twice for code {current}")
            points[current][kind][name] = number_value

    if band is None:
        raise MeasureError(f"{path}: no band line")
    if not points:
        raise MeasureError(f"{path}: no operating point")
    first = min(points)
    for code, point in points.items():
        if set(point["offset"]) != {"bp", "lp"}:
            raise MeasureError(f"{path}: code {code} lacks the bp or lp offset")
        if set(point["common"]) != {"bp", "lp"}:
            raise MeasureError(f"{path}: code {code} lacks the bp or lp common mode")
        if not point["margin"]:
            raise MeasureError(f"{path}: code {code} has no device margins")
        if set(point["margin"]) != set(points[first]["margin"]):
            raise MeasureError(f"{path}: code {code} has margins of other devices than code {first}")
    return band, points


def peak(frequencies, gains_db):
    index = max(range(len(gains_db)), key=gains_db.__getitem__)
    if index in (0, len(gains_db) - 1):
        raise MeasureError(f"peak at the sweep edge ({frequencies[index]:.0f} Hz)")

    # Parabola through the three highest points, in log frequency
    x = [math.log(frequencies[index + step]) for step in (-1, 0, 1)]
    y = [gains_db[index + step] for step in (-1, 0, 1)]
    denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
    b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denominator
    c = y[1] - a * x[1] ** 2 - b * x[1]
    if a >= 0:
        raise MeasureError(f"no maximum near {frequencies[index]:.0f} Hz")
    vertex = -b / (2 * a)
    return math.exp(vertex), c - b * b / (4 * a)


def level_at(frequencies, gains_db, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:.0f} Hz lies outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (math.log(frequency) - low) / (high - low)
            return gains_db[index - 1] + share * (gains_db[index] - gains_db[index - 1])
    raise MeasureError(f"{frequency:.0f} Hz lies outside the sweep")


def crossing(frequencies, gains_db, level, start, step):
    index = start
    while 0 <= index + step < len(frequencies):
        here, there = gains_db[index], gains_db[index + step]
        if here >= level > there:
            share = (here - level) / (here - there)
            low, high = math.log(frequencies[index]), math.log(frequencies[index + step])
            return math.exp(low + share * (high - low))
        index += step
    raise MeasureError("the -3 dB point lies outside the sweep")


def quality(frequencies, gains_db, centre, peak_db):
    top = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - centre))
    level = peak_db - HALF_POWER_DB
    lower = crossing(frequencies, gains_db, level, top, -1)
    upper = crossing(frequencies, gains_db, level, top, 1)
    return centre / (upper - lower)


def headroom(margins):
    """Smallest margin less the signal swing, and its device."""
    worst = None
    for name, margin in margins.items():
        swing = 0 if any(tag in name for tag in QUIET_DEVICES) else SIGNAL_PEAK_V
        value = margin - swing
        if worst is None or value < worst[0]:
            worst = (value, name)
    return worst


def figures(sweeps, band, points, codes=None):
    """Summary and figures. Without codes the sweeps are codes 0 to 31; a search gives fewer."""
    codes = list(range(CODES)) if codes is None else list(codes)
    if len(sweeps) != len(codes):
        raise MeasureError(f"{len(sweeps)} sweeps for {len(codes)} codes")
    whole = codes == list(range(CODES))
    target = TARGET_HZ[band]
    centres, peaks, qualities = {}, {}, {}
    for code, (frequencies, gains_db) in zip(codes, sweeps):
        try:
            centres[code], peaks[code] = peak(frequencies, gains_db)
            qualities[code] = quality(frequencies, gains_db, centres[code], peaks[code])
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None

    # A tie goes to the lower code, as in a sweep of every code.
    def distance(code):
        return abs(centres[code] - target)

    best = min(sorted(codes), key=distance)
    # Two codes that are apart in the code but alike in capacitance (a trim array that is not
    # monotonic) tie to within the noise of the two peak estimates, and the deck may take the
    # operating point at the other one, which is then used.
    if best not in points:
        tied = [code for code in sorted(points)
                if code in centres and distance(code) - distance(best) <= TIE_PCT / 100 * target]
        best = tied[0] if tied else best
    if not whole:
        unswept = [code for code in (best - 1, best + 1) if 0 <= code < CODES and code not in centres]
        if unswept:
            raise MeasureError(f"best code {best} of the search has no sweep of its neighbour "
                               f"{unswept[0]}, so the target is not bracketed")
    frequencies, gains_db = sweeps[codes.index(best)]
    centre, peak_db = centres[best], peaks[best]
    # The deck takes operating points only near the code that its own peak search chose.
    if best not in points:
        raise MeasureError(f"no operating point for the best code {best}, only for codes {sorted(points)}")
    point = points[best]
    least, device = headroom(point["margin"])

    summary = (f"band {band}, best code {best}, f0 {centre:.1f} Hz, Q {qualities[best]:.3f}\n"
               f"least headroom at {device}")
    result = {
        "f0_error_pct": 100 * abs(centre - target) / target,
        "f0_hz": centre,
        "q_factor": qualities[best],
        "peak_gain_db": peak_db,
        "atten_half_db": peak_db - level_at(frequencies, gains_db, centre / 2),
        "atten_double_db": peak_db - level_at(frequencies, gains_db, centre * 2),
    }
    if whole:
        steps = [abs(centres[code] - centres[code + 1]) / max(centres[code], centres[code + 1])
                 for code in range(CODES - 1)]
        result.update({
            "trim_step_max_pct": 100 * max(steps),
            "trim_span_pct": 100 * (centres[0] - centres[CODES - 1]) / (centres[0] + centres[CODES - 1]),
            "trim_gain_spread_db": max(peaks.values()) - min(peaks.values()),
            "trim_q_spread_pct": 100 * (max(qualities.values()) - min(qualities.values()))
                                 / (sum(qualities.values()) / CODES),
        })
    else:
        summary += (f"\nmismatch sample: codes {' '.join(map(str, codes))} swept by the search, so the "
                    f"trim-range figures come from the runs without mismatch")
    result.update({
        "headroom_mv": 1e3 * least,
        "bp_offset_mv": 1e3 * point["offset"]["bp"],
        "lp_offset_mv": 1e3 * point["offset"]["lp"],
        "bp_common_mv": 1e3 * point["common"]["bp"],
        "lp_common_mv": 1e3 * point["common"]["lp"],
        "best_code": best,
    })
    return summary, result


# The deck lengthens ngspice's transient operating point to 5 ms and says so in the log.
# A shorter one leaves the integrators short of DC, so it is refused.
LONG_TRANSIENT_OP = "operating-point fallback armed: 5 ms transient"


def check_log(folder):
    log = folder / "run.log"
    if not log.is_file():
        return
    text = log.read_text(errors="replace").lower()
    started = text.count("transient op started")
    if not started:
        return
    if "transient op failed" in text or text.count("transient op finished successfully") != started:
        raise MeasureError(f"{log}: a transient operating point failed")
    if LONG_TRANSIENT_OP not in text:
        raise MeasureError(f"{log}: an operating point fell back to a transient op of default length")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder)
        band, points = read_operating_points(folder / "ac_op.txt")
        _, codes = read_codes(folder / "ac_codes.txt")
        sweeps = read_sweeps(folder / "ac_sweep.txt", len(codes))
        summary, result = figures(sweeps, band, points, codes)
    except MeasureError as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    print(summary)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
