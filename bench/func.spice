hohta func: trip points and hysteresis at mid code, both ranges, dc temperature sweeps confirmed by transient probes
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
* a probe moves the first point of this pwl so that its operating point has one
* state only, then VREF comes back over 4 us; a dc value here would take the
* place of that point in the operating point
vref vref_src 0 pwl(0 {vref} 1u {vref} 5u {vref})
vrange range_src 0 {range*vdd}
vtrim4 trim4_src 0 {vdd}
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

* MC_MM_SWITCH is 1 in a mismatch sample's run: a sample serves the untrimmed
* spread rows alone, so it sweeps its two set points and nothing else
vsample sample 0 {MC_MM_SWITCH}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) i(vdd) v(vref_src)

* every sweep runs before the first transient: a dc sweep that follows a
* transient in the same run flipped 0.15 C late at tt
* vectors belong to the plot they are made in, so levels are kept as variables;
* func_run tells the post which kind of run this is
let value = @vsample[dc]
set sample = "$&value"
echo "sample $sample" > func_run
set first = 55
set last = 107
set sweep_name = func_up_85
source bench/set_point.ngs
set set85 = "$setpoint"
if $sample = 0
  set sweep_name = func_down_85
  source bench/clear_point.ngs
  set clear85 = "$clearpoint"
end
let value = v(vref_src)[0]
set vnominal = "$&value"
let value = 0.95 * v(vref_src)[0]
set vlow = "$&value"
let value = 1.05 * v(vref_src)[0]
set vhigh = "$&value"
let value = v(vdd)[0]
set vsupply = "$&value"

alter vrange = $vsupply
set first = 95
set last = 147
set sweep_name = func_up_125
source bench/set_point.ngs
set set125 = "$setpoint"
if $sample = 0
  set sweep_name = func_down_125
  source bench/clear_point.ngs
  set clear125 = "$clearpoint"
  echo "func: set points $set85 and $set125 C, clear points $clear85 and $clear125 C"
end

* each trip confirmed by a pair of transient probes 0.1 C either side, each
* from the state that the sweep held there, reached through VREF 5% off
if $sample = 0
foreach threshold 85 125
  if $threshold = 85
    alter vrange = 0
    set setpoint = "$set85"
    set clearpoint = "$clear85"
  else
    alter vrange = $vsupply
    set setpoint = "$set125"
    set clearpoint = "$clear125"
  end

  let value = $setpoint - 0.1
  set probe_temp = "$&value"
  alter @vref[pwl] = [ 0 $vlow 1u $vlow 5u $vnominal ]
  option temp=$probe_temp
  tran 0.1u 35u 0 0.2u
  wrdata probe_set_under_$threshold v(alarm) v(vref_src)

  let value = $setpoint + 0.1
  set probe_temp = "$&value"
  alter @vref[pwl] = [ 0 $vlow 1u $vlow 5u $vnominal ]
  option temp=$probe_temp
  tran 0.1u 35u 0 0.2u
  wrdata probe_set_over_$threshold v(alarm) v(vref_src)

  let value = $clearpoint + 0.1
  set probe_temp = "$&value"
  alter @vref[pwl] = [ 0 $vhigh 1u $vhigh 5u $vnominal ]
  option temp=$probe_temp
  tran 0.1u 35u 0 0.2u
  wrdata probe_clear_over_$threshold v(alarm) v(vref_src)

  let value = $clearpoint - 0.1
  set probe_temp = "$&value"
  alter @vref[pwl] = [ 0 $vhigh 1u $vhigh 5u $vnominal ]
  option temp=$probe_temp
  tran 0.1u 35u 0 0.2u
  wrdata probe_clear_under_$threshold v(alarm) v(vref_src)
end
end
.endc
.end
