package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas combiner_residue.tcl]
source $script
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test residue-1.1 {residues of 0.7 mV and 7 mV read 60 and 40 dB below the wanted response} -body {
    set result [residue::summary [file join $cases combiner_nominal tt] [file join $cases combiner_samples]]
    list [dict get $result count] [near [dict get $result worst] 40.0 1e-6] \
        [lmap line [dict get $result lines] {lindex $line 1}]
} -result {2 1 {60.00 40.00}}

test residue-1.2 {the worst sample is found in either order} -body {
    set result [residue::summary [file join $cases combiner_nominal tt] [file join $cases combiner_swapped]]
    near [dict get $result worst] 40.0 1e-6
} -result 1

test residue-2.1 {a garbled figure is refused} -body {
    residue::summary [file join $cases combiner_nominal tt] [file join $cases combiner_garbled]
} -returnCodes error -match glob -result {*no number for unwanted_im}

test residue-2.2 {a folder without samples is refused} -body {
    residue::summary [file join $cases combiner_nominal tt] [file join $cases combiner_nominal]
} -returnCodes error -match glob -result {*: no sample folders}

test residue-2.3 {a missing nominal run is refused} -body {
    residue::summary [file join $cases combiner_nowhere] [file join $cases combiner_samples]
} -returnCodes error -match glob -result {*run.log: no such file}

test residue-2.4 {the nominal run given as a sample is refused} -body {
    residue::below_db [residue::responses [file join $cases combiner_nominal tt run.log]] \
        [residue::responses [file join $cases combiner_nominal tt run.log]]
} -returnCodes error -result {a sample with no residue is the nominal run itself}

cleanupTests
