* made-up cell for the loop surgery tests
.subckt other A B
R1 A B 1k
.ends
.subckt hohta_bias VDD VSS VBP RDY
XMREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1
XMLOOP PLD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1
+ nf=1 mult=1 m=1
XMPC VBN VBP PLD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2
XMSENSE SENSE VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XM2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1
XCDEC VBP VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XR1 RDY VBP VSS sky130_fd_pr__res_high_po_1p41 L=10
.ends
