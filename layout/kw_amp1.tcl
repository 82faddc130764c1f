load kw_amp1

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from layer index 'from' up to 'to': 0 li, 1 to 4 metal1 to metal4
proc stack {x y from to} {
    set layers {locali metal1 metal2 metal3 metal4}
    set pads {0.29 0.38 0.40 0.50 0.40}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    for {set i $from} {$i <= $to} {incr i} {
        pad [lindex $layers $i] $x $y [lindex $pads $i]
    }
    for {set i $from} {$i < $to} {incr i} {
        pad [lindex $cuts [expr {2 * $i}]] $x $y [lindex $cuts [expr {2 * $i + 1}]]
    }
}

proc place {x y device name args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args
}

proc mark {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# coupling capacitors
foreach {name x rows} {cca6 -66.12 6 cca5 -33.06 5 ccb5 1.2 5 ccb6 34.26 6} {
    place $x [expr {($rows - 1) * 31.6}] sky130_fd_pr__cap_mim_m3_1 $name w 30 l 30 nx 1 ny $rows
    rect metal4 [expr {$x + 0.395}] -4.6 [expr {$x + 30.005}] 0.395
    rect metal3 [expr {$x + 13}] -9 [expr {$x + 17}] 0
}
rect metal4 -70.06 -4.6 -3.055 -2.6
rect metal4 1.595 -4.6 70.06 -2.6
rect metal3 -133.35 -9 -1.2 -7
rect metal3 1.2 -9 133.35 -7

# gate bias and antenna resistors
# snake lengths are set so that the extracted l, bends included, is the schematic's
place -122.89 -6 sky130_fd_pr__res_high_po_0p35 rba l 196.81 nx 64 snake 1 guard 1 viagl 100 viagr 100
place 69.12 -6 sky130_fd_pr__res_high_po_0p35 rbb l 196.81 nx 64 snake 1 guard 1 viagl 100 viagr 100
place -133.84 -6 sky130_fd_pr__res_high_po_0p35 rda l 200.3 nx 10 snake 1 guard 1 viagl 100 viagr 100
place 124.89 -6 sky130_fd_pr__res_high_po_0p35 rdb l 200.3 nx 10 snake 1 guard 1 viagl 100 viagr 100

set ends -4.355
foreach side {-1 1} {
    stack [expr {69.86 * $side}] $ends 0 4
    stack [expr {133.1 * $side}] $ends 0 3
    vwire metal3 [expr {133.1 * $side}] $ends -8
    stack [expr {122.15 * $side}] $ends 0 2
    stack [expr {125.63 * $side}] $ends 0 2
    hwire metal2 $ends [expr {122.15 * $side}] [expr {125.63 * $side}]
    vwire metal2 [expr {123.9 * $side}] $ends -11.5
    stack [expr {123.9 * $side}] -11.5 2 3
    vwire metal3 [expr {123.9 * $side}] -11.5 -61.75
    rect metal1 [expr {124.89 * $side}] -5.7 [expr {122.89 * $side}] -5.3
    stack [expr {133.84 * $side}] -5.5 1 2
    vwire metal2 [expr {133.84 * $side}] -5.5 -12.5
    stack [expr {133.84 * $side}] -12.5 2 3
    vwire metal3 [expr {133.84 * $side}] -12.5 -58.75
}

# input pair, A BB AA BB AA BB AA BB AA BB A between dummies
set pair_x -14.76
set pair_y -24
place $pair_x $pair_y sky130_fd_pr__pfet_01v8 pair w 10 l 1 nf 22 guard 1 viagl 100 viagr 100
set fingers {D A B B A A B B A A B B A A B B A A B B A D}
for {set k 0} {$k <= 22} {incr k} {
    set x [expr {$pair_x + 0.57 + 1.29 * $k}]
    if {$k % 2 == 0 && $k > 0 && $k < 22} {
        stack $x [expr {$pair_y + 5.83}] 1 2
    } elseif {$k % 4 == 3} {
        stack $x [expr {$pair_y + 9.46}] 1 2
    } else {
        stack $x [expr {$pair_y + 2.2}] 1 2
    }
}
for {set j 0} {$j < 22} {incr j} {
    set x [expr {$pair_x + 0.735 + 1.29 * $j}]
    switch [lindex $fingers $j] {
        A {rect metal1 $x [expr {$pair_y + 11.035}] [expr {$x + 0.96}] [expr {$pair_y + 12.2}]}
        B {rect metal1 $x [expr {$pair_y - 0.6}] [expr {$x + 0.96}] [expr {$pair_y + 0.625}]}
    }
}

# dummies are shorted to outn so that the comparison drops them
rect metal1 [expr {$pair_x + 0.455}] [expr {$pair_y + 10.7}] [expr {$pair_x + 1.0}] [expr {$pair_y + 11.265}]
rect metal1 [expr {$pair_x + 28.5}] [expr {$pair_y + 10.7}] [expr {$pair_x + 29.065}] [expr {$pair_y + 11.265}]

rect metal1 -16.69 [expr {$pair_y + 12.0}] 12.735 [expr {$pair_y + 12.4}]
rect metal1 -13.5 [expr {$pair_y - 0.8}] 16.69 [expr {$pair_y - 0.4}]
rect metal2 [expr {$pair_x + 0.38}] [expr {$pair_y + 1.3}] [expr {$pair_x + 29.14}] [expr {$pair_y + 3.1}]
rect metal2 -19.2 [expr {$pair_y + 4.93}] 19.2 [expr {$pair_y + 6.73}]
rect metal2 [expr {$pair_x + 0.38}] [expr {$pair_y + 8.56}] [expr {$pair_x + 29.14}] [expr {$pair_y + 10.36}]

# gate drops
vwire metal4 -16.5 -4.6 -11.8 0.6
stack -16.5 -11.8 1 4
vwire metal4 16.5 -4.6 -24.6 0.6
stack 16.5 -24.6 1 4

# pair well and source
foreach side {-1 1} {
    stack [expr {14.76 * $side}] [expr {$pair_y + 11.0}] 1 2
    hwire metal2 [expr {$pair_y + 11.0}] [expr {14.76 * $side}] [expr {22 * $side}]
    stack [expr {22 * $side}] [expr {$pair_y + 11.0}] 2 3
    vwire metal3 [expr {22 * $side}] [expr {$pair_y + 11.0}] -67.75
    stack [expr {19 * $side}] [expr {$pair_y + 5.83}] 2 3
}

# outputs
stack -6.225 [expr {$pair_y + 2.2}] 2 3
stack -5.395 [expr {$pair_y + 9.46}] 2 3
vwire metal3 -6.225 [expr {$pair_y + 2.2}] -28.645
vwire metal3 -5.395 [expr {$pair_y + 9.46}] -28.645
stack -6.225 -28.645 1 3
stack -5.395 -28.645 1 3

# tail halves
set tail_y -45.84
foreach {name x} {tail_l -54.835 tail_r 10.795} {
    place $x $tail_y sky130_fd_pr__pfet_01v8 $name w 8 l 4 nf 10 m 2 guard 1 viagl 100 viagr 100
    for {set k 0} {$k <= 10} {incr k} {
        set strip [expr {$x + 0.57 + 4.29 * $k}]
        if {$k % 2 == 0} {
            stack $strip [expr {$tail_y + 7.15}] 1 2
            stack $strip [expr {$tail_y + 11.65}] 1 2
        } else {
            stack $strip [expr {$tail_y + 2.45}] 1 2
            stack $strip [expr {$tail_y + 16.35}] 1 2
        }
    }
    for {set j 0} {$j < 10} {incr j} {
        set gate [expr {$x + 0.735 + 4.29 * $j}]
        rect metal1 $gate [expr {$tail_y + 9.035}] [expr {$gate + 3.96}] [expr {$tail_y + 9.805}]
    }
    rect metal1 [expr {$x + 0.735}] [expr {$tail_y + 0.395}] [expr {$x + 43.305}] [expr {$tail_y + 0.625}]
    foreach gate [list [expr {$x + 2.715}] [expr {$x + 41.325}]] {
        vwire metal1 $gate [expr {$tail_y - 1.2}] [expr {$tail_y + 0.4}] 0.38
        stack $gate [expr {$tail_y - 1.2}] 1 2
    }
    rect metal2 [expr {$x + 0.38}] [expr {$tail_y + 1.3}] [expr {$x + 43.66}] [expr {$tail_y + 3.6}]
    rect metal2 [expr {$x - 0.19}] [expr {$tail_y + 10.5}] [expr {$x + 44.23}] [expr {$tail_y + 12.8}]
    rect metal2 [expr {$x + 0.38}] [expr {$tail_y + 15.2}] [expr {$x + 43.66}] [expr {$tail_y + 17.5}]
    foreach y [list [expr {$tail_y + 7.15}] [expr {$tail_y + 11.65}]] {
        stack $x $y 1 2
        stack [expr {$x + 44.04}] $y 1 2
    }
}
rect metal2 -67.75 [expr {$tail_y + 6.0}] -11.175 [expr {$tail_y + 8.3}]
rect metal2 11.175 [expr {$tail_y + 6.0}] 67.75 [expr {$tail_y + 8.3}]
foreach side {-1 1} {
    stack [expr {19 * $side}] [expr {$tail_y + 2.45}] 2 3
    stack [expr {19 * $side}] [expr {$tail_y + 16.35}] 2 3
    vwire metal3 [expr {19 * $side}] [expr {$pair_y + 5.83}] [expr {$tail_y + 2.45}]
    stack [expr {22 * $side}] [expr {$tail_y + 7.15}] 2 3
    stack [expr {22 * $side}] [expr {$tail_y + 11.65}] 2 3
}

# bias diode and replica mirror
foreach {name x} {pd -67.555 pro 57.835} {
    place $x $tail_y sky130_fd_pr__pfet_01v8 $name w 8 l 4 nf 2 guard 1 viagl 100 viagr 100
    foreach offset {0 0.57 9.15 9.72} {
        stack [expr {$x + $offset}] [expr {$tail_y + 7.15}] 1 2
    }
    stack [expr {$x + 4.86}] [expr {$tail_y + 2.45}] 1 2
    rect metal1 [expr {$x + 0.735}] [expr {$tail_y + 0.395}] [expr {$x + 8.985}] [expr {$tail_y + 0.625}]
    vwire metal1 [expr {$x + 4.86}] [expr {$tail_y - 1.2}] [expr {$tail_y + 0.4}] 0.38
    stack [expr {$x + 4.86}] [expr {$tail_y - 1.2}] 1 2
}
vwire metal2 -62.695 [expr {$tail_y - 1.2}] [expr {$tail_y + 2.45}]
hwire metal2 [expr {$tail_y - 1.2}] -62.695 62.695 0.8

# loads, eight segments a side between dummies
# outn and outp enter at the top of fingers 1 and 2, vss leaves at fingers 15 to 17
set load_x -7.795
set load_y -54.665
set segment 22.375
place $load_x $load_y sky130_fd_pr__res_high_po_0p35 loads l $segment nx 18 guard 1 viagl 100 viagr 100
set top [expr {$load_y + $segment + 3.645}]
set bottom [expr {$load_y + 1.645}]
proc end {k} {
    return [expr {-7.055 + 0.83 * $k}]
}
foreach {a b} {4 5 8 9 12 13} {
    hwire metal1 $top [end $a] [end $b] 0.25
}
foreach {a b} {2 3 6 7 10 11 14 15} {
    hwire metal1 $bottom [end $a] [end $b] 0.25
}
foreach {y pairs} [list $top {3 6 7 10 11 14} $bottom {1 4 5 8 9 12 13 16}] {
    foreach {a b} $pairs {
        stack [end $a] $y 1 2
        stack [end $b] $y 1 2
        hwire metal2 $y [end $a] [end $b]
    }
}
foreach y [list $top $bottom] {
    hwire metal1 $y [expr {$load_x - 0.115}] [end 0] 0.25
    hwire metal1 $y [end 17] [expr {-$load_x + 0.115}] 0.25
}
hwire metal1 $top [end 15] [end 17] 0.25
stack [expr {-$load_x}] -53.0 1 3
vwire metal3 [expr {-$load_x}] -53.0 -58.75

# replica sink
foreach {name x} {nrd 72 nrs 78} {
    place $x $tail_y sky130_fd_pr__nfet_01v8 $name w 2 l 2 nf 1 guard 1 viagb 100
    rect metal1 [expr {$x + 2.745}] [expr {$tail_y + 0.9}] [expr {$x + 3.9}] [expr {$tail_y + 1.3}]
    rect metal1 [expr {$x + 3.5}] [expr {$tail_y - 0.115}] [expr {$x + 3.9}] [expr {$tail_y + 1.3}]
}
rect metal1 71.885 [expr {$tail_y - 0.115}] 81.545 [expr {$tail_y + 0.115}]
stack 77 $tail_y 1 3
vwire metal3 77 $tail_y -58.75
rect metal1 72.455 [expr {$tail_y + 2.6}] 72.96 [expr {$tail_y + 3.175}]
stack 62.695 [expr {$tail_y + 2.45}] 1 2
stack 72.57 [expr {$tail_y + 2.45}] 1 2
hwire metal2 [expr {$tail_y + 2.45}] 62.695 72.57
vwire metal2 72.57 [expr {$tail_y + 2.45}] [expr {$tail_y + 4.3}]
hwire metal2 [expr {$tail_y + 4.3}] 72.57 79.7
vwire metal1 79.7 [expr {$tail_y + 3.0}] [expr {$tail_y + 4.3}] 0.38
stack 79.7 [expr {$tail_y + 4.3}] 1 2
stack 78.57 [expr {$tail_y + 1.3}] 1 3
vwire metal3 78.57 [expr {$tail_y + 1.3}] -61.75

# replica half pair
place -120 -56 sky130_fd_pr__res_high_po_0p35 rrt l 32.91 nx 8 snake 1 guard 1 viagl 100 viagr 100
place -108 -56 sky130_fd_pr__pfet_01v8 prp w 10 l 1 nf 1 guard 1 viagl 100 viagr 100
stack -119.26 -54.355 0 3
vwire metal3 -119.26 -54.355 -67.75
stack -113.45 -54.355 0 2
vwire metal2 -113.45 -54.355 -50
hwire metal2 -50 -113.45 -107.43
stack -107.43 -50 1 2
rect metal1 -106.4 -45.3 -106.025 -44.735
stack -106.14 -47 1 3
vwire metal3 -106.14 -47 -61.75
stack -108 -52 1 3
vwire metal3 -108 -52 -67.75
stack -112.71 -55.5 1 3
vwire metal3 -112.71 -55.5 -58.75

# settle switches and antenna clamps
set switch_y -20
foreach {side switch clamp} {-1 nsa nia 1 nsb nib} {
    place [expr {$side > 0 ? 80 : -81.58}] $switch_y sky130_fd_pr__nfet_01v8 $switch w 0.42 l 0.15 nf 1 guard 1 viagb 100
    place [expr {$side > 0 ? 90 : -95.43}] $switch_y sky130_fd_pr__nfet_01v8 $clamp w 0.42 l 4 nf 1 guard 1 viagb 100

    # the switch's unused lower gate contact alone is under the metal1 area rule
    rect metal1 [expr {80.45 * $side}] [expr {$switch_y + 0.395}] [expr {81.13 * $side}] [expr {$switch_y + 0.625}]

    set y [expr {$switch_y + 1.0}]
    foreach {x0 x1} {79.0 80.685 80.895 82.8 88.8 90.685 94.745 96.6} {
        rect metal1 [expr {$x0 * $side}] [expr {$y - 0.21}] [expr {$x1 * $side}] [expr {$y + 0.21}]
    }
    stack [expr {79.2 * $side}] $y 1 2
    hwire metal2 $y [expr {79.2 * $side}] [expr {69.86 * $side}]
    vwire metal2 [expr {69.86 * $side}] $y $ends
    stack [expr {89.0 * $side}] $y 1 3
    vwire metal3 [expr {89.0 * $side}] $y -8
    foreach x {82.6 96.4} {
        stack [expr {$x * $side}] $y 1 3
        vwire metal3 [expr {$x * $side}] $y -61.75
    }
    set y [expr {$switch_y + 2.8}]
    vwire metal1 [expr {80.79 * $side}] [expr {$switch_y + 1.6}] $y 0.38
    vwire metal1 [expr {92.7 * $side}] [expr {$switch_y + 1.6}] $y 0.38
    stack [expr {80.79 * $side}] $y 1 3
    stack [expr {92.7 * $side}] $y 1 2
    hwire metal2 $y [expr {80.79 * $side}] [expr {92.7 * $side}]
    vwire metal3 [expr {80.79 * $side}] $y -64.75
    foreach x {79.9 93.0} {
        stack [expr {$x * $side}] $switch_y 1 3
        vwire metal3 [expr {$x * $side}] $switch_y -58.75
    }
}

# rails
foreach {y taps} {
    -58.75 {-133.84 -112.71 -93.0 -79.9 7.795 77 79.9 93.0 133.84}
    -61.75 {-123.9 -106.14 -96.4 -82.6 78.57 82.6 96.4 123.9}
    -64.75 {-80.79 80.79}
    -67.75 {-119.26 -108 -22 22}
} {
    hwire metal2 $y -134 134 1.5
    foreach x $taps {
        stack $x $y 2 3
    }
}

# ports
mark inp metal3 -60 -8
mark inn metal3 60 -8
mark outp metal2 0.65 [expr {$pair_y + 9.46}]
mark outn metal2 0 [expr {$pair_y + 2.2}]
mark ib metal2 0 [expr {$tail_y - 1.2}]
mark vss metal2 0 -58.75
mark settle metal2 0 -64.75
mark vdd metal2 0 -67.75

gds write kw_amp1.gds
quit -noprompt
