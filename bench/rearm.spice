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
.param range=0 high4=1 high3=0 range_step=0 trim_step=0

* power-up at code 16 and RANGE 0, then one write; dc values serve the sweeps
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref_src 0 dc {vref} pwl(0 0 {ramp} {vref})
vrange range_src 0 dc {range*vdd} pwl(0 0 {write} 0 {write+1n} {range_step*vdd})
vtrim4 trim4_src 0 dc {high4*vdd} pwl(0 0 {ramp} {vdd} {write} {vdd} {write+1n} {(1-trim_step)*vdd})
vtrim3 trim3_src 0 dc {high3*vdd} pwl(0 0 {write} 0 {write+1n} {trim_step*vdd})
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd) v(range_src) v(trim3_src)

* RANGE 0 to 1 one degree below this corner's 125 C set point; the set points are the
* last low point of rising sweeps, because signoff's ngspice can drop single points
* inside the band onto the other branch
alterparam range=1
reset
dc temp 95 150 1
let half = v(vdd)[0] / 2
let index = vector(length(v(alarm)))
let past_set = 95 + vecmax((v(alarm) lt half) * index) + 1
let fine_first = past_set - 2
set past_set = "$&past_set"
set fine_first = "$&fine_first"
dc temp $fine_first $past_set 0.05
let half = v(vdd)[0] / 2
let index = vector(length(v(alarm)))
let setpoint = $fine_first + 0.05 * (vecmax((v(alarm) lt half) * index) + 1)
let die = setpoint - 1
set die = "$&die"
echo "range write: 125 C set point $&setpoint C, die at $die C"
alterparam range=0
alterparam range_step=1
reset
option temp=$die
tran 20n 160u 0 0.2u uic
wrdata rearm_range v(alarm) v(range_src)

* code 16 to 8 one degree below the set point of code 8, inside its band
alterparam range_step=0
alterparam high4=0
alterparam high3=1
reset
dc temp 55 120 1
let half = v(vdd)[0] / 2
let index = vector(length(v(alarm)))
let past_set = 55 + vecmax((v(alarm) lt half) * index) + 1
let fine_first = past_set - 2
set past_set = "$&past_set"
set fine_first = "$&fine_first"
dc temp $fine_first $past_set 0.05
let half = v(vdd)[0] / 2
let index = vector(length(v(alarm)))
let setpoint = $fine_first + 0.05 * (vecmax((v(alarm) lt half) * index) + 1)
let die = setpoint - 1
set die = "$&die"
echo "trim write: code 8 set point $&setpoint C, die at $die C"
alterparam high4=1
alterparam high3=0
alterparam trim_step=1
reset
option temp=$die
tran 20n 160u 0 0.2u uic
wrdata rearm_trim v(alarm) v(trim3_src)
.endc
.end
