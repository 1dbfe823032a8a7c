source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

# the level and tones of benches/twotone.sp
set toneDbm -20.0
set rfTones {2.455e9 2.457e9}

# products at the IF output, and where they arise
proc measure {path} {
    set figures [model::iip3 $path $::toneDbm]
    foreach {name plus minus} {amplifier ifip ifin mixer mip min} {
        lappend figures ${name}_im3_dbc [dict get [model::iip3 $path $::toneDbm $plus $minus] im3_dbc]
    }
    # beside the RF tones at the balun's output
    lappend figures rf_im3_dbc [dict get [model::iip3 $path $::toneDbm rfp rfn $::rfTones] im3_dbc]
    return $figures
}

post::main twotone_post SIGNOFF_DIR {measure [file join $env(SIGNOFF_DIR) twotone.txt]}
