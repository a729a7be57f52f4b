* hohta with the source impedances and the load of every bench
* the deck drives vdd, vref_src, range_src, trim4_src .. trim0_src and test_src

rref vref_src vref 1k
rrange range_src range 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rtest test_src test 1k

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 range test alarm hohta

* trapezoidal integration rings on the re-arm timer node and opens false windows
.options method=gear

* inv_1-sized load and 20 fF of wire
xloadn alarm_load alarm 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp alarm_load alarm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_alarm alarm 0 20f

* the first point of a sweep and an operating point are solved afresh, with no
* memory of which side of the hysteresis they came from; this nodeset is a guess
* of the side (state 0 released, 1 in alarm), and every sweep starts outside
* the band, where only one state exists, so the guess decides nothing
.param state=0
.nodeset v(xdut.out)={state*vdd} v(alarm)={state*vdd} v(xdut.xcomp.st2)={state*vdd}
+ v(xdut.xcomp.outb)={(1-state)*vdd} v(xdut.xschmitt.x)={(1-state)*vdd}

* the clear-enable logic runs from the comparator's own quiet rail, which a point
* solved afresh starts at 0 V, so the rail and the clear drives are given too
.nodeset v(xdut.xcomp.vq)={vdd} v(xdut.xcomp.clr)={state*vdd} v(xdut.xcomp.clrb)={(1-state)*vdd}

* the cascoded bias has a second operating point near its wanted one, which a
* point solved afresh can land on; these start it at the wanted one
.nodeset v(xdut.vbp)={vdd-0.55} v(xdut.xbias.vbn)=0.45 v(xdut.xbias.vnc)=0.6
+ v(xdut.xbias.n2d)=0.25 v(xdut.xbias.pld)={vdd-0.4}
