squelch-biquad third harmonic at the trimmed centre frequency
.include benches/fixture.inc

* OPERATING CONTROLS
ven bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0
xcore vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready squelch_core

.include benches/trim_search.inc

.control
* TONE AT THE TRIMMED CENTRE
* 12.5 mV on each leg in antiphase is 50 mVpp differential.
let tone_amplitude = 0.0125
let common = vcm_in
alter @vsp[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 0 ]
alter @vsn[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 180 ]

* SETTLE TEN ENVELOPE TIME CONSTANTS, THEN TEN PERIODS
* The envelope of band 1 is twice as slow, and its steps are twice as long, which keeps the
* same number of steps in a period of the tone.
let settle = 640e-6 * (1 + band_now)
let stop = settle + 10 / best_f0 + 20e-6
let step = 0.25e-6 * (1 + band_now)
let step_max = 0.5e-6 * (1 + band_now)
* SIGNAL-PATH DEVICES FOR HEADROOM
* Vds and Vdsat of one unit of every stage, read over the last ten periods by the post script.
save @m.xcore.xbq.xgm_in.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_in.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_in.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_in.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xtailn0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_in.xtailn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xloadn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xloadn0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xcasn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xcasn0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_q.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_q.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_q.xtailp0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_q.xtailp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xtailn0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_q.xtailn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_q.xloadp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xloadp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xloadn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xloadn0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xcasp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xcasp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xcasn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xcasn0.msky130_fd_pr__pfet_01v8[vdsat]
* gm_fb and gm_f come from the drawn cell's extraction, whose devices carry no schematic
* names, so their nodes are saved and their margins are worked out after the run.
save v(vdd) v(xcore.bpp) v(xcore.bpn) v(xcore.lpp) v(xcore.lpn) v(xcore.xbq.xgm_fb.sp) v(xcore.xbq.xgm_fb.sn) v(xcore.xbq.xgm_fb.cp) v(xcore.xbq.xgm_fb.cn) v(xcore.xbq.xgm_fb.ca) v(xcore.xbq.xgm_fb.cb)
save v(xcore.xbq.xgm_f.sp) v(xcore.xbq.xgm_f.sn) v(xcore.xbq.xgm_f.tp) v(xcore.xbq.xgm_f.tn) v(xcore.xbq.xgm_fb.tp) v(xcore.xbq.xgm_fb.tn) v(xcore.xbq.xgm_f.cp) v(xcore.xbq.xgm_f.cn) v(xcore.xbq.xgm_f.ca) v(xcore.xbq.xgm_f.cb)
save @m.xcore.xbufp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufp.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufp.xmt1_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xmt1_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufp.xmt2_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xmt2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbufp.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufp.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufp.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufp.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufp.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufp.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbufn.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufn.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufn.xmt1_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xmt1_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufn.xmt2_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xmt2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbufn.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufn.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufn.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufn.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufn.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufn.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save v(outp) v(outn)
tran $&step $&stop 0 $&step_max

* DRAWN CELLS' MARGINS
* Vds from the nodes, Vdsat from the same unit in gm_in, which runs at the same current
* density and gate voltage. The input devices take gm_q's, because gm_in's pair is wider.
* The sense pairs have no such twin and are left out.
let gm_fb_inp_vds = v(xcore.bpn) - v(xcore.xbq.xgm_fb.sp)
let gm_fb_inp_vdsat = @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_fb_inn_vds = v(xcore.bpp) - v(xcore.xbq.xgm_fb.sn)
let gm_fb_inn_vdsat = @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_fb_tailp0_vds = v(xcore.xbq.xgm_fb.sp) - v(xcore.xbq.xgm_fb.tp)
let gm_fb_tailp0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_fb_tailn0_vds = v(xcore.xbq.xgm_fb.sn) - v(xcore.xbq.xgm_fb.tn)
let gm_fb_tailn0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_fb_loadp0_vds = v(vdd) - v(xcore.xbq.xgm_fb.cp)
let gm_fb_loadp0_vdsat = @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_fb_loadn0_vds = v(vdd) - v(xcore.xbq.xgm_fb.cn)
let gm_fb_loadn0_vdsat = @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_fb_casp0_vds = v(xcore.xbq.xgm_fb.cp) - v(xcore.bpp)
let gm_fb_casp0_vdsat = @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_fb_casn0_vds = v(xcore.xbq.xgm_fb.cn) - v(xcore.bpn)
let gm_fb_casn0_vdsat = @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_fb_taila0_vds = v(xcore.xbq.xgm_fb.ca)
let gm_fb_taila0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_fb_tailb0_vds = v(xcore.xbq.xgm_fb.cb)
let gm_fb_tailb0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_f_inp_vds = v(xcore.lpn) - v(xcore.xbq.xgm_f.sp)
let gm_f_inp_vdsat = @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_f_inn_vds = v(xcore.lpp) - v(xcore.xbq.xgm_f.sn)
let gm_f_inn_vdsat = @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_f_tailp0_vds = v(xcore.xbq.xgm_f.sp) - v(xcore.xbq.xgm_f.tp)
let gm_f_tailp0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_f_tailn0_vds = v(xcore.xbq.xgm_f.sn) - v(xcore.xbq.xgm_f.tn)
let gm_f_tailn0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_f_loadp0_vds = v(vdd) - v(xcore.xbq.xgm_f.cp)
let gm_f_loadp0_vdsat = @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_f_loadn0_vds = v(vdd) - v(xcore.xbq.xgm_f.cn)
let gm_f_loadn0_vdsat = @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_f_casp0_vds = v(xcore.xbq.xgm_f.cp) - v(xcore.lpp)
let gm_f_casp0_vdsat = @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_f_casn0_vds = v(xcore.xbq.xgm_f.cn) - v(xcore.lpn)
let gm_f_casn0_vdsat = @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_f_taila0_vds = v(xcore.xbq.xgm_f.ca)
let gm_f_taila0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_f_tailb0_vds = v(xcore.xbq.xgm_f.cb)
let gm_f_tailb0_vdsat = @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat]

let output = v(outp) - v(outn)
wrdata hd3_output.txt output
set wr_vecnames
set wr_singlescale
wrdata hd3_devices.txt all
unset wr_vecnames
unset wr_singlescale
setplot const
wrdata hd3_tone.txt best_f0
echo "trim_code = $&best_code"
echo "tone_hz = $&best_f0"
.endc
.end
