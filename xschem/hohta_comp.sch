v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=VBE}
C {ipin.sym} -400 -1040 0 0 {name=p5 lab=VSET}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=VCLR}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=RDY}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=ARM}
C {opin.sym} -400 -880 0 0 {name=p9 lab=OUT}
T {first stage} 0 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1100 0 0 {name=MT0 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 1 {name=l10 lab=cs}
C {lab_pin.sym} -20 -1100 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 20 -1130 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 -1100 0 1 {name=l13 lab=VDD}
T {tail, 4 units 1 uA} 90 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1100 0 0 {name=MT1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -1070 0 1 {name=l14 lab=cs}
C {lab_pin.sym} 380 -1100 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 420 -1130 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -1100 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1100 0 0 {name=MT2 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1070 0 1 {name=l18 lab=cs}
C {lab_pin.sym} 780 -1100 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 820 -1130 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 820 -1100 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1100 0 0 {name=MT3 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1070 0 1 {name=l22 lab=cs}
C {lab_pin.sym} 1180 -1100 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 1220 -1130 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1220 -1100 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -850 0 0 {name=M1 W=24 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -820 0 1 {name=l26 lab=da}
C {lab_pin.sym} -20 -850 0 0 {name=l27 lab=VBE}
C {lab_pin.sym} 20 -880 0 1 {name=l28 lab=cs}
C {lab_pin.sym} 20 -850 0 1 {name=l29 lab=cs}
T {48 um2 for offset, W/L 12 for tail headroom} 90 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -850 0 0 {name=M2 W=24 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -820 0 1 {name=l30 lab=db}
C {lab_pin.sym} 380 -850 0 0 {name=l31 lab=ref}
C {lab_pin.sym} 420 -880 0 1 {name=l32 lab=cs}
C {lab_pin.sym} 420 -850 0 1 {name=l33 lab=cs}
T {pair well tied to cs} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M3 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l34 lab=da}
C {lab_pin.sym} -20 -600 0 0 {name=l35 lab=da}
C {lab_pin.sym} 20 -570 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l37 lab=VSS}
T {32 um2, lvt keeps pair drain low at ff 140 C} 90 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=M4 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l38 lab=db}
C {lab_pin.sym} 780 -600 0 0 {name=l39 lab=da}
C {lab_pin.sym} 820 -570 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 820 -600 0 1 {name=l41 lab=VSS}
T {second stage} 1800 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1100 0 0 {name=M6 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -1070 0 1 {name=l42 lab=st2}
C {lab_pin.sym} 1780 -1100 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1820 -1130 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1820 -1100 0 1 {name=l45 lab=VDD}
T {1 unit} 1890 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -850 0 0 {name=M5 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -880 0 1 {name=l46 lab=st2}
C {lab_pin.sym} 1780 -850 0 0 {name=l47 lab=db}
C {lab_pin.sym} 1820 -820 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1820 -850 0 1 {name=l49 lab=VSS}
T {M3 current density at one unit} 1890 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -650 0 0 {name=MO1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -620 0 1 {name=l50 lab=so1}
C {lab_pin.sym} 1780 -650 0 0 {name=l51 lab=st2}
C {lab_pin.sym} 1820 -680 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1820 -650 0 1 {name=l53 lab=VDD}
T {schmitt, st2 crosses slowly} 1890 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -520 0 0 {name=MO2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -490 0 1 {name=l54 lab=outb}
C {lab_pin.sym} 1780 -520 0 0 {name=l55 lab=st2}
C {lab_pin.sym} 1820 -550 0 1 {name=l56 lab=so1}
C {lab_pin.sym} 1820 -520 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MO3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l58 lab=outb}
C {lab_pin.sym} 1780 -400 0 0 {name=l59 lab=st2}
C {lab_pin.sym} 1820 -370 0 1 {name=l60 lab=so2}
C {lab_pin.sym} 1820 -400 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 1 {name=l62 lab=so2}
C {lab_pin.sym} 1780 -280 0 0 {name=l63 lab=st2}
C {lab_pin.sym} 1820 -250 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1820 -280 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -850 0 0 {name=MO5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -820 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2180 -850 0 0 {name=l67 lab=outb}
C {lab_pin.sym} 2220 -880 0 1 {name=l68 lab=so1}
C {lab_pin.sym} 2220 -850 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MO6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l71 lab=outb}
C {lab_pin.sym} 2220 -370 0 1 {name=l72 lab=so2}
C {lab_pin.sym} 2220 -400 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -650 0 0 {name=MPO2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -620 0 1 {name=l74 lab=OUT}
C {lab_pin.sym} 2580 -650 0 0 {name=l75 lab=outb}
C {lab_pin.sym} 2620 -680 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2620 -650 0 1 {name=l77 lab=VDD}
T {drives 10 fF and the nand} 2690 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -530 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -560 0 1 {name=l78 lab=OUT}
C {lab_pin.sym} 2580 -530 0 0 {name=l79 lab=outb}
C {lab_pin.sym} 2620 -500 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2620 -530 0 1 {name=l81 lab=VSS}
T {reference select} 3000 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1100 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -1130 0 1 {name=l82 lab=VSET}
C {lab_pin.sym} 2980 -1100 0 0 {name=l83 lab=clrb}
C {lab_pin.sym} 3020 -1070 0 1 {name=l84 lab=ref}
C {lab_pin.sym} 3020 -1100 0 1 {name=l85 lab=VSS}
T {minimum, equal gate area} 3090 -1110 0 0 0.2 0.2 {}
T {pfet wells on VQ, above every tap they pass (VSET too while testing),} 3090 -970 0 0 0.2 0.2 {}
T {so no well junction on ref moves with a supply step} 3090 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -950 0 0 {name=MSP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -920 0 1 {name=l86 lab=ref}
C {lab_pin.sym} 2980 -950 0 0 {name=l87 lab=clr}
C {lab_pin.sym} 3020 -980 0 1 {name=l88 lab=VSET}
C {lab_pin.sym} 3020 -950 0 1 {name=l89 lab=VQ}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -750 0 0 {name=MCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -780 0 1 {name=l90 lab=VCLR}
C {lab_pin.sym} 2980 -750 0 0 {name=l91 lab=clr}
C {lab_pin.sym} 3020 -720 0 1 {name=l92 lab=ref}
C {lab_pin.sym} 3020 -750 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MCP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l94 lab=ref}
C {lab_pin.sym} 2980 -600 0 0 {name=l95 lab=clrb}
C {lab_pin.sym} 3020 -630 0 1 {name=l96 lab=VCLR}
C {lab_pin.sym} 3020 -600 0 1 {name=l97 lab=VQ}
T {clear enable} 4000 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -1100 0 0 {name=MG1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -1070 0 1 {name=l98 lab=clrb}
C {lab_pin.sym} 3980 -1100 0 0 {name=l99 lab=OUT}
C {lab_pin.sym} 4020 -1130 0 1 {name=l100 lab=VQ}
C {lab_pin.sym} 4020 -1100 0 1 {name=l101 lab=VDD}
T {minimum logic} 4090 -1110 0 0 0.2 0.2 {}
T {clrb and clr switch from VQ, so the gate drives and their overlap on ref stay still in a supply step.} 4000 -1200 0 0 0.2 0.2 {}
T {The drive wells stay on VDD, where a step reaches only the actively driven drains.} 4000 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -1100 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -1070 0 1 {name=l102 lab=clrb}
C {lab_pin.sym} 4380 -1100 0 0 {name=l103 lab=RDY}
C {lab_pin.sym} 4420 -1130 0 1 {name=l104 lab=VQ}
C {lab_pin.sym} 4420 -1100 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -1100 0 0 {name=MG3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -1070 0 1 {name=l106 lab=clrb}
C {lab_pin.sym} 4780 -1100 0 0 {name=l107 lab=ARM}
C {lab_pin.sym} 4820 -1130 0 1 {name=l108 lab=VQ}
C {lab_pin.sym} 4820 -1100 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -900 0 0 {name=MG4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -930 0 1 {name=l110 lab=clrb}
C {lab_pin.sym} 3980 -900 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 4020 -870 0 1 {name=l112 lab=g1}
C {lab_pin.sym} 4020 -900 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -780 0 0 {name=MG5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -810 0 1 {name=l114 lab=g1}
C {lab_pin.sym} 3980 -780 0 0 {name=l115 lab=RDY}
C {lab_pin.sym} 4020 -750 0 1 {name=l116 lab=g2}
C {lab_pin.sym} 4020 -780 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -660 0 0 {name=MG6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -690 0 1 {name=l118 lab=g2}
C {lab_pin.sym} 3980 -660 0 0 {name=l119 lab=ARM}
C {lab_pin.sym} 4020 -630 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 4020 -660 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -850 0 0 {name=MPG7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -820 0 1 {name=l122 lab=clr}
C {lab_pin.sym} 4780 -850 0 0 {name=l123 lab=clrb}
C {lab_pin.sym} 4820 -880 0 1 {name=l124 lab=VQ}
C {lab_pin.sym} 4820 -850 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -730 0 0 {name=MNG7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -760 0 1 {name=l126 lab=clr}
C {lab_pin.sym} 4780 -730 0 0 {name=l127 lab=clrb}
C {lab_pin.sym} 4820 -700 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 4820 -730 0 1 {name=l129 lab=VSS}
T {quiet rail} 5400 -1300 0 0 0.2 0.2 {}
T {two L=8 in series onto 1.7 pF of gate oxide, about 1 us, so 100 ns edges barely reach VQ} 5490 -1260 0 0 0.2 0.2 {}
T {the clear logic runs from VQ inside the comparator's loop: six in series (2.3 MOhm) made every dc point need gmin stepping} 5490 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -1100 0 0 {name=MR1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -1070 0 1 {name=l130 lab=VQ}
C {lab_pin.sym} 5380 -1100 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 5420 -1130 0 1 {name=l132 lab=rq1}
C {lab_pin.sym} 5420 -1100 0 1 {name=l133 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -980 0 0 {name=MR2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -950 0 1 {name=l134 lab=rq1}
C {lab_pin.sym} 5380 -980 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 5420 -1010 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 5420 -980 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -1100 0 0 {name=MQ W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -1130 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 5780 -1100 0 0 {name=l155 lab=VQ}
C {lab_pin.sym} 5820 -1070 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 5820 -1100 0 1 {name=l157 lab=VSS}
T {200 um2 of gate oxide, 1.7 pF} 5890 -1110 0 0 0.2 0.2 {}
