source [file join [file dirname [info script]] .. .. tools schgen.tcl]
namespace import schgen::*

foreach port {LOP LON} { pin ipin $port }
foreach k {0 1 2 3 4 5 6 7} { pin opin PH$k }
pin iopin VSS

# stage 1 takes (LOP LOP LON LON); its pole sits at 1.25 f_LO
set inputs {LOP LOP LON LON}
for {set k 0} {$k < 4} {incr k} {
    set next [lindex $inputs [expr {($k + 1) % 4}]]
    res XR1$k 5.73 2.30 [lindex $inputs $k] A$k VSS "200 ohm, W 5.73 for matching"
    cap XC1$k 16 16 A$k $next "0.52 pF, pole 1.525 GHz"
}

# stage 2, pole at 0.8 f_LO
for {set k 0} {$k < 4} {incr k} {
    set next A[expr {($k + 1) % 4}]
    res XR2$k 5.73 5.82 A$k Q$k VSS "400 ohm"
    cap XC2$k 14.1 14.1 Q$k $next "0.41 pF, pole 0.976 GHz"
}

# even phases: 5 and 12 unit divider to the LO common mode
for {set k 0} {$k < 4} {incr k} {
    set phase PH[expr {2 * $k}]
    res XR3$k 5.73 16.4 Q$k $phase VSS "5 units of 200 ohm"
    res XR4$k 5.73 41.1 $phase VSS VSS "12 units, tap 12/17 behind 60/17 units"
}

# odd phases: midpoints of two 120/17 unit arms, same source resistance as the taps
for {set k 0} {$k < 4} {incr k} {
    set phase PH[expr {2 * $k + 1}]
    set next Q[expr {($k + 1) % 4}]
    res XR5$k 5.73 23.66 Q$k $phase VSS "120/17 units"
    res XR6$k 5.73 23.66 $next $phase VSS "120/17 units"
}

write [file join [file dirname [info script]] .. sulharmix_octature.sch] cells/src/sulharmix_octature.tcl
