package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas irr.tcl]
source [file join $root meas trim_search.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc output {hi hq i q} {
    set sum [trimsearch::multiply $hi $i]
    set other [trimsearch::multiply $hq $q]
    return [list [expr {[lindex $sum 0] + [lindex $other 0]}] [expr {[lindex $sum 1] + [lindex $other 1]}]]
}

# combiner of HI = 0.5 at 45 deg and HQ = 0.52 at -44 deg: the image vanishes when Q/I is
# -(HI/HQ) = 0.9615 at -91 deg, and the image reads Q/I = 1.03 at -88 deg, so a perfect trim
# scales Q by 0.9335 (-0.5978 dB) and turns it by -3 deg
test trim_search-1.1 {correction from the wanted and image windows} -body {
    set hi [trimsearch::polar 0.5 45.0]
    set hq [trimsearch::polar 0.52 -44.0]
    set wantedI [trimsearch::polar 0.2 10.0]
    set wantedQ [trimsearch::polar 0.206 98.0]
    set imageI [trimsearch::polar 0.2 -30.0]
    set imageQ [trimsearch::polar 0.206 -118.0]
    set correction [trimsearch::required_correction \
        [dict create i $wantedI q $wantedQ y [output $hi $hq $wantedI $wantedQ]] \
        [dict create i $imageI q $imageQ y [output $hi $hq $imageI $imageQ]]]
    list [near [dict get $correction gain_db] [expr {20.0 * log10(0.5 / 0.52 / 1.03)}] 1e-9] \
        [near [dict get $correction phase_deg] -3.0 1e-9]
} -result {1 1}

test trim_search-1.2 {the correction applied to Q nulls the image} -body {
    set hi [trimsearch::polar 0.5 45.0]
    set hq [trimsearch::polar 0.52 -44.0]
    set wantedI [trimsearch::polar 0.2 10.0]
    set wantedQ [trimsearch::polar 0.206 98.0]
    set imageI [trimsearch::polar 0.2 -30.0]
    set imageQ [trimsearch::polar 0.206 -118.0]
    set correction [trimsearch::required_correction \
        [dict create i $wantedI q $wantedQ y [output $hi $hq $wantedI $wantedQ]] \
        [dict create i $imageI q $imageQ y [output $hi $hq $imageI $imageQ]]]
    set scale [trimsearch::polar [expr {10.0 ** ([dict get $correction gain_db] / 20.0)}] \
        [dict get $correction phase_deg]]
    near [trimsearch::magnitude [output $hi $hq $imageI [trimsearch::multiply $scale $imageQ]]] 0.0 1e-12
} -result 1

test trim_search-1.3 {windows with the same sequence are refused} -body {
    set hi [trimsearch::polar 0.5 45.0]
    set hq [trimsearch::polar 0.52 -44.0]
    set i [trimsearch::polar 0.2 10.0]
    set q [trimsearch::polar 0.206 98.0]
    set window [dict create i $i q $q y [output $hi $hq $i $q]]
    trimsearch::required_correction $window $window
} -returnCodes error -match glob -result {*do not separate*}

test trim_search-2.1 {I/Q error of the wanted sequence, phase wrapped} -body {
    set error [trimsearch::iq_error [trimsearch::polar 0.2 170.0] [trimsearch::polar 0.22 -102.0]]
    list [near [dict get $error gain_db] [expr {20.0 * log10(1.1)}] 1e-9] \
        [near [dict get $error phase_deg] -2.0 1e-9]
} -result {1 1}

test trim_search-2.2 {I/Q error of the image sequence} -body {
    set error [trimsearch::iq_error [trimsearch::polar 0.2 10.0] [trimsearch::polar 0.2 -81.0] -90.0]
    list [near [dict get $error gain_db] 0.0 1e-9] [near [dict get $error phase_deg] -1.0 1e-9]
} -result {1 1}

cleanupTests
