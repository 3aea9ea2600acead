* squelch-biquad ac response over the trim codes
.include spice/biquad.spice
.include spice/squelch_core.spice

* SOURCE AND LOADS
vdd vdd 0 {vdd}
iref vdd iref 1u
.param vin_shift = 0
vcm cm 0 {0.55*vdd + vin_shift}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 50k
rsn sn inn 50k
cloadp outp 0 2p
cloadn outn 0 2p

* CONTROL INPUTS
vbias bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0
.param band = 0
vband band 0 {band * vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

xcore vdd 0 inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready squelch_core

.include benches/converge.inc

.control
set num_threads=1
set appendwrite
shell rm -f ac_sweep.txt ac_op.txt

* Every code gets its own operating point and sweep, so a trim switch that
* moved the DC levels shows up in the table of that code. Each operating point
* starts afresh from the hints of the wake run, which benches/run_deck.py writes.
op
let supply_level = v(vdd)
let band_level = v(band) / v(vdd)
setplot const
let supply = op1.supply_level
let band_now = op1.band_level
* Band 1 sits an octave lower, so its sweep starts an octave lower too.
let sweep_start = 2000 / (1 + band_now)
echo "band $&band_now" >> ac_op.txt
destroy all
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vtrim0 dc = bit0 * supply
  alter vtrim1 dc = bit1 * supply
  alter vtrim2 dc = bit2 * supply
  alter vtrim3 dc = bit3 * supply
  alter vtrim4 dc = bit4 * supply
  set code_now = $&code

  op
  let bp_offset = v(xcore.bpp) - v(xcore.bpn)
  let lp_offset = v(xcore.lpp) - v(xcore.lpn)
  echo "code $code_now" >> ac_op.txt
  echo "offset bp=$&bp_offset lp=$&lp_offset" >> ac_op.txt
  let bp_common = (v(xcore.bpp) + v(xcore.bpn)) / 2 - v(xcore.vcm)
  let lp_common = (v(xcore.lpp) + v(xcore.lpn)) / 2 - v(xcore.vcm)
  echo "common bp=$&bp_common lp=$&lp_common" >> ac_op.txt
  let gm_in_inp = abs(@m.xcore.xbq.xgm_in.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xbq.xgm_in.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let gm_in_inn = abs(@m.xcore.xbq.xgm_in.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xbq.xgm_in.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let gm_in_tailp0 = abs(@m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat])
  let gm_in_tailn0 = abs(@m.xcore.xbq.xgm_in.xtailn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_in.xtailn0.msky130_fd_pr__nfet_01v8[vdsat])
  let gm_in_loadp0 = abs(@m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_in_loadn0 = abs(@m.xcore.xbq.xgm_in.xloadn0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_in.xloadn0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_in_casp0 = abs(@m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_in_casn0 = abs(@m.xcore.xbq.xgm_in.xcasn0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_in.xcasn0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_q_inp = abs(@m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let gm_q_inn = abs(@m.xcore.xbq.xgm_q.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xbq.xgm_q.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let gm_q_tailp0 = abs(@m.xcore.xbq.xgm_q.xtailp0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_q.xtailp0.msky130_fd_pr__nfet_01v8[vdsat])
  let gm_q_tailn0 = abs(@m.xcore.xbq.xgm_q.xtailn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_q.xtailn0.msky130_fd_pr__nfet_01v8[vdsat])
  let gm_q_loadp0 = abs(@m.xcore.xbq.xgm_q.xloadp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_q.xloadp0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_q_loadn0 = abs(@m.xcore.xbq.xgm_q.xloadn0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_q.xloadn0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_q_casp0 = abs(@m.xcore.xbq.xgm_q.xcasp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_q.xcasp0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_q_casn0 = abs(@m.xcore.xbq.xgm_q.xcasn0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbq.xgm_q.xcasn0.msky130_fd_pr__pfet_01v8[vdsat])
  * gm_fb and gm_f are simulated from the drawn cell's extraction, whose devices carry no
  * schematic names. Their margins take Vds from the nodes, which keep their names, and Vdsat
  * from the same unit in gm_in, which runs at the same current density and Vgs. gm_in's input
  * pair is wider for its current than theirs, so the input devices take gm_q's instead.
  * The sense pairs and the mirror have no such twin and are left out.
  let vdsat_in = abs(@m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let vdsat_tail = abs(@m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat_load = abs(@m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_cas = abs(@m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_fb_inp = v(xcore.bpn) - v(xcore.xbq.xgm_fb.sp) - vdsat_in
  let gm_fb_inn = v(xcore.bpp) - v(xcore.xbq.xgm_fb.sn) - vdsat_in
  let gm_fb_tailp0 = v(xcore.xbq.xgm_fb.sp) - v(xcore.xbq.xgm_fb.tp) - vdsat_tail
  let gm_fb_tailn0 = v(xcore.xbq.xgm_fb.sn) - v(xcore.xbq.xgm_fb.tn) - vdsat_tail
  let gm_fb_loadp0 = v(vdd) - v(xcore.xbq.xgm_fb.cp) - vdsat_load
  let gm_fb_loadn0 = v(vdd) - v(xcore.xbq.xgm_fb.cn) - vdsat_load
  let gm_fb_casp0 = v(xcore.xbq.xgm_fb.cp) - v(xcore.bpp) - vdsat_cas
  let gm_fb_casn0 = v(xcore.xbq.xgm_fb.cn) - v(xcore.bpn) - vdsat_cas
  let gm_fb_taila0 = v(xcore.xbq.xgm_fb.ca) - vdsat_tail
  let gm_fb_tailb0 = v(xcore.xbq.xgm_fb.cb) - vdsat_tail
  let gm_f_inp = v(xcore.lpn) - v(xcore.xbq.xgm_f.sp) - vdsat_in
  let gm_f_inn = v(xcore.lpp) - v(xcore.xbq.xgm_f.sn) - vdsat_in
  let gm_f_tailp0 = v(xcore.xbq.xgm_f.sp) - v(xcore.xbq.xgm_f.tp) - vdsat_tail
  let gm_f_tailn0 = v(xcore.xbq.xgm_f.sn) - v(xcore.xbq.xgm_f.tn) - vdsat_tail
  let gm_f_loadp0 = v(vdd) - v(xcore.xbq.xgm_f.cp) - vdsat_load
  let gm_f_loadn0 = v(vdd) - v(xcore.xbq.xgm_f.cn) - vdsat_load
  let gm_f_casp0 = v(xcore.xbq.xgm_f.cp) - v(xcore.lpp) - vdsat_cas
  let gm_f_casn0 = v(xcore.xbq.xgm_f.cn) - v(xcore.lpn) - vdsat_cas
  let gm_f_taila0 = v(xcore.xbq.xgm_f.ca) - vdsat_tail
  let gm_f_tailb0 = v(xcore.xbq.xgm_f.cb) - vdsat_tail
  echo "margin gm_in_inp=$&gm_in_inp gm_in_inn=$&gm_in_inn gm_in_tailp0=$&gm_in_tailp0 gm_in_tailn0=$&gm_in_tailn0 gm_in_loadp0=$&gm_in_loadp0 gm_in_loadn0=$&gm_in_loadn0" >> ac_op.txt
  echo "margin gm_in_casp0=$&gm_in_casp0 gm_in_casn0=$&gm_in_casn0 gm_q_inp=$&gm_q_inp gm_q_inn=$&gm_q_inn gm_q_tailp0=$&gm_q_tailp0 gm_q_tailn0=$&gm_q_tailn0" >> ac_op.txt
  echo "margin gm_q_loadp0=$&gm_q_loadp0 gm_q_loadn0=$&gm_q_loadn0 gm_q_casp0=$&gm_q_casp0 gm_q_casn0=$&gm_q_casn0" >> ac_op.txt
  echo "margin gm_fb_inp=$&gm_fb_inp gm_fb_inn=$&gm_fb_inn gm_fb_tailp0=$&gm_fb_tailp0 gm_fb_tailn0=$&gm_fb_tailn0 gm_fb_loadp0=$&gm_fb_loadp0" >> ac_op.txt
  echo "margin gm_fb_loadn0=$&gm_fb_loadn0 gm_fb_casp0=$&gm_fb_casp0 gm_fb_casn0=$&gm_fb_casn0 gm_fb_taila0=$&gm_fb_taila0 gm_fb_tailb0=$&gm_fb_tailb0" >> ac_op.txt
  echo "margin gm_f_inp=$&gm_f_inp gm_f_inn=$&gm_f_inn gm_f_tailp0=$&gm_f_tailp0 gm_f_tailn0=$&gm_f_tailn0 gm_f_loadp0=$&gm_f_loadp0" >> ac_op.txt
  echo "margin gm_f_loadn0=$&gm_f_loadn0 gm_f_casp0=$&gm_f_casp0 gm_f_casn0=$&gm_f_casn0 gm_f_taila0=$&gm_f_taila0 gm_f_tailb0=$&gm_f_tailb0" >> ac_op.txt

  ac dec 100 $&sweep_start 50k
  let gain = mag(v(outp) - v(outn))
  wrdata ac_sweep.txt gain
  destroy all
  let code = $code_now + 1
end
.endc
.end
