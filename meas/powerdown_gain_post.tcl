source [file join [file dirname [file normalize [info script]]] irr.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

# conversion gain in windows of four IF cycles from the first whole window after 300 ns, against
# the last window; each window's gain prints with its start after the EN edge
proc measure {directory} {
    set duration 250e-9
    set edge [dict get [irr::read_values [file join $directory edge.txt] edge] edge]
    set record [irr::read_record [file join $directory gain.txt]]
    set gains {}
    for {set t0 [dict get $record start]} {$t0 + $duration <= [dict get $record stop] + 1e-12} \
            {set t0 [expr {$t0 + $duration}]} {
        set output [irr::fit_tone $record [irr::difference $record ifp ifn] 16e6 $t0 $duration]
        set input [irr::fit_tone $record [irr::difference $record rfp rfn] 2.456e9 $t0 $duration]
        if {!([dict get $input amplitude] > 0) || !([dict get $output amplitude] > 0)} {
            error "zero amplitude in the window at $t0"
        }
        lappend gains $t0 [expr {20.0 * log10([dict get $output amplitude] / [dict get $input amplitude])}]
    }
    set final [lindex $gains end]
    set figures [list final_gain_db $final]
    foreach {t0 gain} $gains {
        set start [expr {round(1e9 * ($t0 - $edge))}]
        lappend figures gain_error_${start}ns_db [expr {$gain - $final}]
    }
    return $figures
}

post::main powerdown_gain_post SIGNOFF_DIR {measure $env(SIGNOFF_DIR)}
