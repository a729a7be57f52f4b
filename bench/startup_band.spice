hohta startup in the band: power-up 2 C (the parameter below) under this corner's own set point, both ranges, code 16
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 range=0 ramp=10u below=2

vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref_src 0 dc {vref} pwl(0 0 {ramp} {vref})
vrange range_src 0 dc {range*vdd} pwl(0 0 {ramp} {range*vdd})
vtrim4 trim4_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

* how far under the set point the die powers up, readable from the control block
vbelow offset 0 {below}
rbelow offset 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) i(vdd) v(offset)

* this corner's set points, the die 2 C under each, and the rising sweeps that
* check its state, all before the transients, since a dc sweep that follows a
* transient in the same run flipped 0.15 C late
foreach threshold 85 125
  let value = $threshold - 35
  set first = "$&value"
  let value = $threshold + 25
  set last = "$&value"
  set sweep_name = band_up_$threshold
  source bench/set_point.ngs
  let value = $setpoint - v(offset)[0]
  set die = "$&value"
  let value = $setpoint - v(offset)[0] - 12
  set below = "$&value"
  echo "band $threshold: set point $setpoint C, power-up at $die C"
  * 0.05 C steps, since a coarser step inside the band can change branch, and
  * half a step past the die, so that rounding keeps the die's own point
  let value = $setpoint - v(offset)[0] + 0.025
  set last = "$&value"
  dc temp $below $last 0.05
  wrdata band_dc_$threshold v(alarm) i(vdd)
  if $threshold = 85
    set die85 = "$die"
    let value = v(vdd)[0]
    set vsupply = "$&value"
    alter vrange = $vsupply
  else
    set die125 = "$die"
  end
end

alter vrange = 0
option temp=$die85
tran 20n 110u 0 0.1u uic
wrdata band_85 v(alarm) v(vdd)
alter @vrange[pwl] = [ 0 0 10u $vsupply ]
option temp=$die125
tran 20n 110u 0 0.1u uic
wrdata band_125 v(alarm) v(vdd)
.endc
.end
