* hohta_comp decision time, 2 mV overdrive each way
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vtap=0.57
.param vhys=12.4m
.param ibias=250n
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice

vdd vdd 0 {vdd}
* bias diode on its own supply, so i(vdd) is the block alone
vbias vddb 0 {vdd}
xbias vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 {ibias}

* trip: from above the band to vset+2m, then a 10 ns step to vset-2m
* release: from below the band to vclr-2m, then a 10 ns step to vclr+2m
vbe vbes 0 pwl(0 {vtap+30m} 10u {vtap+30m} 20u {vtap+2m} 40u {vtap+2m} 40.01u {vtap-2m}
+ 60u {vtap-2m} 65u {vtap-30m} 75u {vtap-30m} 85u {vtap+vhys-2m} 105u {vtap+vhys-2m} 105.01u {vtap+vhys+2m})
rbe vbes vbe 26k
cbe vbe 0 2p
vset vsets 0 {vtap}
rset vsets vset 150k
cset vset 0 1p
vclr vclrs 0 {vtap+vhys}
rclr vclrs vclr 150k
cclr vclr 0 1p

vrdy rdys 0 {vdd}
rrdy rdys rdy 1k
vrange ranges 0 0
rrange ranges range 1k
vtrim4 t4s 0 0
vtrim3 t3s 0 {vdd}
vtrim2 t2s 0 0
vtrim1 t1s 0 {vdd}
vtrim0 t0s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
vtest tests 0 0
rtest tests test 1k

xdut vdd 0 vbp vbe vset vclr rdy arm out hohta_comp
xrearm vdd 0 vbp range t4 t3 t2 t1 t0 test arm hohta_rearm
cout out 0 10f

.control
set num_threads=1
save v(out) v(vdd)

tran 20n 125u
let half = v(vdd)[0] / 2
meas tran t_trip trig at=40u targ v(out) val=$&half rise=1
meas tran t_release trig at=105u targ v(out) val=$&half fall=1
let tdec_trip_85 = t_trip
let tdec_release_85 = t_release
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let edges_85 = mean(now_high ne was_high) * last
print tdec_trip_85 tdec_release_85 edges_85

alterparam vtap=0.49
reset
tran 20n 125u
let half = v(vdd)[0] / 2
meas tran t_trip trig at=40u targ v(out) val=$&half rise=1
meas tran t_release trig at=105u targ v(out) val=$&half fall=1
let tdec_trip_125 = t_trip
let tdec_release_125 = t_release
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let edges_125 = mean(now_high ne was_high) * last
print tdec_trip_125 tdec_release_125 edges_125
.endc
.end
