hohta supply steps: VDD stepped between 1.62 and 1.98 V on a die 1 C and 0.5 C inside either trip point, both ranges
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 range=0 fast=100n slow=1u

* the corner's supply, then 1.62, 1.98, 1.62, 1.98 and back, held 30 us each,
* first with fast edges and then with slow ones
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd}
+ 100u {vdd} {100u+fast} 1.62 130u 1.62 {130u+fast} 1.98 160u 1.98 {160u+fast} 1.62
+ 190u 1.62 {190u+fast} 1.98 220u 1.98 {220u+fast} {vdd}
+ 250u {vdd} {250u+slow} 1.62 280u 1.62 {280u+slow} 1.98 310u 1.98 {310u+slow} 1.62
+ 340u 1.62 {340u+slow} 1.98 370u 1.98 {370u+slow} {vdd})

* the starting state is reached from outside the band: VREF holds the taps
* 40 mV away from VBE through start-up, then returns to 1.2 V; each case alters
* this pwl, and the dc value serves the sweeps and operating points
vref vref_src 0 dc {vref} pwl(0 0 10u {vref} 60u {vref} 70u {vref})

* logic inputs follow the supply, as a microcontroller's would
erange range_src 0 vdd 0 {range}
etrim4 trim4_src 0 vdd 0 1
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

* marks the steps for the edge count
vwindow window 0 pwl(0 0 99u 0 99.01u 1 400u 1)
rwindow window 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) i(vdd) v(window) v(xdut.vbe) v(xdut.vset) v(vref_src)

* the set and clear points of both ranges come first: a dc sweep that follows
* a transient in the same run flipped 0.15 C late at tt
set first = 55
set last = 107
set sweep_name = supply_up_85
source bench/set_point.ngs
set sweep_name = supply_down_85
source bench/clear_point.ngs
set clear85 = "$clearpoint"
set set85 = "$setpoint"
alter @erange[gain] = 1
set first = 95
set last = 147
set sweep_name = supply_up_125
source bench/set_point.ngs
set sweep_name = supply_down_125
source bench/clear_point.ngs
set clear125 = "$clearpoint"
set set125 = "$setpoint"
echo "supply: set points $set85 and $set125 C, clear points $clear85 and $clear125 C"

foreach threshold 85 125
  if $threshold = 85
    alter @erange[gain] = 0
    set setpoint = "$set85"
    set clearpoint = "$clear85"
  else
    alter @erange[gain] = 1
    set setpoint = "$set125"
    set clearpoint = "$clear125"
  end

  * die 1 C and then 0.5 C inside each trip point
  foreach margin 1 0.5
    set name = "supply_$threshold"
    if $margin = 0.5
      set name = "supply_inner_$threshold"
    end

    * under the set point, released first
    let value = $setpoint - $margin
    set die = "$&value"
    option temp=$die
    op
    let vstart = (v(xdut.vbe) - 0.040) * v(vref_src) / v(xdut.vset)
    let vnominal = v(vref_src)
    alter @vref[pwl] = [ 0 0 10u $&vstart 60u $&vstart 70u $&vnominal ]
    tran 20n 400u 0 0.5u uic
    wrdata set_$name v(alarm) v(window)

    * over the clear point, in alarm first
    let value = $clearpoint + $margin
    set die = "$&value"
    option temp=$die
    op
    let vstart = (v(xdut.vbe) + 0.040) * v(vref_src) / v(xdut.vset)
    let vnominal = v(vref_src)
    alter @vref[pwl] = [ 0 0 10u $&vstart 60u $&vstart 70u $&vnominal ]
    tran 20n 400u 0 0.5u uic
    wrdata clear_$name v(alarm) v(window)
  end
end
.endc
.end
