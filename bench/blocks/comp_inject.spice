* hohta_comp hysteresis gate charge, both taps at one voltage so any step on ref is injected charge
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

vbe vbes 0 {vtap-20m}
rbe vbes vbe 26k
cbe vbe 0 2p
vset vsets 0 {vtap}
rset vsets vset 150k
cset vset 0 1p
vclr vclrs 0 {vtap}
rclr vclrs vclr 150k
cclr vclr 0 1p

vrdy rdys 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd})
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
save v(xdut.ref)

* the glitch while clr and clrb cross lasts under 1 ns, hence the fine step
tran 0.1n 6u
meas tran ref_idle find v(xdut.ref) at=1.9u
meas tran ref_max_off max v(xdut.ref) from=2u to=2.5u
meas tran ref_min_off min v(xdut.ref) from=2u to=2.5u
meas tran ref_max_on max v(xdut.ref) from=4u to=4.5u
meas tran ref_min_on min v(xdut.ref) from=4u to=4.5u
meas tran ref_shared_off find v(xdut.ref) at=2.03u
meas tran ref_shared_on find v(xdut.ref) at=4.03u
let kick_set_on_peak = max(ref_max_off - ref_idle, ref_idle - ref_min_off)
let kick_clear_on_peak = max(ref_max_on - ref_idle, ref_idle - ref_min_on)
let kick_set_on_shared = ref_shared_off - ref_idle
let kick_clear_on_shared = ref_shared_on - ref_idle
print kick_set_on_peak kick_clear_on_peak kick_set_on_shared kick_clear_on_shared
.endc
.end
