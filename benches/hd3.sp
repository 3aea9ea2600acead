squelch-biquad third harmonic at the trimmed centre frequency
.include benches/fixture.inc
.include benches/converge.inc

* OPERATING CONTROLS
ven bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0
xcore vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 bias_en hold_in ready_in ready squelch_core

.include benches/trim_search.inc

.control
* TONE AT THE TRIMMED CENTRE
* 12.5 mV on each leg in antiphase is 50 mVpp differential.
let tone_amplitude = 0.0125
let common = 0.55 * supply
alter @vsp[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 0 ]
alter @vsn[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 180 ]

* SETTLE TEN ENVELOPE TIME CONSTANTS, THEN TEN PERIODS
let settle = 640e-6
let stop = settle + 10 / best_f0 + 20e-6
tran 0.25u $&stop 0 0.5u
let output = v(outp) - v(outn)
wrdata hd3_output.txt output
setplot const
wrdata hd3_tone.txt best_f0
echo "trim_code = $&best_code"
echo "tone_hz = $&best_f0"
.endc
.end
