* Typed out by benches/headroom_replicas.py, which is the file to edit.

* GM_IN
ehr_gm_in_inp_d hr_gm_in_inp_d 0 xcore.bpn 0 1
ehr_gm_in_inp_g hr_gm_in_inp_g 0 inp 0 1
ehr_gm_in_inp_s hr_gm_in_inp_s 0 xcore.xbq.xgm_in.sp 0 1
ehr_gm_in_inp_b hr_gm_in_inp_b 0 0 0 1
xhr_gm_in_inp hr_gm_in_inp_d hr_gm_in_inp_g hr_gm_in_inp_s hr_gm_in_inp_b sky130_fd_pr__nfet_01v8_lvt w=240 l=4 ad=69.6 as=69.6 pd=480.58 ps=480.58
ehr_gm_in_inn_d hr_gm_in_inn_d 0 xcore.bpp 0 1
ehr_gm_in_inn_g hr_gm_in_inn_g 0 inn 0 1
ehr_gm_in_inn_s hr_gm_in_inn_s 0 xcore.xbq.xgm_in.sn 0 1
ehr_gm_in_inn_b hr_gm_in_inn_b 0 0 0 1
xhr_gm_in_inn hr_gm_in_inn_d hr_gm_in_inn_g hr_gm_in_inn_s hr_gm_in_inn_b sky130_fd_pr__nfet_01v8_lvt w=240 l=4 ad=69.6 as=69.6 pd=480.58 ps=480.58
ehr_gm_in_tailp0_d hr_gm_in_tailp0_d 0 xcore.xbq.xgm_in.sp 0 1
ehr_gm_in_tailp0_g hr_gm_in_tailp0_g 0 xcore.ndeg 0 1
ehr_gm_in_tailp0_s hr_gm_in_tailp0_s 0 xcore.xbq.xgm_in.tp 0 1
ehr_gm_in_tailp0_b hr_gm_in_tailp0_b 0 0 0 1
xhr_gm_in_tailp0 hr_gm_in_tailp0_d hr_gm_in_tailp0_g hr_gm_in_tailp0_s hr_gm_in_tailp0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_in_tailn0_d hr_gm_in_tailn0_d 0 xcore.xbq.xgm_in.sn 0 1
ehr_gm_in_tailn0_g hr_gm_in_tailn0_g 0 xcore.ndeg 0 1
ehr_gm_in_tailn0_s hr_gm_in_tailn0_s 0 xcore.xbq.xgm_in.tn 0 1
ehr_gm_in_tailn0_b hr_gm_in_tailn0_b 0 0 0 1
xhr_gm_in_tailn0 hr_gm_in_tailn0_d hr_gm_in_tailn0_g hr_gm_in_tailn0_s hr_gm_in_tailn0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_in_loadp0_d hr_gm_in_loadp0_d 0 xcore.xbq.xgm_in.cp 0 1
ehr_gm_in_loadp0_g hr_gm_in_loadp0_g 0 xcore.xbq.cml_bp 0 1
ehr_gm_in_loadp0_s hr_gm_in_loadp0_s 0 vdd 0 1
ehr_gm_in_loadp0_b hr_gm_in_loadp0_b 0 vdd 0 1
xhr_gm_in_loadp0 hr_gm_in_loadp0_d hr_gm_in_loadp0_g hr_gm_in_loadp0_s hr_gm_in_loadp0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_in_loadn0_d hr_gm_in_loadn0_d 0 xcore.xbq.xgm_in.cn 0 1
ehr_gm_in_loadn0_g hr_gm_in_loadn0_g 0 xcore.xbq.cml_bp 0 1
ehr_gm_in_loadn0_s hr_gm_in_loadn0_s 0 vdd 0 1
ehr_gm_in_loadn0_b hr_gm_in_loadn0_b 0 vdd 0 1
xhr_gm_in_loadn0 hr_gm_in_loadn0_d hr_gm_in_loadn0_g hr_gm_in_loadn0_s hr_gm_in_loadn0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_in_casp0_d hr_gm_in_casp0_d 0 xcore.bpp 0 1
ehr_gm_in_casp0_g hr_gm_in_casp0_g 0 xcore.pcas 0 1
ehr_gm_in_casp0_s hr_gm_in_casp0_s 0 xcore.xbq.xgm_in.cp 0 1
ehr_gm_in_casp0_b hr_gm_in_casp0_b 0 vdd 0 1
xhr_gm_in_casp0 hr_gm_in_casp0_d hr_gm_in_casp0_g hr_gm_in_casp0_s hr_gm_in_casp0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ehr_gm_in_casn0_d hr_gm_in_casn0_d 0 xcore.bpn 0 1
ehr_gm_in_casn0_g hr_gm_in_casn0_g 0 xcore.pcas 0 1
ehr_gm_in_casn0_s hr_gm_in_casn0_s 0 xcore.xbq.xgm_in.cn 0 1
ehr_gm_in_casn0_b hr_gm_in_casn0_b 0 vdd 0 1
xhr_gm_in_casn0 hr_gm_in_casn0_d hr_gm_in_casn0_g hr_gm_in_casn0_s hr_gm_in_casn0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GM_Q
ehr_gm_q_inp_d hr_gm_q_inp_d 0 xcore.bpn 0 1
ehr_gm_q_inp_g hr_gm_q_inp_g 0 xcore.bpn 0 1
ehr_gm_q_inp_s hr_gm_q_inp_s 0 xcore.xbq.xgm_q.sp 0 1
ehr_gm_q_inp_b hr_gm_q_inp_b 0 0 0 1
xhr_gm_q_inp hr_gm_q_inp_d hr_gm_q_inp_g hr_gm_q_inp_s hr_gm_q_inp_b sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
ehr_gm_q_inn_d hr_gm_q_inn_d 0 xcore.bpp 0 1
ehr_gm_q_inn_g hr_gm_q_inn_g 0 xcore.bpp 0 1
ehr_gm_q_inn_s hr_gm_q_inn_s 0 xcore.xbq.xgm_q.sn 0 1
ehr_gm_q_inn_b hr_gm_q_inn_b 0 0 0 1
xhr_gm_q_inn hr_gm_q_inn_d hr_gm_q_inn_g hr_gm_q_inn_s hr_gm_q_inn_b sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
ehr_gm_q_tailp0_d hr_gm_q_tailp0_d 0 xcore.xbq.xgm_q.sp 0 1
ehr_gm_q_tailp0_g hr_gm_q_tailp0_g 0 xcore.ndeg 0 1
ehr_gm_q_tailp0_s hr_gm_q_tailp0_s 0 xcore.xbq.xgm_q.tp 0 1
ehr_gm_q_tailp0_b hr_gm_q_tailp0_b 0 0 0 1
xhr_gm_q_tailp0 hr_gm_q_tailp0_d hr_gm_q_tailp0_g hr_gm_q_tailp0_s hr_gm_q_tailp0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_q_tailn0_d hr_gm_q_tailn0_d 0 xcore.xbq.xgm_q.sn 0 1
ehr_gm_q_tailn0_g hr_gm_q_tailn0_g 0 xcore.ndeg 0 1
ehr_gm_q_tailn0_s hr_gm_q_tailn0_s 0 xcore.xbq.xgm_q.tn 0 1
ehr_gm_q_tailn0_b hr_gm_q_tailn0_b 0 0 0 1
xhr_gm_q_tailn0 hr_gm_q_tailn0_d hr_gm_q_tailn0_g hr_gm_q_tailn0_s hr_gm_q_tailn0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_q_loadp0_d hr_gm_q_loadp0_d 0 xcore.xbq.xgm_q.cp 0 1
ehr_gm_q_loadp0_g hr_gm_q_loadp0_g 0 xcore.xbq.cml_bp 0 1
ehr_gm_q_loadp0_s hr_gm_q_loadp0_s 0 vdd 0 1
ehr_gm_q_loadp0_b hr_gm_q_loadp0_b 0 vdd 0 1
xhr_gm_q_loadp0 hr_gm_q_loadp0_d hr_gm_q_loadp0_g hr_gm_q_loadp0_s hr_gm_q_loadp0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_q_loadn0_d hr_gm_q_loadn0_d 0 xcore.xbq.xgm_q.cn 0 1
ehr_gm_q_loadn0_g hr_gm_q_loadn0_g 0 xcore.xbq.cml_bp 0 1
ehr_gm_q_loadn0_s hr_gm_q_loadn0_s 0 vdd 0 1
ehr_gm_q_loadn0_b hr_gm_q_loadn0_b 0 vdd 0 1
xhr_gm_q_loadn0 hr_gm_q_loadn0_d hr_gm_q_loadn0_g hr_gm_q_loadn0_s hr_gm_q_loadn0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_q_casp0_d hr_gm_q_casp0_d 0 xcore.bpp 0 1
ehr_gm_q_casp0_g hr_gm_q_casp0_g 0 xcore.pcas 0 1
ehr_gm_q_casp0_s hr_gm_q_casp0_s 0 xcore.xbq.xgm_q.cp 0 1
ehr_gm_q_casp0_b hr_gm_q_casp0_b 0 vdd 0 1
xhr_gm_q_casp0 hr_gm_q_casp0_d hr_gm_q_casp0_g hr_gm_q_casp0_s hr_gm_q_casp0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ehr_gm_q_casn0_d hr_gm_q_casn0_d 0 xcore.bpn 0 1
ehr_gm_q_casn0_g hr_gm_q_casn0_g 0 xcore.pcas 0 1
ehr_gm_q_casn0_s hr_gm_q_casn0_s 0 xcore.xbq.xgm_q.cn 0 1
ehr_gm_q_casn0_b hr_gm_q_casn0_b 0 vdd 0 1
xhr_gm_q_casn0 hr_gm_q_casn0_d hr_gm_q_casn0_g hr_gm_q_casn0_s hr_gm_q_casn0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GM_FB
ehr_gm_fb_inp_d hr_gm_fb_inp_d 0 xcore.bpn 0 1
ehr_gm_fb_inp_g hr_gm_fb_inp_g 0 xcore.lpn 0 1
ehr_gm_fb_inp_s hr_gm_fb_inp_s 0 xcore.xbq.xgm_fb.sp 0 1
ehr_gm_fb_inp_b hr_gm_fb_inp_b 0 0 0 1
xhr_gm_fb_inp hr_gm_fb_inp_d hr_gm_fb_inp_g hr_gm_fb_inp_s hr_gm_fb_inp_b sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ehr_gm_fb_inn_d hr_gm_fb_inn_d 0 xcore.bpp 0 1
ehr_gm_fb_inn_g hr_gm_fb_inn_g 0 xcore.lpp 0 1
ehr_gm_fb_inn_s hr_gm_fb_inn_s 0 xcore.xbq.xgm_fb.sn 0 1
ehr_gm_fb_inn_b hr_gm_fb_inn_b 0 0 0 1
xhr_gm_fb_inn hr_gm_fb_inn_d hr_gm_fb_inn_g hr_gm_fb_inn_s hr_gm_fb_inn_b sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ehr_gm_fb_tailp0_d hr_gm_fb_tailp0_d 0 xcore.xbq.xgm_fb.sp 0 1
ehr_gm_fb_tailp0_g hr_gm_fb_tailp0_g 0 xcore.ndeg 0 1
ehr_gm_fb_tailp0_s hr_gm_fb_tailp0_s 0 xcore.xbq.xgm_fb.tp 0 1
ehr_gm_fb_tailp0_b hr_gm_fb_tailp0_b 0 0 0 1
xhr_gm_fb_tailp0 hr_gm_fb_tailp0_d hr_gm_fb_tailp0_g hr_gm_fb_tailp0_s hr_gm_fb_tailp0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_fb_tailn0_d hr_gm_fb_tailn0_d 0 xcore.xbq.xgm_fb.sn 0 1
ehr_gm_fb_tailn0_g hr_gm_fb_tailn0_g 0 xcore.ndeg 0 1
ehr_gm_fb_tailn0_s hr_gm_fb_tailn0_s 0 xcore.xbq.xgm_fb.tn 0 1
ehr_gm_fb_tailn0_b hr_gm_fb_tailn0_b 0 0 0 1
xhr_gm_fb_tailn0 hr_gm_fb_tailn0_d hr_gm_fb_tailn0_g hr_gm_fb_tailn0_s hr_gm_fb_tailn0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_fb_loadp0_d hr_gm_fb_loadp0_d 0 xcore.xbq.xgm_fb.cp 0 1
ehr_gm_fb_loadp0_g hr_gm_fb_loadp0_g 0 xcore.xbq.cml_bp 0 1
ehr_gm_fb_loadp0_s hr_gm_fb_loadp0_s 0 vdd 0 1
ehr_gm_fb_loadp0_b hr_gm_fb_loadp0_b 0 vdd 0 1
xhr_gm_fb_loadp0 hr_gm_fb_loadp0_d hr_gm_fb_loadp0_g hr_gm_fb_loadp0_s hr_gm_fb_loadp0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_fb_loadn0_d hr_gm_fb_loadn0_d 0 xcore.xbq.xgm_fb.cn 0 1
ehr_gm_fb_loadn0_g hr_gm_fb_loadn0_g 0 xcore.xbq.cml_bp 0 1
ehr_gm_fb_loadn0_s hr_gm_fb_loadn0_s 0 vdd 0 1
ehr_gm_fb_loadn0_b hr_gm_fb_loadn0_b 0 vdd 0 1
xhr_gm_fb_loadn0 hr_gm_fb_loadn0_d hr_gm_fb_loadn0_g hr_gm_fb_loadn0_s hr_gm_fb_loadn0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_fb_casp0_d hr_gm_fb_casp0_d 0 xcore.bpp 0 1
ehr_gm_fb_casp0_g hr_gm_fb_casp0_g 0 xcore.pcas 0 1
ehr_gm_fb_casp0_s hr_gm_fb_casp0_s 0 xcore.xbq.xgm_fb.cp 0 1
ehr_gm_fb_casp0_b hr_gm_fb_casp0_b 0 vdd 0 1
xhr_gm_fb_casp0 hr_gm_fb_casp0_d hr_gm_fb_casp0_g hr_gm_fb_casp0_s hr_gm_fb_casp0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ehr_gm_fb_casn0_d hr_gm_fb_casn0_d 0 xcore.bpn 0 1
ehr_gm_fb_casn0_g hr_gm_fb_casn0_g 0 xcore.pcas 0 1
ehr_gm_fb_casn0_s hr_gm_fb_casn0_s 0 xcore.xbq.xgm_fb.cn 0 1
ehr_gm_fb_casn0_b hr_gm_fb_casn0_b 0 vdd 0 1
xhr_gm_fb_casn0 hr_gm_fb_casn0_d hr_gm_fb_casn0_g hr_gm_fb_casn0_s hr_gm_fb_casn0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ehr_gm_fb_sensep_d hr_gm_fb_sensep_d 0 xcore.xbq.xgm_fb.fold 0 1
ehr_gm_fb_sensep_g hr_gm_fb_sensep_g 0 xcore.bpp 0 1
ehr_gm_fb_sensep_s hr_gm_fb_sensep_s 0 xcore.xbq.xgm_fb.ca 0 1
ehr_gm_fb_sensep_b hr_gm_fb_sensep_b 0 0 0 1
xhr_gm_fb_sensep hr_gm_fb_sensep_d hr_gm_fb_sensep_g hr_gm_fb_sensep_s hr_gm_fb_sensep_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_fb_refp_d hr_gm_fb_refp_d 0 vdd 0 1
ehr_gm_fb_refp_g hr_gm_fb_refp_g 0 xcore.vcm 0 1
ehr_gm_fb_refp_s hr_gm_fb_refp_s 0 xcore.xbq.xgm_fb.ca 0 1
ehr_gm_fb_refp_b hr_gm_fb_refp_b 0 0 0 1
xhr_gm_fb_refp hr_gm_fb_refp_d hr_gm_fb_refp_g hr_gm_fb_refp_s hr_gm_fb_refp_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_fb_sensen_d hr_gm_fb_sensen_d 0 xcore.xbq.xgm_fb.fold 0 1
ehr_gm_fb_sensen_g hr_gm_fb_sensen_g 0 xcore.bpn 0 1
ehr_gm_fb_sensen_s hr_gm_fb_sensen_s 0 xcore.xbq.xgm_fb.cb 0 1
ehr_gm_fb_sensen_b hr_gm_fb_sensen_b 0 0 0 1
xhr_gm_fb_sensen hr_gm_fb_sensen_d hr_gm_fb_sensen_g hr_gm_fb_sensen_s hr_gm_fb_sensen_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_fb_refn_d hr_gm_fb_refn_d 0 vdd 0 1
ehr_gm_fb_refn_g hr_gm_fb_refn_g 0 xcore.vcm 0 1
ehr_gm_fb_refn_s hr_gm_fb_refn_s 0 xcore.xbq.xgm_fb.cb 0 1
ehr_gm_fb_refn_b hr_gm_fb_refn_b 0 0 0 1
xhr_gm_fb_refn hr_gm_fb_refn_d hr_gm_fb_refn_g hr_gm_fb_refn_s hr_gm_fb_refn_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_fb_taila0_d hr_gm_fb_taila0_d 0 xcore.xbq.xgm_fb.ca 0 1
ehr_gm_fb_taila0_g hr_gm_fb_taila0_g 0 xcore.ntail 0 1
ehr_gm_fb_taila0_s hr_gm_fb_taila0_s 0 0 0 1
ehr_gm_fb_taila0_b hr_gm_fb_taila0_b 0 0 0 1
xhr_gm_fb_taila0 hr_gm_fb_taila0_d hr_gm_fb_taila0_g hr_gm_fb_taila0_s hr_gm_fb_taila0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_fb_tailb0_d hr_gm_fb_tailb0_d 0 xcore.xbq.xgm_fb.cb 0 1
ehr_gm_fb_tailb0_g hr_gm_fb_tailb0_g 0 xcore.ntail 0 1
ehr_gm_fb_tailb0_s hr_gm_fb_tailb0_s 0 0 0 1
ehr_gm_fb_tailb0_b hr_gm_fb_tailb0_b 0 0 0 1
xhr_gm_fb_tailb0 hr_gm_fb_tailb0_d hr_gm_fb_tailb0_g hr_gm_fb_tailb0_s hr_gm_fb_tailb0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_fb_fold_d hr_gm_fb_fold_d 0 xcore.xbq.xgm_fb.fold 0 1
ehr_gm_fb_fold_g hr_gm_fb_fold_g 0 xcore.xbq.xgm_fb.fold 0 1
ehr_gm_fb_fold_s hr_gm_fb_fold_s 0 vdd 0 1
ehr_gm_fb_fold_b hr_gm_fb_fold_b 0 vdd 0 1
xhr_gm_fb_fold hr_gm_fb_fold_d hr_gm_fb_fold_g hr_gm_fb_fold_s hr_gm_fb_fold_b sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ehr_gm_fb_mirror_d hr_gm_fb_mirror_d 0 xcore.xbq.cml_bp 0 1
ehr_gm_fb_mirror_g hr_gm_fb_mirror_g 0 xcore.xbq.xgm_fb.fold 0 1
ehr_gm_fb_mirror_s hr_gm_fb_mirror_s 0 vdd 0 1
ehr_gm_fb_mirror_b hr_gm_fb_mirror_b 0 vdd 0 1
xhr_gm_fb_mirror hr_gm_fb_mirror_d hr_gm_fb_mirror_g hr_gm_fb_mirror_s hr_gm_fb_mirror_b sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* GM_F
ehr_gm_f_inp_d hr_gm_f_inp_d 0 xcore.lpn 0 1
ehr_gm_f_inp_g hr_gm_f_inp_g 0 xcore.bpp 0 1
ehr_gm_f_inp_s hr_gm_f_inp_s 0 xcore.xbq.xgm_f.sp 0 1
ehr_gm_f_inp_b hr_gm_f_inp_b 0 0 0 1
xhr_gm_f_inp hr_gm_f_inp_d hr_gm_f_inp_g hr_gm_f_inp_s hr_gm_f_inp_b sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ehr_gm_f_inn_d hr_gm_f_inn_d 0 xcore.lpp 0 1
ehr_gm_f_inn_g hr_gm_f_inn_g 0 xcore.bpn 0 1
ehr_gm_f_inn_s hr_gm_f_inn_s 0 xcore.xbq.xgm_f.sn 0 1
ehr_gm_f_inn_b hr_gm_f_inn_b 0 0 0 1
xhr_gm_f_inn hr_gm_f_inn_d hr_gm_f_inn_g hr_gm_f_inn_s hr_gm_f_inn_b sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ehr_gm_f_tailp0_d hr_gm_f_tailp0_d 0 xcore.xbq.xgm_f.sp 0 1
ehr_gm_f_tailp0_g hr_gm_f_tailp0_g 0 xcore.ndeg 0 1
ehr_gm_f_tailp0_s hr_gm_f_tailp0_s 0 xcore.xbq.xgm_f.tp 0 1
ehr_gm_f_tailp0_b hr_gm_f_tailp0_b 0 0 0 1
xhr_gm_f_tailp0 hr_gm_f_tailp0_d hr_gm_f_tailp0_g hr_gm_f_tailp0_s hr_gm_f_tailp0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_f_tailn0_d hr_gm_f_tailn0_d 0 xcore.xbq.xgm_f.sn 0 1
ehr_gm_f_tailn0_g hr_gm_f_tailn0_g 0 xcore.ndeg 0 1
ehr_gm_f_tailn0_s hr_gm_f_tailn0_s 0 xcore.xbq.xgm_f.tn 0 1
ehr_gm_f_tailn0_b hr_gm_f_tailn0_b 0 0 0 1
xhr_gm_f_tailn0 hr_gm_f_tailn0_d hr_gm_f_tailn0_g hr_gm_f_tailn0_s hr_gm_f_tailn0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_f_loadp0_d hr_gm_f_loadp0_d 0 xcore.xbq.xgm_f.cp 0 1
ehr_gm_f_loadp0_g hr_gm_f_loadp0_g 0 xcore.xbq.cml_lp 0 1
ehr_gm_f_loadp0_s hr_gm_f_loadp0_s 0 vdd 0 1
ehr_gm_f_loadp0_b hr_gm_f_loadp0_b 0 vdd 0 1
xhr_gm_f_loadp0 hr_gm_f_loadp0_d hr_gm_f_loadp0_g hr_gm_f_loadp0_s hr_gm_f_loadp0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_f_loadn0_d hr_gm_f_loadn0_d 0 xcore.xbq.xgm_f.cn 0 1
ehr_gm_f_loadn0_g hr_gm_f_loadn0_g 0 xcore.xbq.cml_lp 0 1
ehr_gm_f_loadn0_s hr_gm_f_loadn0_s 0 vdd 0 1
ehr_gm_f_loadn0_b hr_gm_f_loadn0_b 0 vdd 0 1
xhr_gm_f_loadn0 hr_gm_f_loadn0_d hr_gm_f_loadn0_g hr_gm_f_loadn0_s hr_gm_f_loadn0_b sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_f_casp0_d hr_gm_f_casp0_d 0 xcore.lpp 0 1
ehr_gm_f_casp0_g hr_gm_f_casp0_g 0 xcore.pcas 0 1
ehr_gm_f_casp0_s hr_gm_f_casp0_s 0 xcore.xbq.xgm_f.cp 0 1
ehr_gm_f_casp0_b hr_gm_f_casp0_b 0 vdd 0 1
xhr_gm_f_casp0 hr_gm_f_casp0_d hr_gm_f_casp0_g hr_gm_f_casp0_s hr_gm_f_casp0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ehr_gm_f_casn0_d hr_gm_f_casn0_d 0 xcore.lpn 0 1
ehr_gm_f_casn0_g hr_gm_f_casn0_g 0 xcore.pcas 0 1
ehr_gm_f_casn0_s hr_gm_f_casn0_s 0 xcore.xbq.xgm_f.cn 0 1
ehr_gm_f_casn0_b hr_gm_f_casn0_b 0 vdd 0 1
xhr_gm_f_casn0 hr_gm_f_casn0_d hr_gm_f_casn0_g hr_gm_f_casn0_s hr_gm_f_casn0_b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ehr_gm_f_sensep_d hr_gm_f_sensep_d 0 xcore.xbq.xgm_f.fold 0 1
ehr_gm_f_sensep_g hr_gm_f_sensep_g 0 xcore.lpp 0 1
ehr_gm_f_sensep_s hr_gm_f_sensep_s 0 xcore.xbq.xgm_f.ca 0 1
ehr_gm_f_sensep_b hr_gm_f_sensep_b 0 0 0 1
xhr_gm_f_sensep hr_gm_f_sensep_d hr_gm_f_sensep_g hr_gm_f_sensep_s hr_gm_f_sensep_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_f_refp_d hr_gm_f_refp_d 0 vdd 0 1
ehr_gm_f_refp_g hr_gm_f_refp_g 0 xcore.vcm 0 1
ehr_gm_f_refp_s hr_gm_f_refp_s 0 xcore.xbq.xgm_f.ca 0 1
ehr_gm_f_refp_b hr_gm_f_refp_b 0 0 0 1
xhr_gm_f_refp hr_gm_f_refp_d hr_gm_f_refp_g hr_gm_f_refp_s hr_gm_f_refp_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_f_sensen_d hr_gm_f_sensen_d 0 xcore.xbq.xgm_f.fold 0 1
ehr_gm_f_sensen_g hr_gm_f_sensen_g 0 xcore.lpn 0 1
ehr_gm_f_sensen_s hr_gm_f_sensen_s 0 xcore.xbq.xgm_f.cb 0 1
ehr_gm_f_sensen_b hr_gm_f_sensen_b 0 0 0 1
xhr_gm_f_sensen hr_gm_f_sensen_d hr_gm_f_sensen_g hr_gm_f_sensen_s hr_gm_f_sensen_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_f_refn_d hr_gm_f_refn_d 0 vdd 0 1
ehr_gm_f_refn_g hr_gm_f_refn_g 0 xcore.vcm 0 1
ehr_gm_f_refn_s hr_gm_f_refn_s 0 xcore.xbq.xgm_f.cb 0 1
ehr_gm_f_refn_b hr_gm_f_refn_b 0 0 0 1
xhr_gm_f_refn hr_gm_f_refn_d hr_gm_f_refn_g hr_gm_f_refn_s hr_gm_f_refn_b sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_gm_f_taila0_d hr_gm_f_taila0_d 0 xcore.xbq.xgm_f.ca 0 1
ehr_gm_f_taila0_g hr_gm_f_taila0_g 0 xcore.ntail 0 1
ehr_gm_f_taila0_s hr_gm_f_taila0_s 0 0 0 1
ehr_gm_f_taila0_b hr_gm_f_taila0_b 0 0 0 1
xhr_gm_f_taila0 hr_gm_f_taila0_d hr_gm_f_taila0_g hr_gm_f_taila0_s hr_gm_f_taila0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_f_tailb0_d hr_gm_f_tailb0_d 0 xcore.xbq.xgm_f.cb 0 1
ehr_gm_f_tailb0_g hr_gm_f_tailb0_g 0 xcore.ntail 0 1
ehr_gm_f_tailb0_s hr_gm_f_tailb0_s 0 0 0 1
ehr_gm_f_tailb0_b hr_gm_f_tailb0_b 0 0 0 1
xhr_gm_f_tailb0 hr_gm_f_tailb0_d hr_gm_f_tailb0_g hr_gm_f_tailb0_s hr_gm_f_tailb0_b sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_gm_f_fold_d hr_gm_f_fold_d 0 xcore.xbq.xgm_f.fold 0 1
ehr_gm_f_fold_g hr_gm_f_fold_g 0 xcore.xbq.xgm_f.fold 0 1
ehr_gm_f_fold_s hr_gm_f_fold_s 0 vdd 0 1
ehr_gm_f_fold_b hr_gm_f_fold_b 0 vdd 0 1
xhr_gm_f_fold hr_gm_f_fold_d hr_gm_f_fold_g hr_gm_f_fold_s hr_gm_f_fold_b sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ehr_gm_f_mirror_d hr_gm_f_mirror_d 0 xcore.xbq.cml_lp 0 1
ehr_gm_f_mirror_g hr_gm_f_mirror_g 0 xcore.xbq.xgm_f.fold 0 1
ehr_gm_f_mirror_s hr_gm_f_mirror_s 0 vdd 0 1
ehr_gm_f_mirror_b hr_gm_f_mirror_b 0 vdd 0 1
xhr_gm_f_mirror hr_gm_f_mirror_d hr_gm_f_mirror_g hr_gm_f_mirror_s hr_gm_f_mirror_b sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BUFP
ehr_bufp_m1_d hr_bufp_m1_d 0 xcore.xbufp.n1 0 1
ehr_bufp_m1_g hr_bufp_m1_g 0 xcore.bpp 0 1
ehr_bufp_m1_s hr_bufp_m1_s 0 xcore.xbufp.ntl 0 1
ehr_bufp_m1_b hr_bufp_m1_b 0 0 0 1
xhr_bufp_m1 hr_bufp_m1_d hr_bufp_m1_g hr_bufp_m1_s hr_bufp_m1_b sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ehr_bufp_m2_d hr_bufp_m2_d 0 xcore.xbufp.nm 0 1
ehr_bufp_m2_g hr_bufp_m2_g 0 outp 0 1
ehr_bufp_m2_s hr_bufp_m2_s 0 xcore.xbufp.ntl 0 1
ehr_bufp_m2_b hr_bufp_m2_b 0 0 0 1
xhr_bufp_m2 hr_bufp_m2_d hr_bufp_m2_g hr_bufp_m2_s hr_bufp_m2_b sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ehr_bufp_mt1_1_d hr_bufp_mt1_1_d 0 xcore.xbufp.ntl 0 1
ehr_bufp_mt1_1_g hr_bufp_mt1_1_g 0 xcore.ntail 0 1
ehr_bufp_mt1_1_s hr_bufp_mt1_1_s 0 0 0 1
ehr_bufp_mt1_1_b hr_bufp_mt1_1_b 0 0 0 1
xhr_bufp_mt1_1 hr_bufp_mt1_1_d hr_bufp_mt1_1_g hr_bufp_mt1_1_s hr_bufp_mt1_1_b sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_bufp_mt2_1_d hr_bufp_mt2_1_d 0 outp 0 1
ehr_bufp_mt2_1_g hr_bufp_mt2_1_g 0 xcore.ntail 0 1
ehr_bufp_mt2_1_s hr_bufp_mt2_1_s 0 0 0 1
ehr_bufp_mt2_1_b hr_bufp_mt2_1_b 0 0 0 1
xhr_bufp_mt2_1 hr_bufp_mt2_1_d hr_bufp_mt2_1_g hr_bufp_mt2_1_s hr_bufp_mt2_1_b sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_bufp_m3_d hr_bufp_m3_d 0 xcore.xbufp.nm 0 1
ehr_bufp_m3_g hr_bufp_m3_g 0 xcore.xbufp.nm 0 1
ehr_bufp_m3_s hr_bufp_m3_s 0 vdd 0 1
ehr_bufp_m3_b hr_bufp_m3_b 0 vdd 0 1
xhr_bufp_m3 hr_bufp_m3_d hr_bufp_m3_g hr_bufp_m3_s hr_bufp_m3_b sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_bufp_m4_d hr_bufp_m4_d 0 xcore.xbufp.n1 0 1
ehr_bufp_m4_g hr_bufp_m4_g 0 xcore.xbufp.nm 0 1
ehr_bufp_m4_s hr_bufp_m4_s 0 vdd 0 1
ehr_bufp_m4_b hr_bufp_m4_b 0 vdd 0 1
xhr_bufp_m4 hr_bufp_m4_d hr_bufp_m4_g hr_bufp_m4_s hr_bufp_m4_b sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_bufp_m5_d hr_bufp_m5_d 0 outp 0 1
ehr_bufp_m5_g hr_bufp_m5_g 0 xcore.xbufp.n1 0 1
ehr_bufp_m5_s hr_bufp_m5_s 0 vdd 0 1
ehr_bufp_m5_b hr_bufp_m5_b 0 vdd 0 1
xhr_bufp_m5 hr_bufp_m5_d hr_bufp_m5_g hr_bufp_m5_s hr_bufp_m5_b sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* BUFN
ehr_bufn_m1_d hr_bufn_m1_d 0 xcore.xbufn.n1 0 1
ehr_bufn_m1_g hr_bufn_m1_g 0 xcore.bpn 0 1
ehr_bufn_m1_s hr_bufn_m1_s 0 xcore.xbufn.ntl 0 1
ehr_bufn_m1_b hr_bufn_m1_b 0 0 0 1
xhr_bufn_m1 hr_bufn_m1_d hr_bufn_m1_g hr_bufn_m1_s hr_bufn_m1_b sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ehr_bufn_m2_d hr_bufn_m2_d 0 xcore.xbufn.nm 0 1
ehr_bufn_m2_g hr_bufn_m2_g 0 outn 0 1
ehr_bufn_m2_s hr_bufn_m2_s 0 xcore.xbufn.ntl 0 1
ehr_bufn_m2_b hr_bufn_m2_b 0 0 0 1
xhr_bufn_m2 hr_bufn_m2_d hr_bufn_m2_g hr_bufn_m2_s hr_bufn_m2_b sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ehr_bufn_mt1_1_d hr_bufn_mt1_1_d 0 xcore.xbufn.ntl 0 1
ehr_bufn_mt1_1_g hr_bufn_mt1_1_g 0 xcore.ntail 0 1
ehr_bufn_mt1_1_s hr_bufn_mt1_1_s 0 0 0 1
ehr_bufn_mt1_1_b hr_bufn_mt1_1_b 0 0 0 1
xhr_bufn_mt1_1 hr_bufn_mt1_1_d hr_bufn_mt1_1_g hr_bufn_mt1_1_s hr_bufn_mt1_1_b sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_bufn_mt2_1_d hr_bufn_mt2_1_d 0 outn 0 1
ehr_bufn_mt2_1_g hr_bufn_mt2_1_g 0 xcore.ntail 0 1
ehr_bufn_mt2_1_s hr_bufn_mt2_1_s 0 0 0 1
ehr_bufn_mt2_1_b hr_bufn_mt2_1_b 0 0 0 1
xhr_bufn_mt2_1 hr_bufn_mt2_1_d hr_bufn_mt2_1_g hr_bufn_mt2_1_s hr_bufn_mt2_1_b sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ehr_bufn_m3_d hr_bufn_m3_d 0 xcore.xbufn.nm 0 1
ehr_bufn_m3_g hr_bufn_m3_g 0 xcore.xbufn.nm 0 1
ehr_bufn_m3_s hr_bufn_m3_s 0 vdd 0 1
ehr_bufn_m3_b hr_bufn_m3_b 0 vdd 0 1
xhr_bufn_m3 hr_bufn_m3_d hr_bufn_m3_g hr_bufn_m3_s hr_bufn_m3_b sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_bufn_m4_d hr_bufn_m4_d 0 xcore.xbufn.n1 0 1
ehr_bufn_m4_g hr_bufn_m4_g 0 xcore.xbufn.nm 0 1
ehr_bufn_m4_s hr_bufn_m4_s 0 vdd 0 1
ehr_bufn_m4_b hr_bufn_m4_b 0 vdd 0 1
xhr_bufn_m4 hr_bufn_m4_d hr_bufn_m4_g hr_bufn_m4_s hr_bufn_m4_b sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ehr_bufn_m5_d hr_bufn_m5_d 0 outn 0 1
ehr_bufn_m5_g hr_bufn_m5_g 0 xcore.xbufn.n1 0 1
ehr_bufn_m5_s hr_bufn_m5_s 0 vdd 0 1
ehr_bufn_m5_b hr_bufn_m5_b 0 vdd 0 1
xhr_bufn_m5 hr_bufn_m5_d hr_bufn_m5_g hr_bufn_m5_s hr_bufn_m5_b sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

.control
* REPLICAS BY MODEL
set headroom_nfet = ( gm_in_tailp0 gm_in_tailn0 gm_q_tailp0 gm_q_tailn0 gm_fb_tailp0 gm_fb_tailn0 gm_fb_sensep gm_fb_refp gm_fb_sensen gm_fb_refn gm_fb_taila0 gm_fb_tailb0 gm_f_tailp0 gm_f_tailn0 gm_f_sensep gm_f_refp gm_f_sensen gm_f_refn gm_f_taila0 gm_f_tailb0 bufp_m1 bufp_m2 bufp_mt1_1 bufp_mt2_1 bufn_m1 bufn_m2 bufn_mt1_1 bufn_mt2_1 )
set headroom_nfet_lvt = ( gm_in_inp gm_in_inn gm_q_inp gm_q_inn gm_fb_inp gm_fb_inn gm_f_inp gm_f_inn )
set headroom_pfet = ( gm_in_loadp0 gm_in_loadn0 gm_in_casp0 gm_in_casn0 gm_q_loadp0 gm_q_loadn0 gm_q_casp0 gm_q_casn0 gm_fb_loadp0 gm_fb_loadn0 gm_fb_casp0 gm_fb_casn0 gm_fb_fold gm_fb_mirror gm_f_loadp0 gm_f_loadn0 gm_f_casp0 gm_f_casn0 gm_f_fold gm_f_mirror bufp_m3 bufp_m4 bufp_m5 bufn_m3 bufn_m4 bufn_m5 )
.endc
