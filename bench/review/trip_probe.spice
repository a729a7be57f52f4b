hohta trip probe: rising trip at mid code in both ranges, bisected to 0.1 C with transient probes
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

* every probe solves its operating point with the taps 5% low, where only the
* released state exists, then brings VREF back over 4 us and lets the circuit decide;
* no dc sweep is run, so the simulator's mode enters only through the devices
vdd vdd 0 {vdd}
vref vref_src 0 pwl(0 {0.95*vref} 1u {0.95*vref} 5u {vref})
vrange range_src 0 {range*vdd}
vtrim4 trim4_src 0 {vdd}
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
save v(alarm) v(vdd)

foreach threshold 85 125
  if $threshold = 125
    alter vrange = vsupply
  end
  let low = $threshold - 12.8
  let high = $threshold + 12.8
  while high - low gt 0.15
    let middle = (low + high) / 2
    set probe_temp = "$&middle"
    option temp=$probe_temp
    tran 0.1u 35u 0 0.2u
    let vsupply = v(vdd)[0]
    let final = v(alarm)[length(v(alarm)) - 1]
    if final gt v(vdd)[0] / 2
      let high = middle
    else
      let low = middle
    end
  end
  let trip = (low + high) / 2
  echo "trip$threshold = $&trip"
end
.endc
.end
