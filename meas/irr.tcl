package require Tcl 8.6

namespace eval irr {
    namespace export read_record read_values column difference fit_tone wrap_deg expression
    variable pi [expr {acos(-1.0)}]
}

# record file as written by ngspice wrdata with wr_singlescale and wr_vecnames
proc irr::read_record {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue

        # a generated record may carry comment lines above its header
        if {![llength $names] && [string index [string trimleft $line] 0] eq "*"} continue

        set fields [regexp -all -inline {\S+} $line]
        if {![llength $names]} {
            foreach name $fields {
                lappend names [CanonicalName $name]
            }
            if {[lindex $names 0] ne "time" || [llength $names] < 2} {
                error "$path: header must name time and at least one vector"
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $lineNumber: [llength $fields] fields, [llength $names] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $lineNumber: unparsed field \"$field\""
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} {
        error "$path: [llength $rows] samples, at least 3 needed"
    }

    set columns [dict create]
    for {set k 0} {$k < [llength $names]} {incr k} {
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $k])}]
        }
        dict set columns [lindex $names $k] $values
    }

    # uniform sampling
    set time [dict get $columns time]
    set minimum Inf
    set maximum -Inf
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        set step [expr {$t - $previous}]
        set minimum [expr {min($minimum, $step)}]
        set maximum [expr {max($maximum, $step)}]
        set previous $t
    }
    set mean [expr {([lindex $time end] - [lindex $time 0]) / ([llength $time] - 1)}]
    if {!($mean > 0) || ($maximum - $minimum) / $mean > 1e-6} {
        error "$path: not uniformly sampled (steps $minimum to $maximum s)"
    }

    return [dict create path $path names $names columns $columns step $mean \
        start [lindex $time 0] stop [lindex $time end]]
}

# small files of "name value" lines, as the benches write window starts and levels
proc irr::read_values {path names} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values [dict create]
    foreach line $lines {
        if {[string index [string trimleft $line] 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || [lindex $fields 0] ni $names
                || [dict exists $values [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "$path: unparsed line \"$line\""
        }
        dict set values {*}$fields
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# v(ifip) and ifip name the same column
proc irr::CanonicalName {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc irr::column {record name} {
    set key [CanonicalName $name]
    if {![dict exists $record columns $key]} {
        error "[dict get $record path]: no column $name"
    }
    return [dict get $record columns $key]
}

proc irr::difference {record plus minus} {
    set result {}
    foreach a [column $record $plus] b [column $record $minus] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# least-squares fit of a*cos + b*sin + c over a window of whole cycles
proc irr::fit_tone {record values frequency t0 duration} {
    variable pi
    set cycles [expr {$frequency * $duration}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > 1e-6 * $whole} {
        error "window of $duration s holds $cycles cycles of $frequency Hz, not a whole number"
    }
    set step [dict get $record step]
    set tolerance [expr {1e-3 * $step}]
    set t1 [expr {$t0 + $duration}]

    # the window is half-open, so its last sample lies one step before t1
    if {$t0 < [dict get $record start] - $tolerance || $t1 - $step > [dict get $record stop] + $tolerance} {
        error "[dict get $record path]: window $t0 to $t1 s is not inside the record\
            ([dict get $record start] to [dict get $record stop] s)"
    }

    # half-open window so that no cycle is counted twice
    set scc 0.0; set sss 0.0; set scs 0.0; set sc 0.0; set ss 0.0; set n 0
    set syc 0.0; set sys 0.0; set sy 0.0
    foreach t [column $record time] y $values {
        if {$t < $t0 - $tolerance || $t >= $t1 - $tolerance} continue
        set angle [expr {2.0 * $pi * $frequency * $t}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set scc [expr {$scc + $c * $c}]
        set sss [expr {$sss + $s * $s}]
        set scs [expr {$scs + $c * $s}]
        set sc [expr {$sc + $c}]
        set ss [expr {$ss + $s}]
        set syc [expr {$syc + $y * $c}]
        set sys [expr {$sys + $y * $s}]
        set sy [expr {$sy + $y}]
        incr n
    }
    if {$n < 3} {
        error "window holds $n samples"
    }
    lassign [Solve3 [list [list $scc $scs $sc] [list $scs $sss $ss] [list $sc $ss $n]] \
        [list $syc $sys $sy]] a b offset

    # a*cos(wt) + b*sin(wt) = A*cos(wt + phase)
    return [dict create amplitude [expr {hypot($a, $b)}] \
        phase_deg [expr {atan2(-$b, $a) * 180.0 / $pi}] \
        offset $offset samples $n cycles $whole]
}

proc irr::Solve3 {matrix vector} {
    set determinant [Det3 $matrix]
    if {$determinant == 0.0} {
        error "singular fit"
    }
    set result {}
    for {set k 0} {$k < 3} {incr k} {
        set replaced {}
        foreach row $matrix value $vector {
            lappend replaced [lreplace $row $k $k $value]
        }
        lappend result [expr {[Det3 $replaced] / $determinant}]
    }
    return $result
}

proc irr::Det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc irr::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Y.-C. Lee et al., A 20-31 GHz High Image Rejection Ratio Sub-Harmonic
# Mixer, Section 3, equation 3. The phase error is signed against the
# upper sideband, where Q leads I by 90 degrees, so swapping I and Q
# reverses the result in dB.
proc irr::expression {amplitudeI phaseI amplitudeQ phaseQ} {
    variable pi
    if {!($amplitudeI > 0) || !($amplitudeQ > 0)} {
        error "I and Q amplitudes must be positive ($amplitudeI, $amplitudeQ)"
    }
    set g [expr {double($amplitudeQ) / $amplitudeI}]
    set phi [wrap_deg [expr {$phaseQ - $phaseI - 90.0}]]
    set k [expr {2.0 * $g * cos($phi * $pi / 180.0)}]
    set numerator [expr {1.0 + $k + $g * $g}]
    set denominator [expr {1.0 - $k + $g * $g}]
    if {!($numerator > 0) || !($denominator > 0)} {
        error "IRR is unbounded (g $g, phase error $phi degrees)"
    }
    return [dict create gain_ratio $g mismatch_db [expr {20.0 * log10($g)}] \
        phase_error_deg $phi irr_db [expr {10.0 * log10($numerator / $denominator)}]]
}

package provide irr 1.0
