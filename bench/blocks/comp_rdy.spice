* hohta_comp rdy low forces the set gate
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

* two vbe triangles, the first with rdy low, then out high inside the band when rdy falls
vbe vbes 0 pwl(0 {vtap+30m} 50u {vtap+30m} 550u {vtap-30m} 600u {vtap-30m} 1.1m {vtap+30m}
+ 1.2m {vtap+30m} 1.7m {vtap-30m} 1.75m {vtap-30m} 2.25m {vtap+30m}
+ 2.3m {vtap-20m} 2.35m {vtap+6m})
rbe vbes vbe 26k
cbe vbe 0 2p
vset vsets 0 {vtap}
rset vsets vset 150k
cset vset 0 1p
vclr vclrs 0 {vtap+vhys}
rclr vclrs vclr 150k
cclr vclr 0 1p

vrdy rdys 0 pwl(0 0 1.15m 0 1.150001m {vdd} 2.4m {vdd} 2.400001m 0)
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
save v(out) v(vdd) v(vbe) v(vset) v(vclr)

tran 50n 2.5m
let half = v(vdd)[0] / 2
meas tran vbe_release_low find v(vbe) when v(out)=$&half fall=1
meas tran vset_release_low find v(vset) when v(out)=$&half fall=1
meas tran vbe_release_high find v(vbe) when v(out)=$&half fall=2
meas tran vclr_release_high find v(vclr) when v(out)=$&half fall=2
meas tran out_before_rdy find v(out) at=2.39m
meas tran t_clear_rdy trig at=2.4m targ v(out) val=$&half fall=1 td=2.39m
let rdy_low_release_minus_vset = vbe_release_low - vset_release_low
let rdy_high_release_minus_vclr = vbe_release_high - vclr_release_high
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let out_rises = mean(now_high gt was_high) * last
let out_falls = mean(now_high lt was_high) * last
print rdy_low_release_minus_vset rdy_high_release_minus_vclr
print out_before_rdy t_clear_rdy out_rises out_falls
.endc
.end
