package require tcltest

# each file runs in its own interpreter and reports its totals here
set here [file dirname [file normalize [info script]]]
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]

proc report {file total passed skipped failed skippedBecause createdFiles} {
    foreach name {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
        dict incr ::totals $name $value
    }
    puts "[file tail $file]: $passed passed, $failed failed, $skipped skipped"
    set ::reported 1
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

foreach file $files {
    set ::reported 0
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval {package require tcltest}
    $child eval [list tcltest::configure -verbose {body skip error} {*}$argv]
    $child alias tcltest::ReportToParent report $file
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file]: $message"
        dict incr totals Failed
    } elseif {!$::reported} {
        puts "[file tail $file]: no totals reported"
        dict incr totals Failed
    }
    interp delete $child
}

puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed"
exit [expr {[dict get $totals Failed] > 0}]
