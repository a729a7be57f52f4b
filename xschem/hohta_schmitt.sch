v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {schmitt inverter, thresholds near 0.6 and 1.2 V} -40 -260 0 0 0.2 0.2 {}
T {feedback pair sets the hysteresis} 240 -260 0 0 0.2 0.2 {}
T {nand with RDY holds ALARM low until the bias is ready} 500 -260 0 0 0.2 0.2 {}
T {output stage twice inv_1 for the 20 fF of wire} 900 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=IN}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=RDY}
C {opin.sym} -300 -140 0 0 {name=p5 lab=ALARM}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=PMID}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=PMID}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=X}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=NMID}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=NMID}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -190 0 0 {name=l17 lab=PMID}
C {lab_pin.sym} 240 -160 0 0 {name=l18 lab=X}
C {lab_pin.sym} 280 -130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 280 -160 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=X}
C {lab_pin.sym} 280 190 0 0 {name=l23 lab=NMID}
C {lab_pin.sym} 280 160 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l26 lab=X}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=INS}
C {lab_pin.sym} 420 -60 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=INS}
C {lab_pin.sym} 380 60 0 0 {name=l30 lab=X}
C {lab_pin.sym} 420 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 540 -60 0 0 {name=l34 lab=INS}
C {lab_pin.sym} 580 -30 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 580 -60 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -60 0 0 {name=l38 lab=RDY}
C {lab_pin.sym} 720 -30 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 720 -60 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 540 60 0 0 {name=l42 lab=INS}
C {lab_pin.sym} 580 90 0 0 {name=l43 lab=STACK}
C {lab_pin.sym} 580 60 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l45 lab=STACK}
C {lab_pin.sym} 540 160 0 0 {name=l46 lab=RDY}
C {lab_pin.sym} 580 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 920 -30 0 0 {name=l51 lab=ALARM}
C {lab_pin.sym} 920 -60 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l53 lab=ALARM}
C {lab_pin.sym} 880 60 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 920 90 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 60 0 0 {name=l56 lab=VSS}
