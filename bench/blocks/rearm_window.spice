* hohta_rearm window length, out held high with vbe below vset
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
vclr vclrs 0 {vtap+vhys}
rclr vclrs vclr 150k
cclr vclr 0 1p

vrdy rdys 0 {vdd}
rrdy rdys rdy 1k
vrange ranges 0 pwl(0 0 20u 0 20.001u {vdd})
rrange ranges range 1k
vtrim4 t4s 0 0
vtrim3 t3s 0 {vdd}
vtrim2 t2s 0 0
vtrim1 t1s 0 {vdd}
vtrim0 t0s 0 pwl(0 0 60u 0 60.001u {vdd} 100u {vdd} 100.001u 0)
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
save v(vdd) v(xdut.clr) v(xrearm.tc)

foreach bias 250n 175n 325n
  alterparam ibias=$bias
  reset
  tran 20n 140u
  let half = v(vdd)[0] / 2
  meas tran window_range trig at=20u targ v(xdut.clr) val=$&half rise=1 td=20u
  meas tran window_trim_rise trig at=60u targ v(xdut.clr) val=$&half rise=1 td=60u
  meas tran window_trim_fall trig at=100u targ v(xdut.clr) val=$&half rise=1 td=100u
  meas tran tc_min_range min v(xrearm.tc) from=20u to=21u
  echo "ibias = $bias"
  print window_range window_trim_rise window_trim_fall tc_min_range
end
.endc
.end
