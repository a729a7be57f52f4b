hohta_schmitt alone: thresholds and the hold by RDY, driven through the comparator's output resistance into ALARM's load
.lib sky130.lib.spice tt
.include build/netlist/hohta_schmitt.spice
.param vdd=1.8

vdd vdd 0 {vdd}
* a slow triangle through 10 kOhm, about the comparator's output inverter
vin ins 0 pwl(0 0 100u {vdd} 200u 0)
rin ins in 10k
vrdy rdys 0 pwl(0 {vdd} 200u {vdd} 201u 0 300u 0)
rrdy rdys rdy 1k
xbuffer vdd 0 in rdy alarm hohta_schmitt
xloadn nload alarm 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp nload alarm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire alarm 0 20f

.control
set num_threads=1
save v(in) v(alarm) v(vdd)
tran 50n 300u
let half = v(vdd)[0] / 2
meas tran rise_v find v(in) when v(alarm)=$&half rise=1
meas tran fall_v find v(in) when v(alarm)=$&half fall=1
meas tran alarm_held_v max v(alarm) from=202u to=300u
let width = rise_v - fall_v
echo "hysteresis_v = $&width"
echo "held_v = $&alarm_held_v"
.endc
.end
