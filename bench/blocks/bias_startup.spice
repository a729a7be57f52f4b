* hohta_bias start-up, supply dip and loop collapse
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

* supply: 10 us ramp, dip to 1.1 V at 60 us
vdd vdd 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.1 63u 1.1 64u {vdd})
vss vss 0 0

xbias vdd vss vbp vbr rdy hohta_bias
crdy rdy vss 10f

* thirty unit gates on vbp, the first one measured through vmon
.include bench/blocks/bias_load.inc

* loop collapse: vbp held at vdd from 100 us to 102 us
skill vbp vdd kill vss switch
.model switch sw vt=0.5 vh=0.1 ron=1k roff=1e13
vkill kill vss pwl(0 0 100u 0 100.01u 1 102u 1 102.01u 0)

.control
set num_threads=1
save v(vdd) v(rdy) i(vmon)
foreach t -40 27 140
  option temp=$t
  tran 10n 140u
  echo "temp = $t"
  meas tran vdd_end find v(vdd) at=50u
  let half = vdd_end / 2

  meas tran i_final avg i(vmon) from=50u to=60u
  let deviation = abs(i(vmon) / i_final - 1)
  meas tran t_settle when deviation=0.05 cross=last from=0 to=59u
  meas tran t_rdy when v(rdy)=$&half rise=1
  let t_rdy2 = 0
  meas tran t_rdy2 when v(rdy)=$&half rise=2 to=60u
  meas tran rdy_ramp_max max v(rdy) from=0 to=10u
  let settle_us = (t_settle - 10u) / 1u
  let rdy_after_ramp_us = (t_rdy - 10u) / 1u
  let rdy_after_settle_us = (t_rdy - t_settle) / 1u
  let rdy_extra_edges = t_rdy2 gt 0
  let i_final_na = i_final / 1n
  echo "i_final_na = $&i_final_na"
  echo "settle_after_ramp_us = $&settle_us"
  echo "rdy_max_during_ramp = $&rdy_ramp_max"
  echo "rdy_after_ramp_us = $&rdy_after_ramp_us"
  echo "rdy_after_settle_us = $&rdy_after_settle_us"
  echo "rdy_extra_edges = $&rdy_extra_edges"

  meas tran i_dip_min min i(vmon) from=60u to=70u
  meas tran rdy_dip_min min v(rdy) from=60u to=70u
  let ratio = v(rdy) / max(v(vdd), 0.1)
  let t_dip_fall = 0
  let t_dip_rise = 0
  meas tran t_dip_fall when ratio=0.5 fall=1 from=60u to=99u
  meas tran t_dip_rise when ratio=0.5 rise=1 from=60u to=99u
  let dip_current_ratio = i_dip_min / i_final
  let dip_rdy_fall_us = (t_dip_fall - 60u) / 1u
  let dip_rdy_return_us = (t_dip_rise - 64u) / 1u
  echo "dip_current_ratio = $&dip_current_ratio"
  echo "dip_rdy_min = $&rdy_dip_min"
  if t_dip_fall gt 0
    echo "dip_rdy_fall_us = $&dip_rdy_fall_us"
    echo "dip_rdy_return_us = $&dip_rdy_return_us"
  end

  meas tran t_kill_fall when v(rdy)=$&half fall=1 from=100u
  meas tran t_kill_rise when v(rdy)=$&half rise=1 from=102u
  let kill_rdy_fall_ns = (t_kill_fall - 100u) / 1n
  let kill_rdy_return_us = (t_kill_rise - 102u) / 1u
  echo "kill_rdy_fall_ns = $&kill_rdy_fall_ns"
  echo "kill_rdy_return_us = $&kill_rdy_return_us"
  destroy all
end
.endc
.end
