package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] irr.tcl]

namespace eval powerdown {
    variable band 5e-3
    variable vcmTolerance 0.02
    variable commonModeTolerance 20e-3
    # the last 2 us of each start must be flat, or its end values are not the IP's
    variable flatWindow 2e-6
    variable flatDrift 1e-3
    # the current is averaged over the 2 us before EN rises again
    variable currentWindow 2e-6
    variable currentDrift 0.05e-6
    variable signals {vbias vcm cm_i cm_q mip min mqp mqn}
}

proc powerdown::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# each crossing of EN through half the supply, as {time direction}, the time interpolated
proc powerdown::edges {record} {
    set time [irr::column $record time]
    set enable [irr::column $record en]
    set supply [irr::column $record supply]
    set result {}
    for {set k 1} {$k < [llength $time]} {incr k} {
        set before [expr {[lindex $enable [expr {$k - 1}]] - 0.5 * [lindex $supply [expr {$k - 1}]]}]
        set after [expr {[lindex $enable $k] - 0.5 * [lindex $supply $k]}]
        if {($before < 0) != ($after < 0)} {
            set t0 [lindex $time [expr {$k - 1}]]
            set t1 [lindex $time $k]
            set crossing [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
            lappend result [list $crossing [expr {$after > $before ? "rise" : "fall"}]]
        }
    }
    return $result
}

# rise from outputs high, fall, rise from the powered-down state
proc powerdown::sequence {record} {
    set found [edges $record]
    set directions [lmap edge $found {lindex $edge 1}]
    if {$directions ne {rise fall rise}} {
        error "EN edges \"$directions\" in the record, \"rise fall rise\" expected"
    }
    return [lmap edge $found {lindex $edge 0}]
}

proc powerdown::traces {record} {
    set result [dict create]
    foreach name {vbias vcm mip min mqp mqn} {
        dict set result $name [irr::column $record $name]
    }
    foreach {name plus minus} {cm_i ifip ifin cm_q ifqp ifqn} {
        dict set result $name [lmap a [irr::column $record $plus] b [irr::column $record $minus] {
            expr {0.5 * ($a + $b)}
        }]
    }
    return $result
}

# first and last sample index within [from, to]
proc powerdown::span {time from to} {
    set first -1
    set last -1
    for {set k 0} {$k < [llength $time]} {incr k} {
        set t [lindex $time $k]
        if {$t < $from || $t > $to} continue
        if {$first < 0} {
            set first $k
        }
        set last $k
    }
    if {$first < 0 || $last - $first < 2} {
        error [format "no samples between %.4g and %.4g s" $from $to]
    }
    return [list $first $last]
}

# time from the edge until the trace last leaves the band around its value at the end
proc powerdown::settling {time values edge first last} {
    variable band
    set final [lindex $values $last]
    set settled $edge
    for {set k $first} {$k <= $last} {incr k} {
        if {abs([lindex $values $k] - $final) > $band} {
            set settled [lindex $time [expr {min($k + 1, $last)}]]
        }
    }
    return [expr {$settled - $edge}]
}

# the slowest of the traces as {name seconds}; the first named wins a tie
proc powerdown::slowest {times} {
    set worst {}
    foreach {name seconds} $times {
        if {![llength $worst] || $seconds > [lindex $worst 1]} {
            set worst [list $name $seconds]
        }
    }
    return $worst
}

# the end values must show the IP running and at rest
proc powerdown::check_end {traces supply time first last} {
    variable vcmTolerance
    variable commonModeTolerance
    variable flatWindow
    variable flatDrift
    set vcm [lindex [dict get $traces vcm] $last]
    set third [expr {[lindex $supply $last] / 3.0}]
    if {abs($vcm - $third) > $vcmTolerance * $third} {
        error [format "VCM ends at %.4f V, not within 2%% of a third of VDD (%.4f V), so the IP is not running" $vcm $third]
    }
    foreach name {cm_i cm_q} {
        set distance [expr {[lindex [dict get $traces $name] $last] - $vcm}]
        if {abs($distance) > $commonModeTolerance} {
            error [format "%s ends %.1f mV from VCM, so the amplifier is not running" $name [expr {1e3 * $distance}]]
        }
    }
    lassign [span $time [expr {[lindex $time $last] - $flatWindow}] [lindex $time $last]] from to
    dict for {name values} $traces {
        set window [lrange $values $from $to]
        set swing [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
        if {$swing > $flatDrift} {
            error [format "%s moves by %.2f mV over the last 2 us of the start, not settled" $name [expr {1e3 * $swing}]]
        }
    }
}

proc powerdown::wakeup {record edge stop} {
    variable signals
    set time [irr::column $record time]
    set traces [traces $record]
    lassign [span $time $edge $stop] first last
    check_end $traces [irr::column $record supply] $time $first $last
    set times {}
    foreach name $signals {
        lappend times $name [settling $time [dict get $traces $name] $edge $first $last]
    }
    return $times
}

# supply current with EN low, averaged over the window before EN rises again
proc powerdown::current {record stop} {
    variable currentWindow
    variable currentDrift
    set time [irr::column $record time]
    lassign [span $time [expr {$stop - $currentWindow}] $stop] first last
    set values [lrange [irr::column $record current] $first [expr {$last - 1}]]
    set half [expr {[llength $values] / 2}]
    set early [mean [lrange $values 0 [expr {$half - 1}]]]
    set late [mean [lrange $values $half end]]
    if {abs($late - $early) > $currentDrift} {
        error [format "power-down current moves from %.4f to %.4f uA across its window, not settled" \
            [expr {1e6 * $early}] [expr {1e6 * $late}]]
    }
    return [mean $values]
}

proc powerdown::measure {directory} {
    set record [irr::read_record [file join $directory powerdown.txt]]
    lassign [sequence $record] high fall wake
    set time [irr::column $record time]

    set fromHigh [wakeup $record $high [expr {$fall - [dict get $record step]}]]
    set fromOff [wakeup $record $wake [lindex $time end]]
    set current [current $record $wake]

    set result [list \
        pd_current_ua [expr {1e6 * $current}] \
        wakeup_us [expr {1e6 * [lindex [slowest $fromOff] 1]}] \
        wakeup_high_us [expr {1e6 * [lindex [slowest $fromHigh] 1]}]]
    foreach {name seconds} $fromOff {
        lappend result wakeup_${name}_us [expr {1e6 * $seconds}]
    }
    return $result
}

package provide powerdown 1.0
