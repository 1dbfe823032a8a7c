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

puts "violations = [expr {$routing + int($antenna) + $layout}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
