* hohta_comp hysteresis, slow vbe triangle through both taps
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

* 60 mV/ms, slow next to the decision time
vbe vbes 0 pwl(0 {vtap+30m} 50u {vtap+30m} 1.05m {vtap-30m} 1.1m {vtap-30m} 2.1m {vtap+30m})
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
save v(out) v(vbe) v(vdd) v(vset) v(vclr)

tran 50n 2.1m
let half = v(vdd)[0] / 2
meas tran vbe_trip find v(vbe) when v(out)=$&half rise=1
meas tran vset_trip find v(vset) when v(out)=$&half rise=1
meas tran vbe_release find v(vbe) when v(out)=$&half fall=1
meas tran vclr_release find v(vclr) when v(out)=$&half fall=1
let trip_minus_vset_85 = vbe_trip - vset_trip
let release_minus_vclr_85 = vbe_release - vclr_release
let hysteresis_85 = vbe_release - vbe_trip
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let edges_85 = mean(now_high ne was_high) * last
print trip_minus_vset_85 release_minus_vclr_85 hysteresis_85 edges_85

alterparam vtap=0.49
reset
tran 50n 2.1m
let half = v(vdd)[0] / 2
meas tran vbe_trip find v(vbe) when v(out)=$&half rise=1
meas tran vset_trip find v(vset) when v(out)=$&half rise=1
meas tran vbe_release find v(vbe) when v(out)=$&half fall=1
meas tran vclr_release find v(vclr) when v(out)=$&half fall=1
let trip_minus_vset_125 = vbe_trip - vset_trip
let release_minus_vclr_125 = vbe_release - vclr_release
let hysteresis_125 = vbe_release - vbe_trip
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let edges_125 = mean(now_high ne was_high) * last
print trip_minus_vset_125 release_minus_vclr_125 hysteresis_125 edges_125
.endc
.end
