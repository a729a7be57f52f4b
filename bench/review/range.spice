hohta range: RANGE 0 to 1 at 121 C must release ALARM, 1 to 0 at 100 C must assert it
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 ramp=10u write=100u before=0

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref_src 0 pwl(0 0 {ramp} {vref})
vrange range_src 0 pwl(0 0 {ramp} {before*vdd} {write} {before*vdd} {write+1n} {(1-before)*vdd})
vtrim4 trim4_src 0 pwl(0 0 {ramp} {vdd})
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(range_src)
option temp=121
tran 20n 160u 0 0.2u uic
wrdata range_release v(alarm) v(range_src)
alterparam before=1
reset
option temp=100
tran 20n 160u 0 0.2u uic
wrdata range_assert v(alarm) v(range_src)
.endc
.end
