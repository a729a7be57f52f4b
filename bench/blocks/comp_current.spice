* hohta_comp supply current, out low and out high, and over a re-arm window
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vtap=0.57
.param vhys=12.4m
.param ibias=250n
.param vdiff=20m
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice

vdd vdd 0 {vdd}
* bias diode on its own supply, so i(vdd) is the block alone
vbias vddb 0 {vdd}
xbias vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 {ibias}

vbe vbes 0 {vtap+vdiff}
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
vrange ranges 0 pwl(0 0 60u 0 60.001u {vdd})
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
save v(out) i(vdd)

tran 20n 100u
meas tran i_out_low avg i(vdd) from=40u to=60u
meas tran q_rearm integ i(vdd) from=60u to=100u
let idd_out_low = -i_out_low
let idd_rearm_extra = -q_rearm / 40u - idd_out_low
print idd_out_low idd_rearm_extra

alterparam vdiff=-20m
reset
tran 20n 100u
meas tran i_out_high avg i(vdd) from=40u to=60u
let idd_out_high = -i_out_high
print idd_out_high
.endc
.end
