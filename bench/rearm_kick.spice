hohta rearm_kick: VBE disturbance from a re-arm window, run with the die at 85 C
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.include build/netlist/hohta_rearm.spice
.param vdd=1.8

vdd vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 vbp vbr rdy hohta_bias
xsense vdd 0 vbp vbe hohta_sense
xrearm vdd 0 vbr range trim4 trim3 trim2 trim1 trim0 test arm hohta_rearm

* pins through 1 kOhm; trim0 rises at 80 us and falls at 140 us with 1 ns edges, test held low
vrange range_src 0 0
vtrim4 trim4_src 0 {vdd}
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 pwl(0 0 80u 0 80.001u {vdd} 140u {vdd} 140.001u 0)
vtest test_src 0 0
rrange range_src range 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rtest test_src test 1k

* two comparators on vbp, four tail units and one second-stage unit each
xcomp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp6 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp7 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp8 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp9 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp10 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arm drives one minimum pfet and nfet gate in each comparator
xarmp1 vdd arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarmn1 0 arm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarmp2 vdd arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarmn2 0 arm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring as in the top netlist
cwire_vbp vbp 0 40f
cwire_vbr vbr 0 20f
cwire_vbe vbe 0 15f
cwire_rdy rdy 0 25f
cwire_arm arm 0 10f
cwire_range range 0 20f
cwire_trim4 trim4 0 20f
cwire_trim3 trim3 0 20f
cwire_trim2 trim2 0 20f
cwire_trim1 trim1 0 20f
cwire_trim0 trim0 0 20f

* the timer node rings under trapezoidal integration, and the limit is 50 uV,
* far under the default tolerances
.options method=gear reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save v(vdd) v(vbe) v(arm)
tran 10n 200u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vbe_drift_start find v(vbe) at=60u
let worst = 0

* each edge is judged from vbe just before it to 40 us after arm rises again;
* no window, or one that ends too late to watch, gives no figure
foreach edge 80 140
  let edge_time = $edge * 1e-6
  let before_time = edge_time - 100n
  let vbe_before = -1
  let arm_fall = -1
  let arm_rise = -1
  let kick = -1
  meas tran vbe_before find v(vbe) at=$&before_time
  meas tran arm_fall when v(arm)=$&half fall=1 from=$&edge_time
  meas tran arm_rise when v(arm)=$&half rise=1 from=$&edge_time
  let window_us = (arm_rise - edge_time) * 1e6
  let end_watch = arm_rise + 40u
  if arm_fall < edge_time | arm_rise < arm_fall | end_watch > 200u | vbe_before < 0
    echo "rearm_kick: no usable window after the edge at $edge us"
    let worst = 1e6
  else
    let deviation = abs(v(vbe) - vbe_before)
    meas tran kick max deviation from=$&edge_time to=$&end_watch
    if kick < 0
      let worst = 1e6
    else
      let worst = max(worst, kick * 1000)
    end
    echo "window{$edge}_us = $&window_us"
  end
  if $edge = 80
    let drift_mv = (vbe_before - vbe_drift_start) * 1000
  end
end

echo "drift_before_mv = $&drift_mv"
if worst < 1e6
  echo "rearm_kick_mv = $&worst"
end
.endc
.end
