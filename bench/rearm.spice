hohta rearm: a RANGE or TRIM write on a hot die remakes the decision against the new set point
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 ramp=10u write=100u

* power-up at code 16 and RANGE 0, then one write that each case sets with
* alter; dc values serve the sweeps
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref_src 0 dc {vref} pwl(0 0 {ramp} {vref})
vrange range_src 0 dc {vdd} pwl(0 0 {write} 0 {write+1n} 0)
vtrim4 trim4_src 0 dc {vdd} pwl(0 0 {ramp} {vdd} {write} {vdd} {write+1n} {vdd})
vtrim3 trim3_src 0 dc 0 pwl(0 0 {write} 0 {write+1n} 0)
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) i(vdd) v(range_src) v(trim3_src)

* both set points come before the transients, since a dc sweep that follows a
* transient in the same run flipped 0.15 C late

* RANGE 0 to 1 one degree below this corner's 125 C set point; the deck
* starts on RANGE 1
set first = 95
set last = 150
set sweep_name = rearm_up_range
source bench/set_point.ngs
let value = v(vdd)[0]
set vsupply = "$&value"
let value = $setpoint - 1
set die_range = "$&value"
echo "range write: 125 C set point $setpoint C, die at $die_range C"

* code 16 to 8 one degree below the set point of code 8, inside its band
alter vrange = 0
alter vtrim4 = 0
alter vtrim3 = $vsupply
set first = 55
set last = 120
set sweep_name = rearm_up_trim
source bench/set_point.ngs
let value = $setpoint - 1
set die_trim = "$&value"
echo "trim write: code 8 set point $setpoint C, die at $die_trim C"

alter @vrange[pwl] = [ 0 0 100u 0 100.001u $vsupply ]
option temp=$die_range
tran 20n 160u 0 0.2u uic
wrdata rearm_range v(alarm) v(range_src)

alter @vrange[pwl] = [ 0 0 100u 0 100.001u 0 ]
alter @vtrim4[pwl] = [ 0 0 10u $vsupply 100u $vsupply 100.001u 0 ]
alter @vtrim3[pwl] = [ 0 0 100u 0 100.001u $vsupply ]
option temp=$die_trim
tran 20n 160u 0 0.2u uic
wrdata rearm_trim v(alarm) v(trim3_src)
.endc
.end
