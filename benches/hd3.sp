squelch-biquad third harmonic at the trimmed centre frequency
.include benches/fixture.inc

* OPERATING CONTROLS
ven bias_en 0 {vdd}
vhold hold_in 0 0
vready ready_in 0 0
xcore vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 bias_en hold_in ready_in ready squelch_core

.include benches/trim_search.inc

.control
* TONE AT THE TRIMMED CENTRE
* 12.5 mV on each leg in antiphase is 50 mVpp differential.
let tone_amplitude = 0.0125
let common = 0.55 * supply
alter @vsp[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 0 ]
alter @vsn[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 180 ]

* SETTLE TEN ENVELOPE TIME CONSTANTS, THEN TEN PERIODS
let settle = 640e-6
let stop = settle + 10 / best_f0 + 20e-6
* SIGNAL-PATH DEVICES FOR HEADROOM
* Vds and Vdsat of one unit of every stage, read over the last ten periods by the post script.
save @m.xcore.xbq.xgm_in.xinp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_in.xinp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xinn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_in.xinn.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_in.xtailp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xtailn0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_in.xtailn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xloadp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xloadn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xloadn0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xcasp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_in.xcasn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_in.xcasn0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_q.xinp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xinn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_q.xinn.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xtailp0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_q.xtailp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xtailn0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_q.xtailn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_q.xloadp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xloadp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xloadn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xloadn0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xcasp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xcasp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_q.xcasn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_q.xcasn0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbq.xgm_fb.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_fb.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_fb.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_fb.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_fb.xtailp0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xtailp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xtailn0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xtailn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_fb.xloadp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_fb.xloadp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xloadn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_fb.xloadn0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xcasp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_fb.xcasp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xcasn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_fb.xcasn0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbq.xgm_f.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_f.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_f.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xbq.xgm_f.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xbq.xgm_f.xtailp0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xtailp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xtailn0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xtailn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_f.xloadp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_f.xloadp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xloadn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_f.xloadn0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xcasp0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_f.xcasp0.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xcasn0.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbq.xgm_f.xcasn0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbq.xgm_fb.xsensep.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xsensep.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xsensen.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xsensen.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xrefp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xrefp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xrefn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xrefn.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xtaila0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xtaila0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_fb.xtailb0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_fb.xtailb0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbq.xgm_f.xsensep.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xsensep.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xsensen.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xsensen.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xrefp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xrefp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xrefn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xrefn.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xtaila0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xtaila0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbq.xgm_f.xtailb0.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbq.xgm_f.xtailb0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbufp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufp.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufp.xmt1_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xmt1_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufp.xmt2_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufp.xmt2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbufp.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufp.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufp.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufp.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufp.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufp.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbufn.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufn.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufn.xmt1_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xmt1_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xbufn.xmt2_1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xbufn.xmt2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xbufn.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufn.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufn.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufn.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbufn.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xbufn.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save v(outp) v(outn)
tran 0.25u $&stop 0 0.5u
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
