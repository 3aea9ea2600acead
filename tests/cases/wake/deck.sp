* bench of the wake test
.include spice/squelch_core.spice
.include benches/converge.inc
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u
vsp sp 0 dc {vcm_in} ac 0.5 sin({vcm_in} 0 10k)
vdrive drive 0 dc 0 ac 1 pwl(0 0 1m 0.3 3m -0.3 4m 0)
vpd pd 0 pwl(0 {vdd} 1 {vdd})
ven bias_en 0 {vdd}
venb enb 0 0
vhold hold_in 0 0
vholdb holdb 0 {vdd}
vtrim0 trim0 0 0
xcore vdd 0 sp sp iref outp outn trim0 trim0 trim0 trim0 trim0 band bias_en hold_in ready_in
+ ready squelch_core
.control
op
ac dec 10 1k 10k
.endc
.end
