source [file join [file dirname [file normalize [info script]]] irr.tcl]

namespace eval model {
    variable intermediate 16e6
    variable wantedRf 2.456e9
    variable duration 250e-9
    variable coreStart 200e-9
    # open-circuit amplitude of the core bench's RF source
    variable coreSource 0.02
    variable sweepStep 375e-9
    variable sweepSettle 125e-9
    variable sweepLevels 11
    variable twoTones {15e6 17e6}
    variable twoToneStart 200e-9
    variable twoToneDuration 1e-6
    variable pi [expr {acos(-1.0)}]
    # fundamental of vsat tanh(x / vsat) driven by a sine, at 1 dB compression, over vsat
    variable tanhOp1db 0.6352
}

proc model::fit {record plus minus frequency t0 duration} {
    if {$minus eq ""} {
        set values [irr::column $record $plus]
    } else {
        set values [irr::difference $record $plus $minus]
    }
    return [irr::fit_tone $record $values $frequency $t0 $duration]
}

proc model::positive {name value} {
    if {!($value > 0)} {
        error "$name is $value, a positive figure expected"
    }
    return $value
}

# mixer gains, Q against I, and the IF operating point, from the core bench's record
proc model::core_parameters {path} {
    variable intermediate
    variable wantedRf
    variable duration
    variable coreStart
    variable coreSource
    set record [irr::read_record $path]
    set rf [positive "RF amplitude" [dict get [fit $record rfp rfn $wantedRf $coreStart $duration] amplitude]]
    set fitI [fit $record mip min $intermediate $coreStart $duration]
    set fitQ [fit $record mqp mqn $intermediate $coreStart $duration]
    set output [fit $record ifp ifn $intermediate $coreStart $duration]
    set common {}
    foreach p [irr::column $record ifp] n [irr::column $record ifn] {
        lappend common [expr {($p + $n) / 2.0}]
    }
    set cm [irr::fit_tone $record $common $intermediate $coreStart $duration]
    set vbias [fit $record vbias "" $intermediate $coreStart $duration]
    return [list \
        core_i_gain [expr {[positive "I amplitude" [dict get $fitI amplitude]] / $rf}] \
        core_q_gain [expr {[positive "Q amplitude" [dict get $fitQ amplitude]] / $rf}] \
        core_q_phase_deg [irr::wrap_deg [expr {[dict get $fitQ phase_deg] - [dict get $fitI phase_deg]}]] \
        core_offset_v [dict get $output offset] \
        core_output_cm_v [dict get $cm offset] \
        core_vbias_v [dict get $vbias offset] \
        core_rf_per_source [expr {$rf / $coreSource}]]
}

# output amplitude where the gain has fallen 1 dB below the first level, interpolated in dB
proc model::compression_point {inputs outputs} {
    set small [expr {[lindex $outputs 0] / [lindex $inputs 0]}]
    set previous {}
    foreach in $inputs out $outputs {
        set drop [expr {20.0 * log10(($out / $in) / $small)}]
        set level [expr {20.0 * log10($out)}]
        if {$drop <= -1.0} {
            if {$previous eq ""} {
                error "the first level is already compressed"
            }
            lassign $previous dropBefore levelBefore
            set fraction [expr {(-1.0 - $dropBefore) / ($drop - $dropBefore)}]
            return [expr {10.0 ** (($levelBefore + $fraction * ($level - $levelBefore)) / 20.0)}]
        }
        set previous [list $drop $level]
    }
    error "no 1 dB compression up to [format %.3g [lindex $outputs end]] V"
}

# the level sweep holds eleven 375 ns steps, each read over its last 250 ns
proc model::compression {path} {
    variable intermediate
    variable duration
    variable sweepStep
    variable sweepSettle
    variable sweepLevels
    set record [irr::read_record $path]
    set figures {}
    foreach path {i q} {
        set inputs {}
        set outputs {}
        for {set n 0} {$n < $sweepLevels} {incr n} {
            set t0 [expr {$n * $sweepStep + $sweepSettle}]
            lappend inputs [positive "$path input" \
                [dict get [fit $record m${path}p m${path}n $intermediate $t0 $duration] amplitude]]
            lappend outputs [positive "$path output" \
                [dict get [fit $record if${path}p if${path}n $intermediate $t0 $duration] amplitude]]
        }
        lappend figures ifamp_${path}_op1db_v [compression_point $inputs $outputs]
    }
    return $figures
}

# drive u at which the fundamental of tanh(u sin) over u has fallen to ratio
proc model::tanh_drive {ratio} {
    variable pi
    if {!($ratio > 0.5 && $ratio < 1.0)} {
        error "a gain ratio of $ratio is outside the tanh fit (0.5 to 1)"
    }
    set low 1e-6
    set high 5.0
    for {set step 0} {$step < 60} {incr step} {
        set u [expr {($low + $high) / 2.0}]
        set sum 0.0
        for {set k 0} {$k < 256} {incr k} {
            set s [expr {sin(2.0 * $pi * ($k + 0.5) / 256)}]
            set sum [expr {$sum + tanh($u * $s) * $s}]
        }
        if {2.0 * $sum / 256 / $u > $ratio} {
            set low $u
        } else {
            set high $u
        }
    }
    return $u
}

# mixer output at 1 dB compression for a tanh that loses as much gain at the high level
proc model::core_compression {low high linearOutput} {
    variable tanhOp1db
    set u [tanh_drive [expr {double($high) / $low}]]
    return [expr {$tanhOp1db * $linearOutput / $u}]
}

# one `define line, which model_tb.sv passes to the model's parameter list
proc model::write_parameters {path parameters} {
    set names {
        core_i_gain core_q_gain core_q_phase_deg core_i_op1db_v core_q_op1db_v
        core_offset_v core_output_cm_v core_vbias_v ifamp_i_gain_re ifamp_i_gain_im ifamp_q_gain_re ifamp_q_gain_im ifamp_i_op1db_v ifamp_q_op1db_v
        combiner_wanted_re combiner_wanted_im combiner_unwanted_re combiner_unwanted_im
    }
    set items {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no model parameter $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "model parameter $name is \"$value\""
        }
        lappend items ".$name\([format %.9g $value]\)"
    }
    set channel [open $path w]
    puts $channel "`define MODEL_PARAMETERS [join $items {, }]"
    close $channel
}

# wanted window 200 to 450 ns and image window 550 to 800 ns, as in the chain bench
proc model::irr {path} {
    variable intermediate
    variable duration
    set record [irr::read_record $path]
    set wanted [positive "wanted output" [dict get [fit $record ifp ifn $intermediate 200e-9 $duration] amplitude]]
    set image [positive "image output" [dict get [fit $record ifp ifn $intermediate 550e-9 $duration] amplitude]]
    set fitI [fit $record ifi "" $intermediate 200e-9 $duration]
    set fitQ [fit $record ifq "" $intermediate 200e-9 $duration]
    set iq [irr::expression [dict get $fitI amplitude] [dict get $fitI phase_deg] \
        [dict get $fitQ amplitude] [dict get $fitQ phase_deg]]
    return [list irr_db [expr {20.0 * log10($wanted / $image)}] irr_iq_db [dict get $iq irr_db]]
}

# IIP3 from the weaker of the two tones against the stronger third-order product
proc model::iip3 {path toneDbm {plus ifp} {minus ifn}} {
    variable twoTones
    variable twoToneStart
    variable twoToneDuration
    set record [irr::read_record $path]
    lassign $twoTones low high
    set products [list [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]]
    set tones {}
    foreach frequency $twoTones {
        lappend tones [positive "tone at $frequency Hz" \
            [dict get [fit $record $plus $minus $frequency $twoToneStart $twoToneDuration] amplitude]]
    }
    set thirds {}
    foreach frequency $products {
        lappend thirds [positive "product at $frequency Hz" \
            [dict get [fit $record $plus $minus $frequency $twoToneStart $twoToneDuration] amplitude]]
    }
    set tone [tcl::mathfunc::min {*}$tones]
    set third [tcl::mathfunc::max {*}$thirds]
    set im3 [expr {20.0 * log10($third / $tone)}]
    return [list iip3_dbm [expr {$toneDbm - $im3 / 2.0}] im3_dbc $im3 \
        twotone_output_v $tone]
}

package provide model 1.0
