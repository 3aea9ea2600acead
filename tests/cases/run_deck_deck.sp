squelch-biquad bench of the command test
vdd vdd 0 {vdd}
vbias bias_en 0 {vdd}
vhold hold_in 0 0
.end
