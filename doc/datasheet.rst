squelch-biquad datasheet
========================

squelch-biquad is a SKY130 hard macro for a vibration-sensor interface chip. It is a fully differential gm-C band-pass channel centred at 10 kHz with 18 dB of gain and a Q of about 2, placed between the sensor's charge amplifier and the chip's ADC. The filter is a two-integrator loop of source-degenerated transconductors on MIM capacitors. Gain and Q are ratios of one unit res_xhigh_po resistor, and every tail current scales as 1/R, so both hold over process and temperature. A 5-bit binary capacitor array on both integrators moves the centre frequency and leaves gain and Q alone. A BAND input moves the whole channel to a second band at 5 kHz. A sequencer on the 32.768 kHz clock wakes the channel from power-down in a fixed 26 clock periods and then raises READY.

Block diagram
-------------

::

    INP,INN --> gm_in --->(+)-- BP node --+--> gm_f --> LP node --+
    (50k/leg)            ^  ^  C1+trim    |            C2+trim    |
                         |  +-- gm_q <----+                       |
                         +----- gm_fb <---+-----------------------+
                                          +--> out_buffer x2 --> OUTP,OUTN (2 pF each)
    IREF --> bias_gen --> ntail, pcas     vcm_gen --> VCM      trim[4:0] --> trim_array x2
    CLK, PD, TRIM[4:0], BAND --> squelch_seq --> bias_en, hold, READY, trim[4:0], band

gm_fb and gm_f are the same cell, gm_cmfb, which carries its own common-mode feedback. gm_cmfb, gm_in, gm_q and trim_array are drawn, each checked in a configuration of its own (see Drawn blocks), and the whole circuit is simulated with their extracted layouts. bias_gen, vcm_gen and out_buffer are simulated from their schematics with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, one domain for the analog blocks and the sequencer
   * - INP, INN
     - in
     - Differential input, DC coupled, common mode 0.55 VDD ± 0.1 V. The pins are never switched, so in power-down they draw only junction and gate leakage.
   * - IREF
     - in
     - 1 uA sunk into the macro through an NMOS diode, which keeps conducting in power-down
   * - CLK
     - in
     - 32.768 kHz, full swing
   * - TRIM[4:0]
     - in
     - Binary code, code 0 is the highest centre frequency. It reaches the trim arrays through the sequencer's registers after a two-flop synchroniser, so it may change at any time.
   * - BAND
     - in
     - 0 selects the 10 kHz band, 1 the 5 kHz band. It reaches the analog blocks through the sequencer's registers, as TRIM does, so it may change at any time.
   * - PD
     - in
     - Power-down, active high, asynchronous to CLK. It must be high while VDD ramps, because it is the sequencer's only reset.
   * - OUTP, OUTN
     - out
     - Differential output at 0.55 VDD into 2 pF on each leg, pulled to VSS in power-down
   * - READY
     - out
     - High once the wake-up sequence has finished. Low while PD is high, and from the clock edge that applies a new TRIM or BAND until the settle count has run again.

READY rises 26 clock periods after the first clock edge that follows the fall of PD: 2 periods in the synchroniser, 8 of bias with the integrators held, and 16 of settling. A rising PD clears the sequencer at once.

TRIM and BAND pass two synchroniser flops and then load the sequencer's code register. During the bias phase of a wake-up the register follows the pins and the count is left alone, so a code set just before or after PD falls does not lengthen the wake-up. Once the integrators are released, a new code clears READY on the clock edge that applies it and restarts the settle phase, so READY rises again 16 periods (488 us) after that edge and at most 19 periods (580 us) after the pins changed. A pin that keeps changing keeps READY low until it is still. Both bands wake in the same 26 periods.

Operating conditions
--------------------

The benches drive the macro as the chip will. Every figure below was taken under these conditions.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V (corners at 1.8, 1.62 and 1.98 V)
   * - Temperature
     - -20 to 85 C (corners at 27, -20 and 85 C)
   * - Input source
     - Each leg through 50 kOhm from a source at 0.55 VDD. Full scale is 50 mVpp differential (12.5 mV peak on each leg in antiphase).
   * - Load
     - 2 pF from each output to VSS, the ADC's sampling capacitor
   * - Reference current
     - 1 uA into IREF from its own source, so the VDD pin figures leave it out
   * - Clock
     - 32.768 kHz, full swing, 5 ns edges
   * - TRIM, BAND
     - Set before PD falls in the benches of each row. The band_change row and the logic testbench change them while the channel runs.

Each corner pairs the transistor corner with the passive corners that move the centre frequency the same way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - res_xhigh_po and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Second band
-----------

BAND = 1 moves the channel to 5 kHz with the same gain, Q, linearity and noise. Every signal transconductor's degeneration and its tails' own resistor chains double by a segment that a switch bypasses in band 0, and every signal tail current halves, so every ratio holds and the centre frequency halves on the same capacitors. The CMFB's diode current halves with the load current, so both common-mode loops balance at VCM in band 1 as in band 0. The buffers, VCM and the bias reference are the same in both bands.

The trim array and its span serve both bands, and band 1 has its own best code. At ss_cold the ac bench chose the same code in both bands, and at tt and ff_hot band 1's code is one above band 0's (see Trim table). Mismatch can move the two codes apart, so each band should be trimmed on its own. A change of BAND or TRIM while the channel runs clears READY and restarts the settle phase (see Ports). The band_change rows measure that restart in both directions with the tone at the new band's centre.

Performance
-----------

Every figure in the table comes from ``.ci/run`` of 2026-12-27 at commit f55d92c on a clean clone of main beside the shared folder, which ran ``make demo`` and then ``signoff run`` whole on each of the nine configurations (squelch_biquad, gm_cmfb, gm_in, gm_q, trim_array, bias_gen, out_buffer, vcm_gen and squelch_core), each row at the corners that its limit names, in 1336 s in all with an empty HOME. All nine ended SIGNOFF PASS. The band-1 columns hold the rows of the project's own that repeat a band-0 row in band 1. band_change and its companions change the band both ways in one run, and the input_low and input_high rows repeat the ac and hd3 rows with the input 0.1 V below 0.55 VDD at ss_cold and above it at ff_hot. The stretch row temp_drift is missed and listed as pending, and input_noise is met in both bands. ``make results-table`` wrote the table from that run's reports, with signoff's own status of each row. Every limit is the specification's, or for the rows of the drawn blocks and our own rows, the project's. The analog rows of the main configuration come from transistors, with gm_fb, gm_f, gm_in, gm_q and both trim arrays from their extracted layouts and bias_gen, vcm_gen and the output buffers from their schematics with estimated wire loads. signoff reports such a run as "schematic", because it says schematic where any block of a bench is a schematic. The rows of the drawn blocks come from their extracted layouts. model_agreement and temp_drift come from the model, the first compared with the transistors at the model's code. The logic rows ("configured") run the sequencer's RTL, its gate-level netlist and its routed block. The bench of each row is named by the first part of its figure in the specification's rows (for example ``ac.f0_error_pct``). Figures with two values name the case of each: the band-pass (BP) and low-pass (LP) loops, and power-down entered from operation and from power-up. bias_gen_startup_drawn gives band 0 and then band 1.

A dash is a corner that the row does not judge and the run did not simulate. A printed figure is one that signoff printed at a corner the row does not judge.

.. results table: written by scripts/results_table.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - band 1 tt
     - band 1 ss_cold
     - band 1 ff_hot
     - Netlist
     - Status (signoff)
   * - f0_trimmed
     - at most 2
     - %
     - 0.57
     - 0.33
     - 0.48
     - 0.45
     - 0.68
     - 0.12
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - peak_gain
     - 16.5 to 19.5
     - dB
     - 18.07
     - 17.91
     - 18.14
     - 18.11
     - 18.01
     - 18.15
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - reject_half
     - at least 8
     - dB
     - 10.06
     - 10.00
     - 10.07
     - 10.11
     - 10.08
     - 10.10
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - reject_double
     - at least 8
     - dB
     - 10.06
     - 10.00
     - 10.07
     - 10.11
     - 10.08
     - 10.10
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - trim_step
     - at most 4
     - %
     - 3.67
     - 3.70
     - 3.62
     - 3.67
     - 3.70
     - 3.63
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - trim_span
     - at least 25
     - %
     - 36.49
     - 36.77
     - 36.11
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - trim_keeps_gain
     - at most 0.3
     - dB
     - 0.17
     - 0.14
     - 0.16
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - trim_keeps_q
     - at most 3
     - %
     - 0.41
     - 0.26
     - 0.14
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - f0_trimmed_mismatch
     - at most 2
     - %
     - 0.11 to 1.06 (16 samples)
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - peak_gain_mismatch
     - 16.5 to 19.5
     - dB
     - 17.77 to 18.35 (3 sigma of 16)
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - reject_half_mismatch
     - at least 8
     - dB
     - 9.93 to 10.19 (3 sigma of 16)
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - reject_double_mismatch
     - at least 8
     - dB
     - 9.93 to 10.19 (3 sigma of 16)
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - hd3
     - at most -40
     - dBc
     - -73.1
     - -80.4
     - -68.2
     - -73.6
     - -79.9
     - -68.5
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - input_noise (stretch)
     - at most 30
     - uV
     - 25.76
     - 27.23
     - 24.27
     - 27.28
     - 29.44
     - 25.46
     - schematic
     - met on the schematic (stretch); band 1 met on the schematic (stretch)
   * - active_power
     - at most 150
     - uW
     - 37.0
     - \-
     - \-
     - 31.2
     - \-
     - \-
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - pd_current
     - at most 1
     - uA
     - \-
     - \-
     - from operation 0.0155, from power-up 0.0155
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - pd_no_float
     - at most 20
     - mV
     - 5.08
     - 6.68
     - 4.81
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - ready_time
     - at most 1000
     - us
     - 803.1
     - 803.1
     - 803.1
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - ready_cm
     - at most 10
     - mV
     - 0.00
     - 0.00
     - 0.00
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - ready_tone
     - at most 1
     - dB
     - 0.00
     - 0.00
     - 0.00
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - ready_low
     - at most 0.1
     - V
     - 0.000
     - 0.000
     - 0.000
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - function_typical
     - 16.5 to 19.5
     - dB
     - 18.08
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - function
     - 16.5 to 19.5
     - dB
     - 18.08
     - 17.90
     - 18.17
     - 18.12
     - 18.01
     - 18.18
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - buffer_stability
     - at least 60
     - deg
     - 68.6
     - 70.5
     - 67.5
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - cmfb_stability
     - at least 45
     - deg
     - BP 58.9, LP 86.8
     - BP 59.5, LP 86.9
     - BP 58.3, LP 86.7
     - BP 51.6, LP 85.8
     - BP 52.3, LP 86.0
     - BP 51.0, LP 85.6
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - bias_startup
     - at most 5
     - %
     - 0.81
     - 1.19
     - 0.25
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - model_agreement
     - at most 2
     - %
     - 0.18
     - 0.15
     - 0.01
     - 0.09
     - 0.08
     - 0.06
     - model, fitted on the schematic
     - met on the schematic; band 1 met on the schematic
   * - temp_drift (stretch)
     - at most 5
     - %
     - 6.05
     - \-
     - \-
     - \-
     - \-
     - \-
     - model, fitted on the schematic
     - missed on the schematic (stretch)
   * - logic_bench
     - at most 0
     - 
     - 0
     - \-
     - \-
     - \-
     - \-
     - \-
     - configured
     - met
   * - logic_reset
     - at most 0
     - 
     - 0
     - \-
     - \-
     - \-
     - \-
     - \-
     - configured
     - met
   * - flow_setup
     - at least 0
     - ns
     - 30514.05
     - \-
     - \-
     - \-
     - \-
     - \-
     - configured
     - met
   * - flow_hold
     - at least 0
     - ns
     - 0.22
     - \-
     - \-
     - \-
     - \-
     - \-
     - configured
     - met
   * - flow_route
     - at most 0
     - 
     - 0
     - \-
     - \-
     - \-
     - \-
     - \-
     - configured
     - met
   * - flow_derate
     - at least 5
     - %
     - 5.00
     - \-
     - \-
     - \-
     - \-
     - \-
     - configured
     - met
   * - band_change
     - at most 1000
     - us
     - 564.6
     - 564.6
     - 564.6
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - band_change_cm
     - at most 10
     - mV
     - 0.02
     - 0.04
     - 0.01
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - band_change_tone
     - at most 1
     - dB
     - 0.06
     - 0.07
     - 0.06
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - q_factor
     - 1.95 to 2.1
     - 
     - 2.017
     - 2
     - 2.018
     - 2.029
     - 2.021
     - 2.026
     - schematic
     - met on the schematic; band 1 met on the schematic
   * - input_low_hd3
     - at most -40
     - dBc
     - \-
     - -79.7
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_hd3
     - at most -40
     - dBc
     - \-
     - \-
     - -72.3
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_f0_trimmed
     - at most 2
     - %
     - \-
     - 0.32
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_peak_gain
     - 16.5 to 19.5
     - dB
     - \-
     - 17.91
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_reject_half
     - at least 8
     - dB
     - \-
     - 10.01
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_reject_double
     - at least 8
     - dB
     - \-
     - 10.01
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_trim_step
     - at most 4
     - %
     - \-
     - 3.70
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_trim_span
     - at least 25
     - %
     - \-
     - 36.77
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_trim_keeps_gain
     - at most 0.3
     - dB
     - \-
     - 0.14
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_low_trim_keeps_q
     - at most 3
     - %
     - \-
     - 0.27
     - \-
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_f0_trimmed
     - at most 2
     - %
     - \-
     - \-
     - 0.44
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_peak_gain
     - 16.5 to 19.5
     - dB
     - \-
     - \-
     - 18.14
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_reject_half
     - at least 8
     - dB
     - \-
     - \-
     - 10.05
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_reject_double
     - at least 8
     - dB
     - \-
     - \-
     - 10.05
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_trim_step
     - at most 4
     - %
     - \-
     - \-
     - 3.61
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_trim_span
     - at least 25
     - %
     - \-
     - \-
     - 36.09
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_trim_keeps_gain
     - at most 0.3
     - dB
     - \-
     - \-
     - 0.16
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - input_high_trim_keeps_q
     - at most 3
     - %
     - \-
     - \-
     - 0.10
     - \-
     - \-
     - \-
     - schematic
     - met on the schematic
   * - cmfb_stability_drawn
     - at least 45
     - deg
     - 58.6
     - 59.0
     - 58.0
     - \-
     - \-
     - \-
     - extracted
     - met
   * - gm_in_hd3_drawn
     - at most -50
     - dBc
     - -99.8
     - -107.7
     - -93.7
     - \-
     - \-
     - \-
     - extracted
     - met
   * - gm_q_hd3_drawn
     - at most -50
     - dBc
     - -65.3
     - -67.9
     - -59.0
     - \-
     - \-
     - \-
     - extracted
     - met
   * - trim_array_step
     - at most 4
     - %
     - 3.85
     - 3.88
     - 3.82
     - \-
     - \-
     - \-
     - extracted
     - met
   * - bias_gen_startup_drawn
     - at most 5
     - %
     - 0.12, 0.02
     - 0.05, 0.02
     - 0.03, 0.08
     - \-
     - \-
     - \-
     - extracted
     - met
   * - buffer_stability_drawn
     - at least 60
     - deg
     - 67.6
     - 70.0
     - 66.1
     - \-
     - \-
     - \-
     - extracted
     - met
   * - vcm_settle_drawn
     - at most 732
     - us
     - 201.2
     - 275.3
     - 141.4
     - \-
     - \-
     - \-
     - extracted
     - met
   * - core_peak_gain_drawn
     - 16.5 to 19.5
     - dB
     - 18.07
     - 17.91
     - 18.14
     - \-
     - \-
     - \-
     - extracted
     - met

.. end of results table

The same run printed figures that no row judges. ``headroom_mv``, which counts the CMFB pairs and the output buffers (see Headroom read from labelled nets in the design notes), is 94.2 (tt), 27.8 (ss_cold) and 101.5 mV (ff_hot) in the ac bench in band 0, 140.0, 27.5 and 222.0 mV in band 1, 16.8 mV at ss_cold with the input at its low end, and at least 74.4 mV over the 16 mismatch samples at tt, which all took code 11. Over those samples ``lp_offset_mv`` is 27.4 mV and ``bp_offset_mv`` 5.4 mV at 1 sigma. The input noise is 25.76, 27.23 and 24.27 uVrms in band 0 and 27.28, 29.44 and 25.46 uVrms in band 1 at tt, ss_cold and ff_hot. The ac bench chose codes 11, 2 and 25 in band 0 and 12, 2 and 26 in band 1, and the model bench chose the same codes. ``res_tc_factor`` is 1.000, 1.075 and 0.924 at tt, ss_cold and ff_hot.

Drawn blocks
~~~~~~~~~~~~

Seven blocks are drawn, each by its own klayout.db script in ``layout/``, and each is checked alone by a configuration of kind analog with one row on the extracted cell. In the CI run at commit f55d92c every one found 0 DRC errors in the kit's KLayout deck and in Magic and matched its schematic in netgen, and every row in the table above whose netlist is "extracted" is its own. The whole circuit takes the extractions of gm_cmfb, gm_in, gm_q and trim_array, whose netlists carry no wire loads of their own. bias_gen, out_buffer and vcm_gen are judged extracted in their own configurations only, and the whole circuit simulates them from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - Devices matched by LVS
     - Extracted wiring
     - Row
   * - gm_cmfb
     - 165.0 by 172.9
     - 28,525
     - 52, with 31 nets once parallel and series units merged, 16 ports
     - 1,499 fF
     - cmfb_stability_drawn
   * - gm_in
     - 154.0 by 177.1
     - 27,280
     - 108, 11 ports
     - 1,958 fF
     - gm_in_hd3_drawn
   * - gm_q
     - 129.5 by 116.1
     - 15,039
     - 84, 11 ports
     - 602 fF
     - gm_q_hd3_drawn
   * - trim_array
     - 183.9 by 279.8
     - 51,453
     - 108, 19 ports
     - 2,183 fF
     - trim_array_step
   * - bias_gen
     - 112.5 by 64.2
     - 7,229
     - 45, 9 ports
     - 550 fF
     - bias_gen_startup_drawn
   * - out_buffer
     - 126.9 by 50.5
     - 6,412
     - 39, 8 ports
     - 390 fF
     - buffer_stability_drawn
   * - vcm_gen
     - 62.4 by 52.5
     - 3,277
     - 5, with 6 nets once each half's series units merged, 5 ports
     - 66 fF
     - vcm_settle_drawn

The areas and the wiring capacitance are signoff's figures of that run (``area_um2``, ``wiring_fF``), the sizes come from the scripts' GDS, and the device counts from each configuration's LVS. The extracted wiring on gm_in's output nets and on bias_gen's and out_buffer's nets is several times the schematics' estimates (gm_in's outputs carry 138 and 142 fF against 10 fF, out_buffer's output 142 fF against 10 fF), and only the first is in the whole circuit so far.

Drawn macro
~~~~~~~~~~~

``layout/squelch_core.py`` places the seven drawn cells (two trim arrays, gm_fb and gm_f, gm_in, gm_q, two buffers, bias_gen and vcm_gen) and the kit's drivers in two columns about a spine of metal 3 tracks, one a net, and joins each port to its track by a metal 4 stub. Matched pairs sit mirrored about the spine (the trim arrays, gm_fb and gm_f, the buffers), and the halves of each integrating node have adjacent tracks. A VSS ring surrounds a VDD ring, and every pin is a metal 3 shape on the bottom edge. ``make macro`` writes the GDS and a LEF abstract by Magic, neither committed. ``signoff run signoff/squelch_core.toml`` found 0 DRC errors in both decks, an LVS match of 806 devices and 17 ports against the two levels less their wire loads, and a LEF abstract that matches the layout, in the CI run at commit f55d92c. Its row core_peak_gain_drawn (16.5 to 19.5 dB) gave 18.07, 17.91 and 18.14 dB at tt, ss_cold and ff_hot, at codes 11, 2 and 25, on the extracted macro. The main configuration does not take the macro's layout yet, so the rows above still see the straps' wiring as the estimated wire loads of squelch_core and the biquad.

The macro is 438.8 by 781.8 um (0.343 mm²), above the plan's budget of about 0.2 mm², because the drawn cells' own boxes already take 0.226 mm².

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area (um²)
     - Share of the macro
   * - trim_array
     - 2
     - 102,907
     - 30.0 %
   * - gm_cmfb
     - 2
     - 57,050
     - 16.6 %
   * - gm_in
     - 1
     - 27,280
     - 8.0 %
   * - gm_q
     - 1
     - 15,039
     - 4.4 %
   * - out_buffer
     - 2
     - 12,823
     - 3.7 %
   * - bias_gen
     - 1
     - 7,229
     - 2.1 %
   * - vcm_gen
     - 1
     - 3,277
     - 1.0 %
   * - spine, rings, drivers and free space
     - none
     - 117,444
     - 34.2 %

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x of the shape on the bottom edge (um)
   * - vss
     - met3, and every side of the outer ring (met3 and met4)
     - 195.9 to 197.9
   * - outp, outn
     - met3
     - 198.9 to 199.3, 200.3 to 200.7
   * - iref
     - met3
     - 205.9 to 206.3
   * - inp, inn
     - met3
     - 238.1 to 238.5, 239.5 to 239.9
   * - vdd
     - met3, and every side of the inner ring (met3 and met4)
     - 240.9 to 242.9
   * - bias_en, hold_in
     - met3
     - 160.585 to 160.985, 163.805 to 164.205
   * - trim0 to trim4
     - met3
     - 167.025 to 167.425, then every 3.22 um to 179.905 to 180.305
   * - band
     - met3
     - 183.125 to 183.525
   * - ready_in, ready
     - met3
     - 184.76 to 185.16, 186.255 to 186.655

Every pin shape is 2 um deep from the bottom edge. The extraction puts 815 fF on bpp, 880 fF on bpn, 589 fF on lpp and 643 fF on lpn, the cells' own wiring included, of which the straps add about 100 fF to each BP half and 50 fF to each LP half.

.. figure:: squelch_core_layout.png
   :width: 40 %

   The drawn macro from ``make doc/squelch_core_layout.png``.

Plots
-----

The three plots below are drawn by ``scripts/datasheet_plots.py`` from the folder of the main configuration in the CI run named under Performance, with no run of their own. They read its ac runs at tt, ss_cold and ff_hot and its system run at tt, all on transistors with gm_cmfb, gm_in, gm_q and both trim arrays extracted and every other block from its schematic, and with the resistor coefficient restored::

    python3 scripts/datasheet_plots.py build/signoff/squelch_biquad doc \
      --whole-run "signoff run signoff/squelch_biquad.toml, clean-clone CI run at f55d92c"

``make datasheet-plots`` draws the same plots from runs of its own (``signoff sim`` of each bench at each corner into ``build/datasheet``). The ac runs chose codes 11, 2 and 25 with f0 errors of 0.57, 0.33 and 0.48 %, and at tt READY rose 803.1 us after PD fell with a tone gain of 18.08 dB.

.. figure:: plot_response_tt.png

   Differential gain from the source to the loads for all 32 codes at tt, with the trimmed code 11 in black. The CI run's ac bench at tt, gm_cmfb, gm_in, gm_q and both trim arrays extracted, other blocks schematic.

.. figure:: plot_f0_trim.png

   Centre frequency against code at the three corners, with 10 kHz ± 2 % shaded and the trimmed code of each corner boxed. Code 0 sits at 14.26, 10.73 and 19.31 kHz and code 31 at 6.64, 4.96 and 9.07 kHz at tt, ss_cold and ff_hot. The CI run's ac bench at the three corners, gm_cmfb, gm_in, gm_q and both trim arrays extracted, other blocks schematic.

.. figure:: plot_wake_tt.png

   Wake-up at tt with code 11. VDD ramps with PD high, PD falls at 100 us, pulses high from 250 to 280 us in the bias phase, and falls again. The integrators are released about 0.6 ms into the run and READY rises 803.1 us after the last fall of PD. The short step on READY at the start is the kit buffer during the first 0.6 V of the supply ramp. The CI run's system bench at tt, gm_cmfb, gm_in, gm_q and both trim arrays extracted, other blocks schematic, sequencer RTL in d_cosim.

Model
-----

The real-number model (``rtl/squelch_model.sv``) is the channel as a band-pass biquad of two integrators, stepped by the bilinear transform at a fixed 1 us step and prewarped so that its peak lands on ``F0``:

- ``dbp/dt = w0 (GAIN/Q g(vin) - g(bp)/Q - g(lp))`` and ``dlp/dt = w0 g(bp)``, with ``w0 = 2 pi F0[trim]`` in band 0 and ``2 pi F0_BAND1[trim]`` in band 1
- ``g(v) = v - A3 v^3`` for every transconductor, with the cubic part taken from the previous step

It takes ``F0`` and ``F0_BAND1`` at each of the 32 codes, ``GAIN``, ``Q``, ``A3`` and ``STEP`` as parameters. Its defaults are the fits at tt in each band, written by ``make model-defaults`` (gain 8.029, Q 2.021 and A3 0.0665 per V² in band 0), which ran before the restored coefficient took the res_xhigh_po_0p35 card's value and has not run since. In the CI run the model bench's fits at tt give gain 8.029, Q 2.021 and A3 0.0657 per V² in band 0 and 8.065, 2.032 and 0.0632 in band 1, with gm_cmfb, gm_in, gm_q and both trim arrays extracted, so the model keeps band 0's values in both bands. ``en`` low or ``hold`` high clears both integrators, as the sequencer's bias and hold phases do on the core.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - tick
     - in
     - one model step per rising edge
   * - en, hold
     - in
     - the sequencer's bias_en and hold
   * - trim[4:0]
     - in
     - the trim code
   * - band
     - in
     - the band, which selects the F0 table
   * - vin
     - in, real
     - differential input, V
   * - vout
     - out, real
     - differential output, V

The model bench fits the parameters from block runs at the corner, through signoff's own header and cell netlists with the resistor's coefficient restored: a slow transfer ramp and an AC run of gm_in, gm_q and gm_cmfb, each biased by bias_gen with its common-mode loop working, the output buffers into 2 pF, and the trim array at all 32 codes. The fit builds each integrating node's admittance from those runs (the trim array, the parasitic capacitance and the output conductance of every block on the node, and the wire loads of the netlists) and closes the loop to give ``F0`` at each code, ``GAIN`` and ``Q``. ``A3`` comes from the ramps. The model then searches the trim code in Verilator, and the whole core runs on transistors at that code.

The model bench fits the model in the band of its row, so band1_model_agreement judges the band-1 table. In the CI run it chose codes 11, 2 and 25 in band 0 and 12, 2 and 26 in band 1, the transistors' own best codes at every corner, within 0.19 % of the transistors' f0 (see Trim table). With the LP trim array's code bus wired in reverse bit order, a planted fault that the block runs cannot see, model_agreement lies above its limit at every corner of the faults check.

The stretch row temp_drift is missed. With code 11 chosen at 27 C (10075 Hz on the model), the CI run's model gives 9569 Hz at -20 C and 10605 Hz at 85 C, 6.05 % from 10 kHz against at most 5 %. The resistor's coefficient is only partly offset by the input pairs' ``2/gm``, and the design notes give the analysis (Temperature drift).

Trim table
----------

The model bench runs the trim search on the model at each corner and confirms the code on transistors, and the table sets it beside the transistors' own best code from the ac bench. ``make trim`` writes the same table from runs of its own.

.. include:: trim.rst
   :start-after: .. Written by scripts/trim_table.py from the runs of the commands below.

Records on the model
--------------------

Records too long for CI run on the model at its tt fit. ``make model-linearity`` sweeps the tone level at the trimmed centre (see Linearity of the model). At 50 mVpp the model gives -73.9 dBc of third harmonic against -73.0 dBc from the hd3 bench on transistors at tt. The cubic was fitted over 0.2 V at the transconductor input, which the BP node reaches at about 50 mVpp in, so the rows above that level describe the model and not the circuit. ``make model-spectrum`` runs a 100 ms tone at 50 mVpp (see Long spectrum of the model): the third harmonic at -73.8 dBc is the largest spur, the fifth lies at -139.1 dBc, and the model has no noise.

Sequencer
---------

The sequencer (``rtl/squelch_seq.sv``) synchronises PD in two flops, holds the integrators for 8 periods of the bias phase and raises READY after 16 periods of settling. It also holds TRIM and BAND in a code register behind a two-flop synchroniser, and a new code after the bias phase clears READY and restarts the settle phase (see Ports). It is 115 kit cells. It has three benches of its own, each judged once because no corner of the kit bears on them.

- ``logic``: a self-checking SystemVerilog testbench in Verilator, with the sequencer driving the model's en, hold, trim and band from a 32.768 kHz clock. It checks READY against the edge count after every fall of PD, every output while PD is high, a PD pulse in each phase (synchroniser, bias, settle, ready), a wake-up with TRIM 12 and BAND 1 (READY on the 26th edge with ``hold`` low 16 edges before it), TRIM changed in the bias phase and in the settle phase, BAND changed both ways while running, PD during a band change, a pin that keeps toggling, and the model's tone in the period after READY within 1 dB of its amplitude 0.5 ms later. READY must never be high while a new code settles.
- ``logic_reset``: the reset test in Icarus, on the RTL and on the gate-level netlist with the kit's functional models. Every flop starts unknown with PD high, and every output is sampled after each clock edge and each PD edge through two wake-ups and two PD pulses.
- ``flow``: the kit's stock OpenROAD flow on sky130hd, given the same gate-level netlist that the pd bench simulates, placed, with a clock tree and routed. It is timed at ss_n40C_1v60 and ff_100C_1v95 with a 5 % early and late derate. PD is a false path because every flop but the synchroniser's first holds its cleared value at the first edge after PD falls. The outputs drive analog switches that no clock samples, so they carry a load and no output delay.

.. figure:: squelch_seq_routed.png
   :width: 50 %

   The routed sequencer from ``make flow-png`` (the flow's own picture).

Simulating the macro in a testbench
-----------------------------------

The macro needs no operating-point hints. It is brought up as on silicon, from a ramped supply with PD high, and every analysis starts from the state that the wake-up leaves. The ports are driven as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Port
     - Drive
   * - VDD, VSS
     - VDD ramped from 0 V (10 us is enough), VSS at 0 V
   * - IREF
     - 1 uA from a source referenced to VDD
   * - INP, INN
     - The input common mode, 0.55 VDD ± 0.1 V, through the source impedance (50 kOhm a leg in our benches)
   * - PD
     - High while VDD ramps, then low to wake the channel
   * - CLK
     - 32.768 kHz once VDD is in range
   * - TRIM[4:0], BAND
     - Static levels. They reach the core when the sequencer's registers take them.
   * - OUTP, OUTN
     - The load, 2 pF a leg for the ADC

A transient from 0 V (``uic``) is run until READY rises, 26 clock periods after the first clock edge that follows the fall of PD. The node voltages at that point are then used as the starting point of an AC, noise or DC analysis, or the analysis is run in the same transient. Written as ``.nodeset`` lines, they should leave out the nodes inside the kit's devices (ngspice adds one to each res_xhigh_po body) and any line that the testbench switches afterwards (a trim or band line). A DC operating point from the simulator's default starting point is not reliable on this core. Newton steps can drive the behavioural res_xhigh_po bodies outside their model, and the two-integrator loop has a DC gain near 1e6.

A testbench of the analog core alone (squelch_core, without the sequencer) follows the sequencer's steps with sources: VDD ramps with ``bias_en`` low and ``hold_in`` high, ``bias_en`` then rises for a bias phase with the integrators still held, and ``hold_in`` falls for the loops to settle. Our benches use a 10 us ramp, ``bias_en`` at 15 us, 30 us of bias phase and 60 us of settling in band 0 (120 us in band 1), in steps of at most 1 us, and wake once more in steps of 0.1 us where a mismatch sample ends in "timestep too small". VCM, which charges the parked trim units, is still short of its DC value at that point (by 166 mV at ss_cold in band 0, in the ac bench on the schematic), and Newton steps find the DC solution from there at every code.

Limits of the simulation
------------------------

- ngspice drops the temperature coefficient of res_xhigh_po, whose body it simulates as a behavioural resistor. The benches that pick or judge the trim code (ac, hd3, noise, system, model) restore it by scaling each body's effective length in their own copy of the cells by ``1 + tc1 (T - 27) + tc2 (T - 27)^2``, with tc1 = -1.47e-3/K and tc2 = 2.7e-6/K² from the kit's card of res_xhigh_po_0p35, which has no sheet term and no tnom of its own. They print the factor as ``res_tc_factor`` (1.000 at tt, 1.075 at ss_cold, 0.924 at ff_hot). The combined library's generic res_xhigh_po card gives -2.47e-3/K at 2000 ohm/sq, because its sheet term takes the whole sheet resistance where the foundry's generic card takes only the corner's deviation, and the benches do not use it. The power, pd, loop and startup benches run without the coefficient.
- Noise is an estimate from ``.noise`` at the trimmed code, with resistor noise switched on. ngspice has no periodic noise analysis and its devices are silent in transient, so no noise figure comes from a transient run.
- READY is valid once the supply is in range. PD must be high while VDD ramps, because PD is the sequencer's only reset. Below about 0.6 V of supply the kit buffer on READY sits near half the supply, so ``ready_early_v`` is read from the moment PD first reaches half the final VDD.
- pd_current leaves out the junction leakage of the kit's logic cells, because the kit's cell netlists carry no junction areas. The kit's Liberty gives 1.435 uW of leakage for the sequencer's 115 cells at ff_100C_1v95, about 0.74 uA at 1.95 V. Added to the SPICE figure, that still meets the row, with about 0.25 uA in hand.
- The power bench drives the core's controls from sources, so active_power holds no switching of the sequencer. The system bench runs the sequencer as RTL in d_cosim, which draws nothing from VDD.
- gm_cmfb, gm_in, gm_q and both trim arrays are extracted in the whole circuit, and bias_gen, vcm_gen and the output buffers are simulated from their schematics with estimated wire loads. bias_gen and out_buffer are drawn and judged extracted in their own configurations only. The wiring between the blocks is not drawn yet, so the estimated wire loads of squelch_core and the biquad stand for it.
- Mismatch runs in CI only at tt in band 0, with 16 samples. The three records headed Mismatch samples at ss_cold (``make mismatch-ss``), the crossings (``make crossings``) and the records on the model (``make model-defaults``, ``make model-linearity``, ``make model-spectrum``) ran on this circuit with the four blocks extracted, but before the restored coefficient took the res_xhigh_po_0p35 card's value, and have not run since. Their codes and their figures at ss_cold and ff_hot are not this circuit's. No samples were run at ff_hot.
- The crossings ran in band 0 only, at the nominal input level.
- The crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, and each passive corner against the opposite transistor corner) ran outside CI by ``make crossings`` (see Crossings).
- The model's parameters come from block runs at the corner, and its figures (model_agreement, temp_drift and the records) say so. The model leaves out the buffers' and the CMFB pairs' distortion and the switch junctions, and it has no noise, no headroom and no clipping.
- temp_drift takes the block runs at -20 and 85 C at tt only.
- The flow's own LVS (``make lvs``) fails as installed and was not run. The routed sequencer has no configuration of signoff's own, so the flow's reports are its only timing and routing check.
