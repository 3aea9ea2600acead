squelch-biquad third harmonic of the drawn gm_in's output current at the channel's input swing
.include cells/bias_gen.spice
.include cells/vcm_gen.spice
.include cells/gm_cmfb.spice

* 50 mVpp differential at 0.55 VDD, through the 50 kOhm source legs
.param swing = 0.05
.include benches/gm_linearity.inc
rsp drive_p inp 50k
rsn drive_n inn 50k
xdut vdd vss inp inn outp outn ndeg pcas cml enb band0 gm_in
.end
