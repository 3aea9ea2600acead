* Copied by cells/netlists.py from cells/vcm_gen.spice, the file to edit, less its wire loads.
.subckt vcm_gen vdd vss en enb vcm

* DIVIDER
* 9 units over 11 units gives 0.55 VDD. Units of l=20 (about 3 MOhm in all at tt) on 50 pF
* of parked trim units bring vcm within 4 mV of its final value about 30 us after the bias
* phase ends at ss_cold (vcm_settle_us of the startup bench, 274 us from enable), well
* before READY.
xmtop ntop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cut in power-down
xrt1 ntop nt1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt2 nt1 nt2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt3 nt2 nt3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt4 nt3 nt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt5 nt4 nt5 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt6 nt5 nt6 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt7 nt6 nt7 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt8 nt7 nt8 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrt9 nt8 vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb1 vcm nb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb2 nb1 nb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb3 nb2 nb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb4 nb3 nb4 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb5 nb4 nb5 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb6 nb5 nb6 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb7 nb6 nb7 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb8 nb7 nb8 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb9 nb8 nb9 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb10 nb9 nb10 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xrb11 nb10 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* DECOUPLING AND POWER-DOWN
xcdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, the parked trim units carry the rest
xmgnd vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges vcm to VSS in power-down, ties it to a rail (no floating node)
.ends vcm_gen
