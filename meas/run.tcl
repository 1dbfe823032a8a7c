package require Tcl 8.6

namespace eval run {}

# A command bench's deck is the bench's body behind signoff's header and netlist. The body's own
# includes of cell netlists are dropped, because the netlist holds every listed cell for this run.
proc run::compose {root body deck {includes {}} {changes {}}} {
    set channel [open [file join $root benches $body] r]
    set text [read $channel]
    close $channel
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "$body holds no \"$from\" to change"
        }
        set text [string map [list $from $to] $text]
    }
    set lines [split $text \n]

    set text [lindex $lines 0]\n
    foreach path [concat [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] $includes] {
        append text ".include $path\n"
    }
    append text ".option num_threads=1\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/build/(xschem|core)/} $line]} continue
        append text [string map [list {$ROOT} $root] $line]\n
    }

    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
}

# A run fails on a non-zero exit, on any ngspice error line, and on a d_cosim instance that found
# no image, which ngspice reports without an error and runs on with its outputs held low.
proc run::simulate {deck log} {
    set status [catch {exec ngspice -b $deck >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b} $line] || [string match -nocase "*simulation interrupted*" $line]
                || [string match -nocase "*unable to open input file*" $line]
                || [string match -nocase "*mismatched xspice/co-simulator*" $line]} {
            error "ngspice on [file tail $deck]: $line"
        }
    }
    return $text
}

# "name = number" lines of a log
proc run::printed {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc run::require_environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

package provide run 1.0
