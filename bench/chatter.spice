hohta chatter: the active tap ramped 20 mV in 1 ms through the trip with 1 mV pp of 100 kHz ripple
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
vramp ramp 0 dc {vref} pwl(0 {vref} 20u {vref} 40u {vref} 100u {vref} 1.1m {vref} 1.12m {vref})
vripple vref_src ramp dc 0 ac 1 sin(0 0 100k)
vrange range_src 0 {range*vdd}
vtrim4 trim4_src 0 {vdd}
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

* marks the ramp for the edge count
vwindow window 0 pwl(0 0 100u 0 100.01u 1 1.1m 1 1.10001m 0)
rwindow window 0 1meg

* marks the flat stretch before the ramp where the tap's ripple is read
vquiet quiet 0 pwl(0 0 60u 0 60.01u 1 99.99u 1 100u 0)
rquiet quiet 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(window) v(quiet) v(xdut.vbe) v(xdut.vset) v(vref_src) v(vdd)

* sources move by alter, since a reset parses the circuit again; the dc values
* set each operating point, the pwl and sine the transient after it
foreach case 85 125
  option temp=$case
  if $case = 125
    alter vramp = $vnominal
    alter @vripple[sin] = [ 0 0 100k ]
    alter vrange = $vsupply
  end

  * tap positions from the diode voltage at this temperature
  op
  if $case = 85
    let value = v(vref_src)
    set vnominal = "$&value"
    let value = v(vdd)
    set vsupply = "$&value"
  end
  let vbe = v(xdut.vbe)
  let ratio = v(xdut.vset) / v(vref_src)
  let start = (vbe - 0.040) / ratio
  let low = (vbe - 0.010) / ratio
  let high = (vbe + 0.010) / ratio
  set start = "$&start"
  set low = "$&low"
  set high = "$&high"
  alter vramp = $start

  * the string and the tap capacitors attenuate the ripple, so its source is
  * sized from the tap's own response at 100 kHz, released state
  ac lin 1 100k 100k
  let ripple = 0.0005 / mag(v(xdut.vset))
  set ripple = "$&ripple"
  alter @vramp[pwl] = [ 0 $start 20u $start 40u $low 100u $low 1.1m $high 1.12m $high ]
  alter @vripple[sin] = [ 0 $ripple 100k ]

  * released first: VCLR lies below VBE at the start
  tran 0.2u 1.12m 0 0.5u
  wrdata chatter_$case v(alarm) v(window) v(quiet) v(xdut.vset)
end
.endc
.end
