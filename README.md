# squelch-biquad

squelch-biquad is a hard macro for a SKY130 vibration-sensor interface chip. It is a fully differential gm-C band-pass channel centred at 10 kHz with 18 dB of gain and a Q of about 2, placed between the sensor's charge amplifier and the chip's ADC. A 5-bit capacitor trim sets the centre frequency, and a small sequencer on the 32.768 kHz clock wakes the channel from power-down in a fixed time and raises READY.

Gain and Q are ratios of one unit res_xhigh_po resistor. The degeneration is 2, 8 and 16 units for the input, loop and damping transconductors, and every tail current is scaled as 1/R, so the ratios hold over process and temperature. The trim moves only the capacitors, on both integrators with the same code, so it moves the centre frequency and leaves gain and Q alone.

```
 INP,INN --> gm_in --->(+)-- BP node --+--> gm_f --> LP node --+
 (50k/leg)            ^  ^  C1+trim    |            C2+trim    |
                      |  +-- gm_q <----+                       |
                      +----- gm_fb <---+-----------------------+
                                       +--> out_buffer x2 --> OUTP,OUTN (2 pF each)
 IREF --> bias_gen --> ntail, pcas     vcm_gen --> VCM      TRIM[4:0] --> trim_array x2
 CLK, PD --> squelch_seq --> bias_en, hold, READY
```

## Results

Figures from `signoff run signoff/squelch_biquad.toml` of 2026-12-25 on the schematic (SIGNOFF OPEN: every measured row met except the stretch row input_noise; what is open is listed in `signoff/pending`). Each row is judged at the corners its limit names; a dash is a corner that the row does not judge and the run did not simulate.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0_trimmed | at most 2 % | 0.40 | 1.32 | 0.45 | met |
| peak_gain | 16.5 to 19.5 dB | 17.59 | 17.57 | 17.59 | met |
| reject_half | at least 8 dB | 9.62 | 9.61 | 9.62 | met |
| reject_double | at least 8 dB | 9.62 | 9.61 | 9.62 | met |
| trim_step | at most 4 % | 2.97 | 2.99 | 2.96 | met |
| trim_span | at least 25 % | 32.05 | 32.15 | 31.89 | met |
| trim_keeps_gain | at most 0.3 dB | 0.010 | 0.037 | 0.018 | met |
| trim_keeps_q | at most 3 % | 0.39 | 0.67 | 0.51 | met |
| f0_trimmed_mismatch, worst of 16 samples | at most 2 % | 0.69 | - | - | met |
| peak_gain_mismatch, 3 sigma of 16 samples | 16.5 to 19.5 dB | 17.33 to 17.84 | - | - | met |
| reject_half_mismatch, 3 sigma of 16 samples | at least 8 dB | 9.51 | - | - | met |
| reject_double_mismatch, 3 sigma of 16 samples | at least 8 dB | 9.51 | - | - | met |
| hd3 | at most -40 dBc | -73.7 | -83.6 | -69.3 | met |
| input_noise (stretch) | at most 30 uVrms | 51.3 | 56.6 | 45.2 | missed |
| active_power | at most 150 uW | 36.2 | - | - | met |
| pd_current | at most 1 uA | 0.00096 (printed) | 0.00069 (printed) | 0.0065 | met in SPICE, see below |
| pd_no_float | at most 20 mV | 0.84 | 1.88 | 1.18 | met |
| ready_time | at most 1000 us | 803.1 | 803.1 | 803.1 | met |
| ready_cm | at most 10 mV | 0.0000 | 0.0003 | 0.0000 | met |
| ready_tone | at most 1 dB | 0.0007 | 0.0002 | 0.0007 | met |
| ready_low | at most 0.1 V | 0 | 0 | 0 | met |
| function_typical, function (tone gain after READY) | 16.5 to 19.5 dB | 17.61 | 17.55 | 17.62 | met |
| buffer_stability | at least 60 deg | 68.6 | 70.5 | 67.5 | met |
| cmfb_stability (BP loop, LP loop) | at least 45 deg | 76.8, 89.0 | 77.6, 89.1 | 76.1, 88.9 | met |
| bias_startup | at most 5 % | 0.43 | 0.81 | 0.37 | met |
| model_agreement, temp_drift (stretch) | | | | | not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route, flow_derate | | | | | not built |

Unlocked figures of the same run: `headroom_mv` is 56.1 (tt), 20.8 (ss_cold) and 61.8 mV (ff_hot) in the ac bench and at least 46.4 mV over the 16 mismatch samples at tt; `lp_offset_mv` is 22.2 mV and `bp_offset_mv` 8.3 mV at 1 sigma over those samples.

pd_current: the kit's cell netlists carry no junction areas, so the SPICE figure leaves out the gate-level sequencer's junction leakage. The kit's Liberty gives 0.28 uA of leakage for its 50 cells at ff_100C_1v95, which still meets the row.

## Drawn core

gm_cmfb, the loop transconductor with its CMFB, is the drawn cell. `layout/gm_cmfb.py` draws it with klayout.db from the sizes in `cells/netlists.py` (the `GM_CMFB` entry), so a resize moves the schematic and the layout together. The devices sit in rows of unit devices: the degeneration units with their sp and sn halves interleaved, the input pair as a common-centroid ABBA of half-width fingers, the tail and load units interleaved, and shorted dummies at the ends of the matched rows. Metal 1 stubs take every terminal to a metal 2 track in the channel above its row, and metal 3 trunks on the left join the channels and carry the port labels. Only vss taps the substrate.

![gm_cmfb layout](doc/gm_cmfb_layout.png)

The layout is checked by `signoff run signoff/gm_cmfb.toml`, whose one row is the phase margin of the common-mode loop with the extracted gm_cmfb placed as gm_fb on the BP node (`benches/gm_cmfb_loop.sp`). The main configuration simulates the extracted cell in both integrators. Figures of 2026-12-25:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | | |
| LVS (netgen) | 54 devices and 14 ports match | | |
| area | 13297 um² | | |
| wiring capacitance | 645.4 fF | | |
| cmfb_stability_drawn (at least 45 deg) | 76.0 | 76.9 | 75.3 |

The row stands in `signoff/pending`, because the other cells of its bench have no layout and signoff therefore counts it as met on the schematic only.

With the extracted gm_cmfb in both integrators, `signoff sim` of the main configuration gave these figures (one run a corner, no mismatch):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0_error_pct | 0.014 | 1.06 | 0.19 |
| peak_gain_db | 17.54 | 17.51 | 17.55 |
| atten_half_db | 9.57 | 9.55 | 9.58 |
| headroom_mv | 56.1 | 20.8 | 61.8 |
| cmfb_loop phase_margin_deg, BP and LP | 76.1, 88.9 | 77.0, 88.9 | 75.4, 88.8 |

The extracted devices carry no schematic names. The ac and hd3 benches therefore take the Vds of the drawn cells' devices from their nodes and the Vdsat from the same unit in gm_in, which runs at the same current density, and they leave the CMFB sense pairs and mirror out of `headroom_mv`. The operating-point hints name no node inside a drawn device.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, DC coupled, common mode 0.55 VDD ± 0.1 V. Never switched, so in power-down they draw only junction and gate leakage |
| IREF | in | 1 uA sunk into the macro through an NMOS diode, which keeps conducting in power-down |
| CLK | in | 32.768 kHz, full swing |
| TRIM[4:0] | in | binary code, code 0 is the highest centre frequency. It must be static from the fall of PD until PD rises again, because the sequencer does not restart its count when TRIM changes |
| PD | in | power-down, active high, asynchronous to CLK. It must be high while VDD ramps, because it is the sequencer's only reset |
| OUTP, OUTN | out | differential output at 0.55 VDD into 2 pF on each leg, pulled to VSS in power-down |
| READY | out | high once the wake-up sequence has finished, low while PD is high |

READY rises 26 clock periods after the first clock edge that follows the fall of PD (2 synchroniser periods, 8 of bias with the integrators held, 16 of settling).

## Using it

On a fresh machine with the tools listed below:

```
make demo     # the whole circuit at typical, with the sequencer, prints its figures
make check    # what CI runs: build, measurement tests, signoff run on every configuration
make test     # the test command: the tests of the measurement code alone
make sim BENCH=ac CORNER=ss_cold   # one bench at one corner while designing
make layout   # build/layout/gm_cmfb.gds from layout/gm_cmfb.py
make layout-png   # doc/gm_cmfb_layout.png from the built GDS
make mismatch-ss  # 16 mismatch samples of the ac and hd3 benches at ss_cold, tabulated in doc/mismatch_ss.rst
make crossings  # each block's shortest bench at the crossings, table in doc/crossings.rst
make nodeset    # rewrite the operating-point hints after a change of the cells
```

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator 5, Yosys with `read_slang`, Icarus Verilog, g++, make and Python 3 with numpy and pytest, KLayout (its Python module in the interpreter named by `$PYTHON_EXE`), and Magic and netgen for signoff's layout checks. The kit is sky130A under `$PDK_ROOT`.

signoff is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file (bias_gen, vcm_gen, gm_in, gm_q, gm_cmfb, trim_array, out_buffer). The transconductors and the trim array are typed out by `cells/netlists.py` |
| `spice/` | the levels above, biquad and squelch_core, included by the benches |
| `benches/` | ngspice decks, the system command bench and the measurement scripts |
| `rtl/`, `tb/`, `flow/` | the sequencer, its testbench and its synthesis to kit cells |
| `layout/` | the layout script of gm_cmfb and the script that draws its picture |
| `signoff/` | the signoff configurations (the whole macro, and the drawn gm_cmfb), the locked rows and the pending list |
| `crossings/` | the configuration of `make crossings`, which adds the passive corners against the transistor corners. It stays out of `signoff/`, which CI runs whole |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |
