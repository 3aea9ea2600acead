squelch-biquad common-mode loops of the two integrators
.include spice/biquad.spice
.include benches/converge.inc

* SUPPLY AND CONTROLS
* Code 0 leaves the least capacitance on each node, which gives the highest crossover.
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

* INPUT AT ITS COMMON MODE THROUGH THE SOURCE IMPEDANCE
vsource source 0 {0.55 * vdd}
rsp source inp 50k
rsn source inn 50k

* CORE BLOCKS
xbias vdd vss iref en enb ntail pcas ndeg band0 bias_gen
xvcm vdd vss en enb vcm vcm_gen
xbq vdd vss inp inn bpp bpn lpp lpn bp_sense_p bp_sense_n lp_sense_p lp_sense_n vcm ntail ndeg pcas hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 band0 biquad
xbufp vdd vss bpp outp outp ntail en enb out_buffer
xbufn vdd vss bpn outn outn ntail en enb out_buffer
cload_p outp 0 2p
cload_n outn 0 2p

* LOOP PROBES
* Voltage injection in series with each sense line, in common mode. The sense gates load
* the node with a few fF against more than 10 pF, so voltage injection alone gives the
* loop gain to better than 0.1% and no current injection is needed.
vprobe_bp_p bp_sense_p bpp dc 0 ac 1
vprobe_bp_n bp_sense_n bpn dc 0 ac 1
vprobe_lp_p lp_sense_p lpp dc 0 ac 0
vprobe_lp_n lp_sense_n lpn dc 0 ac 0

.control
* BAND-PASS NODE
ac dec 50 1 100meg
let loop_bp = -(v(bpp) + v(bpn)) / (v(bp_sense_p) + v(bp_sense_n))
let gain_bp = db(loop_bp)
let phase_bp = 180 / pi * cph(loop_bp)
meas ac crossover_bp when gain_bp = 0
meas ac phase_at_bp find phase_bp at = crossover_bp
let phase_margin_bp = 180 + phase_at_bp
let crossover_bp_khz = crossover_bp / 1e3
echo "crossover_bp_khz = $&crossover_bp_khz"
echo "phase_margin_deg = $&phase_margin_bp"

* LOW-PASS NODE
alter vprobe_bp_p ac = 0
alter vprobe_bp_n ac = 0
alter vprobe_lp_p ac = 1
alter vprobe_lp_n ac = 1
ac dec 50 1 100meg
let loop_lp = -(v(lpp) + v(lpn)) / (v(lp_sense_p) + v(lp_sense_n))
let gain_lp = db(loop_lp)
let phase_lp = 180 / pi * cph(loop_lp)
meas ac crossover_lp when gain_lp = 0
meas ac phase_at_lp find phase_lp at = crossover_lp
let phase_margin_lp = 180 + phase_at_lp
let crossover_lp_khz = crossover_lp / 1e3
echo "crossover_lp_khz = $&crossover_lp_khz"
echo "phase_margin_deg = $&phase_margin_lp"
.endc
.end
