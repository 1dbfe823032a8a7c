package require Tcl 8.6

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable sourceResistance 100.0
    variable states 16
}

proc noise::read_states {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set result [dict create states {} gates {}]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field]} {
                error "$path: unparsed line \"$line\""
            }
        }
        switch -- $kind {
            vbias { set count 2 }
            poly { set count 3 }
            gate { set count 4 }
            state { set count 5 }
            default { error "$path: unparsed line \"$line\"" }
        }
        if {[llength $fields] != $count} {
            error "$path: unparsed line \"$line\""
        }
        switch -- $kind {
            vbias { dict set result vbias [lindex $fields 1] }
            poly { dict set result poly [lrange $fields 1 end] }
            gate { dict lappend result gates [lrange $fields 1 end] }
            state { dict lappend result states [lrange $fields 1 end] }
        }
    }
    variable states
    if {[llength [dict get $result states]] != $states} {
        error "$path: [llength [dict get $result states]] static states, $states expected"
    }
    if {![dict exists $result poly]} {
        error "$path: no poly resistor check"
    }
    return $result
}

# Fourier coefficient of the static IF response at harmonic k of the LO
proc noise::coefficient {states harmonic} {
    set re 0.0
    set im 0.0
    foreach state $states {
        lassign $state theta hre him
        set c [expr {cos($harmonic * $theta)}]
        set s [expr {sin($harmonic * $theta)}]
        set re [expr {$re + $hre * $c + $him * $s}]
        set im [expr {$im + $him * $c - $hre * $s}]
    }
    set n [llength $states]
    return [expr {hypot($re, $im) / $n}]
}

# the wanted sideband is the one the combiner passes, so the larger conversion
proc noise::wanted {first second} {
    return [expr {max($first, $second)}]
}

proc noise::estimate {path temperatureC} {
    variable boltzmann
    variable sourceResistance
    set data [read_states $path]
    set kt [expr {$boltzmann * ($temperatureC + 273.15)}]
    set source [expr {4.0 * $kt * $sourceResistance}]

    set states [dict get $data states]
    set added 0.0
    foreach state $states {
        set added [expr {$added + [lindex $state 3] ** 2}]
    }
    set added [expr {$added / [llength $states]}]

    set upper [coefficient $states 2]
    set lower [coefficient $states -2]
    set both [expr {$upper ** 2 + $lower ** 2}]
    set wanted [wanted $upper $lower]
    if {!($both > 0)} {
        error "$path: no conversion at twice the LO"
    }
    lassign [dict get $data poly] resistance polyNoise
    if {!($resistance > 0)} {
        error "$path: poly check resistance $resistance"
    }
    return [list \
        nf_dsb_db [expr {10.0 * log10(($added + $source * $both) / ($source * $both))}] \
        nf_ssb_db [expr {10.0 * log10(($added + $source * $both) / ($source * $wanted ** 2))}] \
        conversion_db [expr {20.0 * log10($wanted)}] \
        image_conversion_db [expr {20.0 * log10(min($upper, $lower))}] \
        output_noise_nv [expr {1e9 * sqrt($added)}] \
        poly_noise_ratio [expr {$polyNoise ** 2 / (4.0 * $kt * $resistance)}]]
}

package provide noise 1.0
