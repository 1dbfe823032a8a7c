package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas irr.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc iq {path first second} {
    set record [irr::read_record $path]
    set fitI [irr::fit_tone $record [irr::column $record $first] 16e6 20e-9 250e-9]
    set fitQ [irr::fit_tone $record [irr::column $record $second] 16e6 20e-9 250e-9]
    return [irr::expression [dict get $fitI amplitude] [dict get $fitI phase_deg] \
        [dict get $fitQ amplitude] [dict get $fitQ phase_deg]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# expected IRR from (1 + 2g cos phi + g^2) / (1 - 2g cos phi + g^2), worked out by hand:
# g 0.9, phi +3: 3.607533 / 0.012467, 24.6145 dB
# g 1.1, phi -2: 4.408658 / 0.011342, 25.8969 dB

test irr-1.1 {fit returns amplitude and phase of a known tone} -body {
    set record [irr::read_record [case iq_g0p9_p3.txt]]
    set fit [irr::fit_tone $record [irr::column $record i] 16e6 20e-9 250e-9]
    list [near [dict get $fit amplitude] 0.2 1e-6] [near [dict get $fit phase_deg] 30.0 1e-4] \
        [near [dict get $fit offset] 0.6 1e-6]
} -result {1 1 1}

test irr-2.1 {g 0.9 and phi +3 degrees} -body {
    set result [iq [case iq_g0p9_p3.txt] i q]
    list [near [dict get $result irr_db] 24.6145 0.01] \
        [near [dict get $result mismatch_db] -0.9151 0.001] \
        [near [dict get $result phase_error_deg] 3.0 0.001]
} -result {1 1 1}

test irr-2.2 {g 1.1 and phi -2 degrees} -body {
    set result [iq [case iq_g1p1_m2.txt] i q]
    list [near [dict get $result irr_db] 25.8969 0.01] \
        [near [dict get $result mismatch_db] 0.8279 0.001] \
        [near [dict get $result phase_error_deg] -2.0 0.001]
} -result {1 1 1}

test irr-3.1 {swapped I and Q reverse the IRR in dB, g 0.9} -body {
    set result [iq [case iq_g0p9_p3.txt] q i]
    list [near [dict get $result irr_db] -24.6145 0.01] \
        [near [dict get $result mismatch_db] 0.9151 0.001] \
        [near [dict get $result phase_error_deg] 177.0 0.001]
} -result {1 1 1}

test irr-3.2 {swapped I and Q reverse the IRR in dB, g 1.1} -body {
    set result [iq [case iq_g1p1_m2.txt] q i]
    list [near [dict get $result irr_db] -25.8969 0.01] \
        [near [dict get $result phase_error_deg] -178.0 0.001]
} -result {1 1}

test irr-4.1 {record shorter than the window is refused} -body {
    iq [case truncated.txt] i q
} -returnCodes error -match glob -result {*not inside the record*}

test irr-4.2 {non-numeric field is refused} -body {
    irr::read_record [case garbled_field.txt]
} -returnCodes error -match glob -result {*unparsed field*}

test irr-4.3 {missing column is refused} -body {
    irr::read_record [case missing_column.txt]
} -returnCodes error -match glob -result {*2 fields, 3 expected*}

test irr-4.4 {non-uniform sampling is refused} -body {
    irr::read_record [case nonuniform.txt]
} -returnCodes error -match glob -result {*not uniformly sampled*}

test irr-4.5 {window of fractional cycles is refused} -body {
    set record [irr::read_record [case iq_g0p9_p3.txt]]
    irr::fit_tone $record [irr::column $record i] 16e6 20e-9 240e-9
} -returnCodes error -match glob -result {*not a whole number*}

test irr-4.6 {missing file is refused} -body {
    irr::read_record [case no_such_record.txt]
} -returnCodes error -match glob -result {*no such file*}

test irr-4.7 {unknown vector is refused} -body {
    set record [irr::read_record [case iq_g0p9_p3.txt]]
    irr::column $record ifqp
} -returnCodes error -match glob -result {*no column ifqp*}

test irr-4.8 {half-open window of whole cycles, last sample one step before its end} -body {
    set record [irr::read_record [case half_open.txt]]
    set fit [irr::fit_tone $record [irr::column $record i] 16e6 0.0 250e-9]
    list [dict get $fit samples] [near [dict get $fit amplitude] 0.3 1e-6] \
        [near [dict get $fit phase_deg] 25.0 1e-4] [near [dict get $fit offset] 0.5 1e-6]
} -result {5000 1 1 1}

test irr-4.9 {record one step short of the half-open window is refused} -body {
    set record [irr::read_record [case short_by_one.txt]]
    irr::fit_tone $record [irr::column $record i] 16e6 0.0 250e-9
} -returnCodes error -match glob -result {*not inside the record*}

test irr-5.1 {phase wraps into (-180, 180]} -body {
    list [irr::wrap_deg 180.0] [irr::wrap_deg -180.0] [irr::wrap_deg 270.0] [irr::wrap_deg -450.0]
} -result {180.0 180.0 -90.0 -90.0}

proc chainPost {directory args} {
    set script [file join $::root meas chain_post.tcl]
    set status [catch {exec env SIGNOFF_DIR=$directory [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test chain-1.1 {chain_post on a run with gain 5 dB and IRR 30 dB} -body {
    lassign [chainPost [case chain_run]] status output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status [dict size $figures] \
        [near [dict get $figures irr_db] 30.0 0.01] \
        [near [dict get $figures gain_db] 5.0 0.01] \
        [near [dict get $figures irr_iq_db] 30.8154 0.01] \
        [near [dict get $figures mismatch_db] -0.4455 0.001] \
        [near [dict get $figures phase_error_deg] 1.5 0.001] \
        [near [dict get $figures combiner_loss_db] -1.0 0.001] \
        [near [dict get $figures ifamp_db] 13.9794 0.001] \
        [near [dict get $figures mixer_db] -7.9794 0.001]
} -result {0 8 1 1 1 1 1 1 1 1}

test chain-1.2 {chain_post without an image record fails with no figure} -setup {
    set directory [makeDirectory chain_partial]
    file copy -force [case chain_run/wanted.txt] [case chain_run/window.txt] $directory
} -body {
    lassign [chainPost $directory] status output
    list $status [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory chain_partial
} -result {1 0}

test chain-1.3 {chain_post with a garbled window file fails with no figure} -setup {
    set directory [makeDirectory chain_window]
    file copy -force [case chain_run/wanted.txt] [case chain_run/image.txt] $directory
    makeFile "wanted 200e-9\nimage later\n" window.txt $directory
} -body {
    lassign [chainPost $directory] status output
    list $status [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory chain_window
} -result {1 0}

test chain-2.1 {chain_post -sideband lower on a lower-sideband run with gain 5 dB and IRR 30 dB} -body {
    lassign [chainPost [case chain_lsb_run] -sideband lower] status output
    set figures [figures $output]
    list $status [dict size $figures] \
        [near [dict get $figures irr_db] 30.0 0.01] \
        [near [dict get $figures gain_db] 5.0 0.01] \
        [near [dict get $figures irr_iq_db] 30.8154 0.01] \
        [near [dict get $figures phase_error_deg] 1.5 0.001]
} -result {0 8 1 1 1 1}

test chain-2.2 {chain_post -sideband upper on the upper-sideband run reads as with no option} -body {
    lassign [chainPost [case chain_run] -sideband upper] status output
    set figures [figures $output]
    list $status [near [dict get $figures irr_db] 30.0 0.01] [near [dict get $figures gain_db] 5.0 0.01]
} -result {0 1 1}

test chain-2.3 {a lower-sideband run read as upper fails with no figure} -body {
    lassign [chainPost [case chain_lsb_run]] status output
    list $status [regexp -line {^\w+ = } $output] [string match {*wrong -sideband*} $output]
} -result {1 0 1}

test chain-2.4 {an upper-sideband run read as lower fails with no figure} -body {
    lassign [chainPost [case chain_run] -sideband lower] status output
    list $status [regexp -line {^\w+ = } $output] [string match {*wrong -sideband*} $output]
} -result {1 0 1}

test chain-2.5 {an unknown sideband fails with no figure} -body {
    lassign [chainPost [case chain_lsb_run] -sideband middle] status output
    list $status [regexp -line {^\w+ = } $output] [string match {*upper or lower*} $output]
} -result {1 0 1}

cleanupTests
