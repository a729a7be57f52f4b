hohta_schmitt alone: thresholds, RDY gating and static current
.lib sky130.lib.spice tt
.include build/netlist/hohta_schmitt.spice
.temp 27
.param vdd=1.8

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 100u {vdd} 200u 0)
vrdy rdy 0 pwl(0 {vdd} 200u {vdd} 201u 0 300u 0)
xbuffer vdd 0 in rdy alarm hohta_schmitt
xloadn nload alarm 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp nload alarm vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire alarm 0 20f

.control
set num_threads=1
tran 50n 300u
meas tran rise_v find v(in) when v(alarm)=0.9 rise=1
meas tran fall_v find v(in) when v(alarm)=0.9 fall=1
meas tran alarm_max_rdy_low max v(alarm) from=202u to=300u
meas tran idd_static_na avg i(vdd) from=250u to=300u
let idd_na = -idd_static_na*1e9
echo "rise_threshold_v = $&rise_v"
echo "fall_threshold_v = $&fall_v"
echo "alarm_with_rdy_low_v = $&alarm_max_rdy_low"
echo "static_current_na = $&idd_na"
.endc
.end
