squelch-biquad bench of the command test
vdd vdd 0 {vdd}
.end
