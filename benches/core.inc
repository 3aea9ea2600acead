* The core in operation, driven by the fixture's pins.
* OPERATING CONTROLS
ven bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0

* CORE
xcore vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready squelch_core
