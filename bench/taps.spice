hohta taps: set and clear taps of every code in both ranges, hohta_taps alone
.lib sky130.lib.spice tt
.include build/netlist/hohta_taps.spice
.param vdd=1.8 vref=1.2

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k
xtaps vdd 0 vref trim4 trim3 trim2 trim1 trim0 range test vset vclr hohta_taps

* one sweep of 64 steps: the trim code is the low five bits and RANGE the sixth;
* half a step keeps floor() clear of its edges
vstep step 0 0
brange range_src 0 v = {vdd} * floor((v(step) + 0.5) / 32)
btrim4 trim4_src 0 v = {vdd} * (floor((v(step) + 0.5) / 16) - 2 * floor((v(step) + 0.5) / 32))
btrim3 trim3_src 0 v = {vdd} * (floor((v(step) + 0.5) / 8) - 2 * floor((v(step) + 0.5) / 16))
btrim2 trim2_src 0 v = {vdd} * (floor((v(step) + 0.5) / 4) - 2 * floor((v(step) + 0.5) / 8))
btrim1 trim1_src 0 v = {vdd} * (floor((v(step) + 0.5) / 2) - 2 * floor((v(step) + 0.5) / 4))
btrim0 trim0_src 0 v = {vdd} * (floor(v(step) + 0.5) - 2 * floor((v(step) + 0.5) / 2))
rrange range_src range 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
vtest test_src 0 0
rtest test_src test 1k

.control
set num_threads=1
save v(vset) v(vclr)

* each point starts from the last one and stops within reltol of it, a third of a unit at the default
option reltol=1e-6
dc vstep 0 63 1

* a unit is (VSET(31) - VSET(0)) / 31 of its own range
let unit85 = (v(vset)[31] - v(vset)[0]) / 31
let unit125 = (v(vset)[63] - v(vset)[32]) / 31
let step85 = (v(vset)[1,31] - v(vset)[0,30]) / unit85
let step125 = (v(vset)[33,63] - v(vset)[32,62]) / unit125
let clear85 = (v(vclr)[0,31] - v(vset)[0,31]) / unit85
let clear125 = (v(vclr)[32,63] - v(vset)[32,63]) / unit125

* worst of both ranges
let step_min = vecmin(step85)
let step_max = vecmax(step85)
let clear_min = vecmin(clear85)
let clear_max = vecmax(clear85)
if vecmin(step125) < step_min
  let step_min = vecmin(step125)
end
if vecmax(step125) > step_max
  let step_max = vecmax(step125)
end
if vecmin(clear125) < clear_min
  let clear_min = vecmin(clear125)
end
if vecmax(clear125) > clear_max
  let clear_max = vecmax(clear125)
end

let unit85_mv = 1000 * unit85
let unit125_mv = 1000 * unit125
echo "step_min_units = $&step_min"
echo "step_max_units = $&step_max"
echo "clear_min_units = $&clear_min"
echo "clear_max_units = $&clear_max"
echo "unit85_mv = $&unit85_mv"
echo "unit125_mv = $&unit125_mv"
.endc
.end
