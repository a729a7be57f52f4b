hohta_sense alone: diode voltage and its shift across the supply range
.lib sky130.lib.spice tt
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_comp.spice
.param vdd=1.8 vtap=0.57 vhys=12.4m ibias=250n

* the unit reference diode rides on VDD as the bias does, so VDD - VBP is held
* and what moves VBE is the block's own supply rejection
vdd vdd 0 {vdd}
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 {ibias}

xdut vdd 0 vbp vbe hohta_sense

* load: the alarm and warning comparators on VBE, each with its taps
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
xalarm vdd 0 vbp vbe vset vclr rdy arm out1 hohta_comp
xwarning vdd 0 vbp vbe vset vclr rdy arm out2 hohta_comp
cout1 out1 0 10f
cout2 out2 0 10f

.control
set num_threads=1
save v(vbe)
op
let vbe_v = v(vbe)
echo "vbe_v = $&vbe_v"

dc vdd 1.62 1.98 0.36
let shift = (v(vbe)[1] - v(vbe)[0]) / 1m
echo "supply_shift_mv = $&shift"
.endc
.end
