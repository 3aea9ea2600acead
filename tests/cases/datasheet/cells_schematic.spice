* The cells of bench ac
* gm_cmfb
.subckt gm_cmfb vdd vss
.ends
* gm_in
.subckt gm_in vdd vss
.ends
