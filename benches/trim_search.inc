* Centre-frequency trim search, shared by the decks that need a trimmed code.
* The deck names its supply node vdd and its trim sources vtrim0 to vtrim4, and drives the
* input with ac 0.5 and ac -0.5 on the two legs, and names the band line band. Afterwards
* best_code, best_f0 and best_gain hold the chosen code, its peak frequency and its peak
* gain (dB), and the trim sources are left at that code.
.control

* SUPPLY AND BAND
op
let supply = v(vdd)
let band_level = v(band) / v(vdd)
setplot const
let supply = op1.supply
let band_now = op1.band_level

* Band 1 sits an octave below band 0, and so do its target and its sweep.
let target_f0 = 10e3 / (1 + band_now)
let sweep_start = 3e3 / (1 + band_now)
let sweep_stop = 30e3 / (1 + band_now)
let code_f0 = vector(32) * 0
let code_gain = vector(32) * 0
let swept = vector(32) * 0

* SUCCESSIVE APPROXIMATION, THEN THE CODES AROUND THE CROSSING
* f0 falls as the code rises. Each halving keeps f0 at low at or above the target and f0 at
* high below it, with low = 0 and high = 32 taken on trust, so the target ends up between low
* and low + 1. Those two and their outer neighbours are swept as well, so that a one-step
* non-monotonic pair next to the crossing cannot hide the nearest code.
let low = 0
let high = 32
let offset = -1
let code = floor((low + high) / 2)
while code >= 0
  let bit = code
  let weight = 16
  let level = 0
  repeat 5
    let level = floor(bit / weight)
    let bit = bit - level * weight
    if weight = 16
      alter vtrim4 dc = level * supply
    end
    if weight = 8
      alter vtrim3 dc = level * supply
    end
    if weight = 4
      alter vtrim2 dc = level * supply
    end
    if weight = 2
      alter vtrim1 dc = level * supply
    end
    if weight = 1
      alter vtrim0 dc = level * supply
    end
    let weight = weight / 2
  end
  ac dec 200 $&sweep_start $&sweep_stop
  * 201 points, so the peak scan below runs 250 times with a guard
  let response = db(v(outp) - v(outn))
  let points = length(response)

* PEAK BY PARABOLA IN LOG FREQUENCY
  let index = 1
  let peak_index = 1
  repeat 250
    if index < points - 1
      if response[index] > response[peak_index]
        let peak_index = index
      end
    end
    let index = index + 1
  end
  let below = response[peak_index - 1]
  let centre = response[peak_index]
  let above = response[peak_index + 1]
  let curvature = below - 2 * centre + above
  let shift = 0.5 * (below - above) / curvature
  let step_log = log10(real(frequency[peak_index + 1])) - log10(real(frequency[peak_index]))
  let code_f0[code] = 10 ^ (log10(real(frequency[peak_index])) + shift * step_log)
  let code_gain[code] = centre - 0.25 * (below - above) * shift
  let swept[code] = 1
  destroy
  setplot const

* NEXT CODE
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
        if swept[candidate] = 0
          let code = candidate
        end
      end
      let offset = offset + 1
    end
  end
end

* NEAREST TO THE BAND'S CENTRE
* The results go in the const plot, where every later analysis can see them. Going down the
* codes with <= leaves the lower code on a tie, as a sweep of all 32 codes would.
setplot const
let best_code = low
let code = 31
repeat 32
  if swept[code]
    if abs(code_f0[code] - target_f0) <= abs(code_f0[best_code] - target_f0)
      let best_code = code
    end
  end
  let code = code - 1
end
let best_f0 = code_f0[best_code]
let best_gain = code_gain[best_code]

* LEAVE THE BEST CODE APPLIED
let bit = best_code
let level = floor(bit / 16)
alter vtrim4 dc = level * supply
let bit = bit - level * 16
let level = floor(bit / 8)
alter vtrim3 dc = level * supply
let bit = bit - level * 8
let level = floor(bit / 4)
alter vtrim2 dc = level * supply
let bit = bit - level * 4
let level = floor(bit / 2)
alter vtrim1 dc = level * supply
let bit = bit - level * 2
alter vtrim0 dc = bit * supply
.endc
