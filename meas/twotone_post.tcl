source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

# the level and tones of benches/twotone.sp
set toneDbm -20.0
set rfTones {2.455e9 2.457e9}

# third-order products beside the RF tones at the balun's output
proc rf_im3 {path} {
    lassign $::rfTones low high
    set record [irr::read_record $path]
    set tones {}
    foreach frequency $::rfTones {
        lappend tones [model::positive "RF tone at $frequency Hz" [dict get [model::fit $record rfp rfn \
            $frequency $model::twoToneStart $model::twoToneDuration] amplitude]]
    }
    set thirds {}
    foreach frequency [list [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]] {
        lappend thirds [model::positive "RF product at $frequency Hz" [dict get [model::fit $record rfp rfn \
            $frequency $model::twoToneStart $model::twoToneDuration] amplitude]]
    }
    return [expr {20.0 * log10([tcl::mathfunc::max {*}$thirds] / [tcl::mathfunc::min {*}$tones])}]
}

# products at the IF output, and where they arise
proc measure {path} {
    set figures [model::iip3 $path $::toneDbm]
    foreach {name plus minus} {amplifier ifip ifin mixer mip min} {
        lappend figures ${name}_im3_dbc [dict get [model::iip3 $path $::toneDbm $plus $minus] im3_dbc]
    }
    lappend figures rf_im3_dbc [rf_im3 $path]
    return $figures
}

post::main twotone_post SIGNOFF_DIR {measure [file join $env(SIGNOFF_DIR) twotone.txt]}
