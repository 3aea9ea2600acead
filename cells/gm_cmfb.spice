* Typed out by cells/netlists.py, which is the file to edit.
.subckt gm_cmfb vdd vss inp inn outp outn sensep sensen ntail ndeg pcas vcm cml en enb band0

* INPUT PAIR
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low threshold lifts the source node about 0.1 V, the drop of the tail resistors
xinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; the common current density of the signal pairs

* SPLIT TAILS
xtailp0 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 tail units a side, the current of 2 reference units for 8 R_u, so that I R stays near 0.53 V. Long units halve the current mismatch, which sets the LP offset
xtailp1 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp2 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp3 sp ndeg tp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn0 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn1 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn2 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn3 sn ndeg tn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL DEGENERATION
xrtp1 tp tp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 ; 4 units a side in band 0 and twice that in band 1, so that every tail unit sits over the same resistance as in the ndeg reference
xrtp2 tp1 tp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp3 tp2 tp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp4 tp3 tp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp5 tp4 tp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp6 tp5 tp6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp7 tp6 tp7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtp8 tp7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xbtp0 tp4 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shorts the lower half in band 0, long against leakage at 85 C
xbtp1 tp4 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtn1 tn tn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn2 tn1 tn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn3 tn2 tn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn4 tn3 tn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn5 tn4 tn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn6 tn5 tn6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn7 tn6 tn7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrtn8 tn7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xbtn0 tn4 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtn1 tn4 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION
xr1 dp r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 8 R_u in series
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xr8 r7 dn vss sky130_fd_pr__res_xhigh_po_0p35 l=27

* BAND-1 SEGMENTS
xrbp1 sp bp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 4 units a side, R/2 again in band 1, the degeneration's own unit
xrbp2 bp1 bp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp3 bp2 bp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbp4 bp3 dp vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xbsp0 sp band0 dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 switch units across 4 R_u, each side's about 0.16 % of R in band 0 at ss_cold
xbsp1 sp band0 dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn1 sn bn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; 4 units a side, R/2 again in band 1, the degeneration's own unit
xrbn2 bn1 bn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn3 bn2 bn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xrbn4 bn3 dn vss sky130_fd_pr__res_xhigh_po_0p35 l=27
xbsn0 sn band0 dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsn1 sn band0 dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODED LOADS
xloadp0 cp cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 load units, one per 1/6 uA of tail, long for a low gm
xloadp1 cp cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn0 cn cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn1 cn cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasp0 outp pcas cp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 cascode units, one per load unit
xcasp1 outp pcas cp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasn0 outn pcas cn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasn1 outn pcas cn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMFB SENSE PAIRS
* The sense gates have their own ports, tied to the outputs one level up, so that a
* bench can open the common-mode loop there.
xsensep fold sensep ca vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; senses outp against vcm. Wide for a low Vgs, which lifts ca for its tail at ss_cold
xrefp vdd vcm ca vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsensen fold sensen cb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; senses outn against vcm
xrefn vdd vcm cb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtaila0 ca ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 tail units, 0.5 uA
xtaila1 ca ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila2 ca ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila3 ca ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila4 ca ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaila5 ca ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb0 cb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb1 cb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb2 cb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb3 cb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb4 cb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailb5 cb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLD INTO CML
* A diode fed straight from the sense pairs would hold their drains at cml, which is
* 0.34 V at ss_cold. The sensed current is mirrored and taken from a fixed sink instead,
* so a rising common mode raises cml and turns the loads down.
xfold fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide so the sense drains sit high
xmirror cml fold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode0 cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 load units, 1 uA
xdiode1 cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode5 cml cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink0 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 12 tail units, 1 uA in both bands
xsink1 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink5 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink6 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink7 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink8 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink9 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink10 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink11 sink ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkb0 sinkb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 tail units, 0.5 uA in band 0 only
xsinkb1 sinkb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkb2 sinkb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkb3 sinkb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkb4 sinkb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkb5 sinkb ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkband sink band0 sinkb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in the drain, so the units' own current is untouched
xsinkswitch cml en sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the sink in power-down

* CMFB POWER-DOWN
xpdcml cml en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; loads off
xpdfold fold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
xpdcp cp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode sources
xpdcn cn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gm_cmfb
