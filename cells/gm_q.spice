* Typed out by cells/netlists.py, which is the file to edit.
.subckt gm_q vdd vss inp inn outp outn ndeg pcas cml enb

* INPUT PAIR
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low threshold lifts the source node about 0.1 V, the drop of the tail resistors
xinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; the common current density of the signal pairs

* SPLIT TAILS
xtailp0 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 tail units a side, the current of 1 reference unit for 16 R_u, so that I R stays near 0.53 V. Long units halve the current mismatch, which sets the LP offset
xtailp1 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn0 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn1 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL DEGENERATION
xrtp1 tp tp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 ; 8 units a side, so that every tail unit sits over the same resistance as in the ndeg reference
xrtp2 tp1 tp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp3 tp2 tp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp4 tp3 tp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp5 tp4 tp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp6 tp5 tp6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp7 tp6 tp7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp8 tp7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn1 tn tn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn2 tn1 tn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn3 tn2 tn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn4 tn3 tn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn5 tn4 tn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn6 tn5 tn6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn7 tn6 tn7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn8 tn7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10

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
xloadp0 cp cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 load unit, one per 1/6 uA of tail, long for a low gm
xloadn0 cn cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
cw_tp tp vss 5f
cw_tn tn vss 5f
.ends gm_q
