# Icarus starts once per process, so the sequencer transient and the .ac reference run as two decks
source [file join [file dirname [file normalize [info script]]] .. meas testmode.tcl]

proc compose {root body deck} {
    set channel [open [file join $root benches $body] r]
    set lines [split [read $channel] \n]
    close $channel

    set text [lindex $lines 0]\n
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
            [file join $root spice sulharmix.spice] \
            [file join $root benches testmode_circuit.spice]] {
        append text ".include $path\n"
    }
    append text ".option num_threads=1\n"
    append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]

    set channel [open $deck w]
    puts $channel $text
    close $channel
}

# a run fails on a non-zero exit or on any ngspice error line
proc simulate {deck log} {
    set status [catch {exec ngspice -b $deck >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b} $line] || [string match -nocase "*simulation interrupted*" $line]} {
            error "ngspice on [file tail $deck]: $line"
        }
    }
    return $text
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    cd $directory

    set printed {}
    foreach part {tran ac} {
        compose $root testmode_$part.sp testmode_$part.sp
        set text [simulate testmode_$part.sp testmode_$part.log]
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                lappend printed $name $value
            }
        }
    }
    set figures [testmode::measure $directory]
} message]} {
    puts stderr "testmode: $message"
    exit 1
}
foreach {name value} [concat $printed $figures] {
    puts [format "%s = %.6g" $name $value]
}
