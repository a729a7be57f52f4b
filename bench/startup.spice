hohta startup: 10 us ramp of VDD and VREF at the die temperature, both ranges, code 16
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 range=0 ramp=10u

* inputs that sit high rise with the supply; dc values serve the sweep
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref_src 0 dc {vref} pwl(0 0 {ramp} {vref})
vrange range_src 0 dc {range*vdd} pwl(0 0 {ramp} {range*vdd})
vtrim4 trim4_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) i(vdd)

* the state that die temperature and range set: a 1 C sweep that carries its
* state up to the die temperature, from under the band or from the die itself;
* both sweeps come before the transients, since a dc sweep that follows a
* transient in the same run flipped 0.15 C late
let value = 55
if $temp - 1 lt value
  let value = $temp - 1
end
set first = "$&value"
dc temp $first $temp 1
wrdata startup_dc_85 v(alarm) i(vdd)
let value = v(vdd)[0]
set vsupply = "$&value"
let value = 95
if $temp - 1 lt value
  let value = $temp - 1
end
set first = "$&value"
alter vrange = $vsupply
dc temp $first $temp 1
wrdata startup_dc_125 v(alarm) i(vdd)

option temp=$temp
alter vrange = 0
tran 20n 110u 0 0.1u uic
wrdata startup_85 v(alarm) v(vdd)
alter @vrange[pwl] = [ 0 0 10u $vsupply ]
tran 20n 110u 0 0.1u uic
wrdata startup_125 v(alarm) v(vdd)
.endc
.end
