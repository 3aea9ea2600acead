* The cells of bench ac
* gm_cmfb, drawn by hand
.subckt gm_cmfb vdd vss
.ends
