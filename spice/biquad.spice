* The CMFB sense inputs are ports, tied to the integrating nodes one level up, so that a
* bench can open each common-mode loop.
.subckt biquad vdd vss inp inn bpp bpn lpp lpn bp_sense_p bp_sense_n lp_sense_p lp_sense_n vcm ntail ndeg pcas hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 band0

* BAND-PASS INTEGRATOR
xgm_in vdd vss inp inn bpp bpn ndeg pcas cml_bp enb band0 gm_in
xgm_q vdd vss bpn bpp bpp bpn ndeg pcas cml_bp enb band0 gm_q
xgm_fb vdd vss lpn lpp bpp bpn bp_sense_p bp_sense_n ntail ndeg pcas vcm cml_bp en enb band0 gm_cmfb
xtrim_bp vdd vss bpp bpn vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 trim_array

* LOW-PASS INTEGRATOR
xgm_f vdd vss bpp bpn lpp lpn lp_sense_p lp_sense_n ntail ndeg pcas vcm cml_lp en enb band0 gm_cmfb
xtrim_lp vdd vss lpp lpn vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 trim_array

* WIRE LOADS
cw_bpp bpp vss 20f
cw_bpn bpn vss 20f
cw_lpp lpp vss 20f
cw_lpn lpn vss 20f
cw_cml_bp cml_bp vss 20f
cw_cml_lp cml_lp vss 10f
.ends biquad
