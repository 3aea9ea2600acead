* squelch-biquad whole core at the trim code that the model chose
* model/model.py puts the kit, the restored cells and the hints from the deck's own wake run in front,
* and trim_code and the band before .end.
.include benches/fixture.inc
.include benches/core.inc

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
