#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_fit
import model_run

ROOT = Path(__file__).resolve().parents[1]
TONE = ROOT / "model/model_tone.sv"
TARGET_HZ = 10e3
STEP_S = 1e-6
SETTLE_STEPS = 3000             # about 50 envelope time constants at 10 kHz and Q of 2
LINEARITY_STEPS = 20000         # 20 ms, a 50 Hz grid
LINEARITY_MVPP = (10, 20, 50, 100, 200, 300, 400)
COMPARED_MVPP = 50
SPECTRUM_STEPS = 100000         # 100 ms, a 10 Hz grid
SPECTRUM_MVPP = 50
SPURS = 8
TABLE = re.compile(r"parameter\s+real\s+F0\s*\[\s*32\s*\]\s*=\s*'\{([^}]*)\}", re.DOTALL)
GAIN = re.compile(r"parameter\s+real\s+GAIN\s*=\s*([-+0-9.eE]+)")
FIGURE = re.compile(r"^hd3_dbc = (\S+)$")


class RecordError(Exception):
    pass


# MODEL DEFAULTS

def default_parameters(path):
    """F0 table and GAIN that the model's source gives as defaults."""
    text = Path(path).read_text()
    table, gain = TABLE.search(text), GAIN.search(text)
    if not table or not gain:
        raise RecordError(f"{path}: no default F0 table or GAIN")
    try:
        values = [float(value.strip()) for value in table.group(1).split(",")]
    except ValueError:
        raise RecordError(f"{path}: the F0 table is not a list of numbers") from None
    if len(values) != 32 or not all(math.isfinite(value) and value > 0 for value in values):
        raise RecordError(f"{path}: the F0 table needs 32 positive numbers")
    return values, float(gain.group(1))


def trimmed(table, target=TARGET_HZ):
    code = min(range(len(table)), key=lambda index: abs(table[index] - target))
    return code, table[code]


# SPECTRA

def coherent(frequency, steps, step=STEP_S):
    """The nearest frequency with a whole number of periods in the record, and that number."""
    cycles = round(frequency * steps * step)
    if cycles < 1 or 6 * cycles >= steps // 2:
        raise RecordError(f"{frequency:g} Hz does not fit a record of {steps} steps")
    return cycles / (steps * step), cycles


def spectrum(samples):
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise RecordError("the record is empty or holds nan or inf")
    return np.abs(np.fft.rfft(samples)) * 2 / len(samples)


def harmonics(samples, cycles, orders=(1, 3, 5)):
    """Amplitude of each harmonic of a tone with a whole number of cycles in the record."""
    levels = spectrum(samples)
    if orders and max(orders) * cycles >= len(levels):
        raise RecordError("a harmonic lies above half the step rate")
    return [levels[order * cycles] for order in orders]


def distortion_dbc(samples, cycles, order):
    fundamental, harmonic = harmonics(samples, cycles, (1, order))
    if fundamental <= 0:
        raise RecordError("no tone at the fundamental")
    return 20 * math.log10(max(harmonic, 1e-300) / fundamental)


def largest_spurs(samples, cycles, count=SPURS, step=STEP_S):
    """(frequency, dBc) of the largest bins other than DC and the tone, largest first."""
    levels = spectrum(samples)
    if levels[cycles] <= 0:
        raise RecordError("no tone at the fundamental")
    others = [index for index in range(1, len(levels)) if index != cycles]
    others.sort(key=lambda index: levels[index], reverse=True)
    resolution = 1 / (len(samples) * step)
    return [(index * resolution, 20 * math.log10(max(levels[index], 1e-300) / levels[cycles]))
            for index in others[:count]]


# RUNS

def tone(binary, folder, name, millivolts, frequency, code, steps):
    path = Path(folder) / f"{name}.txt"
    model_run.simulate(binary, folder, [f"+amplitude={millivolts / 1e3:.9g}", f"+frequency={frequency:.12g}",
                                        f"+code={code}", f"+settle={SETTLE_STEPS}", f"+steps={steps}",
                                        f"+out={path}"])
    try:
        samples = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if len(samples) != steps:
        raise RecordError(f"{path}: {len(samples)} samples, expected {steps}")
    return samples


def transistors_hd3(log):
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(1))
            if math.isfinite(value):
                return value
    raise RecordError(f"{log}: no hd3_dbc")


# DOCUMENTS

def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def linearity_document(rows, code, frequency, comparison, commands, span_mvpp):
    title = "Linearity of the model"
    lines = [title, "=" * len(title), "",
             ".. Written by model/model_records.py from the runs of the commands below.", "",
             f"We drive the real-number model at its default parameters, which are the fit of the model bench at "
             f"tt, with a differential tone at its trimmed centre (code {code}, {frequency:.0f} Hz, the nearest "
             f"whole number of periods in the 20 ms record). Each level settles for {SETTLE_STEPS / 1e3:g} ms "
             f"before the record, and the harmonics are read from its spectrum. Every figure comes from the "
             f"model.", "",
             f"The cubic term was fitted over 0.2 V of differential input, which the band-pass node reaches at "
             f"about {span_mvpp:.0f} mVpp in. Rows above that level extrapolate the cubic, and the model has no "
             f"headroom or tail-current limit, so they say what the model does, not what the circuit does.", "",
             comparison, "", "The runs come from ``make model-linearity``::", ""]
    lines += [f"    {command}" for command in commands]
    lines += [""] + rst_table(["Input (mVpp)", "Output (mVpp)", "Gain (dB)", "HD3 (dBc)", "HD5 (dBc)"], rows)
    return "\n".join(lines) + "\n"


def floor_dbc(samples, cycles):
    """Median bin of the spectrum against the tone."""
    levels = spectrum(samples)
    return 20 * math.log10(max(float(np.median(levels[1:])), 1e-300) / levels[cycles])


def spectrum_document(spurs, floor, code, frequency, amplitude_mvpp, commands):
    title = "Long spectrum of the model"
    lines = [title, "=" * len(title), "",
             ".. Written by model/model_records.py from the run of the commands below.", "",
             f"We run the real-number model at its default parameters, the fit of the model bench at tt, with a "
             f"{amplitude_mvpp} mVpp differential tone at its trimmed centre (code {code}, {frequency:.0f} Hz) "
             f"for {SETTLE_STEPS / 1e3:g} ms of settling and a record of {SPECTRUM_STEPS * STEP_S * 1e3:g} ms. "
             f"The tone holds a whole number of periods, so the spectrum needs no window and every bin lies "
             f"{1 / (SPECTRUM_STEPS * STEP_S):g} Hz from the next. The table lists the largest bins other than "
             f"DC and the tone. Every figure comes from the model.", "",
             (f"The median bin lies at {floor:.1f} dBc, which is the rounding floor of the model's double "
              f"arithmetic, since the model has no noise." if floor is not None else "The run failed."), "",
             "The run comes from ``make model-spectrum``::", ""]
    lines += [f"    {command}" for command in commands]
    rows = [[f"{spur:.0f}", f"{spur / frequency:.2f}", f"{level:.1f}"] for spur, level in spurs]
    lines += [""] + rst_table(["Frequency (Hz)", "Multiple of the tone", "Level (dBc)"], rows)
    return "\n".join(lines) + "\n"


def comparison_text(model_dbc, transistors):
    if transistors is None:
        return (f"At {COMPARED_MVPP} mVpp the model gives {model_dbc:.1f} dBc. The transistors' hd3 run at tt "
                "gave no figure, so the comparison is missing.")
    difference = model_dbc - transistors
    side = "above" if difference > 0 else "below"
    return (f"At {COMPARED_MVPP} mVpp the model gives {model_dbc:.1f} dBc, and the hd3 bench at tt gives "
            f"{transistors:.1f} dBc on transistors with the same tone level, so the model reads "
            f"{abs(difference):.1f} dB {side} the transistors. The model leaves out the buffers, the CMFB "
            f"pairs and the switch junctions, which the transistors' figure includes.")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "spectrum"])
    parser.add_argument("folder", help="folder for the build and the records")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("--hd3-log", help="command log of the hd3 bench at tt, for the comparison")
    parser.add_argument("--command", action="append", default=[], help="command that made the runs")
    args = parser.parse_args(argv[1:])
    folder = Path(args.folder).resolve()  # the model is built and run from inside it
    folder.mkdir(parents=True, exist_ok=True)
    problems = []
    try:
        table, gain = default_parameters(model_run.MODEL)
        code, centre = trimmed(table)
        binary = model_run.build(folder, TONE, top="model_tone", sources=(model_run.MODEL,))
    except (OSError, RecordError, model_run.RunError) as error:
        sys.exit(f"model_records: {error}")

    if args.record == "linearity":
        frequency, cycles = coherent(centre, LINEARITY_STEPS)
        rows, compared = [], None
        for millivolts in LINEARITY_MVPP:
            try:
                samples = tone(binary, folder, f"tone_{millivolts}mv", millivolts, frequency, code, LINEARITY_STEPS)
                fundamental = harmonics(samples, cycles, (1,))[0]
                third, fifth = distortion_dbc(samples, cycles, 3), distortion_dbc(samples, cycles, 5)
                rows.append([str(millivolts), f"{2e3 * fundamental:.1f}",
                             f"{20 * math.log10(2e3 * fundamental / millivolts):.2f}", f"{third:.1f}", f"{fifth:.1f}"])
                if millivolts == COMPARED_MVPP:
                    compared = third
            except (RecordError, model_run.RunError) as error:
                rows.append([str(millivolts)] + ["failed"] * 4)
                problems.append(f"{millivolts} mVpp: {error}")
        transistors = None
        if args.hd3_log:
            try:
                transistors = transistors_hd3(args.hd3_log)
            except (RecordError, ValueError) as error:
                problems.append(str(error))
        else:
            problems.append("no hd3 run of the transistors was given")
        comparison = (comparison_text(compared, transistors) if compared is not None
                      else f"The {COMPARED_MVPP} mVpp run failed, so there is no comparison.")
        span_mvpp = 2e3 * model_fit.TRANSFER_SPAN_V / gain
        Path(args.out).write_text(linearity_document(rows, code, frequency, comparison, args.command, span_mvpp))
    else:
        frequency, cycles = coherent(centre, SPECTRUM_STEPS)
        try:
            samples = tone(binary, folder, "tone_long", SPECTRUM_MVPP, frequency, code, SPECTRUM_STEPS)
            spurs, floor = largest_spurs(samples, cycles), floor_dbc(samples, cycles)
        except (RecordError, model_run.RunError) as error:
            spurs, floor = [], None
            problems.append(str(error))
        Path(args.out).write_text(spectrum_document(spurs, floor, code, frequency, SPECTRUM_MVPP, args.command))
    if problems:
        sys.exit(f"model_records: {len(problems)} problems, first {problems[0]}; see {args.out}")
    print(f"{args.record} record written to {args.out}")


if __name__ == "__main__":
    main(sys.argv)
