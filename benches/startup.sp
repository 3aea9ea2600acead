* startup: bias lines from a supply ramp with every node at 0 V

.param ten = 50u
.param tbias = {ten + 8*30.52u}
.csparam tbias = {tbias}
.csparam ten = {ten}

* SUPPLY RAMP AND ENABLE
vdd vdd 0 pwl(0 0 20u {vdd})
iref vdd iref 1u
vens ens 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
xinv1 ens 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xinv2 enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* BLOCKS
xbias vdd 0 iref en enb ntail pcas ndeg vdd bias_gen
xvcm vdd 0 en enb vcm vcm_gen
vambuf vdd vddbuf 0
xbuf vddbuf 0 vcm out out ntail en enb out_buffer
cout out 0 2p

* REST OF THE MACRO ON THE BIAS LINES
* ntail: 61 W=1 L=8 units in the macro and 60 W=1 L=16 units of the CMFB tails and sinks.
* 31 units are here (buffer, pcas branch), the other 30 and the long units are gate load.
* ndeg: 52 W=1 L=16 tail units of the transconductors. pcas: 26 cascode units. vcm: 50 pF
* of parked trim units plus the CMFB gates.
xntl 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xntll 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58
xndl 0 ndeg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=16 ad=15.08 as=15.08 pd=104.58 ps=104.58
xpcl vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58
xvcl vcm 0 sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xvcg 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* BRANCH REPLICAS
* Each branch current is read from the ammeter of a kit replica in the bench. The unit
* replica is a W=1 L=8 tail on ntail. The pcas replica is a load unit (gate on a diode fed
* by one unit) under a cascode unit on pcas, drained at 0.55 VDD, so a late pcas starves it.
* vcm is taken as its own voltage, and the buffer by its supply current.
vamunit vdd nunit 0
xunit nunit ntail 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmld cmlr cmlr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmls cmlr ntail 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vamcas vdd nls 0
vcasd ncd 0 pwl(0 0 20u {0.55*vdd})
xload nlc cmlr nls vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc ncd pcas nlc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vdd) v(en) v(vcm) v(pcas) v(ntail) v(nlc) i(vamunit) i(vamcas) i(vambuf)

.control
tran 0.2u 1.1m uic

meas tran unit_bias find i(vamunit) at=$&tbias
meas tran unit_final find i(vamunit) at=1.1m
meas tran cas_bias find i(vamcas) at=$&tbias
meas tran cas_final find i(vamcas) at=1.1m
meas tran vcm_bias find v(vcm) at=$&tbias
meas tran vcm_final find v(vcm) at=1.1m
meas tran buf_bias find i(vambuf) at=$&tbias
meas tran buf_final find i(vambuf) at=1.1m
meas tran vdd_final find v(vdd) at=1.1m
meas tran pcas_final find v(pcas) at=1.1m
meas tran nlc_final find v(nlc) at=1.1m

let unit_error_pct = 100*abs(unit_bias - unit_final)/abs(unit_final)
let pcas_error_pct = 100*abs(cas_bias - cas_final)/abs(cas_final)
let vcm_error_pct = 100*abs(vcm_bias - vcm_final)/abs(vcm_final)
let buffer_error_pct = 100*abs(buf_bias - buf_final)/abs(buf_final)
let worst = unit_error_pct
if pcas_error_pct > worst
  let worst = pcas_error_pct
end
if vcm_error_pct > worst
  let worst = vcm_error_pct
end
if buffer_error_pct > worst
  let worst = buffer_error_pct
end
let load_vsd_mv = 1000*(vdd_final - nlc_final)
let vcm_near = vcm_final - 4m
meas tran vcm_near_time when v(vcm)=$&vcm_near rise=1
let vcm_settle_us = 1e6*(vcm_near_time - ten)
echo "unit_error_pct = $&unit_error_pct"
echo "pcas_error_pct = $&pcas_error_pct"
echo "vcm_error_pct = $&vcm_error_pct"
echo "buffer_error_pct = $&buffer_error_pct"
let pcas_mv = 1000*pcas_final
echo "pcas_mv = $&pcas_mv"
echo "load_vsd_mv = $&load_vsd_mv"
echo "vcm_settle_us = $&vcm_settle_us"
echo "bias_error_pct = $&worst"
.endc
.end
