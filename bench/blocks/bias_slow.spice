* hohta_bias start-up on a 1 ms supply ramp
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 1m {vdd})
vss vss 0 0
xbias vdd vss vbp vbr rdy hohta_bias
crdy rdy vss 10f

* thirty unit gates on vbp, the first one measured through vmon
.include bench/blocks/bias_load.inc

.control
set num_threads=1
save v(vdd) v(rdy) i(vmon)
foreach t -40 27 140
  option temp=$t
  tran 100n 1.1m
  echo "temp = $t"
  meas tran i_final avg i(vmon) from=1.05m to=1.1m
  let i_half = i_final / 2
  meas tran t_half when i(vmon)=$&i_half rise=1
  meas tran vdd_half find v(vdd) at=t_half
  meas tran t_low when v(vdd)=0.2
  let ratio = v(rdy) / max(v(vdd), 0.1)
  meas tran t_rdy when ratio=0.5 rise=1 from=t_low
  meas tran vdd_rdy find v(vdd) at=t_rdy
  let t_rdy2 = 0
  meas tran t_rdy2 when ratio=0.5 rise=2 from=t_low
  let deviation = abs(i(vmon) / i_final - 1)
  meas tran t_settle when deviation=0.05 cross=last
  meas tran vdd_settle find v(vdd) at=t_settle
  let rdy_after_half_current_us = (t_rdy - t_half) / 1u
  let rdy_extra_edges = t_rdy2 gt 0
  echo "vdd_at_half_current = $&vdd_half"
  echo "vdd_at_rdy = $&vdd_rdy"
  echo "rdy_after_half_current_us = $&rdy_after_half_current_us"
  echo "vdd_at_settle = $&vdd_settle"
  echo "rdy_extra_edges = $&rdy_extra_edges"
  destroy all
end
.endc
.end
