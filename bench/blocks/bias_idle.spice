* hohta_bias supply current, timer running and idle
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xbias vdd vss vbp vbr rdy hohta_bias
crdy rdy vss 10f

* wiring on vbp, no unit loads so that i(vdd) is the block alone
cvbp vbp vss 0.1p

.control
set num_threads=1
save v(rdy) i(vdd)
foreach t -40 27 140
  option temp=$t
  tran 10n 80u
  echo "temp = $t"
  meas tran t_rdy when v(rdy)=0.5 rise=1
  meas tran i_timing avg i(vdd) from=15u to=20u
  meas tran i_idle avg i(vdd) from=70u to=80u
  let timing_na = -i_timing / 1n
  let idle_na = -i_idle / 1n
  let rdy_us = t_rdy / 1u
  echo "rdy_us = $&rdy_us"
  echo "timing_na = $&timing_na"
  echo "idle_na = $&idle_na"
  destroy all
end
.endc
.end
