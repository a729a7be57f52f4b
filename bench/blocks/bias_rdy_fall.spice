* hohta_bias: delay from a sudden drop of the bias current below half to the
* fall of RDY (the block must pull RDY low within 0.5 us)
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xbias vdd vss vbp vbr rdy hohta_bias
crdy rdy vss 10f

* thirty unit gates on vbp, the first one measured through vmon
.include bench/blocks/bias_load.inc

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
