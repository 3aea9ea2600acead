# Benches

Every bench runs under signoff, which hands it the kit's header and the cell netlists of the run. The command benches go through `run_deck.py` or `system.py`, which wake the circuit from power-down for their operating point and restore the resistor's temperature coefficient in their own copy of the cells. The model bench lives in `model/`, and the logic benches' runners sit with their SystemVerilog in `tb/`.

Minutes are the mean of a bench's runs in the clean-clone CI run of 2026-12-26 (commit 6584f60), with eight runs sharing the machine.

| Bench | Deck or runner | What it measures | Rows | Corners | Minutes a run |
|---|---|---|---|---|---|
| ac | `ac.sp`, `ac_post.py` | AC response at all 32 codes (in a mismatch sample, at the codes of a trim search), the best code, its offsets, common modes and headroom | f0, gain, rejection, trim and Q rows, band 1, the input range, 16 mismatch samples | all three, samples at tt | 0.7 |
| hd3 | `hd3.sp`, `hd3_post.py` | trim search, then the third harmonic of a 50 mVpp tone at the trimmed f0, and its headroom | hd3, band1_hd3, input_low_hd3, input_high_hd3 | all three | 1.2 |
| noise | `noise.sp`, `noise_post.py` | trim search, then input-referred noise from `.noise` with noisy resistor bodies | input_noise, band1_input_noise (both stretch) | all three | 0.5 |
| power | `power.sp` | mean supply power in operation | active_power, band1_active_power | tt | 0.4 |
| pd | `pd.sp`, `pd_post.py` | power-down current, from operation and from power-up, and the largest node difference | pd_current, pd_no_float | all three | 1.3 |
| buffer_loop | `buffer_loop.sp`, `buffer_loop.inc` | phase margin of each output buffer into 2 pF | buffer_stability | all three | under 0.1 |
| cmfb_loop | `cmfb_loop.sp` | phase margin of each integrator's common-mode loop | cmfb_stability, band1_cmfb_stability | all three | 0.2 |
| startup | `startup.sp` | bias currents at the end of the bias phase from all nodes at 0 V | bias_startup | all three | 0.1 |
| system | `system.py` | the whole circuit with the sequencer in d_cosim: READY, common mode, tone and gain | ready rows, function, band1_function | all three | 2.3 |
| band_change | `system.py --band-change` | READY, common mode and tone after a BAND change each way | band_change, band_change_cm, band_change_tone | all three | 3.6 |
| model | `model/model.py` | block runs, the model's fit and trim search, the core on transistors at the model's code | model_agreement, band1_model_agreement, temp_drift (stretch) | all three | 0.7 |
| logic, logic_reset | `tb/logic.py`, `tb/logic_reset.py` | the sequencer's self-checking bench around the model, and its reset test | logic_bench, logic_reset | none | 0.2 |
| flow | `flow/seq_flow.py` | the sequencer's OpenROAD flow on sky130hd | flow_setup, flow_hold, flow_route, flow_derate | its Liberty corners | 1.0 |

The drawn blocks have a bench each in their own configurations: `gm_cmfb_loop.sp` (the phase margin of the drawn gm_cmfb's common-mode loop as gm_fb on the BP node), `gm_in_linearity.sp` and `gm_q_linearity.sp` with `gm_linearity.inc` (the third harmonic of the drawn transconductor's output current at the swing it sees in the channel), `trim_array_step.sp` (the largest step of the drawn array's capacitance between adjacent codes), `out_buffer_loop.sp` (the phase margin of the drawn out_buffer into 2 pF, which runs the main configuration's loop bench on the drawn cell with bias_gen's schematic as its fixture), `bias_gen_startup.sp` (the drawn bias generator's branch currents at the end of the bias phase from every node at 0 V, with the gates of its next stages on its lines), and `vcm_gen_settle.sp` (the time from en until the drawn vcm_gen's output is within 4 mV of its final value, from every node at 0 V, into the trim units parked at code 0 and the CMFB reference gates). Those last two go through `run_deck.py --from-zero`, which restores the resistor coefficient but runs no wake, since the run must start with every node at 0 V. A run of `vcm_gen_settle.sp` took about 5 s in the signoff run of `signoff/vcm_gen.toml` at commit 018cc36. The includes are the fixture around squelch_core (`fixture.inc`), the operating-point fallback (`converge.inc`), the trim search (`trim_search.inc`), the buffer's loop bench (`buffer_loop.inc`) and the headroom replicas (`headroom_replicas.inc`, typed out by `headroom_replicas.py`). `core_gain.sp` gives the drawn macro's peak gain at the code that the trim search picks, through `run_deck.py` on the extracted macro, which comes ahead of the fixture's schematic copy because ngspice keeps the first definition of a subcircuit.
