import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import ac_post

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl/squelch_model.sv"
SWEEP = ROOT / "model/model_sweep.sv"
CODES = 32
STEP_S = 1e-6
IMPULSE_V = 1e-3
RESPONSE_STEPS = 4096
SPECTRUM_POINTS = 1 << 18
SEARCH_SPAN_HZ = ((2e3, 50e3), (1e3, 25e3))  # band 0, band 1
TARGET_HZ = (10e3, 5e3)
NAME = re.compile(r"^[a-z]\w*$")


class RunError(Exception):
    pass


@dataclass
class ParameterSet:
    name: str                  # names the instance and its output file
    f0: list                   # Hz at each code
    gain: float
    q: float
    a3: float
    band: int = 0


@dataclass
class Response:
    f0: float                  # Hz
    gain_db: float
    q: float


# PARAMETER FILE

def real(value):
    if not math.isfinite(value):
        raise RunError(f"parameter {value} is not finite")
    return f"{value:.9e}"


def parameter_file(sets, source):
    """SystemVerilog top that runs model_sweep once for each parameter set."""
    if not sets:
        raise RunError("no parameter set")
    lines = [f"// Written by model/model.py from {source}.", "module model_sets;"]
    for item in sets:
        if not NAME.match(item.name) or len(item.f0) != CODES:
            raise RunError(f"parameter set {item.name!r} needs a plain name and {CODES} centre frequencies")
        if item.band not in (0, 1):
            raise RunError(f"parameter set {item.name!r} is in band {item.band!r}, not 0 or 1")
        table = ", ".join(real(value) for value in item.f0)
        lines.append(f"  model_sweep #(.NAME(\"{item.name}\"), .BAND(1'b{item.band}), .F0('{{{table}}}), "
                     f".GAIN({real(item.gain)}), .Q({real(item.q)}), .A3({real(item.a3)}), .STEP({real(STEP_S)}), "
                     f".IMPULSE({real(IMPULSE_V)}), .STEPS({RESPONSE_STEPS})) {item.name} ();")
    done = " && ".join(f"{item.name}.done" for item in sets)
    lines += ["", "  initial begin", f"    wait ({done});", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


# VERILATOR

def run_logged(command, folder, log_name):
    log = folder / log_name
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise RunError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return log


def build(folder, parameters, top="model_sets", sources=(SWEEP, MODEL)):
    """Compile the model and its bench on one thread, without -march=native."""
    folder = Path(folder)
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", top,
               "-Mdir", str(folder / "model_obj"), "-o", top, str(parameters), *map(str, sources)]
    run_logged(command, folder, "verilator.log")
    binary = folder / "model_obj" / top
    if not binary.is_file():
        raise RunError(f"{binary}: not built")
    return binary


def simulate(binary, folder, arguments=()):
    run_logged([str(binary), *arguments], Path(folder), "model_run.log")


# IMPULSE RESPONSES

def read_responses(path, steps=RESPONSE_STEPS):
    """Samples of each code's impulse response, as a (code, step) array."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    codes, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            codes.append(int(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise RunError(f"{path}:{number}: expected a code and a value: {line.strip()!r}") from None
    expected = np.repeat(np.arange(CODES), steps)
    if len(codes) != len(expected) or np.any(np.array(codes) != expected):
        raise RunError(f"{path}: expected {steps} samples of each of {CODES} codes in order")
    data = np.array(values).reshape(CODES, steps)
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: the model's output holds nan or inf")
    return data


def analyse(samples, step=STEP_S, impulse=IMPULSE_V, span=SEARCH_SPAN_HZ[0]):
    """Peak frequency, peak gain and Q of a response to one step of impulse volts."""
    samples = np.asarray(samples, float)
    if np.max(np.abs(samples[-len(samples) // 16:])) > 1e-6 * np.max(np.abs(samples)):
        raise RunError("the impulse response has not died away by the end of the record")
    spectrum = np.abs(np.fft.rfft(samples, SPECTRUM_POINTS)) / impulse
    frequency = np.fft.rfftfreq(SPECTRUM_POINTS, step)
    inside = (frequency >= span[0]) & (frequency <= span[1])
    if not np.any(spectrum[inside] > 0):
        raise RunError("the model gives no response")
    grid = list(frequency[inside])
    gain_db = list(20 * np.log10(np.maximum(spectrum[inside], 1e-300)))
    try:
        centre, peak_db = ac_post.peak(grid, gain_db)
        quality = ac_post.quality(grid, gain_db, centre, peak_db)
    except ac_post.MeasureError as error:
        raise RunError(str(error)) from None
    return Response(f0=centre, gain_db=peak_db, q=quality)


def nearest_code(responses, target=TARGET_HZ[0]):
    return min(range(len(responses)), key=lambda code: abs(responses[code].f0 - target))
