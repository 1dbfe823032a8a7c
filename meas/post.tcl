package require Tcl 8.6

namespace eval post {}

# figures print only when every one is in hand, so a failed step leaves no figure behind
proc post::main {name variables body {format %.4f}} {
    if {[catch {
        foreach variable $variables {
            if {![info exists ::env($variable)]} {
                error "$variable is not set"
            }
        }
        set figures [uplevel #0 $body]
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
    foreach {figure value} $figures {
        puts [format "%s = $format" $figure $value]
    }
}

package provide post 1.0
