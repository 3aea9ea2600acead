* Node voltages at the end of the wake run (wake.sp), written by benches/wake.py
.nodeset v(inp)=0.99
.nodeset v(outp)=0.9981
.nodeset v(xcore.bpp)=0.9957
.nodeset v(xcore.lpp)=0.9962
.nodeset v(xcore.vcm)=0.9871
.nodeset v(xcore.ready)=0
.nodeset v(xcore.xbq.cml_lp)=0.5412
.nodeset v(xcore.xbq.xgm_f.sp)=0.4975
.nodeset v(xcore.xbq.xgm_fb.sp)=0.4971
.nodeset v(xcore.xbq.xgm_in.sn)=0.5555
.nodeset v(xcore.xbq.xgm_q.sp)=0.4969
.nodeset v(xcore.xbq.xtrim_lp.up0)=0.9871
