.subckt biquad vdd vss bpp bpn lpp lpn cml_bp
xgm_q vdd vss bpn bpp bpp bpn gm_q
cw_bpp bpp vss 20f
cw_bpn bpn vss 20f
cw_lpp lpp vss 20f
cw_lpn vss lpn 20f ; either order
cw_cml_bp cml_bp vss 20f
.ends biquad
