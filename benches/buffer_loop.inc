* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vband0 band0 0 {vdd}
iref vdd iref 1u
xbias vdd 0 iref en enb ntail pcas ndeg band0 bias_gen

* BIAS HINTS
* Without them the first Newton steps at ss_cold take the ndeg chain's resistor bodies
* outside their model, and the run stops on a sqrt error.
.nodeset v(ntail)=0.6 v(ndeg)=0.76 v(pcas)={vdd-1.3}

* REST OF THE MACRO ON THE BIAS LINES
* ntail carries 61 W=1 L=8 units and 60 W=1 L=16 CMFB tail and sink units in the whole
* macro. 31 short units are here, the other 30 and the long units are gate load. ndeg
* carries 52 tail units of W=1 L=16, and pcas 26 cascode units of W=2 L=1.
xntl 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xntll 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58
xndl 0 ndeg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=16 ad=15.08 as=15.08 pd=104.58 ps=104.58
xpcl vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58

* SOURCE: THE BP NODE AS THE BUFFER SEES IT
* 1/Gm_q of the damping transconductor (18 R_u, about 3.6 MOhm) and the integrating
* capacitance at mid code (C0 with 15 Cu, about 15 pF).
vin src 0 {0.55*vdd}
rsrc src in 3.6meg
csrc in 0 15p

* BUFFER UNDER TEST
xbuf vdd 0 in out fb ntail en enb out_buffer
cload out 0 2p

* MIDDLEBROOK PROBE
* The series source breaks the follower's feedback at DC 0 V, so the operating point is the
* closed loop. The first run injects voltage, the second current into the fb side.
vinj fb out dc 0 ac 1
iinj 0 fb dc 0 ac 0

.save v(out) v(fb) v(in) i(vinj)

.control
op
let out_offset_mv = 1000*(v(out) - v(in))
echo "out_offset_mv = $&out_offset_mv"

ac dec 40 10 100meg
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 100meg

* TIAN'S COMBINATION
let tv = -ac1.v(out)/ac1.v(fb)
let ifw = i(vinj)
let ti = ifw/(1 - ifw)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let tdc = tmag[0]
let dc_gain_db = 20*log10(tdc)
echo "loop_dc_gain_db = $&dc_gain_db"

meas ac loop_ugf when tmag=1 fall=1
meas ac loop_phase_at_ugf find tph when tmag=1 fall=1
let ugf_mhz = loop_ugf/1e6
let pm = 180 + loop_phase_at_ugf
echo "loop_ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&pm"
.endc
