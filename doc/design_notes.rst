Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

Current sources scaled by width
-------------------------------

- Failure: with the tails and loads drawn as single wide devices (W equal to the current in units of 1/6 uA), the LP common mode sat at 1.34 to 1.56 V with the CMFB out of range, and the ntail units of bias_gen sank 0.126 uA instead of 0.167 uA.
- Cause: the kit's narrow-width effect. At equal Vgs an L=8 NMOS carries 1.11e-7 A/um at W=1 and 1.60e-7 A/um at W=16, and an L=12 PMOS 1.60e-7 A/um at W=1 against 0.81e-7 A/um at W=8, so a width ratio is not a current ratio.
- Fix: every current source, load, cascode and the reference diode are repeated unit devices (NMOS W=1 L=8, PMOS W=1 L=12, cascode W=2 L=1).

CMFB output too low for a diode load
------------------------------------

- Failure: a diode fed straight from the vcm-side drains of the sense pairs sat at cml, only 0.34 V at ss_cold, which put the sense pairs in triode.
- Cause: the PMOS load unit needs a Vsg of about 1.28 V at ss_cold.
- Fix: the sensed current is mirrored by a PMOS pair and taken from a fixed ntail sink on cml, with an en-gated switch so that the sink draws nothing in power-down. The CMFB draws 2.5 uA per integrator instead of 1.5 uA.

Resistor bodies and the operating point
---------------------------------------

- Failure: the ac bench was voided at ss_cold and ff_hot by "out of range for sqrt" errors in the degeneration resistors of gm_f and gm_fb.
- Cause: Newton steps from the simulator's default starting point do not converge on this core, so ngspice falls back to gmin stepping. Its trial points put thousands of volts across the behavioural body of res_xhigh_po, whose expression then fails. A single resistor swept to ±1 MV shows the same error. Each ``op`` starts afresh, so the solution of the previous code is no help.
- Tried and dropped: a 10 GOhm shunt on every node converged at tt only and moved VCM by 2 mV. Gentler gmin steps cut the errors but did not end them. The transient operating point converged without errors to wrong levels (BP at 0.54 V), because the integrators do not reach DC in a pseudo-transient.
- Fix: ``benches/nodeset.inc`` holds a hint for every node of the core, from the operating point at each corner, chosen by the supply. ``scripts/make_nodeset.py`` writes it from three ``print all`` dumps. With the hints and 500 Newton iterations every code converges directly at every corner.
- Failure: 7 of the 16 mismatch samples at tt still fell back to gmin stepping and were voided, because their offsets move the solution away from the nominal hints.
- Fix: gmin and source stepping are switched off, and the fallback is a transient operating point of 5 ms (``optran 1 0 0 10u 5m 0``), 25 times the slowest time constant. On a failing sample it lands within 0.3 uV of the gmin-stepping solution at the BP node.

Input headroom at ss_cold
-------------------------

- Failure: with the planned Vgs of 0.53 V, the tails had no headroom at ss_cold.
- Cause: the body effect raises the input Vgs to 0.65 to 0.70 V at ss_cold.
- Fix: wide input devices in weak inversion, at one current density in every transconductor (gm_in 40/4, gm_cmfb 10/4, gm_q 5/4).

Gain short of the resistor ratio
--------------------------------

- Failure: the peak gain was 0.75 dB under the ideal 18.06 dB.
- Cause: the output conductance of the integrating nodes adds to Gm_q.
- Fix: L=4 inputs recover 0.26 dB. The remaining 0.5 dB is inside the gain window.

Trim switch resistance
----------------------

- Failure: unit-size select switches have 330 kOhm of on-resistance at ss_cold, which would make Q depend on the code.
- Fix: select switches are 2 um (NMOS) and 4 um (PMOS) wide for each unit they connect.

Floating cascode sources in power-down
--------------------------------------

- Failure: in gm_in and gm_q the node between a load and its cascode was held only by a cascode whose gate and drain are both at VSS in power-down.
- Cause: that node charges from the load's leakage and settles at a different level from operation and from power-up.
- Fix: an NMOS pull-down driven by enb on each cascode source, in every transconductor.

Bias lines
----------

- Failure: the load under the cascode replica kept only 0.19 to 0.23 V of Vsd.
- Cause: the replica used a narrower load, which in this kit is not weaker, and L=22 has no model.
- Fix: the replica is a W=1 stack of L=12 and L=10, which leaves 255 to 308 mV over the corners.
- Failure: with its cut switch at the top, the pcas branch floated in power-down once pcas was grounded.
- Fix: an NMOS cut (gate en) between the cascode drain and pcas.
- Failure: an 8 MOhm VCM divider on 50 pF of parked trim units left VCM some 10% short at the end of the bias phase at ss_cold.
- Fix: 20 units of l=20 (about 3 MOhm at tt, 0.61 uA).
- Failure: the output buffer's first-stage output sat only about 0.45 V above ground at ss_cold.
- Cause: this kit's PMOS Vsg reaches about 1.1 V at ss_cold.
- Fix: a W=4 L=2 input pair and a W=8 L=1 mirror.

Sequencer and logic
-------------------

- Failure: clocked gate-level kit flops in ngspice captured late or never, depending on load and time step.
- Cause: not proven. The kit's cell netlists carry no parasitic capacitance or junction areas.
- Fix: none yet. The gate-level netlist is checked in Icarus with the kit's Verilog models. The power-down bench holds it in reset and drives the core's controls from sources at the levels that the sequencer gives.
- Failure: the kit buf_4 on READY sits near half the supply while VDD is below about 0.6 V, even with its input low.
- Cause: subthreshold CMOS during the supply ramp.
- Fix: ``ready_early_v`` is read from the moment PD first reaches half of the final VDD.

Centre frequency with the resistor's real coefficient
------------------------------------------------------

- Failure: with every res_xhigh_po body length scaled by the model card's coefficient, the ac bench picked code 0 at ss_cold and missed f0 after trim by 2.74%.
- Cause: ngspice drops tc1 and tc2 of the behavioural body, and the first array was sized for the span that ngspice shows. f0 at code 0 was 9.73 kHz at ss_cold and 19.09 kHz at ff_hot, a 1.96:1 span against the array's 1.95:1.
- Fix: the ac, hd3, noise and system benches became command benches that write the scaled lengths into their own copy of the cell netlist and print ``res_tc_factor``. The array was widened to ``Cu/C0`` near 0.035 and recentred so that ss_cold trims to code 1 and ff_hot to code 30.
- Failure: after the transconductor resize and the drawn core, ff_hot ran out of codes (code 31, 2.13% off).
- Cause: the resize and the extracted wiring moved f0 at code 0 by 2 to 4%.
- Fix: C0 side 71.5 um and Cu side 13.41 um, solved from f0 at codes 0 and 31 at ss_cold and ff_hot with the kit's MIM density at each cap corner. ss_cold now trims to code 1 and ff_hot to code 30, each with one code in hand.

Offset against headroom at ss_cold
----------------------------------

- Failure: over 16 mismatch samples at ss_cold with the coefficient restored, ``headroom_mv`` fell to 4.7 mV and ``lp_offset_mv`` reached -82 mV.
- Cause: gm_f's CMFB tail had only 21 mV of nominal headroom and gm_fb's tails 63 mV, and half of the LP offset variance came from gm_in's tails.
- Fix: nfet_01v8_lvt inputs in gm_cmfb (the tails gain about 0.1 V), W=8 CMFB sense pairs (a lower Vgs lifts their tails), and W=1 L=16 tail units at twice the count, which carry the same current with four times the gate area. The BP-node loads were left at their size, because more gate area on the BP line costs the BP common-mode loop its phase margin.

Operating points at a crossing and in mismatch samples
------------------------------------------------------

- Failure: at ff, 85 C, 1.62 V every operating point of the ac bench fell back to the 5 ms transient, and so did 6 of the 16 samples at tt.
- Cause: the hints picked a corner's solution by the supply, so fast devices at low supply got the slow corner's levels. The buffer outputs had no hint at all.
- Tried: a first solution with ``hold`` closed failed in the same way, so the differential loop was not the cause.
- Fix: each hint is the straight line in VDD through the typical solutions at 1.62 V and 1.98 V, and the buffer outputs are hinted too. ``make nodeset`` rewrites both hint files from the ac bench. The power-up runs of the pd and system benches start from 0 V with ``uic``, since their hints describe a powered core.

Drawn core in the benches
-------------------------

- Failure: with gm_cmfb extracted, every bench that includes the hints was voided by a ``.nodeset`` syntax error, and the headroom probes of hd3 named devices that no longer existed.
- Cause: Magic numbers the devices afresh and gave the degeneration chain's inner nets generated names.
- Fix: the layout labels the inner nets, the hints skip nodes inside kit devices, and the margins of gm_fb and gm_f take Vds from their nodes and Vdsat from the twin unit of gm_in. Their sense pairs have no twin and are left out of ``headroom_mv``.
- Failure: the LVT variant of the drawn cell failed the lvtn spacing rule.
- Cause: each input finger had its own lvtn box, 0.04 um from the next.
- Fix: one lvtn box over the whole input row.
- Failure: with the bench's other blocks listed as cells without layout, signoff judged the drawn cell's row on the schematic.
- Fix: those blocks are the fixture of the gm_cmfb_loop bench and are included in the deck, so the row is judged on the drawn cell alone. They are judged in the main configuration.
- Failure: a degeneration unit drawn 17 um long instead of 27 um was expected to pass LVS and be caught by simulation only.
- Cause: signoff's LVS merges the series chain and compares its length within 1%, so a change under 1% of R moves no row and anything larger fails LVS.
- Fix: the planted layout fault is caught by LVS, and its entry says so.
- Failure: after the tail resize the drawn cell grew into a strip of 408 by 102 um (41,776 um²).
- Cause: every matched set sat in one row, and the tail row alone held 22 units of L=16.
- Fix: rows are folded at 105 um in whole ABBA groups, with every other row mirrored (BAAB under ABBA), so each half of a pair keeps one centre. The cell is 130.6 by 141.0 um (18,421 um²), and its wiring capacitance rose from 980 to 995 fF.

Headroom read from labelled nets
--------------------------------

- Failure: ``headroom_mv`` read gm_in's, gm_q's and the buffers' devices by their schematic names, which disappear once gm_in and gm_q are extracted. The drawn gm_fb and gm_f borrowed Vdsat from gm_in's and gm_q's units, and their sense pairs and mirror were left out.
- Fix: the ac and hd3 benches include a replica of every signal-path device, of the original's model and size, whose terminals are driven by unity-gain controlled sources from the nets that the original's terminals sit on. The replica has the original's Vdsat and draws its current from the sources, not from the core. Vds is taken from the same nets. ``benches/headroom_replicas.py`` types the replicas out from the cell netlists.
- Note: on the schematic in band 0 (``signoff sim ... ac --schematic --at band=0 --at vin_shift=0``), the replicas agree with each device's own Vds and Vdsat within 0.09 mV at tt, ss_cold and ff_hot. The whole difference is in the loads, where a device's own Vds is taken inside its series resistance.
- Note: the ac bench now counts the CMFB sense pairs, their tails, fold diode and mirror, and the output buffers. At ss_cold in band 0 the buffers' input tail is the worst device, at 28.0 mV with 0.1 V of swing set aside, where the transconductors alone keep 47.2 mV (gm_q's tails). The sense pairs keep 84.2 mV and the CMFB tails 73.6 mV there. Both figures are from the ac bench with gm_cmfb extracted. At tt and ff_hot the loads stay the worst, at 94.2 and 101.5 mV.

Deck runner
-----------

- Failure: the first cut of ``benches/run_deck.py`` failed 14 of its 20 tests. It took a blank or element line for the title, dropped figures written as ``x=1`` or with a plot prefix, and missed several ngspice error lines.
- Cause: patterns narrower than what ngspice and signoff write.
- Fix: a title check, the figure forms that signoff reads, more error patterns, and the transient operating-point check for every deck it runs.

Logic testbench, reset test and flow
------------------------------------

- Failure: the first reset test counted every sample as unknown (163 of 163), on the RTL and on the gate-level netlist alike.
- Cause: in Icarus 13, ``$isunknown`` of a concatenation of single bits always returns 1.
- Fix: the outputs are reduced by XOR and the result is compared with ``1'bx``.
- Failure: the READY-time check of the logic testbench failed at every wake-up.
- Cause: the half clock period is rounded to 1 ps, so 26 simulated periods lie 3.25 ps from 26/32768 s, against a tolerance of 1 ps.
- Fix: the edge count is the exact check, and the time is held within 1 ns.
- Failure: a "don't check" marker written as ``3'bxxx`` became 000 in Verilator, which would have failed correct edges whenever PD moved within 1 ns of a clock edge.
- Cause: Verilator has two states.
- Fix: an explicit condition replaces the marker.
- Failure: the flow's setup slack was set by an arbitrary output budget (24,411.85 ns from an output delay of 20% of the period).
- Cause: bias_en, hold and READY drive analog switches that no clock samples.
- Fix: the outputs carry a load but no output delay.
- Failure: the stock flow reports only the worst slack over both Liberty corners.
- Fix: a hook after its final report writes each corner's slack, and the flow bench checks that the worse of the two equals the flow's own worst-slack metric.

Input noise
-----------

The stretch row input_noise (at most 30 uVrms from 1 to 100 kHz, by ``.noise``) was missed at 50.7 uVrms at ss_cold, 42.5 at tt and 34.6 at ff_hot, with gm_in's tails 42 to 45 % of the output noise power. Five attempts followed, each judged with the noise bench at ss_cold and tt and the ac bench at ss_cold.

- Attempt 1: a degenerated copy of the tail line (``ndeg``) in bias_gen, and one L=10 res_xhigh_po unit under each side of gm_in's tails. Noise fell to 39.0 uVrms at ss_cold, but ``headroom_mv`` fell to -61.5 mV. The resistor drop is 122 mV at ss_cold, with the resistor at its high corner, which left gm_in's tails 38.5 mV of raw margin.
- Attempt 2: attempt 1 with ``nfet_01v8_lvt`` inputs in gm_in, which lift the source nodes about 0.1 V. ``headroom_mv`` came back to 43.9 mV at ss_cold, and the noise was 39.9 uVrms at ss_cold and 34.1 at tt. The split tails of gm_cmfb then gave 48 % of the noise power.
- Attempt 3: gm_q's and gm_cmfb's tails on ``ndeg`` over their own resistor chains. No operating point was found at ss_cold ("out of range for sqrt" in a resistor body of the drawn gm_fb). The layout script had put the tail resistor row above the degeneration row, and the stubs of the two rows met in the channel between them at the same x, so the extraction joined a tail node to the degeneration chain. The simulation had been run without DRC and LVS of the changed cell.
- Attempt 4: attempt 3 with the tail chains drawn in the degeneration's own row (a layout test now keeps every resistor in the first row), DRC and LVS clean, and fresh hints. The noise was 31.2 uVrms at ss_cold, 28.5 at tt and 25.8 at ff_hot. gm_in's PMOS loads then led with 26 %.
- Attempt 5: every load unit and CMFB diode unit from W=1 L=12 to W=1 L=20, with the pcas replica in bias_gen at L=40 to match. The loads keep 85 mV above Vdsat at ss_cold. The row is met at 29.6 uVrms at ss_cold, 27.2 at tt and 24.9 at ff_hot. The cost is the CMFB phase margin, which fell from 73.5 to 60.8 deg at tt because the common-mode line drives longer gates, and the margin at ss_cold, which is only 0.4 uVrms. Active power rose from 36.6 to 37.0 uW.

Two faults were met on the way:

- Failure: the startup bench stopped with "Too few parameters for subcircuit type bias_gen" after ``ndeg`` came in, and the buffer loop bench found no operating point at ss_cold.
- Cause: startup.sp still passed seven ports, and buffer_loop.sp had no hints, so the first Newton steps at -20 C took the ``ndeg`` chain's resistor bodies outside their model. Both benches also still put every long gate load on ``ntail``.
- Fix: the port is passed, the gate loads are split between ``ntail`` (60 units) and ``ndeg`` (52), and the buffer loop bench hints ntail, ndeg and pcas.
- Failure: after attempt 4 the trimmed f0 at ss_cold was 1.16 % off (code 1) and code 31 at ff_hot lay only 2.0 % below 10 kHz.
- Cause: the transconductors' new operating points moved f0 at each end of the range.
- Fix: we fitted 1/f0 as linear in code at each corner and set ``C0`` to 71.16 um and ``Cu`` to 13.67 um a side. ss_cold trims to code 1 (-0.41 %), tt to code 12 (+0.04 %) and ff_hot to code 29 (-0.07 %), with 3.3 % and 3.5 % of trim in hand at the two ends.
- Failure: the layout test of matched rows failed (128 um against 105 um) once the loads were L=20.
- Cause: one ABBA group of load units between two dummies is wider than the fold width.
- Fix: rows fold at 129 um. The cell is 24,243 um².

Over the 16 mismatch samples at ss_cold (``make mismatch-ss``) every row is still met, but the smallest ``headroom_mv`` in the ac bench fell from 38.2 to 15.1 mV and ``lp_offset_mv`` now spans -64.2 to +50.6 mV.

Model
-----

- Failure: at ss_cold (-20 C) the transfer sweeps of gm_in and gm_cmfb lost Newton convergence at about 0.17 V differential and fell back to slow transient points.
- Cause: not found. An operating point solved from the hints at 0.16 V fails as well, so it is not the step size.
- Fix: a slow ramp of +-0.3 V over 4 ms in a transient, with the rising and falling halves averaged so that the capacitive currents cancel.
- Failure: the ramp stalled at 85 C, and the run grew to 1 GB.
- Cause: the trapezoidal rule rang on the common-mode nodes after the ramp's corner.
- Fix: Gear integration for the ramp, and only four vectors saved.
- Failure: at the default reltol the transfer carried a sawtooth of about 120 uV at the input, about the size of the cubic term.
- Fix: reltol 1e-5 during the ramp, which leaves residuals of a few uV.
- Failure: the sweep stopped converging when it drove the output buffers too.
- Cause: a unity-gain buffer leaves its range in a wide ramp.
- Fix: a separate source drives the buffers and the trim array in AC only.
- Failure: one mean cubic term cancelled itself at ss_cold, where the three transconductors' terms are -0.042, -0.048 and +0.025 1/V².
- Cause: at the centre frequency, gm_q's and gm_cmfb's harmonics reach the BP node a quarter period apart.
- Fix: ``A3`` is their equivalent, weighted 3/Q and 2 and combined in quadrature.
- Note: the BP node's output conductance is 5.5 to 6.9 % of ``Gm_q``, against the 3 % of the budget. This is consistent with the peak gain sitting 0.7 to 0.9 dB under the resistor ratio.
- Failure: ``make model-linearity`` and ``make model-spectrum`` stopped with "Can't write file" from Verilator when their folder was given as a relative path (their default, ``build/model_records``).
- Cause: the model is built and run from inside that folder, so a relative path pointed below itself.
- Fix: the records script resolves its folder first.

Temperature drift
-----------------

The stretch row temp_drift (one code chosen at 27 C, the centre frequency within 5 % over -20 to 85 C, from the model) is missed. In the clean-clone CI run of 2026-12-27 at f55d92c the model bench at tt picks code 11 at 10075 Hz and gives 9569 Hz at -20 C and 10605 Hz at 85 C, so ``temp_drift_pct`` is 6.05.

Analysis. Each integrator's f0 goes as ``1/((R + 2/gm) C)``. The body of res_xhigh_po_0p35 has tc1 = -1.47e-3/K and tc2 = 2.7e-6/K² in the kit's card, so R is 1.075 times its 27 C value at -20 C and 0.924 times at 85 C, and the MIM capacitor has no coefficient in the kit. The input pair's ``1/gm`` rises by about +1900 ppm/K (an LVT input at 1/3 uA gave 8.70, 7.96 and 7.11 uA/V at -20, 27 and 85 C, so it runs in moderate inversion), and ``2/gm`` is 13 to 14 % of ``R + 2/gm``. In the CI run's model f0(85 C)/f0(-20 C) is 1.108 to 1.110 over the 32 codes, so no single code can come closer than (1.108 - 1)/(1.108 + 1), which is 5.1 %. Code 11, the nearest at 27 C (0.75 % high), gives 6.05 %, and code 12 gives 6.58 %.

The row is not shown out of reach. The bound of the design as built lies 0.1 % over the limit, and a larger ``2/gm`` share lowers it, as attempt 2 below showed. A code chosen at 27 C can also sit up to half a step (about 1.8 %) from 10 kHz, which adds to the bound. The three attempts below ran while the benches restored 1.7 times the card's coefficient (see Resistor coefficient from the wrong card), so their figures and the bound of 9.85 % that they were measured against are not this circuit's. How large a step of attempt 2's kind the card's coefficient needs has not been run, and new attempts with it are the open work on this row.

- Attempt 1, the code choice: the code that holds the worst deviation over temperature lowest while its error at 27 C stays within 2 %. Only code 12 keeps the 27 C error within 2 % (code 13 is 2.46 % off), so the rule gives 11.25 % again. The bench keeps the nearest code, because a part trimmed at 27 C has no hot or cold data.
- Attempt 2, a larger ``2/gm`` share: every input pair in moderate inversion at the same current density (gm_in W=4, gm_q W=0.5, gm_cmfb W=1, all L=16) with the unit resistor shortened to 19.35 um to keep ``R + 2/gm``. The model gave 9740, 10097 and 10541 Hz at -20, 27 and 85 C with code 13 (5.41 %), or 4.98 % with code 14 at 1.49 % from 10 kHz at 27 C. The whole core found no operating point with the old hints, so model_agreement, ac, hd3 and noise were not measured. The input Vgs rises by about 0.25 V, which would take the ss_cold headroom (47.9 mV before), and the degeneration factor falls from about 4.9 to 1.6, which costs linearity. It was not kept.
- Attempt 3, a composite unit: each degeneration unit as res_xhigh_po (l=12.705) in series with the kit's n-well resistor (``rnwell``, w=2 l=123.4, whose coefficient ngspice keeps), each about half of the unit at 27 C, so every ratio holds. It was applied in a copy of the benches' netlist rewrite only, at schematic level. The model gave 9856, 10005 and 9867 Hz at -20, 27 and 85 C (1.44 %, met), and the ac bench met every row at ss_cold (code 2) and ff_hot (code 27). It adds about 0.01 mm² of n-well, whose value depends on its bias to the substrate and whose junction capacitance the model leaves out, and it changes the degeneration material that the specification fixes as res_xhigh_po. It was not kept.

Two kit facts were met on the way. The n-well resistor is named ``rnwell`` under signoff's combined library (``sky130_fd_pr__res_generic_nw`` is unknown there), and its sheet has no process corner. res_xhigh_po_0p35 at l=27 is 198.9 kOhm in that library.

Merging the parts
-----------------

- Failure: after the quieter transconductors came in, the model's block deck would have biased gm_in and gm_q from ``ntail`` and left gm_cmfb and bias_gen a port short.
- Cause: the cells gained the ``ndeg`` port while the block deck was being written against the earlier cells.
- Fix: the block deck passes ``ndeg`` as ``spice/biquad.spice`` does, and the model bench carries the hint on ``ndeg`` over. The model then agreed within 0.09 % at tt.
- Failure: the first datasheet plot of the response had colliding labels on its log axis and was 182 kB.
- Cause: matplotlib labels the minor ticks, and 32 antialiased traces need many colours.
- Fix: fixed major ticks from 2 to 50 kHz, no minor labels, and a 256-colour palette (48 kB).
- Failure: ``make datasheet-plots`` first stopped with "No rule to make target '/gm_cmfb.gds'".
- Cause: the target's prerequisites named ``LAYOUT`` before the Makefile defined it, and prerequisites expand at once.
- Fix: the target sits after the drawn core's section.

Second band
-----------

Band 1 (5 kHz) scales the impedance of the four signal transconductors by two, as the plan gives. Each degeneration chain carries a segment of ``R_x/2`` on each side that NMOS switches bypass in band 0, each tail's own chain doubles the same way, and bias_gen's ``ndeg`` replica runs at half its current in band 1, because a second diode unit (``xmpdio2``) is switched beside the mirror's own. In gm_cmfb 6 of the 18 sink units sit behind a switch, so the CMFB diode current halves with the load current and the loop balances at VCM (review R17). The band lines come from kit inverters in squelch_core, as every control line does.

The switches are W=1 L=0.5 NMOS units at the source nodes with their gates at VDD in band 0. Each segment is bypassed by 8 units in gm_in, 2 in gm_cmfb and 1 in gm_q, in proportion to the segment, so ``R_on/R_x`` is the same in every transconductor. At ss_cold one unit is about 5 kOhm, which is about 0.16 % of ``R_x`` on each side.

- Failure: after gm_cmfb was redrawn with its switches, the Q spread over the 32 codes was 1.67 % at ss_cold and 1.70 % at ff_hot, against 0.59 % at tt before the band, still within the 3 % row.
- Cause: the band switches were drawn in a row of their own beyond the tail rows, so the wires from the chain's ends to the switches added about 31 fF to the source nodes, and the switches' junctions add more. That capacitance shunts the degeneration at high frequency, and more so at the low codes.
- Fix: the switches sit in the row next to the degeneration resistors, which brings the wiring on the chain's ends from 113 to 82 fF. The spread at tt was then 1.42 %, and after gm_in's pair was widened (see Input common-mode range) the CI run gives 1.04, 0.87 and 0.82 % at tt, ss_cold and ff_hot.
- Failure: the band-1 phase margin of the BP common-mode loop fell from 60.8 to 53.8 deg at tt, where the plan expected it to rise. The row (at least 45 deg) is met, and the CI run gives 54.1, 55.0 and 53.4 deg in band 1 against 61.0, 61.8 and 60.4 deg in band 0 at tt, ss_cold and ff_hot.
- Cause: the CMFB diode carries half its current in band 1, so its gm halves and the pole at the common-mode line moves down by about the same factor as the loop's crossover. The plan counted only the lower loop gain.
- Fix: none needed for the row. The margin is judged in both bands at every corner (row band1_cmfb_stability).
- Failure: the pd bench found ``pd_no_float`` at 774.7 mV at tt and 792.9 mV at ff_hot, at bias_gen's second diode node.
- Cause: in band 0 that node sits between two PMOS that are both off in power-down, the diode unit (gate at VDD) and its band switch, so it kept whatever it held. The replica chain's lower segment was held only by leakage as well, at 13 mV of difference.
- Fix: a PMOS from VDD, gated by ``en``, on each node, as on the mirror line. ``float_mv`` is then 4.0 mV at tt and 4.8 mV at ff_hot, and 4.03, 5.3 and 4.31 mV at tt, ss_cold and ff_hot in the CI run.

TRIM and BAND now reach the analog blocks through the sequencer's registers (review R18):

- Failure: read literally, a restart on every change of the registers would have counted the first code after PD as a change. The count would have been set to the start of the settle phase, ``hold`` released on one count value would never have fallen, and READY would have risen with the integrators shorted.
- Fix: while ``hold`` is high the registers follow the pins and the count is left alone. ``hold`` is released by phase. A planted case (the restart allowed in the bias phase) is caught by the logic testbench.
- Failure: the system bench's d_cosim stopped on the new sequencer.
- Cause: its vectors were wired for the old two inputs and three outputs.
- Fix: 8 inputs and 9 outputs, most significant bit first as ngspice's Verilator shim orders them, with the core's code lines taken from the sequencer.
- Failure: the pd bench's power-up run ended in "timestep too small" with 2 us steps through the supply ramp.
- Cause: the cleared code flops now drive the trim and band lines during the ramp.
- Fix: steps of at most 0.1 us through the ramp. The bench takes about 2 minutes.
- Note: the sequencer grew from 50 to 115 kit cells with the three 6-bit code registers. The kit's Liberty gives 1.435 uW of leakage for them at ff_100C_1v95, about 0.74 uA at 1.95 V, which the SPICE figure of ``pd_current`` leaves out (see Limits of the simulation in the datasheet).

Records after the merge
-----------------------

- Failure: ``make model-defaults`` and ``make trim`` stopped with "Undefined parameter [vin_shift]" in the model's whole-core deck.
- Cause: the hints read the input level, and the deck had no such parameter.
- Fix: the deck sets ``vin_shift`` to 0 and takes its input level from it.
- Failure: ``make crossings`` found four run folders where it expected one, and then an unknown row in signoff's table.
- Cause: ``signoff sim`` also ran every row's own band and input level, and the table knew only the locked rows.
- Fix: each crossing bench is pinned to band 0 at the nominal input level, and the table reads the project's rows too and leaves out those with a band or level of their own. signoff refuses a parameter that a deck never reads, so each bench is pinned only to the parameters its deck reads.
- Failure: signoff reported the band-change common-mode error of about 0.01 mV as not measured.
- Cause: signoff doubts a figure that seems to lack its unit's prefix unless the bench lists it as printed (its help on decks), and 0.01 mV looks like a value in V.
- Fix: ``cm_error_mv`` is listed in the bench's ``as_printed``, since the value is in mV as printed.
- Note: ``make datasheet-plots`` runs the ac and system benches without pins, so each also runs its band-1 and input-level points, which the plots leave out.

Input noise in band 1
---------------------

The stretch row band1_input_noise (at most 30 uVrms from 1 to 100 kHz) is missed at ss_cold in the CI run of 2026-12-25 at 31.86 uVrms, against 29.46 in band 0. It is met at tt (28.82) and ff_hot (26.01). Three attempts have been made, each in a copy of the cells. None is part of the design yet, so the row is pending with the figure above.

- gm_in's PMOS loads give 27.8 % of the output noise power at ss_cold in band 1, against 18.5 % at tt in band 0. The loads run in strong inversion, so their gm falls only as the square root of the halved current while ``Gm_in`` halves, and their noise referred to the input rises. This is the likely cause and has not been checked by a run.
- A load cannot be changed in gm_in alone, because every load unit mirrors the CMFB diode of gm_fb (drawn), and the cascode replica in bias_gen matches a load unit. Candidates for the attempts: switch off half of every load and diode unit in band 1 so that each unit keeps its band-0 current (this needs a band-1 control line of PMOS polarity in every transconductor and a redraw of gm_cmfb), or longer load and diode units in both bands, which costs CMFB phase margin as the move from L=12 to L=20 did.
- Attempt 1, in a copy of the cells (``signoff sim ... --schematic``, so gm_cmfb from its schematic as well): every load unit, CMFB diode unit and the cascode replica in bias_gen from W=1 to W=0.5 at L=20, which keeps every mirror ratio. At ss_cold band 1 gave 29.35 uVrms (31.44 for the same run of the design as built) and band 0 27.31. At tt band 1 gave 27.31. The BP common-mode loop's phase margin rose to 68.8 deg in band 0 and 63.1 deg in band 1 at tt, because the loop drives less gate area. The ac bench at ss_cold kept every row (f0 1.06 % off, 17.36 dB), but ``headroom_mv`` fell from 47.2 to 32.5 mV, and under the full-scale tone of the hd3 bench from 58.7 to 31.8 mV (-80.78 dBc). At the low input end the gm_in tails still set 12.1 mV. It meets the row, and it is to be taken into the design with gm_cmfb redrawn, fresh hints, and the mismatch samples at ss_cold rerun to show the headroom over mismatch.
- Attempt 2, as attempt 1 with the cascode replica kept at W=1: 29.21 uVrms at ss_cold in band 1, but ``headroom_mv`` at ss_cold fell to -28.8 mV in the ac bench and -30.7 mV under the tone (-77.14 dBc). The replica then holds pcas for a wider unit, so the narrower loads are left too little Vsd. Rejected.
- Attempt 3, as attempt 1 at the kit's least width, W=0.42, replica included: 28.25 uVrms, but ``headroom_mv`` at ss_cold fell to -5.3 mV in the ac bench and -7.0 mV under the tone (-77.90 dBc). Rejected.
- Attempt 1 is the one to take into the design, with gm_cmfb redrawn (its script takes the sizes), fresh hints, and the mismatch samples at ss_cold rerun to show the headroom over mismatch. The drawing of gm_in and gm_q is a natural point to do it, since their loads are redrawn then.
- With Q at 2 (see Q of 2) the circuit as built gave 30.29 uVrms at ss_cold in band 1 and 28.03 in band 0 (``signoff sim ... noise``, gm_cmfb extracted), still over the row. Attempt 1 on the same circuit, with gm_cmfb redrawn, gave 28.30 uVrms, and was put in the design on the condition that every sample of the three mismatch records at ss_cold keeps positive headroom.
- Failure: with the benches that read headroom from labelled nets (see Headroom read from labelled nets), the ac bench over 16 samples at ss_cold gave -9.53 mV at the nominal input and -9.34 mV at the low input end, both in sample 8 at gm_fb's tails, and -2.4 mV in sample 4. Band 1 kept at least 18.4 mV.
- Cause: the narrower loads match worse. The LP-node offset spread to -99.8 to +83.1 mV (43.6 mV at 1 sigma), and gm_fb's tail source follows its LP gate, so a sample with a large LP offset takes the tails' margin.
- Fix: none within this stretch row. The narrower units were taken out again, so the design keeps W=1 loads, and band1_input_noise stays pending at 30.29 uVrms at ss_cold. A larger tail area in gm_fb, or more headroom for its tails, would be the way to give the narrower loads room, which the drawing of the integrating side can take up.
- Result: with the restored coefficient at the res_xhigh_po_0p35 card's value (see Resistor coefficient from the wrong card), the design as built meets the row at 29.44 uVrms at ss_cold in band 1, and 27.28 and 25.46 at tt and ff_hot (clean-clone CI run at f55d92c). The only change is the factor at ss_cold (1.075 in place of 1.123), and the noise there fell from 30.27 to 29.44 uVrms. The margin is 0.56 uVrms, and the narrower loads stay out.

Input common-mode range
-----------------------

The port table allows the input legs 0.1 V either side of 0.55 VDD. gm_in's source nodes follow the input, so the low end takes Vds from its tails, and the slow cold corner is the worst case.

- Failure: with the input at 0.55 VDD - 0.1 V at ss_cold the ac and hd3 benches found no operating point ("out of range for sqrt"). By hand the 40 um pair left its tails 44 mV above Vdsat, 15 mV in the worst of 16 samples.
- Fix: gm_in's input pair is six times as wide for its current as gm_q's and gm_cmfb's (240 um), so its Vgs falls and the source node rises. At ss_cold its tails now keep 112.1 mV at the low end and 196.8 mV at the nominal level, and 103.2 mV in the worst of 16 samples at the low end. The hints gained a term in the input level, so they no longer assume 0.55 VDD.
- Cost: gain rose by about 0.11 dB at tt against a copy of the same run with the 40 um pair (the pair's ``2/gm`` share fell). The trimmed codes stayed 12, 1 and 29, but f0 at those codes now lies 0.81 to 1.35 % under 10 kHz, and the slow end of the trim has 2.3 % in hand (code 0 at 10233 Hz at ss_cold) where it had 3.3 %. The wider pair's drain capacitance on the BP node is the likely cause, which no run has isolated. Band 1 sits about 1.2 % higher against its own target than band 0, so the array was not recentred, since moving it would trade one band's error for the other's.
- Failure: the ac and hd3 benches took the input Vdsat of the drawn gm_fb and gm_f from gm_in's input device, which no longer runs at their current density once widened.
- Fix: they take it from gm_q's input device.
- Failure: band 1 lost its operating point at tt once the hints were regenerated.
- Cause: the CMFB's band-sink node follows VDD in band 0 (0.34 V at 1.62 V) but sits at 0 V in band 1, and a constant band step fitted at 1.62 V was still 0.18 V off at 1.8 V.
- Fix: each hint's band term has its own supply slope, fitted from band-1 dumps at both supply ends. ``make nodeset`` now takes five ac dumps at tt.
- Failure: mismatch and hint runs also ran every row's own band and input level, and the mismatch table found no samples.
- Cause: ``signoff sim`` adds every row's ``at`` point unless the command line pins it, and the table named the folders as typed rather than as signoff writes them.
- Fix: every parameter is pinned on the command line, and the table uses signoff's folder names.
- Failure: with the new hints the pd bench found no operating point at ff with 1.62 V and at the fast transistors with high passives, although it passed at ff_hot.
- Cause: PD stayed low until 300 us with the clock idle, so the operating point alone decided what the code flops held. It found the band flop at 1, and the core in band 1 disagreed with the band-0 hints. A nodeset on the flop outputs did not steer it.
- Fix: the sequencer's PD is high from the start, so its registers are cleared and drive band 0 and code 0 into the core. The core's own controls still run it until 300 us.
- Failure: the first whole run after the merge voided the band_change rows at every corner ("Cannot compute substitute" in a hint).
- Cause: the hints now read ``band``, and the band-change deck had no such parameter, because its band comes from a pin source. The bench had been run only against the earlier hints.
- Fix: the deck sets ``band`` to its starting band, and a test checks that every deck of the system bench gives the hints their parameters.
- Note: that run took 857 s. To keep the whole run under 15 minutes with the band-change runs in it, the hd3 bench takes steps twice as long in band 1, which keeps 200 steps a period of the tone. At ss_cold in band 1 it gives -82.23 dBc against -82.18 dBc with the shorter steps, with the same headroom, in about two thirds of the time. The next whole run, with the band-change runs, took 883 s.
- Note: at ss_cold VCM is within 4 mV of its final value 273.6 us after enable in the startup bench, 29.4 us after the 244.2 us bias phase ends and well before READY. vcm_gen's comment says so.

Over 16 mismatch samples at ss_cold (``make mismatch-ss``) every row is met at the nominal input level, at the low end and in band 1. The worst f0 error is 1.77 %, 1.76 % and 0.87 %, and the smallest ``headroom_mv`` of the ac bench is 12.3, 3.2 and 60.7 mV. Under the full-scale tone the hd3 bench keeps at least 37.5, 38.1 and 37.0 mV. ``lp_offset_mv`` spans -30.3 to +90.0 mV at the nominal level, against -64.2 to +50.6 mV before the second band.

Q of 2
------

- Failure: the ac bench of the CI run of 2026-12-25 gave Q of 1.79 to 1.84 at tt, ss_cold and ff_hot in both bands, where the design aims at 2. Rejection was 9.14 to 9.33 dB and the peak gain 17.06 to 17.38 dB, both inside their rows but with little in hand.
- Cause: the output conductance of the integrating nodes adds about 11 % to ``Gm_q``, where the plan allowed 3 %. L=4 inputs (see Gain short of the resistor ratio) took back only part of it.
- Fix: gm_q's degeneration is 18 R_u, and its band-1 segments 9 R_u on each side. A 9-unit segment would get ``8 // 9 = 0`` band switches, so the switch count has a floor of one unit (0.14 % of R at ss_cold). The tails keep their 2 units a side, because a 1/R tail has no whole-unit form at 18 R_u, so ``I R`` is 0.60 V where the other pairs have 0.53 V. That only lowers gm_q's ``2/gm`` share a little, which the higher Q absorbs. The ac bench prints ``q_factor``, and rows q_factor and band1_q_factor hold it between 1.95 and 2.1 at every corner.
- Result (``signoff sim ... ac`` at each corner and band, gm_cmfb extracted, every other block schematic): Q 1.992, 1.966 and 2.001 at tt, ss_cold and ff_hot in band 0, and 2.005, 1.989 and 2.009 in band 1. Rejection 9.86 to 10.03 dB, peak gain 17.87 to 18.16 dB. ``headroom_mv`` at the operating point is unchanged (94.1, 47.2 and 101.4 mV in band 0). Under the full-scale tone the larger swing costs HD3 a little (-78.8 dBc at ss_cold and -67.1 dBc at ff_hot, against -81.4 and -67.8) and 6 mV of headroom at ss_cold (52.5 mV). The common-mode loops lost under 1 deg (61.0 and 59.6 deg at ss_cold and ff_hot in band 0, 54.1 and 52.6 deg in band 1).

Trim range's ends
-----------------

- Failure: 16 mismatch samples of the ac bench at ss_cold (band 0, nominal input) put 2 samples at code 0, the end of the trim range, with 1.82 % of error. The corners themselves sat at codes 1 (ss_cold) and 29 (ff_hot) in both bands, and the drawn wiring of the integrating side will add capacitance, which moves every code towards 0.
- Fix: C0 is one Cu smaller, a side of 69.81 um where it was 71.16 um (the kit's MIM model adds 0.15 um to each side). Each code then gives the capacitance that the code below gave before, so the corners sit at codes 2 (ss_cold), 13 (tt) and 30 (ff_hot) in both bands and every f0 that the array could reach is kept. The largest step grew from 3.59 to 3.72 % at ss_cold, as expected for one unit.

Operating point from a wake run
-------------------------------

Every bench but cmfb_loop now finds its operating point as the macro does on silicon. Before its analysis, each run simulates its own circuit waking from power-down: the supply ramps in 10 us with ``bias_en`` low and ``hold_in`` high, ``bias_en`` rises at 15 us for a 30 us bias phase with the integrators still held, and ``hold_in`` then falls for 60 us of settling (120 us in band 1), in steps of at most 1 us. The runner (``benches/run_deck.py`` with ``benches/wake.py``) builds that wake from the bench's own deck, with the same kit header, restored cells, sources and row parameters, and with the mismatch sample's own header. It writes the node voltages at the last time point as ``.nodeset`` lines, and the bench's own deck then runs from those hints. The power, pd and cmfb_loop benches now run through the runner for that reason, with the kit's resistor model as before. The system bench's trim search wakes its own deck the same way, and the model's block fixtures take the core's wake renamed to their cells. No stored hint on an internal net is left outside the cmfb_loop testbench, which still reads the block hints of ``make nodeset`` (see the cmfb_loop failure below).

- Failure: with every stored hint removed, the ac bench at ss_cold with the input 0.1 V low found no operating point. Newton steps drove the reference pin to about 20 kV, a res_xhigh_po body took the square root of a large negative number, and the 5 ms transient fallback ended in "timestep too small". The hints had been fitted at tt and named internal nets that an extracted gm_in or gm_q will not keep.
- Failure: the first wake hinted every node, and every code after code 0 diverged (OUTN at -18 V).
- Cause: the trim and band lines inside the core (``t0`` to ``tb4``, ``band0``) were hinted at code 0's levels, a full rail away from the next code's.
- Fix: the code, band, enable and hold lines get no hint, and neither do the nodes that the deck's own sources drive.
- Failure: the cmfb_loop bench still lost both operating points, even from a wake of 465 us that had VCM within 0.1 mV of its DC value. gm_in's source nodes went to 938 V.
- Cause: the hints reached inside the kit's resistor, onto the node that ngspice adds to each behavioural body (``rbody_3``) and onto the body's own ends. Without those hints the same run converged at once.
- Fix: no node inside a kit device is hinted, as the stored hints had done before.
- Failure: with 4 us steps the wake itself ended in "timestep too small" at ss_cold, 3 us after ``bias_en`` rose, with the same square-root errors in the resistor bodies.
- Fix: the wake keeps 1 us steps throughout.
- Failure: over 16 mismatch samples of the ac bench at ss_cold (``make mismatch-ss``), the wake of one sample at the nominal input (sample 4, at 5.3 us, in the supply ramp) and of one at the low input end (sample 11, at 18.5 us, as the bias turned on) ended in "timestep too small", with a res_xhigh_po body of the extracted gm_cmfb out of its model. The other 46 runs woke.
- Fix: a wake that fails is run once more in steps of 0.1 us, which woke both samples (about 100 s against 15 s). The log says so, and a wake that fails at 0.1 us as well fails the run.
- Failure: in the clean-clone CI run after the merge of the Q and trim-range repairs, the cmfb_loop bench found no operating point from its own wake at tt in both bands, at ss_cold in band 1 and at ff_hot in band 0. Newton steps took a res_xhigh_po body of the extracted gm_fb out of its model, and the transient fallback ended in "timestep too small". A wake of 400 us settling at tt failed the same way.
- Cause: not found. The same bench had woken at tt before gm_q's degeneration grew to 18 units.
- Fix, for now: cmfb_loop is a plain deck again and reads the stored block hints of ``make nodeset``, with which all six points measure (``signoff sim ... cmfb_loop``: 60.23, 61.01 and 59.63 deg in band 0 and 53.28, 54.12 and 52.59 deg in band 1 at tt, ss_cold and ff_hot, no transient fallback). The generator and its target are back for that file alone, and the item stays in the pending list until the bench wakes by itself.
- Fix, later: once ``enable_noisy_r`` was set for the noise bench alone (see Run time of CI), cmfb_loop woke at all six points through the runner, with the kit's resistor model, and measured 60.23, 61.01 and 59.61 deg in band 0 and 53.27, 54.08 and 52.59 deg in band 1 at tt, ss_cold and ff_hot (``signoff sim ... cmfb_loop`` at each corner, schematic with gm_cmfb extracted), within 0.05 deg of the stored hints. The noise sources add two nodes to every resistor body, and the hints or Newton steps on those nodes are the likely cause, which was not isolated further. The stored hints, ``make nodeset`` and its generator are gone.
- Failure: the model's block deck found no operating point from a wake of its own.
- Cause: its fixtures hold each transconductor's output pair with no integrating capacitor, so their common-mode loops ring in a transient (``in_op`` moved 0.4 V in the last 2 us).
- Fix: the block runs take the core's wake on the same cells, renamed to the fixture that holds each cell.
- Note: the wake does not reach DC. In the ac bench at ss_cold in band 0 with the input 0.1 V low, VCM, which charges the parked trim units, is 166 mV short of its DC value at the end of the wake, and the LP nodes 178 mV. Newton steps still converge from there at all 33 operating points, with no transient fallback. A wake of 165 us (50 us bias, 100 us settling) left VCM 53 mV short and gave the same code and f0 within 0.02 %. The shorter wake costs about 15 s of a single thread on the core (20 s in band 1), about a fifth of an ac run.

The runs on the schematic, each with its own wake and no stored hint, against the same bench before the change (stored hints, taken from the project's last CI run where no run of our own is timed). The ac, cmfb_loop, power, model and band_change runs used the wake as it now stands, and the hd3, noise, pd, system and tt mismatch runs the 165 us wake.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Run
     - Stored hints
     - Wake
   * - ac, ss_cold, band 0, input 0.1 V low
     - code 1, f0 9866.4 Hz
     - code 1, f0 9866.4 Hz
   * - ac, ss_cold, band 1, input 0.1 V low
     - code 1, f0 4973.5 Hz
     - code 1, f0 4974.2 Hz
   * - ac, tt, band 0
     - code 12, f0 9915.6 Hz (68 s)
     - code 12, f0 9915.6 Hz (82 s)
   * - ac, ff_hot, band 0
     - code 29, f0_error_pct 0.8097
     - code 29, f0_error_pct 0.7871
   * - ac, tt, two mismatch samples
     - not run
     - codes 12 and 12, f0_error_pct 0.55 and 0.73
   * - ac, ss_cold, input 0.1 V low, two mismatch samples
     - not run
     - codes 1 and 1, f0_error_pct 1.05 and 1.23
   * - band_change, tt
     - 564.6 us, 0.0083 mV, 0.0281 dB
     - 564.6 us, 0.0083 mV, 0.0281 dB
   * - hd3, tt
     - -74.3 dBc
     - -74.31 dBc
   * - noise, tt
     - 26.96 uVrms
     - 26.96 uVrms
   * - power, tt
     - 37.02 uW
     - 37.02 uW
   * - pd, tt
     - float_mv 4.03
     - float_mv 4.03
   * - cmfb_loop, tt
     - 61.02 and 87.49 deg
     - 61.02 and 87.49 deg
   * - system, tt
     - READY at 803.1 us, 17.26 dB
     - READY at 803.1 us, 17.26 dB
   * - model, tt
     - model_agreement 0.0876 % (319 s)
     - model_agreement 0.0100 % (254 s)

The f0 of the ac bench differs by 0.03 % at most. At code 1 at ss_cold the device margins that the bench prints agree within 5 uV between the two kinds of run, so the differences come from where Newton's tolerance stops each run. The model's figure moved further, because the block runs' AC at 27 C gave gm_q and gm_cmfb 0.09 % lower, which moved the model's f0 by 0.094 % (9924.4 to 9915.1 Hz) against an unchanged core (9915.7 and 9916.1 Hz). Their transfer ramps, and the block runs at -20 and 85 C, gave the same fit to six digits.

``make op-check`` runs in CI before signoff, and took 162 s for its four runs on a shared machine; the ss_cold rows above are its own. It runs the ac bench at ss_cold with the input 0.1 V low in both bands, once in the project and once in a copy under ``build/op_check`` whose decks have every stored ``.nodeset`` line removed, two runs at a time. ``benches/op_compare.py`` then requires the same best code, f0 within 0.1 % and no transient operating point in either run. The only stored hints left are the buffer_loop and gm_cmfb_loop benches' own, on nets of their testbenches.

CI runs of the repairs
----------------------

- Failure: the first clean-clone CI run stopped in the measurement tests, because one test held the model's read gain under 8 V/V and the refit at Q of 2 gives 8.013.
- Cause: the test's window was the gain of the circuit with Q of 1.8, not a limit.
- Fix: the test holds the read gain to the peak gain row's 16.5 to 19.5 dB, which still catches a misread by a factor of 2.
- Failure: the second run, with ``make -j4 check``, stopped in the flow bench ("No rule to make target" for the floorplan's SDC), and the cmfb_loop bench found no operating point at four of its six points (see Operating point from a wake run).
- Cause: the flow had passed under plain make. The make above it handed down its flags and jobserver, which is the likely cause and was not isolated.
- Fix: CI runs plain ``make check`` again, and the flow's make no longer inherits the caller's make flags. The next clean-clone run passed in 2728 s, over the 20 minutes that CI aims at.

Run time of CI
--------------

The clean-clone CI run of the repairs took 2728 s, of which the main configuration's rows took 1856 s on eight cores. Its runs added up to 13447 s: the ac bench 4395 s in 24 runs, hd3 3016 s, system 1753 s, band_change 1021 s, pd 978 s, model 951 s and noise 875 s. We cut the work without changing what any bench measures, and checked each change against the figures of the bench before it.

- The noise sources of the resistor bodies (``enable_noisy_r``) are set in the noise run alone, from a local ``.spiceinit`` that copies signoff's and adds the flag. They add two nodes to each of the 184 bodies and made every device load about a quarter slower. The ac figures at tt came out the same without them.
- The trim searches of hd3, noise and system halve the code range as a tester's trim does and then sweep the codes either side of the target, 6 or 7 sweeps in place of 32. They choose the same code as a sweep of every code whenever f0 falls with the code, which the ac bench checks at every code and corner.
- The hd3 deck takes its headroom from each replica's least margin over the Fourier window inside ngspice, in place of a 17 MB dump of every saved vector.
- The model's trim array runs in a deck of its own. In the block deck each of its 32 operating points solved every fixture, about 2.5 s each.
- The pd deck keeps only its averaging windows, where it had written 270 MB of node voltages a run.
- The system run steps at up to 1 us as the band change run does, and hd3 at up to 1 us in band 0 (2 us in band 1), 100 steps a period of the tone. At tt, ss_cold and ff_hot, hd3_dbc moved by 0.05 dB at most and headroom_mv not at all, and at tt no system figure moved by more than 0.001 dB or 0.001 mV.
- The pd run from power-up steps at up to 0.2 us in place of 0.1 us. Both gave the same supply_ua to three digits and the same float_mv at tt, ss_cold and ff_hot.
- signoff starts the runs in the order that the rows first ask for them. The locked rows, which the configuration includes, start first, and among our own rows those of the longest benches come first.
- ``make check`` runs the measurement tests beside the operating-point check.

The clean-clone CI run at commit 98183bd, with the first five changes and the system step in, took 1503 s: ``make demo`` and the checks before signoff 270 s, the main configuration's rows 1076 s (7935 s of runs) and its planted faults 155 s. That is still over the 20 minutes that CI aims at. The tail is the transients: band_change (339 s a run under load), pd (287 s, whose power-up runs at 0.1 us steps for 200 us), system (223 s) and hd3 (187 s, before its step was lengthened).

The clean-clone CI run at commit 7df5ff8, with the hd3 and pd steps in and three more configurations (gm_in, gm_q and trim_array), took 1485 s. The main configuration's rows took 1003 s (7697 s of runs: ac 2514 s in 24 runs, system 1361 s, band_change 1038 s, hd3 950 s, pd 641 s, model 474 s), its planted faults 166 s, and the five configurations ended SIGNOFF PASS. That is still over the 20 minutes that CI aims at, and under the specification's aim of 30 minutes. The longest single runs are band_change (346 s under load) and system (227 s), whose transients the rows fix at 3.4 and 2.2 ms.

The main configuration alone, run whole with ``signoff run`` on a clean clone at commit b057e83 with at most two other simulations on the machine, took 702 s, of which its rows took about 600 s (4645 s of runs: ac 1149 s in 24 runs, system 1003 s, band_change 805 s, hd3 600 s, pd 353 s, model 322 s) and its planted faults 100 s. Each ac run took 42 to 50 s there, against a mean of 105 s in the CI run at 7df5ff8. Two more changes followed, for the drawn integrating side, whose extracted netlists made the ac run at tt 1.7 times as long (85 s against 51 s on the schematic, one run alone).

- A mismatch sample of the ac bench finds its code by the same search as the other benches, on the ac bench's own sweep grid, and the trim-range figures (largest step, span, gain and Q spread) come from the runs without mismatch, which sweep all 32 codes. Only the trimmed response is judged over the samples. At tt samples 1 and 2 gave the same best code (13) and the same figures to the printed digits as the full sweeps, in 36 and 39 s against 78 s for the run without mismatch beside them. ``ac_post.py`` fails a search whose best code lacks a sweep of either neighbour.
- Every simulation solves with KLU (``options = "klu"`` under ``[spice]``). On one run alone the ac deck at tt took 40.0 s against 50.6 s on the schematic and 43.3 s against 66.9 s with the integrating side extracted. Every bench at tt, and ac, hd3, noise, pd, system, band_change and model at ss_cold and ff_hot, gave the figures of the default solver, apart from offsets below 1e-4 mV and a last digit of supply_ua, f0_error_pct and tone_error_db. The noise bench stays on ngspice's sparse solver (``.options sparse`` in its deck), because under KLU its first operating point with the noisy resistor bodies failed with "out of range for sqrt" at tt.
- ``make check`` runs the eight configurations four at a time, the main one first. Each drawn block's own takes under a minute, and together they took about 4.5 minutes one after another.

The clean-clone CI run at commit 6584f60, with gm_cmfb, gm_in, gm_q and both trim arrays extracted in the main configuration and eight configurations, took 852 s. The main configuration's rows took 526 s (3876 s of runs: ac 932 s in 24 runs, system 820 s, band_change 648 s, hd3 592 s, model 238 s, pd 237 s, noise 195 s) and its planted faults 114 s, and all eight configurations ended SIGNOFF PASS. The longest single runs were band_change (221 s) and system (148 s). Two clean-clone runs before it, at d8f5083 (927 s) and 032fe17 (801 s), met every row but failed the faults check on msb_on_bit3 (see Drawn integrating side in the whole circuit).

The clean-clone CI run at commit a79107b, with the drawn macro's configuration as the ninth, took 949 s. The main configuration's rows took 578 s (4250 s of runs) and its planted faults 114 s, with the block configurations and the macro's beside it, and all nine configurations ended SIGNOFF PASS.

The clean-clone CI run at commit 479ca4d, in a scratch folder made by ``mktemp -d``, after bias_gen's bench took a kit resistor body and the leaf scripts shared their cell reader and plate straps, took 1006 s, with the main configuration's rows in 621 s and its faults in 132 s, and all nine configurations ended SIGNOFF PASS.

Run time of the ac bench
------------------------

- Cost: the ac bench was the largest share of a CI run. It solved an operating point twice at each of the 32 codes, once in ``op`` for the offsets, common modes and margins and once inside ``ac``, though ``ac_post.py`` reads those lines at the best code alone.
- Fix: the codes are swept with ``ac`` alone. The deck finds the code whose parabola peak lies nearest the band's target and takes ``op`` at that code and its two neighbours, since ``ac_post.py`` chooses the best code again from the sweeps. ``ac_post.py`` fails when its best code has no operating point. The first ``op`` and its node dump at code 0 stay for ``make nodeset``.
- Note: the peak scan runs in a plot of its own. In the sweep's plot, which holds every node, the scan of 140 points took 0.9 s a code, about as long as the sweep.
- Result: at tt the deck alone took 57 s against 111 s on one thread, and ``signoff sim ... ac --corner tt --samples 0`` on three cores 156 s against 299 s. At ss_cold in band 1 the three runs took 90 s against 143 s. Every figure, the sweeps and the operating-point lines at the best code came out the same to the last printed digit.

Drawn trim array
----------------

``layout/trim_array.py`` draws trim_array from the netlist that ``cells/netlists.py`` types out without wire loads (``cells/drawn/trim_array.spice``). The cell is 184.5 by 281.2 um (51,707 um² by signoff's figure). The core holds the 62 units of Cu (13.67 um), 31 a side in banks of 1, 2, 4, 8 and 16, on a checkerboard of the two sides. Every bank of two or more is mirrored through the centre, and the two single units sit beside the centre with a dummy in each mirror spot. A ring of 36 dummies surrounds the core, so 38 dummies in all, each with its top plate tied to vss. Every bottom plate is on one piece of metal 3 at vss: each pair of columns shares a strip, and a spine along the bottom joins the strips. Each C0 is one 69.81 um capacitor, as in the netlist, and both sit side by side above the switches on one bottom plate. The select switches have one finger for each unit that they connect, on one diffusion, and each bank's fingers sit in the switch rows as near its tracks as room allows, the smallest bank first. ``make doc/trim_array_layout.png`` draws the picture.

``signoff run signoff/trim_array.toml`` on commit 8d13e00 ended SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic, LVS matched (108 devices, 19 ports), 2184 fF of extracted wiring, the fault caught. Its row, the largest step of the differential capacitance between adjacent codes (``benches/trim_array_step.sp``, at most 4 %), came out as follows. Capacitances are differential, for 1 V across np and nn.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Between codes
     - Code 0, code 31
     - Same deck on the schematic
   * - tt
     - 3.717 %
     - 0 and 1
     - 5.228 pF, 11.350 pF
     - 3.816 %, 4.947 pF at code 0
   * - ss_cold
     - 3.738 %
     - 0 and 1
     - 5.810 pF, 12.664 pF
     - 3.826 %, 5.529 pF
   * - ff_hot
     - 3.692 %
     - 1 and 2
     - 4.672 pF, 10.084 pF
     - 3.796 %, 4.393 pF

- Wiring on the nodes: np carries 477 fF and nn 534 fF of extracted wiring, of which 64 fF lie between them, 111 and 129 fF go to vss and 221 and 263 fF to their own plate nets (mostly the node sheets below). At tt the array's capacitance at code 0 is 0.28 pF above the schematic's, about 0.56 pF on each side: 1.4 Cu, or some 5 % of C(0). When the main configuration takes this layout and drops the wire loads, C0 has to be sized again for that, or ss_cold loses the code that it keeps in hand. The span from code 0 to code 31 falls from 2.225 to 2.171 at tt.
- Failure: LVS refused the schematic ("the schematic holds ideal elements, which can't be drawn: cw_np, cw_nn, cw_up0 ...").
- Cause: ``cells/trim_array.spice`` carries the estimated wire loads, which the main configuration still simulates until it takes the layout.
- Fix: ``cells/netlists.py`` also types out ``cells/drawn/trim_array.spice``, the same cell without wire loads, and the analog configuration matches the layout against it.
- Failure: the first layout missed the row at 4.305 % at tt, between codes 0 and 1, where the schematic gives 3.816 %.
- Cause: a bank's step is Cu plus the capacitance of its plate net to everything but its own node. Every plate track rose past both switch rows to two channels, and the fingers sat in netlist order, so up0 carried 63 fF and up1 121 fF of wiring, most of it to parked plate nets and vss.
- Fix: the NMOS row faces up and the PMOS row down onto one channel, so that a plate track crosses one row. Each bank's fingers take the place nearest its tracks, smallest bank first. The small banks are dealt to the inner column pairs, and each channel's plate tracks run smallest bank next to its own node's track. A metal 2 sheet of np lies under the P plate tracks of each channel and one of nn under the N tracks. A plate's capacitance to its own node is counted in the lower code, while its bank is parked, and drops out when the bank is switched in, so it takes from the step where capacitance to vss adds to it. At tt these took the step to 3.80 % (one channel, fingers near their tracks, the sheets), 3.67 % (small banks next to their node) and 3.71 % with a free slot between the two node tracks, which cut the np to nn coupling from 122 to 65 fF. Without the sheets the final layout gives 3.86 %.
- Failure: LVS found t0 to t4 shorted to tb0 to tb4 when both rows first faced the one channel with one track a net.
- Cause: where a stub of the NMOS row and one of the PMOS row met at one x, their metal 1 overlapped whenever the NMOS net's track lay above the PMOS net's.
- Fix: the channel has a lower band for the NMOS terminals and an upper band for the PMOS terminals. Port tracks join at their trunks, and plate tracks at their tracks from the array.
- Failure: KLayout flagged via2.4_a, and LVS found C0p's top plate on vss, once the trunks moved over the first plate strip.
- Cause: the np riser still started 2 um inside C0p's left edge, on the vss trunk.
- Fix: the risers keep clear of the trunks as well as of the plate tracks.
- Fault: ``tests/faults/trim_unit_on_wrong_bank.patch`` gives the corner spot of the core, a unit of up4, to up3. LVS catches it by the merged areas of the two banks (1681.8 um² for up3 against 1495 in the schematic).

Drawn gm_in and gm_q
--------------------

``layout/gm_in.py`` and ``layout/gm_q.py`` draw the two signal transconductors from ``GM_IN`` and ``GM_Q`` in ``cells/netlists.py``. They are gm_cmfb without its CMFB, so the unit devices, the matched rows and the channel wiring moved out of ``layout/gm_cmfb.py`` into ``layout/rows.py``, which all three scripts now use. The rows run from the bottom: the resistor row (degeneration units with their sp and sn halves interleaved, then both tail chains interleaved, each group between dummies), the band switches beside it with the two power-down switches of the cascode sources, the input pair, the tails, the loads and the cascodes. The input pair is split into equal units of at most 12 um, two or more a side, in ABBA groups. Every other folded row is mirrored, as in gm_cmfb.

gm_cmfb drawn from the shared module has the same 12,279 shapes on the same layers as before (compared shape by shape with klayout.db), and ``signoff run signoff/gm_cmfb.toml -j 3`` passed again: DRC, LVS (106 devices, 16 ports), 1,499 fF of wiring, cmfb_stability_drawn 59.98 to 58.98 deg, and the planted short unit caught by LVS.

.. list-table::
   :header-rows: 1

   * -
     - gm_in
     - gm_q
   * - size
     - 154.0 by 177.1 um (27,280 um²)
     - 129.5 by 116.1 um (15,039 um²)
   * - units drawn, dummies included
     - 178 (166 MOS, 12 resistors)
     - 96 (24 MOS, 72 resistors)
   * - LVS
     - 108 schematic devices and 11 ports match
     - 84 schematic devices and 11 ports match
   * - input pair
     - 20 units of W=12 a side, five ABBA groups a row in two rows
     - 2 units of W=2.5 a side, one ABBA group
   * - tails
     - 16 units a side, one ABBA group a row in 8 rows
     - 2 units a side, one ABBA group
   * - loads and cascodes
     - 8 units a side, ABBA; loads in 4 rows between dummies
     - 1 unit a side, side by side; loads between dummies
   * - degeneration and tail chains
     - 2 + 2 x 1 units of 27 um, 2 x 2 units of 10 um
     - 18 + 2 x 9 units of 27 um, 2 x 16 units of 10 um
   * - band switches
     - 8 + 8 on the segments, 8 + 8 on the tail chains
     - 1 + 1 and 1 + 1
   * - wiring capacitance
     - 1,958 fF
     - 602 fF

gm_q has one load and one cascode unit a side, and a pair of single units has no common centre. They sit side by side, the loads between dummies, and the test of the rows holds them adjacent instead.

Each block has a configuration of its own, ``signoff/gm_in.toml`` and ``signoff/gm_q.toml`` (kind analog, with the corners of ``gm_cmfb.limits.toml`` inline, since no locked file covers them). Its one row is the third harmonic of the block's differential output current at the swing that the block sees in the channel, at most -50 dBc, the linearity aim for each pair: 50 mVpp differential through the 50 kOhm source legs for gm_in, and the band-pass node's 0.4 Vpp for gm_q. The outputs are shorted by a zero-volt source at VCM, held there by a gm_cmfb from its schematic, so the figure is the transconductance's own. The drive follows cos(theta), and a DC sweep steps theta once round the circle in 128 steps, so each harmonic is a plain mean and no time step enters it. With the outputs held, each block's Gm at 10 kHz is within 0.02 % and 0.9 degrees of its DC value (an AC run of the same fixture at tt), so the quasi-static figure stands for the tone at the centre frequency. The bench is a command bench through ``benches/run_deck.py``, because the modulation ``i/I_tail`` depends on ``R`` at a fixed tail current: the runner restores the resistor's coefficient in the extracted cell and now also in the cells that the deck includes itself (bias_gen, vcm_gen and the gm_cmfb fixture).

.. list-table:: Third harmonic of the output current, extracted layout (``signoff run signoff/gm_in.toml -j 3`` and ``signoff run signoff/gm_q.toml -j 3``, both SIGNOFF PASS)
   :header-rows: 1

   * - corner
     - gm_in hd3_dbc
     - gm_in Gm (uS)
     - gm_q hd3_dbc
     - gm_q Gm (uS)
   * - tt
     - -99.72
     - 1.940
     - -65.14
     - 0.2144
   * - ss_cold
     - -109.71
     - 1.539
     - -64.38
     - 0.1709
   * - ff_hot
     - -92.38
     - 2.478
     - -57.70
     - 0.2739

gm_q's worst corner is ff_hot, where the restored coefficient lowers ``R`` by 8 % at the same tail current and the modulation rises. It keeps 7.7 dB in hand. gm_in's modulation is about a seventh of gm_q's, so its harmonic lies 35 to 45 dB lower. The ratio of the two Gm is 9.05, 9.00 and 9.05 at the three corners. Two checks on the figures, outside signoff on copies of the runs: doubling and halving gm_q's swing at tt moved its harmonic by +13.2 and -12.3 dB, and quadrupling gm_in's by +24.7 dB at tt and +25.4 dB at ss_cold, as a cubic term does; tolerances a hundred times tighter, or 256 steps, moved no figure by more than 0.01 dB.

The extracted wiring on the output nets is 138 and 142 fF in gm_in and 17 and 18 fF in gm_q, against the 10 fF that each schematic's wire loads estimate, and 270 and 279 fF on gm_in's source nodes against 5 fF. The main configuration takes this in when it takes the layouts: gm_in's outputs land on the BP node, whose parasitic part of ``C0`` the trim array is sized with.

- Failure: the first LVS of gm_q stopped with "the schematic holds ideal elements" (cw_sp, cw_sn and the other wire loads).
- Cause: the main configuration still simulates gm_in's and gm_q's schematics, with their estimated wire loads, until it takes the layouts.
- Fix: ``cells/netlists.py`` also types out ``cells/drawn/gm_in.spice`` and ``cells/drawn/gm_q.spice`` without the loads, and each block's configuration matches its layout against them. A test holds them equal to the main schematics but for the loads. DRC passed in both decks at the first run, and LVS after this fix.
- Failure: the first linearity run found no operating point from its wake. Newton failed from the wake's hints and the 5 ms transient fallback ran for more than 5 minutes before it was stopped.
- Cause: the gm_cmfb's common-mode loop oscillated at about 0.8 V peak to peak on the shorted outputs, because nothing but wiring loaded them. Its dominant pole is the integrating capacitance of the node.
- Fix: 10 pF on each output, the trim array's fixed capacitor. The wake then settles within 80 us and the run takes about 15 s a corner.
- Failure: the planted fault of the gm_cmfb configuration patched a line of the degeneration chain that moved into ``layout/rows.py``, where it would have shortened gm_q's chain too and broken gm_in's (four units).
- Fix: the patch now replaces the unit between r3 and r4 in gm_cmfb's own rows, and LVS still catches it.

Drawn integrating side in the whole circuit
-------------------------------------------

We tried the drawn gm_in, gm_q and trim array in the main configuration, in a copy of the project on a branch of its own. Their netlists lost the estimated wire loads, which the extraction replaces, and C0 shrank by two more units (67.13 um, three Cu below the first 71.16 um), because the drawn array alone had put ss_cold at code 0 (codes 11, 0 and 28 at tt, ss_cold and ff_hot with only the array drawn).

- Result: with gm_cmfb, gm_in, gm_q and both trim arrays extracted, ``signoff sim`` of the ac bench at each corner chose codes 12, 2 and 29 in band 0 and 13, 2 and 30 in band 1. f0 after trim was within 1.12 %, the largest step 3.82 % (ss_cold), Q 1.995 to 2.029, peak gain 17.88 to 18.17 dB and ``headroom_mv`` 27.9 mV at ss_cold (11.5 mV with the input at its low end), every row of the ac bench met. The measurement tests and ``make op-check`` passed on that copy, and so did the gm_cmfb, gm_in and gm_q configurations.
- Failure: in the clean-clone CI run of that copy, the cmfb_loop bench at ss_cold in band 1 found no operating point from its wake ("singular matrix" at a source node of an extracted gm_f device and at a drain of the extracted trim array), and the 5 ms transient fallback was still running after 10 minutes, when we stopped the run.
- Cause: the linear solver, not the circuit. Run alone on this branch (``signoff sim ... cmfb_loop --corner ss_cold --at band=1``), the bench failed in the same way, and we stopped it after 14 minutes. Sparse 1.3, ngspice's default solver, found the DC matrix singular in its Newton steps from the wake's hints, although the same deck converges at once from its own DC solution. Several layout faults were ruled out first. Every net of the four extracted cells has a DC path to a port, every net is labelled, so the wake hints exactly the nets that the run solves, and LVS matched each cell uniquely. The wake ends about 40 mV short of DC on VCM and the integrating nodes, as it does on the schematic, but the schematic's deck converged from hints twice as far off, where the extracted deck failed from hints 4 mV off. With only the extracted coupling capacitors taken out, which carry no current at DC, the extracted deck converged from all seven starting points that we tried, and so did KLU with the capacitors left in. The capacitors change only the pattern of the matrix, and with it the order in which Sparse picks its pivots. The likely reason that this order matters is a matrix whose entries span about ten decades, from the 110 Ohm heads of the resistor bodies to integrating nodes held by cascodes at ss_cold. Replayed on this branch, the old bench also failed at tt in band 1 (a res_xhigh_po body of gm_q out of range), so the points that had measured in the CI run were not safe either.
- Fix: the bench solves with KLU, which the configurations now set for every simulation (see Run time of CI). The bench measures the same figure: on the schematic at ss_cold in band 1 both solvers give 53.6354 and 86.8398 deg from the same hints, and at tt in band 0 on the extracted blocks the old bench's decks, replayed outside signoff, reached 58.0933 deg through the transient fallback where KLU gives 58.0903 deg. With KLU all six points measured from the wake alone, with no transient fallback, in 15 to 18 s a run (``signoff sim ... cmfb_loop`` at each corner and band, gm_cmfb, gm_in, gm_q and both trim arrays extracted):

  .. list-table::
     :header-rows: 1

     * - Corner, band
       - BP margin, crossover
       - LP margin, crossover
     * - tt, 0
       - 58.09 deg, 148.95 kHz
       - 86.73 deg, 32.18 kHz
     * - ss_cold, 0
       - 58.72 deg, 150.54 kHz
       - 86.85 deg, 32.36 kHz
     * - ff_hot, 0
       - 57.53 deg, 144.01 kHz
       - 86.59 deg, 31.50 kHz
     * - tt, 1
       - 50.81 deg, 141.39 kHz
       - 85.66 deg, 32.67 kHz
     * - ss_cold, 1
       - 51.50 deg, 144.72 kHz
       - 85.85 deg, 33.09 kHz
     * - ff_hot, 1
       - 50.18 deg, 136.00 kHz
       - 85.49 deg, 31.73 kHz

  The BP loop is the tighter one, 2.1 to 2.6 deg under the figures with gm_cmfb alone extracted (see Operating point from a wake run), and keeps 5.2 deg in hand at ff_hot in band 1. The ac bench, still on Sparse 1.3 at the time, was run again at ss_cold in band 1 (``signoff sim ... ac --corner ss_cold --at band=1``, 250 s for its three input levels on one core): code 2, ``f0_error_pct`` 0.124, Q 2.020, peak gain 18.00 dB and ``headroom_mv`` 27.6 mV at the nominal input, every row met.
- Note: the extraction writes gm_q's input pair as two W=2.5 units a side where the schematic has one W=5 device. LVS merges them, but at DC at ss_cold in band 1 gm_q's source nodes sit 9.9 mV lower in the extracted cell than on the schematic, most likely from the kit's narrow-width effect. It had no part in the failure, and the ac rows above are met with it.
- Failure: with C0 at 67.13 um, the drawn array's own configuration measured a largest step of 4.01 % at ss_cold (trim_array_step, at most 4 %), which the trial had not rerun after C0 changed.
- Cause: the array alone lacks the other capacitance of its node, so each unit of C0 taken off raises its step more than the whole circuit's (3.82 % at ss_cold with C0 at 67.13 um). Three units off C0 had been estimated at about 4.02 %.
- Fix: C0 is two Cu below the first 71.16 um (68.43 um). ``signoff run signoff/trim_array.toml`` gave a largest step of 3.88 % (at ss_cold), and ``signoff sim`` of the ac bench chose code 1 at ss_cold in band 0 (f0 0.62 % off, step 3.71 %, headroom_mv 27.9 mV) and code 29 at ff_hot in band 1, with the four blocks extracted.
- Failure: the first clean-clone CI run with the four blocks extracted (commit d8f5083) met every row, but the planted fault msb_on_bit3 was not caught: trim_step passed with it in.
- Cause: the fault patched ``cells/trim_array.spice``, which the main configuration no longer simulates once it takes the trim array's layout.
- Fix: the fault now puts its slip into ``cells/netlists.py``, which both the netlist and ``layout/trim_array.py`` read, and the faults check draws the layout again (``build = "make layout"``). Run alone in a patched copy (``signoff run ... --only =spec --items=trim_step``), trim_step came to 53.1 % at tt and 53.5 % at ff_hot, and at ss_cold ``ac_post.py`` failed, because codes 1 and 17 then give the same capacitance and the deck and the post script chose different ones of the tie.
- Failure: the next clean-clone CI run (commit 032fe17) still did not count the fault as caught, since the run at ss_cold gave no value.
- Cause: a run that gives no value is an error to signoff, not a failed item.
- Fix: where ``ac_post.py``'s nearest code has no operating point, it takes a code with one that ties with it to within 0.01 % of the target, as two codes alike in capacitance do. A nearer code without an operating point still fails the run. With the fault, trim_step then came to 53.07 to 53.78 % at all three corners (the same patched-copy run).

Drawn output buffer
-------------------

``layout/out_buffer.py`` draws out_buffer from its hand-written schematic. ``cells/netlists.py`` copies that file without its WIRE LOADS section into ``cells/drawn/out_buffer.spice``, and the script reads the devices from the same copy that LVS compares against, so a resize in the schematic moves the layout with it. The sizes and their reasons stay beside each device in the schematic. The rows come from ``layout/rows.py``, and the MIM layers, the capacitor rules and the via column on a top plate moved there from ``layout/trim_array.py``, which draws the same shapes as before (klayout.db's LayoutDiff).

The rows run from the bottom.

- Tail and sink units: the 6 tail units of the input pair and the 24 sink units of the output stage are one mirror off ntail, so they share three rows in the ratio of their counts. Each row holds two tail units among eight sink units, symmetric about the middle, with a dummy at each end.
- Input pair: xm1 and xm2 are split into two W=2 units each and placed as one ABBA group between dummies. The power-down switch of out sits beyond the right dummy.
- PMOS row: the mirror (xm3 and xm4) is one ABBA group of W=4 units, and xm5 is 16 units of the same size, eight on each side of the mirror. The 8:1 current ratio of the output stage is then a count of equal units, and all three devices share one centre. The two clamps of n1 and nm sit beyond the right dummy.

The 32 by 32 um Miller capacitor stands beside the input and output rows, above the tracks of the tail rows. The n1 and out tracks above the PMOS row run on to it. out lands on a metal 3 tab of the bottom plate, and n1 on a metal 3 pad 1.4 um from the top plate, from which a metal 4 strap reaches a column of via3 down the plate's left side.

``signoff run signoff/out_buffer.toml -j 1`` at commit 53ebc19 ended SIGNOFF PASS. DRC was clean in the kit's KLayout deck and in Magic at the first run, and LVS matched 39 devices and 8 ports. The cell is 126.9 by 50.5 um (6,412 um²) and carries 390 fF of extracted wiring. Its row, buffer_stability_drawn, keeps the 60 degrees of the main configuration's buffer_stability row. ``benches/out_buffer_loop.sp`` runs the same loop bench as buffer_loop (``benches/buffer_loop.inc``, now shared by both decks) on the extracted cell, with bias_gen's schematic as the fixture that sets ntail. The main configuration's buffer_loop gave the same figures as before the bench was shared, at all three corners.

.. list-table:: Loop of the output buffer as a follower into 2 pF
   :header-rows: 1

   * - corner
     - phase margin, extracted
     - unity-gain frequency, extracted
     - phase margin, schematic
     - unity-gain frequency, schematic
   * - tt
     - 67.64 deg
     - 0.808 MHz
     - 68.61 deg
     - 0.829 MHz
   * - ss_cold
     - 69.97 deg
     - 0.796 MHz
     - 70.49 deg
     - 0.826 MHz
   * - ff_hot
     - 66.12 deg
     - 0.804 MHz
     - 67.51 deg
     - 0.820 MHz

The extracted figures are from that signoff run, and the schematic figures from ``signoff sim signoff/squelch_biquad.toml buffer_loop --corner tt,ss_cold,ff_hot --samples 0 -j 1`` on the same commit, with the wire loads of the schematic.

- Wiring: the extraction puts 50 fF on n1, 24 fF on nm, 51 fF on ntl and 142 fF on out, against the 5, 5, 5 and 10 fF that the schematic estimates. n1 has 11 fF of it to out, in parallel with the 2 pF capacitor, and out has 34 fF to ntail, where the tail rows' tracks run side by side. The margin falls by 0.5 to 1.4 degrees and keeps at least 6 degrees in hand.
- Caveat: the extracted pair, mirror and output stage are parallel units of W=2 and W=4, where the schematic has single devices of W=4, 8 and 64. The headroom replicas of the main configuration copy the schematic's devices, so their Vdsat for the pair, the mirror and xm5 is that of the wider single device once the main configuration takes this layout.

Drawn vcm_gen and the drawn macro
---------------------------------

- Failure: vcm_gen's first layout failed the kit's DRC (via.1a_b), with the switches in the row next to the divider.
- Cause: the PMOS cut switch's drain via landed on a divider unit's via in the shared channel.
- Fix: both switches have rows of their own above the divider, so no switch shares a channel with it.
- Failure: ``layout/rows.py`` stopped on vcm_gen's en port, which no device of the cell uses.
- Cause: the drawing gave every port a trunk from the devices on its net, and en has none.
- Fix: such a port gets a short labelled trunk of its own. bias_gen, out_buffer, gm_q and the trim array came out identical (klayout.db LayoutDiff).
- Failure: with vcm_gen placed, the macro's LVS reported a device fed only through the substrate.
- Cause: the vss stub's via3 on a trim array's trunk landed among the MIM plates, on a top plate in place of the trunk.
- Fix: every strap's via3 keeps 1.4 um clear of any MIM plate, and a test of the script checks it. The macro then matched 806 devices and 17 ports.
- Failure: ``make datasheet-plots`` stopped at its plotting step with no matplotlib module, after its runs had finished.
- Cause: the plots are drawn outside CI, which installs only what its own targets import, and the machine's Python had no matplotlib.
- Fix: matplotlib was installed from PyPI for the plots. The target's runs were kept, and the plots were drawn from them.

Resistor coefficient from the wrong card
----------------------------------------

- Failure: the restore step scaled each res_xhigh_po body by tc1 = -1.47e-3 - 5e-7 rs about 25 C, with rs the corner's whole sheet resistance, which gave -2.47e-3/K at tt and factors of 0.995, 1.123 and 0.871 at tt, ss_cold and ff_hot. That is 1.7 times the coefficient of the device that the cells use. The corner codes (11, 1 and 28 in band 0), the trim span that the corners need, temp_drift (9.87 %) and the analysis that called temp_drift out of reach all rested on it, and so did band1_input_noise's miss at ss_cold (30.27 uVrms).
- Cause: the formula came from the combined library's generic res_xhigh_po card, whose sheet term multiplies the whole sheet resistance. Every body in the cells and in the extraction is res_xhigh_po_0p35, whose card in the kit is the ``__base`` subcircuit (tc1 = -1.47e-3/K, tc2 = 2.7e-6/K², no sheet term, no tnom, so 27 C applies). The foundry's generic card scales its sheet term by the corner's deviation (``var_mult``), at most 0.15e-3/K. The model and every bench shared the factor, so no comparison between them could show it.
- Fix: the restore step takes the 0p35 card as it is, at every sheet corner (1.000, 1.075 and 0.924 at tt, ss_cold and ff_hot), and its test holds the card's factors at -20 and 85 C. The circuit is unchanged. In the clean-clone CI run at f55d92c every binding row is still met, the codes are 11, 2 and 25 in band 0 and 12, 2 and 26 in band 1, temp_drift is 6.05 % and band1_input_noise is met at 29.44 uVrms. The mismatch records at ss_cold, the crossings and the records on the model ran with the old factor and have not run since.
- Failure: the CI run's folder holds its band-1 runs as ``tt_band_1`` and so on, where the trim table's whole-run layout (commit f55d92c) looked for ``tt_band_1.0``, so every band-1 row would have read failed. It was seen in a listing of the folder, before the table was written.
- Cause: signoff sim names a band-1 run after the value that ``--at`` gives (``tt_band_1.0``), and signoff run after the row's own value (``tt_band_1``). The whole-run layout had taken the first, and its test had been built from the make trim cases, which carry that name.
- Fix: the whole-run layout reads ``CORNER_band_1``, and its test lays out the known runs as signoff run names them (commit f560b0c).

Mismatch samples at ss_cold with the integrating side extracted
---------------------------------------------------------------

``make mismatch-ss`` ran the ac and hd3 benches over 16 samples at ss_cold in its three sets (band 0 at the nominal input, band 0 with the input 0.1 V low, band 1), with gm_cmfb, gm_in, gm_q and both trim arrays extracted and C0 at 68.43 um. Every sample that measured took code 1, as the runs without mismatch did, so the low end keeps one code in hand. f0 after trim stayed within 1.27 %, Q within 1.980 to 2.030, and hd3_dbc at -61.4 dBc or lower. The records are the three Mismatch samples at ss_cold pages.

- Failure: sample 10 of the nominal set, in both benches, and sample 2 of the band-1 set, in the ac bench, found no operating point. Newton steps from the wake's hints ended in "singular matrix" at a net of the extracted gm_q or gm_f (the chain node r12 of gm_q in sample 10, bn1 of gm_f under Sparse), and the 5 ms transient fallback then stopped with "timestep too small". The same seed measured with the input 0.1 V low.
- Cause: not found yet. A wake of 200 settling steps in place of 60 failed in the same way, and so did Sparse 1.3 in place of KLU (sample 10 of the nominal set, replayed outside signoff).
- Fix: none yet. The failed samples stand in the records as failed, and CI's 16 samples at tt measured (see the clean-clone CI run in Run time of CI).
- Note: sample 16 leaves gm_fb's tail 1.9 mV short of the 0.1 V that ``headroom_mv`` keeps for the swing (1.8 mV with the input low), with the LP node 71 mV off (``lp_offset_mv``), and its hd3_dbc is -61.4 dBc. The samples with the largest LP offsets are the ones with the least headroom, as in the mismatch records before the drawn side.
