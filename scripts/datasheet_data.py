import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ac_post
import system_measure

TARGET_HZ = 10e3
BAND_PCT = 2
CODES = ac_post.CODES


class DataError(Exception):
    pass


# RUN FOLDERS

def run_folder(root, bench, corner, whole=False):
    """Folder of one bench at one corner from signoff sim --out ROOT/BENCH_CORNER, or in a whole signoff run."""
    folder = Path(root) / ("" if whole else f"{bench}_{corner}") / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: no run of {bench} at {corner}")
    return folder


def run_command(commands, root, bench, corner):
    """The one command that wrote ROOT/BENCH_CORNER."""
    out = f"--out {Path(root) / f'{bench}_{corner}'}"
    found = [command for command in commands
             if command.endswith(out) and f" {bench} " in command and f"--corner {corner} " in command]
    if len(found) != 1:
        raise DataError(f"{len(found)} commands name the run of {bench} at {corner}, expected 1")
    return found[0]


# A block's line in the cells file of a run: "* gm_cmfb, extracted by Magic" or "* gm_in".
BLOCK_LINE = re.compile(r"^\* (\w+)(?:, (.+))?$")


def netlist_sources(path):
    """Block name to 'extracted' or 'schematic', from the cells file that a run simulated."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DataError(f"{path}: not a cells file of a bench")

    sources = {}
    for number, line in enumerate(lines, start=1):
        if number == 1 or not line.startswith("* "):
            continue
        match = BLOCK_LINE.match(line)
        if not match:
            raise DataError(f"{path}:{number}: unexpected comment {line.strip()!r}")
        name, note = match.groups()
        if note is None:
            sources[name] = "schematic"
        elif note.startswith("extracted"):
            sources[name] = "extracted"
        else:
            raise DataError(f"{path}:{number}: unknown source {note!r} of {name}")
    if not sources:
        raise DataError(f"{path}: no blocks")
    return sources


def source_label(sources, blocks):
    """Short text naming what each of the given blocks was simulated from."""
    missing = [block for block in blocks if block not in sources]
    if missing:
        raise DataError(f"the run did not simulate {', '.join(missing)}")
    extracted = [block for block in blocks if sources[block] == "extracted"]
    if not extracted:
        return "transistors, every block from its schematic"
    if len(extracted) == len(blocks):
        return "transistors, every block extracted"
    return f"transistors, {', '.join(extracted)} extracted, other blocks from their schematics"


# AC SWEEPS

def code_responses(path):
    """Frequencies and differential gain in dB of each trim code, code 0 first."""
    try:
        return ac_post.read_sweeps(Path(path))
    except ac_post.MeasureError as error:
        raise DataError(str(error)) from None


def centre_frequencies(responses):
    """Peak frequency of each code, by the same parabola that the ac bench fits."""
    centres = []
    for code, (frequencies, gains_db) in enumerate(responses):
        try:
            centre, _ = ac_post.peak(frequencies, gains_db)
        except ac_post.MeasureError as error:
            raise DataError(f"code {code}: {error}") from None
        centres.append(centre)
    return centres


def trimmed_code(centres, target=TARGET_HZ):
    """Code whose centre lies nearest the target; the lower code wins a tie."""
    if not centres:
        raise DataError("no centre frequencies")
    if not all(math.isfinite(centre) and centre > 0 for centre in centres):
        raise DataError("centre frequencies must be positive")
    return min(range(len(centres)), key=lambda code: abs(centres[code] - target))


def error_pct(centre, target=TARGET_HZ):
    return 100 * abs(centre - target) / target


# WAKE-UP

def wake_traces(path):
    """Traces of the system run, its last PD fall and READY rise (s) and the bench's figures."""
    try:
        columns = system_measure.read_columns(path, system_measure.WAVE_COLUMNS)
        figures = system_measure.wake_figures(columns)
    except system_measure.MeasureError as error:
        raise DataError(f"{path}: {error}") from None

    # wake_figures has already found at least one PD fall on the same threshold.
    time = columns["time"]
    pd_fall = system_measure.crossings(time, columns["pd"], columns["vdd"][-1] / 2, "fall")[-1]
    return {
        "time": time,
        "vdd": columns["vdd"],
        "pd": columns["pd"],
        "ready": columns["ready"],
        "output": columns["outp"] - columns["outn"],
        "source": columns["srcp"] - columns["srcn"],
        "pd_fall": pd_fall,
        "ready_rise": pd_fall + figures["ready_us"] * 1e-6,
        "figures": figures,
    }
