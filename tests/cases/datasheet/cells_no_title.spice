* gm_cmfb, extracted by Magic
.subckt gm_cmfb vdd vss
.ends
