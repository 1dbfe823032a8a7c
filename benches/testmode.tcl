# Icarus starts once per process, so the sequencer transient and the .ac reference run as two decks
source [file join [file dirname [file normalize [info script]]] .. meas testmode.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas run.tcl]

if {[catch {
    run::require_environment
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    cd $directory

    set width [testmode::register_width [file join $root rtl sulharmix_seq.sv]]
    set printed [list register_width $width]
    foreach part {tran ac} {
        set changes [expr {$part eq "tran" ? [list {$REGISTER_WIDTH} $width] : {}}]
        run::compose $root testmode_$part.sp testmode_$part.sp \
            [list [file join $root benches sources.spice] [file join $root spice sulharmix.spice] \
                [file join $root benches testmode_circuit.spice]] $changes
        lappend printed {*}[run::printed [run::simulate testmode_$part.sp testmode_$part.log]]
    }
    set figures [testmode::measure $directory]
} message]} {
    puts stderr "testmode: $message"
    exit 1
}
foreach {name value} [concat $printed $figures] {
    puts [format "%s = %.6g" $name $value]
}
