hohta_comp alone: decision with 2 mV of overdrive each way, the Schmitt buffer as its load
.lib sky130.lib.spice tt
.include build/netlist/hohta_comp.spice
.include build/netlist/hohta_schmitt.spice
.param vdd=1.8 vtap=0.57 vhys=12.4m ibias=250n

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}
xbias vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 {ibias}

* the diode node and the taps as they are in the whole circuit: 26 kOhm and
* 2 pF on VBE, the string's 150 kOhm and the 1 pF tap capacitors on VSET and VCLR
* trip: from above the band to vset+2m, then a 10 ns step to vset-2m
* release: from below the band to vclr-2m, then a 10 ns step to vclr+2m
vbe vbes 0 pwl(0 {vtap+30m} 10u {vtap+30m} 20u {vtap+2m} 40u {vtap+2m} 40.01u {vtap-2m}
+ 60u {vtap-2m} 65u {vtap-30m} 75u {vtap-30m} 85u {vtap+vhys-2m} 105u {vtap+vhys-2m} 105.01u {vtap+vhys+2m})
rbe vbes vbe 26k
cbe vbe 0 2p
vset vsets 0 {vtap}
rset vsets vset 150k
cset vset 0 1p
vclr vclrs 0 {vtap+vhys}
rclr vclrs vclr 150k
cclr vclr 0 1p
vrdy rdys 0 {vdd}
rrdy rdys rdy 1k
varm arms 0 {vdd}
rarm arms arm 1k

xdut vdd 0 vbp vbe vset vclr rdy arm out hohta_comp
xbuffer vdd 0 out rdy alarm hohta_schmitt
cwire alarm 0 20f

.control
set num_threads=1
save v(out) v(vdd)
tran 20n 125u
let half = v(vdd)[0] / 2
meas tran t_trip trig at=40u targ v(out) val=$&half rise=1
meas tran t_release trig at=105u targ v(out) val=$&half fall=1
let trip_us = t_trip / 1u
let release_us = t_release / 1u
echo "trip_us = $&trip_us"
echo "release_us = $&release_us"
.endc
.end
