* Typed out by cells/netlists.py, which is the file to edit.
.subckt gm_q vdd vss inp inn outp outn ntail pcas cml enb

* INPUT PAIR
xinp outn inp sp vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion keeps Vgs low for the tails at ss_cold
xinn outp inn sn vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same current density in every transconductor

* SPLIT TAILS
xtailp0 sp ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 tail units a side, the current of 1 reference unit for 16 R_u, so that I R stays near 0.53 V. Long units halve the current mismatch, which sets the LP offset
xtailp1 sp ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn0 sn ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn1 sn ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION
xr1 sp r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 16 R_u in series
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr8 r7 r8 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr9 r8 r9 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr10 r9 r10 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr11 r10 r11 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr12 r11 r12 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr13 r12 r13 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr14 r13 r14 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr15 r14 r15 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr16 r15 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=27

* CASCODED LOADS
xloadp0 cp cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 load unit, one per 1/6 uA of tail, strong inversion
xloadn0 cn cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasp0 outp pcas cp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 cascode unit, one per load unit
xcasn0 outn pcas cn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
xpdcp cp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode sources
xpdcn cn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_r8 r8 vss 8f
cw_cp cp vss 5f
cw_cn cn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends gm_q
