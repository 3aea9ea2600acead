squelch-biquad common-mode loop of gm_cmfb placed as gm_fb on the band-pass node
.include benches/converge.inc

* NEIGHBOURS ON THE BAND-PASS NODE
* These blocks are judged in the main configuration. Here they are the fixture that loads the
* drawn cell's common-mode line, so their schematics are included as they are.
.include cells/bias_gen.spice
.include cells/vcm_gen.spice
.include cells/gm_in.spice
.include cells/gm_q.spice
.include cells/trim_array.spice
.include cells/out_buffer.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vground vss 0 0
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u
ven en 0 {vdd}
venb enb 0 0
.param band = 0
vband0 band0 0 {(1 - band) * vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}
vtb4 tb4 0 {vdd}

* BIAS AND VCM
xbias vdd vss iref en enb ntail pcas ndeg band0 bias_gen
xvcm vdd vss en enb vcm vcm_gen

* INPUT AT ITS COMMON MODE THROUGH THE SOURCE IMPEDANCE
vsource source 0 {0.55 * vdd}
rsp source inp 50k
rsn source inn 50k

* BAND-PASS INTEGRATOR
* gm_fb takes its input from the LP node, which sits at VCM. The other integrator is
* left out, so gm_q alone holds the differential level.
xgm_in vdd vss inp inn bpp bpn ndeg pcas cml enb band0 gm_in
xgm_q vdd vss bpn bpp bpp bpn ndeg pcas cml enb band0 gm_q
xgm_fb vdd vss vcm vcm bpp bpn sense_p sense_n ntail ndeg pcas vcm cml en enb band0 gm_cmfb
xtrim vdd vss bpp bpn vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 trim_array

* NEXT STAGE
xbufp vdd vss bpp outp outp ntail en enb out_buffer
xbufn vdd vss bpn outn outn ntail en enb out_buffer
cload_p outp 0 2p
cload_n outn 0 2p

* WIRING BETWEEN THE CELLS
cw_bpp bpp vss 20f
cw_bpn bpn vss 20f
cw_cml cml vss 20f

* LOOP PROBE
* Voltage injection in series with each sense line, in common mode, as in the biquad's
* own loop bench. The sense gates load a node of more than 10 pF with a few fF.
vprobe_p sense_p bpp dc 0 ac 1
vprobe_n sense_n bpn dc 0 ac 1

.nodeset v(bpp)={0.55*vdd} v(bpn)={0.55*vdd} v(vcm)={0.55*vdd} v(outp)={0.55*vdd} v(outn)={0.55*vdd}
.nodeset v(sense_p)={0.55*vdd} v(sense_n)={0.55*vdd}
.nodeset v(cml)={vdd-1.2} v(ntail)=0.6 v(pcas)={vdd-1.3}

.control
ac dec 50 1 100meg
let loop = -(v(bpp) + v(bpn)) / (v(sense_p) + v(sense_n))
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when gain = 0
meas ac phase_at find phase at = crossover
let phase_margin = 180 + phase_at
let crossover_khz = crossover / 1e3
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
