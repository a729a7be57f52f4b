hohta_taps alone: VSET and VCLR through VDD steps with 100 ns and 1 us edges, range 1, code 16
.lib sky130.lib.spice ff
.temp 140
.include build/netlist/hohta_taps.spice
.param vdd=1.98 other=1.62 vref=1.2 ramp=10u fast=100n slow=1u

* steps with 100 ns edges at 60 and 80 us, with 1 us edges at 100 and 121 us
vdd vdd 0 pwl(0 0 {ramp} {vdd}
+ 60u {vdd} {60u+fast} {other} 80u {other} {80u+fast} {vdd}
+ 100u {vdd} {100u+slow} {other} 121u {other} {121u+slow} {vdd})
vref reference 0 pwl(0 0 {ramp} {vref})
rref reference vref 1k

* logic inputs follow the supply
erange range 0 vdd 0 1
vtest test 0 0
et4 t4 0 vdd 0 1
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xtaps vdd 0 vref t4 t3 t2 t1 t0 range test vset vclr hohta_taps

.control
set num_threads=1
save v(vdd) v(vset) v(vclr) v(xtaps.vq)
tran 10n 145u 0 50n uic

meas tran vset_settled avg v(vset) from=55u to=59u
meas tran vclr_settled avg v(vclr) from=55u to=59u
meas tran vset_fast_low min v(vset) from=60u to=100u
meas tran vset_fast_high max v(vset) from=60u to=100u
meas tran vset_slow_low min v(vset) from=100u to=145u
meas tran vset_slow_high max v(vset) from=100u to=145u
meas tran vclr_low min v(vclr) from=60u to=145u
meas tran vclr_high max v(vclr) from=60u to=145u
meas tran vq_settled avg v(xtaps.vq) from=55u to=59u
meas tran supply find v(vdd) at=59u

let fast_down = (vset_fast_low - vset_settled) * 1e3
let fast_up = (vset_fast_high - vset_settled) * 1e3
let slow_down = (vset_slow_low - vset_settled) * 1e3
let slow_up = (vset_slow_high - vset_settled) * 1e3
let clr_down = (vclr_low - vclr_settled) * 1e3
let clr_up = (vclr_high - vclr_settled) * 1e3
let vq_drop = (supply - vq_settled) * 1e3
echo "vset_100ns_mv = $&fast_down $&fast_up"
echo "vset_1us_mv = $&slow_down $&slow_up"
echo "vclr_mv = $&clr_down $&clr_up"
echo "vq_drop_mv = $&vq_drop"
.endc
.end
