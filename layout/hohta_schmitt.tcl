load hohta_schmitt -silent
box values 0 0 0 0

# floorplan
set pitch 1.3
set width 9.4
set nwell_top 5.8
set ntop 1.7
set pbot 3.0
set gate [expr {$pbot - 0.32}]
set route [expr {$gate - 0.45}]
proc col {i} { expr {0.8 + ($i - 1) * $::pitch} }

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the strip of a source or drain, side -1 left or +1 right
proc strip {i side y1 y2} {
    set x [expr {[col $i] + $side * 0.22}]
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name index layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# devices
# Gate contacts are left to the pmos (poly and li only), and each column
# joins its nmos gate with a poly strip, so the channel stays free for routing.
set made {}
proc mos {name type i w} {
    global made gate ntop
    set params [list w $w l 0.15 nf 1 guard 0 viagate 0]
    if {$type eq "pfet"} {
        lappend params topc 0 botc 1
    } else {
        lappend params topc 0 botc 0
    }
    set key "$type $w"
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 {*}$params]
    }
    set cell [dict get $made $key]
    set x [col $i]
    if {$type eq "pfet"} {
        set inst [getcell $cell child ll parent [expr {$x - 0.545}]um [expr {$gate - 0.18}]um]
    } else {
        set inst [getcell $cell child ul parent [expr {$x - 0.365}]um [expr {$ntop + 0.13}]um]
        rect poly [expr {$x - 0.075}] [expr {$ntop + 0.1}] [expr {$x + 0.075}] [expr {$gate - 0.13}]
    }
    select cell $inst
    identify $name
    select clear
}

mos MP1 pfet 1 1
mos MN1 nfet 1 0.5
mos MP2 pfet 2 1
mos MN2 nfet 2 0.5
mos MPF pfet 3 0.42
mos MNF nfet 3 0.42
mos MP3 pfet 4 0.84
mos MN3 nfet 4 0.42
mos MP4 pfet 5 0.84
mos MN4 nfet 5 0.84
mos MP5 pfet 6 0.84
mos MN5 nfet 6 0.84
mos MP6 pfet 7 2
mos MN6 nfet 7 1

# rails and taps
rect nwell 0 2.4 $width $nwell_top
rect metal1 0 5.2 $width 5.68
rect nsd 0.25 5.3 [expr {$width - 0.25}] 5.58
rect nsc 0.4 5.355 [expr {$width - 0.4}] 5.525
rect locali 0.3 5.355 [expr {$width - 0.3}] 5.525
rect mcon 0.4 5.355 [expr {$width - 0.4}] 5.525
rect metal1 0 0 $width 0.48
rect psd 0.25 0.125 [expr {$width - 0.25}] 0.405
rect psc 0.4 0.18 [expr {$width - 0.4}] 0.35
rect locali 0.3 0.18 [expr {$width - 0.3}] 0.35
rect mcon 0.4 0.18 [expr {$width - 0.4}] 0.35

foreach {i side} {1 -1 4 -1 5 1 6 1 7 -1} {
    strip $i $side [expr {$pbot + 0.1}] 5.3
}
foreach {i side} {1 -1 4 -1 6 1 7 -1} {
    strip $i $side 0.4 [expr {$ntop - 0.1}]
}

# drains that cross the channel: X, INS, Y and ALARM
foreach {i side} {2 1 4 1 5 -1 7 1} {
    strip $i $side [expr {$ntop - 0.1}] [expr {$pbot + 0.1}]
}

# in
set lane [expr {[col 1] + 0.65}]
rect locali [expr {[col 1] - 0.165}] [expr {$gate - 0.085}] [expr {[col 2] + 0.165}] [expr {$gate + 0.085}]
mcon $lane $gate
rect metal1 [expr {$lane - 0.2}] [expr {$gate - 0.15}] [expr {$lane + 0.2}] [expr {$gate + 0.15}]

# pmid and nmid, over the x drain in metal2
foreach {y1 y2} {3.1 3.42 1.3 1.62} {
    rect metal1 [expr {[col 1] + 0.105}] $y1 [expr {[col 2] - 0.105}] $y2
    set y [expr {($y1 + $y2) / 2}]
    via1 $lane $y
    via1 [expr {[col 3] - 0.22}] $y
    rect metal2 $lane [expr {$y - 0.13}] [expr {[col 3] - 0.22}] [expr {$y + 0.13}]
}

# The feedback pair has its vss end in the pmos row and its vdd end in the
# nmos row, one above the other. The pmos goes down to the rail in metal2,
# the nmos joins the vdd strip of MP3 through the channel.
set x [expr {[col 3] + 0.22}]
via1 $x 3.26
via1 $x 0.24
rect metal2 [expr {$x - 0.1}] 0.24 [expr {$x + 0.1}] 3.26

set y 2.0
strip 3 1 [expr {$ntop - 0.1}] $y
strip 4 -1 $y [expr {$pbot + 0.1}]
rect metal1 [expr {[col 3] + 0.105}] [expr {$y - 0.115}] [expr {[col 4] - 0.105}] [expr {$y + 0.115}]

# x to the feedback and inverter gates
set x [expr {[col 2] + 0.22}]
mcon $x $route
rect locali [expr {$x - 0.085}] [expr {$route - 0.085}] [expr {[col 3] + 0.085}] [expr {$route + 0.085}]
rect locali [expr {[col 3] - 0.085}] [expr {$route - 0.085}] [expr {[col 3] + 0.085}] $gate
rect locali [expr {[col 3]}] [expr {$gate - 0.085}] [expr {[col 4]}] [expr {$gate + 0.085}]

# ins to the nand
set x [expr {[col 4] + 0.22}]
mcon $x $route
rect locali [expr {$x - 0.085}] [expr {$route - 0.085}] [expr {[col 5] + 0.085}] [expr {$route + 0.085}]
rect locali [expr {[col 5] - 0.085}] [expr {$route - 0.085}] [expr {[col 5] + 0.085}] $gate

# stack
rect metal1 [expr {[col 5] + 0.105}] 1.2 [expr {[col 6] - 0.105}] 1.5

# y to the output stage
strip 6 -1 [expr {$route - 0.115}] [expr {$pbot + 0.1}]
set x [expr {[col 7] - 0.25}]
rect metal1 [expr {[col 5] - 0.335}] [expr {$route - 0.115}] [expr {[col 7] - 0.085}] [expr {$route + 0.115}]
mcon $x $route
rect locali [expr {$x - 0.085}] [expr {$route - 0.085}] [expr {[col 7] + 0.085}] [expr {$route + 0.085}]
rect locali [expr {[col 7] - 0.085}] [expr {$route - 0.085}] [expr {[col 7] + 0.085}] $gate

# rdy
set x [expr {[col 6] + 0.45}]
rect locali [expr {[col 6]}] [expr {$gate - 0.085}] [expr {$x + 0.085}] [expr {$gate + 0.085}]
mcon $x $gate
rect metal1 [expr {$x - 0.2}] [expr {$gate - 0.15}] [expr {$x + 0.2}] [expr {$gate + 0.15}]

# labels
# The rail labels sit at the left end, off the contact rows, so they stay on metal1.
pin VDD 1 metal1 0.2 5.44
pin VSS 2 metal1 0.2 0.24
pin IN 3 metal1 [expr {[col 1] + 0.8}] $gate
pin RDY 4 metal1 [expr {[col 6] + 0.6}] $gate
pin ALARM 5 metal1 [expr {[col 7] + 0.22}] $route
pin X 0 metal1 [expr {[col 2] + 0.22}] [expr {$gate + 0.1}]

select top cell
drc check
drc catchup
puts "drc count [drc list count total]"
gds write hohta_schmitt
quit -noprompt
