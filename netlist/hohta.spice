* hohta: over-temperature trip, the six leaves joined with estimated wire loads

.subckt hohta VDD VSS VREF TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] RANGE TEST ALARM

xbias VDD VSS VBP VBR RDY hohta_bias
xsense VDD VSS VBP VBE hohta_sense
xtaps VDD VSS VREF TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] RANGE TEST VSET VCLR hohta_taps
xcomp VDD VSS VBP VBE VSET VCLR RDY ARM OUT hohta_comp
xrearm VDD VSS VBR RANGE TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TEST ARM hohta_rearm
xschmitt VDD VSS OUT RDY ALARM hohta_schmitt

* estimated wire loads, 0.1 fF/um of metal 2 over the block spacing
cwire_vbp VBP VSS 40f
cwire_vbr VBR VSS 20f
cwire_vbe VBE VSS 15f
cwire_vset VSET VSS 10f
cwire_vclr VCLR VSS 10f
cwire_rdy RDY VSS 25f
cwire_out OUT VSS 5f
cwire_arm ARM VSS 10f
cwire_range RANGE VSS 20f
cwire_trim4 TRIM[4] VSS 20f
cwire_trim3 TRIM[3] VSS 20f
cwire_trim2 TRIM[2] VSS 20f
cwire_trim1 TRIM[1] VSS 20f
cwire_trim0 TRIM[0] VSS 20f
cwire_test TEST VSS 20f

.ends hohta
