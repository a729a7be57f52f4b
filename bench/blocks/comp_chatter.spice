* hohta_comp chatter, taps ramp 20 mV in 1 ms through vbe with 1 mVpp 100 kHz ripple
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

vbe vbes 0 {vtap}
rbe vbes vbe 26k
cbe vbe 0 2p
* taps start 30 mV under vbe, then vset ramps up through vbe (one rise)
* and later vclr ramps down through it (one fall)
vripple ripple 0 sin(0 0.5m 100k)
vset vsets ripple pwl(0 {vtap-30m} 20u {vtap-30m} 40u {vtap-10m} 50u {vtap-10m} 1.05m {vtap+10m}
+ 1.15m {vtap+10m-vhys} 2.15m {vtap-10m-vhys})
rset vsets vset 150k
cset vset 0 1p
vclr vclrs ripple pwl(0 {vtap-30m+vhys} 20u {vtap-30m+vhys} 40u {vtap-10m+vhys} 50u {vtap-10m+vhys} 1.05m {vtap+10m+vhys}
+ 1.15m {vtap+10m} 2.15m {vtap-10m})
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

tran 50n 2.2m
let half = v(vdd)[0] / 2
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let now_high = high[1,$&last]
let was_high = high[0,$&before]
let out_rises = mean(now_high gt was_high) * last
let out_falls = mean(now_high lt was_high) * last
print out_rises out_falls
.endc
.end
