* squelch-biquad trim array at every code for the model fit
* model/model.py puts the kit and the restored cells in front. The array has a deck of its own
* because an operating point of the block deck costs seconds, and every code needs one.
.include benches/converge.inc

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
xvcm vdd vss en enb vcm vcm_gen

* PROBE
vcm_in cmi 0 {0.55*vdd}
vprobe probe 0 dc 0 ac 1
etrim_p trim_p cmi probe 0 0.5
etrim_n trim_n cmi probe 0 -0.5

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
xtrim vdd vss trim_p trim_n vcm hold holdb en enb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 trim_array

.control
shell rm -f block_trim.txt
op
let supply = v(vdd)
setplot const
let supply = op1.supply
destroy all

* EVERY CODE
* One row a code, in code order.
set wr_singlescale
set appendwrite
let code = 0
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
  wrdata block_trim.txt i(etrim_p)
  destroy
  let code = code + 1
end
.endc
.end
