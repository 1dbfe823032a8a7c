source [file join [file dirname [file normalize [info script]]] noise.tcl]

# print only when every figure is in hand
if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set figures [noise::estimate [file join $env(SIGNOFF_DIR) noise.txt] $env(SIGNOFF_TEMP)]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
