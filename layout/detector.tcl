# tetcap drawn detector

source layout/draw.tcl

file mkdir build/layout/detector
cd build/layout/detector
foreach name [glob -nocomplain *.mag ../detector.gds] {file delete $name}
drc off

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
    rc metal4 $x $y 0.5 0.5
}

# Stack via1 and via2 from metal1 to metal3
proc stack {x y} {
    v1 $x $y h v
    v2 $x $y v
}

# Draw a tap ring whose side towards the routing channel has no metal
proc ring {kind x1 y1 x2 y2 open} {
    tap $kind $x1 $y1 $x2 $y1 [expr {$open ne "bottom"}]
    tap $kind $x1 $y2 $x2 $y2 [expr {$open ne "top"}]
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

# Draw each device once with the kit generator into a cell of its own
proc devcell {name type params} {
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $params]
    sky130::sky130_fd_pr__${type}_draw $p
    save $name
}

proc draw {} {
    # Gate contacts face the routing channel between the rows, except on the AZ pair,
    # whose gates are taken down and away from MN and the reference drain.
    devcell detector_az nfet_01v8 {w 0.42 l 0.3 topc 0 botc 1}
    devcell detector_azd nfet_01v8 {w 0.42 l 0.15 topc 0 botc 1}
    devcell detector_i1n nfet_01v8 {w 0.42 l 1 topc 1 botc 0}
    devcell detector_i2n nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0}
    devcell detector_crd nfet_01v8 {w 0.42 l 8 topc 1 botc 0}
    devcell detector_load pfet_01v8 {w 2 l 2 topc 0 botc 1}
    devcell detector_casc pfet_01v8 {w 2 l 0.5 topc 0 botc 1}
    devcell detector_crp pfet_01v8 {w 0.5 l 2 topc 0 botc 1}
    devcell detector_i1p pfet_01v8 {w 0.42 l 1 topc 0 botc 1}
    devcell detector_i2p pfet_01v8 {w 0.84 l 0.15 topc 0 botc 1}
    devcell detector_cap cap_mim_m3_1 {w 15.66 l 15.66}
    load detector -silent
    box values 0 0 0 0

    # Set the rows: yn is the nMOS centre line, yp the bottom of the pMOS diffusion
    set yn 3.0
    set yp 6.6
    set yt [expr {$yn + 1.5}]
    set ypad [expr {$yp - 0.32}]

    # Set the columns from the cascode, with the AZ drain under its drain
    set xload 2.5
    set xcasc [expr {$xload + 2.2}]
    set xaz [expr {$xcasc + 0.205}]
    set xazd [expr {$xaz - 1.25}]
    set xi1 [expr {$xcasc + 1.9}]
    set xi2 [expr {$xi1 + 1.6}]
    set xcrd [expr {$xi2 + 5.1}]
    set xcrp [expr {$xcrd + 2.88}]
    set xvcr [expr {$xcrd + 4.13}]
    set xl 0.61
    set xr 18.1
    set xedge 0.2

    puts "placing the devices"
    dev detector_azd $xazd [expr {$yn - 0.31}]
    dev detector_az $xaz [expr {$yn - 0.31}]
    dev detector_i1n $xi1 $yn
    dev detector_i2n $xi2 $yn
    dev detector_crd $xcrd $yn
    dev detector_load $xload [expr {$yp + 0.82}]
    dev detector_casc $xcasc [expr {$yp + 0.82}]
    dev detector_i1p $xi1 [expr {$yp + 0.03}]
    dev detector_i2p $xi2 [expr {$yp + 0.24}]
    dev detector_crp $xcrp [expr {$yp + 0.07}]

    # ring the nMOS in substrate taps and the pMOS in well taps, in one n-well
    set yrb [expr {$yn - 2.0}]
    set yrt [expr {$yn + 0.95}]
    set ywb [expr {$yp - 0.95}]
    set ywt [expr {$yp + 2.6}]
    ring p $xl $yrb $xr $yrt top
    ring n $xl $ywb $xr $ywt bottom
    r nwell [expr {$xl - 0.385}] [expr {$ywb - 0.385}] [expr {$xr + 0.385}] [expr {$ywt + 0.385}]

    puts "wiring MN, the AZ pair and the reference drain"
    # join the dummy's two sides and the switch's MN side in one stub
    set ymn [expr {$yn + 0.08}]
    r metal1 [expr {$xazd - 0.335}] [expr {$yn - 0.05}] [expr {$xaz - 0.18}] [expr {$yn + 0.21}]
    v1 [expr {$xazd - 0.2}] $ymn h h

    # take MN out on metal2 between two grounded tracks
    r metal2 $xedge [expr {$ymn - 0.13}] [expr {$xazd - 0.04}] [expr {$ymn + 0.13}]
    foreach dy {-0.5 0.5} {
        set y [expr {$ymn + $dy}]
        r metal2 $xedge [expr {$y - 0.15}] [expr {$xaz - 0.005}] [expr {$y + 0.15}]
        v1 $xl $y v h
    }
    pin mn metal2 [expr {$xedge + 0.15}] $ymn

    # take az and azb down through the bottom ring
    foreach x [list $xaz $xazd] name {az azb} {
        r metal1 [expr {$x - 0.13}] [expr {$yn - 0.6}] [expr {$x + 0.13}] [expr {$yn - 1.35}]
        v1 $x [expr {$yn - 1.2}] v v
        r metal2 [expr {$x - 0.13}] [expr {$yn - 1.2}] [expr {$x + 0.13}] [expr {$yrb - 0.7}]
        pin $name metal2 $x [expr {$yrb - 0.55}]
    }

    # run the reference drain straight up from the switch to the cascode
    set xd [expr {$xaz + 0.295}]
    r metal1 [expr {$xd - 0.13}] [expr {$yn - 0.365}] [expr {$xd + 0.13}] [expr {$yp + 0.5}]
    pin drn metal1 $xd [expr {$yn + 0.7}]
    v1 $xd $yt

    # join the load's drain to the cascode's source
    r metal1 [expr {$xload + 1.03}] [expr {$yp + 0.8}] [expr {$xcasc - 0.28}] [expr {$yp + 1.06}]

    puts "wiring the inverters"
    # join the gates of each inverter across the channel
    foreach x [list $xi1 $xi2] {
        r metal1 [expr {$x - 0.13}] [expr {$yn + 0.215}] [expr {$x + 0.13}] [expr {$yp - 0.205}]
        v1 $x $yt
    }
    r metal2 [expr {$xd - 0.13}] [expr {$yt - 0.13}] [expr {$xi1 + 0.13}] [expr {$yt + 0.13}]

    # join the drains beside the gate contacts
    set xmid [expr {$xi1 + 0.75}]
    r metal1 [expr {$xmid - 0.13}] [expr {$yn - 0.365}] [expr {$xmid + 0.13}] [expr {$yp + 0.42}]
    v1 $xmid $yt
    r metal2 [expr {$xmid - 0.13}] [expr {$yt - 0.13}] [expr {$xi2 + 0.13}] [expr {$yt + 0.13}]
    set xtrip [expr {$xi2 + 0.42}]
    r metal1 [expr {$xtrip - 0.13}] [expr {$yn - 0.365}] [expr {$xtrip + 0.13}] [expr {$yp + 0.84}]
    pin trip metal1 $xtrip $yt

    # tie the sources to the rings
    foreach x [list [expr {$xi1 - 0.645}] [expr {$xi2 - 0.22}] [expr {$xcrd - 4.145}]] {
        r metal1 [expr {$x - 0.115}] [expr {$yn - 0.365}] [expr {$x + 0.115}] $yrb
    }
    foreach x [list [expr {$xload - 1.145}] [expr {$xi1 - 0.645}] [expr {$xi2 - 0.22}] [expr {$xcrp - 1.145}]] {
        r metal1 [expr {$x - 0.115}] $yp [expr {$x + 0.115}] $ywt
    }

    puts "wiring the bias"
    # join the load and cascode-bias gates on metal3 and take both out on the left
    stack $xload $ypad
    stack $xcrp $ypad
    r metal3 $xedge [expr {$ypad - 0.15}] $xcrp [expr {$ypad + 0.15}]
    pin vbp metal3 [expr {$xedge + 0.15}] $ypad
    v1 $xcasc $ypad h v
    set yvbpc [expr {$yn + 2.0}]
    r metal2 [expr {$xcasc - 0.13}] $yvbpc [expr {$xcasc + 0.13}] $ypad
    r metal2 $xedge [expr {$yvbpc - 0.13}] [expr {$xcasc + 0.13}] [expr {$yvbpc + 0.13}]
    pin vbpc metal2 [expr {$xedge + 0.15}] $yvbpc

    # tie the diode's drain and gate to the bias device's drain
    r metal1 [expr {$xcrd + 3.9}] [expr {$yn - 0.365}] [expr {$xvcr + 0.13}] [expr {$yn + 0.445}]
    r metal1 [expr {$xvcr - 0.13}] [expr {$yn - 0.365}] [expr {$xvcr + 0.13}] [expr {$yp + 0.5}]

    puts "placing the bypass capacitor"
    # The capacitor sits over the pMOS row. Unrelated metal3 stays 1.34 um clear of it (capm.11).
    set xcap [expr {($xl + $xr) / 2.0}]
    set ycap [expr {$ywt + 0.8 + 8.03}]
    dev detector_cap $xcap $ycap

    # take vcr up to the top plate through an island below the capacitor
    set ybias [expr {$yp + 0.35}]
    set xisl [expr {$xcrd + 0.7}]
    set yisl [expr {$yp + 1.4}]
    v1 $xvcr $ybias v v
    r metal2 [expr {$xvcr - 0.13}] $ybias [expr {$xvcr + 0.13}] [expr {$yisl + 0.13}]
    r metal2 $xisl [expr {$yisl - 0.13}] [expr {$xvcr + 0.13}] [expr {$yisl + 0.13}]
    v2 $xisl $yisl
    v3 $xisl $yisl
    r metal4 [expr {$xisl - 0.25}] [expr {$yisl - 0.25}] [expr {$xisl + 0.25}] [expr {$ycap - 7.0}]
    pin vcr metal2 [expr {$xvcr - 1.0}] $yisl

    # tie the bottom plate to the substrate ring down the right side
    set ytab [expr {$yrb + 0.8}]
    stack $xr $ytab
    r metal3 [expr {$xr - 0.25}] [expr {$ytab - 0.25}] [expr {$xr + 0.25}] [expr {$ywt + 1.0}]

    pin vss metal1 [expr {$xi1 - 0.645}] [expr {$yn - 0.8}]
    pin vdd metal1 [expr {$xi1 - 0.645}] [expr {$yp + 1.5}]
}

# Stop with an error exit on any failure, because Magic in batch would carry on
if {[catch {
    draw

    # number the ports in the schematic's order
    set index 1
    foreach name {mn drn trip az azb vbp vbpc vcr vdd vss} {
        select clear
        findlabel $name
        port make $index
        incr index
    }

    select top cell
    set bbox [box values]
    puts [format "detector size: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
    save detector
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
    if {$count > 0} {error "magic drc found $count errors"}
    gds write ../detector.gds
} message]} {
    puts stderr "detector layout failed: $message"
    exit 1
}
quit -noprompt
