# tetcap drawn core

source layout/draw.tcl

file mkdir build/layout
cd build/layout
foreach name [glob -nocomplain *.mag core.gds] {file delete $name}
drc off
load core -silent
box values 0 0 0 0

# Place a via2 with its metals
proc v2 {x y {m2 h}} {
    rc via2 $x $y 0.28 0.28
    if {$m2 eq "v"} {rc metal2 $x $y 0.28 0.38} else {rc metal2 $x $y 0.38 0.28}
    rc metal3 $x $y 0.5 0.5
}

# Stack via1 and via2 from metal1 to metal3
proc stack {x y} {
    v1 $x $y h v
    v2 $x $y v
}

# Draw a ring of substrate taps
proc ring {x1 y1 x2 y2} {
    tap p $x1 $y1 $x2 $y1
    tap p $x1 $y2 $x2 $y2
    tap p $x1 $y1 $x1 $y2
    tap p $x2 $y1 $x2 $y2
}

# Draw each device once with the kit generator into a cell of its own
proc devcell {name type params} {
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0 botc 0} $params]
    sky130::sky130_fd_pr__${type}_draw $p
    save $name
    load core
}

devcell core_src nfet_01v8 {w 1 l 4 topc 1}
devcell core_cas nfet_01v8 {w 1 l 1 topc 1}
# The pMOS gets both gate contacts, because with the top one alone the generator draws it 0.715 um wide.
devcell core_swp pfet_01v8 {w 0.42 l 0.15 topc 1 botc 1}
devcell core_swt nfet_01v8 {w 0.42 l 0.15 topc 1}
devcell core_swb nfet_01v8 {w 0.42 l 0.15 topc 0 botc 1}
devcell core_ref nfet_01v8 {w 5 l 1 nf 10 topc 1}
devcell core_refc nfet_01v8 {w 5 l 0.5 nf 4 topc 1}
devcell core_steer nfet_01v8 {w 0.42 l 0.5 topc 1}

# Set the array grid of 6 columns by 10 rows, whose outer ring of units are dummies
set pitchx 6.3
set pitchy 3.8
set ax 10.0
set ay 12.0
proc ux {c} {global ax pitchx; expr {$ax + $c * $pitchx}}
proc uy {r} {global ay pitchy; expr {$ay + $r * $pitchy}}

set xleft [expr {[ux 0] - 2.29}]
set xright [expr {[ux 5] + 3.58}]
set ybot [expr {[uy 0] - 0.785}]
set ytop [expr {[uy 9] + 0.785}]
set ringl [expr {$xleft - 0.7}]
set ringr [expr {$xright + 0.7}]
set ringb [expr {$ybot - 0.7}]
set ringt [expr {$ytop + 0.7}]
set vbnctrunk [expr {$ringl - 1.0}]
set isumtrunk [expr {$ringr + 1.0}]
set xl0 [expr {$ringl - 7.1}]
set xr0 [expr {$ringr + 7.1}]

# Set the track offsets from a row's device centre
set tvss -0.39
set tisum 0.08
set tvbnc 1.25
set tb 1.67
set ta 2.09

# Pair the units point-symmetric about the array centre (2k and 2k+1), so that any even
# count of enabled units keeps its centroid in the middle
set first {{1 1} {3 3} {2 2} {4 4} {1 3} {3 1} {2 4} {4 2} {1 2} {3 4} {2 1} {4 3} {1 4} {3 2} {2 3} {4 1}}
set place {}
foreach p $first {
    lassign $p rr cc
    lappend place [list $rr $cc] [list [expr {9 - $rr}] [expr {5 - $cc}]]
}

# Draw the units and dummies
puts "drawing the unit array"
for {set row 0} {$row < 10} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [ux $col]
        set y [uy $row]
        dev core_src $x $y

        # share the source's drain contact with the cascode
        dev core_cas [expr {$x + 2.79}] $y
        v1 [expr {$x - 2.145}] [expr {$y + $tvss}]
        if {$row == 0 || $row == 9 || $col == 0 || $col == 5} {
            # tie the dummy's gates, drain and source to vss
            r metal1 [expr {$x - 2.26}] [expr {$y + 0.3}] [expr {$x + 3.55}] [expr {$y + 0.735}]
        } else {
            v1 [expr {$x + 3.435}] [expr {$y + $tisum}]

            # take the cascode gate to vbnc
            r metal1 [expr {$x + 2.66}] [expr {$y + 0.505}] [expr {$x + 2.92}] [expr {$y + $tvbnc + 0.16}]
            v1 [expr {$x + 2.79}] [expr {$y + $tvbnc}]

            # take the source gate to a track of its own
            if {$col == 1 || $col == 4} {set t $tb} else {set t $ta}
            r metal1 [expr {$x - 0.13}] [expr {$y + 0.505}] [expr {$x + 0.13}] [expr {$y + $t + 0.16}]
            v1 $x [expr {$y + $t}]
            if {$col <= 2} {
                r metal2 [expr {$xl0 + 4.12}] [expr {$y + $t - 0.13}] [expr {$x + 0.16}] [expr {$y + $t + 0.13}]
            } else {
                r metal2 [expr {$x - 0.16}] [expr {$y + $t - 0.13}] [expr {$xr0 - 4.12}] [expr {$y + $t + 0.13}]
            }
        }
    }

    # run the row's tracks to the trunks
    set y [uy $row]
    if {$row == 0 || $row == 9} {
        r metal2 [expr {$xl0 + 3.0}] [expr {$y + $tvss - 0.13}] [expr {$xr0 - 3.0}] [expr {$y + $tvss + 0.13}]
        v2 [expr {$xl0 + 3.15}] [expr {$y + $tvss}]
        v2 [expr {$xr0 - 3.15}] [expr {$y + $tvss}]
    } else {
        r metal2 [expr {$ringl - 0.16}] [expr {$y + $tvss - 0.13}] $xright [expr {$y + $tvss + 0.13}]
        r metal2 $xleft [expr {$y + $tisum - 0.13}] [expr {$isumtrunk + 0.1}] [expr {$y + $tisum + 0.13}]
        v2 $isumtrunk [expr {$y + $tisum}]
        r metal2 [expr {$vbnctrunk - 0.1}] [expr {$y + $tvbnc - 0.13}] [expr {[ux 4] + 2.95}] [expr {$y + $tvbnc + 0.13}]
        v2 $vbnctrunk [expr {$y + $tvbnc}]
    }
    v1 $ringl [expr {$y + $tvss}] v h
}

# Ring the array, with one tap across its middle so that every unit is within 15 um of a tap
ring $ringl $ringb $ringr $ringt
tap p $ringl [expr {[uy 4] + 2.6}] $ringr [expr {[uy 4] + 2.6}]

# Draw the vbnc trunk
r metal3 [expr {$vbnctrunk - 0.2}] [expr {[uy 1] - 1.0}] [expr {$vbnctrunk + 0.2}] [expr {[uy 8] + $tvbnc + 0.25}]
pin vbnc metal3 $vbnctrunk [expr {[uy 1] - 0.8}]

# Draw one enable slice. Local x grows towards the array, side is 1 on the left and -1 on
# the right, and mirror flips the slice about its top edge.
proc slice {side x0 ybase mirror en} {
    set fy [expr {$mirror ? -1 : 1}]
    set y0 [expr {$mirror ? $ybase + 3.8 : $ybase}]
    set yd [expr {$y0 + $fy * 0.85}]
    set X [list apply {{s x0 lx} {expr {$x0 + $s * $lx}}} $side $x0]
    set xp [{*}$X 1.25]; set xn [{*}$X 2.6]; set xo [{*}$X 3.7]; set xs [{*}$X 4.8]
    set sp [expr {$side * 0.22}]

    # place the inverter, the off switch and the pass switch
    if {$mirror} {set up core_swb; set down core_swt} else {set up core_swt; set down core_swb}
    dev core_swp $xp $yd
    dev $up $xn [expr {$yd + $fy * 0.155}]
    dev $down $xo [expr {$yd - $fy * 0.155}]
    dev $up $xs [expr {$yd + $fy * 0.155}]

    # bridge the contacts of vdd, enb, vss and gate
    r metal1 [{*}$X 0.3] [expr {$yd - 0.13}] [expr {$xp - $sp}] [expr {$yd + 0.13}]
    r metal1 [expr {$xp + $sp}] [expr {$yd - 0.13}] [expr {$xn - $sp}] [expr {$yd + 0.13}]
    r metal1 [expr {$xn + $sp}] [expr {$yd - 0.13}] [expr {$xo - $sp}] [expr {$yd + 0.13}]
    r metal1 [expr {$xo + $sp}] [expr {$yd - 0.13}] [expr {$xs - $sp}] [expr {$yd + 0.13}]

    # The inverter's spare gate pad is too small alone, so it is widened to the met1 minimum area.
    r metal1 [expr {$xp - 0.145}] [expr {$yd - $fy * 0.415}] [expr {$xp + 0.145}] [expr {$yd - $fy * 0.745}]

    # take en to the inverter and pass gates
    r metal1 [expr {$xp - $side * 0.145}] [expr {$yd + $fy * 0.37}] [expr {$xs + $side * 0.145}] [expr {$yd + $fy * 0.645}]
    v1 [{*}$X 2.0] [expr {$yd + $fy * 0.5}] h h
    r metal2 [{*}$X 0.0] [expr {$yd + $fy * 0.37}] [{*}$X 2.16] [expr {$yd + $fy * 0.63}]
    pin $en metal2 [{*}$X 0.15] [expr {$yd + $fy * 0.5}]

    # take enb to the off gate
    r metal1 [expr {$xn - $sp - $side * 0.115}] [expr {$yd - $fy * 0.6}] [expr {$xo + $side * 0.145}] [expr {$yd - $fy * 0.37}]
    r metal1 [expr {$xn - $sp - $side * 0.115}] [expr {$yd - $fy * 0.6}] [expr {$xn - $sp + $side * 0.115}] [expr {$yd - $fy * 0.1}]

    # drop vss and vbn to the rails and bring the gate out towards the array
    stack [{*}$X 3.15] $yd
    stack [expr {$xs + $sp}] $yd
    set xg [{*}$X 4.25]
    v1 $xg $yd h v
    r metal2 [expr {$xg - 0.13}] $yd [expr {$xg + 0.13}] [expr {$yd + $fy * 0.97}]
}

set bottom [expr {[uy 1] - 0.02}]
set top [expr {[uy 9] - 0.02}]
foreach side {1 -1} x0 [list $xl0 $xr0] {
    # draw the n-well and its tap, which is the vdd rail
    set xw1 [expr {$x0 + $side * -0.1}]
    set xw2 [expr {$x0 + $side * 1.85}]
    r nwell $xw1 [expr {$bottom - 0.45}] $xw2 [expr {$ringt + 1.65}]
    tap n [expr {$x0 + $side * 0.3}] [expr {$bottom}] [expr {$x0 + $side * 0.3}] [expr {$ringt + 1.2}]

    # draw the vss and vbn rails
    set xv [expr {$x0 + $side * 3.15}]
    set xb [expr {$x0 + $side * 5.02}]
    r metal3 [expr {$xv - 0.2}] [expr {$ringb - 2.0}] [expr {$xv + 0.2}] [expr {$ringt + 2.0}]
    r metal3 [expr {$xb - 0.2}] [expr {$ringb - 1.0}] [expr {$xb + 0.2}] [expr {$top}]
}

# Place the slices, for column 1 and 2 units on the left and 3 and 4 on the right
puts "drawing the enable slices"
for {set u 0} {$u < 32} {incr u} {
    lassign [lindex $place $u] row col
    set yb [expr {[uy $row] - 0.02}]
    switch $col {
        1 {slice 1 $xl0 $yb 0 en$u}
        2 {slice 1 $xl0 $yb 1 en$u}
        3 {slice -1 $xr0 $yb 1 en$u}
        4 {slice -1 $xr0 $yb 0 en$u}
    }
}

# Run vdd across the top and vbn across the bottom
set yvdd [expr {$ringt + 1.0}]
r metal2 [expr {$xl0 + 0.1}] [expr {$yvdd - 0.15}] [expr {$xr0 - 0.1}] [expr {$yvdd + 0.15}]
v1 [expr {$xl0 + 0.3}] $yvdd v h
v1 [expr {$xr0 - 0.3}] $yvdd v h
pin vdd metal2 [expr {($xl0 + $xr0) / 2.0}] $yvdd
set yvbn [expr {$ringb - 0.8}]
r metal2 [expr {$xl0 + 5.02}] [expr {$yvbn - 0.15}] [expr {$xr0 - 5.02}] [expr {$yvbn + 0.15}]
v2 [expr {$xl0 + 5.02}] $yvbn
v2 [expr {$xr0 - 5.02}] $yvbn
pin vbn metal2 [expr {($xl0 + $xr0) / 2.0}] $yvbn

# Place the reference device in ten fingers, the end ones dummies, then its cascode and the steering pair
puts "drawing the reference group"
set ry [expr {$ringb - 5.6}]
set rx [expr {$xleft + 7.0}]
dev core_ref $rx $ry
set cx [expr {$rx + 6.595 + 1.2 + 1.725}]
dev core_refc $cx $ry
set sx [expr {$cx + 1.725 + 1.0 + 0.54}]
set sy [expr {$ry - 0.5}]
dev core_steer $sx $sy
dev core_steer [expr {$sx + 0.79}] $sy

# tie the reference sources and dummies to vss and its drains to rd
set yrvss [expr {$ry + 1.8}]
set yrd [expr {$ry - 1.0}]
set ydrn [expr {$ry + 0.8}]
for {set k 0} {$k <= 10} {incr k} {
    set xc [expr {$rx - 6.45 + 1.29 * $k}]
    if {$k % 2 == 1 || $k == 0 || $k == 10} {v1 $xc $yrvss} else {v1 $xc $yrd}
}
foreach k {0 9} {
    set xf [expr {$rx - 5.805 + 1.29 * $k}]
    r metal1 [expr {$xf - 0.48}] [expr {$ry + 2.66}] [expr {$xf + 0.48}] [expr {$ry + 3.1}]
    v1 $xf [expr {$ry + 2.95}] h v
    r metal2 [expr {$xf - 0.13}] $yrvss [expr {$xf + 0.13}] [expr {$ry + 2.95}]
}
r metal2 [expr {$rx - 7.3}] [expr {$yrvss - 0.13}] [expr {$rx + 6.6}] [expr {$yrvss + 0.13}]
r metal1 [expr {$rx - 5.805 + 1.29 - 0.48}] [expr {$ry + 2.66}] [expr {$rx - 5.805 + 1.29 * 8 + 0.48}] [expr {$ry + 3.1}]
pin mn metal1 $rx [expr {$ry + 2.9}]

# join the cascode's outer and middle contacts to rd and the others to drn
for {set k 0} {$k <= 4} {incr k} {
    set xc [expr {$cx - 1.58 + 0.79 * $k}]
    if {$k % 2 == 0} {v1 $xc $yrd} else {v1 $xc $ydrn}
}
r metal2 [expr {$rx - 6.45 + 2.58 - 0.16}] [expr {$yrd - 0.13}] [expr {$cx + 1.58 + 0.16}] [expr {$yrd + 0.13}]
r metal2 [expr {$cx - 0.79 - 0.16}] [expr {$ydrn - 0.13}] [expr {$cx + 0.79 + 0.16}] [expr {$ydrn + 0.13}]
pin drn metal2 $cx $ydrn
r metal1 [expr {$cx - 1.415}] [expr {$ry + 2.66}] [expr {$cx + 1.415}] [expr {$ry + 2.89}]
pin vcr metal1 $cx [expr {$ry + 2.775}]

# connect the steering pair, with mn, isum in the middle and dump
set xmn [expr {$sx - 0.395}]
set xis [expr {$sx + 0.395}]
set xdp [expr {$sx + 1.185}]
v1 $xmn [expr {$sy - 0.155}]
r metal2 [expr {$xmn - 0.13}] [expr {$sy - 0.155}] [expr {$xmn + 0.13}] [expr {$ry + 3.51}]
v1 [expr {$rx + 4.5}] [expr {$ry + 2.88}] h v
r metal2 [expr {$rx + 4.37}] [expr {$ry + 2.88}] [expr {$rx + 4.63}] [expr {$ry + 3.51}]
r metal2 [expr {$rx + 4.37}] [expr {$ry + 3.25}] [expr {$xmn + 0.13}] [expr {$ry + 3.51}]
stack $xis [expr {$sy - 0.155}]
r metal3 [expr {$xis - 0.2}] [expr {$sy - 0.155}] [expr {$xis + 0.2}] [expr {$yvbn - 0.5}]
r metal3 [expr {$xis - 0.2}] [expr {$yvbn - 0.9}] [expr {$isumtrunk + 0.2}] [expr {$yvbn - 0.5}]
r metal3 [expr {$isumtrunk - 0.2}] [expr {$yvbn - 0.9}] [expr {$isumtrunk + 0.2}] [expr {[uy 8] + $tisum + 0.25}]
r metal1 [expr {$xdp - 0.115}] [expr {$sy - 0.8}] [expr {$xdp + 0.115}] [expr {$sy - 0.2}]
pin dump metal1 $xdp [expr {$sy - 0.6}]
r metal1 [expr {$sx - 0.145}] [expr {$sy + 0.215}] [expr {$sx + 0.145}] [expr {$sy + 0.9}]
pin dis metal1 $sx [expr {$sy + 0.7}]
r metal1 [expr {$sx + 0.79 - 0.145}] [expr {$sy + 0.215}] [expr {$sx + 0.79 + 0.145}] [expr {$sy + 0.9}]
pin disb metal1 [expr {$sx + 0.79}] [expr {$sy + 0.7}]

# Ring the reference group and tie it to the outer ring
set gl [expr {$rx - 7.3}]
set gr [expr {$sx + 2.0}]
set gb [expr {$ry - 3.4}]
set gt [expr {$ry + 3.7}]
ring $gl $gb $gr $gt
v1 $gl $yrvss v h

# Draw the outer ring and tie the vss rails to it
set ol [expr {$xl0 - 0.8}]
set or [expr {$xr0 + 0.8}]
set ob [expr {$gb - 1.0}]
set ot [expr {$ringt + 2.0}]
ring $ol $ob $or $ot
r metal1 [expr {$gl - 0.145}] $ob [expr {$gl + 0.145}] $gb
foreach x [list [expr {$xl0 + 3.15}] [expr {$xr0 - 3.15}]] {
    r metal3 [expr {$x - 0.2}] $ob [expr {$x + 0.2}] $ot
    stack $x $ob
    stack $x $ot
}
pin vss metal3 [expr {$xl0 + 3.15}] [expr {$ringb - 1.6}]

# Number the ports in the schematic's order
set order {mn drn dump}
for {set u 0} {$u < 32} {incr u} {lappend order en$u}
lappend order dis disb vbn vbnc vcr vdd vss
set index 1
foreach name $order {
    select clear
    findlabel $name
    port make $index
    incr index
}

# Save, check and write
select top cell
# Magic counts in 5 nm units in this kit
set bbox [box values]
puts [format "core size: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
save core
drc on
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    incr count [llength $boxes]
}
puts "magic drc errors: $count"
gds write core
quit -noprompt
