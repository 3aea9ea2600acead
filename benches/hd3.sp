squelch-biquad third harmonic at the trimmed centre frequency
.include benches/fixture.inc

.include benches/core.inc

* HEADROOM REPLICAS
.include benches/headroom_replicas.inc

.include benches/trim_search.inc

.control
* TONE AT THE TRIMMED CENTRE
* 12.5 mV on each leg in antiphase is 50 mVpp differential.
let tone_amplitude = 0.0125
let common = vcm_in
alter @vsp[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 0 ]
alter @vsn[sin] = [ $&common $&tone_amplitude $&best_f0 0 0 180 ]
wrdata hd3_tone.txt best_f0

* SETTLE TEN ENVELOPE TIME CONSTANTS, THEN TEN PERIODS
* The envelope of band 1 is twice as slow, and its steps are twice as long, which keeps the
* same number of steps in a period of the tone. Steps of up to 1 us (100 a period) gave the
* same hd3_dbc within 0.05 dB and the same headroom as steps of 0.5 us at all three corners.
let periods = 10
let settle = 640e-6 * (1 + band_now)
let stop = settle + periods / best_f0 + 20e-6
let step = 0.5e-6 * (1 + band_now)
let step_max = 1e-6 * (1 + band_now)
* SIGNAL-PATH DEVICES FOR HEADROOM
* Each replica's copied drain and source nets and its Vdsat. The model names the device inside
* each replica, so the replicas are saved a model at a time.
foreach device $headroom_nfet
  save v(hr_{$device}_d) v(hr_{$device}_s) @m.xhr_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device $headroom_nfet_lvt
  save v(hr_{$device}_d) v(hr_{$device}_s) @m.xhr_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $headroom_pfet
  save v(hr_{$device}_d) v(hr_{$device}_s) @m.xhr_{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
save v(outp) v(outn)
tran $&step $&stop 0 $&step_max

let output = v(outp) - v(outn)
wrdata hd3_output.txt output

* HEADROOM OVER THE LAST TEN PERIODS
* Each replica's least |Vds| - |Vdsat| in the window goes to hd3_headroom.txt. Points before
* the window are lifted by 1 kV so that the minimum never falls on them.
foreach device $headroom_nfet
  let {$device}_vdsat = @m.xhr_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device $headroom_nfet_lvt
  let {$device}_vdsat = @m.xhr_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $headroom_pfet
  let {$device}_vdsat = @m.xhr_{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
let window_start = time[length(time) - 1] - periods / best_f0
let before = time lt window_start
* Twelve digits, because a replica and its mirror image can agree to the six that echo gives.
* numdgt also widens every later wrdata, so this comes after the last one.
set numdgt = 12
print periods > hd3_headroom.txt
foreach device $headroom_nfet $headroom_nfet_lvt $headroom_pfet
  let margin = abs(v(hr_{$device}_d) - v(hr_{$device}_s)) - abs({$device}_vdsat)
  let {$device} = vecmin(margin + 1e3 * before)
  print {$device} >> hd3_headroom.txt
end

setplot const
echo "trim_code = $&best_code"
echo "tone_hz = $&best_f0"
.endc
.end
