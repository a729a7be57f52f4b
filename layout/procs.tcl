proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc tap {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    rect [string map {sd sc} $type] [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# device from the kit generator, origin at x y, gate contact below or, turned, above
proc dev {name model w l x y {rot 0}} {
    global px py dx gy
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 guard 0 topc 0 botc 1]
    getcell $cell [expr {$rot ? 180 : 0}] child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    set px($name) $x
    set py($name) $y
    set dx($name) [expr {$l / 2.0 + 0.145}]
    set gy($name) [expr {$rot ? $y + $w / 2.0 + 0.1 : $y - $w / 2.0 - 0.1}]
}

# dummy with gate, source and drain shorted on metal1
proc tie {name w} {
    global px py dx gy
    set sign [expr {$gy($name) > $py($name) ? 1 : -1}]
    rect metal1 [expr {$px($name) - $dx($name) - 0.115}] [expr {$py($name) + $sign * ($w / 2.0 - 0.3)}] \
        [expr {$px($name) + $dx($name) + 0.115}] [expr {$gy($name) + $sign * 0.1}]
}

# metal1 stub from y0 to a metal2 track at y1
proc stub {x y0 y1} {
    if {$y1 > $y0} {
        rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y1 + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] $y0
    }
    rect via1 [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
    return $x
}

proc sd {name side y} {
    global px py dx
    return [stub [expr {$px($name) + $side * $dx($name)}] $py($name) $y]
}

proc gate {name y} {
    global px gy
    return [stub $px($name) $gy($name) $y]
}

proc track {y args} {
    set xs [lsort -real $args]
    rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
}

proc pin {name x y layer {index 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$index > 0} {port make $index}
}
