package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas crossings.tcl]
set cases [file join $root tests cases]

# exit status and output of the table, stderr included
proc table {case args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script [file join $::cases $case] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc line {output start} {
    foreach text [split $output \n] {
        if {[string match "$start*" $text]} {
            return $text
        }
    }
    return ""
}

test crossings-known {each figure lands under its own crossing} -body {
    lassign [table crossings_run combiner] status output
    list $status [line $output "| combiner | rejection_db"] [line $output "| combiner | wanted_db"]
} -result {0 {| combiner | rejection_db | 37.7 | 44.3 | 50 |} {| combiner | wanted_db | -0.76 | -0.86 | -0.84 |}}

test crossings-missing-figure {a figure absent from a run, or a run absent, fails} -body {
    lassign [table crossings_missing combiner] status output
    list $status [line $output "| combiner | rejection_db"] [line $output "| combiner | wanted_db"] [line $output "3 figures"]
} -result {1 {| combiner | rejection_db | 37.7 | none | none |} {| combiner | wanted_db | -0.76 | -0.86 | none |} {3 figures missing}}

test crossings-printed-twice {a figure printed with two values is refused} -body {
    lassign [table crossings_twice combiner] status output
    list $status [string match "*rejection_db printed with 2 values*" $output]
} -result {2 1}

test crossings-unknown-bench {a bench with no listed figures is refused} -body {
    lassign [table crossings_run nobench] status output
    list $status [string match "*no figures listed for bench nobench*" $output]
} -result {2 1}

test crossings-no-log {a missing bench log is refused} -body {
    lassign [table crossings_run loop] status output
    list $status [string match "*loop.log: no such file*" $output]
} -result {2 1}

cleanupTests
