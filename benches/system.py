#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import res_tc
import run_deck
import system_measure as measure
from run_deck import BenchError, row_parameters

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build/seq/squelch_seq_cosim.so"
CODES = 32

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

# ngspice keeps going after many of these, so the log is searched as well as the exit code.
FAILURES = re.compile(r"error|transient op failed|timestep too small|singular matrix|"
                      r"simulation\(s\) aborted|gmin stepping failed|source stepping failed",
                      re.IGNORECASE)

# The core's code lines are core_trim0 to core_trim4 and core_band. The trim search drives
# them from sources, and the wake-up runs from the sequencer's registers.
FIXTURE = """\
.include {header}
.include {netlist}
.include {root}/spice/biquad.spice
.include {core}
.include {root}/benches/converge.inc

.param vin_shift={vin_shift}
.param vcm_in={{0.55*vdd+vin_shift}}

vss vss 0 0
iref vdd iref 1u
rsp srcp inp 50k
rsn srcn inn 50k
cop outp 0 2p
con outn 0 2p
xcore vdd vss inp inn iref outp outn core_trim0 core_trim1 core_trim2 core_trim3 core_trim4
+ core_band bias_en hold_in ready_in ready squelch_core
"""

CODE_SOURCES = """\
vt0 {prefix}trim0 0 {{vdd*(floor(code/1)-2*floor(code/2))}}
vt1 {prefix}trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vt2 {prefix}trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vt3 {prefix}trim3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
vt4 {prefix}trim4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
vband {prefix}band 0 {{band*vdd}}
"""

SEARCH_DECK = """squelch-biquad system: trim search on the core
{fixture}
.param code=0
.param band={band}
{sources}
vdd vdd 0 {{vdd}}
vsp srcp 0 dc {{vcm_in}} ac 0.5
vsn srcn 0 dc {{vcm_in}} ac 0.5 180
vbias bias_en 0 {{vdd}}
vhold hold_in 0 0
vready ready_in 0 {{vdd}}

.control
set wr_singlescale
set wr_vecnames
save outp outn
{sweeps}
.endc
.end
"""

# The TRIM and BAND pins and PD enter the sequencer, whose registers drive the core.
SEQUENCER = """\
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
* Verilator is two-state and starts every output at 0, so an unknown output is driven low.
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=5n t_fall=5n)
.model sequencer d_cosim simulation="{cosim}"
ain [clk pd trim4 trim3 trim2 trim1 trim0 band]
+ [clk_d pd_d trim4_d trim3_d trim2_d trim1_d trim0_d band_d] logic_in
aseq [clk_d pd_d trim4_d trim3_d trim2_d trim1_d trim0_d band_d]
+ [bias_en_d hold_d ready_d core_trim4_d core_trim3_d core_trim2_d core_trim1_d core_trim0_d
+ core_band_d] sequencer
aout [bias_en_d hold_d ready_d core_trim4_d core_trim3_d core_trim2_d core_trim1_d core_trim0_d
+ core_band_d]
+ [bias_en hold_in ready_in core_trim4 core_trim3 core_trim2 core_trim1 core_trim0 core_band]
+ logic_out
""".format(cosim=COSIM)

# PD falls at 100 us, pulses high from 250 to 280 us in the bias phase, and READY is due near
# 1.08 ms. The clock starts once VDD has ramped, so no edge meets a half-powered sequencer.
# The run starts from every node at 0 V (uic), as the unpowered macro does. Steps of up to 1 us,
# 100 a period of the 10 kHz tone, moved no figure at tt by more than 0.001 dB or 0.001 mV from
# steps of 0.5 us, and take half as many steps.
WAKE_DECK = """squelch-biquad system: wake-up with the sequencer
{fixture}
.param code={code}
.param band={band}
.param tclk={{1/32768}}
{sources}
vdd vdd 0 pwl(0 0 10u {{vdd}})
vpd pd 0 pwl(0 0 10u {{vdd}} 100u {{vdd}} 100.005u 0 250u 0 250.005u {{vdd}} 280u {{vdd}} 280.005u 0)
vclk clk 0 pulse(0 {{vdd}} 15u 5n 5n {{tclk/2-5n}} {{tclk}})
vsp srcp 0 sin({{vcm_in}} 12.5m {tone_hz})
vsn srcn 0 sin({{vcm_in}} -12.5m {tone_hz})

* SEQUENCER
{sequencer}
.control
set wr_singlescale
set wr_vecnames
save vdd pd ready outp outn srcp srcn
tran 1u 2.2m 0 1u uic
wrdata wake.txt v(vdd) v(pd) v(ready) v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
"""

# BAND CHANGE TIMES
# PD falls at 30 us, and READY is due at the 27th clock edge after it. The pins move half a
# period after a clock edge, together with the tone, which steps to the new band's centre with
# its phase kept. The first change comes one edge after READY, and the second once the new band
# has run 0.5 ms after its own READY and one more tone period. READY is due 18.5 periods after
# each change, and the run ends 20 us after the last window. Steps of up to 1 us (100 a period
# of the 10 kHz tone) keep the 3.4 ms run near 2.5 minutes, and every figure compares two
# windows of the same run. The band parameter is the starting band only, and the run starts
# from 0 V.
CLOCK_START = 15e-6
CLOCK_PERIOD = 1 / 32768
FIRST_CHANGE_EDGE = 28
SECOND_CHANGE_EDGE = 70
READY_AFTER_CHANGE = 18.5

BAND_CHANGE_DECK = """squelch-biquad system: BAND changes while running
{fixture}
.param band={start_band}
.param tclk={{1/32768}}
.param ta={first_change}
.param tb={second_change}
.param fa={first_hz}
.param fb={second_hz}
{pins}
vdd vdd 0 pwl(0 0 10u {{vdd}})
vpd pd 0 pwl(0 0 10u {{vdd}} 30u {{vdd}} 30.005u 0)
vclk clk 0 pulse(0 {{vdd}} {clock_start} 5n 5n {{tclk/2-5n}} {{tclk}})
bphase phase 0 v = {{time < ta ? fa*time : (time < tb ? fa*ta + fb*(time-ta) : fa*ta + fb*(tb-ta) + fa*(time-tb))}}
bsp srcp 0 v = {{vcm_in + 12.5m*sin(2*pi*v(phase))}}
bsn srcn 0 v = {{vcm_in - 12.5m*sin(2*pi*v(phase))}}

* SEQUENCER
{sequencer}
.control
set wr_singlescale
set wr_vecnames
save vdd pd band ready outp outn srcp srcn
tran 1u {end} 0 1u uic
wrdata band_change.txt v(vdd) v(pd) v(band) v(ready) v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
"""


def sweeps(band, codes):
    start, stop = 2e3 / (1 + band), 50e3 / (1 + band)
    return "\n".join(
        f"alterparam code = {code}\nreset\nac dec 200 {start:g} {stop:g}\n"
        f"let gain = mag(v(outp) - v(outn))\nwrdata trim_band{band}_{code}.txt gain\ndestroy"
        for code in codes)


class SimulationError(Exception):
    pass


def run_ngspice(workdir, name, text):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    bad = [line for line in text.splitlines() if FAILURES.search(line)]
    # A transient operating point is trusted only at the 5 ms that converge.inc sets.
    if "Transient op started" in text and "operating-point fallback armed: 5 ms transient" not in text:
        bad.append("transient operating point of default length")
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}), see {log}")


def trim_search(workdir, fixture, band, codes=range(CODES)):
    def deck(batch):
        return SEARCH_DECK.format(fixture=fixture, band=band, sweeps=sweeps(band, batch),
                                  sources=CODE_SOURCES.format(prefix="core_"))

    # The AC sweeps start from the end of the same circuit's own wake at code 0.
    hints = run_deck.wake_up(workdir, deck([]), band, f"wake_band{band}")
    runs = []

    def sweep(batch):
        runs.append(batch)
        title, rest = deck(batch).split("\n", 1)
        run_ngspice(workdir, f"trim_band{band}_step{len(runs)}", f"{title}\n.include {hints}\n{rest}")
        peaks = {}
        for code in batch:
            result = measure.read_columns(workdir / f"trim_band{band}_{code}.txt", ["gain"])
            peaks[code] = measure.peak_frequency(result["frequency"], result["gain"])
        return peaks

    code, peaks = measure.search_codes(sweep, codes, measure.band_hz(band))
    if code in (min(codes), max(codes)) and code not in (0, CODES - 1):
        raise measure.MeasureError(f"band {band}: best code {code} lies at the edge of the "
                                   f"codes searched ({min(codes)} to {max(codes)})")
    print(f"band {band}: trim code {code}, peak at {peaks[code] / 1e3:.3f} kHz, "
          f"{len(peaks)} codes swept in {len(runs)} runs", file=sys.stderr)
    return code


def read_band(parameters):
    band = float(parameters.get("band", 0))
    if band not in (0, 1):
        raise BenchError(f"band {parameters['band']} is neither 0 nor 1")
    return int(band)


def wake_up(workdir, fixture, band):
    code = trim_search(workdir, fixture, band)
    deck = WAKE_DECK.format(fixture=fixture, code=code, band=band, tone_hz=measure.band_hz(band),
                            sources=CODE_SOURCES.format(prefix=""), sequencer=SEQUENCER)
    run_ngspice(workdir, "wake", deck)
    waves = measure.read_columns(workdir / "wake.txt", measure.WAVE_COLUMNS)
    return measure.wake_figures(waves, tone_hz=measure.band_hz(band)), measure.FIGURES


def pin_sources(codes, bands, changes):
    """PWL sources of the TRIM and BAND pins, which step to the second code and band and back."""
    first, second = changes
    lines = []
    for name, levels in [(f"trim{bit}", [(code >> bit) & 1 for code in codes]) for bit in range(5)] + \
            [("band", list(bands))]:
        a, b = levels
        points = [(0, a), (first, a), (first + 5e-9, b), (second, b), (second + 5e-9, a)]
        text = " ".join(f"{time:.9g} {{vdd*{level}}}" for time, level in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return "\n".join(lines)


def band_change(workdir, fixture, start_band):
    # The second band's f0 lands within about 1% of the first band's at the same code, so its
    # search covers only the first band's code and three codes either side.
    bands = (start_band, 1 - start_band)
    first_code = trim_search(workdir, fixture, bands[0])
    nearby = range(max(first_code - 3, 0), min(first_code + 3, CODES - 1) + 1)
    codes = [first_code, trim_search(workdir, fixture, bands[1], nearby)]
    changes = [CLOCK_START + (edge + 0.5) * CLOCK_PERIOD
               for edge in (FIRST_CHANGE_EDGE, SECOND_CHANGE_EDGE)]
    end = (changes[1] + READY_AFTER_CHANGE * CLOCK_PERIOD + measure.SETTLED_DELAY
           + 1 / measure.band_hz(start_band) + 20e-6)
    deck = BAND_CHANGE_DECK.format(
        fixture=fixture, sequencer=SEQUENCER, pins=pin_sources(codes, bands, changes),
        start_band=start_band, clock_start=CLOCK_START, end=f"{end:.6g}", first_change=changes[0],
        second_change=changes[1], first_hz=measure.band_hz(bands[0]),
        second_hz=measure.band_hz(bands[1]))
    run_ngspice(workdir, "band_change", deck)
    waves = measure.read_columns(workdir / "band_change.txt", measure.BAND_CHANGE_COLUMNS)
    return measure.band_change_figures(waves), measure.BAND_CHANGE_FIGURES


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", default="spice/squelch_core.spice")
    parser.add_argument("--band-change", action="store_true",
                        help="change BAND both ways while running, starting in the row's band")
    args = parser.parse_args()

    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        source = os.environ["SIGNOFF_NETLIST"]
        sheet, temp = os.environ["SIGNOFF_RES"], os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        sys.exit(f"system: {missing.args[0]} is not set, so the bench must run under signoff")
    try:
        parameters = row_parameters()
        band = read_band(parameters)
    except BenchError as error:
        sys.exit(f"system: {error}")
    core = (ROOT / args.core).resolve()
    for needed, hint in ((core, "the core netlist"), (COSIM, "run make seq-cosim first")):
        if not needed.is_file():
            sys.exit(f"system: {needed} is missing ({hint})")

    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)

    # RESISTOR COEFFICIENT
    # The trim search and the transient share one copy of the cells with every res_xhigh_po
    # body scaled, so the code is chosen and judged on the same resistors.
    netlist = workdir / "cells_tc.spice"
    try:
        scale, count = res_tc.restore(source, netlist, sheet, temp)
    except (OSError, ValueError, res_tc.NetlistError) as error:
        sys.exit(f"system: {source}: {error}")
    print(f"res_xhigh_po lengths scaled by {scale:.6f} for {float(temp):g} C ({sheet} sheet): "
          f"{count} bodies in {netlist.name}, used by the trim search and the transient",
          file=sys.stderr)
    fixture = FIXTURE.format(header=header, netlist=netlist, root=ROOT, core=core,
                             vin_shift=parameters.get("vin_shift", 0))

    try:
        if args.band_change:
            figures, names = band_change(workdir, fixture, band)
        else:
            figures, names = wake_up(workdir, fixture, band)
    except (SimulationError, BenchError, measure.MeasureError) as error:
        sys.exit(f"system: {error}")

    print(f"res_tc_factor = {scale:.6f}")
    print(measure.format_figures(figures, names))


if __name__ == "__main__":
    main()
