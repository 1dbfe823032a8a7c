package require Tcl 8.6

namespace eval trim {
    variable lowest -16
    variable highest 15
    variable scaleRange {0.5 2.0}

    # a to d are the trim bench's steps at tt, turned from Q delay into the reading's Q-to-I phase.
    # The tester reads the image tone. Each sideband keeps its own combiner residue (o_g, o_p), from
    # the trim search at tt in that sideband.
    variable design {
        a 0.037796
        b -0.021709
        c -0.019576
        d -0.31234
        nominal -90.0
    }
    variable offsets {
        upper {o_g -0.19589 o_p 0.016398}
        lower {o_g -0.19218 o_p -0.0063814}
    }
}

proc trim::wrap {degrees} {
    return [expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}]
}

proc trim::number {field} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $field]
}

# Each reading is one amplifier output at TEST: ip and in, qp and qn in turn, which the differential
# readings subtract coherently. A file of i and q lines holds the single-ended readings of IFIP and IFQP.
# readings -> reset {ip {amplitude phase} ...} stepped {...} step {gain phase} form differential|single
proc trim::readings {path} {
    variable lowest
    variable highest
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pairs [dict create]
    set names {}
    foreach line $lines {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        lassign $fields which gainField phaseField amplitude phase
        if {[llength $fields] != 5 || $which ni {ip in qp qn i q}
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
        lappend names $which
    }

    set differential [expr {[llength [lsearch -all -inline -regexp $names {^[iq][pn]$}]] > 0}]
    set single [expr {[llength [lsearch -all -inline -regexp $names {^[iq]$}]] > 0}]
    if {$differential && $single} {
        error "$path: differential and single-ended readings mixed"
    }
    set outputs [expr {$single ? {i q} : {ip in qp qn}}]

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
        foreach which $outputs {
            if {![dict exists $pairs $pair $which]} {
                error "$path: no $which reading at codes $pair"
            }
        }
    }
    return [dict create reset [dict get $pairs {0 0}] stepped [dict get $pairs $step] step $step \
        form [expr {$single ? "single" : "differential"}]]
}

proc trim::phasor {reading} {
    lassign $reading amplitude phase
    set angle [expr {$phase * acos(-1.0) / 180.0}]
    return [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
}

# I and Q of one code pair as phasors, each output pair subtracted
proc trim::paths {pair} {
    if {[dict exists $pair i]} {
        return [list [phasor [dict get $pair i]] [phasor [dict get $pair q]]]
    }
    set result {}
    foreach path {i q} {
        lassign [phasor [dict get $pair ${path}p]] re im
        lassign [phasor [dict get $pair ${path}n]] reN imN
        lappend result [list [expr {$re - $reN}] [expr {$im - $imN}]]
    }
    return $result
}

# Gain (dB) and phase (deg) error of one code pair. SIDEBAND inverts the Q path ahead of the amplifier
# outputs, so in the lower sideband Q is turned back by 180 degrees and the tone's sequence at the
# mixer is the mirror of the upper sideband's.
proc trim::errors {pair nominal {sideband upper}} {
    lassign [paths $pair] pathI pathQ
    lassign $pathI reI imI
    lassign $pathQ reQ imQ
    if {$sideband eq "lower"} {
        set reQ [expr {-$reQ}]
        set imQ [expr {-$imQ}]
        set nominal [expr {-$nominal}]
    }
    set amplitudeI [expr {hypot($reI, $imI)}]
    set amplitudeQ [expr {hypot($reQ, $imQ)}]
    if {$amplitudeI == 0.0 || $amplitudeQ == 0.0} {
        error "a differential reading of zero amplitude"
    }
    set ratio [expr {(atan2($imQ, $reQ) - atan2($imI, $reI)) * 180.0 / acos(-1.0)}]
    return [list [expr {20.0 * log10($amplitudeQ / $amplitudeI)}] [wrap [expr {$ratio - $nominal}]]]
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

# The gain code serves both sidebands, so the lower sideband's search may hold it at the upper's
# and solve the phase code alone.
proc trim::codes {readings constants {sideband upper} {heldGain {}}} {
    variable scaleRange
    variable lowest
    variable highest
    if {$sideband ni {upper lower}} {
        error "sideband \"$sideband\", upper or lower"
    }
    if {$heldGain ne "" && (![string is integer -strict $heldGain]
            || $heldGain < $lowest || $heldGain > $highest)} {
        error "held gain code \"$heldGain\" outside $lowest to $highest"
    }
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
    lassign [errors [dict get $readings reset] $nominal $sideband] errorGain errorPhase
    lassign [errors [dict get $readings stepped] $nominal $sideband] steppedGain steppedPhase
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
    # The tone's part, not its sequence, sets the sign, so it holds in the lower sideband too.
    set mirror [expr {$nominal > 0 ? 1.0 : -1.0}]
    set correctionGain [expr {$o_g - $errorGain}]
    set correctionPhase [expr {$o_p + $mirror * $errorPhase}]

    set perGainDb [expr {$gainScale * $a}]
    set perGainDeg [expr {$gainScale * $c}]
    set perPhaseDb [expr {$phaseScale * $b}]
    set perPhaseDeg [expr {$phaseScale * $d}]
    set scaled [expr {$gainScale * $phaseScale * $determinant}]
    if {$heldGain eq ""} {
        set gainExact [expr {($perPhaseDeg * $correctionGain - $perPhaseDb * $correctionPhase) / $scaled}]
        set phaseExact [expr {($perGainDb * $correctionPhase - $perGainDeg * $correctionGain) / $scaled}]
        lassign [clip $gainExact] gainCode gainClipped
    } else {
        set gainCode $heldGain
        set gainClipped 0
        set phaseExact [expr {($correctionPhase - $perGainDeg * $heldGain) / $perPhaseDeg}]
    }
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

proc trim::constants {sideband} {
    variable design
    variable offsets
    if {![dict exists $offsets $sideband]} {
        error "sideband \"$sideband\", upper or lower"
    }
    return [dict merge $design [dict get $offsets $sideband]]
}

proc trim::figures {path {sideband upper}} {
    return [codes [readings $path] [constants $sideband] $sideband]
}

package provide trim 1.0

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] post.tcl]
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh meas/trim.tcl READINGS ?upper|lower?"
        exit 1
    }
    post::main trim {} [list trim::figures {*}$argv] %.6g
}
