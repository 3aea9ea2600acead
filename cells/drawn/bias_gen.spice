* Copied by cells/netlists.py from cells/bias_gen.spice, the file to edit, less its wire loads.
.subckt bias_gen vdd vss iref en enb ntail pcas ndeg band0

* REFERENCE DIODE
* Six separate W=1 L=8 fingers rather than one W=6 device, because the kit's narrow-width
* effect gives W=6 about 1.4 times the current per um of W=1 and the unit is defined at W=1.
xmref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NTAIL DISTRIBUTION
* transmission gate cuts the diode from ntail in power-down, NMOS side passes the 0.6 V line
xmtgn iref en ntail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtgp iref enb ntail vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtup ntail en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails on in power-down

* CASCODE GATE BRANCH
* xmrepa and xmrepb have their gates on pcas, so their Vsd is what the loads keep under the
* cascodes. Together they are a load unit lengthened to L=40 (the kit stops at L=20) to raise
* that Vsd to 0.34 to 0.41 V over the corners. Keep W=1, since a narrower PMOS has a higher
* current per um in this kit.
xmrepa nrs pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrepb nrep pcas nrs vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcas ncas pcas nrep vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode unit
xmcut ncas en pcas vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in power-down
xmsnk pcas ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
xmpdn pcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds pcas at VSS in power-down, small, since it only holds the line against leakage

* DEGENERATED TAIL LINE
* ndeg is a copy of ntail taken through a PMOS mirror into two tail units over eight
* series tail resistors, so the tails of gm_in, gm_q and gm_cmfb that hang from it carry
* the same current with about 0.1 V across their own resistors.
xmcopy ncopy ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one reference unit, 1/6 uA
xmccut pmir en ncopy vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in power-down
xmpdio pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror pair of equal units, only their ratio counts
xmpdio2 pdio2 pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a second diode unit in band 1 halves the copy
xmpband pdio2 band0 pmir vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; joins the second diode in band 1, short since it carries only the diode's 1/6 uA
xmpout ndeg pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdeg1 ndeg ndeg sdeg vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two tail units carry 1/6 uA
xmdeg2 ndeg ndeg sdeg vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdeg1 sdeg rdeg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 ; eight TAIL_RES_L units, the chain under each side of gm_in's tails repeated for an eighth of its current
xrdeg2 rdeg1 rdeg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg3 rdeg2 rdeg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg4 rdeg3 rdeg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg5 rdeg4 rdeg5 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg6 rdeg5 rdeg6 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg7 rdeg6 rdeg7 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg8 rdeg7 rdeg8 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg9 rdeg8 rdeg9 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 ; eight more units in band 1, as under every tail
xrdeg10 rdeg9 rdeg10 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg11 rdeg10 rdeg11 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg12 rdeg11 rdeg12 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg13 rdeg12 rdeg13 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg14 rdeg13 rdeg14 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg15 rdeg14 rdeg15 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xrdeg16 rdeg15 ndsw vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xmdband rdeg8 band0 ndsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one switch unit across eight units, the share of every tail's own
xmdsw ndsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1 kOhm against 590 kOhm of chain
xmpup pmir en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror off in power-down
xmpup2 pdio2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the band switch is open in band 0, so pdio2 needs its own pull-up
xmdup ndeg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails on in power-down, as on ntail
xmdpup ndsw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the replica chain at VDD in power-down, which only leakage held before
.ends bias_gen
