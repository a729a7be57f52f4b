* hohta_comp reference input under supply steps, set gate on and clear gate on
.lib sky130.lib.spice tt
.param vdd=1.8 vtap=0.57 vhys=12.4m ibias=250n
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_schmitt.spice

* from the corner's supply to 1.62 V, then between 1.62 and 1.98 V, with 100 ns edges
* at 30, 50 and 70 us and 1 us edges at 90, 110 and 130 us
vdd vdd 0 pwl(0 {vdd} 30u {vdd} 30.1u 1.62 50u 1.62 50.1u 1.98 70u 1.98 70.1u 1.62
+ 90u 1.62 91u 1.98 110u 1.98 111u 1.62 130u 1.62 131u 1.98)

* VBP follows the supply as it does through the bias, with the sense block's 3 pF to VDD
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 {ibias}
cvbp vbp vdd 3p

* each comparator has its own taps, through the string's 150 kOhm onto their 1 pF
vset vsets 0 {vtap}
vclr vclrs 0 {vtap+vhys}
erdy rdy 0 vdd 0 1
earm arm 0 vdd 0 1

* set selected: VBE lowered from far above to 2 mV over VSET
vbe1 vbes1 0 pwl(0 {vtap+50m} 5u {vtap+50m} 15u {vtap+2m})
rbe1 vbes1 vbe1 26k
cbe1 vbe1 0 2p
rset1 vsets vset1 150k
cset1 vset1 0 1p
rclr1 vclrs vclr1 150k
cclr1 vclr1 0 1p
xset vdd 0 vbp vbe1 vset1 vclr1 rdy arm out1 hohta_comp
xbuffer1 vdd 0 out1 rdy alarm1 hohta_schmitt
cwire1 alarm1 0 20f

* clear selected: VBE raised from far below to 2 mV under VCLR
vbe2 vbes2 0 pwl(0 {vtap-50m} 5u {vtap-50m} 15u {vtap+vhys-2m})
rbe2 vbes2 vbe2 26k
cbe2 vbe2 0 2p
rset2 vsets vset2 150k
cset2 vset2 0 1p
rclr2 vclrs vclr2 150k
cclr2 vclr2 0 1p
xclear vdd 0 vbp vbe2 vset2 vclr2 rdy arm out2 hohta_comp
xbuffer2 vdd 0 out2 rdy alarm2 hohta_schmitt
cwire2 alarm2 0 20f

.control
set num_threads=1
save v(vdd) v(out1) v(out2) v(xset.ref) v(xclear.ref) v(vbe1) v(vbe2)
tran 5n 150u 0 20n

* excursion from the settled value just before the first step
meas tran set_rest find v(xset.ref) at=29.9u
meas tran clear_rest find v(xclear.ref) at=29.9u
meas tran set_fast_max max v(xset.ref) from=30u to=90u
meas tran set_fast_min min v(xset.ref) from=30u to=90u
meas tran set_slow_max max v(xset.ref) from=90u to=150u
meas tran set_slow_min min v(xset.ref) from=90u to=150u
meas tran clear_fast_max max v(xclear.ref) from=30u to=90u
meas tran clear_fast_min min v(xclear.ref) from=30u to=90u
meas tran clear_slow_max max v(xclear.ref) from=90u to=150u
meas tran clear_slow_min min v(xclear.ref) from=90u to=150u
let set_fast_mv = max(set_fast_max - set_rest, set_rest - set_fast_min) / 1m
let set_slow_mv = max(set_slow_max - set_rest, set_rest - set_slow_min) / 1m
let clear_fast_mv = max(clear_fast_max - clear_rest, clear_rest - clear_fast_min) / 1m
let clear_slow_mv = max(clear_slow_max - clear_rest, clear_rest - clear_slow_min) / 1m
let ref_kick_mv = max(max(set_fast_mv, set_slow_mv), max(clear_fast_mv, clear_slow_mv))

* both comparators must hold their state through every step
meas tran out1_high max v(out1) from=20u to=150u
meas tran out2_low min v(out2) from=20u to=150u
let flips = (out1_high gt 0.9) + (out2_low lt 0.9)
echo "set_fast_mv = $&set_fast_mv"
echo "set_slow_mv = $&set_slow_mv"
echo "clear_fast_mv = $&clear_fast_mv"
echo "clear_slow_mv = $&clear_slow_mv"
echo "ref_kick_mv = $&ref_kick_mv"
echo "flips = $&flips"
.endc
.end
