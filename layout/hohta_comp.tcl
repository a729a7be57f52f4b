load hohta_comp
snap internal
source [file join [file dirname [info script]] procs.tcl]

proc riser {x args} {
    set ys [lsort -real $args]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    return $x
}

# rows and channels
# The nfet row is turned over so that every gate contact faces the middle
# channel (m), and sources and drains leave toward the outer ones (b, t).
set yN 6.2
set yP 13.6
foreach i {0 1 2 3 4} {set b$i [expr {0.5 + 0.5 * $i}]}
foreach i {0 1 2 3 4 5} {set m$i [expr {9.2 + 0.5 * $i}]}
foreach i {0 1 2 3 4 5 6} {set t$i [expr {19.6 + 0.5 * $i}]}

# input pair, D A B B A A B B A D in its own well
set pattern {D A B B A A B B A D}
for {set i 0} {$i < 10} {incr i} {
    dev XP$i pfet_01v8_lvt 6 2 [expr {3.2 + 3.0 * $i}] $yP
}
rect nwell 1.4 9.98 32.0 18.1
tap nsd 1.8 17.25 31.6 17.75

# substrate ring around the pair
tap psd 0.5 9.08 1.0 19.0
tap psd 32.4 9.08 32.9 19.0
tap psd 0.5 9.08 32.9 9.58
tap psd 0.5 18.5 32.9 19.0
mcon 0.75 18.75

# mirror, D A B B A D
set mirror {D A B B A D}
for {set i 0} {$i < 6} {incr i} {
    dev XN$i nfet_01v8_lvt 4 4 [expr {4.2 + 5.0 * $i}] $yN 1
}

# hysteresis gates, set and clear mirrored about x = 36
dev XMSP pfet_01v8 0.42 0.15 35.4 $yP
dev XMCP pfet_01v8 0.42 0.15 36.6 $yP
dev XMSN nfet_01v8 0.42 0.15 34.8 $yN 1
dev XMCN nfet_01v8 0.42 0.15 37.2 $yN 1

# tail and second stage
foreach i {0 1 2 3} {
    dev XMT$i pfet_01v8_lvt 1 4 [expr {41.0 + 5.0 * $i}] $yP
}
dev XM6 pfet_01v8_lvt 1 4 61.0 $yP
dev XM5 nfet_01v8_lvt 4 4 61.6 $yN 1

# schmitt, output inverter, clear enable
set x 64.6
foreach {name w} {XMO1 0.42 XMO2 0.42 XMO5 0.42 XMPO2 0.84 XMG1 0.42 XMG2 0.42 XMG3 0.42 XMPG7 0.42} {
    dev $name pfet_01v8 $w 0.15 $x $yP
    set x [expr {$x + 1.2}]
}
set x 65.2
foreach name {XMO3 XMO4 XMO6 XMNO2 XMG4 XMG5 XMG6 XMNG7} {
    dev $name nfet_01v8 0.42 0.15 $x $yN 1
    set x [expr {$x + 1.2}]
}

# wells and taps
# The hysteresis gates sit in a well of their own on VQ, so that no junction on the
# reference input follows a supply step.
rect nwell 33.4 12.6 37.15 15.6
tap nsd 33.8 14.75 36.95 15.25
rect nwell 38.45 12.6 74.4 15.6
tap nsd 38.65 14.75 74.0 15.25
tap psd 0.5 3.05 74.2 3.55

# dummies
foreach name {XP0 XP9} {tie $name 6}
foreach name {XN0 XN5} {tie $name 4}

# pair sources, well tap and drains
set cs {}
for {set i 0} {$i < 10} {incr i} {
    set x [sd XP$i -1 $t2]
    mcon $x 17.5
    lappend cs $x
}
set da [list [riser 0.4 $b1 $m0 $t0]]
set db [list [riser 33.2 $b2 $m3 $t1]]
foreach i {1 2 3 4 5 6 7 8} {
    if {[lindex $pattern $i] eq "A"} {
        lappend da [sd XP$i 1 $t0]
        lappend vbe [gate XP$i $m1]
    } else {
        lappend db [sd XP$i 1 $t1]
        lappend ref_gate [gate XP$i $m2]
    }
}
track $t0 {*}$da
track $t1 {*}$db
track $m1 {*}$vbe

# mirror
set vss {}
set da_bottom [list 0.4]
set db_bottom [list 33.2]
set da_gate [list 0.4]
for {set i 0} {$i < 6} {incr i} {
    set x [sd XN$i -1 $b0]
    mcon $x 3.3
    lappend vss $x
    switch [lindex $mirror $i] {
        A {lappend da_bottom [sd XN$i 1 $b1]; lappend da_gate [gate XN$i $m0]}
        B {lappend db_bottom [sd XN$i 1 $b2]; gate XN$i $m0}
    }
}
track $b1 {*}$da_bottom
track $b2 {*}$db_bottom
track $m0 {*}$da_gate

# reference select
set xref [riser 36.0 $b1 $m2 $t3]
set xset [riser 34.2 $b2 $t0]
set xclr [riser 37.8 $b2 $t0]
track $t0 $xset [sd XMSP -1 $t0]
track $t3 [sd XMSP 1 $t3] [sd XMCP -1 $t3] $xref
track $t0 [sd XMCP 1 $t0] $xclr
track $b2 $xset [sd XMSN -1 $b2]
track $b1 [sd XMSN 1 $b1] [sd XMCN -1 $b1] $xref
track $b2 [sd XMCN 1 $b2] $xclr
track $m2 {*}$ref_gate $xref

# tail and second stage
set vdd {}
set vbp {}
# Tail sources face right so that no supply metal runs beside the VCLR riser, and
# VDD takes the top track behind VSS, away from cs and the reference tracks.
foreach i {0 1 2 3} {
    set x [sd XMT$i 1 $t6]
    mcon $x 15.0
    lappend vdd $x
    lappend cs [sd XMT$i -1 $t2]
    lappend vbp [gate XMT$i $m1]
}
track $t2 {*}$cs
set x [sd XM6 -1 $t6]
mcon $x 15.0
lappend vdd $x
track $m1 {*}$vbp [gate XM6 $m1]
set x [sd XM5 -1 $b0]
mcon $x 3.3
lappend vss $x
track $m3 [gate XM5 $m3] 33.2

set xst2 [riser 62.6 $b2 $m0 $t0]
track $t0 $xst2 [sd XM6 1 $t0]
track $b2 $xst2 [sd XM5 1 $b2]
track $m0 $xst2 [gate XMO1 $m0] [gate XMO2 $m0] [gate XMO3 $m0] [gate XMO4 $m0]

# schmitt
foreach {name side} {XMO1 -1 XMPO2 -1} {
    set x [sd $name $side $t6]
    mcon $x 15.0
    lappend vdd $x
}

# clear drives run from VQ and stay off the VDD tap under them
set vq [list [stub 33.95 14.8 $t4]]
mcon 33.95 15.0
foreach name {XMG1 XMG2 XMG3 XMPG7} {
    lappend vq [sd $name -1 $t4]
}
foreach name {XMO4 XMNO2 XMG6 XMNG7} {
    set x [sd $name -1 $b0]
    mcon $x 3.3
    lappend vss $x
}
track $t0 [sd XMO1 1 $t0] [sd XMO2 -1 $t0] [sd XMO5 -1 $t0]
track $b1 [sd XMO3 -1 $b1] [sd XMO4 1 $b1] [sd XMO6 1 $b1]

set xoutb [riser 66.8 $b2 $m1 $t1]
track $t1 $xoutb [sd XMO2 1 $t1]
track $b2 $xoutb [sd XMO3 1 $b2]
track $m1 $xoutb [gate XMO5 $m1] [gate XMO6 $m1] [gate XMPO2 $m1] [gate XMNO2 $m1]

# output
set xout [riser 69.0 $b2 $m0 $t0]
track $t0 $xout [sd XMPO2 1 $t0]
track $b2 $xout [sd XMNO2 1 $b2]
track $m0 $xout [gate XMG1 $m0] [gate XMG4 $m0]

# clear enable
track $m1 [gate XMG2 $m1] [gate XMG5 $m1]
track $m2 [gate XMG3 $m2] [gate XMG6 $m2]
track $b1 [sd XMG4 -1 $b1] [sd XMG5 1 $b1]
track $b2 [sd XMG5 -1 $b2] [sd XMG6 1 $b2]

set xclrb [riser 74.4 $b4 $m4 $t1]
track $t1 $xclrb [sd XMG1 1 $t1] [sd XMG2 1 $t1] [sd XMG3 1 $t1]
track $b4 $xclrb [sd XMG4 1 $b4]
track $m4 $xclrb [gate XMPG7 $m4] [gate XMNG7 $m4] [gate XMSN $m4] [gate XMCP $m4]

set xclr_drive [riser 75.2 $b2 $m5 $t0]
track $t0 $xclr_drive [sd XMPG7 1 $t0]
track $b2 $xclr_drive [sd XMNG7 1 $b2]
track $m5 $xclr_drive [gate XMSP $m5] [gate XMCN $m5]

# quiet rail, VDD end at the bottom of the chain
set xr 83.0
set order {XMR2 XMR1}
for {set i 0} {$i < 2} {incr i} {
    dev [lindex $order $i] pfet_01v8 0.42 8 $xr [expr {4.5 + 2.5 * $i}]
}
rect nwell 77.9 2.55 88.4 17.6
tap nsd 78.1 2.8 79.2 3.3

# The gate contact of a long device runs its whole length, so the links between
# neighbours step out past its ends.
proc outside {name side y0 y1} {
    global px py dx
    set x [expr {$px($name) + $side * $dx($name)}]
    set xo [expr {$x + $side * 0.45}]
    set yc [expr {$py($name) + 0.18}]
    rect metal1 $x [expr {$yc - 0.13}] $xo [expr {$yc + 0.13}]
    rect metal1 [expr {$xo - 0.13}] [expr {min($y0, $y1) - 0.13}] [expr {$xo + 0.13}] [expr {max($y0, $y1) + 0.13}]
    return $xo
}
for {set i 0} {$i < 1} {incr i} {
    set name [lindex $order $i]
    set next [lindex $order [expr {$i + 1}]]
    set side [expr {$i % 2 ? -1 : 1}]
    outside $name $side [expr {$py($name) + 0.18}] [expr {$py($next) + 0.18}]
    outside $next $side [expr {$py($name) + 0.18}] [expr {$py($next) + 0.18}]
}
rect metal1 [expr {$xr - 0.13}] [expr {$b0 - 0.16}] [expr {$xr + 0.13}] $gy(XMR1)
rect via1 [expr {$xr - 0.13}] [expr {$b0 - 0.13}] [expr {$xr + 0.13}] [expr {$b0 + 0.13}]
set x_vdd [outside XMR2 -1 [expr {$py(XMR2) + 0.18}] [expr {$b3 - 0.03}]]
rect via1 [expr {$x_vdd - 0.13}] [expr {$b3 - 0.13}] [expr {$x_vdd + 0.13}] [expr {$b3 + 0.13}]
mcon $x_vdd 3.05
lappend vq [sd XMR1 -1 $t4]

# rail capacitor, gate oxide with its own substrate tap
dev XMQ nfet_01v8 20 10 95.5 11.6 1
set x_cap [list [sd XMQ -1 $b0] [sd XMQ 1 $b0]]
lappend vq [gate XMQ $t4]
tap psd 101.2 1.6 101.7 21.6
set x_sub [stub 101.45 11.8 $b0]
mcon $x_sub 11.6
track $t4 {*}$vq

# supplies
set xvdd [riser 76.0 $b3 $t6]
track $t6 {*}$vdd $xvdd
track $b3 [sd XMO6 -1 $b3] $xvdd $x_vdd
set xvss [riser 76.8 $b0 $t5]
track $b0 0.0 {*}$vss $xvss $xr {*}$x_cap $x_sub
track $t5 0.0 [stub 0.75 18.6 $t5] [sd XMO5 1 $t5] $xvss 77.1

# ports in schematic order, then probed nets
pin VDD 75.0 $t6 metal2 1
pin VSS 76.3 $b0 metal2 2
pin VBP 45.0 $m1 metal2 3
pin VBE 7.5 $m1 metal2 4
pin VSET 34.7 $t0 metal2 5
pin VCLR 37.3 $t0 metal2 6
pin RDY 70.9 $m1 metal2 7
pin ARM 72.1 $m2 metal2 8
pin OUT 68.67 $t0 metal2 9
pin st2 63.5 $m0 metal2
pin outb 66.4 $t1 metal2
pin ref 30.0 $m2 metal2
pin cs 3.5 $t2 metal2
pin da 3.0 $t0 metal2
pin db 31.0 $t1 metal2
pin clr 50.0 $m5 metal2
pin clrb 50.0 $m4 metal2
pin VQ 60.0 $t4 metal2

select top cell
gds write hohta_comp
quit -noprompt
