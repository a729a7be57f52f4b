hohta iq: current from VDD and VREF together, averaged over a settled window after power-up
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_taps.spice
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_rearm.spice
.include build/netlist/hohta_schmitt.spice
.include netlist/hohta.spice
.include bench/harness.spice
.param vdd=1.8 vref=1.2 ramp=10u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref_src 0 pwl(0 0 {ramp} {vref})
vrange range_src 0 0
vtrim4 trim4_src 0 pwl(0 0 {ramp} {vdd})
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

* settled window for the average
vwindow window 0 pwl(0 0 150u 0 150.01u 1 199.99u 1 200u 0)
rwindow window 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vdd) i(vref) v(window)
* 0.1 us steps: the default largest step is the 20 ns print step, 10,000 points
tran 20n 200u 0 0.1u uic
wrdata iq i(vdd) i(vref) v(window)
.endc
.end
