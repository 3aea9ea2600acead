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

Every figure below is from the schematic (no block is drawn yet), from the run named in the last column. `make check` runs them all.

RESULTS_TABLE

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
make sim BENCH=ac CORNER=ss_cold   # one bench at one corner while designing
```

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator 5, Yosys with `read_slang`, Icarus Verilog, g++, make and Python 3 with numpy and pytest. The kit is sky130A under `$PDK_ROOT`.

signoff is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file (bias_gen, vcm_gen, gm_in, gm_q, gm_cmfb, trim_array, out_buffer). The transconductors and the trim array are typed out by `cells/netlists.py` |
| `spice/` | the levels above, biquad and squelch_core, included by the benches |
| `benches/` | ngspice decks, the system command bench and the measurement scripts |
| `rtl/`, `tb/`, `flow/` | the sequencer, its testbench and its synthesis to kit cells |
| `signoff/` | the signoff configuration, the locked rows and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |
