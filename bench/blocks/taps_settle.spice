hohta_taps alone: tap settling and VQ droop after a code change, code 0 to 31 and back, range 1
.lib sky130.lib.spice ss
.temp -40
.include build/netlist/hohta_taps.spice
.param vdd=1.62 vref=1.2 ramp=10u

* power-up ramp, then every TRIM bit rises at 60 us and falls at 80 us
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref reference 0 pwl(0 0 {ramp} {vref})
rref reference vref 1k
vcode code 0 pwl(0 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0)
rt4 code t4 1k
rt3 code t3 1k
rt2 code t2 1k
rt1 code t1 1k
rt0 code t0 1k
erange range 0 vdd 0 1
vtest test 0 0
xtaps vdd 0 vref t4 t3 t2 t1 t0 range test vset vclr hohta_taps

.control
set num_threads=1
save v(vdd) v(vset) v(vclr) v(xtaps.vq) i(vdd)
tran 5n 100u 0 20n uic

let vq = v(xtaps.vq)
meas tran supply find v(vdd) at=50u
let target95 = 0.95 * supply
let target99 = 0.99 * supply
meas tran vq_95 when vq=$&target95 rise=1
meas tran vq_99 when vq=$&target99 rise=1
meas tran vq_before avg vq from=55u to=60u
meas tran vq_low min vq from=60u to=100u

* settled within 0.1 mV, about 0.05 C, of the value at the end of each code
meas tran vset_31 find v(vset) at=79.9u
meas tran vset_0 find v(vset) at=99.9u
let error_up = abs(v(vset) - vset_31)
let error_down = abs(v(vset) - vset_0)
meas tran settle_up when error_up=1e-4 fall=last from=60u to=79.9u
meas tran settle_down when error_down=1e-4 fall=last from=80u to=99.9u
let up_us = (settle_up - 60u) * 1e6
let down_us = (settle_down - 80u) * 1e6
let droop_mv = (vq_before - vq_low) * 1e3
let rise95 = vq_95 * 1e6
let rise99 = vq_99 * 1e6
echo "vq_95_us = $&rise95"
echo "vq_99_us = $&rise99"
echo "vq_droop_mv = $&droop_mv"
echo "settle_code_up_us = $&up_us"
echo "settle_code_down_us = $&down_us"
.endc
.end
