hohta func: trip points and hysteresis at mid code, both ranges, dc temperature sweeps
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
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
  reset
  let low = $threshold - 35
  let high = $threshold + 25
  set low = "$&low"
  set high = "$&high"

  * 1 C sweeps from outside the band locate both edges by counting states
  dc temp $low $high 1
  let half = v(vdd)[0] / 2
  set half = "$&half"
  let below_set = $low + mean(v(alarm) lt $half) * length(v(alarm))
  set below_set = "$&below_set"
  alterparam state=1
  reset
  dc temp $high $low -1
  let below_clear = $high - mean(v(alarm) gt $half) * length(v(alarm))
  set below_clear = "$&below_clear"
  echo "coarse: set below $below_set, clear below $below_clear"

  * fine sweeps over 4 C about each edge, on the branch that the coarse sweeps found:
  * the nodeset holds a start inside the band on it, and the measurement checks it
  let up_first = $below_set - 3
  let up_last = $below_set + 1
  let down_first = $below_clear + 3
  let down_last = $below_clear - 1
  set up_first = "$&up_first"
  set up_last = "$&up_last"
  set down_first = "$&down_first"
  set down_last = "$&down_last"
  alterparam state=0
  reset
  dc temp $up_first $up_last 0.05
  wrdata func_up_$threshold v(alarm)
  alterparam state=1
  reset
  dc temp $down_first $down_last -0.05
  wrdata func_down_$threshold v(alarm)
  alterparam state=0
end
.endc
.end
