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
save v(alarm) v(vdd) v(offset)

foreach threshold 85 125
  if $threshold = 125
    alterparam range=1
  end
  reset
  let first = $threshold - 35
  let last = $threshold + 25
  set first = "$&first"
  set last = "$&last"

  * this corner's set point: a 2 C rising sweep from below the band brackets it, a
  * 0.1 C one over the last 2 C finds it; the last low point counts, because signoff's
  * ngspice can drop single points inside the band onto the other branch
  dc temp $first $last 2
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let past_set = $first + 2 * vecmax((v(alarm) lt half) * index) + 2
  let fine_first = past_set - 2
  set past_set = "$&past_set"
  set fine_first = "$&fine_first"
  dc temp $fine_first $past_set 0.1
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let setpoint = $fine_first + 0.1 * (vecmax((v(alarm) lt half) * index) + 1)
  let die = setpoint - v(offset)[0]
  let below = die - 30
  set die = "$&die"
  set below = "$&below"
  echo "band $threshold: set point $&setpoint C, power-up at $die C"

  dc temp $below $die 2
  wrdata band_dc_$threshold v(alarm)
  option temp=$die
  tran 20n 110u 0 0.1u uic
  wrdata band_$threshold v(alarm) v(vdd)
end
.endc
.end
