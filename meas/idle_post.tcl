source [file join [file dirname [file normalize [info script]]] idle.tcl]

# print only when every figure is in hand
if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [idle::measure $env(SIGNOFF_DIR)]
} message]} {
    puts stderr "idle_post: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
