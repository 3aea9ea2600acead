* squelch-biquad ac response over the trim codes
.include benches/fixture.inc
.include benches/core.inc

* HEADROOM REPLICAS
.include benches/headroom_replicas.inc

* MISMATCH SAMPLE FLAG
vmismatch mismatch_flag 0 {MC_MM_SWITCH}

.control
set num_threads=1
set appendwrite
shell rm -f ac_sweep.txt ac_op.txt ac_codes.txt

op
let supply_level = v(vdd)
let band_level = v(band) / v(vdd)
let mismatch_level = v(mismatch_flag)
setplot const
let supply = op1.supply_level
let band_now = op1.band_level
let search = op1.mismatch_level
* Band 1 sits an octave lower, so its sweep starts an octave lower too.
let sweep_start = 2000 / (1 + band_now)
let target_f0 = 10e3 / (1 + band_now)
let code_f0 = vector(32)
echo "band $&band_now" >> ac_op.txt
destroy all

* CODES TO SWEEP
* Without mismatch every code is swept, for the rows on the whole trim range. A mismatch
* sample is judged on its trimmed response alone, so its code is found as a tester trims:
* halving the range (f0 falls as the code rises) and then sweeping the two codes around the
* crossing and their outer neighbours, as benches/trim_search.inc does. Both take the same
* sweep grid, so the best code's figures are alike.
let swept = vector(32) * 0
let low = 0
let high = 32
let offset = -1
let code = 0
if search > 0.5
  let code = 16
  echo "mode search" >> ac_codes.txt
else
  echo "mode all" >> ac_codes.txt
end

* Each sweep solves its own operating point from the hints of the wake run, which
* benches/run_deck.py writes, so a trim switch that moved the DC levels still shows up in
* the response of that code.
while code >= 0
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vtrim0 dc = bit0 * supply
  alter vtrim1 dc = bit1 * supply
  alter vtrim2 dc = bit2 * supply
  alter vtrim3 dc = bit3 * supply
  alter vtrim4 dc = bit4 * supply
  set code_now = $&code
  echo "code $code_now" >> ac_codes.txt

  ac dec 100 $&sweep_start 50k
  let gain = mag(v(outp) - v(outn))
  wrdata ac_sweep.txt gain

  * PEAK BY PARABOLA IN LOG FREQUENCY
  * Scan the peak in a plot of its own. In the sweep's plot, which holds every node, each
  * vector look-up is slow enough that the scan would cost as much as the sweep.
  set sweep_plot = $curplot
  setplot new
  let response = db({$sweep_plot}.gain)
  let frequencies = real({$sweep_plot}.frequency)
  let points = length(response)
  let index = 1
  let peak_index = 1
  while index < points - 1
    if response[index] > response[peak_index]
      let peak_index = index
    end
    let index = index + 1
  end
  let below = response[peak_index - 1]
  let centre = response[peak_index]
  let above = response[peak_index + 1]
  let shift = 0.5 * (below - above) / (below - 2 * centre + above)
  let step_log = log10(frequencies[peak_index + 1]) - log10(frequencies[peak_index])
  let code_f0[$code_now] = 10 ^ (log10(frequencies[peak_index]) + shift * step_log)
  let swept[$code_now] = 1
  destroy all
  setplot const

  * NEXT CODE
  let code = $code_now
  if search < 0.5
    let code = code + 1
    if code > 31
      let code = -1
    end
  else
    if high - low > 1
      if code_f0[code] >= target_f0
        let low = code
      else
        let high = code
      end
    end
    if high - low > 1
      let code = floor((low + high) / 2)
    else
      let code = -1
      while (code < 0) & (offset <= 2)
        let candidate = low + offset
        if (candidate >= 0) & (candidate <= 31)
          if swept[candidate] < 0.5
            let code = candidate
          end
        end
        let offset = offset + 1
      end
    end
  end
end

* CODES THAT CAN BE THE BEST
* ac_post.py picks the best code again from the sweeps, with its own arithmetic, so a near tie
* may fall to the other side. The operating point is therefore taken at both neighbours too.
setplot const
let best_code = -1
let code = 0
while code < 32
  if swept[code] > 0.5
    if best_code < 0
      let best_code = code
    else
      if abs(code_f0[code] - target_f0) < abs(code_f0[best_code] - target_f0)
        let best_code = code
      end
    end
  end
  let code = code + 1
end
echo "peak nearest the target at code $&best_code"
let first_code = best_code - 1
if first_code < 0
  let first_code = 0
end
let last_code = best_code + 1
if last_code > 31
  let last_code = 31
end

* OPERATING POINTS
set last_now = $&last_code
let code = first_code
while code <= $last_now
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vtrim0 dc = bit0 * supply
  alter vtrim1 dc = bit1 * supply
  alter vtrim2 dc = bit2 * supply
  alter vtrim3 dc = bit3 * supply
  alter vtrim4 dc = bit4 * supply
  set code_now = $&code

  op
  let bp_offset = v(xcore.bpp) - v(xcore.bpn)
  let lp_offset = v(xcore.lpp) - v(xcore.lpn)
  echo "code $code_now" >> ac_op.txt
  echo "offset bp=$&bp_offset lp=$&lp_offset" >> ac_op.txt
  let bp_common = (v(xcore.bpp) + v(xcore.bpn)) / 2 - v(xcore.vcm)
  let lp_common = (v(xcore.lpp) + v(xcore.lpn)) / 2 - v(xcore.vcm)
  echo "common bp=$&bp_common lp=$&lp_common" >> ac_op.txt

  * HEADROOM FROM THE REPLICAS
  * Vds from the copied nets, Vdsat from the replica. The model names the device inside
  * each replica, so the replicas are read a model at a time.
  foreach device $headroom_nfet
    let {$device}_vdsat = @m.xhr_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device $headroom_nfet_lvt
    let {$device}_vdsat = @m.xhr_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach device $headroom_pfet
    let {$device}_vdsat = @m.xhr_{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  foreach device $headroom_nfet $headroom_nfet_lvt $headroom_pfet
    let margin = abs(v(hr_{$device}_d) - v(hr_{$device}_s)) - abs({$device}_vdsat)
    echo "margin $device=$&margin" >> ac_op.txt
  end
  destroy all
  let code = $code_now + 1
end
.endc
.end
