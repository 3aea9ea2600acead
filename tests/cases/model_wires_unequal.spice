.subckt biquad vdd vss bpp bpn lpp lpn
cw_bpp bpp vss 20f
cw_bpn bpn vss 25f
cw_lpp lpp vss 20f
cw_lpn lpn vss 20f
.ends biquad
