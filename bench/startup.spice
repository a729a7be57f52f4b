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
save v(alarm) v(vdd)

* the state that die temperature and range set: a 2 C rising sweep from below the band
* (or from above the set point) that ends on the die temperature
let first = $temp - 40
let step = 2
if first lt -41
  let first = $temp - 1
  let step = 1
end
set first = "$&first"
set step = "$&step"

foreach threshold 85 125
  if $threshold = 125
    alterparam range=1
  end
  reset
  dc temp $first $temp $step
  wrdata startup_dc_$threshold v(alarm)
  option temp=$temp
  tran 20n 110u 0 0.1u uic
  wrdata startup_$threshold v(alarm) v(vdd)
end
.endc
.end
