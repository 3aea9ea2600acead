squelch-biquad active power
.include benches/fixture.inc

* OPERATING CONTROLS
* Mid-range code 12; the supply current does not depend on the trim code.
ven bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0
xcore vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready squelch_core

.control
op
let supply = v(vdd)
let common = vcm_in
let tone = 10e3 / (1 + v(band) / supply)
alter vtrim2 dc = supply
alter vtrim3 dc = supply
alter @vsp[sin] = [ $&common 0.0125 $&tone 0 0 0 ]
alter @vsn[sin] = [ $&common 0.0125 $&tone 0 0 180 ]
tran 0.5u 300u 0 0.5u
meas tran supply_current avg i(vsup) from=100u to=300u
meas tran supply_level avg v(vdd) from=100u to=300u
let active_uw = -supply_current * supply_level * 1e6
echo "active_uw = $&active_uw"
.endc
.end
