* Bench fixture around one drawn signal transconductor, driven at the deck's swing.
.include benches/converge.inc

* SUPPLY, REFERENCE AND CONTROLS
vsup vdd 0 {vdd}
vground vss 0 0
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 1u
ven en 0 {vdd}
venb enb 0 0
vband0 band0 0 {vdd}
xbias vdd vss iref en enb ntail pcas ndeg band0 bias_gen
xvcm vdd vss en enb vcm vcm_gen

* QUASI-STATIC TONE
* The drive follows cos(theta), and a DC sweep steps theta once round the circle, so each
* harmonic is a plain mean over equal steps and no integration error enters the figure.
vcm_in cmi 0 {0.55 * vdd}
vtheta theta 0 0
bdrive_p drive_p 0 v = v(cmi) + {swing / 4} * cos(v(theta))
bdrive_n drive_n 0 v = v(cmi) - {swing / 4} * cos(v(theta))
.csparam swing = {swing}

* OUTPUTS HELD AT VCM
* A zero-volt source shorts the output pair and reads the differential current. The gm_cmfb
* with its inputs at the common mode works the pair's common-mode loop, as gm_fb does in the core.
* Its loop is stable only with an integrating node's capacitance on the outputs, so each keeps
* the trim array's fixed 10 pF. Without it the wake oscillated by 0.8 V and left no operating point.
vout outp outn dc 0
cint_p outp vss 10p
cint_n outn vss 10p
xloop vdd vss cmi cmi outp outn outp outn ntail ndeg pcas vcm cml en enb band0 gm_cmfb

.control
op
let common_mode_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "output_cm_mv = $&common_mode_mv"
destroy all

* Tolerances far under the defaults, since gm_in's third harmonic lies near -100 dBc of a 50 nA
* fundamental.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
let points = 128
let step = 2 * pi / points
let stop = 2 * pi - step / 2
save v(theta) i(vout)
dc vtheta 0 $&stop $&step
let angle = v(theta)
let current = i(vout)
let steps = length(angle)
if steps ne points
  echo "error: the sweep took $&steps steps instead of $&points"
  quit 1
end
let first_cos = mean(current * cos(angle))
let first_sin = mean(current * sin(angle))
let third_cos = mean(current * cos(3 * angle))
let third_sin = mean(current * sin(3 * angle))
let first = 2 * sqrt(first_cos ^ 2 + first_sin ^ 2)
let third = 2 * sqrt(third_cos ^ 2 + third_sin ^ 2)
let hd3 = 20 * log10(third / first)
let fundamental_na = 1e9 * first
let gm_us = 1e6 * first / (swing / 2)
echo "fundamental_na = $&fundamental_na"
echo "gm_us = $&gm_us"
echo "hd3_dbc = $&hd3"
.endc
