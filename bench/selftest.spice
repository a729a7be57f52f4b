hohta self-test under the set point: the re-arm after TEST releases a die 2 C and 0.5 C under its own set point, both ranges
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 range=0 vstart=1.2

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the starting state is reached from outside the band: VREF holds the taps
* 40 mV under VBE through start-up, then returns to 1.2 V
vref vref_src 0 dc {vref} pwl(0 0 10u {vstart} 60u {vstart} 70u {vref})

erange range_src 0 vdd 0 {range}
etrim4 trim4_src 0 vdd 0 1
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0

* TEST high from 100 us to 140 us with 1 ns edges
vtest test_src 0 pwl(0 0 100u 0 100.001u {vdd} 140u {vdd} 140.001u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(test_src) v(xdut.arm) v(xdut.vbe) v(xdut.vset) v(xdut.xcomp.cs) v(vdd) v(vref_src)

foreach threshold 85 125
  if $threshold = 125
    alterparam range=1
  end
  alterparam vstart = 1.2
  alterparam state=0
  reset

  * this corner's own set point: a 2 C sweep up from outside the band, then
  * 0.05 C over the bracket; the last point on the low branch counts
  let low = $threshold - 30
  let high = $threshold + 22
  set low = "$&low"
  set high = "$&high"
  dc temp $low $high 2
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let fine_first = $low + 2 * vecmax((v(alarm) lt half) * index)
  let fine_last = fine_first + 3
  set fine_first = "$&fine_first"
  set fine_last = "$&fine_last"
  dc temp $fine_first $fine_last 0.05
  let half = v(vdd)[0] / 2
  let index = vector(length(v(alarm)))
  let value = $fine_first + 0.05 * (vecmax((v(alarm) lt half) * index) + 0.5)
  set setpoint = "$&value"
  echo "selftest $threshold: set point $setpoint C"

  * die 2 C and 0.5 C under the set point, released first
  foreach under 2 0.5
    let value = $setpoint - $under
    set die = "$&value"
    alterparam vstart = 1.2
    reset
    option temp=$die
    op
    let value = (v(xdut.vbe) - 0.040) * v(vref_src) / v(xdut.vset)
    set start = "$&value"
    alterparam vstart = $start
    reset
    option temp=$die
    tran 20n 270u 0 0.2u uic
    if $under = 2
      wrdata selftest_below_$threshold v(alarm) v(test_src) v(xdut.arm) v(xdut.xcomp.cs) v(vdd)
    else
      wrdata selftest_near_$threshold v(alarm) v(test_src) v(xdut.arm) v(xdut.xcomp.cs) v(vdd)
    end
  end
end
.endc
.end
