package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] irr.tcl]

namespace eval idle {
    variable oscillator 1.22e9
    variable intermediate 16e6
    variable duration 250e-9
    variable sourceResistance 50.0
    variable availableLoDbm 10.0
    variable powerDrift 0.01
    variable vbiasDrift 1e-3
}

# mean over the window, taken as the constant term of a fit over whole IF cycles
proc idle::mean {record values t0} {
    variable intermediate
    variable duration
    return [dict get [irr::fit_tone $record $values $intermediate $t0 $duration] offset]
}

proc idle::leakage_db {record t0 harmonic} {
    variable oscillator
    variable duration
    variable sourceResistance
    variable availableLoDbm
    set fit [irr::fit_tone $record [irr::column $record rfin] [expr {$harmonic * $oscillator}] $t0 $duration]
    set power [expr {[dict get $fit amplitude] ** 2 / (2.0 * $sourceResistance)}]
    if {!($power > 0)} {
        error "no LO tone at harmonic $harmonic in the RF port record"
    }
    return [expr {$availableLoDbm - 10.0 * log10($power / 1e-3)}]
}

# change of the mean from the first half of the window to the second
proc idle::drift {record values t0} {
    variable intermediate
    variable duration
    set half [expr {$duration / 2.0}]
    set first [dict get [irr::fit_tone $record $values $intermediate $t0 $half] offset]
    set second [dict get [irr::fit_tone $record $values $intermediate [expr {$t0 + $half}] $half] offset]
    return [expr {$second - $first}]
}

# a window taken while the bias still moves gives no figure
proc idle::check_settled {record t0} {
    variable powerDrift
    variable vbiasDrift
    set power [irr::column $record power]
    set mean [mean $record $power $t0]
    set powerChange [expr {[drift $record $power $t0] / $mean}]
    if {abs($powerChange) > $powerDrift} {
        error [format "supply power moves by %.2f%% across the window, not settled" [expr {100.0 * $powerChange}]]
    }
    set vbiasChange [drift $record [irr::column $record vbias] $t0]
    if {abs($vbiasChange) > $vbiasDrift} {
        error [format "VBIAS moves by %.2f mV across the window, not settled" [expr {1e3 * $vbiasChange}]]
    }
    return [list power_drift_pct [expr {100.0 * $powerChange}] vbias_drift_mv [expr {1e3 * $vbiasChange}]]
}

# the worse leakage is the one least far below the available LO power
proc idle::worst_leakage {first second} {
    return [expr {min($first, $second)}]
}

proc idle::worst_distance {first second} {
    return [expr {max(abs($first), abs($second))}]
}

proc idle::measure {directory} {
    set t0 [dict get [irr::read_values [file join $directory window.txt] start] start]
    set record [irr::read_record [file join $directory idle.txt]]
    set settling [check_settled $record $t0]

    set offset [mean $record [irr::difference $record ifp ifn] $t0]
    set vcm [mean $record [irr::column $record vcm] $t0]
    set third [expr {[mean $record [irr::column $record supply] $t0] / 3.0}]
    set distances {}
    foreach {plus minus} {ifip ifin ifqp ifqn} {
        set common {}
        foreach a [irr::column $record $plus] b [irr::column $record $minus] {
            lappend common [expr {0.5 * ($a + $b)}]
        }
        lappend distances [expr {[mean $record $common $t0] - $vcm}]
    }
    set fundamental [leakage_db $record $t0 1]
    set second [leakage_db $record $t0 2]

    return [list \
        offset_mv [expr {1e3 * abs($offset)}] \
        lo_leakage_db [worst_leakage $fundamental $second] \
        lo_leakage_flo_db $fundamental \
        lo_leakage_2flo_db $second \
        power_mw [expr {1e3 * [mean $record [irr::column $record power] $t0]}] \
        startup_mv [expr {1e3 * [worst_distance {*}$distances]}] \
        cm_i_mv [expr {1e3 * [lindex $distances 0]}] \
        cm_q_mv [expr {1e3 * [lindex $distances 1]}] \
        vcm_v $vcm \
        vcm_error_pct [expr {100.0 * ($vcm - $third) / $third}] \
        vbias_v [mean $record [irr::column $record vbias] $t0] \
        {*}$settling]
}

package provide idle 1.0
