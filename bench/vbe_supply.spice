hohta vbe_supply: VBE and VDD - VBP over the supply range, die at 85 C and 125 C
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.param vdd=1.8

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbr rdy hohta_bias
xsense vdd 0 vbp vbe hohta_sense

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

* re-arm timer and edge detectors on vbr
xrearm1 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm2 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm3 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm4 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm5 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm6 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm7 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm8 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm9 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm10 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm11 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm12 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm13 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm14 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm15 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm16 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm17 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm18 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm19 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm20 vdd vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring as in the top netlist
cwire_vbp vbp 0 40f
cwire_vbr vbr 0 20f
cwire_vbe vbe 0 15f
cwire_rdy rdy 0 25f

* every point is solved afresh, and the default reltol lets vbe scatter by tens of
* microvolts from point to point, a tenth of the figure
.options reltol=1e-5

* the loop also solves with no current, and every point of the sweep is solved afresh
.nodeset v(vbp)={vdd-0.6} v(xbias.vbn)=0.5 v(vbe)=0.5

.control
set num_threads=1
save v(vdd) v(vbp) v(vbe)
foreach die 85 125
  option temp=$die
  dc vdd 1.62 1.98 0.005
  let headroom = v(vdd) - v(vbp)

  * a point left on the zero-current solution reads as a flat vbe; give no figure then
  let vbe_low = vecmin(v(vbe))
  let vbe_high = vecmax(v(vbe))
  let headroom_high = vecmax(headroom)
  if vbe_low < 0.35 | vbe_high > 0.75 | headroom_high > 1.0
    echo "vbe_supply: bias off at $die C, vbe from $&vbe_low to $&vbe_high V"
  else
    let vbe_shift_mv = (vbe_high - vbe_low) * 1000
    let vbp_shift_mv = (headroom_high - vecmin(headroom)) * 1000
    echo "vbe_shift{$die}_mv = $&vbe_shift_mv"
    echo "vbp_shift{$die}_mv = $&vbp_shift_mv"
  end
  destroy all
end
.endc
.end
