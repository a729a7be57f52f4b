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
.param vdd=1.8 vref=1.2 range=0

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the starting state is reached from outside the band: VREF holds the taps
* 40 mV under VBE through start-up, then returns to 1.2 V; each case alters
* this pwl, and the dc value serves the sweeps and operating points
vref vref_src 0 dc {vref} pwl(0 0 10u {vref} 60u {vref} 70u {vref})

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
save v(alarm) v(test_src) v(xdut.arm) v(xdut.vbe) v(xdut.vset) v(xdut.xcomp.cs) v(vdd) i(vdd) v(vref_src)

* the set and clear points of both ranges come first: a dc sweep that follows
* a transient in the same run flipped 0.15 C late at tt
set first = 55
set last = 107
set sweep_name = selftest_up_85
source bench/set_point.ngs
set set85 = "$setpoint"
alter @erange[gain] = 1
set first = 95
set last = 147
set sweep_name = selftest_up_125
source bench/set_point.ngs
set set125 = "$setpoint"
echo "selftest: set points $set85 and $set125 C"

foreach threshold 85 125
  if $threshold = 85
    alter @erange[gain] = 0
    set setpoint = "$set85"
  else
    alter @erange[gain] = 1
    set setpoint = "$set125"
  end

  * die 2 C and 0.5 C under the set point, released first
  foreach under 2 0.5
    let value = $setpoint - $under
    set die = "$&value"
    option temp=$die
    op
    let vstart = (v(xdut.vbe) - 0.040) * v(vref_src) / v(xdut.vset)
    let vnominal = v(vref_src)
    alter @vref[pwl] = [ 0 0 10u $&vstart 60u $&vstart 70u $&vnominal ]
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
