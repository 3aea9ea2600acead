import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import ac_post
import measure
import res_tc

CODES = 32
TRANSCONDUCTORS = ("in", "q", "cmfb")
SOURCE_OHMS = 50e3          # each input leg, as in the benches' fixture
TRANSFER_SPAN_V = 0.2       # differential input range of the cubic fit, the BP swing at 50 mVpp in
TRANSFER_POINTS = 41
TRIM_HZ = 10e3              # the trim array is read at this frequency only
GM_AGREEMENT = 0.01         # ramp slope against the AC run at its lowest frequency
COMMON_MODE_V = 0.05        # largest distance of a fixture's output common mode from VCM
RESPONSE_POINTS_PER_DECADE = 400
RESPONSE_SPAN_HZ = ((2e3, 50e3), (1e3, 25e3))  # band 0, band 1
WIRE_NODES = {"bp": ("bpp", "bpn"), "lp": ("lpp", "lpn")}

# FILES OF THE BLOCK DECK
RAMP_HEADER = ["time", "v(drive)", "i(vout_in)", "i(vout_q)", "i(vout_cmfb)"]
AC_IN_VECTORS = ["i(vout_in)", "i(vout_q)", "i(vout_cmfb)", "i(ein_p)", "i(eq_p)", "i(ecmfb_p)", "i(ebuf_p)",
                 "v(buf_op)"]
AC_OUT_VECTORS = ["i(vout_in)", "i(vout_q)", "i(vout_cmfb)"]
COMMON_MODE = re.compile(r"^common_mode\s+in=(\S+)\s+q=(\S+)\s+cmfb=(\S+)\s*$")


class FitError(Exception):
    pass


# READERS

def read_table(path, header=None, columns=None):
    """Float rows of a wrdata file, all finite. With header, the first line must name exactly those columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    try:
        numbered = [(number, line) for number, line in enumerate(measure.read_lines(path), 1)
                    if line.strip()]
        if header is not None:
            if not numbered or numbered[0][1].split() != header:
                raise FitError(f"{path}: expected the columns {' '.join(header)}")
            numbered, columns = numbered[1:], len(header)
        return measure.numbers(path, numbered, columns)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def complex_header(vectors):
    return ["frequency"] + [name for name in vectors for _ in range(2)]


def complex_columns(data, count):
    return [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


def read_common_mode(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        match = COMMON_MODE.match(line.strip())
        if match:
            try:
                values = [float(value) for value in match.groups()]
            except ValueError:
                break
            if all(math.isfinite(value) for value in values):
                return dict(zip(TRANSCONDUCTORS, values))
    raise FitError(f"{path}: no common-mode line")


def wire_loads(paths):
    """Wire capacitance on each leg of the BP and LP nodes, in farads, from the netlists above the cells."""
    totals = {node: 0.0 for legs in WIRE_NODES.values() for node in legs}
    found = {node: 0 for node in totals}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise FitError(f"{path}: {error.strerror}") from None
        for line in text.splitlines():
            fields = line.split(";")[0].split()
            if len(fields) != 4 or not fields[0].lower().startswith("c"):
                continue
            ends = {fields[1].lower(), fields[2].lower()}
            node = next((name for name in totals if ends == {name, "vss"}), None)
            if node is None:
                continue
            try:
                totals[node] += res_tc.parse_number(fields[3])
            except res_tc.NetlistError as error:
                raise FitError(f"{path}: {error}") from None
            found[node] += 1
    loads = {}
    for name, (positive, negative) in WIRE_NODES.items():
        if not found[positive] or found[positive] != found[negative]:
            raise FitError(f"no wire load on {positive} and {negative} alike")
        if not math.isclose(totals[positive], totals[negative], rel_tol=1e-9):
            raise FitError(f"{positive} and {negative} carry different wire loads")
        loads[name] = totals[positive]
    return loads


# BLOCK DATA

@dataclass
class Blocks:
    """Every block quantity per differential volt: a current on one leg for one volt between the legs."""
    frequency: np.ndarray
    gm: dict                   # transconductance, output pair shorted
    fixture_output: dict       # output admittance of each fixture, with its node's loop gm_cmfb
    input: dict                # input admittance of each transconductor and of the buffer pair
    buffer_gain: np.ndarray
    trim: np.ndarray           # admittance of the trim array at TRIM_HZ, one a code
    transfer: dict             # (volts, amperes) of each transconductor's ramp
    wires: dict                # wire capacitance on one leg of each node
    common_mode: dict = field(default_factory=dict)


def read_transfer(folder, span=TRANSFER_SPAN_V):
    """Each transconductor's current on a grid of input volts, the mean of the ramp's rising and falling halves."""
    data = read_table(folder / "block_ramp.txt", RAMP_HEADER)
    time, volts = data[:, 0], data[:, 1]
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise FitError(f"{folder}/block_ramp.txt: time does not rise")
    slope = np.gradient(volts, time)
    grid = np.linspace(-span, span, TRANSFER_POINTS)
    transfer = {}
    for index, name in enumerate(TRANSCONDUCTORS):
        halves = []
        for half in (slope > 0, slope < 0):
            if not half.any() or volts[half].min() > -span or volts[half].max() < span:
                raise FitError(f"{folder}/block_ramp.txt: the ramp does not cover +-{span:g} V both ways")
            order = np.argsort(volts[half])
            halves.append(np.interp(grid, volts[half][order], data[half, 2 + index][order]))
        transfer[name] = (grid, (halves[0] + halves[1]) / 2)
    return transfer


def read_blocks(folder, wires):
    folder = Path(folder)
    driven = read_table(folder / "block_ac_in.txt", complex_header(AC_IN_VECTORS))
    loaded = read_table(folder / "block_ac_out.txt", complex_header(AC_OUT_VECTORS))
    frequency = driven[:, 0]
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{folder}: the AC frequencies do not rise")
    if loaded.shape[0] != len(frequency) or np.any(loaded[:, 0] != frequency):
        raise FitError(f"{folder}: the two AC runs have different frequencies")

    out_in, out_q, out_cmfb, in_in, in_q, in_cmfb, in_buffer, buffer_p = complex_columns(driven, 8)
    loaded_in, loaded_q, loaded_cmfb = complex_columns(loaded, 3)
    trim_rows = read_table(folder / "block_trim.txt", columns=3)
    if trim_rows.shape[0] != CODES or np.any(trim_rows[:, 0] != TRIM_HZ):
        raise FitError(f"{folder}/block_trim.txt: expected {CODES} rows at {TRIM_HZ:g} Hz")

    # A voltage source's current enters its positive end, so what a block draws is its negative.
    return Blocks(
        frequency=frequency,
        gm={"in": out_in, "q": out_q, "cmfb": out_cmfb},
        fixture_output={"in": -loaded_in, "q": -loaded_q, "cmfb": -loaded_cmfb},
        input={"in": -in_in, "q": -in_q, "cmfb": -in_cmfb, "buffer": -in_buffer},
        buffer_gain=2 * buffer_p,
        trim=-(trim_rows[:, 1] + 1j * trim_rows[:, 2]),
        transfer=read_transfer(folder),
        wires=wires,
        common_mode=read_common_mode(folder / "block_op.txt"))


# TRANSCONDUCTORS

def transfer_fit(volts, amperes, span=TRANSFER_SPAN_V):
    """Gm and a3 of i = Gm (v - a3 v^3) + c5 v^5, least squares over |v| <= span."""
    volts, amperes = np.asarray(volts, float), np.asarray(amperes, float)
    inside = np.abs(volts) <= span * (1 + 1e-9)
    if inside.sum() < 7 or volts[inside].min() > -0.5 * span or volts[inside].max() < 0.5 * span:
        raise FitError(f"the transfer sweep does not cover +-{span:g} V")
    v = volts[inside]
    basis = np.vstack([v, v ** 3, v ** 5]).T
    coefficients = np.linalg.lstsq(basis, amperes[inside], rcond=None)[0]
    gm = coefficients[0]
    if not gm > 0:
        raise FitError(f"transconductance {gm:.3g} A/V is not positive")
    return gm, -coefficients[1] / gm


def equivalent_a3(a3_damping, a3_loop, quality):
    """The one cubic term that gives the model the third harmonic of separate gm_q and gm_cmfb terms.

    At the centre frequency the harmonic currents of gm_q reach BP with weight 3/Q, and those of
    gm_fb and gm_f together with weight 2, a quarter period apart. The sign is the larger
    part's. gm_in's term is left out, because its input swing is the output's over the gain.
    """
    damping, loop = 3 / quality * a3_damping, 2 * a3_loop
    size = math.hypot(damping, loop) / math.hypot(3 / quality, 2)
    return math.copysign(size, damping if abs(damping) > abs(loop) else loop)


# NODES AND RESPONSE

def log_interpolate(source, values, frequency):
    if np.min(frequency) < source[0] * (1 - 1e-9) or np.max(frequency) > source[-1] * (1 + 1e-9):
        raise FitError(f"{np.min(frequency):.4g} to {np.max(frequency):.4g} Hz lies outside the block runs")
    return np.interp(np.log(frequency), np.log(source), values)


def transfer_at(blocks, values, frequency):
    return (log_interpolate(blocks.frequency, values.real, frequency)
            + 1j * log_interpolate(blocks.frequency, values.imag, frequency))


def admittance_at(blocks, values, frequency):
    """Conductance and capacitance are smooth in frequency, so each is interpolated apart."""
    omega = 2 * np.pi * blocks.frequency
    conductance = log_interpolate(blocks.frequency, values.real, frequency)
    capacitance = log_interpolate(blocks.frequency, values.imag / omega, frequency)
    return conductance + 2j * np.pi * frequency * capacitance


def node_loads(blocks, frequency):
    """BP and LP admittance without the trim array, gm_q's damping included on BP.

    gm_in's and gm_q's fixtures carry a gm_cmfb for their node's loop, whose output is taken
    off with the gm_cmfb fixture's own.
    """
    output = {"in": blocks.fixture_output["in"] - blocks.fixture_output["cmfb"],
              "q": blocks.fixture_output["q"] - blocks.fixture_output["cmfb"],
              "cmfb": blocks.fixture_output["cmfb"]}
    loads = {name: admittance_at(blocks, value, frequency) for name, value in output.items()}
    inputs = {name: admittance_at(blocks, value, frequency) for name, value in blocks.input.items()}
    omega = 2 * np.pi * frequency

    # Wire loads sit on each leg, so half of each reaches a differential volt.
    band_pass = (transfer_at(blocks, blocks.gm["q"], frequency) + loads["in"] + loads["q"] + loads["cmfb"]
                 + inputs["q"] + inputs["cmfb"] + inputs["buffer"] + 0.5j * omega * blocks.wires["bp"])
    low_pass = loads["cmfb"] + inputs["cmfb"] + 0.5j * omega * blocks.wires["lp"]
    return band_pass, low_pass


def trim_at(blocks, code, frequency):
    value = blocks.trim[code]
    return value.real + 1j * frequency / TRIM_HZ * value.imag


def response(blocks, code, frequency):
    """Source voltage to differential output, the two-integrator loop closed on the block data.

    gm_fb and gm_f are both gm_cmfb. The input legs see 50 kOhm each.
    """
    frequency = np.asarray(frequency, float)
    band_pass, low_pass = node_loads(blocks, frequency)
    band_pass = band_pass + trim_at(blocks, code, frequency)
    low_pass = low_pass + trim_at(blocks, code, frequency)
    loop = transfer_at(blocks, blocks.gm["cmfb"], frequency) ** 2
    source = 1 / (1 + 2 * SOURCE_OHMS * admittance_at(blocks, blocks.input["in"], frequency))
    core = transfer_at(blocks, blocks.gm["in"], frequency) * low_pass / (band_pass * low_pass + loop)
    return source * core * transfer_at(blocks, blocks.buffer_gain, frequency)


# FIT

@dataclass
class Fit:
    f0: list                   # Hz at each code
    gain: float                # V/V
    q: float
    a3: float                  # 1/V^2
    gains_db: list
    qualities: list
    figures: dict


def response_grid(band=0):
    low, high = RESPONSE_SPAN_HZ[band]
    count = int(round(math.log10(high / low) * RESPONSE_POINTS_PER_DECADE))
    return low * 10 ** (np.arange(count + 1) / RESPONSE_POINTS_PER_DECADE)


def fit(blocks, band=0):
    for name, value in blocks.common_mode.items():
        if abs(value) > COMMON_MODE_V:
            raise FitError(f"the {name} fixture's output common mode sits {1e3 * value:.1f} mV from VCM")

    transfers = {name: transfer_fit(*blocks.transfer[name]) for name in TRANSCONDUCTORS}
    for name, (gm, _) in transfers.items():
        measured = blocks.gm[name][0].real
        if not abs(measured / gm - 1) <= GM_AGREEMENT:
            raise FitError(f"gm_{name}: ramp slope {gm:.4g} A/V and AC run {measured:.4g} A/V disagree")
    if np.any(blocks.trim.imag <= 0):
        raise FitError("the trim array reads no capacitance at some code")

    grid = response_grid(band)
    centres, peaks, qualities = [], [], []
    for code in range(CODES):
        gain_db = 20 * np.log10(np.abs(response(blocks, code, grid)))
        try:
            centre, peak_db = ac_post.peak(list(grid), list(gain_db))
            qualities.append(ac_post.quality(list(grid), list(gain_db), centre, peak_db))
        except ac_post.MeasureError as error:
            raise FitError(f"code {code}: {error}") from None
        centres.append(centre)
        peaks.append(peak_db)

    at_trim = np.array([TRIM_HZ])
    band_pass, low_pass = node_loads(blocks, at_trim)
    damping = transfer_at(blocks, blocks.gm["q"], at_trim)[0]
    omega = 2 * np.pi * TRIM_HZ
    gm_q = transfers["q"][0]
    figures = {f"gm_{name}_ua_per_v": 1e6 * gm for name, (gm, _) in transfers.items()}
    figures.update({f"a3_{name}_per_v2": a3 for name, (_, a3) in transfers.items()})
    figures.update({
        "bp_parasitic_ff": 2e15 * (band_pass[0] - damping).imag / omega,
        "lp_parasitic_ff": 2e15 * low_pass[0].imag / omega,
        "bp_conductance_pct": 100 * (band_pass[0].real - damping.real) / gm_q,
        "lp_conductance_pct": 100 * low_pass[0].real / gm_q,
        "trim_code0_pf": 2e12 * blocks.trim[0].imag / omega,
        "trim_code31_pf": 2e12 * blocks.trim[-1].imag / omega,
    })
    return Fit(f0=centres, gain=float(np.mean(10 ** (np.array(peaks) / 20))), q=float(np.mean(qualities)),
               a3=equivalent_a3(transfers["q"][1], transfers["cmfb"][1], float(np.mean(qualities))),
               gains_db=peaks, qualities=qualities,
               figures=figures)
