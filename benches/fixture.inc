* Bench fixture around squelch_core: supply, reference, sources, trim, loads.
* The input legs sit at 0.55 VDD + vin_shift behind 50 kOhm each, as from the charge amplifier.
* The source resistors are noiseless, so the noise bench gives the macro's own noise.
.include spice/biquad.spice
.include spice/squelch_core.spice
.include benches/converge.inc
.param vin_shift = 0
.param vcm_in = {0.55 * vdd + vin_shift}
.csparam vcm_in = {vcm_in}

* SUPPLIES
* PWL so that a bench can ramp them
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
vground vss 0 0
vref_supply ref_supply 0 pwl(0 {vdd} 1 {vdd})
iref ref_supply iref 1u

* INPUT THROUGH THE SOURCE IMPEDANCE
vsp sp 0 dc {vcm_in} ac 0.5 sin({vcm_in} 0 10k)
vsn sn 0 dc {vcm_in} ac -0.5 sin({vcm_in} 0 10k 0 0 180)
rsp sp inp 50k noisy=0
rsn sn inn 50k noisy=0

* TRIM CODE
.param trim_code = 0
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}

* BAND
.param band = 0
vband band 0 {band * vdd}

* ADC SAMPLING LOAD
cload_p outp 0 2p
cload_n outn 0 2p
