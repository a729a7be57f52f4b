hohta vbe_step: VBE excursion while VDD steps between 1.62 and 1.98 V, die at 85 C and 125 C
.lib sky130.lib.spice tt
.include build/netlist/hohta_bias.spice
.include build/netlist/hohta_sense.spice
.param vdd=1.8 ref=0.6

* from the corner's supply to 1.98 V, then down and up with 100 ns edges at 40 and 80 us
* and with 1 us edges at 120 and 160 us
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 6u 1.98 40u 1.98 40.1u 1.62 80u 1.62 80.1u 1.98
+ 120u 1.98 121u 1.62 160u 1.62 161u 1.98)
xbias vdd 0 vbp vbr rdy hohta_bias
xsense vdd 0 vbp vbe hohta_sense

* input stages of two comparators: four tail units, the input pair on its own well,
* the mirror and the second-stage unit with its nfet. The taps run from VREF and
* stay put, so the reference gate is held 1 mV under VBE, a die 0.5 C under the set point.
vref ref 0 {ref}
xtail1a cs1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1b cs1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1c cs1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1d cs1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput1 da1 vbe cs1 cs1 sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xother1 db1 ref cs1 cs1 sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdiode1 da1 da1 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror1 db1 da1 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstage1 st1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain1 st1 db1 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xtail2a cs2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2b cs2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2c cs2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2d cs2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput2 da2 vbe cs2 cs2 sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xother2 db2 ref cs2 cs2 sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdiode2 da2 da2 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror2 db2 da2 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstage2 st2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain2 st2 db2 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* the limit is 0.2 mV on 0.6 V, far under the default tolerances
.options reltol=1e-5

.nodeset v(vbp)={vdd-0.6} v(xbias.vbn)=0.5 v(vbe)=0.5

.control
set num_threads=1
save v(vbe)
compose edges values 40u 80u 120u 160u 200u

foreach die 85 125
  option temp=$die
  op
  let value = v(vbe) - 1m
  set ref = "$&value"
  alterparam ref = $ref
  reset
  option temp=$die
  tran 10n 200u 0 20n

  * a step is judged from vbe's settled values over the 2 us before it and
  * before the next one; a window past the record, a failed measure or a
  * bias left on the zero-current solution gives no figure
  let record_end = time[length(time) - 1]
  let worst = 0

  * gt, because > in a let line is a redirection to a file
  let valid = record_end gt 199.9u
  foreach step 0 1 2 3
    let edge = edges[$step]
    let next = edges[$step + 1]
    let before_start = edge - 2u
    let after_start = next - 2u
    let before = -1
    let after = -1
    let high = -1
    let low = -1
    meas tran before avg v(vbe) from=$&before_start to=$&edge
    meas tran after avg v(vbe) from=$&after_start to=$&next
    meas tran high max v(vbe) from=$&edge to=$&next
    meas tran low min v(vbe) from=$&edge to=$&next
    if before < 0.35 | after < 0.35 | low < 0.35 | high > 0.75
      let valid = 0
    end
    let over = high - max(before, after)
    let under = min(before, after) - low
    let excursion = max(max(over, under), 0) * 1000
    let worst = max(worst, excursion)
    let edge_us = edge * 1e6
    echo "vbe_step at $die C, edge at $&edge_us us: settled $&before to $&after V, excursion $&excursion mV"
  end

  if valid
    echo "vbe_step{$die}_mv = $&worst"
  else
    echo "vbe_step: no figure at $die C"
  end
  destroy all
end
.endc
.end
