squelch-biquad settling of the drawn vcm_gen into the parked trim units from a supply ramp with every node at 0 V

.param ten = 50u
.csparam ten = {ten}

* SUPPLY RAMP AND ENABLE
* en rises 30 us after the ramp, as in the startup bench of the whole channel.
vdd vdd 0 pwl(0 0 20u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
venb enb 0 pwl(0 0 20u {vdd} {ten} {vdd} {ten + 5n} 0)
xvcm vdd 0 en enb vcm vcm_gen

* LOAD ON VCM
* At code 0 every unit of both trim arrays is parked on vcm, 124 units of Cu (about 48 pF). The
* four CMFB reference gates (W=8 L=2) are the rest.
xpark vcm 0 sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67 m=124
xref 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

.save v(vdd) v(en) v(vcm)

.control
tran 0.2u 1.1m uic

meas tran vcm_final find v(vcm) at=1.1m
meas tran vdd_final find v(vdd) at=1.1m
let vcm_near = vcm_final - 4m
meas tran vcm_near_time when v(vcm)=$&vcm_near rise=1

let vcm_settle_us = 1e6*(vcm_near_time - ten)
let level_error_pct = 100*abs(vcm_final - 0.55*vdd_final)/(0.55*vdd_final)
let vcm_mv = 1000*vcm_final
echo "vcm_mv = $&vcm_mv"
echo "level_error_pct = $&level_error_pct"
echo "vcm_settle_us = $&vcm_settle_us"
.endc
.end
