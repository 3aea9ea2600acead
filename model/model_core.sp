* squelch-biquad whole core at the trim code that the model chose
* model/model.py puts the kit, the restored cells and the hints from the deck's own wake run in front,
* and trim_code and the band before .end.
.include spice/biquad.spice
.include spice/squelch_core.spice

* SOURCE AND LOADS
vdd vdd 0 {vdd}
iref vdd iref 1u
.param vin_shift = 0
vcm cm 0 {0.55*vdd + vin_shift}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 50k
rsn sn inn 50k
cloadp outp 0 2p
cloadn outn 0 2p

* CONTROL INPUTS
vbias bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0
.param band = 0
vband band 0 {band * vdd}
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}

xcore vdd 0 inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready squelch_core

.include benches/converge.inc

* The sweep follows the band, from a fifth of its centre to five times it.
.csparam sweep_low = {2k / (1 + band)}
.csparam sweep_high = {50k / (1 + band)}

.control
set wr_singlescale
ac dec 200 $&sweep_low $&sweep_high
let gain = mag(v(outp) - v(outn))
wrdata core_sweep.txt gain
.endc
.end
