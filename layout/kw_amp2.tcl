# the cell is created before it is loaded, so that a stale kw_amp2.mag left
# in the build folder is not read back in
cellname create kw_amp2
load kw_amp2

# placement and paint helpers
proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set bbox [box values]
    # internal units are 5 nm
    move [expr {round($x * 200) - ([lindex $bbox 0] + [lindex $bbox 2]) / 2}]i \
        [expr {round($y * 200) - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]i
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc horizontal {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square m4 $x $y 0.8
    square m5 $x $y 0.8
    square via4 $x $y 0.59
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# mosfet generator geometry
proc strip {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc finger {x l nf j} { expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)} }

proc padoffsets {type} {
    if {$type eq "p"} { return {0.205 0.435} }
    return {0.16 0.39}
}

proc gatevia {type x y w side} {
    lassign [padoffsets $type] low high
    set ygate [expr {$y + $side * ($w / 2.0 + $high + 0.14)}]
    via1 $x $ygate
    return $ygate
}

proc gatebar {type x y w l nf first last side} {
    lassign [padoffsets $type] low high
    set half [expr {$l / 2.0 - 0.02}]
    set y1 [expr {$y + $side * ($w / 2.0 + $low)}]
    set y2 [expr {$y + $side * ($w / 2.0 + $high)}]
    rect m1 [expr {[finger $x $l $nf $first] - $half}] [expr {min($y1, $y2)}] \
        [expr {[finger $x $l $nf $last] + $half}] [expr {max($y1, $y2)}]
}

# end finger with its gate tied to the outer strip
proc dummy {type x y w l nf j k} {
    lassign [padoffsets $type] low high
    set xstrip [strip $x $l $nf $k]
    set xfinger [finger $x $l $nf $j]
    set half [expr {$l / 2.0 - 0.02}]
    set top [expr {$y + $w / 2.0}]
    rect m1 [expr {$xstrip - 0.115}] [expr {$top - 0.1}] [expr {$xstrip + 0.115}] [expr {$top + $high}]
    rect m1 [expr {min($xstrip - 0.115, $xfinger - $half)}] [expr {$top + $low}] \
        [expr {max($xstrip + 0.115, $xfinger + $half)}] [expr {$top + $high}]
}

# single finger switch, vias left and right and on the top gate pad
proc switchfet {type x y w l} {
    lassign [padoffsets $type] low high
    set inner [expr {($l + 0.29) / 2.0 - 0.115}]
    set half [expr {$w / 2.0}]
    rect m1 [expr {$x - 1.0}] [expr {$y - $half}] [expr {$x - $inner}] [expr {$y + $half}]
    rect m1 [expr {$x + $inner}] [expr {$y - $half}] [expr {$x + 1.0}] [expr {$y + $half}]
    via1 [expr {$x - 0.75}] $y
    via1 [expr {$x + 0.75}] $y
    rect m1 [expr {$x - 0.16}] [expr {$y - $half - $high - 0.1}] [expr {$x + 0.16}] [expr {$y - $half - $low}]
    return [gatevia $type $x $y $w 1]
}

# tap ring on the edges of a box, with metal1 over it
proc ring {tap x1 y1 x2 y2} {
    if {$tap eq "n"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
        lassign {nsd nsc} diff contact
    } else {
        lassign {psd psc} diff contact
    }
    foreach {xa ya xb yb upright} [list $x1 $y1 $x1 $y2 1 $x2 $y1 $x2 $y2 1 \
            $x1 $y1 $x2 $y1 0 $x1 $y2 $x2 $y2 0] {
        set left [expr {$xa - 0.085}]
        set bottom [expr {$ya - 0.085}]
        set right [expr {$xb + 0.085}]
        set top [expr {$yb + 0.085}]
        rect li $left $bottom $right $top
        rect $diff $left $bottom $right $top
        rect m1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] [expr {$xb + 0.115}] [expr {$yb + 0.115}]
        if {$upright} {
            set bottom [expr {$bottom + 0.3}]
            set top [expr {$top - 0.3}]
        } else {
            set left [expr {$left + 0.3}]
            set right [expr {$right - 0.3}]
        }
        rect $contact $left $bottom $right $top
        rect mcon $left $bottom $right $top
    }
}

# coupling capacitors, ABBA ABBA
for {set k 0} {$k < 8} {incr k} {
    set xcap [expr {($k - 3.5) * 34.0}]
    device cc$k sky130_fd_pr__cap_mim_m3_1 $xcap 0 w 30 l 30
    if {$k in {0 3 4 7}} {
        rect m4 [expr {$xcap - 3}] 14.0 [expr {$xcap + 3}] 20.5
        rect m3 [expr {$xcap - 3}] -20.5 [expr {$xcap + 3}] -15.0
    } else {
        rect m4 [expr {$xcap - 0.8}] 14.0 [expr {$xcap + 0.8}] 17.8
        via4 $xcap 17.0
        rect m5 [expr {$xcap - 0.8}] 16.2 [expr {$xcap + 0.8}] 24.6
        rect m3 [expr {$xcap - 0.5}] -17.6 [expr {$xcap + 0.5}] -15.0
        via2 $xcap -17.2
        rect m2 [expr {$xcap - 0.5}] -24.5 [expr {$xcap + 0.5}] -16.9
    }
}
rect m4 -133.2 19.0 122.0 20.5
rect m5 -85.8 23.0 133.2 24.6
rect m3 -122.0 -20.5 122.0 -19.0
rect m2 -85.5 -24.5 85.5 -23.0
pin inp m3 0 -19.75
pin inn m2 0 -23.75

# gate bias resistors, 79 segments in series
set biaslength 101.27
set biastop [expr {80 + $biaslength / 2.0 - 0.08}]
set biasbottom [expr {160 - $biastop}]
set reach [expr {39 * 0.83}]
foreach {name xcentre direction} {rba -100 1 rbb 100 -1} {
    device $name sky130_fd_pr__res_high_po_0p35 $xcentre 80 l $biaslength nx 79 guard 1 \
        viagb 80 viagt 80 viagl 80 viagr 80
    for {set i 0} {$i < 78} {incr i} {
        set xa [expr {$xcentre + $direction * ($i * 0.83 - $reach)}]
        set xb [expr {$xa + $direction * 0.83}]
        if {$i % 2 == 0} {
            set y1 [expr {$biastop + 1.35}]
        } else {
            set y1 [expr {$biasbottom - 2.13}]
        }
        rect m1 [expr {min($xa, $xb) - 0.125}] $y1 [expr {max($xa, $xb) + 0.125}] [expr {$y1 + 0.78}]
    }
    set xgate [expr {$xcentre - $direction * $reach}]
    via1 $xgate 28.8
    vertical m2 $xgate 27.6 28.8 0.32
    via2 $xgate 27.6
    vertical m3 $xgate 25.0 27.6 0.3
    set xvcm [expr {$xcentre + $direction * $reach}]
    via1 $xvcm 131.3
    vertical m2 $xvcm 131.3 132.3 0.32
    via2 $xvcm 132.3
}
via3 -132.37 19.75
vertical m3 -132.37 19.75 25.0 0.3
rect m4 131.57 23.0 133.17 25.4
via4 132.37 23.8
via3 132.37 25.1

# tail, 22 fingers between dummies, diode beside it
set xtail -3.0
set ytail 34.0
device tail sky130_fd_pr__nfet_01v8 $xtail $ytail w 4 l 4 nf 24 guard 0
device ntd sky130_fd_pr__nfet_01v8 54 $ytail w 4 l 4 nf 1 guard 0
gatebar n $xtail $ytail 4 4 24 1 22 -1
dummy n $xtail $ytail 4 4 24 0 0
dummy n $xtail $ytail 4 4 24 23 24
for {set k 0} {$k <= 24} {incr k} {
    via1 [strip $xtail 4 24 $k] [expr {$k % 2 == 1 || $k == 0 || $k == 24 ? 33.0 : 35.0}]
}
horizontal m2 -56.5 52.0 33.0 0.4
horizontal m2 [strip $xtail 4 24 2] [strip $xtail 4 24 22] 35.0 0.4
via1 -56.5 33.0
via1 51.855 33.0
rect m1 55.5 36.16 56.26 36.39
rect m1 56.03 35.9 56.26 36.39
gatevia n [finger $xtail 4 24 22] $ytail 4 -1
gatevia n 54 $ytail 4 -1
horizontal m2 [finger $xtail 4 24 22] 54 31.47 0.4
via1 56.145 35.0
horizontal m2 56.145 57.0 35.0 0.4
via2 57.0 35.0
pin vss m2 -50.0 33.0

# power-down switch on the tail gate line, inside the ring beside the diode
device noff sky130_fd_pr__nfet_01v8 61 35.0 w 0.42 l 1 nf 1 guard 0
set yoff [switchfet n 61 35.0 0.42 1]
horizontal m2 57.0 60.25 35.0 0.4
horizontal m1 62.0 64.0 35.0 0.42
vertical m2 61 $yoff 39.0 0.32
pin off m2 61 39.0

# input pair, two finger units in ABBA ABBA order
set ypair 42.0
device pair sky130_fd_pr__nfet_01v8 0 $ypair w 5 l 1 nf 18 guard 0
dummy n 0 $ypair 5 1 18 0 0
dummy n 0 $ypair 5 1 18 17 18
foreach j {1 2 7 8 9 10 15 16} { set ygp [gatevia n [finger 0 1 18 $j] $ypair 5 1] }
foreach j {3 4 5 6 11 12 13 14} { set ygn [gatevia n [finger 0 1 18 $j] $ypair 5 -1] }
horizontal m2 -12.5 [finger 0 1 18 16] $ygp 0.4
horizontal m2 [finger 0 1 18 3] 12.5 $ygn 0.4
foreach k {0 1 3 5 7 9 11 13 15 17 18} { via1 [strip 0 1 18 $k] 40.3 }
foreach k {2 8 10 16} { via1 [strip 0 1 18 $k] 42.0 }
foreach k {4 6 12 14} { via1 [strip 0 1 18 $k] 43.7 }
foreach y {40.3 42.0 43.7} { horizontal m2 -11.75 11.75 $y 0.4 }
foreach x {-11.3 11.3} {
    via2 $x 40.3
    via2 $x 35.0
    vertical m3 $x 35.0 40.3 0.3
}

# gate lines down to the pair
via3 -13.0 $ygp
via2 -12.3 $ygp
horizontal m3 -13.0 -12.3 $ygp 0.5
via4 14.5 39.2
rect m4 12.7 38.4 15.3 40.0
via3 13.0 $ygn
via2 12.3 $ygn
horizontal m3 12.3 13.0 $ygn 0.5

# limiter sense pair between dummies, drain ld in the middle
set xsense -18.0
set xld -23.0
device sense sky130_fd_pr__nfet_01v8 $xsense $ypair w 5 l 0.5 nf 4 guard 0
dummy n $xsense $ypair 5 0.5 4 0 0
dummy n $xsense $ypair 5 0.5 4 3 4
foreach k {0 1 3 4} { via1 [strip $xsense 0.5 4 $k] 40.3 }
horizontal m2 [strip $xsense 0.5 4 0] -11.75 40.3 0.4
via1 [strip $xsense 0.5 4 2] 42.0
horizontal m2 $xld [strip $xsense 0.5 4 2] 42.0 0.4
via2 $xld 42.0

ring p -56.5 30.5 64.0 46.4

# loads, ABBA between dummies, two segments each
set loadlength 89.5
set yload 95.0
set loadtop [expr {$yload + $loadlength / 2.0 - 0.08}]
set loadbottom [expr {$yload - $loadlength / 2.0 + 0.08}]
device load sky130_fd_pr__res_high_po_0p35 0 $yload l $loadlength nx 6 guard 1 \
    viagb 80 viagt 80 viagl 80 viagr 80
proc segment {i} { expr {($i - 2.5) * 0.83} }
via1 [segment 1] [expr {$loadtop + 1.0}]
via1 [segment 4] [expr {$loadtop + 1.0}]
horizontal m2 [segment 1] [segment 4] [expr {$loadtop + 1.0}] 0.4
rect m1 [expr {[segment 2] - 0.125}] [expr {$loadtop + 1.35}] \
    [expr {[segment 3] + 0.125}] [expr {$loadtop + 2.13}]
foreach i {1 2 3 4} { via1 [segment $i] [expr {$loadbottom - 0.4}] }
foreach {i yrail} {1 42.0 3 43.7} {
    vertical m2 [segment $i] [expr {$loadbottom - 0.4}] [expr {$loadbottom - 1.1}] 0.32
    via2 [segment $i] [expr {$loadbottom - 1.1}]
    via2 [segment $i] $yrail
    vertical m3 [segment $i] $yrail [expr {$loadbottom - 1.1}] 0.3
}
pin outn m3 [segment 1] 46.0
pin outp m3 [segment 3] 46.0
foreach i {2 4} { vertical m2 [segment $i] [expr {$loadbottom - 0.4}] [expr {$loadbottom - 1.8}] 0.32 }
horizontal m2 [segment 2] 5.0 [expr {$loadbottom - 1.8}] 0.4
via2 5.0 [expr {$loadbottom - 1.8}]
foreach {i edge side} {0 -2.9 1 5 2.9 -1} {
    set xhead [expr {[segment $i] - $side * 0.175}]
    foreach y [list [expr {$loadtop + 1.0}] [expr {$loadbottom - 1.0}]] {
        rect li [expr {min($edge, $xhead)}] [expr {$y - 0.3}] [expr {max($edge, $xhead)}] [expr {$y + 0.3}]
    }
}
vertical m1 -2.815 46.4 47.6 0.3
vertical m1 2.815 46.4 47.6 0.3

# outputs to the sense gates
foreach {j i y} {1 1 47.6 2 3 46.9} {
    set xgate [finger $xsense 0.5 4 $j]
    set ygate [gatevia n $xgate $ypair 5 1]
    vertical m2 $xgate $ygate $y 0.32
    horizontal m2 $xgate [segment $i] $y 0.32
    via2 [segment $i] $y
}

# replica resistor
set yreplica 84.0
set replicatop [expr {$yreplica + 32.5 - 0.08}]
device rrt sky130_fd_pr__res_high_po_0p35 22 $yreplica l 65 nx 1 guard 1 \
    viagb 80 viagt 80 viagl 80 viagr 80
rect li 22.175 [expr {2 * $yreplica - $replicatop - 1.3}] 22.66 [expr {2 * $yreplica - $replicatop - 0.7}]
via1 22.0 [expr {$replicatop + 1.6}]
horizontal m2 20.5 22.0 [expr {$replicatop + 1.6}] 0.32
via2 20.5 [expr {$replicatop + 1.6}]
via3 20.5 [expr {$replicatop + 0.9}]
vertical m3 20.5 [expr {$replicatop + 0.9}] [expr {$replicatop + 1.6}] 0.5
horizontal m1 2.815 21.26 $yreplica 0.3

# vss ties between rings
horizontal m1 -66.89 -56.5 38.0 0.3
horizontal m1 64.0 66.89 38.0 0.3

# pmos mirror, pd and ptm in the middle
set ypmos 152.0
set xwell -57.5
set ynmos 168.5
device pmir sky130_fd_pr__pfet_01v8 0 $ypmos w 8 l 4 nf 14 guard 0
gatebar p 0 $ypmos 8 4 14 1 12 -1
dummy p 0 $ypmos 8 4 14 0 0
dummy p 0 $ypmos 8 4 14 13 14
set yvdd [expr {$ypmos - 3.0}]
set yvcm [expr {$ypmos + 2.7}]
set yntd [expr {$ypmos - 1.3}]
set yib [expr {$ypmos - 4.55}]
foreach k {0 1 3 5 7 9 11 13 14} { via1 [strip 0 4 14 $k] $yvdd }
foreach k {2 4 10 12} { via1 [strip 0 4 14 $k] $yvcm }
horizontal m2 -30.03 30.03 $yvdd 0.4
horizontal m2 -35.25 35.25 $yvcm 0.4
horizontal m1 $xwell -30.03 $yvdd 0.4
horizontal m1 30.03 48.0 $yvdd 0.4
rect m1 4.175 [expr {$ypmos - 4.3}] 4.405 [expr {$ypmos - 3.95}]
via1 -4.29 $yntd
via2 -3.6 $yntd
horizontal m2 -4.29 -3.6 $yntd 0.32
horizontal m3 -3.6 57.0 $yntd 0.5
vertical m3 57.0 35.0 $yntd 0.3
via1 -25.2 $yib
horizontal m2 -136.0 -25.2 $yib 0.4
pin ib m2 -135.5 $yib
pin vdd m2 -2.0 $yvdd

# load supply up to the well ring
set ywell [expr {$ypmos - 7.0}]
vertical m3 5.0 [expr {$loadbottom - 1.8}] [expr {$ywell + 0.3}] 0.3
via2 5.0 [expr {$ywell + 0.3}]
rect m2 4.81 [expr {$ywell - 0.16}] 5.76 [expr {$ywell + 0.49}]
via1 5.6 $ywell

# settle switches and their inverter
# the gate switches are low-vt, since vcm sits mid-rail (see the schematic)
device psa sky130_fd_pr__pfet_01v8_lvt -36 $ypmos w 0.55 l 0.35 nf 1 guard 0
device psb sky130_fd_pr__pfet_01v8_lvt 36 $ypmos w 0.55 l 0.35 nf 1 guard 0
device psi sky130_fd_pr__pfet_01v8 44 $ypmos w 0.84 l 0.3 nf 1 guard 0
device nsa sky130_fd_pr__nfet_01v8_lvt -36 $ynmos w 0.42 l 0.15 nf 1 guard 0
device nsb sky130_fd_pr__nfet_01v8_lvt 36 $ynmos w 0.42 l 0.15 nf 1 guard 0
device nsi sky130_fd_pr__nfet_01v8 44 $ynmos w 0.42 l 0.3 nf 1 guard 0
foreach {x type y w l} [list -36 p $ypmos 0.55 0.35 36 p $ypmos 0.55 0.35 44 p $ypmos 0.84 0.3 \
        -36 n $ynmos 0.42 0.15 36 n $ynmos 0.42 0.15 44 n $ynmos 0.42 0.3] {
    set gate($type,$x) [switchfet $type $x $y $w $l]
}
rect m1 44.75 [expr {$ypmos - 0.42}] 48.0 [expr {$ypmos + 0.42}]
rect m1 44.75 [expr {$ynmos - 0.21}] 48.0 [expr {$ynmos + 0.21}]

# vcm
set yvcmline [expr {$ynmos + 8.5}]
vertical m2 -35.25 $ypmos $yvcm 0.4
vertical m2 35.25 $ypmos $yvcm 0.4
foreach x {-35.25 35.25} {
    via2 $x [expr {$ynmos + 0.7}]
    vertical m2 $x $ynmos [expr {$ynmos + 0.7}] 0.32
    vertical m3 $x [expr {$ynmos + 0.7}] $yvcmline 0.3
}
horizontal m3 -67.63 67.63 $yvcmline 0.6
foreach x {-67.63 67.63} { vertical m3 $x 132.3 $yvcmline 0.3 }

# gp and gn
set yswitch [expr {$ypmos + 9.5}]
foreach {x xturn} {-36.75 -34.6 36.75 34.6} {
    vertical m2 $x $ypmos $ynmos 0.4
    via2 $x $yswitch
    via3 $xturn $yswitch
    horizontal m3 $x $xturn $yswitch 0.5
}
vertical m4 -13.0 19.5 $yswitch 1.0
vertical m5 14.5 23.8 $yswitch 1.6
horizontal m4 -34.6 -13.0 $yswitch 1.0
horizontal m5 14.5 34.0 $yswitch 1.6
via4 34.0 $yswitch
horizontal m4 34.0 34.6 $yswitch 1.6

# settleb
set ysettleb [expr {$ypmos + 8.0}]
foreach x {-36 36} {
    vertical m2 $x $gate(p,$x) [expr {$ypmos + 1.6}] 0.32
    via2 $x [expr {$ypmos + 1.6}]
    vertical m3 $x [expr {$ypmos + 1.6}] $ysettleb 0.3
}
via2 43.25 [expr {$ypmos + 0.6}]
vertical m2 43.25 $ypmos [expr {$ypmos + 0.6}] 0.32
via2 43.25 [expr {$ynmos - 0.7}]
vertical m2 43.25 [expr {$ynmos - 0.7}] $ynmos 0.32
vertical m3 43.25 [expr {$ypmos + 0.6}] [expr {$ynmos - 0.7}] 0.3
horizontal m3 -36 43.25 $ysettleb 0.4

# settle
set ysettle [expr {$ynmos + 3.5}]
foreach x {-36 36 44} { vertical m2 $x $gate(n,$x) $ysettle 0.32 }
horizontal m2 -36 136.0 $ysettle 0.4
horizontal m2 44 50 $gate(p,44) 0.32
vertical m2 50 $gate(p,44) $ysettle 0.32
pin settle m2 135.5 $ysettle

# replica transistor on vcm
device nrp sky130_fd_pr__nfet_01v8 0 $ynmos w 4 l 1 nf 4 guard 0
gatebar n 0 $ynmos 4 1 4 0 3 -1
set ysrep [expr {$ynmos - 1.2}]
foreach k {0 2 4} { via1 [strip 0 1 4 $k] $ysrep }
foreach k {1 3} { via1 [strip 0 1 4 $k] [expr {$ynmos + 1.2}] }
horizontal m2 -2.58 5.5 $ysrep 0.4
horizontal m2 -6.0 1.29 [expr {$ynmos + 1.2}] 0.4
set ygate [gatevia n [finger 0 1 4 0] $ynmos 4 -1]
horizontal m2 -6.0 [finger 0 1 4 0] $ygate 0.32
vertical m2 -6.0 $yvcm [expr {$ynmos + 1.2}] 0.4
via2 -6.0 [expr {$ynmos + 1.2}]
vertical m3 -6.0 [expr {$ynmos + 1.2}] $yvcmline 0.3
via2 5.5 $ysrep
via3 20.5 $ysrep
horizontal m3 5.5 20.5 $ysrep 0.5
vertical m4 20.5 [expr {$replicatop + 0.9}] $ysrep 0.5

# limiter reference at the well's left end, gate on ib
set xref -47.0
device plr sky130_fd_pr__pfet_01v8 $xref $ypmos w 1 l 16 nf 1 guard 0
set yref [gatevia p $xref $ypmos 1 -1]
vertical m2 $xref $yib $yref 0.32
horizontal m1 $xwell [strip $xref 16 1 0] $ypmos 0.4
set xrefdrain [strip $xref 16 1 1]
via1 $xrefdrain $ypmos
via2 $xrefdrain $ypmos

# steal device and its diode, three rows of three 0.42/16 fingers
# the diode is the first finger of row 0, its gate tied to its own drain strip
set xsteal -35.5
set ysteal 140.5
set xntd -9.5
foreach {row nets} {0 {ld vss ntd vss} 1 {vss ntd vss ntd} 2 {vss ntd vss ntd}} {
    set y [expr {$ysteal - 3.0 * $row}]
    device steal$row sky130_fd_pr__nfet_01v8 $xsteal $y w 0.42 l 16 nf 3 guard 0
    gatebar n $xsteal $y 0.42 16 3 0 2 1
    set above [expr {$row == 1 ? "ntd" : "vss"}]
    for {set k 0} {$k < 4} {incr k} {
        set net [lindex $nets $k]
        if {$net eq "ld"} continue
        set xstrip [strip $xsteal 16 3 $k]
        via1 $xstrip $y
        vertical m2 $xstrip $y [expr {$net eq $above ? $y + 1.5 : $y - 1.5}] 0.32
    }
    via2 $xld [gatevia n $xld $y 0.42 1]
}
dummy n $xsteal $ysteal 0.42 16 3 0 0
foreach y [list [expr {$ysteal + 1.5}] [expr {$ysteal - 4.5}]] {
    horizontal m2 -62.5 [strip $xsteal 16 3 3] $y 0.4
    via1 -62.5 $y
}
foreach y [list [expr {$ysteal - 1.5}] [expr {$ysteal - 7.5}]] {
    horizontal m2 [strip $xsteal 16 3 0] $xntd $y 0.4
    via2 $xntd $y
}
ring p -62.5 [expr {$ysteal - 9.0}] -8.5 [expr {$ysteal + 2.5}]

# the ring is tied to the vss line at x = -80, because the bias resistor's
# guard ring carries no metal1 this close to its corner
horizontal m1 -80.0 -62.5 140.0 0.3

# ntd down from the mirror's drain line
vertical m3 $xntd [expr {$ysteal - 7.5}] $yntd 0.3
horizontal m3 $xntd -3.6 $yntd 0.5

# ld from the sense pair and the reference
set ytop [expr {$ysteal + 0.74}]
vertical m3 $xld 42.0 $ytop 0.3
via2 $xrefdrain [gatevia n $xrefdrain $ysteal 0.42 1]
vertical m3 $xrefdrain $ytop $ypmos 0.3

# ld capacitor below the rows, bottom plate to the ring
set xcl -42.0
set ycl 117.0
device cl1 sky130_fd_pr__cap_mim_m3_1 $xcl $ycl w 20 l 20
vertical m4 $xcl 126.0 129.0 1.0
horizontal m4 $xcl $xld 129.0 1.0
via3 $xld 129.0
vertical m3 -50.0 127.0 [expr {$ysteal - 9.0}] 1.0
via2 -50.0 [expr {$ysteal - 9.0}]
via1 -50.0 [expr {$ysteal - 9.0}]

# well and rings at the top
ring n $xwell $ywell 48.0 [expr {$ypmos + 7.0}]
ring p -41.0 [expr {$ynmos - 5.5}] 48.0 [expr {$ynmos + 5.5}]
horizontal m1 -80.0 -41.0 [expr {$ynmos - 2.5}] 0.4
vertical m1 -80.0 133.45 [expr {$ynmos - 2.5}] 0.4

gds write kw_amp2.gds
quit -noprompt
