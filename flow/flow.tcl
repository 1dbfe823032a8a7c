proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# metrics files hold one key a line, and a repeated key keeps its last value
proc metric {path key} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*"([^"]+)":\s*(\S+?),?\s*$} $line -> name value] && $name eq $key} {
            set found $value
        }
    }
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $found]} {
        fail "no $key in $path"
    }
    return $found
}

proc count {path} {
    set text [string trim [slurp $path]]
    if {![string is integer -strict $text]} {
        fail "no count in $path"
    }
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# run-time copy of the DRC deck, on one thread where the platform asks for four
set deck [slurp [file join $env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]]
if {[regsub -all -line {^threads\(\d+\)$} $deck {threads(1)} deck] != 1} {
    fail "the platform's DRC deck no longer sets threads once"
}
set drc_deck [file join $work sky130hd.lydrc]
set channel [open $drc_deck w]
puts -nonewline $channel $deck
close $channel

# stock flow, then its klayout DRC
set env(TMPDIR) /tmp
set env(TERM) xterm
set log [file join $work flow.log]
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    NUM_CORES=1 KLAYOUT_DRC_FILE=$drc_deck]
cd $work
foreach target {finish drc} {
    if {[catch {exec {*}$make $target >>& $log}]} {
        fail "make $target failed, see $log"
    }
}

set logs [file join $work logs sky130hd sulharmix_seq base]
set reports [file join $work reports sky130hd sulharmix_seq base]

# routing, antenna and layout DRC
set routing 0
foreach line [split [slurp [file join $reports 5_route_drc.rpt]] \n] {
    if {[regexp {^violation type:} $line]} {
        incr routing
    }
}
set route_json [file join $logs 5_2_route.json]
if {[metric $route_json detailedroute__route__drc_errors] != $routing} {
    fail "5_route_drc.rpt and $route_json disagree on routing violations"
}
set antenna [metric $route_json detailedroute__antenna__violating__nets]
set layout [count [file join $reports 6_drc_count.rpt]]
if {![file isfile [file join $reports 6_drc.lyrdb]]} {
    fail "the KLayout DRC left no report database"
}

# worst slack over both corners
set final_json [file join $logs 6_report.json]
set setup [metric $final_json finish__timing__setup__ws]
set hold [metric $final_json finish__timing__hold__ws]
if {abs($setup) > 1e29 || abs($hold) > 1e29} {
    fail "$final_json has no constrained path"
}
if {![regexp -line {^worst slack max (\S+)$} [slurp [file join $reports 6_finish.rpt]] -> printed]
        || ![string is double -strict $printed] || abs($printed - $setup) > 0.006} {
    fail "6_finish.rpt does not show the setup slack of $final_json"
}

# Leakage at each Liberty corner, from the report_power table of the final report. The metrics file
# repeats one key for both corners, so a value is taken from it only where it matches its corner's table.
proc leakage {report metrics} {
    set text [slurp $report]
    set start [string first "finish report_power" $text]
    if {$start < 0} {
        fail "no report_power in $report"
    }
    set corner {}
    set table {}
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^Corner: (\S+)$} $line -> name]} {
            set corner $name
        } elseif {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leak total]} {
            if {$corner eq "" || [dict exists $table $corner] || ![string is double -strict $leak]} {
                fail "unparsed power total \"$line\" in $report"
            }
            dict set table $corner $leak
            set corner {}
        }
    }
    set found {}
    foreach line [split [slurp $metrics] \n] {
        if {[regexp {^\s*"finish__power__leakage__total":\s*(\S+?),?\s*$} $line -> value]} {
            lappend found $value
        }
    }
    set figures {}
    foreach corner {slow fast} {
        if {![dict exists $table $corner]} {
            fail "no $corner power in $report"
        }
        set printed [dict get $table $corner]
        set matched {}
        foreach value $found {
            if {[string is double -strict $value] && $printed > 0 && abs($value - $printed) <= 0.006 * $printed} {
                set matched $value
            }
        }
        if {$matched eq ""} {
            fail "no leakage in $metrics matches the $corner corner's $printed W"
        }
        lappend figures $corner $matched
    }
    return $figures
}

set power [leakage [file join $reports 6_finish.rpt] $final_json]

puts "violations = [expr {$routing + int($antenna) + $layout}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "leakage_slow_uw = %.4g" [expr {1e6 * [dict get $power slow]}]]
puts [format "leakage_fast_uw = %.4g" [expr {1e6 * [dict get $power fast]}]]
