hohta dip: supply from 1.8 V down to the dip level for 2 us and back, with the die below, inside and above the 85 C band
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
* dip = 1.1 V for the plan's case; the deep rows set 0.6 V, where the sense diode starves
.param vdd=1.8 vref=1.2 ramp=10u dip=1.1

* logic inputs follow the supply, as a microcontroller's would
vdd vdd 0 pwl(0 0 {ramp} {vdd} 150u {vdd} 151u {dip} 153u {dip} 154u {vdd})
vref vref_src 0 pwl(0 0 {ramp} {vref})
etrim4 trim4_src 0 vdd 0 1
vrange range_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd)
foreach die 70 80 100
  option temp=$die
  tran 20n 300u 0 0.2u uic
  wrdata dip_$die v(alarm) v(vdd)
end
.endc
.end
