package require Tcl 8.6

namespace eval trim {
    variable lowest -16
    variable highest 15
    variable scaleRange {0.5 2.0}

    # a to d are the trim bench's steps at tt, turned from Q delay into the reading's Q-to-I phase.
    # o_g and o_p are the combiner's residue from the trim search at tt. The tester reads the image.
    variable design {
        a 0.037796
        b -0.021709
        c -0.019576
        d -0.31234
        o_g -0.19079
        o_p 0.0076155
        nominal -90.0
    }
}

proc trim::wrap {degrees} {
    return [expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}]
}

proc trim::number {field} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $field]
}

# readings -> reset {i {amplitude phase} q {...}} stepped {...} step {gain phase}
proc trim::readings {path} {
    variable lowest
    variable highest
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pairs [dict create]
    foreach line $lines {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        lassign $fields which gainField phaseField amplitude phase
        if {[llength $fields] != 5 || $which ni {i q}
                || ![regexp {^[+-]?[0-9]+$} $gainField] || ![regexp {^[+-]?[0-9]+$} $phaseField]
                || ![number $amplitude] || ![number $phase]} {
            error "$path: unparsed line \"$text\""
        }
        set pair [list [scan $gainField %d] [scan $phaseField %d]]
        foreach value $pair {
            if {$value < $lowest || $value > $highest} {
                error "$path: code $value outside $lowest to $highest in \"$text\""
            }
        }
        if {!($amplitude > 0)} {
            error "$path: amplitude $amplitude V is not positive"
        }
        if {[dict exists $pairs $pair $which]} {
            error "$path: two $which readings at codes $pair"
        }
        dict set pairs $pair $which [list [expr {double($amplitude)}] [expr {double($phase)}]]
    }

    if {![dict exists $pairs {0 0}]} {
        error "$path: no readings at the reset codes 0 0"
    }
    set others [lsearch -all -inline -exact -not [dict keys $pairs] {0 0}]
    if {[llength $others] == 0} {
        error "$path: no readings at a stepped code pair"
    }
    if {[llength $others] > 1} {
        error "$path: readings at [llength $others] stepped code pairs ([join $others {, }]), one expected"
    }
    set step [lindex $others 0]
    if {[lindex $step 0] == 0 || [lindex $step 1] == 0} {
        error "$path: the step $step leaves one trim unmoved"
    }
    foreach pair [list {0 0} $step] {
        foreach which {i q} {
            if {![dict exists $pairs $pair $which]} {
                error "$path: no $which reading at codes $pair"
            }
        }
    }
    return [dict create reset [dict get $pairs {0 0}] stepped [dict get $pairs $step] step $step]
}

# gain (dB) and phase (deg) error of one pair of readings
proc trim::errors {pair nominal} {
    lassign [dict get $pair i] amplitudeI phaseI
    lassign [dict get $pair q] amplitudeQ phaseQ
    return [list [expr {20.0 * log10($amplitudeQ / $amplitudeI)}] \
        [wrap [expr {$phaseQ - $phaseI - $nominal}]]]
}

proc trim::clip {value} {
    variable lowest
    variable highest
    set code [expr {round($value)}]
    if {$code < $lowest} {
        return [list $lowest 1]
    }
    if {$code > $highest} {
        return [list $highest 1]
    }
    return [list $code 0]
}

proc trim::codes {readings constants} {
    variable scaleRange
    foreach name {a b c d o_g o_p nominal} {
        if {![dict exists $constants $name]} {
            error "constants: no $name"
        }
        if {![string is double -strict [dict get $constants $name]]} {
            error "constants: $name is \"[dict get $constants $name]\", not a number"
        }
        set $name [dict get $constants $name]
    }

    if {abs(abs($nominal) - 90.0) > 1e-9} {
        error "constants: nominal is $nominal degrees, +90 for the wanted tone or -90 for the image"
    }
    lassign [errors [dict get $readings reset] $nominal] errorGain errorPhase
    lassign [errors [dict get $readings stepped] $nominal] steppedGain steppedPhase
    lassign [dict get $readings step] stepGain stepPhase
    set readGain [expr {$steppedGain - $errorGain}]
    set readPhase [wrap [expr {$steppedPhase - $errorPhase}]]

    # scales from the step read back
    set determinant [expr {$a * $d - $b * $c}]
    if {abs($determinant) <= 1e-9 * (abs($a * $d) + abs($b * $c))} {
        error "constants: a d - b c is zero, so the step matrix is singular"
    }
    set gainScale [expr {($d * $readGain - $b * $readPhase) / ($stepGain * $determinant)}]
    set phaseScale [expr {($a * $readPhase - $c * $readGain) / ($stepPhase * $determinant)}]
    lassign $scaleRange low high
    foreach {name scale} [list gain $gainScale phase $phaseScale] {
        if {$scale < $low || $scale > $high} {
            error [format "the %s trim's step reads back at %.3g of its constants, outside %g to %g" \
                $name $scale $low $high]
        }
    }

    # A reading of the wanted tone (nominal +90) shows an LO-path phase error with the sign opposite
    # to the image's, which the trim must null, so the correction follows it. A reading of the image
    # tone (nominal -90) shows the image's own error, which the correction opposes. Gain reads alike.
    set mirror [expr {$nominal > 0 ? 1.0 : -1.0}]
    set correctionGain [expr {$o_g - $errorGain}]
    set correctionPhase [expr {$o_p + $mirror * $errorPhase}]

    set perGainDb [expr {$gainScale * $a}]
    set perGainDeg [expr {$gainScale * $c}]
    set perPhaseDb [expr {$phaseScale * $b}]
    set perPhaseDeg [expr {$phaseScale * $d}]
    set scaled [expr {$gainScale * $phaseScale * $determinant}]
    set gainExact [expr {($perPhaseDeg * $correctionGain - $perPhaseDb * $correctionPhase) / $scaled}]
    set phaseExact [expr {($perGainDb * $correctionPhase - $perGainDeg * $correctionGain) / $scaled}]
    lassign [clip $gainExact] gainCode gainClipped
    lassign [clip $phaseExact] phaseCode phaseClipped

    # what the codes leave of the correction, in the linear model
    set residualGain [expr {$correctionGain - $perGainDb * $gainCode - $perPhaseDb * $phaseCode}]
    set residualPhase [expr {$correctionPhase - $perGainDeg * $gainCode - $perPhaseDeg * $phaseCode}]

    return [dict create \
        gain_code $gainCode \
        phase_code $phaseCode \
        gain_clipped $gainClipped \
        phase_clipped $phaseClipped \
        error_gain_db $errorGain \
        error_phase_deg $errorPhase \
        step_gain_db $readGain \
        step_phase_deg $readPhase \
        gain_scale $gainScale \
        phase_scale $phaseScale \
        correction_gain_db $correctionGain \
        correction_phase_deg $correctionPhase \
        residual_gain_db $residualGain \
        residual_phase_deg $residualPhase]
}

proc trim::figures {path} {
    variable design
    return [codes [readings $path] $design]
}

package provide trim 1.0

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] post.tcl]
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh meas/trim.tcl READINGS"
        exit 1
    }
    post::main trim {} [list trim::figures [lindex $argv 0]] %.6g
}
