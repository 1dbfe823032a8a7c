package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root meas montecarlo.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# exit status and output of the summary, stderr included
proc summary {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# figure -> {worst seed mean deviation}
proc table {output} {
    set rows [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)$} $line -> name worst seed mean deviation]} {
            dict set rows $name [list $worst $seed $mean $deviation]
        }
    }
    return $rows
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc row {output name} {
    lassign [dict get [table $output] $name] worst seed mean deviation
    return [list [format %.4f $worst] $seed [format %.4f $mean] [format %.4f $deviation]]
}

# a copy of a case in a scratch folder, to be damaged by the test
proc damaged {name} {
    set directory [makeDirectory $name]
    file delete -force $directory
    file copy [case montecarlo_run] $directory
    return $directory
}

proc rewrite {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# montecarlo_run holds three samples:
# irr_db 31, 33, 35: mean 33, std dev 2
# gain_db 7.5, 7.9, 7.7: mean 7.7, std dev 0.2
# mismatch_db -0.06, 0.02, 0.04: mean 0, std dev sqrt(0.0028) = 0.0529
# phase_error_deg 1.0, 1.5, -2.5: mean 0, std dev sqrt(4.75) = 2.1794
# montecarlo_reversed holds the same in reverse order with mismatch and phase negated

test montecarlo-1.1 {three samples with a known answer} -body {
    lassign [summary [case montecarlo_run]] status output
    list $status [row $output irr_db] [row $output gain_db] \
        [row $output mismatch_db] [row $output phase_error_deg] \
        [regexp -line {^samples that miss a limit: none$} $output]
} -result {0 {31.0000 1 33.0000 2.0000} {7.5000 1 7.7000 0.2000} {-0.0600 1 0.0000 0.0529} {-2.5000 3 0.0000 2.1794} 1}

test montecarlo-1.2 {worst found in the other order and sign} -body {
    lassign [summary [case montecarlo_reversed]] status output
    list $status [row $output irr_db] [row $output gain_db] \
        [row $output mismatch_db] [row $output phase_error_deg]
} -result {0 {31.0000 10003 33.0000 2.0000} {7.5000 10003 7.7000 0.2000} {0.0600 10003 0.0000 0.0529} {2.5000 10001 0.0000 2.1794}}

test montecarlo-1.3 {header names the corner, seeds and view} -body {
    lassign [summary -samples 3 [case montecarlo_reversed]] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {chain at tt, 3 mismatch samples, seeds 10001 to 10003, schematic}}

test montecarlo-2.1 {samples below the IRR and gain limits are listed and fail} -body {
    lassign [summary [case montecarlo_miss]] status output
    list $status [regexp -all -line {^sample } $output] \
        [regexp -line {^sample 1: irr_db = 21\.5000, below 22$} $output] \
        [regexp -line {^sample 2: gain_db = -0\.2000, below 0$} $output] \
        [row $output irr_db] [row $output gain_db]
} -result {1 2 1 1 {21.5000 1 25.8333 4.2525} {-0.2000 2 1.7000 2.8688}}

test montecarlo-3.1 {missing folder fails} -body {
    lassign [summary [case montecarlo_absent]] status output
    list $status [string match {*values.csv: no such file*} $output]
} -result {2 1}

test montecarlo-3.2 {missing sample log fails} -setup {
    set directory [damaged montecarlo_lost]
    file delete [file join $directory spec chain tt_sample_2 post.log]
} -body {
    lassign [summary $directory] status output
    list $status [string match {*tt_sample_2/post.log: no such file*} $output] [dict size [table $output]]
} -cleanup {
    removeDirectory montecarlo_lost
} -result {2 1 0}

test montecarlo-3.3 {garbled figure fails} -setup {
    set directory [damaged montecarlo_garbled]
    rewrite [file join $directory spec chain tt_sample_3 post.log] "gain_db = 7.7000" "gain_db = 7.7O00"
} -body {
    lassign [summary $directory] status output
    list $status [string match {*unparsed line "gain_db = 7.7O00"*} $output] [dict size [table $output]]
} -cleanup {
    removeDirectory montecarlo_garbled
} -result {2 1 0}

test montecarlo-3.4 {figure that is not finite fails} -setup {
    set directory [damaged montecarlo_nan]
    rewrite [file join $directory spec chain tt_sample_1 post.log] "mismatch_db = -0.0600" "mismatch_db = nan"
} -body {
    lassign [summary $directory] status output
    list $status [string match {*unparsed line "mismatch_db = nan"*} $output]
} -cleanup {
    removeDirectory montecarlo_nan
} -result {2 1}

test montecarlo-3.5 {missing figure fails} -setup {
    set directory [damaged montecarlo_short]
    rewrite [file join $directory spec chain tt_sample_1 post.log] "phase_error_deg = 1.0000\n" ""
} -body {
    lassign [summary $directory] status output
    list $status [string match {*tt_sample_1/post.log: no phase_error_deg*} $output]
} -cleanup {
    removeDirectory montecarlo_short
} -result {2 1}

test montecarlo-3.6 {garbled value in values.csv fails} -setup {
    set directory [damaged montecarlo_csv]
    rewrite [file join $directory spec values.csv] "tt sample 2,33.0000" "tt sample 2,"
} -body {
    lassign [summary $directory] status output
    list $status [string match {*values.csv: unparsed line "irr_mismatch,tt sample 2,,dB,schematic"*} $output]
} -cleanup {
    removeDirectory montecarlo_csv
} -result {2 1}

test montecarlo-3.7 {values.csv without mismatch samples fails} -setup {
    set directory [damaged montecarlo_none]
    set path [file join $directory spec values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\nirr,tt,33.5,dB,schematic"
    close $channel
} -body {
    lassign [summary $directory] status output
    list $status [string match {*no mismatch sample of row irr_mismatch*} $output]
} -cleanup {
    removeDirectory montecarlo_none
} -result {2 1}

test montecarlo-3.8 {log that disagrees with values.csv fails} -setup {
    set directory [damaged montecarlo_other]
    rewrite [file join $directory spec chain tt_sample_2 post.log] "irr_db = 33.0000" "irr_db = 33.1000"
} -body {
    lassign [summary $directory] status output
    list $status [string match {*irr_db 33.1000 against 33.0000 in values.csv*} $output]
} -cleanup {
    removeDirectory montecarlo_other
} -result {2 1}

test montecarlo-3.9 {fewer samples than asked for fails} -body {
    lassign [summary -samples 200 [case montecarlo_run]] status output
    list $status [string match {*3 samples, 200 expected*} $output] [dict size [table $output]]
} -result {2 1 0}

test montecarlo-3.10 {one sample has no standard deviation and fails} -setup {
    set directory [damaged montecarlo_single]
    set path [file join $directory spec values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\nirr_mismatch,tt sample 1,31.0000,dB,schematic"
    close $channel
} -body {
    lassign [summary $directory] status output
    list $status [string match {*a standard deviation needs two*} $output] [dict size [table $output]]
} -cleanup {
    removeDirectory montecarlo_single
} -result {2 1 0}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test montecarlo-4.1 {record of every sample, first line naming the command and the run} -setup {
    set directory [makeDirectory montecarlo_record]
    set record [file join $directory record.txt]
} -body {
    lassign [summary -samples 3 -record $record -run "the test run" [case montecarlo_run]] status output
    set lines [split [string trim [read_text $record]] \n]
    list $status [llength $lines] \
        [string match "# generated by `tclsh meas/montecarlo.tcl -samples 3 -record $record -run \"the test run\" *` from the test run (schematic)" [lindex $lines 0]] \
        [regexp -all -inline {\S+} [lindex $lines 1]] \
        [regexp -all -inline {\S+} [lindex $lines 2]] \
        [regexp -all -inline {\S+} [lindex $lines 4]] \
        [regexp -line {^irr_db\s} $output]
} -cleanup {
    removeDirectory montecarlo_record
} -result {0 5 1 {sample seed irr_db gain_db mismatch_db phase_error_deg} {1 1 31.0000 7.5000 -0.0600 1.0000} {3 3 35.0000 7.7000 0.0400 -2.5000} 1}

test montecarlo-4.2 {record rows in seed order, sample number within the seed} -setup {
    set directory [makeDirectory montecarlo_record_seed]
    set record [file join $directory record.txt]
} -body {
    lassign [summary -record $record -run seed [case montecarlo_reversed]] status output
    set lines [split [string trim [read_text $record]] \n]
    list $status [lmap line [lrange $lines 2 end] {lrange [regexp -all -inline {\S+} $line] 0 2}]
} -cleanup {
    removeDirectory montecarlo_record_seed
} -result {0 {{1 10001 35.0000} {2 10002 33.0000} {3 10003 31.0000}}}

test montecarlo-4.3 {record kept when a sample misses a limit} -setup {
    set directory [makeDirectory montecarlo_record_miss]
    set record [file join $directory record.txt]
} -body {
    lassign [summary -record $record -run miss [case montecarlo_miss]] status output
    list $status [llength [split [string trim [read_text $record]] \n]]
} -cleanup {
    removeDirectory montecarlo_record_miss
} -result {1 5}

test montecarlo-4.4 {record without a run fails and writes nothing} -setup {
    set directory [makeDirectory montecarlo_record_unnamed]
    set record [file join $directory record.txt]
} -body {
    lassign [summary -record $record [case montecarlo_run]] status output
    list $status [string match {*-record and -run go together*} $output] [file exists $record]
} -cleanup {
    removeDirectory montecarlo_record_unnamed
} -result {2 1 0}

test montecarlo-4.5 {no record from a run with a sample missing} -setup {
    set directory [damaged montecarlo_record_lost]
    file delete [file join $directory spec chain tt_sample_2 post.log]
    set record [file join $directory record.txt]
} -body {
    lassign [summary -record $record -run lost $directory] status output
    list $status [file exists $record] [file exists $record.partial]
} -cleanup {
    removeDirectory montecarlo_record_lost
} -result {2 0 0}

test montecarlo-4.6 {unknown option fails} -body {
    lassign [summary -seed 3 [case montecarlo_run]] status output
    list $status [string match {*usage: montecarlo.tcl*} $output]
} -result {2 1}

# montecarlo_trim_run holds three trim search samples:
# trimmed_irr_db 44, 46, 39 (mean 43), untrimmed 31, 33, 35, phase codes -5, -9, -3
test montecarlo-5.1 {trim search samples, with the one below 40 dB listed} -body {
    lassign [summary -bench trim -samples 3 [case montecarlo_trim_run]] status output
    list $status [row $output trimmed_irr_db] [row $output untrimmed_irr_db] [row $output phase_code] \
        [string match {*sample 3: trimmed_irr_db = 39.0000, below 40*} $output]
} -result {1 {39.0000 3 43.0000 3.6056} {31.0000 1 33.0000 2.0000} {-9.0000 2 -5.6667 3.0551} 1}

test montecarlo-5.2 {trim record carries every figure of the sample} -setup {
    set directory [makeDirectory montecarlo_trim_record]
    set record [file join $directory record.txt]
} -body {
    lassign [summary -bench trim -record $record -run synthetic [case montecarlo_trim_run]] status output
    set channel [open $record r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [regexp -all -inline {\S+} [lindex $lines 1]] [regexp -all -inline {\S+} [lindex $lines 3]]
} -cleanup {
    removeDirectory montecarlo_trim_record
} -result {1 {sample seed untrimmed_irr_db trimmed_irr_db trimmed_gain_db gain_code phase_code output_gain_error_db output_phase_error_deg mixer_phase_error_deg observe_phase_error_deg observe_single_phase_error_deg observe_outputs_phase_error_deg} {2 2 33.0 46.0000 6.8 -1 -9 0.02 -2.5 -2.2 -2.5 -2.2 -2.5}}

test montecarlo-5.3 {an unknown bench fails} -body {
    lassign [summary -bench nobench [case montecarlo_trim_run]] status output
    list $status [string match {*no bench "nobench"*} $output]
} -result {2 1}

cleanupTests
