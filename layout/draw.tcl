# tetcap layout drawing procedures

# Paint a rectangle, in um
proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc rc {layer x y w h} {
    r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Place a via1 whose metals are stretched along h or v, which meets the one-sided overlap rule
proc v1 {x y {m1 v} {m2 h}} {
    rc via1 $x $y 0.26 0.26
    if {$m1 eq "v"} {rc metal1 $x $y 0.26 0.32} else {rc metal1 $x $y 0.32 0.26}
    if {$m2 eq "v"} {rc metal2 $x $y 0.26 0.32} else {rc metal2 $x $y 0.32 0.26}
}

# Draw a tap strip along a centre line, horizontal or vertical. Without metal the strip
# stops at local interconnect, so that metal1 wires can cross it.
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    if {$y1 == $y2} {
        r $d [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
        r $c [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        r locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y1 + 0.165}]
        if {$metal} {
            r mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
            r metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
        }
    } else {
        r $d [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y2 + 0.205}]
        r $c [expr {$x1 - 0.085}] [expr {$y1 + 0.085}] [expr {$x1 + 0.085}] [expr {$y2 - 0.085}]
        r locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x1 + 0.165}] [expr {$y2 + 0.165}]
        if {$metal} {
            r mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.085}] [expr {$x1 + 0.085}] [expr {$y2 - 0.085}]
            r metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
        }
    }
}

# Place a device cell by its centre, optionally mirrored left to right
proc dev {name x y {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {getcell $name h child 0 0} else {getcell $name child 0 0}
}

# Label a port on metal
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
