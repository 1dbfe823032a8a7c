source [file join [file dirname [file normalize [info script]]] irr.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

set intermediate 16e6
set oscillator 1.22e9
set start 200e-9
set duration 250e-9

proc measure {path} {
    set record [irr::read_record $path]
    set fitI [irr::fit_tone $record [irr::difference $record mip min] $::intermediate $::start $::duration]
    set fitQ [irr::fit_tone $record [irr::difference $record mqp mqn] $::intermediate $::start $::duration]
    set iq [irr::expression [dict get $fitI amplitude] [dict get $fitI phase_deg] \
        [dict get $fitQ amplitude] [dict get $fitQ phase_deg]]
    set figures [list irr_db [dict get $iq irr_db] mismatch_db [dict get $iq mismatch_db] \
        phase_error_deg [dict get $iq phase_error_deg] if_i_amplitude_v [dict get $fitI amplitude]]

    # gate k lags gate 0 by 45k degrees at the LO
    set spread 0.0
    set smallest {}
    for {set k 0} {$k < 8} {incr k} {
        set fit [irr::fit_tone $record [irr::column $record g$k] $::oscillator $::start $::duration]
        if {$k == 0} {
            set reference [dict get $fit phase_deg]
        }
        set deviation [expr {abs([irr::wrap_deg [expr {[dict get $fit phase_deg] - $reference + 45.0 * $k}]])}]
        set spread [expr {max($spread, $deviation)}]
        lappend figures gate${k}_amplitude_v [dict get $fit amplitude]
        lappend smallest [dict get $fit amplitude]
    }
    lappend figures phase_spread_deg $spread gate_amplitude_v [tcl::mathfunc::min {*}$smallest]
    return $figures
}

post::main core_post SIGNOFF_DIR {measure [file join $env(SIGNOFF_DIR) core.txt]}
