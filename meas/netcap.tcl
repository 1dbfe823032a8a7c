package require Tcl 8.6

namespace eval netcap {
    variable groups {
        PH {PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7}
        G {G0 G1 G2 G3 G4 G5 G6 G7}
    }
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# SPICE number with an optional scale suffix, in farads
proc netcap::number {text} {
    variable scales
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])f?$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a number"
}

# total capacitance of every net to all other nets, in fF, from the C elements only
proc netcap::read_totals {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set totals [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || [catch {number [lindex $fields 3]} farads]} {
            error "$path: unparsed capacitor line \"$line\""
        }
        lassign $fields name first second
        if {$first eq $second} {
            continue
        }
        set femtofarads [expr {$farads * 1e15}]
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $femtofarads}]
        }
    }
    return $totals
}

proc netcap::figures {path} {
    variable groups
    set totals [read_totals $path]
    set figures {}
    set spreads {}
    foreach {group nets} $groups {
        set values {}
        foreach net $nets {
            if {![dict exists $totals $net]} {
                error "$path: no capacitance on $net"
            }
            lappend figures $net [dict get $totals $net]
            lappend values [dict get $totals $net]
        }
        lappend spreads ${group}_spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }
    return [concat $figures $spreads]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] post.tcl]
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh meas/netcap.tcl EXTRACTED.spice"
        exit 1
    }
    post::main netcap {} [list netcap::figures [lindex $argv 0]] %.3f
}
