* Copied by cells/netlists.py from spice/squelch_core.spice and spice/biquad.spice, the files to edit, less their wire loads.
* squelch-biquad analog core: filter, bias, buffers and the kit drivers of every control line
.subckt squelch_core vdd vss inp inn iref outp outn trim0 trim1 trim2 trim3 trim4 band bias_en hold_in ready_in ready

* CONTROL DRIVERS
* Two inverters per line give both polarities from a real driver.
xen_b bias_en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xen enb vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xhold_b hold_in vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
xhold holdb vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
xtrim0_b trim0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xtrim0 tb0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
xtrim1_b trim1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xtrim1 tb1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xtrim2_b trim2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xtrim2 tb2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xtrim3_b trim3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xtrim3 tb3 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xtrim4_b trim4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xtrim4 tb4 vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
xband_0 band vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1 ; one polarity only, every band switch is an NMOS on band0
xready ready_in vss vss vdd vdd ready sky130_fd_sc_hd__buf_4

* BIAS AND REFERENCE
xbias vdd vss iref en enb ntail pcas ndeg band0 bias_gen
xvcm vdd vss en enb vcm vcm_gen

* FILTER
xbq vdd vss inp inn bpp bpn lpp lpn bpp bpn lpp lpn vcm ntail ndeg pcas hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 band0 biquad

* OUTPUT BUFFERS
xbufp vdd vss bpp outp outp ntail en enb out_buffer
xbufn vdd vss bpn outn outn ntail en enb out_buffer
.ends squelch_core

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
.ends biquad
