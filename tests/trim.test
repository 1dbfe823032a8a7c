package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas trim.tcl]
source $script
set cases [file join $root tests cases]
set fault [file join $root tests faults trim_phase_sign.patch]

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set design {a 0.0375 b 0.0 c 0.0 d -0.25 o_g 0.0 o_p 0.0 nominal 90.0}
set coupled {a 0.0375 b 0.002 c 0.045 d -0.25 o_g 0.05 o_p -0.4 nominal 90.0}
set imageDesign {a 0.0375 b 0.0 c 0.0 d -0.25 o_g 0.0 o_p 0.0 nominal -90.0}

proc solve {name {constants {}}} {
    if {$constants eq ""} {
        set constants $::design
    }
    return [trim::codes [trim::readings [case $name]] $constants]
}

proc codes {name {constants {}}} {
    set figures [solve $name $constants]
    return [list [dict get $figures gain_code] [dict get $figures phase_code] \
        [dict get $figures gain_clipped] [dict get $figures phase_clipped]]
}

# key cases: readings, constants, expected gain and phase codes
set keyCases [list \
    trim_plus_plus.txt $design {-8 -4} \
    trim_minus_minus.txt $design {5 6} \
    trim_plus_minus.txt $design {-3 9} \
    trim_minus_plus.txt $design {12 -3} \
    trim_wrap.txt $design {5 -8} \
    trim_coupled.txt $coupled {-5 -5} \
    trim_image_plus_plus.txt $imageDesign {-8 4} \
    trim_differential_cm.txt $imageDesign {-8 4}]

# each key case as match, miss or error, with the algorithm sourced from script
proc keyResults {script} {
    set child [interp create]
    set results {}
    try {
        $child eval [list source $script]
        foreach {name constants expected} $::keyCases {
            if {[catch {
                set readings [$child eval [list trim::readings [case $name]]]
                set figures [$child eval [list trim::codes $readings $constants]]
            }]} {
                lappend results error
                continue
            }
            set found [list [dict get $figures gain_code] [dict get $figures phase_code]]
            lappend results [expr {$found eq $expected ? "match" : "miss"}]
        }
    } finally {
        interp delete $child
    }
    return $results
}

# copy of meas/trim.tcl in a new folder, patched when a patch is given
proc copyAlgorithm {patch} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base trim-test-[pid]-[clock clicks]]
    file mkdir [file join $folder meas]
    file copy $::script [file join $folder meas trim.tcl]
    if {$patch ne "" && [catch {
        exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $folder -i $patch
    } message]} {
        file delete -force $folder
        error "$patch does not apply: $message"
    }
    return $folder
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the trim bench's steps at tt and the combiner's residue of the trim search at tt
test trim-1.1 {the product's constants hold every constant the algorithm takes, in each sideband} -body {
    set result {}
    foreach sideband {upper lower} {
        set constants [trim::constants $sideband]
        lappend result [lmap name {a b c d o_g o_p nominal} {dict get $constants $name}]
    }
    set result
} -result {{0.037796 -0.021709 -0.019576 -0.31234 -0.19589 0.016398 -90.0} {0.037796 -0.021709 -0.019576 -0.31234 -0.19218 -0.0063814 -90.0}}

test trim-1.3 {a sideband other than upper or lower is refused} -body {
    trim::constants middle
} -returnCodes error -result {sideband "middle", upper or lower}

test trim-1.2 {phase differences wrap into (-180, 180]} -body {
    lmap degrees {180 -180 181 -181 540 -190 0.5} {trim::wrap $degrees}
} -result {180.0 180.0 -179.0 179.0 180.0 170.0 0.5}

# e_g +0.30 dB, e_p +1.00 deg: -0.30 / 0.0375 = -8, +1.00 / -0.25 = -4
test trim-2.1 {gain and phase errors both positive} -body {
    set figures [solve trim_plus_plus.txt]
    list [codes trim_plus_plus.txt] \
        [near [dict get $figures error_gain_db] 0.30 1e-3] \
        [near [dict get $figures error_phase_deg] 1.00 1e-3] \
        [near [dict get $figures correction_gain_db] -0.30 1e-3] \
        [near [dict get $figures correction_phase_deg] 1.00 1e-3] \
        [near [dict get $figures step_gain_db] 0.30 1e-3] \
        [near [dict get $figures step_phase_deg] -2.00 1e-3]
} -result {{-8 -4 0 0} 1 1 1 1 1 1}

# e_g -0.20 dB, e_p -1.60 deg, step -8 +6: 0.20 / 0.0375 = 5.33, -1.60 / -0.25 = 6.4
test trim-2.2 {gain and phase errors both negative, with a step of mixed signs} -body {
    set figures [solve trim_minus_minus.txt]
    list [codes trim_minus_minus.txt] \
        [near [dict get $figures error_gain_db] -0.20 1e-3] \
        [near [dict get $figures error_phase_deg] -1.60 1e-3] \
        [near [dict get $figures step_gain_db] -0.30 1e-3] \
        [near [dict get $figures step_phase_deg] -1.50 1e-3]
} -result {{5 6 0 0} 1 1 1 1}

# e_g +0.12 dB, e_p -2.30 deg: -3.2 and 9.2
test trim-2.3 {positive gain error, negative phase error} -body {
    codes trim_plus_minus.txt
} -result {-3 9 0 0}

# e_g -0.45 dB, e_p +0.70 deg: 12 and -2.8
test trim-2.4 {negative gain error, positive phase error} -body {
    codes trim_minus_plus.txt
} -result {12 -3 0 0}

# e_g +0.25 dB, e_p +1.20 deg, scales 1.1 and 0.9, step +8 -8, coupled constants:
# G -0.20 dB and P +0.80 deg give -4.65 and -4.58, where the diagonal alone gives -4.85 and -3.56
test trim-2.5 {a gain step that moves the phase, and a combiner offset} -body {
    set figures [solve trim_coupled.txt $coupled]
    list [codes trim_coupled.txt $coupled] \
        [near [dict get $figures gain_scale] 1.1 2e-3] \
        [near [dict get $figures phase_scale] 0.9 2e-3] \
        [near [dict get $figures correction_gain_db] -0.20 1e-3] \
        [near [dict get $figures correction_phase_deg] 0.80 1e-3]
} -result {{-5 -5 0 0} 1 1 1 1}

test trim-2.6 {constants whose step matrix is singular are refused} -body {
    solve trim_plus_plus.txt {a 0.0375 b 0.0375 c -0.25 d -0.25 o_g 0.0 o_p 0.0 nominal 90.0}
} -returnCodes error -result {constants: a d - b c is zero, so the step matrix is singular}

test trim-2.7 {a missing constant is refused} -body {
    solve trim_plus_plus.txt {a 0.0375 b 0.0 c 0.0 d -0.25 o_g 0.0 nominal 90.0}
} -returnCodes error -result {constants: no o_p}

test trim-3.1 {stepped before reset and q before i give the same codes} -body {
    list [codes trim_plus_plus.txt] [codes trim_plus_plus_reversed.txt]
} -result {{-8 -4 0 0} {-8 -4 0 0}}

test trim-3.2 {readings interleaved, with a blank line and a comment, give the same codes} -body {
    codes trim_plus_plus_shuffled.txt
} -result {-8 -4 0 0}

# the I phase is 179 deg at reset and 91 deg at the step, q - i - 90 lands near -360 in both
test trim-3.3 {phases that wrap through 180 deg} -body {
    set figures [solve trim_wrap.txt]
    list [codes trim_wrap.txt] \
        [near [dict get $figures error_phase_deg] 1.90 1e-3] \
        [near [dict get $figures step_phase_deg] -2.00 1e-3]
} -result {{5 -8 0 0} 1 1}

# e_g -0.80 dB, e_p -5.00 deg: 21.3 and 20
test trim-4.1 {codes above the range clip at 15} -body {
    codes trim_clip_high.txt
} -result {15 15 1 1}

# e_g +0.90 dB, e_p +4.50 deg: -24 and -18
test trim-4.2 {codes below the range clip at -16} -body {
    codes trim_clip_low.txt
} -result {-16 -16 1 1}

# e_g +0.61 dB, e_p -3.70 deg: -16.27 and 14.8 round into the range
test trim-4.3 {codes that round to the ends of the range are not clipped} -body {
    codes trim_edge.txt
} -result {-16 15 0 0}

# e_g +0.30 dB, e_p +1.00 deg as in trim-2.1, which gives -8 and -4 at scale 1
test trim-5.1 {steps 20% larger than the constants} -body {
    set figures [solve trim_scale_up.txt]
    list [codes trim_scale_up.txt] \
        [near [dict get $figures gain_scale] 1.2 2e-3] \
        [near [dict get $figures phase_scale] 1.2 2e-3]
} -result {{-7 -3 0 0} 1 1}

test trim-5.2 {steps 20% smaller than the constants} -body {
    set figures [solve trim_scale_down.txt]
    list [codes trim_scale_down.txt] \
        [near [dict get $figures gain_scale] 0.8 2e-3] \
        [near [dict get $figures phase_scale] 0.8 2e-3]
} -result {{-10 -5 0 0} 1 1}

test trim-5.3 {gain step larger and phase step smaller than the constants} -body {
    set figures [solve trim_scale_mixed.txt]
    list [codes trim_scale_mixed.txt] \
        [near [dict get $figures gain_scale] 1.2 2e-3] \
        [near [dict get $figures phase_scale] 0.8 2e-3]
} -result {{-7 -5 0 0} 1 1}

test trim-5.4 {a gain step read back at 0.4 of the constants is refused} -body {
    solve trim_scale_low.txt
} -returnCodes error -result {the gain trim's step reads back at 0.4 of its constants, outside 0.5 to 2}

test trim-5.5 {a phase step read back at 2.5 of the constants is refused} -body {
    solve trim_scale_high.txt
} -returnCodes error -result {the phase trim's step reads back at 2.5 of its constants, outside 0.5 to 2}

test trim-5.6 {a phase trim that moves the reading the other way is refused} -body {
    solve trim_phase_reversed.txt
} -returnCodes error -result {the phase trim's step reads back at -1 of its constants, outside 0.5 to 2}

test trim-6.1 {a missing reading is refused} -body {
    trim::readings [case trim_missing.txt]
} -returnCodes error -match glob -result {*: no q reading at codes 8 8}

test trim-6.2 {a duplicate reading is refused} -body {
    trim::readings [case trim_duplicate.txt]
} -returnCodes error -match glob -result {*: two q readings at codes 0 0}

test trim-6.3 {a third code pair is refused} -body {
    trim::readings [case trim_third_pair.txt]
} -returnCodes error -match glob -result {*: readings at 2 stepped code pairs (8 8, 4 4), one expected}

test trim-6.4 {readings with none at the reset codes are refused} -body {
    trim::readings [case trim_no_reset.txt]
} -returnCodes error -match glob -result {*: no readings at the reset codes 0 0}

test trim-6.5 {a step with a zero component is refused} -body {
    trim::readings [case trim_zero_step.txt]
} -returnCodes error -match glob -result {*: the step 8 0 leaves one trim unmoved}

test trim-6.6 {a code that is not an integer is refused} -body {
    trim::readings [case trim_garbled.txt]
} -returnCodes error -match glob -result {*: unparsed line "q   8   8.5  0.0131  56.000"}

test trim-6.7 {a code outside the 5-bit range is refused} -body {
    trim::readings [case trim_range.txt]
} -returnCodes error -match glob -result {*: code 20 outside -16 to 15 in *}

test trim-6.8 {a zero amplitude is refused} -body {
    trim::readings [case trim_amplitude_zero.txt]
} -returnCodes error -match glob -result {*: amplitude 0 V is not positive}

test trim-6.9 {a missing readings file is refused} -body {
    trim::readings [case trim_no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test trim-7.1 {the command line prints the codes and the figures} -body {
    set lines [split [string trim [exec [info nameofexecutable] $script [case trim_plus_plus.txt]]] \n]
    set parsed [lmap line $lines {
        expr {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]}
    }]
    set expected [trim::codes [trim::readings [case trim_plus_plus.txt]] [trim::constants upper]]
    set printed [lmap name {gain_code phase_code gain_clipped phase_clipped} {
        format "%s = %s" $name [dict get $expected $name]
    }]
    list [expr {[lrange $lines 0 3] eq $printed}] [llength $lines] [lsort -unique $parsed]
} -result {1 14 1}

test trim-7.2 {the command line exits 1 on a broken reading} -body {
    list [catch {exec [info nameofexecutable] $script [case trim_missing.txt]} message options] \
        [lindex [dict get $options -errorcode] 2] [string match {*no q reading at codes 8 8*} $message]
} -result {1 1 1}

test trim-7.3 {the command line exits 1 without a readings file} -body {
    list [catch {exec [info nameofexecutable] $script} message options] \
        [lindex [dict get $options -errorcode] 2] $message
} -result {1 1 {usage: tclsh meas/trim.tcl READINGS ?upper|lower?}}

test trim-8.1 {the key cases pass on an unpatched copy} -body {
    set folder [copyAlgorithm {}]
    keyResults [file join $folder meas trim.tcl]
} -cleanup {
    if {[info exists folder]} {
        file delete -force $folder
        unset folder
    }
} -result {match match match match match match match match}

test trim-8.2 {the planted phase sign slip fails every key case} -body {
    set header [lindex [split [contents $fault] \n] 0]
    set folder [copyAlgorithm $fault]
    set copy [file join $folder meas trim.tcl]
    list [string match "*deliberate test bug*" $header] \
        [expr {[contents $copy] ne [contents $script]}] \
        [lsort -unique [keyResults $copy]]
} -cleanup {
    if {[info exists folder]} {
        file delete -force $folder
        unset folder
    }
} -result {1 1 miss}

# e_g +0.30 dB, e_p +1.00 deg read on the image tone: -0.30 / 0.0375 = -8, -1.00 / -0.25 = +4,
# the phase code opposite to that of the same errors read on the wanted tone
test trim-9.1 {readings of the image tone oppose the phase error} -body {
    list [codes trim_image_plus_plus.txt $imageDesign] [codes trim_plus_plus.txt]
} -result {{-8 4 0 0} {-8 -4 0 0}}

test trim-9.2 {a nominal phase other than +90 or -90 is refused} -body {
    codes trim_plus_plus.txt [dict replace $design nominal 45.0]
} -returnCodes error -match glob -result {*nominal is 45.0 degrees*}

proc sidebandCodes {name sideband {held {}}} {
    set figures [trim::codes [trim::readings [case $name]] $::imageDesign $sideband $held]
    return [list [dict get $figures gain_code] [dict get $figures phase_code]]
}

# g +0.30 dB and phi +1.00 deg on the image tone: -8 and +4, as in trim-9.1
test trim-10.1 {differential readings give the codes of the differential error} -body {
    sidebandCodes trim_differential.txt upper
} -result {-8 4}

test trim-10.2 {common-mode parts at each output cancel in the differential readings} -body {
    list [sidebandCodes trim_differential_cm.txt upper] [sidebandCodes trim_differential_reversed.txt upper]
} -result {{-8 4} {-8 4}}

# the P outputs alone carry half the differential tone and the whole common-mode part
test trim-10.3 {single-ended readings of the same outputs take the common mode for I/Q error} -body {
    set single [trim::codes [trim::readings [case trim_single_cm.txt]] $imageDesign]
    list [dict get [trim::readings [case trim_single_cm.txt]] form] \
        [expr {[list [dict get $single gain_code] [dict get $single phase_code]] ne {-8 4}}] \
        [expr {abs([dict get $single error_phase_deg] - 1.0) > 1.0}]
} -result {single 1 1}

test trim-10.4 {a differential reading with one output missing is refused} -body {
    trim::readings [case trim_differential_missing.txt]
} -returnCodes error -match glob -result {*: no qn reading at codes 8 8}

test trim-10.5 {differential and single-ended readings in one file are refused} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim-mixed-[pid].txt]
    set channel [open $path w]
    puts $channel [contents [case trim_differential.txt]]
    puts $channel "i 0 0 0.0123 -35.0"
    close $channel
    trim::readings $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*: differential and single-ended readings mixed}

# g +0.15 dB, theta +1.00 deg, phi +0.50 deg: the upper sideband's image reads -0.50 deg and the
# lower's +1.50 deg, so the phase codes are -2 and +6 and the gain code -4 in both
test trim-11.1 {readings in each sideband give that sideband's codes} -body {
    list [sidebandCodes trim_upper_lo.txt upper] [sidebandCodes trim_lower_lo.txt lower]
} -result {{-4 -2} {-4 6}}

test trim-11.2 {the upper sideband's phase code leaves twice the LO-path error in the lower} -body {
    set upper [trim::codes [trim::readings [case trim_upper_lo.txt]] $imageDesign upper]
    set lower [trim::codes [trim::readings [case trim_lower_lo.txt]] $imageDesign lower]
    set left [expr {[dict get $lower correction_phase_deg] - 0.0 * [dict get $upper gain_code]
        - (-0.25) * [dict get $upper phase_code]}]
    list [near $left -2.0 1e-3] [near [dict get $lower residual_phase_deg] 0.0 1e-3] \
        [near [dict get $upper residual_phase_deg] 0.0 1e-3]
} -result {1 1 1}

test trim-11.3 {the lower sideband holds the upper's gain code and solves the phase code} -body {
    list [sidebandCodes trim_lower_lo.txt lower -4] [sidebandCodes trim_lower_lo.txt lower 3]
} -result {{-4 6} {3 6}}

test trim-11.4 {a held gain code outside the range is refused} -body {
    sidebandCodes trim_lower_lo.txt lower 16
} -returnCodes error -result {held gain code "16" outside -16 to 15}

test trim-11.5 {a sideband other than upper or lower is refused by the solver} -body {
    sidebandCodes trim_lower_lo.txt both
} -returnCodes error -result {sideband "both", upper or lower}

test trim-11.6 {the command line takes the sideband} -body {
    set lines [split [string trim [exec [info nameofexecutable] $script [case trim_lower_lo.txt] lower]] \n]
    set expected [trim::codes [trim::readings [case trim_lower_lo.txt]] [trim::constants lower] lower]
    expr {[lrange $lines 0 1] eq [list "gain_code = [dict get $expected gain_code]" \
        "phase_code = [dict get $expected phase_code]"]}
} -result 1

cleanupTests
