package require Tcl 8.6

namespace eval trimsearch {
    variable pi [expr {acos(-1.0)}]
}

# phasors are {re im} of a*cos(wt + phase)
proc trimsearch::polar {amplitude phaseDeg} {
    variable pi
    set angle [expr {$phaseDeg * $pi / 180.0}]
    return [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
}

proc trimsearch::multiply {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc trimsearch::divide {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc trimsearch::subtract {x y} {
    return [list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]]
}

proc trimsearch::magnitude {x} {
    return [expr {hypot([lindex $x 0], [lindex $x 1])}]
}

proc trimsearch::angle_deg {x} {
    variable pi
    return [expr {atan2([lindex $x 1], [lindex $x 0]) * 180.0 / $pi}]
}

# Q against I in dB and degrees, less the 90 degrees of the wanted sequence or the -90 of the image's
proc trimsearch::iq_error {phasorI phasorQ {nominal 90.0}} {
    set ratio [divide $phasorQ $phasorI]
    return [dict create gain_db [expr {20.0 * log10([magnitude $ratio])}] \
        phase_deg [irr::wrap_deg [expr {[angle_deg $ratio] - $nominal}]]]
}

# The combiner's output is Y = HI * I + HQ * Q. The wanted and the image window give two such
# equations, which fix HI and HQ in place, loads included. The image vanishes once the Q path
# is scaled by t = -(HI / HQ) / (Q / I) of the image, which is the correction a perfect trim makes.
proc trimsearch::required_correction {wanted image} {
    foreach name {i q y} {
        set w$name [dict get $wanted $name]
        set m$name [dict get $image $name]
    }
    set determinant [subtract [multiply $wi $mq] [multiply $wq $mi]]
    if {[magnitude $determinant] < 1e-12 * [magnitude $wi] * [magnitude $mq]} {
        error "wanted and image windows do not separate the combiner's two inputs"
    }
    set hi [divide [subtract [multiply $wy $mq] [multiply $my $wq]] $determinant]
    set hq [divide [subtract [multiply $wi $my] [multiply $mi $wy]] $determinant]
    set target [divide [list [expr {-[lindex $hi 0]}] [expr {-[lindex $hi 1]}]] $hq]
    set correction [divide $target [divide $mq $mi]]
    return [dict create gain_db [expr {20.0 * log10([magnitude $correction])}] \
        phase_deg [irr::wrap_deg [angle_deg $correction]]]
}

package provide trimsearch 1.0
