hohta func: trip points and hysteresis at mid code, both ranges, dc temperature sweeps
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 range=0

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
vrange range_src 0 {range*vdd}
vtrim4 trim4_src 0 {vdd}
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

foreach threshold 85 125
  if $threshold = 125
    alterparam range=1
  end
  alterparam state=0
  reset
  let low = $threshold - 30
  let high = $threshold + 22
  set low = "$&low"
  set high = "$&high"

  * 2 C sweeps from outside the band bracket both edges: past the last low
  * point on the way up, and past the last high point on the way down
  dc temp $low $high 2
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let past_set = $low + 2 * vecmax((v(alarm) lt half) * index) + 2
  set past_set = "$&past_set"
  alterparam state=1
  reset
  dc temp $high $low -2
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let past_clear = $high - 2 * vecmax((v(alarm) gt half) * index) - 2
  set past_clear = "$&past_clear"
  echo "coarse: set below $past_set, clear above $past_clear"

  * 0.05 C sweeps over each bracket, in the direction of the coarse sweep that
  * found it, from the coarse point that held the starting state: a point
  * inside the band can fall onto either branch, and the same point solves
  * the same way again. A coarse point on the other branch can also end the
  * bracket one step early; the fine sweep then ends on its starting state
  * and is run again 2.5 C longer
  let first = $past_set - 2
  let last = $past_set + 0.1
  set first = "$&first"
  set last = "$&last"
  alterparam state=0
  reset
  dc temp $first $last 0.05
  let final = v(alarm)[length(v(alarm)) - 1]
  if final < v(vdd)[0] / 2
    let last = $last + 2.5
    set last = "$&last"
    dc temp $first $last 0.05
  end
  wrdata func_up_$threshold v(alarm)
  let first = $past_clear + 2
  let last = $past_clear - 0.1
  set first = "$&first"
  set last = "$&last"
  alterparam state=1
  reset
  dc temp $first $last -0.05
  let final = v(alarm)[length(v(alarm)) - 1]
  if final > v(vdd)[0] / 2
    let last = $last - 2.5
    set last = "$&last"
    dc temp $first $last -0.05
  end
  wrdata func_down_$threshold v(alarm)
end
.endc
.end
