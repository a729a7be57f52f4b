hohta supply step: VDD stepped across the supply range with 100 ns and 1 us edges, die held inside the band
.lib sky130.lib.spice ff
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice

* vdd is the corner supply and other the far end of the range; state 0 is a die 1 C under
* the set point (alarm low), state 1 a die 1 C over the clear point after an alarm
.param vdd=1.98 other=1.62 vref=1.2 range=1 state=0 ramp=10u
.temp 124.2

* set and clear points from dc temperature sweeps of the whole circuit at code 16
* (range 0, range 1): ff 1.98 V 85.4/78.9 and 125.2/118.7 C, ss 1.62 V 84.6/78.1 and
* 124.2/117.8 C

* steps with 100 ns edges at 60 and 80 us, with 1 us edges at 100 and 121 us
.param fast=100n slow=1u
vdd vdd 0 pwl(0 {state*vdd} {ramp} {vdd}
+ 60u {vdd} {60u+fast} {other} 80u {other} {80u+fast} {vdd}
+ 100u {vdd} {100u+slow} {other} 121u {other} {121u+slow} {vdd})
vref vref_src 0 pwl(0 {state*vref} {ramp} {vref})

* logic inputs follow the supply
erange range_src 0 vdd 0 {range}
etrim4 trim4_src 0 vdd 0 1
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
save v(vdd) v(alarm) v(xdut.vbe) v(xdut.xcomp.ref) v(xdut.rdy)

* the die cannot be heated during a transient, so the alarm case (state 1) starts from
* the powered operating point that the harness nodesets put on the alarm branch
tran 10n 145u 0 50n

let margin = v(xdut.vbe) - v(xdut.xcomp.ref)
let vbe = v(xdut.vbe)
let ref = v(xdut.xcomp.ref)
* rdy_rise has no value in the alarm case, where RDY is high from the start
meas tran rdy_rise when v(xdut.rdy)=0.9 rise=1
meas tran margin_settled avg margin from=50u to=59u
meas tran vbe_settled avg vbe from=50u to=59u
meas tran ref_settled avg ref from=50u to=59u
meas tran alarm_before avg v(alarm) from=50u to=59u

meas tran fast_high max margin from=60u to=100u
meas tran fast_low min margin from=60u to=100u
meas tran slow_high max margin from=100u to=145u
meas tran slow_low min margin from=100u to=145u
meas tran vbe_high max vbe from=60u to=145u
meas tran vbe_low min vbe from=60u to=145u
meas tran ref_high max ref from=60u to=145u
meas tran ref_low min ref from=60u to=145u

* dc shift once the first edge has died away
meas tran margin_other avg margin from=75u to=80u
meas tran alarm_high max v(alarm) from=60u to=145u
meas tran alarm_low min v(alarm) from=60u to=145u

let fast_down = (fast_low - margin_settled) * 1e3
let fast_up = (fast_high - margin_settled) * 1e3
let slow_down = (slow_low - margin_settled) * 1e3
let slow_up = (slow_high - margin_settled) * 1e3
let dc_shift = (margin_other - margin_settled) * 1e3
let vbe_down = (vbe_low - vbe_settled) * 1e3
let vbe_up = (vbe_high - vbe_settled) * 1e3
let ref_down = (ref_low - ref_settled) * 1e3
let ref_up = (ref_high - ref_settled) * 1e3
echo "margin_v = $&margin_settled"
echo "excursion_100ns_mv = $&fast_down $&fast_up"
echo "excursion_1us_mv = $&slow_down $&slow_up"
echo "dc_shift_mv = $&dc_shift"
echo "vbe_mv = $&vbe_down $&vbe_up"
echo "ref_mv = $&ref_down $&ref_up"
echo "alarm_before = $&alarm_before"
echo "alarm_during = $&alarm_low $&alarm_high"
.endc
.end
