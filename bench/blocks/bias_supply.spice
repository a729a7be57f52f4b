* hohta_bias supply check: the supply at which RDY falls on a slow ramp down,
* against the sense diode's own starvation (VBE change from its 1.8 V value)
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice

* 1.8 V held for 50 us, then down to 0.5 V at 5 mV/us
vdd vdd 0 pwl(0 0 10u 1.8 60u 1.8 320u 0.5)
xbias vdd 0 vbp vbr rdy hohta_bias
xsense vdd 0 vbp vbe hohta_sense
crdy rdy 0 25f

.control
set num_threads=1
save v(vdd) v(vbe) v(rdy)
foreach t -40 27 80 125 140
  option temp=$t
  tran 0.2u 320u 0 0.5u
  echo "temp = $t"
  meas tran vbe_full find v(vbe) at=60u
  meas tran t_rdy when v(rdy)=0.5 fall=1 from=60u
  let vdd_rdy_falls = 1.8 - (t_rdy - 60u) * 5e3
  echo "vdd_rdy_falls = $&vdd_rdy_falls"
  * vbe change in mV at 1.0, 0.9, 0.8 and 0.7 V of supply; the knee is
  * where it leaves the gentle slope of the mirror's output resistance
  let v = 1.0
  while v > 0.65
    let at = 60u + (1.8 - v) / 5e3
    meas tran vbe_at find v(vbe) at=$&at
    let change_mv = (vbe_at - vbe_full) * 1000
    echo "vbe_change_mv at vdd $&v = $&change_mv"
    let v = v - 0.1
  end
  destroy all
end
.endc
.end
