* hohta_comp first stage headroom, both inputs swept together with rdy low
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

vcm vcm 0 0.57
vbe vbes vcm 0
rbe vbes vbe 26k
cbe vbe 0 2p
vset vsets vcm 0
rset vsets vset 150k
cset vset 0 1p
vclr vclrs 0 {vtap+vhys}
rclr vclrs vclr 150k
cclr vclr 0 1p

vrdy rdys 0 0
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
save v(xdut.cs) v(xdut.da) v(vdd) @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]

dc vcm 0.4 0.85 0.01
let itail = 4 * @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_margin = v(vdd) - v(xdut.cs) - @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_margin = v(xdut.cs) - v(xdut.da) - @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas dc itail_045 find itail at=0.45
meas dc itail_057 find itail at=0.57
meas dc itail_080 find itail at=0.8
meas dc tail_vdsat find @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=0.57
meas dc tail_margin_057 find tail_margin at=0.57
meas dc tail_margin_080 find tail_margin at=0.8
meas dc pair_margin_045 find pair_margin at=0.45
let tail_ratio_080 = itail_080 / itail_045
print itail_045 itail_057 itail_080 tail_ratio_080
print tail_vdsat tail_margin_057 tail_margin_080 pair_margin_045
.endc
.end
