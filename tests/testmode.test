package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas testmode.tcl]

# synthetic run folders: states of 2 us from 1.125 us, each read over its second microsecond,
# with half the state's amplitude in the first microsecond so that a shifted window shows
proc writeRun {directory amplitudes gains {stop 17.2e-6} {vbiasShift 0.0}} {
    file mkdir $directory
    set pi [expr {acos(-1.0)}]

    set channel [open [file join $directory testmode.txt] w]
    puts $channel " time v(test)"
    for {set n 0} {$n * 10e-9 <= $stop + 1e-12} {incr n} {
        set t [expr {$n * 10e-9}]
        set amplitude 0.0
        set state [expr {int(floor(($t - 1.125e-6) / 2e-6 + 1e-9))}]
        if {$state >= 0 && $state < 8} {
            set amplitude [lindex $amplitudes $state]
            if {$t < 1.125e-6 + 2e-6 * $state + 1e-6 - 1e-12} {
                set amplitude [expr {0.5 * $amplitude}]
            }
        }
        puts $channel [format " %.12e %.12e" $t [expr {0.6 + $amplitude * cos(2.0 * $pi * 1e6 * $t + 0.3)}]]
    }
    close $channel

    set channel [open [file join $directory testmode_windows.txt] w]
    puts $channel "* state start_s"
    for {set state 0} {$state < 8} {incr state} {
        puts $channel "$state [format %.9e [expr {1.125e-6 + 2e-6 * $state + 1e-6}]]"
    }
    close $channel

    # the unused path reads near zero, as the off path does in the .ac
    set channel [open [file join $directory testmode_reference.txt] w]
    puts $channel "* state ifi_gain ifq_gain vbias_v"
    for {set state 0} {$state < 8} {incr state} {
        set vbias [expr {1.13 + ($state == 5 ? $vbiasShift : 1e-5 * $state)}]
        if {$state % 2} {
            puts $channel "$state 1e-7 [lindex $gains $state] $vbias"
        } else {
            puts $channel "$state [lindex $gains $state] 1e-7 $vbias"
        }
    }
    close $channel

    set channel [open [file join $directory testmode_vbias.txt] w]
    puts $channel "vbias 1.13"
    close $channel
}

proc figure {figures name} {
    return [dict get $figures $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set scratch [makeDirectory testmode_cases]

# I readings 0.09, 0.11, 0.10, 0.10 (mean 0.1) and Q 0.105: 20 log10(1.05) = 0.423785 dB
# reference I 4.0 and Q 4.16: 20 log10(1.04) = 0.340667 dB, so the agreement is 0.083118 dB
set readingsQHigh {0.09 0.105 0.11 0.105 0.10 0.105 0.10 0.105}
set gainsQHigh {4.0 4.16 4.0 4.16 4.0 4.16 4.0 4.16}
set readingsQLow {0.105 0.09 0.105 0.11 0.105 0.10 0.105 0.10}
set gainsQLow {4.16 4.0 4.16 4.0 4.16 4.0 4.16 4.0}

test testmode-1.1 {Q path high at the pin and in the reference} -body {
    writeRun [file join $scratch high] $readingsQHigh $gainsQHigh
    set figures [testmode::measure [file join $scratch high]]
    list [near [figure $figures test_mismatch_db] 0.423785 1e-4] \
        [near [figure $figures reference_mismatch_db] 0.340667 1e-4] \
        [near [figure $figures agreement_db] 0.083118 1e-4] \
        [near [figure $figures state2_test_v] 0.11 1e-6]
} -result {1 1 1 1}

test testmode-1.2 {Q path low reverses both mismatches, agreement unchanged} -body {
    writeRun [file join $scratch low] $readingsQLow $gainsQLow
    set figures [testmode::measure [file join $scratch low]]
    list [near [figure $figures test_mismatch_db] -0.423785 1e-4] \
        [near [figure $figures reference_mismatch_db] -0.340667 1e-4] \
        [near [figure $figures agreement_db] 0.083118 1e-4]
} -result {1 1 1}

test testmode-1.3 {reference of each state is read from its own path} -body {
    writeRun [file join $scratch paths] $readingsQHigh $gainsQHigh
    set figures [testmode::measure [file join $scratch paths]]
    list [figure $figures state0_reference_gain] [figure $figures state1_reference_gain]
} -result {4.0 4.16}

test testmode-1.4 {VBIAS of every .ac within 0.1 mV of the transient is reported} -body {
    writeRun [file join $scratch vbias] $readingsQHigh $gainsQHigh
    set figures [testmode::measure [file join $scratch vbias]]
    list [figure $figures vbias_tran_v] [near [figure $figures vbias_deviation_uv] 70.0 1e-6]
} -result {1.13 1}

test testmode-1.5 {VBIAS of one .ac 0.2 mV from the transient fails} -body {
    writeRun [file join $scratch vbias_moved] $readingsQHigh $gainsQHigh 17.2e-6 2e-4
    testmode::measure [file join $scratch vbias_moved]
} -returnCodes error -match glob -result {*VBIAS is 1.130* V in the .ac of state 5 and 1.13 V*}

test testmode-2.6 {missing transient VBIAS fails} -body {
    writeRun [file join $scratch novbias] $readingsQHigh $gainsQHigh
    file delete [file join $scratch novbias testmode_vbias.txt]
    testmode::measure [file join $scratch novbias]
} -returnCodes error -match glob -result {*testmode_vbias.txt*}

test testmode-2.1 {missing reference file fails} -body {
    writeRun [file join $scratch noreference] $readingsQHigh $gainsQHigh
    file delete [file join $scratch noreference testmode_reference.txt]
    testmode::measure [file join $scratch noreference]
} -returnCodes error -match glob -result {*testmode_reference.txt*}

test testmode-2.2 {missing state window fails} -body {
    writeRun [file join $scratch nowindow] $readingsQHigh $gainsQHigh
    set path [file join $scratch nowindow testmode_windows.txt]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-1]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    testmode::measure [file join $scratch nowindow]
} -returnCodes error -result "[file join $scratch nowindow testmode_windows.txt]: state 7 missing"

test testmode-2.3 {garbled reference field fails} -body {
    writeRun [file join $scratch garbled] $readingsQHigh $gainsQHigh
    set channel [open [file join $scratch garbled testmode_reference.txt] a]
    puts $channel "3 nan(x) 4.16 1.13"
    close $channel
    testmode::measure [file join $scratch garbled]
} -returnCodes error -match glob -result {*unparsed field*}

test testmode-2.4 {record ending inside the last window fails} -body {
    writeRun [file join $scratch short] $readingsQHigh $gainsQHigh 16.6e-6
    testmode::measure [file join $scratch short]
} -returnCodes error -match glob -result {*not inside the record*}

test testmode-2.5 {a dead path fails instead of giving a mismatch} -body {
    writeRun [file join $scratch dead] $readingsQHigh {4.0 0 4.0 4.16 4.0 4.16 4.0 4.16}
    testmode::measure [file join $scratch dead]
} -returnCodes error -result {state 1 reads 0}

test testmode-2.7 {readings below the 1 mV floor fail, as from a register loaded short} -body {
    writeRun [file join $scratch floor] {3e-4 2e-4 3e-4 2e-4 3e-4 2e-4 3e-4 2e-4} $gainsQHigh
    testmode::measure [file join $scratch floor]
} -returnCodes error -match glob -result {state 0 reads 0.000* V at TEST, below the 0.001 V floor}

test testmode-2.8 {one reading below the floor fails though the others pass} -body {
    writeRun [file join $scratch floor_one] {0.09 0.105 0.11 0.105 0.10 0.0008 0.10 0.105} $gainsQHigh
    testmode::measure [file join $scratch floor_one]
} -returnCodes error -match glob -result {state 5 reads 0.000* V at TEST*}

test testmode-2.9 {readings of 2 mV are above the floor} -body {
    writeRun [file join $scratch above_floor] {0.002 0.0021 0.002 0.0021 0.002 0.0021 0.002 0.0021} $gainsQHigh
    set figures [testmode::measure [file join $scratch above_floor]]
    near [figure $figures test_mismatch_db] [expr {20.0 * log10(1.05)}] 1e-3
} -result 1

proc writeRtl {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

test testmode-3.1 {register width read from the sequencer's declaration} -body {
    set path [file join $scratch width.sv]
    writeRtl $path "module m;\n    localparam integer width = 20;\n    logic \[width - 1:0\] shift;\nendmodule"
    testmode::register_width $path
} -result 20

test testmode-3.2 {sequencer without a width declaration fails} -body {
    set path [file join $scratch nowidth.sv]
    writeRtl $path "module m;\n    logic \[19:0\] shift;\nendmodule"
    testmode::register_width $path
} -returnCodes error -match glob -result {*no single localparam width}

test testmode-3.3 {missing sequencer fails} -body {
    testmode::register_width [file join $scratch missing.sv]
} -returnCodes error -match glob -result {*missing.sv*}

cleanupTests
