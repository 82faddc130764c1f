load kw_schmitt
units microns

# drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# stacked vias
proc stack {x y from to} {
    set cuts {1 via1 2 via2 3 via3}
    set cut_half {1 0.13 2 0.14 3 0.16}
    for {set level $from} {$level < $to} {incr level} {
        set below [expr {$level == $from && $level == 1 ? "0.13 0.16" : "0.19 0.19"}]
        rect m$level [expr {$x - [lindex $below 0]}] [expr {$y - [lindex $below 1]}] \
            [expr {$x + [lindex $below 0]}] [expr {$y + [lindex $below 1]}]
        set half [dict get $cut_half $level]
        rect [dict get $cuts $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        set above [expr {$level + 1 == $to && $level == 1 ? "0.13 0.16" : "0.19 0.19"}]
        # a metal 3 landing passed straight through still needs 0.24 um2
        if {$level == 2 && $to > 3} {set above "0.25 0.25"}
        rect m[expr {$level + 1}] [expr {$x - [lindex $above 0]}] [expr {$y - [lindex $above 1]}] \
            [expr {$x + [lindex $above 0]}] [expr {$y + [lindex $above 1]}]
    }
}

proc ring {tap contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        foreach {layer half} [list $tap 0.205 li 0.085 m1 0.145] {
            rect $layer [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        }
        set inset [expr {$a == $c ? "0 0.3" : "0.3 0"}]
        foreach layer [list $contact mcon] {
            rect $layer [expr {$a - 0.085 + [lindex $inset 0]}] [expr {$b - 0.085 + [lindex $inset 1]}] \
                [expr {$c + 0.085 - [lindex $inset 0]}] [expr {$d + 0.085 - [lindex $inset 1]}]
        }
    }
}

proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# the generator stretches the finger pitch below l = 0.19
proc pitch {l} {
    return [expr {max($l, 0.19) + 0.29}]
}

proc column {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
}

proc finger {x l nf j} {
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * [pitch $l]}]
}

proc mos {name kind x y w l nf} {
    place $name ${kind}_01v8 $x $y w $w l $l nf $nf guard 0
}

# coupling capacitors
# the unit's origin sits 15.93 um right of and 15.2 um above its fixed box corner
foreach {name x} {ccp -16.93 ccn 16.93} {
    foreach {row y} {1 24.0 2 56.4} {
        box [um [expr {$x - 15.93}]] [um [expr {$y - 15.2}]] [um [expr {$x - 15.93}]] [um [expr {$y - 15.2}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name$row w 30 l 30
    }
    rect m3 [expr {$x - 15.93}] 39.2 [expr {$x + 15.93}] 41.2
    rect m4 [expr {$x - 10}] 38.8 [expr {$x + 10}] 41.6
}

# bias resistors, interleaved
# the gn segments stand 0.7 um higher so that each resistor's jumpers at
# one end can pass the other's contact heads on metal 1
set res_x 37.5
set res_y 27.7
set res_l 82.05
set res_pitch 0.83
set lift 0.7
set segments 39
for {set i 0} {$i < 2 * $segments} {incr i} {
    set x [expr {$res_x + $i * $res_pitch}]
    set y [expr {$res_y + ($i % 2 == 0 ? $lift : 0)}]
    place res$i res_high_po_0p35 $x $y l $res_l nx 1 guard 0
}
set top [expr {$res_y + $res_l / 2.0}]
set bottom [expr {$res_y - $res_l / 2.0}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set xn1 [expr {$res_x + 2 * $k * $res_pitch}]
    set xn2 [expr {$xn1 + 2 * $res_pitch}]
    set xp1 [expr {$xn1 + $res_pitch}]
    set xp2 [expr {$xn2 + $res_pitch}]
    if {$k % 2} {
        rect m1 [expr {$xn1 - 0.125}] [expr {$top + $lift + 1.55}] [expr {$xn2 + 0.125}] [expr {$top + $lift + 2.05}]
        stack $xp1 [expr {$top + 1.0}] 1 2
        stack $xp2 [expr {$top + 1.0}] 1 2
        hwire m2 [expr {$top + 1.0}] $xp1 $xp2
    } else {
        rect m1 [expr {$xp1 - 0.125}] [expr {$bottom - 2.05}] [expr {$xp2 + 0.125}] [expr {$bottom - 1.55}]
        stack $xn1 [expr {$bottom + $lift - 1.0}] 1 2
        stack $xn2 [expr {$bottom + $lift - 1.0}] 1 2
        hwire m2 [expr {$bottom + $lift - 1.0}] $xn1 $xn2
    }
}
set res_end [expr {$res_x + (2 * $segments - 1) * $res_pitch}]
rect m1 [expr {$res_end - $res_pitch - 0.125}] [expr {$bottom - 1.3}] [expr {$res_end + 0.125}] [expr {$bottom - 0.9}]
rect m1 [expr {$res_end - 0.125}] [expr {$bottom - 3.0}] [expr {$res_end + 0.125}] [expr {$bottom - 1.9}]
ring psd psc 35.6 -17.4 103.3 73.2

# gate nets to the capacitors and resistors
set gp_res [expr {$res_x + $res_pitch}]
vwire m4 -16.93 71.0 74.7 0.4
hwire m4 74.7 -16.93 $gp_res 0.4
vwire m4 $gp_res 74.7 [expr {$top + 1.0}] 0.4
stack $gp_res [expr {$top + 1.0}] 1 4
vwire m4 16.93 71.0 73.3 0.4
hwire m4 73.3 16.93 $res_x 0.4
vwire m4 $res_x 73.3 [expr {$top + $lift + 1.0}] 0.4
stack $res_x [expr {$top + $lift + 1.0}] 1 4
# the gate exits drop to metal 3 at least 1.34 um below the mim layer (capm.11)
foreach {x y} {-5.5 2.825 5.5 3.6} {
    vwire m4 $x 7.4 9.4 0.4
    stack $x 7.4 3 4
    vwire m3 $x 7.4 $y 0.4
    stack $x $y 2 3
}

# input pair and kickback devices
set columns {tail tail dp dp tail dn dn tail dn dn tail dp dp tail tail}
set gates {tail gp gn gp gn gp gn gn gp gn gp gn gp tail}
set strap {dp 1.2 tail 0 dn -1.2}
mos xpair nfet 0 0 5 0.4 14
foreach net $columns k [lsearch -all $columns *] {
    stack [column 0 0.4 14 $k] [dict get $strap $net] 1 2
}
foreach net $gates j [lsearch -all $gates *] {
    set x [finger 0 0.4 14 $j]
    if {$net eq "gp"} {
        stack $x 2.825 1 2
    } elseif {$net eq "gn"} {
        rect m1 [expr {$x - 0.18}] 2.7 [expr {$x + 0.18}] 3.76
        stack $x 3.6 1 2
    }
}
# unused gate pads are too small for the metal 1 minimum area on their own
foreach j [lsearch -all $gates *] {
    set x [finger 0 0.4 14 $j]
    rect m1 [expr {$x - 0.18}] -3.0 [expr {$x + 0.18}] -2.66
    if {$j == 0 || $j == 13} {rect m1 [expr {$x - 0.18}] 2.66 [expr {$x + 0.18}] 3.0}
}
hwire m2 2.825 -5.5 [finger 0 0.4 14 12]
hwire m2 3.6 [finger 0 0.4 14 2] 5.5
hwire m2 1.2 -7.5 [column 0 0.4 14 12]
hwire m2 0 -5.5 [column 0 0.4 14 14]
hwire m2 -1.2 [column 0 0.4 14 5] 7.5
foreach side {0 1} {
    set x [column 0 0.4 14 [expr {14 * $side}]]
    set xf [finger 0 0.4 14 [expr {13 * $side}]]
    rect m1 [expr {$x - 0.115}] -2.89 $xf -2.66
    rect m1 [expr {$x - 0.115}] -2.89 [expr {$x + 0.115}] -2.4
}

# gate settle switches
mos xsettle nfet 0 6.0 1.5 0.15 2
stack -0.48 6.0 1 2
vwire m2 -0.48 6.0 5.3 0.26
stack -0.48 5.3 2 3
vwire m3 -0.48 5.3 2.825 0.4
stack -0.48 2.825 2 3
stack 0.48 6.0 1 2
vwire m2 0.48 6.0 3.6 0.26
stack 0 6.0 1 2
vwire m2 0 6.0 7.4 0.26
hwire m2 7.4 0 -24
# below l = 0.26 the generator alternates the gate contacts between the two ends
rect m1 -0.38 6.91 0.38 7.14
rect m1 -0.38 4.86 1.13 5.09
rect m1 0.1 6.91 1.13 7.14
vwire m1 1.0 4.97 7.0 0.26
stack 1.0 7.0 1 2
hwire m2 7.0 1.0 31.0
stack 31.0 7.0 2 3
vwire m3 31.0 7.0 -9.65 0.4

# gate level and tail mirror
set columns {cm cm vss tail vss cm vss tail tail}
mos xbias nfet -7.7 -7.0 0.9 6 8
rect m1 [expr {[finger -7.7 6 8 0] - 2.98}] -6.39 [expr {[finger -7.7 6 8 6] + 2.98}] -6.16
foreach net $columns k [lsearch -all $columns *] {
    set x [column -7.7 6 8 $k]
    switch $net {
        cm {rect m1 [expr {$x - 0.115}] -6.6 [expr {$x + 0.115}] -6.16}
        vss {
            stack $x -7.0 1 2
            vwire m2 $x -7.0 -9.0
            stack $x -9.0 1 2
        }
        tail {
            stack $x -7.0 1 2
            vwire m2 $x -7.0 -4.2
        }
    }
}
rect m1 [expr {[column -7.7 6 8 0] - 0.115}] -6.39 [finger -7.7 6 8 0] -6.16
rect m1 [finger -7.7 6 8 7] -6.39 [expr {[column -7.7 6 8 8] + 0.115}] -6.16
rect m1 [expr {[column -7.7 6 8 8] - 0.115}] -6.6 [expr {[column -7.7 6 8 8] + 0.115}] -6.16
stack -24.0 -6.275 1 3
vwire m2 -5.5 0 -4.2
hwire m2 -4.2 [column -7.7 6 8 3] [column -7.7 6 8 8]

# output mirror
mos xout nfet 14.45 0 2 3 2
rect m1 [expr {[finger 14.45 3 2 0] - 1.48}] 1.16 [expr {[finger 14.45 3 2 1] + 1.48}] 1.39
rect m1 11.045 0.9 11.36 1.39
stack 14.45 0 1 2
vwire m2 14.45 0 2.6
hwire m2 2.6 14.45 34.2
stack 34.2 2.6 1 2
stack 11.16 0 1 3
stack 17.74 0 1 3
vwire m3 17.74 0 -2.5 0.4

# latch loads and dummies
set columns {vdd vdd dp vdd dn vdd dn vdd dp vdd dp vdd dn vdd dn vdd dp vdd vdd}
set gates {vdd dn dn dp dn dp dp dn dp dp dn dp dp dn dp dn dn vdd}
set strap {dp -12.9 vdd -13.5 dn -14.1}
mos xlatch pfet 0 -13.5 2 0.75 18
foreach net $columns k [lsearch -all $columns *] {
    stack [column 0 0.75 18 $k] [dict get $strap $net] 1 2
}
foreach net $gates j [lsearch -all $gates *] {
    set x [finger 0 0.75 18 $j]
    if {$net eq "dp"} {stack $x -12.13 1 2}
    if {$net eq "dn"} {stack $x -14.87 1 2}
}
hwire m2 -12.9 -10.4 [column 0 0.75 18 16]
hwire m2 -13.5 -33.2 12.2
hwire m2 -14.1 [column 0 0.75 18 4] 10.4
hwire m2 -12.13 -10.4 14.3
hwire m2 -14.87 [finger 0 0.75 18 1] 11.68
vwire m2 -10.4 -12.9 -12.13
vwire m2 10.4 -14.1 -14.87
stack -33.2 -13.5 1 2
foreach side {0 1} {
    set x [column 0 0.75 18 [expr {18 * $side}]]
    set xf [finger 0 0.75 18 [expr {17 * $side}]]
    rect m1 [expr {$x - 0.115}] -14.935 $xf -14.705
    rect m1 [expr {$x - 0.115}] -14.935 [expr {$x + 0.115}] -14.4
}
vwire m3 -7.5 1.2 -12.9 0.4
stack -7.5 1.2 2 3
stack -7.5 -12.9 2 3
vwire m3 7.5 -1.2 -14.1 0.4
stack 7.5 -1.2 2 3
stack 7.5 -14.1 2 3

# output stage loads
mos xsense pfet 12.2 -13.5 2 0.75 2
stack 12.2 -13.5 1 2
stack 11.68 -14.87 1 2
stack 12.72 -12.13 1 2
stack 11.16 -12.9 1 3
vwire m3 11.16 -12.9 0 0.4
stack 13.24 -12.9 1 3
vwire m3 13.24 -12.9 -2.5 0.4
hwire m3 -2.5 13.24 25.5 0.4

# logic, nmos over pmos
# each device is one finger; its columns leave sideways on metal 1 and
# its gate leaves through the pad that faces the other row
proc logic {name x out_side} {
    mos ${name}n nfet $x -7.0 0.42 0.3 1
    mos ${name}p pfet $x -13.5 0.84 0.3 1
    foreach {y supply_end} {-7.0 -9.0 -13.5 -11.0} {
        set out [expr {$x + $out_side}]
        set supply [expr {$x - $out_side}]
        rect m1 [expr {$x + 0.295 * $out_side}] [expr {$y - 0.13}] [expr {$out + 0.13 * $out_side}] [expr {$y + 0.13}]
        rect m1 [expr {$x - 0.295 * $out_side}] [expr {$y - 0.13}] [expr {$supply - 0.13 * $out_side}] [expr {$y + 0.13}]
        vwire m1 $supply $y $supply_end 0.26
    }
    rect m1 [expr {$x - 0.13}] -7.91 [expr {$x + 0.13}] -7.37
    rect m1 [expr {$x - 0.13}] -12.875 [expr {$x + 0.13}] -12.3
    rect m1 [expr {$x - 0.13}] -6.63 [expr {$x + 0.13}] -6.3
    rect m1 [expr {$x - 0.13}] -14.7 [expr {$x + 0.13}] -14.125
}

proc inverter {name x out_side} {
    logic $name $x $out_side
    set out [expr {$x + $out_side}]
    stack $out -7.0 1 2
    stack $out -13.5 1 2
    vwire m2 $out -7.0 -13.5
    stack $x -7.75 1 2
    stack $x -12.45 1 2
    vwire m2 $x -7.75 -12.45
}

inverter xinv2 20.5 -1
inverter xinv1 23.5 -1
inverter xinv3 29.5 -1
logic xhold 26.5 -1
hwire m2 -10.0 22.5 20.5
vwire m3 23.5 -2.5 -8.5 0.4
stack 23.5 -8.5 2 3
stack 25.5 -7.0 1 2
vwire m2 25.5 -7.0 -2.5
stack 25.5 -2.5 2 3
stack 26.5 -7.75 1 2
vwire m2 26.5 -7.75 -9.65
stack 26.5 -9.65 2 3
hwire m3 -9.65 26.5 31.0 0.4
stack 29.5 -9.65 2 3
stack 26.5 -12.45 1 2
vwire m2 26.5 -12.45 -10.35
hwire m2 -10.35 26.5 28.5
stack 25.5 -13.5 1 2
vwire m2 25.5 -13.5 -15.3
stack 25.5 -15.3 2 3
hwire m3 -15.3 25.5 14.3 0.4
vwire m3 14.3 -15.3 -12.13 0.4
stack 14.3 -12.13 2 3

# bias mirror
set columns {ib ib vdd cm vdd cm vdd cm vdd vdd}
mos xmirror pfet -15 -19.0 2 3 9
rect m1 [expr {[finger -15 3 9 0] - 1.48}] -17.795 [expr {[finger -15 3 9 7] + 1.48}] -17.565
foreach net $columns k [lsearch -all $columns *] {
    set x [column -15 3 9 $k]
    switch $net {
        ib {rect m1 [expr {$x - 0.115}] -18.1 [expr {$x + 0.115}] -17.565}
        vdd {
            stack $x -19.0 1 2
            vwire m2 $x -19.0 -21.6
            stack $x -21.6 1 2
        }
        cm {
            stack $x -19.0 1 2
            vwire m2 $x -19.0 -16.0
        }
    }
}
rect m1 [expr {[column -15 3 9 0] - 0.115}] -17.795 [finger -15 3 9 0] -17.565
rect m1 [finger -15 3 9 8] -17.795 [expr {[column -15 3 9 9] + 0.115}] -17.565
rect m1 [expr {[column -15 3 9 9] - 0.115}] -18.1 [expr {[column -15 3 9 9] + 0.115}] -17.565
hwire m2 -16.0 -24.0 [column -15 3 9 7]
stack -24.0 -16.0 2 3

# common-mode net
stack -24.0 7.4 2 3
vwire m3 -24.0 7.4 -23.0 0.4
hwire m3 -23.0 -24.0 $res_end 0.4
vwire m3 $res_end -23.0 [expr {$bottom - 3.0}] 0.4
stack $res_end [expr {$bottom - 3.0}] 1 3

# power-down switch on cm, in the free corner of the ring
mos xoff nfet -28.0 2.0 0.42 1 1
stack [column -28.0 1 1 1] 2.0 1 3
hwire m3 2.0 [column -28.0 1 1 1] -24.0 0.4
hwire m1 2.0 -34.2 [column -28.0 1 1 0] 0.26
rect m1 -28.18 2.37 -27.82 2.9
stack -28.0 2.75 1 2
vwire m2 -28.0 2.75 5.0

# guard rings and wells
ring psd psc -34.2 -9.0 34.2 8.3
rect m1 34.2 -0.15 35.6 0.15
rect nwell -33.8 -22.2 33.2 -10.4
ring nsd nsc -33.2 -21.6 32.6 -11.0

# ports
foreach {name x y layer} {
    inp -32.4 40.2 metal3
    inn 32.4 40.2 metal3
    out 19.5 -10.0 metal2
    ib -20.0 -17.68 metal1
    settle 10.0 7.0 metal2
    off -28.0 5.0 metal2
    vdd -33.2 -16.0 metal1
    vss -34.2 0 metal1
} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

gds write kw_schmitt.gds
quit -noprompt
