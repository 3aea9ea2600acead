squelch-biquad drawn macro: peak gain at the trimmed code
* The netlist that signoff hands over defines squelch_core from the extracted macro, ahead of
* fixture.inc's copy from spice/, and ngspice keeps the first definition of a subcircuit.
.include benches/fixture.inc
.include benches/core.inc

.include benches/trim_search.inc

.control
let f0_error_pct = 100 * abs(best_f0 - target_f0) / target_f0
echo "trim_code = $&best_code"
echo "f0_hz = $&best_f0"
echo "f0_error_pct = $&f0_error_pct"
echo "peak_gain_db = $&best_gain"
.endc
.end
