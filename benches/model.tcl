source [file join [file dirname [file normalize [info script]]] .. meas model.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas run.tcl]

# available power of each tone of the model's two-tone run, well inside its linear region
set toneDbm -20.0
# the level of the IRR run, as in the chain bench
set irrDbm -30.0
# open-circuit source amplitude of the core's compression run, -15 dBm
set strongSource 0.1125

proc icarus {arguments log} {
    if {[catch {exec {*}$arguments >& $log} message]} {
        error "[lindex $arguments 0] failed, see [file tail $log]: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*error.*$} $text line]} {
        error "[lindex $arguments 0]: $line"
    }
}

if {[catch {
    run::require_environment
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    cd $directory
    set parameters {}

    # drawn core loaded by the amplifiers, at -30 dBm and again at -15 dBm for its compression
    run::compose $root core.sp core.sp
    run::simulate core.sp core.log
    set core [model::core_parameters core.txt]
    file mkdir strong
    cd strong
    run::compose $root core.sp core.sp {} [list "sin(0 0.02 2.456e9)" "sin(0 $strongSource 2.456e9)"]
    run::simulate core.sp core.log
    set strong [model::core_parameters core.txt]
    cd $directory
    foreach path {i q} {
        set low [dict get $core core_${path}_gain]
        set output [expr {$low * [dict get $core core_rf_per_source] * $strongSource}]
        dict set core core_${path}_op1db_v [model::core_compression $low [dict get $strong core_${path}_gain] $output]
    }
    lappend parameters {*}$core

    # amplifiers: .ac gain and level sweep, and the combiner's response to both sequences
    run::compose $root model_blocks.sp model_blocks.sp
    set printed [run::printed [run::simulate model_blocks.sp model_blocks.log]]
    foreach name {ifamp_i_gain_re ifamp_i_gain_im ifamp_q_gain_re ifamp_q_gain_im
            combiner_wanted_re combiner_wanted_im combiner_unwanted_re combiner_unwanted_im} {
        if {![dict exists $printed $name]} {
            error "model_blocks.sp printed no $name"
        }
        lappend parameters $name [dict get $printed $name]
    }
    lappend parameters {*}[model::compression sweep.txt]

    # the model in Icarus
    model::write_parameters model_parameters.svh $parameters
    icarus [list iverilog -g2012 -I $directory -o model.vvp [file join $root rtl sulharmix_seq.sv] \
        [file join $root rtl sulharmix_model.sv] [file join $root benches model_tb.sv]] iverilog.log
    set perSource [dict get $core core_rf_per_source]
    icarus [list vvp -n model.vvp +mode=irr +record=irr.txt +rf_per_source=$perSource +tone_dbm=$irrDbm] irr.log
    icarus [list vvp -n model.vvp +mode=twotone +record=twotone.txt +rf_per_source=$perSource +tone_dbm=$toneDbm] twotone.log
    set modelIrr [model::irr irr.txt]
    set linearity [model::iip3 twotone.txt $toneDbm]

    # transistor chain at this corner, judged by its own measurement
    file mkdir chain
    cd chain
    run::compose $root chain.sp chain.sp
    run::simulate chain.sp chain.log
    set env(SIGNOFF_DIR) [pwd]
    if {[catch {exec tclsh [file join $root meas chain_post.tcl]} text]} {
        error "chain measurement: $text"
    }
    set chain [run::printed $text]
    if {![dict exists $chain irr_db]} {
        error "the chain measurement printed no irr_db"
    }
    cd $directory

    set figures [list irr_db [dict get $modelIrr irr_db] \
        irr_error_db [expr {abs([dict get $modelIrr irr_db] - [dict get $chain irr_db])}] \
        iip3_dbm [dict get $linearity iip3_dbm] \
        chain_irr_db [dict get $chain irr_db] \
        irr_iq_db [dict get $modelIrr irr_iq_db] \
        im3_dbc [dict get $linearity im3_dbc] \
        twotone_output_v [dict get $linearity twotone_output_v]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
foreach {name value} [concat $figures $parameters] {
    puts [format "%s = %.6g" $name $value]
}
