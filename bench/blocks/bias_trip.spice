* hohta_bias trip point of the current detector
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xbias vdd vss vbp vbr rdy hohta_bias
crdy rdy vss 10f

* thirty unit gates on vbp, the first one measured through vmon
.include bench/blocks/bias_load.inc

* current pushed into vbp from 60 us on starves every copy slowly
iinject vdd vbp pwl(0 0 60u 0 260u 4u)

.control
set num_threads=1
save v(vdd) v(rdy) i(vmon)
foreach t -40 27 140
  option temp=$t
  tran 20n 260u
  echo "temp = $t"
  meas tran i_normal avg i(vmon) from=50u to=60u
  meas tran vdd_end find v(vdd) at=50u
  let half = vdd_end / 2
  meas tran t_fall when v(rdy)=$&half fall=1 from=60u
  meas tran i_fall find i(vmon) at=t_fall
  let trip_fraction = i_fall / i_normal
  echo "trip_fraction = $&trip_fraction"
  destroy all
end
.endc
.end
