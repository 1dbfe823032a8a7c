package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas idle.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc idlePost {directory} {
    set script [file join $::root meas idle_post.tcl]
    set status [catch {exec env SIGNOFF_DIR=$directory [info nameofexecutable] $script 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test idle-1.1 {worse leakage is the smaller suppression, either order} -body {
    list [idle::worst_leakage 50.0 41.0] [idle::worst_leakage 41.0 50.0]
} -result {41.0 41.0}

test idle-1.2 {worse common-mode distance is the larger magnitude, either order and sign} -body {
    list [idle::worst_distance 0.003 -0.007] [idle::worst_distance -0.007 0.003] \
        [idle::worst_distance 0.009 -0.002]
} -result {0.007 0.007 0.009}

test idle-2.1 {figures of a run with known offset, leakage, power and common modes} -body {
    lassign [idlePost [file join $cases idle_run]] status figures
    list $status \
        [near [dict get $figures offset_mv] 12.0 0.01] \
        [near [dict get $figures lo_leakage_flo_db] 50.0 0.01] \
        [near [dict get $figures lo_leakage_2flo_db] 41.0 0.01] \
        [near [dict get $figures lo_leakage_db] 41.0 0.01] \
        [near [dict get $figures power_mw] 4.2 0.001] \
        [near [dict get $figures startup_mv] 7.0 0.01] \
        [near [dict get $figures cm_i_mv] 3.0 0.01] \
        [near [dict get $figures cm_q_mv] -7.0 0.01] \
        [near [dict get $figures vbias_v] 1.13 1e-4] \
        [near [dict get $figures vcm_error_pct] -1.6393 1e-3] \
        [near [dict get $figures power_drift_pct] 0.0 0.01] \
        [near [dict get $figures vbias_drift_mv] 0.0 0.01]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1}

# a slope of 4% across the window moves the mean of the second half 2% above the first
test idle-2.2 {supply power still rising by 2% across the window fails with no figure} -body {
    lassign [idlePost [file join $cases idle_power_rising]] status figures output
    list $status [dict size $figures] [string match "*moves by 2.00%*not settled*" $output]
} -result {1 0 1}

test idle-2.3 {VBIAS still rising by 2 mV across the window fails with no figure} -body {
    lassign [idlePost [file join $cases idle_vbias_rising]] status figures output
    list $status [dict size $figures] [string match "*VBIAS moves by 2.00 mV*" $output]
} -result {1 0 1}

test idle-3.4 {record without the supply fails with no figure} -setup {
    set directory [makeDirectory idle_supply]
    file copy -force [file join $cases idle_run window.txt] $directory
    set channel [open [file join $cases idle_run idle.txt] r]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string index $line 0] eq "*"} continue
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] "  "]
    }
    close $channel
    makeFile [join $lines \n] idle.txt $directory
} -body {
    lassign [idlePost $directory] status figures output
    list $status [dict size $figures] [string match "*no column supply*" $output]
} -cleanup {
    removeDirectory idle_supply
} -result {1 0 1}

test idle-3.1 {run without its record fails with no figure} -setup {
    set directory [makeDirectory idle_partial]
    file copy -force [file join $cases idle_run window.txt] $directory
} -body {
    lassign [idlePost $directory] status figures
    list $status [dict size $figures]
} -cleanup {
    removeDirectory idle_partial
} -result {1 0}

test idle-3.2 {garbled window file fails with no figure} -setup {
    set directory [makeDirectory idle_window]
    file copy -force [file join $cases idle_run idle.txt] $directory
    makeFile "start soon\n" window.txt $directory
} -body {
    lassign [idlePost $directory] status figures
    list $status [dict size $figures]
} -cleanup {
    removeDirectory idle_window
} -result {1 0}

test idle-3.3 {window outside the record fails with no figure} -setup {
    set directory [makeDirectory idle_late]
    file copy -force [file join $cases idle_run idle.txt] $directory
    makeFile "start 1300e-9\n" window.txt $directory
} -body {
    lassign [idlePost $directory] status figures
    list $status [dict size $figures]
} -cleanup {
    removeDirectory idle_late
} -result {1 0}

cleanupTests
