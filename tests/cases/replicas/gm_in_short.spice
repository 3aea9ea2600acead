.subckt gm_in vdd vss inp inn outp outn cml
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=240 l=4 ad=69.6 as=69.6 ; a comment
xinn outp inn
+ sn vss sky130_fd_pr__nfet_01v8_lvt w=240 l=4
xtailp0 sp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=16
xloadp0 cp cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
xloadn0 cn cml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
xcasp0 outp cml cp vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xcasn0 outn cml cn vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends gm_in
