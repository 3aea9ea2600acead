squelch-biquad drawn trim array: capacitance at every code

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
vvcm vcm 0 {0.55 * vdd}

* DIFFERENTIAL PROBE AT VCM
vprobe probe 0 dc 0 ac 1
eside_p side_p vcm probe 0 0.5
eside_n side_n vcm probe 0 -0.5

* TRIM ARRAY
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}
vtb4 tb4 0 {vdd}
xtrim vdd vss side_p side_n vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 trim_array

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply
destroy all

* EVERY CODE
* Each code's capacitance is carried into the const plot, and its ac plot is dropped.
let code = 0
let previous = 0
let largest = 0
let largest_code = 0
let lowest = 0
repeat 32
  let bit = code
  let weight = 16
  repeat 5
    let level = floor(bit / weight)
    let bit = bit - level * weight
    if weight = 16
      alter vt4 dc = level * supply
      alter vtb4 dc = (1 - level) * supply
    end
    if weight = 8
      alter vt3 dc = level * supply
      alter vtb3 dc = (1 - level) * supply
    end
    if weight = 4
      alter vt2 dc = level * supply
      alter vtb2 dc = (1 - level) * supply
    end
    if weight = 2
      alter vt1 dc = level * supply
      alter vtb1 dc = (1 - level) * supply
    end
    if weight = 1
      alter vt0 dc = level * supply
      alter vtb0 dc = (1 - level) * supply
    end
    let weight = weight / 2
  end
  ac lin 1 10k 10k
  let capacitance = mag(i(eside_p)) / (2 * pi * 1e4)
  set run = $curplot
  setplot const
  let present = {$run}.capacitance
  destroy $run
  if code = 0
    let lowest = present
  else
    let step = abs(present - previous) / ((present gt previous) * present + (present le previous) * previous)
    if step gt largest
      let largest = step
      let largest_code = code - 1
    end
  end
  let previous = present
  let code = code + 1
end

* FIGURES
* The differential capacitance is what the probe sees across the pair, half of either side's.
let step_max_pct = 100 * largest
let c_code0_pf = 1e12 * lowest
let c_code31_pf = 1e12 * previous
let span = previous / lowest
echo "step_max_pct = $&step_max_pct"
echo "step_max_from_code = $&largest_code"
echo "c_code0_pf = $&c_code0_pf"
echo "c_code31_pf = $&c_code31_pf"
echo "span = $&span"
.endc
.end
