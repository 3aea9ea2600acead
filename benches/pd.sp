squelch-biquad power-down current and floating nodes
.include benches/fixture.inc
.include build/seq/squelch_seq_gl.spice

* SEQUENCER ON THE MACRO SUPPLY
* The gate-level sequencer is held in reset with its clock idle, so it leaks as in power-down.
* The fixture's code sources drive its TRIM and BAND pins, and its cleared registers drive the
* core's trim and band lines. The other controls come from sources with the levels that the
* sequencer gives, because clocked kit flops are not reliable in ngspice.
vclock clk 0 0
vpd pd 0 pwl(0 {vdd} 1 {vdd}) ; high from the start, so the operating point finds the code flops cleared
xseq clk pd trim0 trim1 trim2 trim3 trim4 band seq_bias_en seq_hold seq_ready
+ seq_trim0 seq_trim1 seq_trim2 seq_trim3 seq_trim4 seq_band vdd vss squelch_seq_gl

* CORE
ven bias_en 0 pwl(0 {vdd} 300u {vdd} 300.005u 0)
vhold hold_in 0 pwl(0 0 300u 0 300.005u {vdd})
vready ready_in 0 0
xcore vdd vss inp inn iref outp outn seq_trim0 seq_trim1 seq_trim2 seq_trim3 seq_trim4 seq_band
+ bias_en hold_in ready_in ready squelch_core

.control
set wr_vecnames
set wr_singlescale
op
let supply_level = v(vdd)
setplot const
let supply = op1.supply_level

* ENTERED FROM OPERATION
* The core runs from its operating point, and PD rises at 300 us. The reference pin is fed
* from its own source and is left out. Current into INP and INN is counted with the supply,
* since the charge amplifier must deliver it. Only the averaging window is kept, because the
* post script reads the last point and every node of the run would fill hundreds of megabytes.
tran 0.5u 500u 440u 2u
wrdata pd_nodes_operation.txt all
meas tran pd_supply_from_operation avg i(vsup) from=450u to=500u
meas tran pd_input_p_from_operation avg i(vsp) from=450u to=500u
meas tran pd_input_n_from_operation avg i(vsn) from=450u to=500u
let supply_ua = 1e6 * (abs(pd_supply_from_operation) + abs(pd_input_p_from_operation) + abs(pd_input_n_from_operation))
echo "supply_ua = $&supply_ua"
destroy all

* ENTERED FROM POWER-UP
* The supply ramps in 20 us with PD high and stays so. The run starts from every node at
* 0 V (uic), as the unpowered macro does: the operating-point hints hold for a powered core.
* Steps stay at 0.2 us or under, because the sequencer's cleared flops drive the trim and band
* lines to part of a low supply, and much longer steps through that ramp have ended in "timestep
* too small". Steps of 0.2 us gave the figures of 0.1 us steps at all three corners.
alter @vsup[pwl] = [ 0 0 20u $&supply ]
alter @vref_supply[pwl] = [ 0 0 20u $&supply ]
alter @vpd[pwl] = [ 0 0 20u $&supply ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vhold[pwl] = [ 0 0 20u $&supply ]
tran 0.1u 200u 140u 0.2u uic
wrdata pd_nodes_power_up.txt all
meas tran pd_supply_from_power_up avg i(vsup) from=150u to=200u
meas tran pd_input_p_from_power_up avg i(vsp) from=150u to=200u
meas tran pd_input_n_from_power_up avg i(vsn) from=150u to=200u
let supply_ua = 1e6 * (abs(pd_supply_from_power_up) + abs(pd_input_p_from_power_up) + abs(pd_input_n_from_power_up))
echo "supply_ua = $&supply_ua"
.endc
.end
