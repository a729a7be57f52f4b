v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/hohta_taps.py: change the script, not this file} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=l1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=l2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=l3 lab=VREF}
C {ipin.sym} -400 -280 0 0 {name=l4 lab=TRIM[4:0]}
C {ipin.sym} -400 -240 0 0 {name=l5 lab=RANGE}
C {ipin.sym} -400 -200 0 0 {name=l6 lab=TEST}
C {opin.sym} -400 -160 0 0 {name=l7 lab=VSET}
C {opin.sym} -400 -120 0 0 {name=l8 lab=VCLR}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 0 0 0 {name=R[679:0] L=2.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=VREF,T[679:1]}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=T[679:1],VSS}
C {lab_pin.sym} -220 0 0 0 {name=l11 lab=VSS}
T {680 identical units, about 2.2 uA from VREF} -180 -60 0 0 0.2 0.2 {}
T {one unit is 1/680 of VREF, 1.76 mV, 0.85 to 0.95 C of diode voltage} -180 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MRAIL[8:0] W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l12 lab=VQ,RL[7],RL[6],RL[5],RL[4],RL[3],RL[2],RL[1],RL[0]}
C {lab_pin.sym} -220 -300 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -180 -330 0 0 {name=l14 lab=RL[7],RL[6],RL[5],RL[4],RL[3],RL[2],RL[1],RL[0],VDD}
C {lab_pin.sym} -180 -300 0 0 {name=l15 lab=VDD}
T {9 x L=8 in series, 1.6 to 3.8 MOhm over the corners:} -180 -400 0 0 0.2 0.2 {}
T {and 6.8 pF: a time constant of 11 to 26 us, so a supply step barely moves the tree gates} -180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -160 0 0 {name=MQCAP[1:0] W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -190 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -220 -160 0 0 {name=l17 lab=VQ}
C {lab_pin.sym} -180 -130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -180 -160 0 0 {name=l19 lab=VSS}
T {2 x 20 x 20 um of gate oxide, 6.8 pF on VQ} -180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MKICK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -270 0 0 {name=l20 lab=VQ}
C {lab_pin.sym} -620 -300 0 0 {name=l21 lab=VK}
C {lab_pin.sym} -580 -330 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -580 -300 0 0 {name=l23 lab=VDD}
T {L=1: charges VQ with the supply ramp while VK lags,} -580 -400 0 0 0.2 0.2 {}
T {then sits at zero gate drive; L=4 is too weak at ss, -40 C} -580 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=MKD[5:0] W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -270 0 0 {name=l24 lab=VK,KL[4],KL[3],KL[2],KL[1],KL[0]}
C {lab_pin.sym} -820 -300 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -780 -330 0 0 {name=l26 lab=KL[4],KL[3],KL[2],KL[1],KL[0],VDD}
C {lab_pin.sym} -780 -300 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -160 0 0 {name=MKC[0:0] W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -190 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -820 -160 0 0 {name=l29 lab=VK}
C {lab_pin.sym} -780 -130 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -780 -160 0 0 {name=l31 lab=VSS}
T {6 x L=8 onto 3.4 pF: VK trails VDD with 4 to 9 us,} -780 -120 0 0 0.2 0.2 {}
T {long enough to hold MKICK on through a 10 us ramp} -780 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MIN[6:0] W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l32 lab=SELB[6:0]}
C {lab_pin.sym} -20 -300 0 0 {name=l33 lab=TEST,RANGE,TRIM[4],TRIM[3],TRIM[2],TRIM[1],TRIM[0]}
C {lab_pin.sym} 20 -270 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MIP[6:0] W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l36 lab=SELB[6:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l37 lab=TEST,RANGE,TRIM[4],TRIM[3],TRIM[2],TRIM[1],TRIM[0]}
C {lab_pin.sym} 20 -230 0 0 {name=l38 lab=VQ}
C {lab_pin.sym} 20 -200 0 0 {name=l39 lab=VQ}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MBN[6:0] W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l40 lab=SEL[6:0]}
C {lab_pin.sym} 180 -300 0 0 {name=l41 lab=SELB[6:0]}
C {lab_pin.sym} 220 -270 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 220 -300 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MBP[6:0] W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l44 lab=SEL[6:0]}
C {lab_pin.sym} 180 -200 0 0 {name=l45 lab=SELB[6:0]}
C {lab_pin.sym} 220 -230 0 0 {name=l46 lab=VQ}
C {lab_pin.sym} 220 -200 0 0 {name=l47 lab=VQ}
T {two inverters a bit make both gate drives, powered from VQ} 20 -360 0 0 0.2 0.2 {}
T {L=1 keeps their leakage at 140 C to a few nA, about 1 mV of drop on VQ} 20 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSN0[63:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l48 lab=T[293],T[292],T[291],T[290],T[289],T[288],T[287],T[286],T[285],T[284],T[283],T[282],T[281],T[280],T[279],T[278],T[277],T[276],T[275],T[274],T[273],T[272],T[271],T[270],T[269],T[268],T[267],T[266],T[265],T[264],T[263],T[262],T[337],T[336],T[335],T[334],T[333],T[332],T[331],T[330],T[329],T[328],T[327],T[326],T[325],T[324],T[323],T[322],T[321],T[320],T[319],T[318],T[317],T[316],T[315],T[314],T[313],T[312],T[311],T[310],T[309],T[308],T[307],T[306]}
C {lab_pin.sym} 380 0 0 0 {name=l49 lab=SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0]}
C {lab_pin.sym} 420 30 0 0 {name=l50 lab=S1[31],S1[31],S1[30],S1[30],S1[29],S1[29],S1[28],S1[28],S1[27],S1[27],S1[26],S1[26],S1[25],S1[25],S1[24],S1[24],S1[23],S1[23],S1[22],S1[22],S1[21],S1[21],S1[20],S1[20],S1[19],S1[19],S1[18],S1[18],S1[17],S1[17],S1[16],S1[16],S1[15],S1[15],S1[14],S1[14],S1[13],S1[13],S1[12],S1[12],S1[11],S1[11],S1[10],S1[10],S1[9],S1[9],S1[8],S1[8],S1[7],S1[7],S1[6],S1[6],S1[5],S1[5],S1[4],S1[4],S1[3],S1[3],S1[2],S1[2],S1[1],S1[1],S1[0],S1[0]}
C {lab_pin.sym} 420 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MSP0[63:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l52 lab=T[293],T[292],T[291],T[290],T[289],T[288],T[287],T[286],T[285],T[284],T[283],T[282],T[281],T[280],T[279],T[278],T[277],T[276],T[275],T[274],T[273],T[272],T[271],T[270],T[269],T[268],T[267],T[266],T[265],T[264],T[263],T[262],T[337],T[336],T[335],T[334],T[333],T[332],T[331],T[330],T[329],T[328],T[327],T[326],T[325],T[324],T[323],T[322],T[321],T[320],T[319],T[318],T[317],T[316],T[315],T[314],T[313],T[312],T[311],T[310],T[309],T[308],T[307],T[306]}
C {lab_pin.sym} 380 200 0 0 {name=l53 lab=SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0]}
C {lab_pin.sym} 420 170 0 0 {name=l54 lab=S1[31],S1[31],S1[30],S1[30],S1[29],S1[29],S1[28],S1[28],S1[27],S1[27],S1[26],S1[26],S1[25],S1[25],S1[24],S1[24],S1[23],S1[23],S1[22],S1[22],S1[21],S1[21],S1[20],S1[20],S1[19],S1[19],S1[18],S1[18],S1[17],S1[17],S1[16],S1[16],S1[15],S1[15],S1[14],S1[14],S1[13],S1[13],S1[12],S1[12],S1[11],S1[11],S1[10],S1[10],S1[9],S1[9],S1[8],S1[8],S1[7],S1[7],S1[6],S1[6],S1[5],S1[5],S1[4],S1[4],S1[3],S1[3],S1[2],S1[2],S1[1],S1[1],S1[0],S1[0]}
C {lab_pin.sym} 420 200 0 0 {name=l55 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSN1[31:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l56 lab=S1[31],S1[30],S1[29],S1[28],S1[27],S1[26],S1[25],S1[24],S1[23],S1[22],S1[21],S1[20],S1[19],S1[18],S1[17],S1[16],S1[15],S1[14],S1[13],S1[12],S1[11],S1[10],S1[9],S1[8],S1[7],S1[6],S1[5],S1[4],S1[3],S1[2],S1[1],S1[0]}
C {lab_pin.sym} 680 0 0 0 {name=l57 lab=SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1]}
C {lab_pin.sym} 720 30 0 0 {name=l58 lab=S2[15],S2[15],S2[14],S2[14],S2[13],S2[13],S2[12],S2[12],S2[11],S2[11],S2[10],S2[10],S2[9],S2[9],S2[8],S2[8],S2[7],S2[7],S2[6],S2[6],S2[5],S2[5],S2[4],S2[4],S2[3],S2[3],S2[2],S2[2],S2[1],S2[1],S2[0],S2[0]}
C {lab_pin.sym} 720 0 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MSP1[31:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l60 lab=S1[31],S1[30],S1[29],S1[28],S1[27],S1[26],S1[25],S1[24],S1[23],S1[22],S1[21],S1[20],S1[19],S1[18],S1[17],S1[16],S1[15],S1[14],S1[13],S1[12],S1[11],S1[10],S1[9],S1[8],S1[7],S1[6],S1[5],S1[4],S1[3],S1[2],S1[1],S1[0]}
C {lab_pin.sym} 680 200 0 0 {name=l61 lab=SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1]}
C {lab_pin.sym} 720 170 0 0 {name=l62 lab=S2[15],S2[15],S2[14],S2[14],S2[13],S2[13],S2[12],S2[12],S2[11],S2[11],S2[10],S2[10],S2[9],S2[9],S2[8],S2[8],S2[7],S2[7],S2[6],S2[6],S2[5],S2[5],S2[4],S2[4],S2[3],S2[3],S2[2],S2[2],S2[1],S2[1],S2[0],S2[0]}
C {lab_pin.sym} 720 200 0 0 {name=l63 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSN2[15:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l64 lab=S2[15],S2[14],S2[13],S2[12],S2[11],S2[10],S2[9],S2[8],S2[7],S2[6],S2[5],S2[4],S2[3],S2[2],S2[1],S2[0]}
C {lab_pin.sym} 980 0 0 0 {name=l65 lab=SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2]}
C {lab_pin.sym} 1020 30 0 0 {name=l66 lab=S3[7],S3[7],S3[6],S3[6],S3[5],S3[5],S3[4],S3[4],S3[3],S3[3],S3[2],S3[2],S3[1],S3[1],S3[0],S3[0]}
C {lab_pin.sym} 1020 0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MSP2[15:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l68 lab=S2[15],S2[14],S2[13],S2[12],S2[11],S2[10],S2[9],S2[8],S2[7],S2[6],S2[5],S2[4],S2[3],S2[2],S2[1],S2[0]}
C {lab_pin.sym} 980 200 0 0 {name=l69 lab=SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2]}
C {lab_pin.sym} 1020 170 0 0 {name=l70 lab=S3[7],S3[7],S3[6],S3[6],S3[5],S3[5],S3[4],S3[4],S3[3],S3[3],S3[2],S3[2],S3[1],S3[1],S3[0],S3[0]}
C {lab_pin.sym} 1020 200 0 0 {name=l71 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSN3[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l72 lab=S3[7],S3[6],S3[5],S3[4],S3[3],S3[2],S3[1],S3[0]}
C {lab_pin.sym} 1280 0 0 0 {name=l73 lab=SEL[3],SELB[3],SEL[3],SELB[3],SEL[3],SELB[3],SEL[3],SELB[3]}
C {lab_pin.sym} 1320 30 0 0 {name=l74 lab=S4[3],S4[3],S4[2],S4[2],S4[1],S4[1],S4[0],S4[0]}
C {lab_pin.sym} 1320 0 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MSP3[7:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l76 lab=S3[7],S3[6],S3[5],S3[4],S3[3],S3[2],S3[1],S3[0]}
C {lab_pin.sym} 1280 200 0 0 {name=l77 lab=SELB[3],SEL[3],SELB[3],SEL[3],SELB[3],SEL[3],SELB[3],SEL[3]}
C {lab_pin.sym} 1320 170 0 0 {name=l78 lab=S4[3],S4[3],S4[2],S4[2],S4[1],S4[1],S4[0],S4[0]}
C {lab_pin.sym} 1320 200 0 0 {name=l79 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSN4[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l80 lab=S4[3],S4[2],S4[1],S4[0]}
C {lab_pin.sym} 1580 0 0 0 {name=l81 lab=SEL[4],SELB[4],SEL[4],SELB[4]}
C {lab_pin.sym} 1620 30 0 0 {name=l82 lab=S5[1],S5[1],S5[0],S5[0]}
C {lab_pin.sym} 1620 0 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MSP4[3:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l84 lab=S4[3],S4[2],S4[1],S4[0]}
C {lab_pin.sym} 1580 200 0 0 {name=l85 lab=SELB[4],SEL[4],SELB[4],SEL[4]}
C {lab_pin.sym} 1620 170 0 0 {name=l86 lab=S5[1],S5[1],S5[0],S5[0]}
C {lab_pin.sym} 1620 200 0 0 {name=l87 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MSN5[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l88 lab=S5[1],S5[0]}
C {lab_pin.sym} 1880 0 0 0 {name=l89 lab=SEL[5],SELB[5]}
C {lab_pin.sym} 1920 30 0 0 {name=l90 lab=SETTREE,SETTREE}
C {lab_pin.sym} 1920 0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MSP5[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l92 lab=S5[1],S5[0]}
C {lab_pin.sym} 1880 200 0 0 {name=l93 lab=SELB[5],SEL[5]}
C {lab_pin.sym} 1920 170 0 0 {name=l94 lab=SETTREE,SETTREE}
C {lab_pin.sym} 1920 200 0 0 {name=l95 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MCN0[63:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l96 lab=T[300],T[299],T[298],T[297],T[296],T[295],T[294],T[293],T[292],T[291],T[290],T[289],T[288],T[287],T[286],T[285],T[284],T[283],T[282],T[281],T[280],T[279],T[278],T[277],T[276],T[275],T[274],T[273],T[272],T[271],T[270],T[269],T[344],T[343],T[342],T[341],T[340],T[339],T[338],T[337],T[336],T[335],T[334],T[333],T[332],T[331],T[330],T[329],T[328],T[327],T[326],T[325],T[324],T[323],T[322],T[321],T[320],T[319],T[318],T[317],T[316],T[315],T[314],T[313]}
C {lab_pin.sym} 380 600 0 0 {name=l97 lab=SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0]}
C {lab_pin.sym} 420 630 0 0 {name=l98 lab=C1[31],C1[31],C1[30],C1[30],C1[29],C1[29],C1[28],C1[28],C1[27],C1[27],C1[26],C1[26],C1[25],C1[25],C1[24],C1[24],C1[23],C1[23],C1[22],C1[22],C1[21],C1[21],C1[20],C1[20],C1[19],C1[19],C1[18],C1[18],C1[17],C1[17],C1[16],C1[16],C1[15],C1[15],C1[14],C1[14],C1[13],C1[13],C1[12],C1[12],C1[11],C1[11],C1[10],C1[10],C1[9],C1[9],C1[8],C1[8],C1[7],C1[7],C1[6],C1[6],C1[5],C1[5],C1[4],C1[4],C1[3],C1[3],C1[2],C1[2],C1[1],C1[1],C1[0],C1[0]}
C {lab_pin.sym} 420 600 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MCP0[63:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l100 lab=T[300],T[299],T[298],T[297],T[296],T[295],T[294],T[293],T[292],T[291],T[290],T[289],T[288],T[287],T[286],T[285],T[284],T[283],T[282],T[281],T[280],T[279],T[278],T[277],T[276],T[275],T[274],T[273],T[272],T[271],T[270],T[269],T[344],T[343],T[342],T[341],T[340],T[339],T[338],T[337],T[336],T[335],T[334],T[333],T[332],T[331],T[330],T[329],T[328],T[327],T[326],T[325],T[324],T[323],T[322],T[321],T[320],T[319],T[318],T[317],T[316],T[315],T[314],T[313]}
C {lab_pin.sym} 380 800 0 0 {name=l101 lab=SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0],SELB[0],SEL[0]}
C {lab_pin.sym} 420 770 0 0 {name=l102 lab=C1[31],C1[31],C1[30],C1[30],C1[29],C1[29],C1[28],C1[28],C1[27],C1[27],C1[26],C1[26],C1[25],C1[25],C1[24],C1[24],C1[23],C1[23],C1[22],C1[22],C1[21],C1[21],C1[20],C1[20],C1[19],C1[19],C1[18],C1[18],C1[17],C1[17],C1[16],C1[16],C1[15],C1[15],C1[14],C1[14],C1[13],C1[13],C1[12],C1[12],C1[11],C1[11],C1[10],C1[10],C1[9],C1[9],C1[8],C1[8],C1[7],C1[7],C1[6],C1[6],C1[5],C1[5],C1[4],C1[4],C1[3],C1[3],C1[2],C1[2],C1[1],C1[1],C1[0],C1[0]}
C {lab_pin.sym} 420 800 0 0 {name=l103 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MCN1[31:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l104 lab=C1[31],C1[30],C1[29],C1[28],C1[27],C1[26],C1[25],C1[24],C1[23],C1[22],C1[21],C1[20],C1[19],C1[18],C1[17],C1[16],C1[15],C1[14],C1[13],C1[12],C1[11],C1[10],C1[9],C1[8],C1[7],C1[6],C1[5],C1[4],C1[3],C1[2],C1[1],C1[0]}
C {lab_pin.sym} 680 600 0 0 {name=l105 lab=SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1]}
C {lab_pin.sym} 720 630 0 0 {name=l106 lab=C2[15],C2[15],C2[14],C2[14],C2[13],C2[13],C2[12],C2[12],C2[11],C2[11],C2[10],C2[10],C2[9],C2[9],C2[8],C2[8],C2[7],C2[7],C2[6],C2[6],C2[5],C2[5],C2[4],C2[4],C2[3],C2[3],C2[2],C2[2],C2[1],C2[1],C2[0],C2[0]}
C {lab_pin.sym} 720 600 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MCP1[31:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l108 lab=C1[31],C1[30],C1[29],C1[28],C1[27],C1[26],C1[25],C1[24],C1[23],C1[22],C1[21],C1[20],C1[19],C1[18],C1[17],C1[16],C1[15],C1[14],C1[13],C1[12],C1[11],C1[10],C1[9],C1[8],C1[7],C1[6],C1[5],C1[4],C1[3],C1[2],C1[1],C1[0]}
C {lab_pin.sym} 680 800 0 0 {name=l109 lab=SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1],SELB[1],SEL[1]}
C {lab_pin.sym} 720 770 0 0 {name=l110 lab=C2[15],C2[15],C2[14],C2[14],C2[13],C2[13],C2[12],C2[12],C2[11],C2[11],C2[10],C2[10],C2[9],C2[9],C2[8],C2[8],C2[7],C2[7],C2[6],C2[6],C2[5],C2[5],C2[4],C2[4],C2[3],C2[3],C2[2],C2[2],C2[1],C2[1],C2[0],C2[0]}
C {lab_pin.sym} 720 800 0 0 {name=l111 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MCN2[15:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l112 lab=C2[15],C2[14],C2[13],C2[12],C2[11],C2[10],C2[9],C2[8],C2[7],C2[6],C2[5],C2[4],C2[3],C2[2],C2[1],C2[0]}
C {lab_pin.sym} 980 600 0 0 {name=l113 lab=SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2]}
C {lab_pin.sym} 1020 630 0 0 {name=l114 lab=C3[7],C3[7],C3[6],C3[6],C3[5],C3[5],C3[4],C3[4],C3[3],C3[3],C3[2],C3[2],C3[1],C3[1],C3[0],C3[0]}
C {lab_pin.sym} 1020 600 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MCP2[15:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l116 lab=C2[15],C2[14],C2[13],C2[12],C2[11],C2[10],C2[9],C2[8],C2[7],C2[6],C2[5],C2[4],C2[3],C2[2],C2[1],C2[0]}
C {lab_pin.sym} 980 800 0 0 {name=l117 lab=SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2],SELB[2],SEL[2]}
C {lab_pin.sym} 1020 770 0 0 {name=l118 lab=C3[7],C3[7],C3[6],C3[6],C3[5],C3[5],C3[4],C3[4],C3[3],C3[3],C3[2],C3[2],C3[1],C3[1],C3[0],C3[0]}
C {lab_pin.sym} 1020 800 0 0 {name=l119 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MCN3[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l120 lab=C3[7],C3[6],C3[5],C3[4],C3[3],C3[2],C3[1],C3[0]}
C {lab_pin.sym} 1280 600 0 0 {name=l121 lab=SEL[3],SELB[3],SEL[3],SELB[3],SEL[3],SELB[3],SEL[3],SELB[3]}
C {lab_pin.sym} 1320 630 0 0 {name=l122 lab=C4[3],C4[3],C4[2],C4[2],C4[1],C4[1],C4[0],C4[0]}
C {lab_pin.sym} 1320 600 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MCP3[7:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l124 lab=C3[7],C3[6],C3[5],C3[4],C3[3],C3[2],C3[1],C3[0]}
C {lab_pin.sym} 1280 800 0 0 {name=l125 lab=SELB[3],SEL[3],SELB[3],SEL[3],SELB[3],SEL[3],SELB[3],SEL[3]}
C {lab_pin.sym} 1320 770 0 0 {name=l126 lab=C4[3],C4[3],C4[2],C4[2],C4[1],C4[1],C4[0],C4[0]}
C {lab_pin.sym} 1320 800 0 0 {name=l127 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MCN4[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l128 lab=C4[3],C4[2],C4[1],C4[0]}
C {lab_pin.sym} 1580 600 0 0 {name=l129 lab=SEL[4],SELB[4],SEL[4],SELB[4]}
C {lab_pin.sym} 1620 630 0 0 {name=l130 lab=C5[1],C5[1],C5[0],C5[0]}
C {lab_pin.sym} 1620 600 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MCP4[3:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l132 lab=C4[3],C4[2],C4[1],C4[0]}
C {lab_pin.sym} 1580 800 0 0 {name=l133 lab=SELB[4],SEL[4],SELB[4],SEL[4]}
C {lab_pin.sym} 1620 770 0 0 {name=l134 lab=C5[1],C5[1],C5[0],C5[0]}
C {lab_pin.sym} 1620 800 0 0 {name=l135 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MCN5[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l136 lab=C5[1],C5[0]}
C {lab_pin.sym} 1880 600 0 0 {name=l137 lab=SEL[5],SELB[5]}
C {lab_pin.sym} 1920 630 0 0 {name=l138 lab=VCLR,VCLR}
C {lab_pin.sym} 1920 600 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MCP5[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 830 0 0 {name=l140 lab=C5[1],C5[0]}
C {lab_pin.sym} 1880 800 0 0 {name=l141 lab=SELB[5],SEL[5]}
C {lab_pin.sym} 1920 770 0 0 {name=l142 lab=VCLR,VCLR}
C {lab_pin.sym} 1920 800 0 0 {name=l143 lab=VREF}
T {minimum gates: no dc current flows, so on-resistance moves no tap} 420 -60 0 0 0.2 0.2 {}
T {pfet wells on VREF, which is quiet and above every tap} 420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l144 lab=T[510]}
C {lab_pin.sym} 2180 -300 0 0 {name=l145 lab=SEL[6]}
C {lab_pin.sym} 2220 -270 0 0 {name=l146 lab=VSET}
C {lab_pin.sym} 2220 -300 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MTP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l148 lab=T[510]}
C {lab_pin.sym} 2180 -200 0 0 {name=l149 lab=SELB[6]}
C {lab_pin.sym} 2220 -230 0 0 {name=l150 lab=VSET}
C {lab_pin.sym} 2220 -200 0 0 {name=l151 lab=VREF}
T {W=1: both halves are near threshold at 0.8 to 0.9 V at ss, -40 C and 1.62 V;} 2220 -400 0 0 0.2 0.2 {}
T {VSET reaches 0.85 V in 1.1 us, against 3.4 us at minimum width} 2220 -380 0 0 0.2 0.2 {}
T {test tap T[510], 510/680 of VREF, replaces the set tree on VSET while TEST is high} 2220 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l152 lab=SETTREE}
C {lab_pin.sym} 2180 0 0 0 {name=l153 lab=SELB[6]}
C {lab_pin.sym} 2220 30 0 0 {name=l154 lab=VSET}
C {lab_pin.sym} 2220 0 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MGP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l156 lab=SETTREE}
C {lab_pin.sym} 2180 200 0 0 {name=l157 lab=SEL[6]}
C {lab_pin.sym} 2220 170 0 0 {name=l158 lab=VSET}
C {lab_pin.sym} 2220 200 0 0 {name=l159 lab=VREF}
T {minimum, as a tree gate: it passes the same taps and carries no dc current} 2220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CSET W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l160 lab=VSET}
C {lab_pin.sym} 2600 30 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CCLR W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l162 lab=VCLR}
C {lab_pin.sym} 2600 630 0 0 {name=l163 lab=VSS}
T {1.07 pF holds the tap while gates switch} 2620 -40 0 0 0.2 0.2 {}
T {1.07 pF holds the tap while gates switch} 2620 560 0 0 0.2 0.2 {}
