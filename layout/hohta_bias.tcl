load hohta_bias
snap internal
source [file join [file dirname [info script]] procs.tcl]

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# devices, left to right in each row: name model w l drain gate source
# Dummies (names from D) have gate, source and drain tied to the rail.
# A spacer {gap N} widens the next step, between lvt and standard implants.
set prow {
    DP1 pfet_01v8_lvt 1 4 VDD VDD VDD
    MSENSE pfet_01v8_lvt 1 4 SENSE VBP VDD
    MLOOP pfet_01v8_lvt 1 4 PLD VBP VDD
    MREF pfet_01v8_lvt 1 4 VBP VBP VDD
    MCHARGE pfet_01v8_lvt 1 4 RAMP VBP VDD
    MRDIODE pfet_01v8_lvt 1 4 VBR VBR VDD
    DP2 pfet_01v8_lvt 1 4 VDD VDD VDD
    MNCS pfet_01v8_lvt 1 16 VNC VBP VDD
    MPC0 pfet_01v8_lvt 5 0.35 VBN VBP PLD
    MPC1 pfet_01v8_lvt 5 0.35 VBN VBP PLD
    MPC2 pfet_01v8_lvt 5 0.35 VBN VBP PLD
    MPC3 pfet_01v8_lvt 5 0.35 VBN VBP PLD
    MTHRESH pfet_01v8_lvt 1 4 WAIT RAMP VDD
    gap 1.5 - - - - -
    MSUPP pfet_01v8 0.42 16 SUPOK VSS VDD
    MINVP pfet_01v8 0.84 0.35 KICK SENSE VDD
    MFP1 pfet_01v8 0.84 0.35 FAULT SENSE VDD
    MFP2 pfet_01v8 0.84 0.35 FAULT SUPOK VDD
    MNORP1 pfet_01v8 0.84 0.35 PULLUP WAIT VDD
    MNORP2 pfet_01v8 0.84 0.35 RDY FAULT PULLUP
}
set nrow {
    DN1 nfet_01v8 5 1 VSS VSS VSS
    MREPLICA1 nfet_01v8 5 1 SENSE VBN RD
    M2A nfet_01v8 5 1 N2D VBN RS
    M2B nfet_01v8 5 1 N2D VBN RS
    M1 nfet_01v8 5 1 VBN VBN VSS
    M2C nfet_01v8 5 1 N2D VBN RS
    M2D nfet_01v8 5 1 N2D VBN RS
    MREPLICA2 nfet_01v8 5 1 SENSE VBN RD
    MRSINK nfet_01v8 5 1 VBR VBN VSS
    DN2 nfet_01v8 5 1 VSS VSS VSS
    MSUPN nfet_01v8 5 2 SUPOK VBN VSS
    MSINK nfet_01v8 1 1 WAIT VBN VSS
    MNCB nfet_01v8 0.42 8 VNC VNC VSS
    MSTART nfet_01v8 0.42 1 VBP KICK VSS
    gap 1.5 - - - - -
    MNC0 nfet_01v8_lvt 5 1 VBP VNC N2D
    MNC1 nfet_01v8_lvt 5 1 VBP VNC N2D
    MNC2 nfet_01v8_lvt 5 1 VBP VNC N2D
    MNC3 nfet_01v8_lvt 5 1 VBP VNC N2D
    MLEAK nfet_01v8_lvt 2 0.15 SENSE VSS VSS
    gap 1.5 - - - - -
    MINVN nfet_01v8 0.42 0.15 KICK SENSE VSS
    MFN1 nfet_01v8 0.42 0.15 FAULT SENSE NAND
    MFN2 nfet_01v8 0.42 0.15 NAND SUPOK VSS
    MCLEAR nfet_01v8 0.42 0.15 RAMP FAULT VSS
    MHOLD nfet_01v8 0.42 0.15 WAIT RDY HOLD
    MHOLDEN nfet_01v8 0.42 0.15 HOLD RAMP VSS
    MNORN1 nfet_01v8 0.42 0.15 RDY WAIT VSS
    MNORN2 nfet_01v8 0.42 0.15 RDY FAULT VSS
}

# x placement
# Sources and drains sit at l/2 + 0.145 from the gate centre, so a step of
# both half-lengths plus 1 um keeps 0.6 um of diffusion spacing.
proc place {row x} {
    global dev
    set names {}
    set last 0
    set gap 0
    foreach {name model w l d g s} $row {
        if {$name eq "gap"} {set gap $model; continue}
        set dx [expr {$l / 2.0 + 0.145}]
        if {$names ne {}} {set x [expr {$x + $last + $dx + 1.0 + $gap}]}
        set gap 0
        set dev($name) [list $model $w $l $x $dx $d $g $s]
        lappend names $name
        set last $dx
    }
    return $names
}
set pnames [place $prow 4.0]
set nnames [place $nrow 4.0]

# terminals in routing channels: t above the pfets, p and n between the rows
# for the gates, b below the nfets
proc terminal {net channel x} {
    global stubs
    dict lappend stubs $net [list $channel $x]
}
set stubs {}
foreach {names sd gc} [list $pnames t p $nnames b n] {
    foreach name $names {
        lassign $dev($name) model w l x dx d g s
        terminal $d $sd [expr {$x - $dx}]
        terminal $s $sd [expr {$x + $dx}]
        if {![string match D* $name]} {terminal $g $gc $x}
    }
}

# resistor units lie across the block, two chains of seven with a dummy at each end
set xr 62.0
set res_pitch 3.0
set res_units {DR1 R1 R2 R3 R4 R5 R6 R7 R9 R10 R11 R12 R13 R14 R15 DR2}

# capacitors over the resistor block, the timing ones (RAMP over VSS) in a row with
# the decoupling one (VBP over VDD) above them; the vss plates shield the units
set caps {
    C1 23.4 18.0 13.2
    C2 23.4 43.3 13.2
    C3 23.4 68.6 13.2
    C4 23.4 93.9 13.2
    CDEC 20 20.0 37.3
}

# risers from the b channel down to the chain ends and the plates (net x, and for a
# plate its metal and capacitor), placed first so that they keep their columns
set res_risers [list RS [expr {$xr - 59.6}] RD [expr {$xr - 60.8}] VSS [expr {$xr + 59.6}]]
set plates {VBP 14.0 m4 CDEC VDD 24.0 m3 CDEC RAMP 50.0 m4 C2 VSS 60.0 m3 C3}
set risers {}
foreach {net x} $res_risers {
    terminal $net b $x
    lappend risers $x
}
foreach {net x kind name} $plates {
    terminal $net b $x
    lappend risers $x
}

# one riser for each net that has terminals in more than one channel
proc free_column {x} {
    global risers
    set step 0
    while 1 {
        foreach candidate [list [expr {$x + $step}] [expr {$x - $step}]] {
            set clear 1
            foreach used $risers {
                if {abs($used - $candidate) < 1.2} {set clear 0; break}
            }
            if {$clear && $candidate > 1.0} {
                lappend risers $candidate
                return $candidate
            }
        }
        set step [expr {$step + 0.3}]
    }
}
set column {}
dict for {net list} $stubs {
    set channels [lsort -unique [lmap item $list {lindex $item 0}]]
    if {[llength $channels] < 2} continue
    set xs [lsort -real [lmap item $list {lindex $item 1}]]
    set x [free_column [lindex $xs [expr {[llength $xs] / 2}]]]
    dict set column $net $x
    foreach channel $channels {terminal $net $channel $x}
}

# tracks: left-edge assignment of each net's span to the first free slot of its channel
set spans {}
dict for {net list} $stubs {
    foreach item $list {
        lassign $item channel x
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] x0 x1
            dict set spans $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
}
set slot {}
foreach channel {t p n b} {
    set order {}
    dict for {key span} $spans {
        if {[lindex $key 0] eq $channel} {lappend order [list [lindex $key 1] {*}$span]}
    }
    set ends_at {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net x0 x1
        set k 0
        while {$k < [llength $ends_at] && [lindex $ends_at $k] > $x0 - 0.9} {incr k}
        if {$k == [llength $ends_at]} {lappend ends_at $x1} else {lset ends_at $k $x1}
        dict set slot [list $channel $net] $k
    }
    set count($channel) [llength $ends_at]
}

# y placement, from the resistor block up
set yr0 2.0
set yr_top [expr {$yr0 + $res_pitch * ([llength $res_units] - 1)}]
set yb_low [expr {$yr_top + 3.0}]
set yb0 [expr {$yb_low + 0.5 * ($count(b) - 1)}]
set y_ptap [expr {$yb0 + 1.0}]
set yN [expr {$y_ptap + 3.6}]
set yn0 [expr {$yN + 3.6}]
set yp0 [expr {$yn0 + 0.5 * ($count(n) + $count(p))}]
set yP [expr {$yp0 + 3.5}]
set y_ntap [expr {$yP + 3.4}]
set yt0 [expr {$y_ntap + 1.0}]
set yt_top [expr {$yt0 + 0.5 * ($count(t) - 1)}]

proc track_y {channel net} {
    global slot yt0 yp0 yn0 yb0
    set k [dict get $slot [list $channel $net]]
    switch $channel {
        t {return [expr {$yt0 + 0.5 * $k}]}
        p {return [expr {$yp0 - 0.5 * $k}]}
        n {return [expr {$yn0 + 0.5 * $k}]}
        b {return [expr {$yb0 - 0.5 * $k}]}
    }
}

# draw the devices and their stubs
set made {}
proc device {name y rot} {
    global dev made
    lassign $dev($name) model w l x dx d g s
    set key "$model $w $l"
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 guard 0 topc 0 botc 1]
    }
    getcell [dict get $made $key] [expr {$rot ? 180 : 0}] child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    set sign [expr {$rot ? 1 : -1}]
    set gy [expr {$y + $sign * ($w / 2.0 + 0.1)}]
    set sd [expr {$rot ? "b" : "t"}]
    set gc [expr {$rot ? "n" : "p"}]
    foreach net [list $d $s] side {-1 1} {
        stub [expr {$x + $side * $dx}] $y [track_y $sd $net]
    }
    if {[string match D* $name]} {
        rect metal1 [expr {$x - $dx - 0.115}] [expr {$y - $sign * ($w / 2.0 - 0.3)}] \
            [expr {$x + $dx + 0.115}] [expr {$gy + $sign * 0.1}]
    } else {
        stub $x $gy [track_y $gc $g]
    }
}
foreach name $pnames {device $name $yP 0}
foreach name $nnames {device $name $yN 1}

# wells and taps; rail stubs take a contact where they cross the tap strip
set xp_end [expr {[lindex $dev([lindex $pnames end]) 3] + 3.0}]
set xn_end [expr {[lindex $dev([lindex $nnames end]) 3] + 3.0}]
rect nwell 1.0 [expr {$yP - 3.3}] $xp_end [expr {$y_ntap + 0.6}]
tap nsd 1.5 [expr {$y_ntap - 0.25}] [expr {$xp_end - 0.5}] [expr {$y_ntap + 0.25}]
tap psd 1.5 [expr {$y_ptap - 0.25}] [expr {$xn_end - 0.5}] [expr {$y_ptap + 0.25}]
foreach {names rail y} [list $pnames VDD $y_ntap $nnames VSS $y_ptap] {
    foreach name $names {
        lassign $dev($name) model w l x dx d g s
        if {$d eq $rail} {mcon [expr {$x - $dx}] $y}
        if {$s eq $rail} {mcon [expr {$x + $dx}] $y}
    }
}

# resistor units, turned across the block, joined end to end in a serpentine
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 112 w 1.41 nx 1 ny 1 guard 0]
set yres {}
for {set i 0} {$i < [llength $res_units]} {incr i} {
    set y [expr {$yr0 + $res_pitch * $i}]
    getcell $cell 90 child 0 0 parent [format %.3fum $xr] [format %.3fum $y]
    identify [lindex $res_units $i]
    lappend yres $y
}
proc res_end {i side} {
    global xr yres
    return [list [expr {$xr + $side * 57.0}] [lindex $yres $i]]
}
proc joint {i side} {
    lassign [res_end $i $side] x y0
    set y1 [lindex [res_end [expr {$i + 1}] $side] 1]
    rect metal1 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
}
foreach first {1 8} {
    for {set k 0} {$k < 6} {incr k} {
        joint [expr {$first + $k}] [expr {$k % 2 ? -1 : 1}]
    }
}

# chain ends: RS and RD on the left, the vss end and both dummies on a rail at the right
set vss_rail [dict get $res_risers VSS]
foreach {i net} {1 RS 8 RD} {
    lassign [res_end $i -1] x y
    set xc [dict get $res_risers $net]
    rect metal1 $xc [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    via1 $xc $y
    via2 $xc $y
    rect metal3 [expr {$xc - 0.2}] $y [expr {$xc + 0.2}] [track_y b $net]
    via2 $xc [track_y b $net]
}
foreach i {0 7 14 15} {
    lassign [res_end $i 1] x y
    rect metal1 $x [expr {$y - 0.3}] $vss_rail [expr {$y + 0.3}]
}
foreach i {0 15} {
    lassign [res_end $i -1] x0 y
    via1 $x0 $y
    via1 [expr {$xr + 57.0}] $y
    rect metal2 $x0 [expr {$y - 0.16}] [expr {$xr + 57.0}] [expr {$y + 0.16}]
}
rect metal1 [expr {$vss_rail - 0.3}] [lindex $yres 0] [expr {$vss_rail + 0.3}] [expr {$yr_top + 1.0}]
via1 $vss_rail [expr {$yr_top + 1.0}]
via2 $vss_rail [expr {$yr_top + 1.0}]
rect metal3 [expr {$vss_rail - 0.2}] [expr {$yr_top + 1.0}] [expr {$vss_rail + 0.2}] [track_y b VSS]
via2 $vss_rail [track_y b VSS]

# capacitors: the bottom plate joins its track in metal3, the top plate in metal4 from
# a via stack on the track, which stays 1.34 um from the plates as unrelated metal3 must.
# Parent metal4 covers each top plate whole.
set cap_cells {}
foreach {name size x y} $caps {
    if {![dict exists $cap_cells $size]} {
        dict set cap_cells $size [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $size l $size nx 1 ny 1]
    }
    getcell [dict get $cap_cells $size] child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify X$name
    set half [expr {$size / 2.0}]
    set cover($name) [list [expr {$x - $half - 0.535}] [expr {$y - $half + 0.195}] \
        [expr {$x + $half - 0.925}] [expr {$y + $half - 0.195}]]
    rect metal4 {*}$cover($name)
    set plate_top($name) [expr {$y + $half - 0.195}]
}
proc plate {net x kind name} {
    global plate_top
    set y0 [track_y b $net]
    set y1 [expr {$plate_top($name) - 1.0}]
    via2 $x $y0
    if {$kind eq "m3"} {
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y0
    } else {
        via3 $x $y0
        rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.45}] [expr {$x + 0.2}] [expr {$y0 + 0.2}]
        rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y0 + 0.2}]
    }
}
foreach {net x kind name} $plates {plate $net $x $kind $name}

# the four timing capacitors share both plates: metal3 across the gaps, and metal4
# tabs down to a bar under the row, clear of the bottom-plate strip that the generator
# leaves at the right edge of each plate
foreach {a b} {C1 C2 C2 C3 C3 C4} {
    lassign $cover($a) x0 y0 x1 y1
    lassign $cover($b) x2
    set y [expr {($y0 + $y1) / 2.0}]
    rect metal3 [expr {$x1 + 1.2}] [expr {$y - 11.9}] [expr {$x2 - 0.2}] [expr {$y + 11.9}]
}
foreach name {C1 C2 C3 C4} {
    lassign $cover($name) x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    rect metal4 [expr {$x - 2.0}] 0.3 [expr {$x + 2.0}] [expr {$y0 + 1.0}]
}
rect metal4 [expr {[lindex $cover(C1) 0] + 9.0}] 0.3 [expr {[lindex $cover(C4) 2] - 9.0}] 0.9

# risers and tracks
dict for {net x} $column {
    set ys [lmap item [dict get $stubs $net] {
        if {[lindex $item 1] != $x} continue
        track_y [lindex $item 0] $net
    }]
    set ys [lsort -real -unique $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {via2 $x $y}
}
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x0 x1
    set y [track_y $channel $net]
    rect metal2 [expr {$x0 - 0.25}] [expr {$y - 0.16}] [expr {$x1 + 0.25}] [expr {$y + 0.16}]
}

# ports in schematic order on their tracks, then probed nets
proc label_net {net {index 0}} {
    global spans
    foreach channel {t p n b} {
        if {[dict exists $spans [list $channel $net]]} {
            set x [lindex [dict get $spans [list $channel $net]] 0]
            pin $net $x [track_y $channel $net] metal2 $index
            return
        }
    }
}
set index 1
foreach net {VDD VSS VBP VBR RDY} {
    label_net $net $index
    incr index
}
foreach net {VBN VNC N2D PLD RS SENSE RAMP WAIT FAULT} {label_net $net}

select top cell
drc check
drc catchup
puts "drc count [drc list count total]"
gds write hohta_bias
quit -noprompt
