* two bodies of 27 um, one in metres, and a MIM that must stay as it is
.subckt pair vdd vss a b
xr1 a mid vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; unit
xr2 mid b vss sky130_fd_pr__res_xhigh_po_0p35
+ l=2.7e-05
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
