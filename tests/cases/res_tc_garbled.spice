.subckt pair a b vss
xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=twenty
.ends pair
