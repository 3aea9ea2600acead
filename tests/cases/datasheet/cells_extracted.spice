* The cells of bench ac
* gm_cmfb, extracted by Magic
.subckt gm_cmfb vdd vss
.ends
* gm_in
.subckt gm_in vdd vss
.ends
* out_buffer
.subckt out_buffer vdd vss
.ends
