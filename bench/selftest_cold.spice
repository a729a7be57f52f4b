hohta self-test on a cold die: TEST forces ALARM high with the die at -40 C (from the rows), where VBE is highest, both ranges
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 range=0

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

vref vref_src 0 dc {vref} pwl(0 0 10u {vref})

erange range_src 0 vdd 0 {range}
etrim4 trim4_src 0 vdd 0 1
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0

* TEST high from 50 us to 90 us with 1 ns edges, after RDY at every corner
vtest test_src 0 pwl(0 0 50u 0 50.001u {vdd} 90u {vdd} 90.001u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(test_src) v(xdut.arm) v(xdut.xcomp.cs) v(vdd)

foreach threshold 85 125
  if $threshold = 125
    alter @erange[gain] = 1
  end
  tran 20n 150u 0 0.2u uic
  wrdata selftest_cold_$threshold v(alarm) v(test_src) v(xdut.arm) v(xdut.xcomp.cs) v(vdd)
end
.endc
.end
