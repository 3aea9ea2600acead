Design review
=============

The plan was reviewed against the requirements before any circuit was drawn. Each finding below was worked by hand at its worst case, and each has a fix in the design and a bench or run that shows it. No limit was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold an NMOS cascode over the input device leaves the two devices 0.33 V where two saturated devices need 0.37 V. At ff_hot not even the bare saturation voltages fit.
     - serious
     - No NMOS cascode. The degenerated input acts as its own cascode, with long channels, and VCM sits at 0.55 VDD.
     - ``headroom_mv`` of the ac bench (at the operating point) and of the hd3 bench (over the full-scale tone) at every corner.
   * - R2
     - ngspice drops the temperature coefficient of res_xhigh_po (-1470 ppm/K in the kit's card of res_xhigh_po_0p35). Silicon's R at ss_cold and ff_hot is then 1.075 and 0.924 times what ngspice simulates, so the benches would pick codes for centre frequencies that silicon does not have.
     - serious
     - Every bench that picks or judges the trim code (ac, hd3, noise, system) scales each res_xhigh_po body length by the res_xhigh_po_0p35 card's coefficient in its own copy of the cells. The array is ``Cu/C0`` near 0.035 (see S1).
     - ``res_tc_factor`` beside the figures of those benches and of the model bench at every corner, and the test of the rewriting step. The model bench fits its parameters from block runs with the coefficient restored, and at tt it repeats them at -20 and 85 C for ``temp_drift_pct``.
   * - R3
     - Inner nodes of the tails, cascodes and buffer float in power-down and keep whatever charge they had, so a node differs by some 250 mV between the two ways into power-down.
     - serious
     - Every node is tied to a rail through a conducting device. The NMOS tail gates go to VDD, the PMOS cascode gates to VSS, and the buffers clamp their inner nodes.
     - ``pd.float_mv`` (row pd_no_float) at every corner.
   * - R4
     - A differential tail or load error on the BP node reappears on the LP node as ``dI (R + 2/gm)``, about 70 mV a side at 3 sigma with small weak-inversion tails.
     - serious
     - Tail currents cut to ``I R`` of 0.53 V, large long tails and loads, and a ±30 mV offset allowance in the headroom budget.
     - ``bp_offset_mv`` and ``lp_offset_mv`` of the ac bench, read beside the 16 mismatch samples at tt.
   * - R5
     - Split tails and loads put their noise current straight onto the integrating nodes, about 42 uVrms input-referred at the first currents.
     - moderate
     - Tail currents cut by three, PMOS loads in strong inversion. Resistor noise is switched on with ``enable_noisy_r``. Later, every tail hangs from a degenerated copy of the tail line over its own resistors, and every load unit is L=20 (see the design notes on input noise).
     - The noise bench prints ``input_uvrms``, its five largest contributors and the resistors' share, and fails when the resistor bodies are silent.
   * - R6
     - The sequencer in d_cosim draws nothing from VDD, so an analog-only figure would miss some 0.2 uA of logic leakage at 85 C.
     - moderate
     - The pd bench runs the synthesised sequencer as kit-cell SPICE on the macro supply.
     - ``pd.supply_ua`` at ff_hot (row pd_current). The kit's cell netlists carry no junction areas, so SPICE leaves out the flops' junction leakage. The kit's Liberty gives 1.435 uW (about 0.74 uA) for the 115 cells of the sequencer with its code registers at ff_100C_1v95, which the Results section of the project overview shows beside the SPICE figure.
   * - R7
     - With a PD pulse during wake-up, a settled amplitude taken 1 ms after READY falls outside a 1.5 ms run, and a failed measure keeps a stale value.
     - moderate
     - The settled amplitude is taken 0.5 ms after READY in a run of about 2.2 ms, and every window is checked against the end of the run.
     - The system bench, and the test of its measurement on a cut waveform.
   * - R8
     - VDD ramps with PD low, the flops start in any state, and READY can rise one clock after the ramp.
     - moderate
     - PD must be high while VDD ramps. The port table says so.
     - The supply ramp with PD high in the system bench, and the reset test in Icarus (row logic_reset), which starts every flop unknown with PD high on the RTL and on the gate-level netlist.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the resistor's coefficient restored, the corners need 1.80:1 of span between code 0 at ss_cold and at ff_hot (10.73 and 19.31 kHz in the clean-clone CI run at f55d92c), before mismatch and the drawn wiring move the codes. ``Cu/C0`` = 0.030 gives 1.93:1, about one code in hand at each end.
     - moderate
     - The array went to ``Cu/C0`` near 0.035 with the node parasitics counted (2.15:1 at tt in that run), and ss_cold trims to code 2 and ff_hot to code 25 in band 0, two and six codes from the ends. The largest step is 3.70 %.
     - Every row of the ac bench with the coefficient restored at tt, ss_cold and ff_hot, and ``make mismatch-ss``.
   * - S2
     - Grounding every input gate in power-down would pull the DC-coupled pins INP and INN to VSS and draw 22 uA a leg from the charge amplifier at 1.98 V. A figure taken at the VDD pin alone would miss it.
     - serious
     - INP and INN are never switched. gm_in has no supply path in power-down because its loads are off and its outputs are pulled down.
     - ``pd.supply_ua`` adds the current into both input pins to the VDD pin current.
   * - S3
     - A host that writes TRIM a few microseconds before READY leaves the filter at the old centre frequency for most of the settle phase, so the tone at READY is several dB short.
     - moderate
     - TRIM must be static from the fall of PD until PD rises again. The port table of the project overview states it; the datasheet, not written yet, is to state it too.
     - Stated as a port rule at first. The rule was replaced by the sequencer's code registers and their restart (R18), so TRIM may now change at any time.

Review of the first circuit
---------------------------

The first whole circuit was rerun at the corners, at one crossing and with the resistor's coefficient restored. R9 to R14 are the faults found, and R15 is a gap in the plan's configuration. The figures in the last column come from ``signoff sim`` runs of the main configuration with gm_cmfb extracted, named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With every res_xhigh_po body scaled by the model card's coefficient, the ac bench picks code 0 at ss_cold and lands 2.74% off 10 kHz.
     - serious
     - Every bench that picks or judges the trim code restores the coefficient in its own copy of the cells. The array is ``Cu/C0`` near 0.035 (C0 side 71.16 um, Cu side 13.67 um), recentred on the quieter transconductors so that ss_cold trims to code 1 and ff_hot to code 29.
     - Rows f0_trimmed, trim_step and trim_span at every corner in CI. ``make mismatch-ss``: f0 after trim at most 0.56% off over 16 samples at ss_cold, every sample on code 1 (see Mismatch samples at ss_cold).
   * - R10
     - LP offset of 22 mV at 1 sigma at tt, and at ss_cold with the coefficient restored ``headroom_mv`` down to 4.7 mV over 16 samples.
     - serious
     - Budget set by the headroom at ss_cold. nfet_01v8_lvt inputs in gm_cmfb, W=8 CMFB sense pairs, and tail units of W=1 L=16 at twice the count (four times the gate area for the same current).
     - ``make mismatch-ss``: ``headroom_mv`` at least 38.2 mV in the ac bench and 33.4 mV under the full-scale tone of the hd3 bench, ``lp_offset_mv`` from -44.9 to 39.8 mV over 16 samples at ss_cold.
   * - R11
     - Growing the BP-node loads by area would cost the BP common-mode loop its phase margin (45 degrees at about 3.7 times the area).
     - serious
     - The loads keep their size. The offset is cut at the tails instead.
     - Row cmfb_stability at every corner in CI, and row cmfb_stability_drawn of the gm_cmfb configuration on the extracted cell. At the crossings the BP loop keeps at least 70.6 degrees (see Crossings).
   * - R12
     - The coefficient cannot live in the cells, because signoff hands every corner the same netlists and Magic writes fixed lengths.
     - serious
     - The ac, hd3, noise and system benches are command benches that write the scaled lengths into their own copy of ``$SIGNOFF_NETLIST``, schematic and extracted alike, and print ``res_tc_factor``.
     - ``tests/test_res_tc.py`` (known lengths at two temperatures, lengths in metres, a garbled netlist that must fail) and ``tests/test_run_deck.py``.
   * - R13
     - Hints picked by the supply put the slow corner's levels on fast devices at low supply, so every operating point at ff, 85 C, 1.62 V fell back to the transient, and 6 of 16 samples at tt did too.
     - moderate
     - Each hint is a line in VDD through the typical solutions at both supply ends, the buffer outputs included. A first solution with ``hold`` closed was tried and failed in the same way.
     - ``make crossings``: no transient operating point at any crossing. ``make mismatch-ss``: none in 16 samples at ss_cold.
   * - R14
     - The noise bench printed no contributors.
     - moderate
     - It prints the five largest contributors, the resistors' share and the flicker share, and fails when the resistor bodies are silent.
     - The noise bench at every corner in CI.
   * - R15
     - signoff's lock check needs the drawn core's configuration to include locked limits.
     - moderate
     - ``signoff/gm_cmfb.toml`` includes the locked ``gm_cmfb.limits.toml`` unchanged.
     - ``signoff run signoff/gm_cmfb.toml`` in CI.

Review of the second band
-------------------------

The plan of the second band was reviewed before its cells were drawn, and the finished band-0 circuit was rerun at the ends of its input common mode. R16 is a fault of the finished circuit, R17 to R19 are faults of the band's plan, and R20 is a gap in the project's rules.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With the input legs at 0.55 VDD - 0.1 V at ss_cold, the ac and hd3 benches found no operating point ("out of range for sqrt" in a resistor body). By hand, gm_in's tails kept 44 mV of ``Vds - Vdsat`` at the low end, and 15 mV in the worst of 16 samples, before the 12.5 mV swing.
     - serious
     - gm_in's input pair is six times as wide for its current as the other pairs (240 um), so its source node rises, and the hints carry a term in the input level. At the low end at ss_cold gm_in's tails keep 112 mV, and 103 mV in the worst of 16 samples.
     - Rows input_low_* (ac and hd3 at ss_cold with the input at -0.1 V) and input_high_* (ac and hd3 at ff_hot with +0.1 V) in CI. ``make mismatch-ss`` at the low end, every row met over 16 samples (see Mismatch samples at ss_cold).
   * - R17
     - Each CMFB's diode carries ``I_sink - I_fold``. With every signal tail halved in band 1 and the sink unchanged, the sense pairs must steer all their current to one side, which takes the node's common mode about 115 mV above VCM, and gain and Q collapse at ss_cold and 1.62 V.
     - serious
     - In band 1 six of gm_cmfb's 18 sink units are switched off, and bias_gen's second diode halves the ``ndeg`` copy, so the diode current halves with the loads and the loop balances at VCM.
     - The ac bench prints ``bp_common_mv`` and ``lp_common_mv`` in both bands, and row band1_cmfb_stability runs cmfb_loop in band 1 at every corner in CI.
   * - R18
     - PD clears the new code registers, so the pin code reaches them two edges after PD falls and counts as a change. Read literally, the restart would set the count past the value that releases ``hold``, and READY would rise with the integrators still shorted.
     - serious
     - While ``hold`` is high the registers follow the pins and the count is left alone. Once ``hold`` is low a change clears READY on the applying edge and sets the count to the start of the settle phase. ``hold`` is released by phase, not on one count value. This replaces the port rule of S3.
     - The logic testbench wakes with TRIM 12 and BAND 1 (READY on the 26th edge, ``hold`` low 16 edges before it), changes TRIM in the bias and the settle phase, changes BAND both ways, raises PD during a band change and toggles a pin, and a planted case that restarts in the bias phase fails it (``tests/test_logic.py``). The reset test runs the RTL and the gate-level netlist. Rows band_change, band_change_cm and band_change_tone at every corner in CI.
   * - R19
     - Half the tail current over the same tail chain lowers ``gm_t R_t`` from about 1.3 to 0.8, which would raise the tails' output noise about 2 times and the input noise to about 30 uVrms at tt.
     - moderate
     - Every tail's own chain doubles in band 1 by a bypassed segment, as the ``ndeg`` replica's chain does, so ``I R_t`` and ``gm_t R_t`` stay as in band 0.
     - Row band1_input_noise (stretch) at tt in CI, and ``make mismatch-ss`` in band 1, where ``lp_offset_mv`` spans -30.4 to +56.4 mV against -30.3 to +90.0 mV in band 0.
   * - R20
     - The rule for generated files, read as written, would commit GDS, extraction output and synthesised netlists, which the specification keeps out of the project.
     - moderate
     - Only generated text sources are committed (the cells typed out by ``cells/netlists.py`` and the operating-point hints). GDS, extraction output and synthesised netlists are built by make and never committed.
     - ``tests/test_generated.py`` regenerates the typed-out cells and compares them with the committed files in CI, and ``tests/test_headroom_replicas.py`` does the same for the benches' headroom replicas. The stored hints, which came from ac runs too long for a unit test, are gone since R25.

Review of the built second band
-------------------------------

The circuit with both bands was read again as netlists, sequencer RTL and the ac, noise and system logs of a clean-clone CI run, and the ac bench was run once with every hint removed. R21 to R26 are the result. R27 was found later, in the kit's cards.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The ac bench printed Q of 1.79 to 1.84 at every corner in both bands against the 2 that the design aims at, because the integrating nodes' output conductance adds about 11 % to ``Gm_q``. Rejection sat at 9.14 to 9.33 dB and the peak gain 0.7 to 1.0 dB under the ratio's 18.06 dB.
     - moderate
     - gm_q's degeneration is 18 R_u with 9-unit band segments. The band switch count has a floor of one unit, since ``8 // 9`` is 0, and the tails keep 2 units a side (``I R`` 0.60 V), because a 1/R tail has no whole-unit form at 18 R_u.
     - Rows q_factor and band1_q_factor (1.95 to 2.1, ac bench, every corner) in CI. See Q of 2 in the design notes.
   * - R22
     - band1_input_noise (stretch) was 31.86 uVrms at ss_cold against 30, and the recorded fix (load, diode and replica units at W=0.5) costs the loads about 15 mV of headroom, whose effect over mismatch had not been run.
     - minor
     - R21 first, which lowered it to 30.29 uVrms. The W=0.5 units go in only if every sample of the three mismatch records at ss_cold keeps positive headroom.
     - Row band1_input_noise at every corner in CI, and ``make mismatch-ss``. See Input noise in band 1 in the design notes.
   * - R23
     - The model's linearity and spectrum records were made on defaults from before the input pair was widened, the mismatch records did not give each sample's code, and 2 of 16 samples at ss_cold sat at code 0, the end of the trim range.
     - moderate
     - The model's defaults are refitted after R21 and the records depend on the refit (a stamp in make). Every mismatch sample prints its code. C0 is one Cu smaller, so the corners sit at codes 2, 13 and 30 and the largest step is 3.72 %.
     - ``make model-defaults``, ``make model-linearity``, ``make model-spectrum`` and ``make mismatch-ss`` with a code column, and row trim_step in CI.
   * - R24
     - ``make demo`` failed on a fresh clone, because the main configuration reads gm_cmfb's layout and the target built only the sequencer. ``make sim`` had the same gap.
     - moderate
     - Every make target depends on what its runs read.
     - ``.ci/run`` runs ``make demo`` on its fresh checkout before anything else is built.
   * - R25
     - With every hint removed, the ac bench at ss_cold found no operating point in any of its three runs, and the transient fallback stopped with "timestep too small". The hints named internal nets that an extracted cell does not keep.
     - serious
     - Every bench wakes its own circuit from power-down before its analysis (supply ramp with ``bias_en`` low and the integrators held, bias phase, release, settling) and starts its operating point from the node voltages that the wake leaves, taken from the netlist in hand. The cmfb_loop testbench, which at first found no operating point from its own wake at four of its six points, wakes at all six since the resistor bodies carry noise sources only in the noise bench (design notes, Operating point from a wake run). The circuit was not changed.
     - ``make op-check`` in CI: the ac bench at ss_cold with the input 0.1 V low in both bands, in the project and in a copy with every stored hint removed, must give the same code, f0 within 0.1 % and no transient operating point. See Operating point from a wake run in the design notes, and Simulating the macro in the datasheet.
   * - R26
     - ``headroom_mv`` read gm_in's, gm_q's and the buffers' devices by their schematic names, which extraction removes, and left gm_cmfb's sense pairs and mirror out.
     - serious
     - Vds comes from labelled nets, and Vdsat from a replica of each signal-path device in the bench, whose terminals copy the original's nets through unity-gain controlled sources. The replicas are typed out from the cell netlists. The figure now covers the sense pairs, their tails, fold diode and mirror, and in the ac bench the output buffers too.
     - ``tests/test_headroom_replicas.py`` regenerates the replicas and ``tests/test_layout.py`` checks that gm_cmfb labels every inner net they read. On the schematic the replicas agree with the devices' own figures within 0.09 mV at tt, ss_cold and ff_hot. See Headroom read from labelled nets in the design notes.
   * - R27
     - The restore step used the combined library's generic card, -2.47e-3/K at tt, 1.7 times res_xhigh_po_0p35's -1.47e-3/K, which overstated R9's case and the drift analysis.
     - serious
     - The 0p35 card, about 27 C.
     - ``tests/test_res_tc.py`` at -20 and 85 C.
