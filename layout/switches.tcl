# tetcap column, ground and plate switches

source layout/draw.tcl

file mkdir build/layout/switches
cd build/layout/switches
foreach name [glob -nocomplain *.mag] {file delete $name}
file delete -force ../switches.gds
drc off
load switches -silent
box values 0 0 0 0

# Place a via2 with its metals
proc v2 {x y {m2 h}} {
    rc via2 $x $y 0.28 0.28
    if {$m2 eq "v"} {rc metal2 $x $y 0.28 0.38} else {rc metal2 $x $y 0.38 0.28}
    rc metal3 $x $y 0.5 0.5
}

# Place a via3 with its metals
proc v3 {x y} {
    rc via3 $x $y 0.32 0.32
    rc metal3 $x $y 0.5 0.5
    rc metal4 $x $y 0.6 0.6
}

# Stack via1 and via2 from metal1 to metal3
proc stack {x y} {
    v1 $x $y h v
    v2 $x $y v
}

# Draw a ring of taps
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y1
    tap $kind $x1 $y2 $x2 $y2
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

# Draw each device once with the kit generator into a cell of its own
proc devcell {name type params} {
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0 botc 0} $params]
    sky130::sky130_fd_pr__${type}_draw $p
    save $name
    load switches
}

# Wire a multi-finger device. The generator puts the gate contacts of alternate fingers
# at the top and the bottom, and with topc alone it leaves every other gate open, so both
# rows are drawn, strapped on metal1 and joined on metal2 at the left. Strips of parity
# up rise on metal2 to top and the others fall to bottom, both from the centre. Returns
# the x of the gate join.
set pitch 0.48
proc fingers {cx cy nf w up top bottom} {
    global pitch
    set h [expr {$w / 2.0}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set xg [expr {$x0 - 0.45}]

    # strap the gate pads and join the two straps
    foreach s {1 -1} {
        set ys [expr {$cy + $s * ($h + 0.275)}]
        r metal1 [expr {$xg - 0.13}] [expr {$ys - 0.115}] [expr {$xn - 0.24 + 0.145}] [expr {$ys + 0.115}]
        v1 $xg $ys h v
    }
    r metal2 [expr {$xg - 0.13}] [expr {$cy - $h - 0.275}] [expr {$xg + 0.13}] [expr {$cy + $h + 0.275}]

    # take each strip to its bus
    set vias {}
    for {set y 0.3} {$y < $h - 0.25} {set y [expr {$y + 0.6}]} {lappend vias $y}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set s [expr {($k % 2 == $up) ? 1 : -1}]
        foreach y $vias {v1 $x [expr {$cy + $s * $y}]}
        set end [expr {$s > 0 ? $top : $bottom}]
        r metal2 [expr {$x - 0.13}] [expr {$cy + $s * 0.14}] [expr {$x + 0.13}] [expr {$cy + $end}]
    }
    return $xg
}

# Draw the devices
devcell switches_col nfet_01v8 {w 1 l 0.5 topc 1}
devcell switches_gnd nfet_01v8 {w 1 l 0.15 topc 1}
devcell switches_pvn nfet_01v8 {w 5 l 0.15 nf 40 topc 1 botc 1}
devcell switches_pvp pfet_01v8 {w 5 l 0.15 nf 10 topc 1 botc 1}
devcell switches_pg nfet_01v8 {w 5 l 0.15 nf 4 topc 1 botc 1}
devcell switches_invp pfet_01v8 {w 8 l 0.15 topc 1}
devcell switches_invn nfet_01v8 {w 4 l 0.15 topc 1}
devcell switches_cn cap_mim_m3_1 {w 12.1 l 12.1}

# Set the floorplan: node capacitor, column strip, plate section
set slice 2.2
set xs0 17.5
set ymn 12.0
set yc 13.3
set yt [expr {$yc + 1.35}]
set yg [expr {$yt + 1.35}]
set ytop [expr {$yg + 1.6}]
set xstrip [expr {$xs0 + 15 * $slice}]
set X0 69.0
set Y0 22.0
set ringl -0.5
set ringr [expr {$X0 + 14.5}]
set ringb [expr {$Y0 - 20.6}]
set ringt [expr {$Y0 + 7.0}]
set xsep 54.0

# Place the node capacitor, mirrored so that its bottom-plate contact faces away from MN
puts "drawing the node capacitor"
set xcn 8.0
set ycn 10.0
dev switches_cn $xcn $ycn 1

# join its top plate to the MN bus through a via stack beside it
set xmn0 16.45
r metal4 [expr {$xcn + 6.0}] [expr {$ymn - 0.3}] [expr {$xmn0 + 0.3}] [expr {$ymn + 0.3}]
v3 $xmn0 $ymn
v2 $xmn0 $ymn

# tie its bottom plate to the ring
r metal3 [expr {$xcn - 6.0}] [expr {$ringb - 0.25}] [expr {$xcn - 5.0}] [expr {$ycn - 5.0}]
stack [expr {$xcn - 5.5}] $ringb

# Draw the column strip, one slice a bit line
puts "drawing the column strip"
for {set i 0} {$i < 16} {incr i} {
    set xs [expr {$xs0 + $i * $slice}]
    set xbl [expr {$xs - 0.395}]
    set xg [expr {$xs - 0.175}]
    dev switches_col $xs $yc
    dev switches_gnd $xg $yg

    # bit line from the top to both switches
    v1 $xbl [expr {$yg - 0.155}] v v
    v1 $xbl [expr {$yc - 0.155}] v v
    r metal2 [expr {$xbl - 0.1}] [expr {$yc - 0.155}] [expr {$xbl + 0.1}] $ytop
    pin bl$i metal2 $xbl [expr {$ytop - 0.2}]

    # column select up the slice
    v1 $xs [expr {$yc + 0.62}] v v
    r metal2 [expr {$xs - 0.1}] [expr {$yc + 0.62}] [expr {$xs + 0.1}] $ytop
    pin csel$i metal2 $xs [expr {$ytop - 0.2}]

    # ground switch gate up the slice on metal1
    r metal1 [expr {$xg - 0.1}] [expr {$yg + 0.6}] [expr {$xg + 0.1}] $ytop
    pin blgnd$i metal1 $xg [expr {$ytop - 0.2}]

    # ground switch source down to the tap strip
    r metal1 [expr {$xg + 0.105}] [expr {$yt}] [expr {$xg + 0.335}] [expr {$yg - 0.5}]

    # column switch source down to the MN bus
    v1 [expr {$xs + 0.395}] [expr {$yc - 0.155}]
    r metal2 [expr {$xs + 0.295}] $ymn [expr {$xs + 0.495}] [expr {$yc - 0.155}]
}

# Draw the MN bus on metal2 with a grounded track and tap strip below it and a grounded
# metal3 cover over it
r metal2 [expr {$xmn0 - 0.19}] [expr {$ymn - 0.2}] [expr {$xstrip + 0.6}] [expr {$ymn + 0.2}]
pin mn metal2 [expr {$xmn0 + 0.6}] $ymn
set yguard [expr {$ymn - 1.1}]
tap p [expr {$xs0 - 1.0}] $yguard $xsep $yguard
r metal2 [expr {$xs0 - 1.0}] [expr {$yguard - 0.15}] [expr {$xstrip + 1.5}] [expr {$yguard + 0.15}]
r metal3 [expr {$xs0 - 0.45}] [expr {$yguard - 0.25}] [expr {$xstrip + 1.3}] [expr {$ymn + 0.6}]
for {set x [expr {$xs0 - 0.5}]} {$x < $xstrip + 1.5} {set x [expr {$x + $slice}]} {
    v1 $x $yguard h h
    v2 [expr {$x + 1.1}] $yguard
}
tap p [expr {$xs0 - 1.0}] $yt $xsep $yt

# Draw the isolated p-well of the plate nMOS: deep n-well, an n-well ring on VPLATE, a
# p-well tap ring on the plate
puts "drawing the plate switch"
set dnx 12.4
set dny 5.45
r dnwell [expr {$X0 - $dnx}] [expr {$Y0 - $dny}] [expr {$X0 + $dnx}] [expr {$Y0 + $dny}]
r pwell [expr {$X0 - 11.3}] [expr {$Y0 - 4.35}] [expr {$X0 + 11.3}] [expr {$Y0 + 4.35}]
set nwx [expr {$dnx + 0.5}]
set nwy [expr {$dny + 0.5}]
r nwell [expr {$X0 - $nwx}] [expr {$Y0 + 4.35}] [expr {$X0 + $nwx}] [expr {$Y0 + $nwy}]
r nwell [expr {$X0 - $nwx}] [expr {$Y0 - $nwy}] [expr {$X0 + $nwx}] [expr {$Y0 - 4.35}]
r nwell [expr {$X0 - $nwx}] [expr {$Y0 - 4.35}] [expr {$X0 - 11.3}] [expr {$Y0 + 4.35}]
r nwell [expr {$X0 + 11.3}] [expr {$Y0 - 4.35}] [expr {$X0 + $nwx}] [expr {$Y0 + 4.35}]
ring n [expr {$X0 - 12.1}] [expr {$Y0 - 5.2}] [expr {$X0 + 12.1}] [expr {$Y0 + 5.2}]
ring p [expr {$X0 - 10.55}] [expr {$Y0 - 3.6}] [expr {$X0 + 10.55}] [expr {$Y0 + 3.6}]

# Place the plate nMOS, 40 fingers of W 5, plate strips up and VPLATE strips down
dev switches_pvn $X0 $Y0
set xgn [fingers $X0 $Y0 40 5 0 3.5 -4.85]

# plate bus above it, on the tap ring
r metal2 [expr {$X0 - 9.73}] [expr {$Y0 + 3.1}] [expr {$X0 + 11.75}] [expr {$Y0 + 3.9}]
for {set x [expr {$X0 - 9.0}]} {$x < $X0 + 10.6} {set x [expr {$x + 1.0}]} {v1 $x [expr {$Y0 + 3.6}] h h}

# VPLATE bus below it, on the n-well ring
set yvp [expr {$Y0 - 4.85}]
r metal2 [expr {$X0 - 9.73}] [expr {$yvp - 0.65}] [expr {$X0 + 12.5}] [expr {$yvp + 0.65}]
for {set x [expr {$X0 - 8.0}]} {$x < $X0 + 12.3} {set x [expr {$x + 1.0}]} {v1 $x [expr {$Y0 - 5.2}] h h}
v1 [expr {$X0 + 12.1}] [expr {$Y0 - 4.5}] v h
pin vplate metal2 [expr {$X0 + 5.0}] $yvp

# Place the plate pMOS below, in an n-well that joins the ring: VPLATE strips up, plate strips down
set ypp [expr {$Y0 - 9.0}]
r nwell [expr {$X0 - 3.2}] [expr {$ypp - 3.2}] [expr {$X0 + 3.2}] [expr {$Y0 - 5.0}]
dev switches_pvp $X0 $ypp
set xgp [fingers $X0 $ypp 10 5 1 4.0 -3.5]

# Place the plate ground switch below: plate strips up, vss strips down
set ypg [expr {$Y0 - 16.0}]
dev switches_pg $X0 $ypg
set xgg [fingers $X0 $ypg 4 5 0 3.5 -3.5]
pin pgnd metal2 $xgg $ypg

# plate bus between them, and the plate trunk on metal3
set ypl [expr {$ypp - 3.5}]
r metal2 [expr {$X0 - 2.53}] [expr {$ypl - 0.4}] [expr {$X0 + 11.75}] [expr {$ypl + 0.4}]
r metal3 [expr {$X0 + 11.0}] [expr {$ypl - 0.4}] [expr {$X0 + 12.0}] [expr {$Y0 + 3.9}]
foreach y [list $ypl [expr {$Y0 + 3.5}]] {
    v2 [expr {$X0 + 11.3}] $y
    v2 [expr {$X0 + 11.7}] $y
}
pin plate metal3 [expr {$X0 + 11.5}] [expr {$Y0 - 8.0}]

# vss bus under the plate ground switch, down to the ring
set yvs [expr {$ypg - 3.5}]
r metal2 [expr {$X0 - 5.2}] [expr {$yvs + 0.4}] [expr {$X0 + 1.2}] [expr {$ringb - 0.2}]
foreach x [list -4.0 -2.5 -1.0 0.5] {v1 [expr {$X0 + $x}] $ringb h h}

# Draw the driver inverter to the left, its pMOS in an n-well on vdd
puts "drawing the plate driver"
set xip [expr {$X0 - 7.0}]
set xin [expr {$X0 - 5.2}]
set yip [expr {$Y0 - 15.0}]
set yin [expr {$yip + 2.02}]
r nwell [expr {$X0 - 8.8}] [expr {$yip - 4.6}] [expr {$X0 - 6.3}] [expr {$yip + 4.15}]
tap n [expr {$X0 - 8.2}] [expr {$yip - 3.8}] [expr {$X0 - 8.2}] [expr {$yip + 3.0}]
dev switches_invp $xip $yip
dev switches_invn $xin $yin

# source of the pMOS to the n-well tap, source of the nMOS down to the vss bus
r metal1 [expr {$X0 - 8.2}] [expr {$yip - 0.15}] [expr {$xip - 0.105}] [expr {$yip + 0.15}]
pin vdd metal1 [expr {$X0 - 7.6}] $yip
r metal1 [expr {$xin + 0.105}] [expr {$yvs}] [expr {$xin + 0.335}] [expr {$yin - 2.0}]
v1 [expr {$xin + 0.22}] $yvs

# join the gates, which take pvp, and the drains, which give pvpb
set ygate [expr {$yip + 4.14}]
r metal1 [expr {$xip - 1.0}] [expr {$ygate - 0.115}] [expr {$xin + 0.145}] [expr {$ygate + 0.115}]
r metal1 [expr {$xip + 0.105}] [expr {$yin - 0.15}] [expr {$xin - 0.105}] [expr {$yin + 0.15}]
set xout [expr {($xip + $xin) / 2.0}]
v1 $xout $yin
r metal2 [expr {$xout - 0.13}] $yin [expr {$xout + 0.13}] $ypp
r metal2 [expr {$xout - 0.13}] [expr {$ypp - 0.13}] [expr {$xgp + 0.13}] [expr {$ypp + 0.13}]

# pvp from the inverter to the plate nMOS gates
set xpvp [expr {$xip - 0.8}]
v1 $xpvp $ygate
r metal2 [expr {$xgn - 0.13}] [expr {$ygate - 0.13}] [expr {$xpvp + 0.13}] [expr {$ygate + 0.13}]
r metal2 [expr {$xgn - 0.13}] [expr {$ygate - 0.13}] [expr {$xgn + 0.13}] $Y0
pin pvp metal2 $xgn [expr {$Y0 - 8.0}]

# Ring the block, with a tap column between the column strip and the plate section
puts "drawing the tap rings"
ring p $ringl $ringb $ringr $ringt
tap p $xsep $ringb $xsep $ringt
pin vss metal2 [expr {$X0 - 3.0}] $yvs

# Number the ports in the schematic's order
set order {}
for {set i 0} {$i < 16} {incr i} {lappend order bl$i}
lappend order mn plate vplate
for {set i 0} {$i < 16} {incr i} {lappend order csel$i}
for {set i 0} {$i < 16} {incr i} {lappend order blgnd$i}
lappend order pgnd pvp vdd vss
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
puts [format "switches size: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
save switches
drc on
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 2] {
        puts "    at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
    incr count [llength $boxes]
}
puts "magic drc errors: $count"
gds write ../switches.gds
quit -noprompt
