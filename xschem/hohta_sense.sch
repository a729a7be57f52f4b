v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four contract units in parallel, about 1 uA} -60 -180 0 0 0.2 0.2 {}
T {wide short cascodes on the same gate: the units run in triode, a self-cascode for supply rejection} -60 40 0 0 0.2 0.2 {}
T {pnp diode, base and collector at VSS} 560 -120 0 0 0.2 0.2 {}
T {2 pF of MIM keeps gate kick and supply noise off VBE} 760 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VBP}
C {opin.sym} -300 -180 0 0 {name=p4 lab=VBE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MU1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=CASCODE}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -100 0 0 {name=MU2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 100 -100 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 140 -70 0 0 {name=l7 lab=CASCODE}
C {lab_pin.sym} 140 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -100 0 0 {name=MU3 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 260 -70 0 0 {name=l11 lab=CASCODE}
C {lab_pin.sym} 260 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -100 0 0 {name=MU4 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 340 -100 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 380 -70 0 0 {name=l15 lab=CASCODE}
C {lab_pin.sym} 380 -100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=CASCODE}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=VBE}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 100 0 0 {name=MC2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 70 0 0 {name=l21 lab=CASCODE}
C {lab_pin.sym} 100 100 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 140 130 0 0 {name=l23 lab=VBE}
C {lab_pin.sym} 140 100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VBE}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l28 lab=VBE}
C {lab_pin.sym} 800 30 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l30 lab=VBE}
C {lab_pin.sym} 900 30 0 0 {name=l31 lab=VSS}
T {3 pF holds VBP to VDD through a supply step, where the bias alone lets VSG kick by 25 mV and VBE by 4 mV} 960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C3 W=39 L=39 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 1000 30 0 0 {name=l33 lab=VDD}
