* Operating-point hints for squelch_core instanced as xcore.
* The resistor bodies are behavioural and can step to a false solution, so the
* operating point starts near the expected levels.
.nodeset v(xcore.bpp)={0.55*vdd} v(xcore.bpn)={0.55*vdd} v(xcore.lpp)={0.55*vdd} v(xcore.lpn)={0.55*vdd}
.nodeset v(xcore.xbq.xgm_in.sp)={0.55*vdd-0.62} v(xcore.xbq.xgm_in.sn)={0.55*vdd-0.62} v(xcore.xbq.xgm_q.sp)={0.55*vdd-0.62} v(xcore.xbq.xgm_q.sn)={0.55*vdd-0.62}
.nodeset v(xcore.xbq.xgm_fb.sp)={0.55*vdd-0.62} v(xcore.xbq.xgm_fb.sn)={0.55*vdd-0.62} v(xcore.xbq.xgm_f.sp)={0.55*vdd-0.62} v(xcore.xbq.xgm_f.sn)={0.55*vdd-0.62}
.nodeset v(xcore.xbq.cml_bp)={vdd-1.2} v(xcore.xbq.cml_lp)={vdd-1.2}
.nodeset v(xcore.vcm)={0.55*vdd} v(xcore.ntail)=0.6 v(xcore.pcas)={vdd-1.3}
.nodeset v(xcore.xvcm.ntop)={vdd} v(xcore.xvcm.nt1)={vdd-1*0.05*vdd} v(xcore.xvcm.nt2)={vdd-2*0.05*vdd} v(xcore.xvcm.nt3)={vdd-3*0.05*vdd} v(xcore.xvcm.nt4)={vdd-4*0.05*vdd} v(xcore.xvcm.nt5)={vdd-5*0.05*vdd} v(xcore.xvcm.nt6)={vdd-6*0.05*vdd} v(xcore.xvcm.nt7)={vdd-7*0.05*vdd} v(xcore.xvcm.nt8)={vdd-8*0.05*vdd}
.nodeset v(xcore.xvcm.nb1)={0.55*vdd-1*0.05*vdd} v(xcore.xvcm.nb2)={0.55*vdd-2*0.05*vdd} v(xcore.xvcm.nb3)={0.55*vdd-3*0.05*vdd} v(xcore.xvcm.nb4)={0.55*vdd-4*0.05*vdd} v(xcore.xvcm.nb5)={0.55*vdd-5*0.05*vdd} v(xcore.xvcm.nb6)={0.55*vdd-6*0.05*vdd} v(xcore.xvcm.nb7)={0.55*vdd-7*0.05*vdd} v(xcore.xvcm.nb8)={0.55*vdd-8*0.05*vdd} v(xcore.xvcm.nb9)={0.55*vdd-9*0.05*vdd} v(xcore.xvcm.nb10)={0.55*vdd-10*0.05*vdd}
