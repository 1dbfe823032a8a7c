package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settling.tcl]
set pi [expr {acos(-1.0)}]

# IF tone of 1 mV until the edge at 100 ns, then 8 mV until the step, then 10 mV; the glitch
# drops it to 5 mV from 600 to 630 ns
proc record {step glitch} {
    set times {}
    set values {}
    for {set k 0} {$k < 100000} {incr k} {
        set t [expr {$k * 10e-12}]
        if {$t < 100e-9} {
            set amplitude 1e-3
        } elseif {$glitch && $t >= 600e-9 && $t < 630e-9} {
            set amplitude 5e-3
        } elseif {$t < $step} {
            set amplitude 8e-3
        } else {
            set amplitude 10e-3
        }
        lappend times $t
        lappend values [expr {$amplitude * cos(2.0 * $::pi * 16e6 * $t + 0.3)}]
    }
    return [list [dict create path synthetic step 10e-12 start 0.0 stop [lindex $times end] \
        names {time} columns [dict create time $times]] $values]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test settling-1.1 {amplitude of a steady tone in one-cycle windows} -body {
    lassign [record 0.0 0] data values
    set windows [settling::amplitudes $data $values 16e6 62.5e-9 5e-9]
    list [near [lindex $windows end] 10e-3 1e-9] [near [lindex $windows 0] 62.5e-9 1e-15]
} -result {1 1}

# a window ending at T holds (T - 400 ns) / 62.5 ns of the 10 mV part, and reaches 0.1 dB
# below 10 mV (9.886 mV) when that share passes about 0.94, so near 459 ns; the windows end
# at 62.5 ns plus multiples of 5 ns, so the first within the band ends at 462.5 ns
test settling-2.1 {a step at 400 ns settles in the window ending 462.5 ns, 362.5 ns after the edge} -body {
    lassign [record 400e-9 0] data values
    set windows [settling::amplitudes $data $values 16e6 62.5e-9 5e-9]
    near [settling::time $windows 100e-9 0.1 250e-9] 362.5e-9 0.1e-9
} -result 1

test settling-2.2 {a later glitch out of the band sets the time, not the first entry} -body {
    lassign [record 400e-9 1] data values
    set windows [settling::amplitudes $data $values 16e6 62.5e-9 5e-9]
    expr {[settling::time $windows 100e-9 0.1 250e-9] > 570e-9}
} -result 1

test settling-3.1 {a record that settles too late to show it fails} -body {
    lassign [record 900e-9 0] data values
    set windows [settling::amplitudes $data $values 16e6 62.5e-9 5e-9]
    settling::time $windows 100e-9 0.1 250e-9
} -returnCodes error -match glob -result {*not settled*}

test settling-3.2 {a window of fractional cycles is refused} -body {
    lassign [record 400e-9 0] data values
    settling::amplitudes $data $values 16e6 60e-9 5e-9
} -returnCodes error -match glob -result {*not a whole number*}

test settling-3.3 {a run folder without its window file fails with no figure} -setup {
    set directory [makeDirectory settling_missing]
} -body {
    set status [catch {exec env SIGNOFF_DIR=$directory [info nameofexecutable] \
        [file join $root meas settling.tcl] 2>@1} output]
    list $status [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory settling_missing
} -result {1 0}

test settling-3.4 {a garbled edge line fails} -setup {
    set directory [makeDirectory settling_garbled]
    makeFile "edge soon\n" window.txt $directory
} -body {
    settling::measure $directory
} -cleanup {
    removeDirectory settling_garbled
} -returnCodes error -match glob -result {*unparsed line*}

cleanupTests
