package require Tcl 8.6

namespace eval montecarlo {
    # lowest is worst for a figure with a lower limit, largest magnitude for an error or a code
    variable benches {
        chain {
            row irr_mismatch log post.log check irr_db folders 0
            figures {irr_db gain_db mismatch_db phase_error_deg}
            worst {irr_db lowest gain_db lowest mismatch_db magnitude phase_error_deg magnitude}
            limits {irr_db 22 gain_db 0}
        }
        trim {
            row trimmed_irr log command.log check trimmed_irr_db folders 1
            figures {untrimmed_irr_db trimmed_irr_db trimmed_gain_db gain_code phase_code
                output_gain_error_db output_phase_error_deg mixer_phase_error_deg observe_phase_error_deg
                observe_single_phase_error_deg observe_outputs_phase_error_deg}
            worst {untrimmed_irr_db lowest trimmed_irr_db lowest trimmed_gain_db lowest gain_code magnitude
                phase_code magnitude output_gain_error_db magnitude output_phase_error_deg magnitude
                mixer_phase_error_deg magnitude observe_phase_error_deg magnitude
                observe_single_phase_error_deg magnitude observe_outputs_phase_error_deg magnitude}
            limits {untrimmed_irr_db 22 trimmed_irr_db 40 trimmed_gain_db 0}
        }
    }
    variable bench chain

    # the lower sideband's search prints the same figures under its own row
    dict set benches trim_lower [dict replace [dict get $benches trim] row trimmed_irr_lower]
}

proc montecarlo::use {name} {
    variable benches
    variable bench
    if {![dict exists $benches $name]} {
        error "no bench \"$name\", one of [join [dict keys $benches] {, }]"
    }
    set bench $name
    foreach key {row log check folders figures worst limits} {
        variable $key [dict get $benches $name $key]
    }
}
montecarlo::use chain

proc montecarlo::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value)}} size]} {
        return 0
    }
    return [expr {$size < Inf}]
}

proc montecarlo::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

# the mismatch samples of the row, as a list of {where value netlist}
proc montecarlo::read_samples {path row} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set samples {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unparsed line \"$line\""
        }
        lassign $fields name where value unit netlist
        if {$name ne $row} {
            continue
        }
        if {![regexp {^\S+ sample [0-9]+$} $where] || ![finite $value]} {
            error "$path: unparsed line \"$line\""
        }
        lappend samples [list $where $value $netlist]
    }
    if {![llength $samples]} {
        error "$path: no mismatch sample of row $row"
    }
    return $samples
}

proc montecarlo::read_figures {path} {
    variable figures
    set values [dict create]
    foreach line [read_lines $path] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![finite $value]
                || [dict exists $values $name]} {
            error "$path: unparsed line \"$line\""
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# one dict a sample: where, seed, netlist and the figures
# The trim row is judged without mismatch in CI, so values.csv lists no sample of it, and the
# samples are the bench's run folders, each named after its corner and sample.
proc montecarlo::sample_folders {folder} {
    variable bench
    variable row
    set netlists {}
    foreach line [lrange [read_lines [file join $folder spec values.csv]] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row && [llength $fields] == 5} {
            lappend netlists [lindex $fields 4]
        }
    }
    if {[llength [lsort -unique $netlists]] != 1} {
        error "[file join $folder spec values.csv]: no single view of row $row"
    }
    set entries {}
    foreach path [glob -nocomplain -types d -directory [file join $folder spec $bench] *] {
        set name [file tail $path]
        if {[regexp {^(\w+)_sample_([0-9]+)$} $name -> corner sample]} {
            lappend entries [list "$corner sample $sample" "" [lindex $netlists 0]]
        } elseif {![regexp {^\w+$} $name]} {
            error "$path: unparsed run folder"
        }
    }
    if {![llength $entries]} {
        error "[file join $folder spec $bench]: no mismatch sample of bench $bench"
    }
    return $entries
}

proc montecarlo::collect {folder} {
    variable bench
    variable row
    variable log
    variable check
    variable folders
    set samples {}
    if {$folders} {
        set entries [sample_folders $folder]
    } else {
        set entries [read_samples [file join $folder spec values.csv] $row]
    }
    foreach entry $entries {
        lassign $entry where value netlist
        regsub -all {[^\w.+-]} $where _ name
        set path [file join $folder spec $bench $name $log]
        set values [read_figures $path]
        if {$value ne "" && abs([dict get $values $check] - $value) > 1e-9 * max(1.0, abs($value))} {
            error "$path: $check [dict get $values $check] against $value in values.csv"
        }
        lappend samples [dict merge $values [dict create where $where \
            seed [lindex $where end] netlist $netlist]]
    }
    return $samples
}

proc montecarlo::statistics {samples name} {
    variable worst
    set count [llength $samples]
    if {$count < 2} {
        error "$count sample, and a standard deviation needs two"
    }
    set sum 0.0
    set pick {}
    foreach sample $samples {
        set value [dict get $sample $name]
        set sum [expr {$sum + $value}]
        if {$pick eq ""} {
            set pick $sample
            continue
        }
        set held [dict get $pick $name]
        if {[dict get $worst $name] eq "lowest"} {
            set better [expr {$value < $held}]
        } else {
            set better [expr {abs($value) > abs($held)}]
        }
        if {$better} {
            set pick $sample
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ([dict get $sample $name] - $mean) ** 2}]
    }
    return [dict create worst [dict get $pick $name] seed [dict get $pick seed] \
        mean $mean deviation [expr {sqrt($squares / ($count - 1))}]]
}

proc montecarlo::misses {samples} {
    variable limits
    set found {}
    foreach sample $samples {
        dict for {name limit} $limits {
            if {!([dict get $sample $name] >= $limit)} {
                lappend found [list [dict get $sample seed] $name [dict get $sample $name] $limit]
            }
        }
    }
    return $found
}

proc montecarlo::report {samples} {
    variable figures
    set results [lmap name $figures {statistics $samples $name}]
    set found [misses $samples]

    set seeds [lmap sample $samples {dict get $sample seed}]
    set views [lsort -unique [lmap sample $samples {dict get $sample netlist}]]
    set corner [lindex [dict get [lindex $samples 0] where] 0]
    puts "$::montecarlo::bench at $corner, [llength $samples] mismatch samples, seeds [tcl::mathfunc::min {*}$seeds]\
        to [tcl::mathfunc::max {*}$seeds], [join $views {, }]"
    puts [format "%-24s %10s %8s %10s %10s" figure worst seed mean "std dev"]
    foreach name $figures result $results {
        puts [format "%-24s %10.4f %8s %10.4f %10.4f" $name [dict get $result worst] \
            [dict get $result seed] [dict get $result mean] [dict get $result deviation]]
    }

    if {![llength $found]} {
        puts "samples that miss a limit: none"
    } else {
        puts "samples that miss a limit: [llength $found]"
        foreach miss $found {
            lassign $miss seed name value limit
            puts [format "sample %s: %s = %.4f, below %s" $seed $name $value $limit]
        }
    }
    return [llength $found]
}

proc montecarlo::write_record {path samples command run} {
    variable figures
    set ordered [lsort -command {apply {{a b} {
        expr {[dict get $a seed] - [dict get $b seed]}
    }}} $samples]
    set views [lsort -unique [lmap sample $samples {dict get $sample netlist}]]

    set text "# generated by `$command` from $run ([join $views {, }])\n"
    set columns [join [lmap name $figures {format %%%ds [expr {max(10, [string length $name] + 1)}]}]]
    append text [format "%-7s %-7s $columns" sample seed {*}$figures]\n

    # signoff numbers sample k of seed S as S x 10000 + k
    foreach sample $ordered {
        set seed [dict get $sample seed]
        append text [format "%-7s %-7s $columns" [expr {$seed % 10000}] $seed \
            {*}[lmap name $figures {dict get $sample $name}]]\n
    }

    # written whole under another name first, so a failed write leaves no short record
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

proc montecarlo::main {arguments} {
    set quoted [lmap argument $arguments {
        expr {[regexp {\s} $argument] ? "\"$argument\"" : $argument}
    }]
    set command [join [list tclsh meas/montecarlo.tcl {*}$quoted]]
    set options [dict create -samples "" -record "" -run "" -bench chain]
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option] || [llength $arguments] < 2} {
            error "usage: montecarlo.tcl ?-bench chain|trim|trim_lower? ?-samples N? ?-record FILE -run TEXT? FOLDER"
        }
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set expected [dict get $options -samples]
    if {$expected ne "" && ![string is integer -strict $expected]} {
        error "-samples takes a whole number, not \"$expected\""
    }
    set record [dict get $options -record]
    set run [string trim [dict get $options -run]]
    if {($record eq "") != ($run eq "")} {
        error "-record and -run go together: the record's first line names the run"
    }
    if {[llength $arguments] != 1} {
        error "usage: montecarlo.tcl ?-bench chain|trim|trim_lower? ?-samples N? ?-record FILE -run TEXT? FOLDER"
    }
    use [dict get $options -bench]
    set samples [collect [lindex $arguments 0]]
    if {$expected ne "" && [llength $samples] != $expected} {
        error "[llength $samples] samples, $expected expected"
    }
    if {$record ne ""} {
        write_record $record $samples $command $run
    }
    return [report $samples]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {montecarlo::main $argv} missed]} {
        puts stderr "montecarlo: $missed"
        exit 2
    }
    exit [expr {$missed > 0}]
}
