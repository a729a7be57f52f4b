v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=VBR}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=RANGE}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=TRIM[4:0]}
C {ipin.sym} -400 -1000 0 0 {name=p7 lab=TEST}
C {opin.sym} -400 -960 0 0 {name=p6 lab=ARM}
T {re-arm timer} 5800 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -1100 0 0 {name=MR0 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -1070 0 1 {name=l7 lab=tm1}
C {lab_pin.sym} 5780 -1100 0 0 {name=l8 lab=VBR}
C {lab_pin.sym} 5820 -1130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 5820 -1100 0 1 {name=l10 lab=VDD}
T {6 units in series, about 50 nA} 5890 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -970 0 0 {name=MR1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -940 0 1 {name=l11 lab=tm2}
C {lab_pin.sym} 5780 -970 0 0 {name=l12 lab=VBR}
C {lab_pin.sym} 5820 -1000 0 1 {name=l13 lab=tm1}
C {lab_pin.sym} 5820 -970 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -840 0 0 {name=MR2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -810 0 1 {name=l15 lab=tm3}
C {lab_pin.sym} 5780 -840 0 0 {name=l16 lab=VBR}
C {lab_pin.sym} 5820 -870 0 1 {name=l17 lab=tm2}
C {lab_pin.sym} 5820 -840 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -710 0 0 {name=MR3 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -680 0 1 {name=l19 lab=tm4}
C {lab_pin.sym} 5780 -710 0 0 {name=l20 lab=VBR}
C {lab_pin.sym} 5820 -740 0 1 {name=l21 lab=tm3}
C {lab_pin.sym} 5820 -710 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -580 0 0 {name=MR4 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -550 0 1 {name=l23 lab=tm5}
C {lab_pin.sym} 5780 -580 0 0 {name=l24 lab=VBR}
C {lab_pin.sym} 5820 -610 0 1 {name=l25 lab=tm4}
C {lab_pin.sym} 5820 -580 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -450 0 0 {name=MR5 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -420 0 1 {name=l27 lab=tc}
C {lab_pin.sym} 5780 -450 0 0 {name=l28 lab=VBR}
C {lab_pin.sym} 5820 -480 0 1 {name=l29 lab=tm5}
C {lab_pin.sym} 5820 -450 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -1100 0 0 {name=CT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 -1130 0 1 {name=l31 lab=tc}
C {lab_pin.sym} 6600 -1070 0 1 {name=l32 lab=VSS}
T {about 0.6 pF, 11 us window} 6690 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -900 0 0 {name=MRF W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -870 0 1 {name=l33 lab=tc}
C {lab_pin.sym} 6580 -900 0 0 {name=l34 lab=tcb}
C {lab_pin.sym} 6620 -930 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 6620 -900 0 1 {name=l36 lab=VDD}
T {snaps tc high past the trip} 6690 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -750 0 0 {name=MPR1 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -720 0 1 {name=l37 lab=tcb}
C {lab_pin.sym} 6580 -750 0 0 {name=l38 lab=tc}
C {lab_pin.sym} 6620 -780 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 6620 -750 0 1 {name=l40 lab=VDD}
T {long L for the slow ramp} 6690 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -630 0 0 {name=MNR1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -660 0 1 {name=l41 lab=tcb}
C {lab_pin.sym} 6580 -630 0 0 {name=l42 lab=tc}
C {lab_pin.sym} 6620 -600 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 6620 -630 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -750 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -720 0 1 {name=l45 lab=ARM}
C {lab_pin.sym} 6980 -750 0 0 {name=l46 lab=tcb}
C {lab_pin.sym} 7020 -780 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 7020 -750 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -630 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -660 0 1 {name=l49 lab=ARM}
C {lab_pin.sym} 6980 -630 0 0 {name=l50 lab=tcb}
C {lab_pin.sym} 7020 -600 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 7020 -630 0 1 {name=l52 lab=VSS}
T {edge detect RANGE} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPIr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l53 lab=inb_r}
C {lab_pin.sym} -20 0 0 0 {name=l54 lab=RANGE}
C {lab_pin.sym} 20 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l56 lab=VDD}
T {minimum load on the pin} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNIr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l57 lab=inb_r}
C {lab_pin.sym} -20 120 0 0 {name=l58 lab=RANGE}
C {lab_pin.sym} 20 150 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MSAr W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l61 lab=sa_r}
C {lab_pin.sym} 380 0 0 0 {name=l62 lab=VBR}
C {lab_pin.sym} 420 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l64 lab=VDD}
T {unit starves the pull-up} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 130 0 0 {name=MPAr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 160 0 1 {name=l65 lab=dl1_r}
C {lab_pin.sym} 380 130 0 0 {name=l66 lab=RANGE}
C {lab_pin.sym} 420 100 0 1 {name=l67 lab=sa_r}
C {lab_pin.sym} 420 130 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNAr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l69 lab=dl1_r}
C {lab_pin.sym} 380 250 0 0 {name=l70 lab=RANGE}
C {lab_pin.sym} 420 280 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MSBr W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l73 lab=sb_r}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=VBR}
C {lab_pin.sym} 820 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 130 0 0 {name=MPBr W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 160 0 1 {name=l77 lab=dl2_r}
C {lab_pin.sym} 780 130 0 0 {name=l78 lab=dl1_r}
C {lab_pin.sym} 820 100 0 1 {name=l79 lab=sb_r}
C {lab_pin.sym} 820 130 0 1 {name=l80 lab=VDD}
T {gate area sets the pulse} 890 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNBr W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l81 lab=dl2_r}
C {lab_pin.sym} 780 250 0 0 {name=l82 lab=dl1_r}
C {lab_pin.sym} 820 280 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 130 0 0 {name=MPCr W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 160 0 1 {name=l85 lab=dl3_r}
C {lab_pin.sym} 1180 130 0 0 {name=l86 lab=dl2_r}
C {lab_pin.sym} 1220 100 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=l88 lab=VDD}
T {load on dl2 sets the other pulse} 1290 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNCr W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l89 lab=dl3_r}
C {lab_pin.sym} 1180 250 0 0 {name=l90 lab=dl2_r}
C {lab_pin.sym} 1220 280 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=MEAr W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l93 lab=tc}
C {lab_pin.sym} 1580 50 0 0 {name=l94 lab=RANGE}
C {lab_pin.sym} 1620 80 0 1 {name=l95 lab=pa_r}
C {lab_pin.sym} 1620 50 0 1 {name=l96 lab=VSS}
T {rising edge, 1 um empties ct in the pulse} 1690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 170 0 0 {name=MEBr W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 140 0 1 {name=l97 lab=pa_r}
C {lab_pin.sym} 1580 170 0 0 {name=l98 lab=dl3_r}
C {lab_pin.sym} 1620 200 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1620 170 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=MECr W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 20 0 1 {name=l101 lab=tc}
C {lab_pin.sym} 2180 50 0 0 {name=l102 lab=inb_r}
C {lab_pin.sym} 2220 80 0 1 {name=l103 lab=pb_r}
C {lab_pin.sym} 2220 50 0 1 {name=l104 lab=VSS}
T {falling edge} 2290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 170 0 0 {name=MEDr W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 140 0 1 {name=l105 lab=pb_r}
C {lab_pin.sym} 2180 170 0 0 {name=l106 lab=dl2_r}
C {lab_pin.sym} 2220 200 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2220 170 0 1 {name=l108 lab=VSS}
T {edge detect TRIM[4]} 3200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPIt4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l109 lab=inb_t4}
C {lab_pin.sym} 3180 0 0 0 {name=l110 lab=TRIM[4]}
C {lab_pin.sym} 3220 -30 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 3220 0 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 120 0 0 {name=MNIt4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 90 0 1 {name=l113 lab=inb_t4}
C {lab_pin.sym} 3180 120 0 0 {name=l114 lab=TRIM[4]}
C {lab_pin.sym} 3220 150 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3220 120 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MSAt4 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l117 lab=sa_t4}
C {lab_pin.sym} 3580 0 0 0 {name=l118 lab=VBR}
C {lab_pin.sym} 3620 -30 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3620 0 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 130 0 0 {name=MPAt4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 160 0 1 {name=l121 lab=dl1_t4}
C {lab_pin.sym} 3580 130 0 0 {name=l122 lab=TRIM[4]}
C {lab_pin.sym} 3620 100 0 1 {name=l123 lab=sa_t4}
C {lab_pin.sym} 3620 130 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=MNAt4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 220 0 1 {name=l125 lab=dl1_t4}
C {lab_pin.sym} 3580 250 0 0 {name=l126 lab=TRIM[4]}
C {lab_pin.sym} 3620 280 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3620 250 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MSBt4 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l129 lab=sb_t4}
C {lab_pin.sym} 3980 0 0 0 {name=l130 lab=VBR}
C {lab_pin.sym} 4020 -30 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 4020 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 130 0 0 {name=MPBt4 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 160 0 1 {name=l133 lab=dl2_t4}
C {lab_pin.sym} 3980 130 0 0 {name=l134 lab=dl1_t4}
C {lab_pin.sym} 4020 100 0 1 {name=l135 lab=sb_t4}
C {lab_pin.sym} 4020 130 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 250 0 0 {name=MNBt4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=l137 lab=dl2_t4}
C {lab_pin.sym} 3980 250 0 0 {name=l138 lab=dl1_t4}
C {lab_pin.sym} 4020 280 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 4020 250 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 130 0 0 {name=MPCt4 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 160 0 1 {name=l141 lab=dl3_t4}
C {lab_pin.sym} 4380 130 0 0 {name=l142 lab=dl2_t4}
C {lab_pin.sym} 4420 100 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 4420 130 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 250 0 0 {name=MNCt4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 220 0 1 {name=l145 lab=dl3_t4}
C {lab_pin.sym} 4380 250 0 0 {name=l146 lab=dl2_t4}
C {lab_pin.sym} 4420 280 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 4420 250 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 50 0 0 {name=MEAt4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 20 0 1 {name=l149 lab=tc}
C {lab_pin.sym} 4780 50 0 0 {name=l150 lab=TRIM[4]}
C {lab_pin.sym} 4820 80 0 1 {name=l151 lab=pa_t4}
C {lab_pin.sym} 4820 50 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 170 0 0 {name=MEBt4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 140 0 1 {name=l153 lab=pa_t4}
C {lab_pin.sym} 4780 170 0 0 {name=l154 lab=dl3_t4}
C {lab_pin.sym} 4820 200 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 4820 170 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 50 0 0 {name=MECt4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 20 0 1 {name=l157 lab=tc}
C {lab_pin.sym} 5380 50 0 0 {name=l158 lab=inb_t4}
C {lab_pin.sym} 5420 80 0 1 {name=l159 lab=pb_t4}
C {lab_pin.sym} 5420 50 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 170 0 0 {name=MEDt4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 140 0 1 {name=l161 lab=pb_t4}
C {lab_pin.sym} 5380 170 0 0 {name=l162 lab=dl2_t4}
C {lab_pin.sym} 5420 200 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 5420 170 0 1 {name=l164 lab=VSS}
T {edge detect TRIM[3]} 6400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=MPIt3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 30 0 1 {name=l165 lab=inb_t3}
C {lab_pin.sym} 6380 0 0 0 {name=l166 lab=TRIM[3]}
C {lab_pin.sym} 6420 -30 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 6420 0 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6400 120 0 0 {name=MNIt3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 90 0 1 {name=l169 lab=inb_t3}
C {lab_pin.sym} 6380 120 0 0 {name=l170 lab=TRIM[3]}
C {lab_pin.sym} 6420 150 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 6420 120 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 0 0 0 {name=MSAt3 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6820 30 0 1 {name=l173 lab=sa_t3}
C {lab_pin.sym} 6780 0 0 0 {name=l174 lab=VBR}
C {lab_pin.sym} 6820 -30 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 6820 0 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6800 130 0 0 {name=MPAt3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 160 0 1 {name=l177 lab=dl1_t3}
C {lab_pin.sym} 6780 130 0 0 {name=l178 lab=TRIM[3]}
C {lab_pin.sym} 6820 100 0 1 {name=l179 lab=sa_t3}
C {lab_pin.sym} 6820 130 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6800 250 0 0 {name=MNAt3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 220 0 1 {name=l181 lab=dl1_t3}
C {lab_pin.sym} 6780 250 0 0 {name=l182 lab=TRIM[3]}
C {lab_pin.sym} 6820 280 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 6820 250 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=MSBt3 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 30 0 1 {name=l185 lab=sb_t3}
C {lab_pin.sym} 7180 0 0 0 {name=l186 lab=VBR}
C {lab_pin.sym} 7220 -30 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 7220 0 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 130 0 0 {name=MPBt3 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 160 0 1 {name=l189 lab=dl2_t3}
C {lab_pin.sym} 7180 130 0 0 {name=l190 lab=dl1_t3}
C {lab_pin.sym} 7220 100 0 1 {name=l191 lab=sb_t3}
C {lab_pin.sym} 7220 130 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7200 250 0 0 {name=MNBt3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 220 0 1 {name=l193 lab=dl2_t3}
C {lab_pin.sym} 7180 250 0 0 {name=l194 lab=dl1_t3}
C {lab_pin.sym} 7220 280 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 7220 250 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7600 130 0 0 {name=MPCt3 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 160 0 1 {name=l197 lab=dl3_t3}
C {lab_pin.sym} 7580 130 0 0 {name=l198 lab=dl2_t3}
C {lab_pin.sym} 7620 100 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 7620 130 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7600 250 0 0 {name=MNCt3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 220 0 1 {name=l201 lab=dl3_t3}
C {lab_pin.sym} 7580 250 0 0 {name=l202 lab=dl2_t3}
C {lab_pin.sym} 7620 280 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 7620 250 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8000 50 0 0 {name=MEAt3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 20 0 1 {name=l205 lab=tc}
C {lab_pin.sym} 7980 50 0 0 {name=l206 lab=TRIM[3]}
C {lab_pin.sym} 8020 80 0 1 {name=l207 lab=pa_t3}
C {lab_pin.sym} 8020 50 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8000 170 0 0 {name=MEBt3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 140 0 1 {name=l209 lab=pa_t3}
C {lab_pin.sym} 7980 170 0 0 {name=l210 lab=dl3_t3}
C {lab_pin.sym} 8020 200 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 8020 170 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8600 50 0 0 {name=MECt3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8620 20 0 1 {name=l213 lab=tc}
C {lab_pin.sym} 8580 50 0 0 {name=l214 lab=inb_t3}
C {lab_pin.sym} 8620 80 0 1 {name=l215 lab=pb_t3}
C {lab_pin.sym} 8620 50 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8600 170 0 0 {name=MEDt3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8620 140 0 1 {name=l217 lab=pb_t3}
C {lab_pin.sym} 8580 170 0 0 {name=l218 lab=dl2_t3}
C {lab_pin.sym} 8620 200 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 8620 170 0 1 {name=l220 lab=VSS}
T {edge detect TRIM[2]} 9600 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 0 0 0 {name=MPIt2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9620 30 0 1 {name=l221 lab=inb_t2}
C {lab_pin.sym} 9580 0 0 0 {name=l222 lab=TRIM[2]}
C {lab_pin.sym} 9620 -30 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 9620 0 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 9600 120 0 0 {name=MNIt2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9620 90 0 1 {name=l225 lab=inb_t2}
C {lab_pin.sym} 9580 120 0 0 {name=l226 lab=TRIM[2]}
C {lab_pin.sym} 9620 150 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 9620 120 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10000 0 0 0 {name=MSAt2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10020 30 0 1 {name=l229 lab=sa_t2}
C {lab_pin.sym} 9980 0 0 0 {name=l230 lab=VBR}
C {lab_pin.sym} 10020 -30 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 10020 0 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10000 130 0 0 {name=MPAt2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 160 0 1 {name=l233 lab=dl1_t2}
C {lab_pin.sym} 9980 130 0 0 {name=l234 lab=TRIM[2]}
C {lab_pin.sym} 10020 100 0 1 {name=l235 lab=sa_t2}
C {lab_pin.sym} 10020 130 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10000 250 0 0 {name=MNAt2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 220 0 1 {name=l237 lab=dl1_t2}
C {lab_pin.sym} 9980 250 0 0 {name=l238 lab=TRIM[2]}
C {lab_pin.sym} 10020 280 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 10020 250 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10400 0 0 0 {name=MSBt2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10420 30 0 1 {name=l241 lab=sb_t2}
C {lab_pin.sym} 10380 0 0 0 {name=l242 lab=VBR}
C {lab_pin.sym} 10420 -30 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 10420 0 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10400 130 0 0 {name=MPBt2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 160 0 1 {name=l245 lab=dl2_t2}
C {lab_pin.sym} 10380 130 0 0 {name=l246 lab=dl1_t2}
C {lab_pin.sym} 10420 100 0 1 {name=l247 lab=sb_t2}
C {lab_pin.sym} 10420 130 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10400 250 0 0 {name=MNBt2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 220 0 1 {name=l249 lab=dl2_t2}
C {lab_pin.sym} 10380 250 0 0 {name=l250 lab=dl1_t2}
C {lab_pin.sym} 10420 280 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 10420 250 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10800 130 0 0 {name=MPCt2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10820 160 0 1 {name=l253 lab=dl3_t2}
C {lab_pin.sym} 10780 130 0 0 {name=l254 lab=dl2_t2}
C {lab_pin.sym} 10820 100 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 10820 130 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10800 250 0 0 {name=MNCt2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10820 220 0 1 {name=l257 lab=dl3_t2}
C {lab_pin.sym} 10780 250 0 0 {name=l258 lab=dl2_t2}
C {lab_pin.sym} 10820 280 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 10820 250 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11200 50 0 0 {name=MEAt2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 20 0 1 {name=l261 lab=tc}
C {lab_pin.sym} 11180 50 0 0 {name=l262 lab=TRIM[2]}
C {lab_pin.sym} 11220 80 0 1 {name=l263 lab=pa_t2}
C {lab_pin.sym} 11220 50 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11200 170 0 0 {name=MEBt2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 140 0 1 {name=l265 lab=pa_t2}
C {lab_pin.sym} 11180 170 0 0 {name=l266 lab=dl3_t2}
C {lab_pin.sym} 11220 200 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 11220 170 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11800 50 0 0 {name=MECt2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11820 20 0 1 {name=l269 lab=tc}
C {lab_pin.sym} 11780 50 0 0 {name=l270 lab=inb_t2}
C {lab_pin.sym} 11820 80 0 1 {name=l271 lab=pb_t2}
C {lab_pin.sym} 11820 50 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11800 170 0 0 {name=MEDt2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11820 140 0 1 {name=l273 lab=pb_t2}
C {lab_pin.sym} 11780 170 0 0 {name=l274 lab=dl2_t2}
C {lab_pin.sym} 11820 200 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 11820 170 0 1 {name=l276 lab=VSS}
T {edge detect TRIM[1]} 12800 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 0 0 0 {name=MPIt1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12820 30 0 1 {name=l277 lab=inb_t1}
C {lab_pin.sym} 12780 0 0 0 {name=l278 lab=TRIM[1]}
C {lab_pin.sym} 12820 -30 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 12820 0 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 12800 120 0 0 {name=MNIt1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12820 90 0 1 {name=l281 lab=inb_t1}
C {lab_pin.sym} 12780 120 0 0 {name=l282 lab=TRIM[1]}
C {lab_pin.sym} 12820 150 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 12820 120 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 13200 0 0 0 {name=MSAt1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 13220 30 0 1 {name=l285 lab=sa_t1}
C {lab_pin.sym} 13180 0 0 0 {name=l286 lab=VBR}
C {lab_pin.sym} 13220 -30 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 13220 0 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 13200 130 0 0 {name=MPAt1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13220 160 0 1 {name=l289 lab=dl1_t1}
C {lab_pin.sym} 13180 130 0 0 {name=l290 lab=TRIM[1]}
C {lab_pin.sym} 13220 100 0 1 {name=l291 lab=sa_t1}
C {lab_pin.sym} 13220 130 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 13200 250 0 0 {name=MNAt1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13220 220 0 1 {name=l293 lab=dl1_t1}
C {lab_pin.sym} 13180 250 0 0 {name=l294 lab=TRIM[1]}
C {lab_pin.sym} 13220 280 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 13220 250 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 13600 0 0 0 {name=MSBt1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 13620 30 0 1 {name=l297 lab=sb_t1}
C {lab_pin.sym} 13580 0 0 0 {name=l298 lab=VBR}
C {lab_pin.sym} 13620 -30 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 13620 0 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 13600 130 0 0 {name=MPBt1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13620 160 0 1 {name=l301 lab=dl2_t1}
C {lab_pin.sym} 13580 130 0 0 {name=l302 lab=dl1_t1}
C {lab_pin.sym} 13620 100 0 1 {name=l303 lab=sb_t1}
C {lab_pin.sym} 13620 130 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 13600 250 0 0 {name=MNBt1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13620 220 0 1 {name=l305 lab=dl2_t1}
C {lab_pin.sym} 13580 250 0 0 {name=l306 lab=dl1_t1}
C {lab_pin.sym} 13620 280 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 13620 250 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 14000 130 0 0 {name=MPCt1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14020 160 0 1 {name=l309 lab=dl3_t1}
C {lab_pin.sym} 13980 130 0 0 {name=l310 lab=dl2_t1}
C {lab_pin.sym} 14020 100 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 14020 130 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 14000 250 0 0 {name=MNCt1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14020 220 0 1 {name=l313 lab=dl3_t1}
C {lab_pin.sym} 13980 250 0 0 {name=l314 lab=dl2_t1}
C {lab_pin.sym} 14020 280 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 14020 250 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 14400 50 0 0 {name=MEAt1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14420 20 0 1 {name=l317 lab=tc}
C {lab_pin.sym} 14380 50 0 0 {name=l318 lab=TRIM[1]}
C {lab_pin.sym} 14420 80 0 1 {name=l319 lab=pa_t1}
C {lab_pin.sym} 14420 50 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 14400 170 0 0 {name=MEBt1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14420 140 0 1 {name=l321 lab=pa_t1}
C {lab_pin.sym} 14380 170 0 0 {name=l322 lab=dl3_t1}
C {lab_pin.sym} 14420 200 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 14420 170 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 15000 50 0 0 {name=MECt1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 15020 20 0 1 {name=l325 lab=tc}
C {lab_pin.sym} 14980 50 0 0 {name=l326 lab=inb_t1}
C {lab_pin.sym} 15020 80 0 1 {name=l327 lab=pb_t1}
C {lab_pin.sym} 15020 50 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 15000 170 0 0 {name=MEDt1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 15020 140 0 1 {name=l329 lab=pb_t1}
C {lab_pin.sym} 14980 170 0 0 {name=l330 lab=dl2_t1}
C {lab_pin.sym} 15020 200 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 15020 170 0 1 {name=l332 lab=VSS}
T {edge detect TRIM[0]} 16000 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16000 0 0 0 {name=MPIt0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16020 30 0 1 {name=l333 lab=inb_t0}
C {lab_pin.sym} 15980 0 0 0 {name=l334 lab=TRIM[0]}
C {lab_pin.sym} 16020 -30 0 1 {name=l335 lab=VDD}
C {lab_pin.sym} 16020 0 0 1 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 16000 120 0 0 {name=MNIt0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16020 90 0 1 {name=l337 lab=inb_t0}
C {lab_pin.sym} 15980 120 0 0 {name=l338 lab=TRIM[0]}
C {lab_pin.sym} 16020 150 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 16020 120 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 16400 0 0 0 {name=MSAt0 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 16420 30 0 1 {name=l341 lab=sa_t0}
C {lab_pin.sym} 16380 0 0 0 {name=l342 lab=VBR}
C {lab_pin.sym} 16420 -30 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 16420 0 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 16400 130 0 0 {name=MPAt0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16420 160 0 1 {name=l345 lab=dl1_t0}
C {lab_pin.sym} 16380 130 0 0 {name=l346 lab=TRIM[0]}
C {lab_pin.sym} 16420 100 0 1 {name=l347 lab=sa_t0}
C {lab_pin.sym} 16420 130 0 1 {name=l348 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 16400 250 0 0 {name=MNAt0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16420 220 0 1 {name=l349 lab=dl1_t0}
C {lab_pin.sym} 16380 250 0 0 {name=l350 lab=TRIM[0]}
C {lab_pin.sym} 16420 280 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 16420 250 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 16800 0 0 0 {name=MSBt0 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 16820 30 0 1 {name=l353 lab=sb_t0}
C {lab_pin.sym} 16780 0 0 0 {name=l354 lab=VBR}
C {lab_pin.sym} 16820 -30 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 16820 0 0 1 {name=l356 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 16800 130 0 0 {name=MPBt0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16820 160 0 1 {name=l357 lab=dl2_t0}
C {lab_pin.sym} 16780 130 0 0 {name=l358 lab=dl1_t0}
C {lab_pin.sym} 16820 100 0 1 {name=l359 lab=sb_t0}
C {lab_pin.sym} 16820 130 0 1 {name=l360 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 16800 250 0 0 {name=MNBt0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16820 220 0 1 {name=l361 lab=dl2_t0}
C {lab_pin.sym} 16780 250 0 0 {name=l362 lab=dl1_t0}
C {lab_pin.sym} 16820 280 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 16820 250 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 17200 130 0 0 {name=MPCt0 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 17220 160 0 1 {name=l365 lab=dl3_t0}
C {lab_pin.sym} 17180 130 0 0 {name=l366 lab=dl2_t0}
C {lab_pin.sym} 17220 100 0 1 {name=l367 lab=VDD}
C {lab_pin.sym} 17220 130 0 1 {name=l368 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 17200 250 0 0 {name=MNCt0 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 17220 220 0 1 {name=l369 lab=dl3_t0}
C {lab_pin.sym} 17180 250 0 0 {name=l370 lab=dl2_t0}
C {lab_pin.sym} 17220 280 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 17220 250 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 17600 50 0 0 {name=MEAt0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 17620 20 0 1 {name=l373 lab=tc}
C {lab_pin.sym} 17580 50 0 0 {name=l374 lab=TRIM[0]}
C {lab_pin.sym} 17620 80 0 1 {name=l375 lab=pa_t0}
C {lab_pin.sym} 17620 50 0 1 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 17600 170 0 0 {name=MEBt0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 17620 140 0 1 {name=l377 lab=pa_t0}
C {lab_pin.sym} 17580 170 0 0 {name=l378 lab=dl3_t0}
C {lab_pin.sym} 17620 200 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 17620 170 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 18200 50 0 0 {name=MECt0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 18220 20 0 1 {name=l381 lab=tc}
C {lab_pin.sym} 18180 50 0 0 {name=l382 lab=inb_t0}
C {lab_pin.sym} 18220 80 0 1 {name=l383 lab=pb_t0}
C {lab_pin.sym} 18220 50 0 1 {name=l384 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 18200 170 0 0 {name=MEDt0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 18220 140 0 1 {name=l385 lab=pb_t0}
C {lab_pin.sym} 18180 170 0 0 {name=l386 lab=dl2_t0}
C {lab_pin.sym} 18220 200 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 18220 170 0 1 {name=l388 lab=VSS}
T {edge detect TEST} 19200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 19200 0 0 0 {name=MPItest W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 19220 30 0 1 {name=l389 lab=inb_test}
C {lab_pin.sym} 19180 0 0 0 {name=l390 lab=TEST}
C {lab_pin.sym} 19220 -30 0 1 {name=l391 lab=VDD}
C {lab_pin.sym} 19220 0 0 1 {name=l392 lab=VDD}
T {minimum load on the pin} 19290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 19200 120 0 0 {name=MNItest W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 19220 90 0 1 {name=l393 lab=inb_test}
C {lab_pin.sym} 19180 120 0 0 {name=l394 lab=TEST}
C {lab_pin.sym} 19220 150 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 19220 120 0 1 {name=l396 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 19600 0 0 0 {name=MSAtest W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 19620 30 0 1 {name=l397 lab=sa_test}
C {lab_pin.sym} 19580 0 0 0 {name=l398 lab=VBR}
C {lab_pin.sym} 19620 -30 0 1 {name=l399 lab=VDD}
C {lab_pin.sym} 19620 0 0 1 {name=l400 lab=VDD}
T {unit starves the pull-up} 19690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 19600 130 0 0 {name=MPAtest W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 19620 160 0 1 {name=l401 lab=dl1_test}
C {lab_pin.sym} 19580 130 0 0 {name=l402 lab=TEST}
C {lab_pin.sym} 19620 100 0 1 {name=l403 lab=sa_test}
C {lab_pin.sym} 19620 130 0 1 {name=l404 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 19600 250 0 0 {name=MNAtest W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 19620 220 0 1 {name=l405 lab=dl1_test}
C {lab_pin.sym} 19580 250 0 0 {name=l406 lab=TEST}
C {lab_pin.sym} 19620 280 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 19620 250 0 1 {name=l408 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20000 0 0 0 {name=MSBtest W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20020 30 0 1 {name=l409 lab=sb_test}
C {lab_pin.sym} 19980 0 0 0 {name=l410 lab=VBR}
C {lab_pin.sym} 20020 -30 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 20020 0 0 1 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 20000 130 0 0 {name=MPBtest W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20020 160 0 1 {name=l413 lab=dl2_test}
C {lab_pin.sym} 19980 130 0 0 {name=l414 lab=dl1_test}
C {lab_pin.sym} 20020 100 0 1 {name=l415 lab=sb_test}
C {lab_pin.sym} 20020 130 0 1 {name=l416 lab=VDD}
T {gate area sets the pulse} 20090 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20000 250 0 0 {name=MNBtest W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20020 220 0 1 {name=l417 lab=dl2_test}
C {lab_pin.sym} 19980 250 0 0 {name=l418 lab=dl1_test}
C {lab_pin.sym} 20020 280 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 20020 250 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20400 130 0 0 {name=MPCtest W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20420 160 0 1 {name=l421 lab=dl3_test}
C {lab_pin.sym} 20380 130 0 0 {name=l422 lab=dl2_test}
C {lab_pin.sym} 20420 100 0 1 {name=l423 lab=VDD}
C {lab_pin.sym} 20420 130 0 1 {name=l424 lab=VDD}
T {load on dl2 sets the other pulse} 20490 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20400 250 0 0 {name=MNCtest W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20420 220 0 1 {name=l425 lab=dl3_test}
C {lab_pin.sym} 20380 250 0 0 {name=l426 lab=dl2_test}
C {lab_pin.sym} 20420 280 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 20420 250 0 1 {name=l428 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20800 50 0 0 {name=MEAtest W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20820 20 0 1 {name=l429 lab=tc}
C {lab_pin.sym} 20780 50 0 0 {name=l430 lab=TEST}
C {lab_pin.sym} 20820 80 0 1 {name=l431 lab=pa_test}
C {lab_pin.sym} 20820 50 0 1 {name=l432 lab=VSS}
T {rising edge, 1 um empties ct in the pulse} 20890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20800 170 0 0 {name=MEBtest W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20820 140 0 1 {name=l433 lab=pa_test}
C {lab_pin.sym} 20780 170 0 0 {name=l434 lab=dl3_test}
C {lab_pin.sym} 20820 200 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 20820 170 0 1 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 21400 50 0 0 {name=MECtest W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 21420 20 0 1 {name=l437 lab=tc}
C {lab_pin.sym} 21380 50 0 0 {name=l438 lab=inb_test}
C {lab_pin.sym} 21420 80 0 1 {name=l439 lab=pb_test}
C {lab_pin.sym} 21420 50 0 1 {name=l440 lab=VSS}
T {falling edge} 21490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 21400 170 0 0 {name=MEDtest W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 21420 140 0 1 {name=l441 lab=pb_test}
C {lab_pin.sym} 21380 170 0 0 {name=l442 lab=dl2_test}
C {lab_pin.sym} 21420 200 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 21420 170 0 1 {name=l444 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7400 -1100 0 0 {name=MHOLD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 -1130 0 1 {name=l445 lab=tc}
C {lab_pin.sym} 7380 -1100 0 0 {name=l446 lab=TEST}
C {lab_pin.sym} 7420 -1070 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 7420 -1100 0 1 {name=l448 lab=VSS}
T {holds tc empty while TEST is high, so ARM stays low} 7490 -1110 0 0 0.2 0.2 {}
T {minimum size still outdrives MRF (L=2) and the 50 nA charge many times over} 7490 -1090 0 0 0.2 0.2 {}
