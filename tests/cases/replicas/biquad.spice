* The pair's outputs cross over, as in the core's gm_q.
.subckt biquad vdd vss inp inn bpp bpn outp outn
xgm_in vdd vss inp inn bpn bpp cml gm_in
xdiode cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
.ends biquad
