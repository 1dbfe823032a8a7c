source [file join [file dirname [file normalize [info script]]] irr.tcl]

namespace eval testmode {
    variable tone 1e6
    variable duration 1e-6
    variable states 8
    variable vbiasTolerance 1e-4
    variable readingFloor 1e-3
}

# the serial word's length, from the sequencer's own declaration
proc testmode::register_width {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set widths [regexp -all -inline -line {^\s*localparam\s+integer\s+width\s*=\s*(\d+)\s*;} $text]
    if {[llength $widths] != 2} {
        error "$path: no single localparam width"
    }
    return [lindex $widths 1]
}

# rows of numbers keyed by state, one row for each of the eight states
proc testmode::read_table {path width} {
    variable states
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set table [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: [llength $fields] fields in \"$line\", $width expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: unparsed field \"$field\""
            }
        }
        set state [lindex $fields 0]
        if {![string is integer -strict $state] || $state < 0 || $state >= $states} {
            error "$path: no state $state"
        }
        if {[dict exists $table $state]} {
            error "$path: state $state given twice"
        }
        dict set table $state [lrange $fields 1 end]
    }
    for {set state 0} {$state < $states} {incr state} {
        if {![dict exists $table $state]} {
            error "$path: state $state missing"
        }
    }
    return $table
}

proc testmode::mismatch_db {amplitudes} {
    set sumI 0.0
    set sumQ 0.0
    dict for {state amplitude} $amplitudes {
        if {!($amplitude > 0)} {
            error "state $state reads $amplitude"
        }
        if {$state % 2} {
            set sumQ [expr {$sumQ + $amplitude}]
        } else {
            set sumI [expr {$sumI + $amplitude}]
        }
    }
    return [expr {20.0 * log10($sumQ / $sumI)}]
}

# even states drive the I path and odd states the Q path
proc testmode::measure {directory} {
    variable tone
    variable duration
    set windows [read_table [file join $directory testmode_windows.txt] 2]
    set references [read_table [file join $directory testmode_reference.txt] 4]
    # the transient and the .ac reference run in two ngspice processes, so VBIAS shows that they hold one sample
    set vbias [dict get [irr::read_values [file join $directory testmode_vbias.txt] vbias] vbias]
    set record [irr::read_record [file join $directory testmode.txt]]
    set test [irr::column $record test]

    # A register loaded short leaves TEST_EN clear, and noise at the pin could still agree.
    variable readingFloor
    set readings [dict create]
    set expected [dict create]
    set figures {}
    dict for {state start} $windows {
        set fit [irr::fit_tone $record $test $tone [lindex $start 0] $duration]
        if {!([dict get $fit amplitude] >= $readingFloor)} {
            error [format "state %d reads %.3g V at TEST, below the %.3g V floor" $state [dict get $fit amplitude] \
                $readingFloor]
        }
        dict set readings $state [dict get $fit amplitude]
        dict set expected $state [lindex [dict get $references $state] [expr {$state % 2}]]
        lappend figures state${state}_test_v [dict get $readings $state] \
            state${state}_reference_gain [dict get $expected $state]
    }

    variable vbiasTolerance
    set deviation 0.0
    dict for {state reference} $references {
        set difference [expr {abs([lindex $reference 2] - $vbias)}]
        if {$difference > $vbiasTolerance} {
            error "VBIAS is [lindex $reference 2] V in the .ac of state $state and $vbias V in the transient"
        }
        set deviation [expr {max($deviation, $difference)}]
    }
    lappend figures vbias_tran_v $vbias vbias_deviation_uv [expr {1e6 * $deviation}]

    set testMismatch [mismatch_db $readings]
    set referenceMismatch [mismatch_db $expected]
    lappend figures test_mismatch_db $testMismatch reference_mismatch_db $referenceMismatch \
        agreement_db [expr {abs($testMismatch - $referenceMismatch)}]
    return $figures
}

package provide testmode 1.0
