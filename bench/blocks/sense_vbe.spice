* hohta_sense on its bias: diode voltage over temperature and its supply shift
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vbp vbr rdy hohta_bias
xsense vdd vss vbp vbe hohta_sense
crdy rdy vss 10f

* the rest of the bias contract
.include bench/blocks/bias_load.inc

.control
set num_threads=1
save v(vbe) i(vmon)
dc temp -40 140 5
meas dc vbe_m40 find v(vbe) at=-40
meas dc vbe_85 find v(vbe) at=85
meas dc vbe_125 find v(vbe) at=125
meas dc vbe_140 find v(vbe) at=140
let slope_mv_per_c = (vbe_125 - vbe_85) / 40 / 1m
echo "slope_85_125_mv_per_c = $&slope_mv_per_c"
let unit_c = 1.2 / 680 / abs(slope_mv_per_c) * 1000
echo "unit_step_c = $&unit_c"
let slope = abs(slope_mv_per_c)
set slope = "$&slope"

* diode shift between the supply ends at both thresholds
foreach t 85 125
  option temp=$t
  dc vdd 1.62 1.98 0.36
  let shift_mv = (v(vbe)[1] - v(vbe)[0]) / 1m
  let shift_c = shift_mv / $slope
  echo "supply_shift_mv_$t = $&shift_mv"
  echo "supply_shift_c_$t = $&shift_c"
end
.endc
.end
