package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas powerdown.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc powerdownPost {directory} {
    set script [file join $::root meas powerdown_post.tcl]
    set status [catch {exec env SIGNOFF_DIR=$directory [info nameofexecutable] $script 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test powerdown-1.1 {slowest trace is the longest time, either order} -body {
    list [powerdown::slowest {mip 2.0e-6 mqn 3.0e-6}] [powerdown::slowest {mqn 3.0e-6 mip 2.0e-6}]
} -result {{mqn 3.0e-6} {mqn 3.0e-6}}

test powerdown-1.2 {settling counts to the first sample that stays inside the band} -body {
    set time {0 1 2 3 4 5}
    list [powerdown::settling $time {1.0 0.5 0.104 0.2 0.1 0.1} 0 0 5] \
        [powerdown::settling $time {0.1 0.1 0.1 0.1 0.1 0.1} 0 0 5]
} -result {4 0}

test powerdown-2.1 {figures of a run with known wake-up times and current} -body {
    lassign [powerdownPost [file join $cases powerdown_run]] status figures
    list $status \
        [near [dict get $figures wakeup_high_us] 3.35 1e-6] \
        [near [dict get $figures wakeup_us] 2.25 1e-6] \
        [near [dict get $figures wakeup_mqn_us] 2.25 1e-6] \
        [near [dict get $figures wakeup_mip_us] 1.95 1e-6] \
        [near [dict get $figures wakeup_vbias_us] 1.65 1e-6] \
        [near [dict get $figures pd_current_ua] 0.25 0.01]
} -result {0 1 1 1 1 1 1}

test powerdown-2.2 {an IP that does not wake gives no figure} -body {
    lassign [powerdownPost [file join $cases powerdown_off]] status figures output
    list $status [dict size $figures] [string match "*VCM ends at 0.0000 V*not running*" $output]
} -result {1 0 1}

test powerdown-2.3 {a trace still moving at the end gives no figure} -body {
    lassign [powerdownPost [file join $cases powerdown_drifting]] status figures output
    list $status [dict size $figures] [string match "*mip moves by*not settled*" $output]
} -result {1 0 1}

test powerdown-2.4 {EN that never falls gives no figure} -body {
    lassign [powerdownPost [file join $cases powerdown_stuck]] status figures output
    list $status [dict size $figures] [string match {*EN edges "rise"*} $output]
} -result {1 0 1}

test powerdown-3.1 {run without its record fails with no figure} -setup {
    set directory [makeDirectory powerdown_empty]
} -body {
    lassign [powerdownPost $directory] status figures
    list $status [dict size $figures]
} -cleanup {
    removeDirectory powerdown_empty
} -result {1 0}

test powerdown-3.2 {garbled record fails with no figure} -setup {
    set directory [makeDirectory powerdown_garbled]
    set channel [open [file join $cases powerdown_run powerdown.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 120 [string map {e- x-} [lindex $lines 120]]
    makeFile [join $lines \n] powerdown.txt $directory
} -body {
    lassign [powerdownPost $directory] status figures output
    list $status [dict size $figures] [string match "*unparsed field*" $output]
} -cleanup {
    removeDirectory powerdown_garbled
} -result {1 0 1}

test powerdown-3.3 {record without the supply current fails with no figure} -setup {
    set directory [makeDirectory powerdown_column]
    set channel [open [file join $cases powerdown_run powerdown.txt] r]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string index $line 0] eq "*"} continue
        lappend lines [join [lreplace [regexp -all -inline {\S+} $line] 3 3] "  "]
    }
    close $channel
    makeFile [join $lines \n] powerdown.txt $directory
} -body {
    lassign [powerdownPost $directory] status figures output
    list $status [dict size $figures] [string match "*no column current*" $output]
} -cleanup {
    removeDirectory powerdown_column
} -result {1 0 1}

cleanupTests
