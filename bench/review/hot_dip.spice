hohta hot dip: RANGE 1, die at 122 C inside the 125 C band, supply down to the dip level for 20 us and back
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 ramp=10u dip=0.85

* logic inputs follow the supply, as a microcontroller's would
vdd vdd 0 pwl(0 0 {ramp} {vdd} 150u {vdd} 151u {dip} 171u {dip} 172u {vdd})
vref vref_src 0 pwl(0 0 {ramp} {vref})
erange range_src 0 vdd 0 1
etrim4 trim4_src 0 vdd 0 1
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
save v(alarm) v(vdd)
option temp=122
tran 20n 300u 0 0.2u uic
* the die powers up inside the band, so ALARM must be low before the dip and stay low
meas tran alarm_before max v(alarm) from=100u to=150u
meas tran alarm_peak max v(alarm) from=150u to=300u
meas tran alarm_end find v(alarm) at=300u
.endc
.end
