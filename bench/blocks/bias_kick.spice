* hohta_bias vbp against ten user drains switching together
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xbias vdd vss vbp vbr rdy hohta_bias
crdy rdy vss 10f

* one steady unit load measured, ten with their drains stepped between vss and vdd, nineteen steady
* the current is read 20 ns after each step, past the charge through cgd of the measured load
xload1 mon vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmon mon vss 0
xswitch2 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch3 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch4 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch5 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch6 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch7 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch8 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch9 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch10 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch11 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vkick kick vss pulse(0 {vdd} 60u 1n 1n 5u 10u)
xload12 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload13 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload14 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload15 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload16 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload17 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload18 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload19 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload20 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload21 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload22 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload23 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload24 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload25 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload26 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload27 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload28 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload29 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload30 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vbp) i(vmon)
foreach t -40 27 140
  option temp=$t
  tran 1n 80u
  echo "temp = $t"
  meas tran i_ref avg i(vmon) from=55u to=60u
  meas tran vbp_ref avg v(vbp) from=55u to=60u
  meas tran vbp_max max v(vbp) from=59u to=80u
  meas tran vbp_min min v(vbp) from=59u to=80u
  meas tran i_low min i(vmon) from=60.02u to=64.9u
  meas tran i_high max i(vmon) from=65.02u to=70u
  let vbp_step_mv = max(vbp_max - vbp_ref, vbp_ref - vbp_min) / 1m
  let dip_after_rise = 1 - i_low / i_ref
  let bump_after_fall = i_high / i_ref - 1
  let deviation = abs(i(vmon) / i_ref - 1)
  meas tran t_back when deviation=0.01 fall=last from=60u to=64.9u
  let recovery_us = (t_back - 60u) / 1u
  echo "vbp_step_mv = $&vbp_step_mv"
  echo "dip_after_rise = $&dip_after_rise"
  echo "bump_after_fall = $&bump_after_fall"
  echo "recovery_us = $&recovery_us"
  destroy all
end
.endc
.end
