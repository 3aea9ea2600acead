* Typed out by cells/netlists.py, which is the file to edit.
.subckt gm_q vdd vss inp inn outp outn ndeg pcas cml enb band0

* INPUT PAIR
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low threshold lifts the source node about 0.1 V, the drop of the tail resistors
xinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; the common current density of the signal pairs

* SPLIT TAILS
xtailp0 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 tail units a side, the current of 1 reference unit for 18 R_u, so that I R is 0.60 V. A 1/R tail has no whole-unit form here, and the larger I R only lowers the 2/gm share of this pair a little, which the Q target absorbs. Long units halve the current mismatch, which sets the LP offset
xtailp1 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn0 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn1 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL DEGENERATION
xrtp1 tp tp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 ; 8 units a side in band 0 and twice that in band 1, so that every tail unit sits over the same resistance as in the ndeg reference
xrtp2 tp1 tp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp3 tp2 tp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp4 tp3 tp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp5 tp4 tp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp6 tp5 tp6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp7 tp6 tp7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp8 tp7 tp8 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp9 tp8 tp9 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp10 tp9 tp10 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp11 tp10 tp11 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp12 tp11 tp12 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp13 tp12 tp13 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp14 tp13 tp14 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp15 tp14 tp15 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp16 tp15 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xbtp0 tp8 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shorts the lower half in band 0, long against leakage at 85 C
xrtn1 tn tn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn2 tn1 tn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn3 tn2 tn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn4 tn3 tn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn5 tn4 tn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn6 tn5 tn6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn7 tn6 tn7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn8 tn7 tn8 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn9 tn8 tn9 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn10 tn9 tn10 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn11 tn10 tn11 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn12 tn11 tn12 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn13 tn12 tn13 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn14 tn13 tn14 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn15 tn14 tn15 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn16 tn15 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xbtn0 tn8 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION
xr1 dp r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 18 R_u in series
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
xr16 r15 r16 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr17 r16 r17 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr18 r17 dn vss sky130_fd_pr__res_xhigh_po_0p35 l=27

* BAND-1 SEGMENTS
xrbp1 sp bp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 9 units a side, R/2 again in band 1, the degeneration's own unit
xrbp2 bp1 bp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp3 bp2 bp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp4 bp3 bp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp5 bp4 bp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp6 bp5 bp6 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp7 bp6 bp7 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp8 bp7 bp8 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp9 bp8 dp vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xbsp0 sp band0 dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 switch unit across 9 R_u, each side's about 0.14 % of R in band 0 at ss_cold
xrbn1 sn bn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 9 units a side, R/2 again in band 1, the degeneration's own unit
xrbn2 bn1 bn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn3 bn2 bn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn4 bn3 bn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn5 bn4 bn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn6 bn5 bn6 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn7 bn6 bn7 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn8 bn7 bn8 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn9 bn8 dn vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xbsn0 sn band0 dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODED LOADS
xloadp0 cp cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 load unit, one per 1/6 uA of tail, long for a low gm
xloadn0 cn cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasp0 outp pcas cp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 cascode unit, one per load unit
xcasn0 outn pcas cn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
xpdcp cp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode sources
xpdcn cn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gm_q
