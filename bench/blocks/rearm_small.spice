* hohta_comp and hohta_rearm re-arm with 0.6 mV of overdrive: a range or trim edge must clear the alarm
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

* out high from below the band, then vbe sits 0.6 mV above vset, twice
vbe vbes 0 pwl(0 {vtap-20m} 10u {vtap-20m} 20u {vtap+0.6m} 100u {vtap+0.6m} 110u {vtap-20m} 120u {vtap-20m}
+ 130u {vtap+0.6m})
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
vrange ranges 0 pwl(0 0 40u 0 40.001u {vdd})
rrange ranges range 1k
vtrim4 t4s 0 0
vtrim3 t3s 0 {vdd}
vtrim2 t2s 0 pwl(0 {vdd} 160u {vdd} 160.001u 0)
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

tran 20n 240u
let half = v(vdd)[0] / 2
meas tran out_before_range find v(out) at=39u
meas tran t_clear_range trig at=40u targ v(out) val=$&half fall=1 td=39u
meas tran out_max_after_range max v(out) from=70u to=100u
meas tran out_before_trim find v(out) at=159u
meas tran t_clear_trim trig at=160u targ v(out) val=$&half fall=1 td=159u
meas tran out_max_after_trim max v(out) from=190u to=240u
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let out_rises = mean(now_high gt was_high) * last
let out_falls = mean(now_high lt was_high) * last
print out_before_range t_clear_range out_max_after_range
print out_before_trim t_clear_trim out_max_after_trim
print out_rises out_falls
.endc
.end
