hohta_taps alone: tap voltages at the ends of the code range
.lib sky130.lib.spice tt
.include build/netlist/hohta_taps.spice
.temp 27
.param vdd=1.8 vref=1.2

vdd vdd 0 {vdd}
vref reference 0 {vref}
rref reference vref 1k
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vrange range 0 0
vtest test 0 0
xtaps vdd 0 vref t4 t3 t2 t1 t0 range test vset vclr hohta_taps

.control
set num_threads=1
op
echo "vset_range0_code0 = $&v(vset)"
echo "vclr_range0_code0 = $&v(vclr)"
echo "iref_ua = $&@vref[i]"
alter vt4 dc=1.8
op
echo "vset_range0_code16 = $&v(vset)"
alter vrange dc=1.8
op
echo "vset_range1_code16 = $&v(vset)"
alter vt3 dc=1.8
alter vt2 dc=1.8
alter vt1 dc=1.8
alter vt0 dc=1.8
op
echo "vset_range1_code31 = $&v(vset)"
echo "vclr_range1_code31 = $&v(vclr)"
.endc
.end
