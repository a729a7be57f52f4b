* hohta_bias return ratio of the beta multiplier
.lib sky130.lib.spice tt
.param vdd=1.8

* copy of the cascoded core; every gate that vbp drives inside the loop (mloop, its
* self-cascode mpc and the cascode bias mncs) is fed from loopin, and the inductor
* keeps the dc point
.subckt bias_core vdd vss vbp vbn loopin
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
lbreak vbp gate 1e9
cbreak gate loopin 1e3
xmloop pld gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc vbn gate pld vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmncs vnc gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncb vnc vnc vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcdec vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2a n2d vbn rs vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2b n2d vbn rs vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2c n2d vbn rs vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2d n2d vbn rs vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc vbp vnc n2d vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xr1 rs rs1 vss sky130_fd_pr__res_high_po_1p41 L=112
xr2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 L=112
xr3 rs2 rs3 vss sky130_fd_pr__res_high_po_1p41 L=112
xr4 rs3 rs4 vss sky130_fd_pr__res_high_po_1p41 L=112
xr5 rs4 rs5 vss sky130_fd_pr__res_high_po_1p41 L=112
xr6 rs5 rs6 vss sky130_fd_pr__res_high_po_1p41 L=112
xr7 rs6 vss vss sky130_fd_pr__res_high_po_1p41 L=112
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vloop loopin vss dc 0 ac 1
xcore vdd vss vbp vbn loopin bias_core

* gate loads of the rest of the block on vbp and vbn
xsense vss vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica1 vdd vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica2 vdd vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink vss vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsink vdd vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsupn vdd vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* thirty unit gates on vbp, the first one measured through vmon
.include bench/blocks/bias_load.inc

* the loop has a second equilibrium at zero current
.nodeset v(vbp)={vdd-0.6} v(xcore.vbn)=0.5

.control
set num_threads=1
foreach t -40 27 140
  option temp=$t
  op
  echo "temp = $t"
  let i_op_na = i(vmon) / 1n
  echo "i_op_na = $&i_op_na"
  ac dec 20 1 1g
  meas ac loop_peak max vm(vbp)
  meas ac loop_dc find vm(vbp) at=1
  let phase = 180 / pi * cph(v(vbp))
  meas ac phase_dc find phase at=1
  echo "loop_peak = $&loop_peak"
  echo "loop_dc = $&loop_dc"
  echo "loop_phase_dc = $&phase_dc"
  destroy all
end
.endc
.end
