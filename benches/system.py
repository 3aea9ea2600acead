#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import res_tc
import system_measure as measure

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

FIXTURE = """\
.include {header}
.include {netlist}
.include {root}/spice/biquad.spice
.include {core}
.include {root}/benches/nodeset.inc
.include {root}/benches/converge.inc

.param vcm_in={{0.55*vdd}}
.param band=0

vss vss 0 0
iref vdd iref 1u
rsp srcp inp 50k
rsn srcn inn 50k
cop outp 0 2p
con outn 0 2p
vt0 trim0 0 {{vdd*(floor(code/1)-2*floor(code/2))}}
vt1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vt2 trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vt3 trim3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
vt4 trim4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
vband band 0 {{band*vdd}}
xcore vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready
+ squelch_core
"""

SEARCH_DECK = """squelch-biquad system: trim search on the core
{fixture}
.param code=0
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

# PD falls at 100 us, pulses high from 250 to 280 us in the bias phase, and READY is due near
# 1.08 ms. The clock starts once VDD has ramped, so no edge meets a half-powered sequencer.
# The run starts from every node at 0 V (uic), as the unpowered macro does, because the
# operating-point hints hold for a powered core.
WAKE_DECK = """squelch-biquad system: wake-up with the sequencer
{fixture}
.param code={code}
.param tclk={{1/32768}}
vdd vdd 0 pwl(0 0 10u {{vdd}})
vpd pd 0 pwl(0 0 10u {{vdd}} 100u {{vdd}} 100.005u 0 250u 0 250.005u {{vdd}} 280u {{vdd}} 280.005u 0)
vclk clk 0 pulse(0 {{vdd}} 15u 5n 5n {{tclk/2-5n}} {{tclk}})
vsp srcp 0 sin({{vcm_in}} 12.5m 10k)
vsn srcn 0 sin({{vcm_in}} -12.5m 10k)

* SEQUENCER
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
* Verilator is two-state and starts every output at 0, so an unknown output is driven low.
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=5n t_fall=5n)
.model sequencer d_cosim simulation="{cosim}"
ain [clk pd] [clk_d pd_d] logic_in
aseq [clk_d pd_d] [bias_en_d hold_d ready_d] sequencer
aout [bias_en_d hold_d ready_d] [bias_en hold_in ready_in] logic_out

.control
set wr_singlescale
set wr_vecnames
save vdd pd ready outp outn srcp srcn
tran 0.5u 2.2m 0 0.5u uic
wrdata wake.txt v(vdd) v(pd) v(ready) v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
"""


SWEEPS = "\n".join(
    f"alterparam code = {code}\nreset\nac dec 200 2k 50k\n"
    f"let gain = mag(v(outp) - v(outn))\nwrdata trim_{code}.txt gain\ndestroy"
    for code in range(CODES))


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


def trim_search(workdir, fixture):
    run_ngspice(workdir, "trim", SEARCH_DECK.format(fixture=fixture, sweeps=SWEEPS))
    peaks = {}
    for code in range(CODES):
        sweep = measure.read_columns(workdir / f"trim_{code}.txt", ["gain"])
        peaks[code] = measure.peak_frequency(sweep["frequency"], sweep["gain"])
    return measure.best_code(peaks), peaks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", default="spice/squelch_core.spice")
    args = parser.parse_args()

    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        source = os.environ["SIGNOFF_NETLIST"]
        sheet, temp = os.environ["SIGNOFF_RES"], os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        sys.exit(f"system: {missing.args[0]} is not set, so the bench must run under signoff")
    core = (ROOT / args.core).resolve()
    for needed, hint in ((core, "the core netlist"), (COSIM, "run make seq-cosim first")):
        if not needed.is_file():
            sys.exit(f"system: {needed} is missing ({hint})")

    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)

    # RESISTOR COEFFICIENT
    # The trim search and the wake-up run share one copy of the cells with every res_xhigh_po
    # body scaled, so the code is chosen and judged on the same resistors.
    netlist = workdir / "cells_tc.spice"
    try:
        scale, count = res_tc.restore(source, netlist, sheet, temp)
    except (OSError, ValueError, res_tc.NetlistError) as error:
        sys.exit(f"system: {source}: {error}")
    print(f"res_xhigh_po lengths scaled by {scale:.6f} for {float(temp):g} C ({sheet} sheet): "
          f"{count} bodies in {netlist.name}, used by the trim search and the wake-up run",
          file=sys.stderr)
    fixture = FIXTURE.format(header=header, netlist=netlist, root=ROOT, core=core)

    try:
        code, peaks = trim_search(workdir, fixture)
        print(f"trim code {code}, peak at {peaks[code] / 1e3:.3f} kHz", file=sys.stderr)
        run_ngspice(workdir, "wake", WAKE_DECK.format(fixture=fixture, code=code, cosim=COSIM))
        waves = measure.read_columns(workdir / "wake.txt", measure.WAVE_COLUMNS)
        figures = measure.wake_figures(waves)
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"system: {error}")

    print(f"res_tc_factor = {scale:.6f}")
    print(measure.format_figures(figures))


if __name__ == "__main__":
    main()
