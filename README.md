# squelch-biquad

squelch-biquad is a hard macro for a SKY130 vibration-sensor interface chip. It is a fully differential gm-C band-pass channel centred at 10 kHz with 18 dB of gain and a Q of about 2, placed between the sensor's charge amplifier and the chip's ADC. A 5-bit capacitor trim sets the centre frequency, a BAND input moves the whole channel to a second band at 5 kHz with the same gain and Q, and a small sequencer on the 32.768 kHz clock wakes the channel from power-down in a fixed time and raises READY.

Gain and Q are ratios of one unit res_xhigh_po resistor. The degeneration is 2, 8 and 18 units for the input, loop and damping transconductors. The damping pair's 18 units, where the ideal ratio is 16, take back the damping that the integrating nodes' output conductance adds, for a Q of 2. Every tail current is scaled as 1/R (gm_q's as 1/16 R_u, since 18 units have no whole-unit tail), so the ratios hold over process and temperature. The trim moves only the capacitors, on both integrators with the same code, so it moves the centre frequency and leaves gain and Q alone. Band 1 doubles every signal transconductor's degeneration by a switched segment and halves its tail current, so every ratio holds and the centre frequency halves on the same capacitors.

```
 INP,INN --> gm_in --->(+)-- BP node --+--> gm_f --> LP node --+
 (50k/leg)            ^  ^  C1+trim    |            C2+trim    |
                      |  +-- gm_q <----+                       |
                      +----- gm_fb <---+-----------------------+
                                       +--> out_buffer x2 --> OUTP,OUTN (2 pF each)
 IREF --> bias_gen --> ntail, pcas     vcm_gen --> VCM      trim[4:0] --> trim_array x2
 CLK, PD, TRIM[4:0], BAND --> squelch_seq --> bias_en, hold, READY, trim[4:0], band
```

The datasheet (`doc/datasheet.rst`) gives the ports, the operating conditions, every row with the run that made it, the limits of the simulation, and plots of the response, the trim and the wake-up from `make datasheet-plots`.

## Results

Figures from `.ci/run` of 2026-12-27 at commit f55d92c on a clean clone of main beside the shared folder, with an empty HOME, which ran `make demo` first and then the nine configurations whole by `signoff run`, four at a time, in 1336 s in all. All nine end SIGNOFF PASS, signoff's lock check among them: every binding row is met at every corner it names, in both bands and at both ends of the input common mode, and what stands open is in `signoff/pending`. Of the stretch rows, input_noise is met in both bands (29.44 uVrms at ss_cold in band 1, against at most 30), and temp_drift is missed (6.05 % against at most 5, see Temperature drift in the design notes). The table is written from that run's reports by `make results-table`.

Every figure of the analog rows comes from transistors, except model_agreement and temp_drift, which come from the model (model_agreement compares it with the transistors). gm_cmfb (gm_fb and gm_f), gm_in, gm_q and both trim arrays are simulated from their extracted layouts, and bias_gen, vcm_gen and the output buffers from their schematics with estimated wire loads, so signoff reports the whole circuit as "schematic". The last eight rows are the drawn blocks' and the drawn macro's own, each judged on its extracted layout in its own configuration. Figures with two values name the case of each: the band-pass (BP) and low-pass (LP) loops, and power-down entered from operation and from power-up. bias_gen_startup_drawn gives band 0 and then band 1. The logic rows run the sequencer's RTL, its gate-level netlist and its routed block ("configured"). The benches that pick or judge the trim code (ac, hd3, noise, system, model) restore the temperature coefficient of res_xhigh_po, which ngspice drops, by scaling each body's effective length in their own copy of the netlist by the res_xhigh_po_0p35 card's coefficient (see Limits of the simulation in the datasheet). Each row is judged at the corners its limit names. The band-1 columns hold the rows of the project's own that repeat a band-0 row in band 1 (band1_f0_trimmed beside f0_trimmed, band1_function beside function, band1_cmfb_stability beside cmfb_stability, and so on). band_change and its two companions change the band both ways in one run, and the input_low and input_high rows repeat the ac and hd3 rows with the input 0.1 V below 0.55 VDD at ss_cold and 0.1 V above it at ff_hot. A dash is a corner that the row does not judge and the run did not simulate.

<!-- results table: written by scripts/results_table.py -->

| Row | Limit | Unit | tt | ss_cold | ff_hot | band 1 tt | band 1 ss_cold | band 1 ff_hot | Netlist | Status (signoff) |
|---|---|---|---|---|---|---|---|---|---|---|
| f0_trimmed | at most 2 | % | 0.57 | 0.33 | 0.48 | 0.45 | 0.68 | 0.12 | schematic | met on the schematic; band 1 met on the schematic |
| peak_gain | 16.5 to 19.5 | dB | 18.07 | 17.91 | 18.14 | 18.11 | 18.01 | 18.15 | schematic | met on the schematic; band 1 met on the schematic |
| reject_half | at least 8 | dB | 10.06 | 10.00 | 10.07 | 10.11 | 10.08 | 10.10 | schematic | met on the schematic; band 1 met on the schematic |
| reject_double | at least 8 | dB | 10.06 | 10.00 | 10.07 | 10.11 | 10.08 | 10.10 | schematic | met on the schematic; band 1 met on the schematic |
| trim_step | at most 4 | % | 3.67 | 3.70 | 3.62 | 3.67 | 3.70 | 3.63 | schematic | met on the schematic; band 1 met on the schematic |
| trim_span | at least 25 | % | 36.49 | 36.77 | 36.11 | - | - | - | schematic | met on the schematic |
| trim_keeps_gain | at most 0.3 | dB | 0.17 | 0.14 | 0.16 | - | - | - | schematic | met on the schematic |
| trim_keeps_q | at most 3 | % | 0.41 | 0.26 | 0.14 | - | - | - | schematic | met on the schematic |
| f0_trimmed_mismatch | at most 2 | % | 0.11 to 1.06 (16 samples) | - | - | - | - | - | schematic | met on the schematic |
| peak_gain_mismatch | 16.5 to 19.5 | dB | 17.77 to 18.35 (3 sigma of 16) | - | - | - | - | - | schematic | met on the schematic |
| reject_half_mismatch | at least 8 | dB | 9.93 to 10.19 (3 sigma of 16) | - | - | - | - | - | schematic | met on the schematic |
| reject_double_mismatch | at least 8 | dB | 9.93 to 10.19 (3 sigma of 16) | - | - | - | - | - | schematic | met on the schematic |
| hd3 | at most -40 | dBc | -73.1 | -80.4 | -68.2 | -73.6 | -79.9 | -68.5 | schematic | met on the schematic; band 1 met on the schematic |
| input_noise (stretch) | at most 30 | uV | 25.76 | 27.23 | 24.27 | 27.28 | 29.44 | 25.46 | schematic | met on the schematic (stretch); band 1 met on the schematic (stretch) |
| active_power | at most 150 | uW | 37.0 | - | - | 31.2 | - | - | schematic | met on the schematic; band 1 met on the schematic |
| pd_current | at most 1 | uA | - | - | from operation 0.0155, from power-up 0.0155 | - | - | - | schematic | met on the schematic |
| pd_no_float | at most 20 | mV | 5.08 | 6.68 | 4.81 | - | - | - | schematic | met on the schematic |
| ready_time | at most 1000 | us | 803.1 | 803.1 | 803.1 | - | - | - | schematic | met on the schematic |
| ready_cm | at most 10 | mV | 0.00 | 0.00 | 0.00 | - | - | - | schematic | met on the schematic |
| ready_tone | at most 1 | dB | 0.00 | 0.00 | 0.00 | - | - | - | schematic | met on the schematic |
| ready_low | at most 0.1 | V | 0.000 | 0.000 | 0.000 | - | - | - | schematic | met on the schematic |
| function_typical | 16.5 to 19.5 | dB | 18.08 | - | - | - | - | - | schematic | met on the schematic |
| function | 16.5 to 19.5 | dB | 18.08 | 17.90 | 18.17 | 18.12 | 18.01 | 18.18 | schematic | met on the schematic; band 1 met on the schematic |
| buffer_stability | at least 60 | deg | 68.6 | 70.5 | 67.5 | - | - | - | schematic | met on the schematic |
| cmfb_stability | at least 45 | deg | BP 58.9, LP 86.8 | BP 59.5, LP 86.9 | BP 58.3, LP 86.7 | BP 51.6, LP 85.8 | BP 52.3, LP 86.0 | BP 51.0, LP 85.6 | schematic | met on the schematic; band 1 met on the schematic |
| bias_startup | at most 5 | % | 0.81 | 1.19 | 0.25 | - | - | - | schematic | met on the schematic |
| model_agreement | at most 2 | % | 0.18 | 0.15 | 0.01 | 0.09 | 0.08 | 0.06 | model, fitted on the schematic | met on the schematic; band 1 met on the schematic |
| temp_drift (stretch) | at most 5 | % | 6.05 | - | - | - | - | - | model, fitted on the schematic | missed on the schematic (stretch) |
| logic_bench | at most 0 |  | 0 | - | - | - | - | - | configured | met |
| logic_reset | at most 0 |  | 0 | - | - | - | - | - | configured | met |
| flow_setup | at least 0 | ns | 30514.05 | - | - | - | - | - | configured | met |
| flow_hold | at least 0 | ns | 0.22 | - | - | - | - | - | configured | met |
| flow_route | at most 0 |  | 0 | - | - | - | - | - | configured | met |
| flow_derate | at least 5 | % | 5.00 | - | - | - | - | - | configured | met |
| band_change | at most 1000 | us | 564.6 | 564.6 | 564.6 | - | - | - | schematic | met on the schematic |
| band_change_cm | at most 10 | mV | 0.02 | 0.04 | 0.01 | - | - | - | schematic | met on the schematic |
| band_change_tone | at most 1 | dB | 0.06 | 0.07 | 0.06 | - | - | - | schematic | met on the schematic |
| q_factor | 1.95 to 2.1 |  | 2.017 | 2 | 2.018 | 2.029 | 2.021 | 2.026 | schematic | met on the schematic; band 1 met on the schematic |
| input_low_hd3 | at most -40 | dBc | - | -79.7 | - | - | - | - | schematic | met on the schematic |
| input_high_hd3 | at most -40 | dBc | - | - | -72.3 | - | - | - | schematic | met on the schematic |
| input_low_f0_trimmed | at most 2 | % | - | 0.32 | - | - | - | - | schematic | met on the schematic |
| input_low_peak_gain | 16.5 to 19.5 | dB | - | 17.91 | - | - | - | - | schematic | met on the schematic |
| input_low_reject_half | at least 8 | dB | - | 10.01 | - | - | - | - | schematic | met on the schematic |
| input_low_reject_double | at least 8 | dB | - | 10.01 | - | - | - | - | schematic | met on the schematic |
| input_low_trim_step | at most 4 | % | - | 3.70 | - | - | - | - | schematic | met on the schematic |
| input_low_trim_span | at least 25 | % | - | 36.77 | - | - | - | - | schematic | met on the schematic |
| input_low_trim_keeps_gain | at most 0.3 | dB | - | 0.14 | - | - | - | - | schematic | met on the schematic |
| input_low_trim_keeps_q | at most 3 | % | - | 0.27 | - | - | - | - | schematic | met on the schematic |
| input_high_f0_trimmed | at most 2 | % | - | - | 0.44 | - | - | - | schematic | met on the schematic |
| input_high_peak_gain | 16.5 to 19.5 | dB | - | - | 18.14 | - | - | - | schematic | met on the schematic |
| input_high_reject_half | at least 8 | dB | - | - | 10.05 | - | - | - | schematic | met on the schematic |
| input_high_reject_double | at least 8 | dB | - | - | 10.05 | - | - | - | schematic | met on the schematic |
| input_high_trim_step | at most 4 | % | - | - | 3.61 | - | - | - | schematic | met on the schematic |
| input_high_trim_span | at least 25 | % | - | - | 36.09 | - | - | - | schematic | met on the schematic |
| input_high_trim_keeps_gain | at most 0.3 | dB | - | - | 0.16 | - | - | - | schematic | met on the schematic |
| input_high_trim_keeps_q | at most 3 | % | - | - | 0.10 | - | - | - | schematic | met on the schematic |
| cmfb_stability_drawn | at least 45 | deg | 58.6 | 59.0 | 58.0 | - | - | - | extracted | met |
| gm_in_hd3_drawn | at most -50 | dBc | -99.8 | -107.7 | -93.7 | - | - | - | extracted | met |
| gm_q_hd3_drawn | at most -50 | dBc | -65.3 | -67.9 | -59.0 | - | - | - | extracted | met |
| trim_array_step | at most 4 | % | 3.85 | 3.88 | 3.82 | - | - | - | extracted | met |
| bias_gen_startup_drawn | at most 5 | % | 0.12, 0.02 | 0.05, 0.02 | 0.03, 0.08 | - | - | - | extracted | met |
| buffer_stability_drawn | at least 60 | deg | 67.6 | 70.0 | 66.1 | - | - | - | extracted | met |
| vcm_settle_drawn | at most 732 | us | 201.2 | 275.3 | 141.4 | - | - | - | extracted | met |
| core_peak_gain_drawn | 16.5 to 19.5 | dB | 18.07 | 17.91 | 18.14 | - | - | - | extracted | met |

<!-- end of results table -->

Unlocked figures of the same run: `headroom_mv`, which counts the CMFB pairs and the output buffers (see Headroom read from labelled nets in the design notes), is 94.2 (tt), 27.8 (ss_cold) and 101.5 mV (ff_hot) in the ac bench in band 0, 140.0, 27.5 and 222.0 mV in band 1, 16.8 mV at ss_cold with the input at its low end, and at least 74.4 mV over the 16 mismatch samples at tt, which all took code 11. Over those samples `lp_offset_mv` is 27.4 mV and `bp_offset_mv` 5.4 mV at 1 sigma. The input noise is 25.76, 27.23 and 24.27 uVrms in band 0 and 27.28, 29.44 and 25.46 uVrms in band 1 at tt, ss_cold and ff_hot. The ac bench chose codes 11, 2 and 25 in band 0 and 12, 2 and 26 in band 1, and the model bench chose the same codes. `res_tc_factor` is 1.000, 1.075 and 0.924 at tt, ss_cold and ff_hot.

The trim table (`doc/trim.rst`) and the datasheet's plots were written from that run's own folder, with no run of their own: the model's code stands beside the transistors' own at each corner in both bands, with the model within 0.19 % of the transistors at its code. Outside CI, on the same circuit but before the restored coefficient took the res_xhigh_po_0p35 card's value, `make model-defaults` fitted the model's defaults (gain 8.029, Q 2.021, A3 0.0665 per V² in band 0), `make model-linearity` and `make model-spectrum` ran on that fit (`doc/model_linearity.rst`, `doc/model_spectrum.rst`), `make mismatch-ss` ran its three sets of 16 samples at ss_cold (`doc/mismatch_ss.rst`, `doc/mismatch_ss_low.rst`, `doc/mismatch_ss_band1.rst`) and `make crossings` ran (`doc/crossings.rst`). None of these has been run with the card's coefficient, so their codes and their figures at ss_cold and ff_hot are not this circuit's. No samples have been run at ff_hot.

pd_current: the kit's cell netlists carry no junction areas, so the SPICE figure leaves out the gate-level sequencer's junction leakage. The kit's Liberty gives 1.435 uW of leakage for its 115 cells at ff_100C_1v95 (about 0.74 uA at 1.95 V, summed over the synthesised netlist's cells), which with the SPICE figure still meets the row.

## Drawn core

gm_cmfb, the loop transconductor with its CMFB, was the first block drawn. `layout/gm_cmfb.py` draws it with klayout.db from the sizes in `cells/netlists.py` (the `GM_CMFB` entry), so a resize moves the schematic and the layout together. The devices sit in rows of unit devices: the degeneration units with their sp and sn halves interleaved and a dummy at each end, the input pair (nfet_01v8_lvt) as a common-centroid ABBA of half-width fingers, and the tail and load units interleaved with dummies at the row ends. The tails hang from the degenerated tail line over their own resistor chains, which sit in the degeneration's row after their own dummies. The band switches, which bypass the band-1 segments of the degeneration and the tail chains in band 0, sit in the row next to the resistors. Rows longer than 129 um are folded in whole ABBA groups, every other row mirrored, so each half of a pair keeps one centre. Metal 1 stubs take every terminal to a metal 2 track in the channel above its row, and metal 3 trunks on the left join the channels and carry the port labels. Only vss taps the substrate.

![gm_cmfb layout](doc/gm_cmfb_layout.png)

`signoff run signoff/gm_cmfb.toml` checks it: DRC in the kit's KLayout deck and in Magic, LVS by netgen, and the row cmfb_stability_drawn, the phase margin of the common-mode loop with the extracted cell placed as gm_fb on the BP node, with its integrating capacitance, gm_in's and gm_q's loads on its line and the output buffers (`benches/gm_cmfb_loop.sp`). Those neighbours are the bench's fixture and are judged in the main configuration. Figures of the same run:

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic) | 0 errors |
| LVS (netgen) | match, 52 devices and 31 nets after merging parallel and series units, 16 ports |
| size | 165.0 by 172.9 um (28,525 um²) |
| wiring capacitance | 1,499 fF |

gm_in and gm_q are drawn as well, by `layout/gm_in.py` and `layout/gm_q.py` from `GM_IN` and `GM_Q`. They are gm_cmfb without its CMFB, and all three scripts take their unit devices, matched rows and wiring from `layout/rows.py`. gm_in's 240 um input pair is split into 20 units of W=12 a side, in two rows of ABBA groups. gm_q has one load and one cascode unit a side, which sit side by side, the loads between dummies. `signoff run signoff/gm_in.toml` and `signoff run signoff/gm_q.toml` check each one alone (kind analog, limits inline): DRC in both decks, LVS against their schematics, which carry no wire loads now that the main configuration takes these layouts, and one row, the third harmonic of the block's differential output current at the swing it sees in the channel (`benches/gm_in_linearity.sp`, `benches/gm_q_linearity.sp`, outputs held at VCM by a gm_cmfb, resistor coefficient restored). Figures of the CI run named under Results, extracted:

| Figure | gm_in | gm_q |
|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | 0 errors |
| LVS (netgen) | match, 108 devices, 11 ports | match, 84 devices, 11 ports |
| size | 154.0 by 177.1 um (27,280 um²) | 129.5 by 116.1 um (15,039 um²) |
| wiring capacitance | 1,958 fF | 602 fF |
| third harmonic at tt, ss_cold, ff_hot (at most -50 dBc) | -99.8, -107.7, -93.7 dBc | -65.3, -67.9, -59.0 dBc |

![gm_in layout](doc/gm_in_layout.png) ![gm_q layout](doc/gm_q_layout.png)

The trim array is drawn by `layout/trim_array.py` (183.9 by 279.8 um, 51,453 um²): 62 unit capacitors in banks of 1, 2, 4, 8 and 16 a side, common-centroid on a checkerboard of the two sides inside a ring of 36 dummies, every bottom plate on vss, the select switches in two rows beside the array and both C0 above them. `signoff run signoff/trim_array.toml` checks it alone: DRC in both decks, LVS against `cells/trim_array.spice` (108 devices, 19 ports), and one row, the largest step of its differential capacitance between adjacent codes, at most 4 % (3.85, 3.88 and 3.82 % at tt, ss_cold and ff_hot, extracted, `benches/trim_array_step.sp`, in the CI run above). A unit of the 16-unit bank joined to the 8-unit bank is its planted fault, which LVS catches. Its extracted wiring is 2,183 fF.

![trim_array layout](doc/trim_array_layout.png)

bias_gen is drawn by `layout/bias_gen.py`, which reads the devices of `cells/bias_gen.spice` by instance name, less the wire loads, and places them with `layout/rows.py`. The sixteen tail resistor units lie in the bottom row, under the two tail units that they degenerate, and each of the two rows has a dummy at either end. The band and power-down switches of the NMOS side share the tail units' row. Above them the six reference diode units hold the ntail sink and copy units at their centre, between two dummies. The PMOS mirror is placed as diode, output, band-1 diode, so that the diode keeps its centre on the output unit in both bands, and it and the pcas replica pair each sit between dummies in the two PMOS rows, with the pull-ups and the cascode unit beside them.

`signoff run signoff/bias_gen.toml` checks it alone: DRC in both decks, LVS against `cells/drawn/bias_gen.spice` (the schematic less the wire loads, which the main configuration still simulates), and one row, bias_gen_startup_drawn, in both bands. Its bench (`benches/bias_gen_startup.sp`) ramps the supply with every node at 0 V, raises en at 50 us and compares the ntail unit, pcas and ndeg replica currents at the end of the 8-period bias phase with their values at 1.1 ms. ntail carries the gates of the buffers' and CMFBs' units, ndeg the 52 tail units and pcas the 26 cascode units, and the bound is bias_startup's 5 %. Figures of the CI run named under Results, extracted:

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic) | 0 errors |
| LVS (netgen) | match, 45 devices, 9 ports |
| size | 112.5 by 64.2 um (7,229 um²) |
| wiring capacitance | 550 fF, of which 75 fF on iref, 66 fF on pcas, 57 fF on ntail and 47 fF on ndeg |
| worst branch error at tt, ss_cold, ff_hot, both bands (at most 5 %) | 0.117, 0.052, 0.083 % |

The extracted wiring on iref, pcas, ntail and ndeg is 2 to 15 times the schematic's estimates (5 fF and 20 fF), which is still small against the gates that these lines drive.

![bias_gen layout](doc/bias_gen_layout.png)

The output buffer is drawn by `layout/out_buffer.py`, which reads its devices from the hand-written schematic less its wire loads (`cells/drawn/out_buffer.spice`, copied by `cells/netlists.py`) and lays them out in rows from `layout/rows.py`. Three rows at the bottom hold the 6 tail units and the 24 output sink units (W=1 L=8), two tail units among eight sink units in each, so that both groups share the centre of every row. The input pair is one ABBA group of W=2 units. In the PMOS row the mirror is an ABBA group of W=4 units between the 16 W=4 units of xm5, so the 8:1 ratio of the output stage is a count of units. Dummies close every matched group, and the power-down clamps sit beyond them. The 32 by 32 um MIM Miller capacitor stands beside the input and output rows with its bottom plate on out, and the n1 and out tracks above the PMOS row run on to its plates. `signoff run signoff/out_buffer.toml` checks it alone: DRC in both decks, LVS against the copy, and one row, buffer_stability_drawn, the phase margin of the follower into 2 pF (`benches/out_buffer_loop.sp`, the main configuration's loop bench on the drawn cell with bias_gen's schematic as its fixture). The figures below are from that run at commit 53ebc19, extracted.

| Figure | out_buffer |
|---|---|
| DRC (KLayout deck and Magic) | 0 errors |
| LVS (netgen) | match, 39 devices, 8 ports |
| size | 126.9 by 50.5 um (6,412 um²) |
| wiring capacitance | 390 fF, of which 50 fF on n1, 24 fF on nm, 51 fF on ntl and 142 fF on out |
| phase margin at tt, ss_cold, ff_hot (at least 60 deg) | 67.6, 70.0, 66.1 deg (68.6, 70.5, 67.5 deg on the schematic) |

![out_buffer layout](doc/out_buffer_layout.png)

vcm_gen is drawn by `layout/vcm_gen.py`, which reads its devices from the copy of its hand-written schematic less the wire loads (`cells/drawn/vcm_gen.spice`) and places them with `layout/rows.py`. The 20 divider units lie in one row, the 9 upper and 11 lower units interleaved. Nine and eleven units have no common centre in a row of twenty, so a dummy unit stands in the middle of the row and both halves are centred on it, and a dummy closes each end. Every other unit is turned over, so that each link of the chain stays in one channel. The PMOS cut switch and the NMOS discharge device sit in rows of their own above the divider, because their stubs would otherwise fall on the divider's in a shared channel. The 32 by 32 um MIM decoupling capacitor stands beside them with its bottom plate on vss, and the vcm and vss tracks above the discharge device run on to its plates. Both switches take enb, so en reaches no device, and its port is a short labelled trunk of its own.

`signoff run signoff/vcm_gen.toml` checks it alone: DRC in both decks, LVS against the copy, and one row, vcm_settle_drawn. Its bench (`benches/vcm_gen_settle.sp`) ramps the supply with every node at 0 V, raises en at 50 us and loads vcm with what it charges in the channel at code 0: the 124 unit capacitors (Cu, kit MIM units, about 48 pF) that the two trim arrays park on it, and the four CMFB reference gates. The row is the time from en until vcm is within 4 mV of its value at 1.1 ms. Its bound is 732 us, the 24 clock periods from en to READY, since the CMFBs hold both integrators' common mode to vcm. The figures below are from the CI run named under Results, extracted.

| Figure | vcm_gen |
|---|---|
| DRC (KLayout deck and Magic) | 0 errors |
| LVS (netgen) | match, 23 devices (5 once each half's series units are merged), 5 ports |
| size | 62.4 by 52.5 um (3,277 um²) |
| wiring capacitance | 66 fF, of which 18 fF on vcm and 9 fF on ntop (20 fF and 2 fF in the schematic's estimates) |
| settling from en at tt, ss_cold, ff_hot (at most 732 us) | 201.2, 275.3, 141.4 us |
| vcm below 0.55 VDD at tt, ss_cold, ff_hot (not judged) | 0.29, 0.30, 0.32 % |

![vcm_gen layout](doc/vcm_gen_layout.png)

The extracted devices carry no schematic names, so no bench reads a device of the transconductors by name. For `headroom_mv` the ac and hd3 benches include `benches/headroom_replicas.inc`, which `benches/headroom_replicas.py` types out from the cell netlists. It holds one replica of every signal-path device at the bench's top level, with the original's model and size: one unit of each pair, tail, load and cascode group in every transconductor, the CMFB sense pairs with their tails, fold diode and mirror, and the buffers' pairs, tails, mirror and output stage. Unity-gain controlled sources copy the labelled nets of the original's terminals onto the replica, which therefore has the original's Vdsat and loads nothing in the core. Vds is taken from the same nets. The nets are the cells' ports and the inner nets that the layout labels, so the benches read the same nets once gm_in and gm_q are drawn, provided their layouts label sp, sn, tp, tn, cp and cn as gm_cmfb's does. Under mismatch each replica draws its own variation, so its Vdsat can differ from the original's by that draw. The ac bench counts the output buffers as well, and at ss_cold in band 0 their input tail is then the worst device at 27.9 mV (ac bench in the CI run above, nominal sample). Each run wakes its own circuit from power-down first and starts from the node voltages that the wake leaves, whatever names the netlist gives them. No bench of the main configuration reads a stored hint.

Planted faults, each a patch applied to a copy whose first lines say that it is a deliberate test bug: in the gm_cmfb configuration, one degeneration unit drawn 17 um long instead of 27 um, which LVS catches because signoff compares the merged series chain within 1%. In the main configuration, the trim array's generator giving its largest bank bit 3's control lines, so that the netlist and the drawn array both follow bit 3, which trim_step catches; the LP integrator's trim array given the code bus in reverse bit order, which the block runs of the model cannot see and model_agreement catches at every corner; the sequencer's settle phase counted one period short, which the logic testbench catches; and gm_q's band line tied to VDD, so its degeneration stays short in band 1, which band1_peak_gain catches.

## Drawn macro

squelch_core is drawn whole by `layout/squelch_core.py`, which places the drawn cells and the kit's driver cells on a fixed floorplan and joins them with straps on fixed tracks. It takes every connection from `spice/squelch_core.spice` and `spice/biquad.spice`, and each cell's box and port trunks from the cell's GDS in `build/layout` (the labels on its metal 3 trunks), so a leaf cell that changes moves its straps with it. The script holds the floorplan as two tables, the instances with their column and height and the spine's tracks from left to right. `make macro` builds `build/layout/squelch_core.gds` and the LEF abstract `build/layout/squelch_core.lef`, which Magic writes from that GDS with the kit's technology (pins on their labelled shapes, the rest as obstructions).

- The cells stand in two columns about a vertical spine, each with its port trunks against the spine, so the left column is mirrored. From the top: the two trim arrays, gm_fb beside gm_f, the two buffers, gm_q over bias_gen beside gm_in, and vcm_gen at the bottom right. The trim arrays, the two gm_cmfb and the two buffers are pairs, each at one height and at the same distance from the spine's axis.
- The spine holds one metal 3 track per net, 32 in all: VSS and VDD 2 um wide at its edges, and the others 0.4 um wide at a 1.2 um pitch. A metal 4 stub runs from each port trunk straight to its net's track, with a via3 at either end, each stub at a height of its own. A trunk too short for its stub is lengthened on metal 3, where no other metal 3 of the cell lies.
- The halves of each integrating node (bpp and bpn, lpp and lpn) have adjacent tracks in the middle of the spine, and their stubs take adjacent heights on every cell and pair, so both halves of a node have tracks of the same length. The buffers sit between the integrators and the input stage to keep the BP tracks short, and the outputs run at the far side of the spine from the inputs.
- The kit's drivers (13 sky130_fd_sc_hd__inv_1 and one sky130_fd_sc_hd__buf_4, with sky130_fd_sc_hd__tapvpwrvgnd_1 cells for the n-well) stand in one abutted row under the left column. Their inputs leave downward to the pins, and their outputs rise to metal 4 horizontals below the cells, which run to the spine.
- A VSS ring surrounds a VDD ring, both 3 um wide, on metal 4 across and metal 3 up the sides, and each joins its track at the top and the bottom of the spine. Every side of a ring is a pin of its supply as well.
- Every pin is a metal 3 shape on the bottom edge, 2 um deep and labelled on the pin layer (70/16).

The macro is 438.8 by 781.8 um (0.343 mm²), above the budget of about 0.2 mm², because the drawn cells' own boxes already take 0.226 mm². The rest is the spine, the rings, the driver row and the space that the cells' differing widths leave in each column.

| Block | Instances | Box (um) | Area (um²) | Share of the macro |
|---|---|---|---|---|
| trim_array | 2 | 183.9 by 279.8 | 102,907 | 30.0 % |
| gm_cmfb | 2 | 165.0 by 172.9 | 57,050 | 16.6 % |
| gm_in | 1 | 154.0 by 177.1 | 27,280 | 8.0 % |
| gm_q | 1 | 129.5 by 116.1 | 15,039 | 4.4 % |
| out_buffer | 2 | 126.9 by 50.5 | 12,823 | 3.7 % |
| bias_gen | 1 | 112.5 by 64.2 | 7,229 | 2.1 % |
| vcm_gen | 1 | 62.4 by 52.5 | 3,277 | 1.0 % |
| spine, rings, drivers and free space | | | 117,444 | 34.2 % |

| Pin | Layer | x of the shape on the bottom edge (um) |
|---|---|---|
| vss | met3 (and every side of the outer ring, met3 and met4) | 195.9 to 197.9 |
| outp, outn | met3 | 198.9 to 199.3, 200.3 to 200.7 |
| iref | met3 | 205.9 to 206.3 |
| inp, inn | met3 | 238.1 to 238.5, 239.5 to 239.9 |
| vdd | met3 (and every side of the inner ring, met3 and met4) | 240.9 to 242.9 |
| bias_en, hold_in | met3 | 160.585 to 160.985, 163.805 to 164.205 |
| trim0 to trim4 | met3 | 167.025 to 167.425, then every 3.22 um to 179.905 to 180.305 |
| band | met3 | 183.125 to 183.525 |
| ready_in, ready | met3 | 184.76 to 185.16, 186.255 to 186.655 |

`signoff run signoff/squelch_core.toml` checks the macro alone (kind analog, the corners of the gm_cmfb limits inline): DRC in the kit's KLayout deck and in Magic, LVS against `cells/drawn/squelch_core.spice`, which `cells/netlists.py` copies from the two levels less their wire loads, the LEF abstract against the layout, and one row, core_peak_gain_drawn. Its bench (`benches/core_gain.sp`) runs the trim search on the extracted macro and takes the peak gain at the chosen code, within the peak_gain row's 18 dB and 1.5 dB. The main configuration does not take the macro's layout yet. Figures of the clean-clone CI run named under Results, extracted:

| Figure | squelch_core |
|---|---|
| DRC (KLayout deck and Magic) | 0 errors |
| LEF abstract | matches the layout (size, pins on their own nets, all metal covered) |
| LVS (netgen) | match, 806 devices and 17 ports |
| size | 438.8 by 781.8 um (343,049 um²) |
| wiring capacitance | 13,223 fF, of which 815 fF on bpp, 880 fF on bpn, 589 fF on lpp and 643 fF on lpn (the cells' own wiring on those nodes included) |
| peak gain at tt, ss_cold, ff_hot (16.5 to 19.5 dB) | 18.07, 17.91, 18.14 dB at codes 11, 2 and 25 |

The cells' own wiring on the same ports, from each cell's extraction alone (`signoff extract`), comes to 712 fF on bpp, 774 fF on bpn, 537 fF on lpp and 594 fF on lpn, so the macro's straps add about 102, 106, 53 and 49 fF, against the schematic's estimates of 35 fF on each BP half and 20 fF on each LP half.

![squelch_core layout](doc/squelch_core_layout.png)

## Ports

The ports and their timing are given once, in the datasheet's Ports section (`doc/datasheet.rst`). READY rises 26 clock periods after the first clock edge that follows the fall of PD.

## Using it

On a fresh machine with the tools listed below:

```
make demo     # the whole circuit at typical, with the sequencer, prints its figures
make check    # what CI runs: build, measurement tests, signoff run on every configuration
make test     # the test command: the tests of the measurement code alone
make sim BENCH=ac CORNER=ss_cold   # one bench at one corner while designing
make layout   # build/layout/gm_cmfb.gds, gm_in.gds and gm_q.gds from their scripts in layout/
make macro    # build/layout/squelch_core.gds from layout/squelch_core.py, and its LEF abstract from Magic
make layout-png   # doc/gm_cmfb_layout.png, gm_in_layout.png and gm_q_layout.png from the built GDS
make mismatch-ss  # 16 mismatch samples of the ac and hd3 benches at ss_cold, at the nominal input level, at its low end and in band 1 (mismatch-ss-nominal, -low, -band1), in doc/mismatch_ss*.rst
make crossings  # each block's shortest bench at the crossings, table in doc/crossings.rst
make datasheet-plots  # ac at three corners and system at tt into build/datasheet, then the plots in doc/ (needs matplotlib)
make op-check   # the ac bench at ss_cold with the input 0.1 V low in both bands, in the project and in a copy with every stored hint removed, compared
make trim       # the trim search on the model at each corner in both bands, confirmed on transistors, tables in doc/trim.rst
make model-defaults  # the model bench at tt in both bands, its fits written into the model's defaults
make model-linearity  # HD3 against input level on the model, in doc/model_linearity.rst (refits the defaults first after a change of the circuit)
make model-spectrum   # a 100 ms tone on the model and its largest spurs, in doc/model_spectrum.rst (likewise)
make results-table    # after a whole run, its rows into this table and the datasheet's
make flow-png   # the sequencer through the stock OpenROAD flow in build/flow, and its picture in doc/
```

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator 5, Yosys with `read_slang`, Icarus Verilog, g++, make and Python 3 with numpy and pytest (and matplotlib for `make datasheet-plots`), KLayout (its Python module in the interpreter named by `$PYTHON_EXE`), Magic and netgen for signoff's layout checks, OpenROAD with its stock flow in `$FLOW_HOME` for the sequencer, and `patch` for the tests that plant a bug in a copy. The kit is sky130A under `$PDK_ROOT`.

signoff is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file (bias_gen, vcm_gen, gm_in, gm_q, gm_cmfb, trim_array, out_buffer). The transconductors and the trim array are typed out by `cells/netlists.py`, which also copies bias_gen, out_buffer and vcm_gen into `cells/drawn/` without their wire loads, for matching their layouts |
| `spice/` | the levels above, biquad and squelch_core, included by the benches |
| `benches/` | what signoff runs on the analog circuit: the ngspice decks and their includes, the post scripts, the command benches that restore the resistor's coefficient (ac, hd3, noise, system) and the runner's wake from power-down. `benches/README.md` lists them |
| `model/` | the model bench: its block runs and their fit, the model's runners and decks, and the records written on it |
| `rtl/`, `tb/`, `flow/` | the sequencer and the real-number model of the channel; the testbenches with their runners (the self-checking bench of the sequencer around the model, the reset test, the small RTL and gate-level bench); the synthesis to kit cells and the OpenROAD flow of the sequencer |
| `scripts/` | what only writes documents: the results, mismatch, crossings and trim tables, and the datasheet's data and plots |
| `layout/` | the layout scripts of gm_cmfb, gm_in, gm_q, the trim array, bias_gen, out_buffer and vcm_gen, the rows and drawing that they share (`layout/rows.py`), and the script that draws their pictures |
| `signoff/` | the signoff configurations (the whole macro, and the drawn gm_cmfb, gm_in, gm_q, trim_array, bias_gen, out_buffer and vcm_gen), the locked rows and the pending list |
| `crossings/` | the configuration of `make crossings`, which adds the passive corners against the transistor corners. It stays out of `signoff/`, which CI runs whole |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the datasheet and its plots, the design review table, the design notes, the records of `make mismatch-ss`, `make crossings`, `make trim`, `make model-linearity` and `make model-spectrum`, and the pictures of the drawn core and the routed sequencer |
