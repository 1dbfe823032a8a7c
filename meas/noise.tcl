package require Tcl 8.6

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable sourceResistance 100.0
    variable states 16
    # device groups of the noise budget, first match wins; paths as .noise names them
    variable groups {
        switches {xdut.xcore.*}
        rin {xdut.xfb?.xrin* xdut.xfb?.xmgain*}
        rf {xdut.xfb?.xrf* xdut.xfb?.xmphase*}
        input_pairs {xdut.xamp?.xmin* xdut.xamp?.xmload*}
        output_stages {xdut.xamp?.xmout* xdut.xamp?.xmdrv* xdut.xamp?.xrz* xdut.xamp?.xmkeep*}
        cmfb_bias {xdut.xamp?.* xdut.xfb?.xrs* xdut.xbias.*}
        combiner {xdut.xcombiner.*}
        other {*}
    }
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

# output noise densities of one static state, V/rtHz, from an ASCII raw file of
# .noise with its per-device summary
proc noise::read_contributions {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set values {}
    set section header
    foreach line $lines {
        if {$section eq "header"} {
            if {[string match Variables:* $line]} {
                set section variables
            }
            continue
        }
        if {$section eq "variables"} {
            if {[string match Values:* $line]} {
                set section values
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 3} {
                error "$path: unparsed line \"$line\""
            }
            lappend names [lindex $fields 1]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set value [lindex $fields end]
        if {[llength $fields] > 2 || ![string is double -strict $value]} {
            error "$path: unparsed line \"$line\""
        }
        lappend values $value
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        error "$path: [llength $names] variables and [llength $values] values"
    }
    # the first value line also holds the point index
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}

# noise generators only, leaving out each device's total of its own generators
proc noise::generators {contributions} {
    set totals {}
    dict for {name value} $contributions {
        if {![regexp {^onoise[._]([a-z])\.} $name]} {
            continue
        }
        foreach cut [regexp -all -indices -inline {[._]} $name] {
            dict set totals [string range $name 0 [expr {[lindex $cut 0] - 1}]] 1
        }
    }
    set result [dict create]
    dict for {name value} $contributions {
        if {[regexp {^onoise[._]([a-z])\.(.*)$} $name -> kind path] && ![dict exists $totals $name]} {
            dict set result $path $value
        }
    }
    return $result
}

proc noise::group_of {path} {
    variable groups
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {
                return $group
            }
        }
    }
}

# each group's share of the output noise with the source's, averaged over the states
proc noise::shares {directory temperatureC} {
    variable groups
    variable boltzmann
    variable sourceResistance
    set data [read_states [file join $directory noise.txt]]
    set states [dict get $data states]
    set sums [dict create source 0.0]
    foreach {group patterns} $groups {
        dict set sums $group 0.0
    }
    set added 0.0
    for {set j 0} {$j < [llength $states]} {incr j} {
        set contributions [read_contributions [file join $directory contributions_$j]]
        set total [lindex $states $j 3]
        set state 0.0
        dict for {path value} [generators $contributions] {
            dict set sums [group_of $path] [expr {[dict get $sums [group_of $path]] + $value ** 2}]
            set state [expr {$state + $value ** 2}]
        }
        if {!($total > 0) || abs($state / $total ** 2 - 1.0) > 0.01} {
            error "state $j: the generators sum to [format %.4g [expr {sqrt($state)}]] V/rtHz against $total"
        }
        set added [expr {$added + $total ** 2}]
    }
    set count [llength $states]
    set kt [expr {$boltzmann * ($temperatureC + 273.15)}]
    set both [expr {[coefficient $states 2] ** 2 + [coefficient $states -2] ** 2}]
    dict set sums source [expr {4.0 * $kt * $sourceResistance * $both * $count}]
    set whole [expr {$added + [dict get $sums source]}]
    set result {}
    dict for {group sum} $sums {
        lappend result share_${group}_pct [expr {100.0 * $sum / $whole}]
    }
    return $result
}

package provide noise 1.0
