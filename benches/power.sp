squelch-biquad active power
.include benches/fixture.inc

.include benches/core.inc

.control
op
let supply = v(vdd)
let common = vcm_in
let tone = 10e3 / (1 + v(band) / supply)

* MID-RANGE CODE 12
* The supply current does not depend on the trim code.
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
