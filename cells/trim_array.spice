* Typed out by cells/netlists.py, which is the file to edit.
.subckt trim_array vdd vss np nn vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4

* FIXED CAPACITORS
xc0p np vss sky130_fd_pr__cap_mim_m3_1 w=68.43 l=68.43 ; C0 less the node parasitics, with ss_cold near code 1 and ff_hot near code 29, and the array's own largest step under 4 %
xc0n nn vss sky130_fd_pr__cap_mim_m3_1 w=68.43 l=68.43

* UNIT CAPACITORS, NP
xcup0_0 up0 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67 ; Cu, about 0.037 of C0 with the node parasitics counted: 2.1:1 of span
xcup1_0 up1 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup1_1 up1 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup2_0 up2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup2_1 up2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup2_2 up2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup2_3 up2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_0 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_1 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_2 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_3 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_4 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_5 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_6 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup3_7 up3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_0 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_1 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_2 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_3 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_4 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_5 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_6 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_7 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_8 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_9 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_10 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_11 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_12 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_13 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_14 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcup4_15 up4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67

* SELECT AND PARK SWITCHES, NP
xsnp0 up0 t0 np vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um a unit keeps the unit RC near 0.06 us at ss_cold
xspp0 up0 tb0 np vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS twice as wide for a flat on-resistance across the swing
xknp0 up0 tb0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parking holds DC only
xkpp0 up0 t0 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp1 up1 t1 np vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp1 up1 tb1 np vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xknp1 up1 tb1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpp1 up1 t1 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp2 up2 t2 np vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspp2 up2 tb2 np vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xknp2 up2 tb2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpp2 up2 t2 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp3 up3 t3 np vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xspp3 up3 tb3 np vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xknp3 up3 tb3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpp3 up3 t3 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp4 up4 t4 np vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xspp4 up4 tb4 np vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xknp4 up4 tb4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpp4 up4 t4 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT CAPACITORS, NN
xcun0_0 un0 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun1_0 un1 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun1_1 un1 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun2_0 un2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun2_1 un2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun2_2 un2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun2_3 un2 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_0 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_1 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_2 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_3 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_4 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_5 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_6 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun3_7 un3 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_0 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_1 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_2 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_3 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_4 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_5 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_6 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_7 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_8 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_9 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_10 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_11 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_12 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_13 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_14 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
xcun4_15 un4 vss sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67

* SELECT AND PARK SWITCHES, NN
xsnn0 un0 t0 nn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn0 un0 tb0 nn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xknn0 un0 tb0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpn0 un0 t0 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn1 un1 t1 nn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn1 un1 tb1 nn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xknn1 un1 tb1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpn1 un1 t1 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn2 un2 t2 nn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspn2 un2 tb2 nn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xknn2 un2 tb2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpn2 un2 t2 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn3 un3 t3 nn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xspn3 un3 tb3 nn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xknn3 un3 tb3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpn3 un3 t3 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn4 un4 t4 nn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xspn4 un4 tb4 nn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xknn4 un4 tb4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpn4 un4 t4 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD SWITCH
xholdn np hold nn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the node pair in the bias phase; minimum length for a low on-resistance
xholdp np holdb nn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN
xpdp np enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel for low leakage
xpdn nn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_array
