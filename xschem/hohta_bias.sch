v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -280 0 0 {name=p183 lab=VBR}
C {opin.sym} -400 -240 0 0 {name=p4 lab=RDY}
T {beta multiplier, K = 4, cascoded on both sides} 0 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MREF W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {name=p5 lab=VBP}
C {lab_pin.sym} 380 -800 0 0 {name=p6 lab=VBP}
C {lab_pin.sym} 420 -830 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} 420 -800 0 0 {name=p8 lab=VDD}
T {reference diode, unit device of the vbp contract} 380 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MLOOP W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=p9 lab=PLD}
C {lab_pin.sym} -20 -800 0 0 {name=p10 lab=VBP}
C {lab_pin.sym} 20 -830 0 0 {name=p11 lab=VDD}
C {lab_pin.sym} 20 -800 0 0 {name=p12 lab=VDD}
T {unit copy feeding m1 through mpc, loop break for the return ratio} -20 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -800 0 0 {name=CDEC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {name=p13 lab=VBP}
C {lab_pin.sym} 800 -770 0 0 {name=p14 lab=VDD}
T {holds vsg of the users against drain kicks} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=p15 lab=VBN}
C {lab_pin.sym} -20 -400 0 0 {name=p16 lab=VBN}
C {lab_pin.sym} 20 -370 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 20 -400 0 0 {name=p18 lab=VSS}
T {wide for weak inversion, gm set by ln 4 over r} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M2A W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=p19 lab=N2D}
C {lab_pin.sym} 380 -400 0 0 {name=p20 lab=VBN}
C {lab_pin.sym} 420 -370 0 0 {name=p21 lab=RS}
C {lab_pin.sym} 420 -400 0 0 {name=p22 lab=VSS}
T {four copies of m1, k = 4} 380 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=M2B W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=p23 lab=N2D}
C {lab_pin.sym} 700 -400 0 0 {name=p24 lab=VBN}
C {lab_pin.sym} 740 -370 0 0 {name=p25 lab=RS}
C {lab_pin.sym} 740 -400 0 0 {name=p26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M2C W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=p27 lab=N2D}
C {lab_pin.sym} 1020 -400 0 0 {name=p28 lab=VBN}
C {lab_pin.sym} 1060 -370 0 0 {name=p29 lab=RS}
C {lab_pin.sym} 1060 -400 0 0 {name=p30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -400 0 0 {name=M2D W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 0 {name=p31 lab=N2D}
C {lab_pin.sym} 1340 -400 0 0 {name=p32 lab=VBN}
C {lab_pin.sym} 1380 -370 0 0 {name=p33 lab=RS}
C {lab_pin.sym} 1380 -400 0 0 {name=p34 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R1 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=p35 lab=RS}
C {lab_pin.sym} 400 30 0 0 {name=p36 lab=RS1}
C {lab_pin.sym} 380 0 0 0 {name=p37 lab=VSS}
T {seven units, about 160 kohm, for 245 nA at tt 27 C with m2 cascoded} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R2 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=p38 lab=RS1}
C {lab_pin.sym} 600 30 0 0 {name=p39 lab=RS2}
C {lab_pin.sym} 580 0 0 0 {name=p40 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R3 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=p41 lab=RS2}
C {lab_pin.sym} 800 30 0 0 {name=p42 lab=RS3}
C {lab_pin.sym} 780 0 0 0 {name=p43 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=R4 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p44 lab=RS3}
C {lab_pin.sym} 1000 30 0 0 {name=p45 lab=RS4}
C {lab_pin.sym} 980 0 0 0 {name=p46 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R5 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p47 lab=RS4}
C {lab_pin.sym} 1200 30 0 0 {name=p48 lab=RS5}
C {lab_pin.sym} 1180 0 0 0 {name=p49 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=R6 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=p50 lab=RS5}
C {lab_pin.sym} 1400 30 0 0 {name=p51 lab=RS6}
C {lab_pin.sym} 1380 0 0 0 {name=p52 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 0 0 0 {name=R7 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=p53 lab=RS6}
C {lab_pin.sym} 1600 30 0 0 {name=p54 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=p55 lab=VSS}
T {start-up, off while the current is good} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSTART W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p59 lab=VBP}
C {lab_pin.sym} -20 600 0 0 {name=p60 lab=KICK}
C {lab_pin.sym} 20 630 0 0 {name=p61 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p62 lab=VSS}
T {pulls vbp low while the current is low} -20 645 0 0 0.2 0.2 {}
T {current detector, trips at half the current} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MSENSE W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p63 lab=SENSE}
C {lab_pin.sym} -20 1200 0 0 {name=p64 lab=VBP}
C {lab_pin.sym} 20 1170 0 0 {name=p65 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=p66 lab=VDD}
T {unit copy of the bias current} -20 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MREPLICA1 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=p67 lab=SENSE}
C {lab_pin.sym} -20 1600 0 0 {name=p68 lab=VBN}
C {lab_pin.sym} 20 1630 0 0 {name=p69 lab=RD}
C {lab_pin.sym} 20 1600 0 0 {name=p70 lab=VSS}
T {replica of m2 at half size, balances the copy at half current} -20 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MREPLICA2 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=p71 lab=SENSE}
C {lab_pin.sym} 380 1600 0 0 {name=p72 lab=VBN}
C {lab_pin.sym} 420 1630 0 0 {name=p73 lab=RD}
C {lab_pin.sym} 420 1600 0 0 {name=p74 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MLEAK W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=p75 lab=SENSE}
C {lab_pin.sym} 780 1600 0 0 {name=p76 lab=VSS}
C {lab_pin.sym} 820 1630 0 0 {name=p77 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=p78 lab=VSS}
T {off-state leakage above that of msense, sense low with no current} 780 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2000 0 0 {name=R9 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=p79 lab=RD}
C {lab_pin.sym} 400 2030 0 0 {name=p80 lab=RD1}
C {lab_pin.sym} 380 2000 0 0 {name=p81 lab=VSS}
T {same chain as the core} 380 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2000 0 0 {name=R10 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=p82 lab=RD1}
C {lab_pin.sym} 600 2030 0 0 {name=p83 lab=RD2}
C {lab_pin.sym} 580 2000 0 0 {name=p84 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2000 0 0 {name=R11 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=p85 lab=RD2}
C {lab_pin.sym} 800 2030 0 0 {name=p86 lab=RD3}
C {lab_pin.sym} 780 2000 0 0 {name=p87 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 2000 0 0 {name=R12 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 0 {name=p88 lab=RD3}
C {lab_pin.sym} 1000 2030 0 0 {name=p89 lab=RD4}
C {lab_pin.sym} 980 2000 0 0 {name=p90 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2000 0 0 {name=R13 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=p91 lab=RD4}
C {lab_pin.sym} 1200 2030 0 0 {name=p92 lab=RD5}
C {lab_pin.sym} 1180 2000 0 0 {name=p93 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2000 0 0 {name=R14 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1970 0 0 {name=p94 lab=RD5}
C {lab_pin.sym} 1400 2030 0 0 {name=p95 lab=RD6}
C {lab_pin.sym} 1380 2000 0 0 {name=p96 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2000 0 0 {name=R15 L=112 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=p97 lab=RD6}
C {lab_pin.sym} 1600 2030 0 0 {name=p98 lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=p99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MINVP W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=p103 lab=KICK}
C {lab_pin.sym} 1180 1200 0 0 {name=p104 lab=SENSE}
C {lab_pin.sym} 1220 1170 0 0 {name=p105 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=p106 lab=VDD}
T {l = 0.35 for low leakage at 140 C} 1180 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1520 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1490 0 0 {name=p107 lab=KICK}
C {lab_pin.sym} 1180 1520 0 0 {name=p108 lab=SENSE}
C {lab_pin.sym} 1220 1550 0 0 {name=p109 lab=VSS}
C {lab_pin.sym} 1220 1520 0 0 {name=p110 lab=VSS}
T {minimum, keeps sense lightly loaded} 1180 1565 0 0 0.2 0.2 {}
T {supply check, supok high above 1.29 to 1.54 V} 3800 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -800 0 0 {name=MSUPP W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -770 0 0 {name=p111 lab=SUPOK}
C {lab_pin.sym} 3780 -800 0 0 {name=p112 lab=VSS}
C {lab_pin.sym} 3820 -830 0 0 {name=p113 lab=VDD}
C {lab_pin.sym} 3820 -800 0 0 {name=p114 lab=VDD}
T {near zero tc, trips 1.29 to 1.54 V over every corner and its crossings, under 1.62 V} 3780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -400 0 0 {name=MSUPN W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 0 {name=p115 lab=SUPOK}
C {lab_pin.sym} 3780 -400 0 0 {name=p116 lab=VBN}
C {lab_pin.sym} 3820 -370 0 0 {name=p117 lab=VSS}
C {lab_pin.sym} 3820 -400 0 0 {name=p118 lab=VSS}
T {half a unit, lowers the trip at ss and 140 C} 3780 -355 0 0 0.2 0.2 {}
T {fault = nand(sense, supok)} 3800 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 500 0 0 {name=MFP1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 530 0 0 {name=p119 lab=FAULT}
C {lab_pin.sym} 3780 500 0 0 {name=p120 lab=SENSE}
C {lab_pin.sym} 3820 470 0 0 {name=p121 lab=VDD}
C {lab_pin.sym} 3820 500 0 0 {name=p122 lab=VDD}
T {l = 0.35 for low leakage at 140 C} 3780 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 500 0 0 {name=MFP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 530 0 0 {name=p123 lab=FAULT}
C {lab_pin.sym} 4380 500 0 0 {name=p124 lab=SUPOK}
C {lab_pin.sym} 4420 470 0 0 {name=p125 lab=VDD}
C {lab_pin.sym} 4420 500 0 0 {name=p126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 840 0 0 {name=MFN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 810 0 0 {name=p127 lab=FAULT}
C {lab_pin.sym} 3780 840 0 0 {name=p128 lab=SENSE}
C {lab_pin.sym} 3820 870 0 0 {name=p129 lab=NAND}
C {lab_pin.sym} 3820 840 0 0 {name=p130 lab=VSS}
T {minimum, logic} 3780 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1160 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1130 0 0 {name=p131 lab=NAND}
C {lab_pin.sym} 3780 1160 0 0 {name=p132 lab=SUPOK}
C {lab_pin.sym} 3820 1190 0 0 {name=p133 lab=VSS}
C {lab_pin.sym} 3820 1160 0 0 {name=p134 lab=VSS}
T {ready timer, about 20 us from the end of a fault} 2400 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=MCHARGE W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -770 0 0 {name=p135 lab=RAMP}
C {lab_pin.sym} 2380 -800 0 0 {name=p136 lab=VBP}
C {lab_pin.sym} 2420 -830 0 0 {name=p137 lab=VDD}
C {lab_pin.sym} 2420 -800 0 0 {name=p138 lab=VDD}
T {unit current into the timing capacitor} 2380 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MCLEAR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=p139 lab=RAMP}
C {lab_pin.sym} 2380 -400 0 0 {name=p140 lab=FAULT}
C {lab_pin.sym} 2420 -370 0 0 {name=p141 lab=VSS}
C {lab_pin.sym} 2420 -400 0 0 {name=p142 lab=VSS}
T {empties the capacitor during a fault} 2380 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=C1 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 0 {name=p143 lab=RAMP}
C {lab_pin.sym} 2800 -370 0 0 {name=p144 lab=VSS}
T {4.4 pF in all} 2780 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=C2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -430 0 0 {name=p145 lab=RAMP}
C {lab_pin.sym} 3000 -370 0 0 {name=p146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -400 0 0 {name=C3 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -430 0 0 {name=p147 lab=RAMP}
C {lab_pin.sym} 3200 -370 0 0 {name=p148 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -400 0 0 {name=C4 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -430 0 0 {name=p149 lab=RAMP}
C {lab_pin.sym} 3400 -370 0 0 {name=p150 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MTHRESH W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=p151 lab=WAIT}
C {lab_pin.sym} 2380 200 0 0 {name=p152 lab=RAMP}
C {lab_pin.sym} 2420 170 0 0 {name=p153 lab=VDD}
C {lab_pin.sym} 2420 200 0 0 {name=p154 lab=VDD}
T {trips about one vsg below vdd, tracks the current over corners} 2380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MSINK W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=p155 lab=WAIT}
C {lab_pin.sym} 2380 600 0 0 {name=p156 lab=VBN}
C {lab_pin.sym} 2420 630 0 0 {name=p157 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=p158 lab=VSS}
T {about 50 nA against mthresh} 2380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MHOLD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=p159 lab=WAIT}
C {lab_pin.sym} 2980 200 0 0 {name=p160 lab=RDY}
C {lab_pin.sym} 3020 230 0 0 {name=p161 lab=HOLD}
C {lab_pin.sym} 3020 200 0 0 {name=p162 lab=VSS}
T {latches wait low once rdy rises} 2980 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MHOLDEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=p163 lab=HOLD}
C {lab_pin.sym} 2980 600 0 0 {name=p164 lab=RAMP}
C {lab_pin.sym} 3020 630 0 0 {name=p165 lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=p166 lab=VSS}
T {no latch while ramp is low, so rdy powers up low} 2980 645 0 0 0.2 0.2 {}
T {rdy = nor(wait, fault)} 2400 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MNORP1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=p167 lab=PULLUP}
C {lab_pin.sym} 2380 1200 0 0 {name=p168 lab=WAIT}
C {lab_pin.sym} 2420 1170 0 0 {name=p169 lab=VDD}
C {lab_pin.sym} 2420 1200 0 0 {name=p170 lab=VDD}
T {l = 0.35 for low leakage at 140 C} 2380 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1520 0 0 {name=MNORP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1550 0 0 {name=p171 lab=RDY}
C {lab_pin.sym} 2380 1520 0 0 {name=p172 lab=FAULT}
C {lab_pin.sym} 2420 1490 0 0 {name=p173 lab=PULLUP}
C {lab_pin.sym} 2420 1520 0 0 {name=p174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MNORN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=p175 lab=RDY}
C {lab_pin.sym} 2780 1800 0 0 {name=p176 lab=WAIT}
C {lab_pin.sym} 2820 1830 0 0 {name=p177 lab=VSS}
C {lab_pin.sym} 2820 1800 0 0 {name=p178 lab=VSS}
T {minimum, logic} 2780 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=MNORN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 0 {name=p179 lab=RDY}
C {lab_pin.sym} 3180 1800 0 0 {name=p180 lab=FAULT}
C {lab_pin.sym} 3220 1830 0 0 {name=p181 lab=VSS}
C {lab_pin.sym} 3220 1800 0 0 {name=p182 lab=VSS}
T {re-arm leg, its own diode so the timer's kicks stay off vbp} 0 -1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1400 0 0 {name=MRDIODE W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1370 0 0 {name=p184 lab=VBR}
C {lab_pin.sym} -20 -1400 0 0 {name=p185 lab=VBR}
C {lab_pin.sym} 20 -1430 0 0 {name=p186 lab=VDD}
C {lab_pin.sym} 20 -1400 0 0 {name=p187 lab=VDD}
T {unit device, as mref, so the timer's units copy the bias current} -20 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1400 0 0 {name=MRSINK W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1430 0 0 {name=p188 lab=VBR}
C {lab_pin.sym} 380 -1400 0 0 {name=p189 lab=VBN}
C {lab_pin.sym} 420 -1370 0 0 {name=p190 lab=VSS}
C {lab_pin.sym} 420 -1400 0 0 {name=p191 lab=VSS}
T {copy of m1} 380 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPC W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=p192 lab=VBN}
C {lab_pin.sym} -20 -600 0 0 {name=p193 lab=VBP}
C {lab_pin.sym} 20 -630 0 0 {name=p194 lab=PLD}
C {lab_pin.sym} 20 -600 0 0 {name=p195 lab=VDD}
T {self-cascode of mloop, 230 times its w/l, so mloop keeps 0.3 V or more and its current ignores vdd} -20 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=MNC W=20 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=p196 lab=VBP}
C {lab_pin.sym} 380 -600 0 0 {name=p197 lab=VNC}
C {lab_pin.sym} 420 -570 0 0 {name=p198 lab=N2D}
C {lab_pin.sym} 420 -600 0 0 {name=p199 lab=VSS}
T {cascode of m2, as wide as the four copies; lvt so that m2 keeps 0.17 V at ss and -40 C} 380 -555 0 0 0.2 0.2 {}
T {cascode bias} 1200 -1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1400 0 0 {name=MNCS W=1 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1370 0 0 {name=p200 lab=VNC}
C {lab_pin.sym} 1180 -1400 0 0 {name=p201 lab=VBP}
C {lab_pin.sym} 1220 -1430 0 0 {name=p202 lab=VDD}
C {lab_pin.sym} 1220 -1400 0 0 {name=p203 lab=VDD}
T {a quarter of the unit current, about 60 nA, on vbp so that the kick starts it} 1180 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1400 0 0 {name=MNCB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1430 0 0 {name=p204 lab=VNC}
C {lab_pin.sym} 1580 -1400 0 0 {name=p205 lab=VNC}
C {lab_pin.sym} 1620 -1370 0 0 {name=p206 lab=VSS}
C {lab_pin.sym} 1620 -1400 0 0 {name=p207 lab=VSS}
T {narrow and long, so vnc sits 0.1 to 0.17 V above vbn} 1580 -1355 0 0 0.2 0.2 {}
