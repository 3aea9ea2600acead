* hint lines in the form that make nodeset writes
.nodeset v(outp)={-0.0079+0.5560*vdd}
.nodeset v(bpp)={-0.0078+0.5559*vdd}
.nodeset v(lpn)={-0.0092+0.5563*vdd}
.nodeset v(xbq.cml_bp)={-1.2021+0.9970*vdd}
.nodeset v(xbq.xgm_fb.sp)={-0.3668+0.4796*vdd}
.nodeset v(xbq.xgm_f.sp)={-0.3656+0.4794*vdd}
.nodeset v(xbq.xtrim_lp.up0)={-0.0064+0.5519*vdd}
.nodeset v(xbq.xtrim_bp.up0)={-0.0064+0.5519*vdd}
.nodeset v(ntail)={0.6450+0.0000*vdd}
