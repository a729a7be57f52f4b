load hohta_sense
snap internal
source [file join [file dirname [info script]] procs.tcl]

proc cap {name side x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# metal4 from a capacitor plate at y0 down through metal3 to a metal2 track at y1
proc drop {x y0 y1} {
    rect metal4 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {$y1 + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y1 - 0.14}] [expr {$x + 0.14}] [expr {$y1 + 0.14}]
    return $x
}

# tracks
set yvss 50.05
set yvbp 52.8
set yvdd 60.0
set ycas 60.5
set yvbe 61.0

# mirror, D U U U U D, and the two cascodes in one well on VDD
set yrow 56.0
for {set i 0} {$i < 6} {incr i} {
    dev XU$i pfet_01v8_lvt 1 4 [expr {3.0 + 5.0 * $i}] $yrow
}
dev XMC1 pfet_01v8_lvt 4 0.5 32.0 $yrow
dev XMC2 pfet_01v8_lvt 4 0.5 33.8 $yrow
rect nwell 0.3 53.2 35.0 59.4
tap nsd 0.7 58.6 34.6 59.1

# diode as the kit draws it, base and collector rings tied to VSS on metal1
set xq 38.0
set yq 52.5
getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 child 0 0 parent ${xq}um ${yq}um
identify XQ1
rect metal1 [expr {$xq + 0.24}] [expr {$yvss - 0.16}] [expr {$xq + 0.53}] [expr {$yq + 6.2}]
rect metal1 [expr {$xq + 0.98}] [expr {$yq + 0.98}] [expr {$xq + 1.27}] [expr {$yq + 5.72}]
rect metal1 [expr {$xq + 0.24}] [expr {$yq + 0.98}] [expr {$xq + 1.27}] [expr {$yq + 1.27}]
foreach y {2.145 3.045 3.945 4.845} {mcon [expr {$xq + 0.385}] [expr {$yq + $y}]}
foreach y {1.69 2.59 3.49 4.39 5.29} {mcon [expr {$xq + 1.125}] [expr {$yq + $y}]}
rect via1 [expr {$xq + 0.255}] [expr {$yvss - 0.13}] [expr {$xq + 0.515}] [expr {$yvss + 0.13}]
set xemitter [expr {$xq + 3.35}]
stub $xemitter [expr {$yq + 3.35}] $yvbe

# substrate tap under the row
tap psd 1.0 49.8 36.5 50.3
set sub {}
foreach x {2.0 18.0 34.0} {
    mcon $x $yvss
    rect metal1 [expr {$x - 0.145}] [expr {$yvss - 0.16}] [expr {$x + 0.145}] [expr {$yvss + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$yvss - 0.13}] [expr {$x + 0.13}] [expr {$yvss + 0.13}]
    lappend sub $x
}

# capacitors: VBP to VDD beside the mirror gates, VBE to VSS beside the diode
cap XC3 39 21.0 20.5
cap XC1 22 56.0 12.0
cap XC2 22 56.0 36.0

# mirror and cascodes
tie XU0 1
tie XU5 1
set vdd {}
set cas {}
set vbp {}
for {set i 0} {$i < 6} {incr i} {
    set x [sd XU$i -1 $yvdd]
    mcon $x 58.85
    lappend vdd $x
    if {$i > 0 && $i < 5} {
        lappend cas [sd XU$i 1 $ycas]
        lappend vbp [gate XU$i $yvbp]
    }
}
foreach name {XMC1 XMC2} {
    lappend cas [sd $name -1 $ycas]
    lappend vbe [sd $name 1 $yvbe]
    lappend vbp [gate $name $yvbp]
}
track $ycas {*}$cas

# plates
lappend vbp [drop 20.0 39.5 $yvbp]
lappend vdd [drop 41.17 39.9 $yvdd]
rect metal4 49.6 22.5 50.4 25.5
lappend vbe [drop 50.0 46.5 $yvbe]
rect metal4 67.43 22.9 67.91 25.1
set xvss [drop 67.67 46.9 $yvss]

track $yvbp {*}$vbp
track $yvdd {*}$vdd
track $yvbe {*}$vbe $xemitter
track $yvss {*}$sub [expr {$xq + 0.385}] $xvss

# ports in schematic order
pin VDD 10.0 $yvdd metal2 1
pin VSS 60.0 $yvss metal2 2
pin VBP 10.0 $yvbp metal2 3
pin VBE 45.0 $yvbe metal2 4
pin CASCODE 10.0 $ycas metal2

select top cell
gds write hohta_sense
quit -noprompt
