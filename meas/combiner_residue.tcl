package require Tcl 8.6

namespace eval residue {}

# wanted and unwanted responses at 16 MHz as printed by the combiner bench
proc residue::responses {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach name {wanted_re wanted_im unwanted_re unwanted_im} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no number for $name"
        }
        dict set result $name $value
    }
    return $result
}

# The nominal unwanted response is the combiner's own, which the trim's offset takes out, so a
# sample is judged by what its mismatch adds to it, in dB below its wanted response.
proc residue::below_db {nominal sample} {
    set re [expr {[dict get $sample unwanted_re] - [dict get $nominal unwanted_re]}]
    set im [expr {[dict get $sample unwanted_im] - [dict get $nominal unwanted_im]}]
    set wanted [expr {hypot([dict get $sample wanted_re], [dict get $sample wanted_im])}]
    set residue [expr {hypot($re, $im)}]
    if {$residue == 0.0} {
        error "a sample with no residue is the nominal run itself"
    }
    return [expr {20.0 * log10($wanted / $residue)}]
}

# nominal run folder and sample run folders, as signoff sim leaves them
proc residue::summary {nominalFolder sampleFolder} {
    set nominal [responses [file join $nominalFolder run.log]]
    set folders [lsort -dictionary [glob -nocomplain -type d -directory $sampleFolder *_sample_*]]
    if {[llength $folders] == 0} {
        error "$sampleFolder: no sample folders"
    }
    set lines {}
    set worst Inf
    foreach folder $folders {
        set below [below_db $nominal [responses [file join $folder run.log]]]
        lappend lines [format "%s %.2f" [file tail $folder] $below]
        set worst [expr {min($worst, $below)}]
    }
    return [dict create lines $lines worst $worst count [llength $folders]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh meas/combiner_residue.tcl NOMINAL_RUN SAMPLE_RUNS"
        exit 1
    }
    if {[catch {residue::summary {*}$argv} result]} {
        puts stderr "combiner_residue: $result"
        exit 1
    }
    puts "sample residue_below_wanted_db"
    puts [join [dict get $result lines] \n]
    puts [format "worst_residue_db = %.2f" [dict get $result worst]]
    puts "samples = [dict get $result count]"
}
