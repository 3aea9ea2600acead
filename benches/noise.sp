squelch-biquad input-referred noise
.include benches/fixture.inc
.include benches/core.inc

.include benches/trim_search.inc

* SOLVER
* The noisy resistor bodies' inner nodes start with no hint, and from there Newton steps under
* KLU drive a body outside its model ("out of range for sqrt"), so this bench keeps ngspice's
* own sparse solver, which converges from the same start.
.options sparse

.control
* OUTPUT NOISE OVER THE BAND
* res_xhigh_po is a behavioural element and is silent unless enable_noisy_r is set.
if $?enable_noisy_r
  echo "noisy_r = 1"
else
  echo "noisy_r = 0"
end
* The trailing 1 asks for every device's own integrated noise in the noise2 plot. From it
* benches/noise_post.py prints the five largest contributors as noise_share_1_pct to
* noise_share_5_pct, each named in a plain line above it, and noise_resistor_pct and
* noise_flicker_pct, all in percent of the output noise power.
noise v(outp, outn) vsp dec 50 1k 100k 1
setplot noise2
print all > noise_devices.txt
let peak_gain = 10 ^ (best_gain / 20)
let input_uvrms = onoise_total / peak_gain * 1e6
echo "trim_code = $&best_code"
echo "output_uvrms = $&onoise_total"
echo "input_uvrms = $&input_uvrms"
.endc
.end
