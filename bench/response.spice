hohta response: a 2 C step of the diode voltage across the active trip point, both directions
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

vdd vdd 0 {vdd}
vref vref_src 0 dc {vref} pwl(0 {vref} 20u {vref} 30u {vref})
vrange range_src 0 {range*vdd}
vtrim4 trim4_src 0 {vdd}
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

* current drawn from the diode node, stepped with a 10 ns edge
iinject xdut.vbe 0 dc 0 pwl(0 0 60u 0 60.01u 0)
* copy of the step for the measurement
vstep step 0 pwl(0 0 60u 0 60.01u 1)
rstep step 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(step) v(xdut.vbe) v(xdut.vset) v(xdut.vclr) v(vref_src) v(vdd)

* sources move by alter, since a reset parses the circuit again; the dc values
* set each operating point, the pwls the transient after it
foreach threshold 85 125
  alter vref = 1.2
  alter iinject = 0

  * diode voltage, one degree of it, and the tap ratios at this temperature
  let above = $threshold + 1
  option temp=$&above
  op
  let value = v(xdut.vbe)
  set vbe_above = "$&value"
  if $threshold = 125
    let value = v(vdd)
    alter vrange = $&value
  end
  option temp=$threshold
  op
  let value = v(xdut.vbe)
  set vbe = "$&value"
  let value = v(xdut.vset) / v(vref_src)
  set set_ratio = "$&value"
  let value = v(xdut.vclr) / v(vref_src)
  set clear_ratio = "$&value"
  let value = $vbe - $vbe_above
  set degree = "$&value"

  * current for a 2 C step, a linear estimate and one correction each way
  alter iinject = 50n
  op
  let value = 50e-9 * 2 * $degree / ($vbe - v(xdut.vbe))
  set pull = "$&value"
  alter iinject = $pull
  op
  let value = $pull * 2 * $degree / ($vbe - v(xdut.vbe))
  set pull = "$&value"
  let value = -$pull
  set push = "$&value"
  alter iinject = $push
  op
  let value = $push * 2 * $degree / (v(xdut.vbe) - $vbe)
  set push = "$&value"

  * assert: released first, then 1 C short of the set point
  let value = ($vbe - 0.040) / $set_ratio
  set start = "$&value"
  let value = ($vbe - $degree) / $set_ratio
  set hold = "$&value"
  alter iinject = 0
  alter @iinject[pwl] = [ 0 0 60u 0 60.01u $pull ]
  alter vref = $start
  alter @vref[pwl] = [ 0 $start 20u $start 30u $hold ]
  tran 10n 100u 0 50n
  wrdata response_assert_$threshold v(alarm) v(step)

  * release: alarm first, then 1 C short of the clear point
  let value = ($vbe + 0.040) / $set_ratio
  set start = "$&value"
  let value = ($vbe + $degree) / $clear_ratio
  set hold = "$&value"
  alter @iinject[pwl] = [ 0 0 60u 0 60.01u $push ]
  alter vref = $start
  alter @vref[pwl] = [ 0 $start 20u $start 30u $hold ]
  tran 10n 100u 0 50n
  wrdata response_release_$threshold v(alarm) v(step)
end
.endc
.end
