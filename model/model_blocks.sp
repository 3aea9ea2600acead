* squelch-biquad block runs for the model fit
* model/model.py puts the kit, the restored cells and the hints from the core's own wake in front.
.include benches/converge.inc

* SUPPLY, REFERENCE AND CONTROLS
vsup vdd 0 {vdd}
vground vss 0 0
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u
ven en 0 {vdd}
venb enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
.param band = 0
vband0 band0 0 {(1 - band) * vdd}
xbias vdd vss iref en enb ntail pcas ndeg band0 bias_gen
xvcm vdd vss en enb vcm vcm_gen

* DRIVES
* drive moves the transconductor inputs in a slow ramp and in AC. probe drives the buffers in
* AC only, since a unity-gain buffer leaves its range in a wide ramp.
vcm_in cmi 0 {0.55*vdd}
vdrive drive 0 dc 0 ac 1 pwl(0 0 1m 0.3 3m -0.3 4m 0)
vprobe probe 0 dc 0 ac 1

* GM_IN ON A BAND-PASS NODE
* Each output pair is shorted by a zero-volt source that reads the differential current. A
* gm_cmfb with its inputs at the common mode works the node's common-mode loop, as gm_fb does
* in the core, and its own share of the node is taken off with the gm_cmfb fixture below.
ein_p in_sp cmi drive 0 0.5
ein_n in_sn cmi drive 0 -0.5
rin_p in_sp in_ip 50k
rin_n in_sn in_in 50k
xin vdd vss in_ip in_in in_op in_on ndeg pcas in_cml enb band0 gm_in
xin_loop vdd vss cmi cmi in_op in_on in_op in_on ntail ndeg pcas vcm in_cml en enb band0 gm_cmfb
vout_in in_op in_on dc 0 ac 0

* GM_Q ON A BAND-PASS NODE
* gm_q and gm_cmfb take their inputs from the integrating nodes, which a source stands for here.
eq_p q_ip cmi drive 0 0.5
eq_n q_in cmi drive 0 -0.5
xq vdd vss q_ip q_in q_op q_on ndeg pcas q_cml enb band0 gm_q
xq_loop vdd vss cmi cmi q_op q_on q_op q_on ntail ndeg pcas vcm q_cml en enb band0 gm_cmfb
vout_q q_op q_on dc 0 ac 0

* GM_CMFB WITH ITS OWN LOOP
ecmfb_p cmfb_ip cmi drive 0 0.5
ecmfb_n cmfb_in cmi drive 0 -0.5
xcmfb vdd vss cmfb_ip cmfb_in cmfb_op cmfb_on cmfb_op cmfb_on ntail ndeg pcas vcm cmfb_cml en enb band0 gm_cmfb
vout_cmfb cmfb_op cmfb_on dc 0 ac 0

* OUTPUT BUFFERS INTO THE SAMPLING LOAD
ebuf_p buf_ip cmi probe 0 0.5
ebuf_n buf_in cmi probe 0 -0.5
xbufp vdd vss buf_ip buf_op buf_op ntail en enb out_buffer
xbufn vdd vss buf_in buf_on buf_on ntail en enb out_buffer
cload_p buf_op 0 2p
cload_n buf_on 0 2p

.control
set wr_singlescale
set wr_vecnames
shell rm -f block_op.txt

* COMMON MODE OF EACH FIXTURE
op
let supply = v(vdd)
let cm_in = (v(in_op) + v(in_on)) / 2 - v(vcm)
let cm_q = (v(q_op) + v(q_on)) / 2 - v(vcm)
let cm_cmfb = (v(cmfb_op) + v(cmfb_on)) / 2 - v(vcm)
echo "common_mode in=$&cm_in q=$&cm_q cmfb=$&cm_cmfb" > block_op.txt
setplot const
let supply = op1.supply
destroy all

* TRANSFER RAMP
* A DC sweep loses Newton convergence near 0.17 V at ss_cold, so the transfer is taken from a
* ramp up to 0.3 V, down to -0.3 V and back, slow beside every time constant of the fixtures.
* The fit averages the rising and falling halves, which cancels the capacitive currents. The
* tight tolerance keeps the solver's error well under the cubic term, which is 0.07 % of the
* current at 0.1 V. Gear integration, because the trapezoidal rule rings on the common-mode
* nodes after the ramp's corner at 85 C and the step then shrinks without end.
option reltol=1e-5 method=gear
save v(drive) i(vout_in) i(vout_q) i(vout_cmfb)
tran 5u 4m 0 5u
wrdata block_ramp.txt v(drive) i(vout_in) i(vout_q) i(vout_cmfb)
option reltol=1e-3 method=trap
save all
destroy all

* INPUT DRIVE
ac dec 10 1k 100k
wrdata block_ac_in.txt i(vout_in) i(vout_q) i(vout_cmfb) i(ein_p) i(eq_p) i(ecmfb_p) i(ebuf_p) v(buf_op)
destroy all

* OUTPUT DRIVE
alter vdrive ac = 0
alter vprobe ac = 0
alter vout_in ac = 1
alter vout_q ac = 1
alter vout_cmfb ac = 1
ac dec 10 1k 100k
wrdata block_ac_out.txt i(vout_in) i(vout_q) i(vout_cmfb)
.endc
.end
