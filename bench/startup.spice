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

* the state that die temperature and range set: a sweep that carries its state
* up to the die temperature from under the band, in 1 C steps, or in 0.05 C
* steps from 12 C under a die within 12 C under to 3 C over the threshold,
* since a 1 C step inside the band can change branch; both sweeps come before
* the transients, since a dc sweep that follows a transient in the same run
* flipped 0.15 C late
foreach threshold 85 125
  let value = $threshold - 30
  let step = 1
  if $temp - 1 lt value
    let value = $temp - 1
  end
  if $temp ge $threshold - 12
    if $temp le $threshold + 3
      let value = $temp - 12
      let step = 0.05
    end
  end
  set first = "$&value"
  set step = "$&step"
  * half a step past the die, so that rounding keeps the die's own point
  let value = $temp + step / 2
  set last = "$&value"
  if $threshold = 125
    alter vrange = $vsupply
  end
  dc temp $first $last $step
  wrdata startup_dc_$threshold v(alarm) i(vdd)
  if $threshold = 85
    let value = v(vdd)[0]
    set vsupply = "$&value"
  end
end

option temp=$temp
alter vrange = 0
tran 20n 110u 0 0.1u uic
wrdata startup_85 v(alarm) v(vdd)
alter @vrange[pwl] = [ 0 0 10u $vsupply ]
tran 20n 110u 0 0.1u uic
wrdata startup_125 v(alarm) v(vdd)
.endc
.end
