source [file join [file dirname [file normalize [info script]]] noise.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

post::main noise_post {SIGNOFF_DIR SIGNOFF_TEMP} {
    concat [noise::estimate [file join $env(SIGNOFF_DIR) noise.txt] $env(SIGNOFF_TEMP)] \
        [noise::shares $env(SIGNOFF_DIR) $env(SIGNOFF_TEMP)]
}
