set output build/layout/sulharmix_core.gds
if {[info exists env(LAYOUT_GDS)]} {
    set output $env(LAYOUT_GDS)
}

load sulharmix_core
units microns
snap internal

proc box_at {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# via stack between metal levels 0 (li) and 4 (m4)
proc stack {x y from to {width 0.4} {height 0.4}} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        foreach metal [lrange $metals $level [expr {$level + 1}]] {
            rect $metal [expr {$x - $w - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $w + 0.1}] [expr {$y + $h + 0.1}]
        }
        rect [lindex $cuts $level] [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
}

# kit device centred on x y
proc device {type name x y params} {
    box_at $x $y $x $y
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]] [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

set portOrder {LOP LON RET0 RET1 RET2 RET3 RET4 RET5 RET6 RET7 RFP RFN MIP MIN MQP MQN
    PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 G0 G1 G2 G3 G4 G5 G6 G7 VSS}

proc pin {name layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    label $name center $layer
    port make [expr {[lsearch -exact $::portOrder $name] + 1}]
}

# floorplan, one column for each phase
# from the top, a column holds an octature capacitor, three resistor slots, the coupling
# capacitor, a switch pair between two dummies, the bias resistor and two IF shunt units
set pitch 22.2
set gates {0 1 2 3 7 6 5 4}
set shorts {R10 R11 R12 R13 R20 R21 R22 R23}
set octCaps {C10 C11 C12 C13 C20 C21 C22 C23}
set shuntNets {MIP MIN MQP MQN MQN MQP MIN MIP}
set columns 8
set centre [expr {$pitch * ($columns - 1) / 2.0}]
set left -18.4
set bottom -89.5

proc column {c} {
    return [expr {$::pitch * $c}]
}

# switch row
# the procedure's w is the width of one finger, so W 10 in two fingers is w 5
set switchParams {w 5 l 0.15 nf 2}
set busY {VSS 4.6 MIP 5.8 MIN 7.0 MQP 8.2 MQN 9.4 RFP 10.8 RFN 12.4}
set busHalf {VSS 0.4 MIP 0.4 MIN 0.4 MQP 0.4 MQN 0.4 RFP 0.6 RFN 0.6}
set switchIf {0 {MIP MIN} 4 {MIP MIN} 2 {MIN MIP} 6 {MIN MIP}
              1 {MQP MQN} 5 {MQP MQN} 3 {MQN MQP} 7 {MQN MQP}}

# source or drain strip up to its bus
proc strip {x net} {
    set y [dict get $::busY $net]
    rect m1 [expr {$x - 0.16}] -0.35 [expr {$x + 0.16}] 0.35
    rect via1 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] 0.2
    rect m2 [expr {$x - 0.15}] -0.35 [expr {$x + 0.15}] [expr {$y + 0.35}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.25}] [expr {$x + 0.14}] [expr {$y + 0.25}]
}

# dummy tied to its outer guard ring
proc dummy {name x side} {
    set ring [expr {$side eq "left" ? "viagl" : "viagr"}]
    device sky130_fd_pr__nfet_01v8_lvt $name $x 0 [concat $::switchParams $ring 100]
    set outer [expr {$side eq "left" ? $x - 1.165 : $x + 1.165}]
    set inner [expr {$side eq "left" ? $x + 0.595 : $x - 0.595}]
    rect m1 [expr {min($outer, $inner)}] 2.3 [expr {max($outer, $inner)}] 3.06
    rect m1 [expr {min($outer, $inner)}] -3.06 [expr {max($outer, $inner)}] -2.3
    strip $x VSS
}

for {set c 0} {$c < $columns} {incr c} {
    set x [column $c]
    set g [lindex $gates $c]
    lassign [dict get $switchIf $g] ifP ifN
    set pAt [expr {$c < $columns / 2 ? $x - 1.05 : $x + 1.05}]
    set nAt [expr {$c < $columns / 2 ? $x + 1.05 : $x - 1.05}]

    dummy XD${c}L [expr {$x - 3.15}] left
    dummy XD${c}R [expr {$x + 3.15}] right
    device sky130_fd_pr__nfet_01v8_lvt XMS${g}P $pAt 0 $switchParams
    device sky130_fd_pr__nfet_01v8_lvt XMS${g}N $nAt 0 $switchParams
    foreach at [list $pAt $nAt] rf {RFP RFN} if [list $ifP $ifN] {
        strip [expr {$at - 0.48}] $if
        strip $at $rf
        strip [expr {$at + 0.48}] $if
    }

    # gate H over both switches
    rect m1 [expr {$x - 0.955}] 2.66 [expr {$x + 1.435}] 3.06
    rect m1 [expr {$x - 1.435}] -3.06 [expr {$x + 0.955}] -2.66
    rect m1 [expr {$x - 0.2}] -5.0 [expr {$x + 0.2}] 14.2
    stack $x 13.9 1 3
    rect m3 [expr {$x - 0.5}] 13.6 [expr {$x + 0.5}] 15.3
    pin G$g m3 [expr {$x - 0.4}] 14.35 [expr {$x + 0.4}] 14.75

    # bias resistor
    device sky130_fd_pr__res_high_po_0p69 XRB$g $x -26.4 {l 40}
    rect m1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] -46.5
    pin RET$g m1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.5}]
}

# switch buses
set ifLeft {MIP -11.0 MIN -12.2 MQP -13.4 MQN -14.6}
set ifTrack {MIP -49.9 MIN -51.1 MQP -52.3 MQN -53.5}
set lastColumn [column [expr {$columns - 1}]]
foreach {net y} $busY {
    set h [dict get $busHalf $net]
    if {[dict exists $ifLeft $net]} {
        set x1 [expr {[dict get $ifLeft $net] - 0.4}]
        set x2 [expr {2 * $centre - [dict get $ifLeft $net] + 0.4}]
    } elseif {$net eq "VSS"} {
        set x1 $left
        set x2 [expr {$lastColumn + 4.5}]
    } else {
        set x1 -4.5
        set x2 [expr {$lastColumn + 4.5}]
    }
    rect m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# IF nets leave at both ends and RF in the middle, so the bus resistance is
# the same for a switch and its antiphase partner
foreach {net x} $ifLeft {
    set y1 [dict get $ifTrack $net]
    set y2 [dict get $busY $net]
    foreach at [list $x [expr {2 * $centre - $x}]] {
        rect m2 [expr {$at - 0.25}] [expr {$y1 - 0.35}] [expr {$at + 0.25}] [expr {$y2 + 0.35}]
        stack $at $y1 2 3 0.3 0.4
        stack $at $y2 2 3 0.3 0.4
    }
    rect m3 [expr {$x - 0.4}] [expr {$y1 - 0.3}] [expr {2 * $centre - $x + 0.4}] [expr {$y1 + 0.3}]
    pin $net m3 [expr {$x - 0.4}] [expr {$y1 - 0.3}] [expr {$x + 0.4}] [expr {$y1 + 0.3}]
}
foreach net {RFP RFN} dx {-1.0 1.0} {
    set x [expr {$centre + $dx}]
    set y [dict get $busY $net]
    rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$y + 0.35}]
    stack $x $y 2 3
    pin $net m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.5}]
}

# IF shunt capacitors
set shuntRows {-63.575 -80.725}
for {set c 0} {$c < $columns} {incr c} {
    set x [column $c]
    set net [lindex $shuntNets $c]
    foreach y $shuntRows row {0 1} {
        device sky130_fd_pr__cap_mim_m3_1 XCS${net}${c}$row $x $y {w 15.75 l 15.75}
    }
    set yTrack [dict get $ifTrack $net]
    rect m4 [expr {$x - 0.6}] [expr {[lindex $shuntRows 0] + 7.18}] [expr {$x + 0.6}] [expr {$yTrack + 0.3}]
    stack $x $yTrack 3 4
    rect m4 [expr {$x - 0.6}] [expr {[lindex $shuntRows 1] + 7.18}] [expr {$x + 0.6}] [expr {[lindex $shuntRows 0] - 7.18}]
    if {$c < $columns - 1} {
        rect m3 [expr {$x + 8.805}] -88.8 [expr {$x + $pitch - 8.805}] -55.5
    }
}
rect m3 -8.805 -72.65 [expr {$lastColumn + 8.805}] -71.65
rect m3 $left -88.8 -8.805 -55.5

# coupling capacitors
for {set c 0} {$c < $columns} {incr c} {
    set g [lindex $gates $c]
    device sky130_fd_pr__cap_mim_m3_1 XCG$g [column $c] 22.75 {w 15.5 l 15.5}
}

# octature resistors
# the phase pairs are aligned at the phase end, so every phase node sees the same
# heads and neighbours, and the stage resistors are aligned at the channel end
set rowBottom 31.0
set rowTop [expr {$rowBottom + 41.1 + 5.46}]
set tracks {VSS Q0 Q1 Q2 Q3 A0 A1 A2 A3 LOP LON}
set drops {}

proc track {net} {
    return [expr {79.5 + 1.2 * [lsearch -exact $::tracks $net]}]
}

# lane into the channel
proc drop {net x y layer} {
    set t [track $net]
    set y1 [expr {min($y, $t - 0.3)}]
    set y2 [expr {max($y, $t + 0.3)}]
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        stack $x $t 1 2
    } else {
        rect m3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        stack $x $t 2 3
    }
    lappend ::drops $net $x
}

proc phaseResistor {name x length far} {
    set y [expr {$::rowBottom + 2.73 + $length / 2.0}]
    device sky130_fd_pr__res_high_po_5p73 $name $x $y [list l $length]
    drop $far $x [expr {$y + $length / 2.0 + 1.0}] m1
}

proc stageResistor {name x length top bottomNet} {
    set y [expr {$::rowTop - 2.73 - $length / 2.0}]
    device sky130_fd_pr__res_high_po_5p73 $name $x $y [list l $length]
    drop $top [expr {$x - 1.5}] [expr {$y + $length / 2.0 + 1.0}] m1
    set yHead [expr {$y - $length / 2.0 - 1.0}]
    stack [expr {$x + 1.5}] $yHead 1 3
    drop $bottomNet [expr {$x + 1.5}] $yHead m3
}

set stage {
    R10 {2.30 A0 LOP} R11 {2.30 A1 LOP} R12 {2.30 A2 LON} R13 {2.30 A3 LON}
    R20 {5.82 Q0 A0} R21 {5.82 Q1 A1} R22 {5.82 Q2 A2} R23 {5.82 Q3 A3}
}
set capNets {
    C10 {16 A0 LOP} C11 {16 A1 LON} C12 {16 A2 LON} C13 {16 A3 LOP}
    C20 {14.1 Q0 A1} C21 {14.1 Q1 A2} C22 {14.1 Q2 A3} C23 {14.1 Q3 A0}
}

for {set c 0} {$c < $columns} {incr c} {
    set x [column $c]
    set k [lindex $gates $c]
    set j [expr {$k / 2}]
    if {$k % 2 == 0} {
        phaseResistor XR3$j [expr {$x - 3.7}] 16.4 Q$j
        phaseResistor XR4$j [expr {$x + 3.7}] 41.1 VSS
    } else {
        phaseResistor XR5$j [expr {$x - 3.7}] 23.66 Q$j
        phaseResistor XR6$j [expr {$x + 3.7}] 23.66 Q[expr {($j + 1) % 4}]
    }

    # phase node
    rect m1 [expr {$x - 6.545}] [expr {$rowBottom + 0.71}] [expr {$x + 6.545}] [expr {$rowBottom + 2.755}]
    stack $x [expr {$rowBottom + 1.73}] 1 4
    rect m4 [expr {$x - 0.6}] 29.805 [expr {$x + 0.6}] [expr {$rowBottom + 2.03}]
    pin PH$k m4 [expr {$x - 0.5}] 31.0 [expr {$x + 0.5}] 31.4

    set name [lindex $shorts $c]
    lassign [dict get $stage $name] length top bottomNet
    stageResistor X$name [expr {$x + 11.1}] $length $top $bottomNet
}

# octature capacitors above the channel
set octY 103.2
for {set c 0} {$c < $columns} {incr c} {
    set x [column $c]
    set name [lindex $octCaps $c]
    lassign [dict get $capNets $name] size topNet bottomNet
    device sky130_fd_pr__cap_mim_m3_1 X$name $x $octY [list w $size l $size]
    set half [expr {$size / 2.0}]
    drop $bottomNet [expr {$x + 5.5}] [expr {$octY - $half}] m3
    rect m4 [expr {$x - 6.0}] 93.0 [expr {$x - 5.0}] [expr {$octY - $half + 0.5}]
    stack [expr {$x - 5.5}] 93.3 3 4
    drop $topNet [expr {$x - 5.5}] 93.3 m3
}

# channel tracks
foreach net $tracks {
    set xs {}
    foreach {n x} $drops {
        if {$n eq $net} {lappend xs $x}
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.5}]
    set x2 [expr {[lindex $xs end] + 0.5}]
    if {$net eq "VSS"} {
        set x1 $left
    } elseif {$net in {LOP LON}} {
        set x1 -16.0
    }
    set t [track $net]
    rect m2 $x1 [expr {$t - 0.3}] $x2 [expr {$t + 0.3}]
}
pin LOP m2 -16.0 [expr {[track LOP] - 0.3}] -15.0 [expr {[track LOP] + 0.3}]
pin LON m2 -16.0 [expr {[track LON] - 0.3}] -15.0 [expr {[track LON] + 0.3}]

# VSS spine
set spine [expr {$left + 0.6}]

# resistor guard rings to VSS
# The rings stand on a 7.4 um pitch, so li bridges join each phase pair across its gap
# and an m1 rail over the row takes them to the spine. Each stage ring drops to the rail.
set railY 40.0
set ringHalf 3.515
set rowEnd [expr {$lastColumn + 3.7 + $ringHalf}]
rect li [expr {$spine - 0.3}] [expr {$railY - 0.3}] [expr {-3.7 - $ringHalf + 0.17}] [expr {$railY + 0.3}]
rect m1 [expr {$spine - 0.3}] [expr {$railY - 0.3}] $rowEnd [expr {$railY + 0.3}]
stack $spine $railY 0 4
for {set c 0} {$c < $columns} {incr c} {
    set x [column $c]
    set inner [expr {$ringHalf - 0.17}]
    rect li [expr {$x - 3.7 + $inner}] [expr {$railY - 0.3}] [expr {$x + 3.7 - $inner}] [expr {$railY + 0.3}]
    stack $x $railY 0 1 0.17 0.17
    if {$c < $columns - 1} {
        rect li [expr {$x + 3.7 + $inner}] [expr {$railY - 0.3}] [expr {$x + 18.5 - $inner}] [expr {$railY + 0.3}]
        foreach dx {7.5 11.1 14.7} {
            stack [expr {$x + $dx}] $railY 0 1 0.17 0.17
        }
    }

    lassign [dict get $stage [lindex $shorts $c]] length
    set ringBottom [expr {$rowTop - $length - 5.46}]
    set tie [expr {$x + 11.1 - 2.4}]
    rect li [expr {$tie - 0.3}] [expr {$ringBottom - 0.25}] [expr {$tie + 0.3}] [expr {$ringBottom + 0.17}]
    rect mcon [expr {$tie - 0.085}] [expr {$ringBottom - 0.085}] [expr {$tie + 0.085}] [expr {$ringBottom + 0.085}]
    rect m1 [expr {$tie - 0.15}] [expr {$railY - 0.3}] [expr {$tie + 0.15}] [expr {$ringBottom + 0.2}]
}

# bias resistor rings, by an m1 rail across their bodies
set biasRailY -30.0
rect m1 [expr {$spine - 0.3}] [expr {$biasRailY - 0.3}] [expr {$lastColumn + 1.2}] [expr {$biasRailY + 0.3}]
stack $spine $biasRailY 0 4
for {set c 0} {$c < $columns} {incr c} {
    set x [column $c]
    foreach side {-1 1} {
        set edge [expr {$x + $side * 0.825}]
        set outer [expr {$x + $side * 1.2}]
        rect li [expr {min($edge, $outer)}] [expr {$biasRailY - 0.3}] [expr {max($edge, $outer)}] [expr {$biasRailY + 0.3}]
        set at [expr {$x + $side * 1.0}]
        rect mcon [expr {$at - 0.085}] [expr {$biasRailY - 0.085}] [expr {$at + 0.085}] [expr {$biasRailY + 0.085}]
    }
}
rect m4 $left -88.8 [expr {$left + 1.2}] [expr {[track VSS] + 0.6}]
stack $spine [track VSS] 2 4
stack $spine [dict get $busY VSS] 3 4
stack $spine -70.0 3 4
pin VSS m4 $left -60.0 [expr {$left + 1.2}] -59.0

select top cell
gds write $output
quit -noprompt
