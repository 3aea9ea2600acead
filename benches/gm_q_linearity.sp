squelch-biquad third harmonic of the drawn gm_q's output current at the band-pass node's swing
.include cells/bias_gen.spice
.include cells/vcm_gen.spice
.include cells/gm_cmfb.spice

* 0.4 Vpp differential at 0.55 VDD, the band-pass node's swing at 50 mVpp in
.param swing = 0.4
.include benches/gm_linearity.inc
xdut vdd vss drive_p drive_n outp outn ndeg pcas cml enb band0 gm_q
.end
