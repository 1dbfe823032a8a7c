source [file join [file dirname [file normalize [info script]]] idle.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

post::main idle_post SIGNOFF_DIR {idle::measure $env(SIGNOFF_DIR)}
