package require Tcl 8.6

namespace eval crossings {
    variable corners {ss_cold_low ff_hot_high ff_hot_low}
    variable figures {
        core {irr_db mismatch_db phase_error_deg phase_spread_deg}
        loop {dm_margin_deg cm_margin_deg dm_unity_mhz cm_unity_mhz if_gain_db tail_margin_mv}
        combiner {wanted_db rejection_db}
        idle {offset_mv lo_leakage_db startup_mv power_mw}
        chain {irr_db gain_db mismatch_db phase_error_deg}
    }
}

proc crossings::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# every "name = number" line of a run, where ngspice may pad the sign and add a window
proc crossings::read_run {folder} {
    set values [dict create]
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {$name eq "post.log" && ![file exists $path]} {
            continue
        }
        foreach line [read_lines $path] {
            if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> figure value] && [string is double -strict $value]} {
                dict lappend values $figure $value
            }
        }
    }
    return $values
}

proc crossings::figure {values name} {
    if {![dict exists $values $name]} {
        return ""
    }
    set found [lsort -unique -real [dict get $values $name]]
    if {[llength $found] != 1} {
        error "$name printed with [llength $found] values"
    }
    return [lindex $found 0]
}

proc crossings::main {folder benches} {
    variable corners
    variable figures
    set missing 0
    set verdicts {}
    set rows {}
    set found [dict create]

    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            error "no figures listed for bench $bench"
        }
        set log [read_lines [file join $folder $bench.log]]
        foreach line $log {
            if {[string match "row *" $line]} {
                lappend verdicts "$bench: $line"
            }
        }
        foreach corner $corners {
            set run [file join $folder $bench spec $bench $corner]
            if {[file isdirectory $run]} {
                dict set found $bench $corner [read_run $run]
            } else {
                dict set found $bench $corner {}
            }
        }
        foreach name [dict get $figures $bench] {
            set cells {}
            foreach corner $corners {
                set value [figure [dict get $found $bench $corner] $name]
                if {$value eq ""} {
                    incr missing
                    lappend cells none
                    foreach line $log {
                        if {[string match "$bench $corner:*" $line] && "$bench: $line" ni $verdicts} {
                            lappend verdicts "$bench: $line"
                        }
                    }
                } else {
                    lappend cells [format %.5g $value]
                }
            }
            lappend rows [list $bench $name {*}$cells]
        }
    }

    puts "| bench | figure | [join $corners { | }] |"
    puts "|---|---|[string repeat ---| [llength $corners]]"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
    puts ""
    foreach line $verdicts {
        puts $line
    }
    if {$missing} {
        puts "$missing figures missing"
    }
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: crossings.tcl FOLDER BENCH ..."
        exit 2
    }
    if {[catch {crossings::main [lindex $argv 0] [lrange $argv 1 end]} missing]} {
        puts stderr "crossings: $missing"
        exit 2
    }
    exit [expr {$missing > 0}]
}
