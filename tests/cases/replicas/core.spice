.subckt squelch_core vdd vss inp inn outp outn
xbq vdd vss inp inn bpp bpn outp outn biquad
cw_bpp bpp vss 15f
.ends squelch_core
