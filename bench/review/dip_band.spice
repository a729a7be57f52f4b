hohta band dip: ALARM high on a die inside the 85 C band (run at 82 C), then a 2 us supply dip to 0.6 V
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 ramp=10u dip=0.6

* VREF holds the taps 40 mV over VBE through start-up, so ALARM rises from
* outside the band, then returns to 1.2 V with the die inside the band
vdd vdd 0 pwl(0 0 {ramp} {vdd} 150u {vdd} 151u {dip} 153u {dip} 154u {vdd})
vref vref_src 0 pwl(0 0 {ramp} 1.29 60u 1.29 70u {vref})
etrim4 trim4_src 0 vdd 0 1
vrange range_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
save v(alarm) v(vdd) v(xdut.vbe) v(xdut.vset)
tran 20n 300u 0 0.2u uic
meas tran alarm_in_band find v(alarm) at=140u
meas tran alarm_low_dip min v(alarm) from=150u to=160u
meas tran alarm_end find v(alarm) at=300u
meas tran vbe_at find v(xdut.vbe) at=140u
meas tran vset_at find v(xdut.vset) at=140u
let margin = (vbe_at - vset_at) / 1m
echo "vbe_over_vset_mv = $&margin"
.endc
.end
