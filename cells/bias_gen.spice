.subckt bias_gen vdd vss iref en enb ntail pcas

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
* cascodes. Together they are a load unit lengthened to L=22 (the kit stops at L=20) to raise
* that Vsd to 0.25 to 0.31 V over the corners. Keep W=1, since a narrower PMOS has a higher
* current per um in this kit.
xmrepa nrs pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrepb nrep pcas nrs vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcas ncas pcas nrep vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode unit
xmcut ncas en pcas vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in power-down
xmsnk pcas ntail vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
xmpdn pcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds pcas at VSS in power-down, small, since it only holds the line against leakage

* WIRE LOADS
cw_iref iref vss 5f
cw_ntail ntail vss 20f
cw_pcas pcas vss 20f
cw_nrep nrep vss 2f
cw_nrs nrs vss 2f
cw_ncas ncas vss 2f
.ends bias_gen
