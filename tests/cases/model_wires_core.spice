.subckt squelch_core vdd vss outp outn
cw_bpp bpp vss 15f
cw_bpn bpn vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends squelch_core
