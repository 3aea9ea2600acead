squelch-biquad start-up of the drawn bias_gen from a supply ramp with every node at 0 V

.param ten = 50u
.param tbias = {ten + 8*30.52u}
.param band = 0
.csparam tbias = {tbias}

* SUPPLY RAMP AND ENABLE
* en rises 30 us after the ramp and the bias phase then runs for 8 periods of the 32.768 kHz
* clock, as in the startup bench of the whole channel.
vdd vdd 0 pwl(0 0 20u {vdd})
iref vdd iref 1u
ven en 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
venb enb 0 pwl(0 0 20u {vdd} {ten} {vdd} {ten + 5n} 0)
vband0 band0 0 pwl(0 0 20u {(1 - band) * vdd})
xbias vdd 0 iref en enb ntail pcas ndeg band0 bias_gen

* NEXT STAGES ON THE LINES
* ntail: the 60 W=1 L=8 tail units of the two buffers and the 60 W=1 L=16 tail and sink units of
* the two CMFBs. ndeg: the 52 W=1 L=16 tail units of the four transconductors. pcas: their 26
* cascode units.
xntl 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58
xntll 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58
xndl 0 ndeg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=16 ad=15.08 as=15.08 pd=104.58 ps=104.58
xpcl vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58

* BRANCH REPLICAS
* The unit replica is a W=1 L=8 tail on ntail. The pcas replica is a load unit, its gate on a diode
* fed by one unit, under a cascode unit on pcas and drained at 0.55 VDD, so a late pcas starves it.
* The ndeg replica is a tail unit over the 16 TAIL_RES_L units that each tail unit of the channel
* sits over in band 0, and 32 in band 1, drawn as one kit body of their length. ngspice drops the
* body's coefficient here, which scales the replica's current alike at both reading times, so the
* error that it reads does not move.
vamunit vdd nunit 0
xunit nunit ntail 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmld cmlr cmlr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmls cmlr ntail 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vamcas vdd nls 0
vcasd ncd 0 pwl(0 0 20u {0.55*vdd})
xload nlc cmlr nls vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc ncd pcas nlc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vamdeg vdd ndu 0
xdegu ndu ndeg sdu 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdegu sdu 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={160 * (1 + band)}

.save v(vdd) v(en) v(ntail) v(pcas) v(ndeg) i(vamunit) i(vamcas) i(vamdeg)

.control
tran 0.2u 1.1m uic

meas tran unit_bias find i(vamunit) at=$&tbias
meas tran unit_final find i(vamunit) at=1.1m
meas tran cas_bias find i(vamcas) at=$&tbias
meas tran cas_final find i(vamcas) at=1.1m
meas tran deg_bias find i(vamdeg) at=$&tbias
meas tran deg_final find i(vamdeg) at=1.1m
meas tran ntail_final find v(ntail) at=1.1m
meas tran pcas_final find v(pcas) at=1.1m
meas tran ndeg_final find v(ndeg) at=1.1m

let unit_error_pct = 100*abs(unit_bias - unit_final)/abs(unit_final)
let pcas_error_pct = 100*abs(cas_bias - cas_final)/abs(cas_final)
let ndeg_error_pct = 100*abs(deg_bias - deg_final)/abs(deg_final)
let worst = unit_error_pct
if pcas_error_pct > worst
  let worst = pcas_error_pct
end
if ndeg_error_pct > worst
  let worst = ndeg_error_pct
end
let unit_na = 1e9*unit_final
let deg_na = 1e9*deg_final
let ntail_mv = 1000*ntail_final
let pcas_mv = 1000*pcas_final
let ndeg_mv = 1000*ndeg_final
echo "unit_na = $&unit_na"
echo "deg_na = $&deg_na"
echo "ntail_mv = $&ntail_mv"
echo "pcas_mv = $&pcas_mv"
echo "ndeg_mv = $&ndeg_mv"
echo "unit_error_pct = $&unit_error_pct"
echo "pcas_error_pct = $&pcas_error_pct"
echo "ndeg_error_pct = $&ndeg_error_pct"
echo "bias_error_pct = $&worst"
.endc
.end
