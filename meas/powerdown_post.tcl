source [file join [file dirname [file normalize [info script]]] powerdown.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

post::main powerdown_post SIGNOFF_DIR {powerdown::measure $env(SIGNOFF_DIR)}
