source [file join [file dirname [file normalize [info script]]] irr.tcl]

namespace eval settling {
    variable pi [expr {acos(-1.0)}]
}

# amplitude of one tone in windows of whole cycles, one every step, as {end amplitude} pairs
proc settling::amplitudes {record values frequency duration step} {
    variable pi
    set sample [dict get $record step]
    set count [expr {round($duration / $sample)}]
    set cycles [expr {$frequency * $count * $sample}]
    if {$count < 3 || abs($cycles - round($cycles)) > 1e-6 * $cycles || round($cycles) < 1} {
        error "window of $count samples holds $cycles cycles of $frequency Hz, not a whole number"
    }
    set stride [expr {round($step / $sample)}]
    if {$stride < 1} {
        error "step $step s is shorter than a sample"
    }
    set time [irr::column $record time]
    set result {}
    for {set first 0} {$first + $count <= [llength $time]} {incr first $stride} {
        set a 0.0
        set b 0.0
        foreach t [lrange $time $first [expr {$first + $count - 1}]] \
                y [lrange $values $first [expr {$first + $count - 1}]] {
            set angle [expr {2.0 * $pi * $frequency * $t}]
            set a [expr {$a + $y * cos($angle)}]
            set b [expr {$b + $y * sin($angle)}]
        }
        lappend result [expr {[lindex $time $first] + $count * $sample}] \
            [expr {2.0 * hypot($a, $b) / $count}]
    }
    return $result
}

# time from the edge until every later window lies within the tolerance of the final one,
# which must hold for at least the margin before the record ends
proc settling::time {windows edge tolerance margin} {
    if {[llength $windows] < 4} {
        error "[expr {[llength $windows] / 2}] windows, too few to judge"
    }
    set final [lindex $windows end]
    if {!($final > 0)} {
        error "zero final amplitude"
    }
    set settled {}
    foreach {end amplitude} $windows {
        if {$end <= $edge} continue
        set error [expr {abs(20.0 * log10(max($amplitude, 1e-300) / $final))}]
        if {$error > $tolerance} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled $end
        }
    }
    if {$settled eq "" || $settled > [lindex $windows end-1] - $margin} {
        error "not settled within the record"
    }
    return [expr {$settled - $edge}]
}

proc settling::measure {directory} {
    set edge [dict get [irr::read_values [file join $directory window.txt] edge] edge]
    set record [irr::read_record [file join $directory settling.txt]]
    set windows [amplitudes $record [irr::difference $record ifp ifn] 16e6 62.5e-9 5e-9]
    set before [lindex $windows 1]
    set final [lindex $windows end]
    return [list settling_ns [expr {1e9 * [time $windows $edge 0.1 250e-9]}] \
        amplitude_before_mv [expr {1e3 * $before}] amplitude_final_mv [expr {1e3 * $final}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] post.tcl]
    post::main settling SIGNOFF_DIR {settling::measure $env(SIGNOFF_DIR)}
}
