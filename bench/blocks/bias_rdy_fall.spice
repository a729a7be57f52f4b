* hohta_bias: delay from a sudden drop of the bias current below half to the
* fall of RDY (the block must pull RDY low within 0.5 us)
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xbias vdd vss vbp rdy hohta_bias
crdy rdy vss 10f

* thirty unit gates on vbp, the first one measured
xload1 mon vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmon mon vss 0
xload2 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload7 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload8 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload9 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload10 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload11 vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* a step of current pushed into vbp at 60 us, 10 ns edge, takes every copy
* well below half of its current
iinject vdd vbp pwl(0 0 60u 0 60.01u 0.6u)

.control
set num_threads=1
save v(vdd) v(rdy) i(vmon)
foreach t -40 27 140
  option temp=$t
  tran 2n 64u
  echo "temp = $t"
  meas tran i_normal avg i(vmon) from=50u to=60u
  let i_half = i_normal / 2
  meas tran t_half when i(vmon)=$&i_half fall=1 from=60u
  meas tran vdd_end find v(vdd) at=50u
  let v_half = vdd_end / 2
  meas tran t_fall when v(rdy)=$&v_half fall=1 from=60u
  let delay_us = (t_fall - t_half) * 1e6
  echo "rdy_fall_after_half_current_us = $&delay_us"
  meas tran t_rise when v(rdy)=$&v_half rise=1 from=t_fall
  let low_ns = (t_rise - t_fall) * 1e9
  echo "rdy_low_ns = $&low_ns"
  destroy all
end
.endc
.end
