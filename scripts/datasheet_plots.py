#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import datasheet_data as data  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (8, 5)
DPI = 100
SCRIPT = "scripts/datasheet_plots.py"

# Blocks of the ac and system benches, as their runs list them
FILTER_BLOCKS = ["bias_gen", "vcm_gen", "gm_in", "gm_q", "gm_cmfb", "trim_array", "out_buffer"]


def footnote(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, family="monospace", va="bottom")


def save(figure, path):
    # A palette of 256 colours keeps the many antialiased traces to a small file.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", SCRIPT)
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({Path(path).stat().st_size / 1024:.0f} kB)")


def source_of(folder):
    return data.source_label(data.netlist_sources(folder / "cells.spice"), FILTER_BLOCKS)


# RESPONSE OVER THE CODES

def plot_response(folder, command, path):
    responses = data.code_responses(folder / "ac_sweep.txt")
    centres = data.centre_frequencies(responses)
    best = data.trimmed_code(centres)

    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.get_cmap("viridis")
    for code, (frequencies, gains_db) in enumerate(responses):
        if code != best:
            axes.semilogx(frequencies, gains_db, color=colours(code / (data.CODES - 1)), lw=0.8)
    frequencies, gains_db = responses[best]
    axes.semilogx(frequencies, gains_db, color="black", lw=2,
                  label=f"code {best} (trimmed), f0 {centres[best] / 1e3:.3f} kHz")
    axes.axvline(data.TARGET_HZ, color="grey", ls="--", lw=0.8)

    mappable = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, data.CODES - 1))
    figure.colorbar(mappable, ax=axes, label="trim code")
    axes.xaxis.set_major_locator(FixedLocator([2e3, 5e3, 10e3, 20e3, 50e3]))
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value / 1e3:g}k"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB), source to load")
    axes.set_title("Response over the 32 trim codes at tt")
    axes.set_ylim(-6, 20)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower center", fontsize=8)
    figure.subplots_adjust(bottom=0.2)
    footnote(figure, [command, source_of(folder)])
    save(figure, path)
    print(f"response tt: code {best}, f0 {centres[best]:.1f} Hz, "
          f"f0_error_pct {data.error_pct(centres[best]):.4g}")


# CENTRE FREQUENCY AGAINST CODE

def plot_trim(folders, commands, path):
    figure, axes = plt.subplots(figsize=SIZE)
    band = data.TARGET_HZ * data.BAND_PCT / 100
    axes.axhspan(data.TARGET_HZ - band, data.TARGET_HZ + band, color="grey", alpha=0.25,
                 label=f"10 kHz ± {data.BAND_PCT} %")
    axes.axhline(data.TARGET_HZ, color="grey", lw=0.8)

    sources = set()
    for corner in CORNERS:
        centres = data.centre_frequencies(data.code_responses(folders[corner] / "ac_sweep.txt"))
        best = data.trimmed_code(centres)
        colour = CORNER_COLOURS[corner]
        axes.plot(range(data.CODES), centres, "o-", ms=3, lw=1, color=colour,
                  label=f"{corner}: code {best}, {data.error_pct(centres[best]):.2f} %")
        axes.plot([best], [centres[best]], "s", ms=9, mfc="none", mec=colour, mew=1.5)
        sources.add(source_of(folders[corner]))
        print(f"trim {corner}: code {best}, f0 {centres[best]:.1f} Hz, "
              f"f0_error_pct {data.error_pct(centres[best]):.4g}, "
              f"code 0 {centres[0]:.1f} Hz, code 31 {centres[-1]:.1f} Hz")
    if len(sources) != 1:
        raise data.DataError("the three corners were simulated from different netlists")

    axes.set_xlabel("trim code")
    axes.set_ylabel("centre frequency (Hz)")
    axes.set_title("Centre frequency against trim code (squares: trimmed code)")
    axes.set_xlim(-0.5, data.CODES - 0.5)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    figure.subplots_adjust(bottom=0.24)
    footnote(figure, [*commands, sources.pop()])
    save(figure, path)


# WAKE-UP

def plot_wake(folder, command, path):
    traces = data.wake_traces(folder / "wake.txt")
    time_ms = traces["time"] * 1e3
    pd_fall, ready = traces["pd_fall"] * 1e3, traces["ready_rise"] * 1e3
    figures = traces["figures"]

    figure, (logic, output) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                           gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(time_ms, traces["vdd"], color="grey", lw=1, label="VDD")
    logic.plot(time_ms, traces["pd"], color="tab:blue", lw=1, label="PD")
    logic.plot(time_ms, traces["ready"], color="tab:red", lw=1.5, label="READY")
    logic.set_ylabel("V")
    logic.legend(loc="center right", fontsize=8)
    logic.set_title(f"Wake-up at tt: READY {figures['ready_us']:.1f} us after PD falls")

    output.plot(time_ms, traces["output"], color="black", lw=0.6, label="OUTP - OUTN")
    for axes in (logic, output):
        axes.axvline(pd_fall, color="tab:blue", ls="--", lw=0.8)
        axes.axvline(ready, color="tab:red", ls="--", lw=0.8)
        axes.grid(True, lw=0.3)
    output.plot([], [], color="tab:blue", ls="--", lw=0.8, label="last PD fall")
    output.plot([], [], color="tab:red", ls="--", lw=0.8, label="READY rises")
    output.set_ylabel("differential output (V)")
    output.set_xlabel("time (ms)")
    output.legend(loc="upper left", fontsize=8)
    figure.subplots_adjust(bottom=0.2, hspace=0.15)
    footnote(figure, [command, f"{source_of(folder)}, sequencer RTL in d_cosim"])
    save(figure, path)
    print("wake tt: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of the runs, each under BENCH_CORNER")
    parser.add_argument("doc", help="folder for the plots")
    parser.add_argument("--command", action="append", default=[], help="command of one run")
    parser.add_argument("--whole-run", metavar="NAME",
                        help="RUNS is the folder of one whole signoff run, which NAME names in each plot")
    args = parser.parse_args(argv[1:])
    if args.whole_run and args.command:
        sys.exit("datasheet_plots: a whole run is named by --whole-run, not by commands")

    doc = Path(args.doc)
    whole = bool(args.whole_run)

    def command(bench, corner):
        if whole:
            return f"{args.whole_run}: {bench} at {corner}"
        return data.run_command(args.command, args.runs, bench, corner)

    try:
        ac = {corner: data.run_folder(args.runs, "ac", corner, whole) for corner in CORNERS}
        ac_commands = {corner: command("ac", corner) for corner in CORNERS}
        system = data.run_folder(args.runs, "system", "tt", whole)
        system_command = command("system", "tt")

        plot_response(ac["tt"], ac_commands["tt"], doc / "plot_response_tt.png")
        plot_trim(ac, [ac_commands[corner] for corner in CORNERS], doc / "plot_f0_trim.png")
        plot_wake(system, system_command, doc / "plot_wake_tt.png")
    except data.DataError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
