package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas noise.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# a 2.0, b 0.05: SSB is DSB plus 10 log10((a^2 + b^2) / a^2) = 10.0027 dB
test noise-1.1 {estimate from states with the upper sideband wanted} -body {
    set figures [noise::estimate [file join $cases noise_upper.txt] 27.0]
    list [near [dict get $figures nf_dsb_db] 10.0 1e-6] \
        [near [dict get $figures nf_ssb_db] 10.0027 1e-4] \
        [near [dict get $figures conversion_db] 6.0206 1e-4] \
        [near [dict get $figures image_conversion_db] -26.0206 1e-4] \
        [near [dict get $figures poly_noise_ratio] 1.0 1e-6]
} -result {1 1 1 1 1}

test noise-1.2 {the same states with the sidebands exchanged give the same figures} -body {
    set figures [noise::estimate [file join $cases noise_lower.txt] 27.0]
    list [near [dict get $figures nf_dsb_db] 10.0 1e-6] \
        [near [dict get $figures nf_ssb_db] 10.0027 1e-4] \
        [near [dict get $figures conversion_db] 6.0206 1e-4] \
        [near [dict get $figures image_conversion_db] -26.0206 1e-4]
} -result {1 1 1 1}

test noise-1.3 {wanted sideband is the larger conversion, either order} -body {
    list [noise::wanted 2.0 0.05] [noise::wanted 0.05 2.0]
} -result {2.0 2.0}

test noise-1.4 {source noise scales with temperature} -body {
    set cold [noise::estimate [file join $cases noise_upper.txt] -40.0]
    expr {[dict get $cold nf_dsb_db] > 10.9}
} -result 1

test noise-2.1 {a missing static state is refused} -body {
    noise::estimate [file join $cases noise_fifteen.txt] 27.0
} -returnCodes error -match glob -result {*15 static states, 16 expected*}

test noise-2.2 {a garbled state line is refused} -body {
    noise::estimate [file join $cases noise_garbled.txt] 27.0
} -returnCodes error -match glob -result {*unparsed line*}

test noise-2.3 {a missing record is refused} -body {
    noise::estimate [file join $cases no_such_noise.txt] 27.0
} -returnCodes error -match glob -result {*no such file*}

test noise-3.1 {each group's share with the source's, from the per-device summary} -body {
    set shares [noise::shares [file join $cases noise_shares] 27.0]
    set total 0.0
    dict for {name value} $shares {
        set total [expr {$total + $value}]
    }
    list [near [dict get $shares share_source_pct] 10.0 1e-6] \
        [near [dict get $shares share_input_pairs_pct] 45.0 1e-6] \
        [near [dict get $shares share_rin_pct] 27.0 1e-6] \
        [near [dict get $shares share_combiner_pct] 18.0 1e-6] \
        [near [dict get $shares share_rf_pct] 0.0 1e-9] \
        [near $total 100.0 1e-6]
} -result {1 1 1 1 1 1}

test noise-3.2 {a device's own total is not counted beside its generators} -body {
    set contributions [noise::read_contributions [file join $cases noise_shares contributions_0]]
    lsort [dict keys [noise::generators $contributions]]
} -result {xdut.xampi.xminp.msky130_fd_pr__pfet_01v8_lvt.1overf xdut.xampi.xminp.msky130_fd_pr__pfet_01v8_lvt.id xdut.xcombiner.xr10.rbody_thermal xdut.xfbi.xrinp.rbody_thermal}

test noise-3.3 {the first matching group takes a path} -body {
    list [noise::group_of xdut.xampq.xmloadn.msky130_fd_pr__nfet_01v8.id] \
        [noise::group_of xdut.xampq.xmtail.msky130_fd_pr__pfet_01v8.id] \
        [noise::group_of xdut.xcore.x101.x0.rbody_thermal] \
        [noise::group_of xdut.xret3.xmon.msky130_fd_pr__nfet_01v8.id]
} -result {input_pairs cmfb_bias switches other}

test noise-3.4 {a garbled value is refused} -body {
    noise::shares [file join $cases noise_shares_garbled] 27.0
} -returnCodes error -match glob -result {*unparsed line*}

test noise-3.5 {generators that miss the total noise are refused} -body {
    noise::shares [file join $cases noise_shares_short] 27.0
} -returnCodes error -match glob -result {state 5: the generators sum to*}

test noise-3.6 {a missing state summary is refused} -body {
    noise::shares [file join $cases noise_shares_missing] 27.0
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
