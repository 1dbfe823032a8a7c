source [file join [file dirname [file normalize [info script]]] irr.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

# time from EN rising again until both output common modes stay within 20 mV of VCM
proc measure {directory} {
    set edge [dict get [irr::read_values [file join $directory edge.txt] edge] edge]
    set record [irr::read_record [file join $directory pulse.txt]]
    set time [irr::column $record time]
    set vcm [irr::column $record vcm]
    set figures {}
    foreach {name plus minus} {i ifip ifin q ifqp ifqn} {
        set settled $edge
        set largest 0.0
        foreach t $time v $vcm a [irr::column $record $plus] b [irr::column $record $minus] {
            if {$t < $edge} continue
            set distance [expr {0.5 * ($a + $b) - $v}]
            set largest [expr {max($largest, abs($distance))}]
            if {abs($distance) > 20e-3} {
                set settled [expr {$t + [dict get $record step]}]
            }
        }
        if {$settled >= [lindex $time end]} {
            error "the $name output common mode is not within 20 mV of VCM at the end"
        }
        lappend figures return_${name}_us [expr {1e6 * ($settled - $edge)}] \
            largest_${name}_mv [expr {1e3 * $largest}] \
            end_${name}_mv [expr {1e3 * (0.5 * ([lindex [irr::column $record $plus] end] + [lindex [irr::column $record $minus] end]) - [lindex $vcm end])}]
    }
    return $figures
}

post::main powerdown_pulse_post SIGNOFF_DIR {measure $env(SIGNOFF_DIR)}
