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
  let low = $threshold - 35
  let high = $threshold + 25
  set low = "$&low"
  set high = "$&high"

  * 1 C sweeps from outside the band bracket both edges: past the last low point
  * on the way up, and past the last high point on the way down
  dc temp $low $high 1
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let past_set = $low + vecmax((v(alarm) lt half) * index) + 1
  set past_set = "$&past_set"
  alterparam state=1
  reset
  dc temp $high $low -1
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let past_clear = $high - vecmax((v(alarm) gt half) * index) - 1
  set past_clear = "$&past_clear"
  echo "coarse: set below $past_set, clear above $past_clear"

  * 0.05 C sweeps from 1 C beyond both brackets, each starting outside the band;
  * a coarse point inside the band can land on the other branch and close a
  * bracket early, so the window is widened evenly to span at least 10 C
  let gap = $past_set - $past_clear
  let pad = 1
  if gap < 8
    let pad = 1 + (8 - gap) / 2
  end
  let first = $past_clear - pad
  let last = $past_set + pad
  set first = "$&first"
  set last = "$&last"
  alterparam state=0
  reset
  dc temp $first $last 0.05
  wrdata func_up_$threshold v(alarm)
  alterparam state=1
  reset
  dc temp $last $first -0.05
  wrdata func_down_$threshold v(alarm)
end
.endc
.end
