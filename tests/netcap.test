package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas netcap.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# totals from the case generator: PHk = 42.5 + k fF, Gk = 32.0 + 0.1k fF
test netcap-1.1 {totals sum every capacitor to other nets, suffixes included} -body {
    set figures [netcap::figures [case netcap_rising.spice]]
    list [near [dict get $figures PH0] 42.5 1e-9] [near [dict get $figures PH7] 49.5 1e-9] \
        [near [dict get $figures G0] 32.0 1e-9] [near [dict get $figures G3] 32.3 1e-9]
} -result {1 1 1 1}

test netcap-1.2 {spread is the largest less the smallest, values rising} -body {
    set figures [netcap::figures [case netcap_rising.spice]]
    list [near [dict get $figures PH_spread] 7.0 1e-9] [near [dict get $figures G_spread] 0.7 1e-9]
} -result {1 1}

test netcap-1.3 {spread is the largest less the smallest, values falling} -body {
    set figures [netcap::figures [case netcap_falling.spice]]
    list [near [dict get $figures PH0] 49.5 1e-9] [near [dict get $figures PH7] 42.5 1e-9] \
        [near [dict get $figures PH_spread] 7.0 1e-9] [near [dict get $figures G_spread] 0.7 1e-9]
} -result {1 1 1 1}

test netcap-1.4 {devices and a self capacitance are left out} -body {
    set totals [netcap::read_totals [case netcap_rising.spice]]
    list [dict exists $totals sky130_fd_pr__cap_mim_m3_1] [near [dict get $totals VSS] 262.8 1e-9]
} -result {0 1}

test netcap-2.1 {a garbled value is refused} -body {
    netcap::figures [case netcap_garbled.spice]
} -returnCodes error -match glob -result {*unparsed capacitor line "Cw6 G1 PH1 22.5x"*}

test netcap-2.2 {a capacitor line without its value is refused} -body {
    netcap::figures [case netcap_short.spice]
} -returnCodes error -match glob -result {*unparsed capacitor line*}

test netcap-2.3 {a missing netlist is refused} -body {
    netcap::figures [case netcap_none.spice]
} -returnCodes error -match glob -result {*no such file*}

test netcap-3.1 {the command prints name = value lines} -body {
    set output [exec [info nameofexecutable] [file join $root meas netcap.tcl] [case netcap_rising.spice]]
    list [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {{PH0 = 42.500} {G_spread = 0.700}}

test netcap-3.2 {the command exits non-zero on a garbled netlist} -body {
    list [catch {exec [info nameofexecutable] [file join $root meas netcap.tcl] [case netcap_garbled.spice]} message] \
        [string match {*unparsed capacitor line*} $message]
} -result {1 1}

test netcap-3.3 {the command exits non-zero on a missing netlist} -body {
    list [catch {exec [info nameofexecutable] [file join $root meas netcap.tcl] [case netcap_none.spice]} message] \
        [string match {*no such file*} $message]
} -result {1 1}

cleanupTests
