hohta window: each select input alone, both edges, opens the re-arm window that forces the set tap
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2

* input k rises at 20 us + k 100 us and falls 50 us later
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
vtrim0 trim0_src 0 pwl(0 0 20u 0 20.001u {vdd} 70u {vdd} 70.001u 0)
vtrim1 trim1_src 0 pwl(0 0 120u 0 120.001u {vdd} 170u {vdd} 170.001u 0)
vtrim2 trim2_src 0 pwl(0 0 220u 0 220.001u {vdd} 270u {vdd} 270.001u 0)
vtrim3 trim3_src 0 pwl(0 0 320u 0 320.001u {vdd} 370u {vdd} 370.001u 0)
vtrim4 trim4_src 0 pwl(0 0 420u 0 420.001u {vdd} 470u {vdd} 470.001u 0)
vrange range_src 0 pwl(0 0 520u 0 520.001u {vdd} 570u {vdd} 570.001u 0)
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xdut.arm) v(trim0_src) v(trim1_src) v(trim2_src) v(trim3_src) v(trim4_src) v(range_src)
tran 20n 620u 0 0.2u
wrdata window v(xdut.arm) v(trim0_src) v(trim1_src) v(trim2_src) v(trim3_src) v(trim4_src) v(range_src)
.endc
.end
