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

    # amplifiers and combiner over 1 to 40 MHz, and the amplifiers' level sweep
    run::compose $root model_blocks.sp model_blocks.sp
    run::simulate model_blocks.sp model_blocks.log
    set fits {}
    set response [model::read_response ifamp_ac.txt {ifamp_i ifamp_q}]
    foreach path {i q} {
        set amplifier [model::fit_amplifier [dict get $response frequency] [dict get $response ifamp_$path]]
        model::check_fit "ifamp_$path" [dict get $amplifier fit_error_db] [dict get $amplifier fit_error_deg]
        dict for {name value} $amplifier {
            if {[string match fit_error_* $name]} {
                lappend fits ifamp_${path}_$name $value
            } else {
                lappend parameters ifamp_${path}_$name $value
            }
        }
    }
    set response [model::read_response combiner_ac.txt {combiner0 combiner1 combiner2 combiner3}]
    set combiner [model::fit_combiner [dict get $response frequency] [list [dict get $response combiner0] \
        [dict get $response combiner1] [dict get $response combiner2] [dict get $response combiner3]]]
    model::check_fit combiner [dict get $combiner fit_error_db] [dict get $combiner fit_error_deg]
    lappend fits combiner_fit_error_db [dict get $combiner fit_error_db] \
        combiner_fit_error_deg [dict get $combiner fit_error_deg]
    foreach name $model::combinerNames {
        lappend parameters $name [dict get $combiner $name]
    }
    lappend parameters {*}[model::compression sweep.txt]

    # trim steps at this corner, on the trim_steps bench's circuit with the model's own four codes
    run::compose $root trim_steps.sp model_trim.sp {} \
        [model::trim_deck_changes [file join $root benches trim_steps.sp] [file join $root benches model_trim.sp]]
    set trimSteps [model::trim_steps [run::simulate model_trim.sp model_trim.log]]
    lappend parameters {*}$trimSteps

    # transistor chain across the channel, and the switch gain of the test states
    file mkdir channel
    cd channel
    run::compose $root channel.sp channel.sp
    set printed [run::printed [run::simulate channel.sp channel.log]]
    lappend parameters testmode_switch_gain [model::switch_gain $printed]
    set chainChannel [model::channel channel.txt]
    cd $directory

    # the model in Icarus
    model::write_parameters model_parameters.svh $parameters
    icarus [list iverilog -g2012 -I $directory -o model.vvp [file join $root rtl sulharmix_seq.sv] \
        [file join $root rtl sulharmix_model.sv] [file join $root benches model_tb.sv]] iverilog.log
    set perSource [dict get $core core_rf_per_source]
    set rfAmplitude [expr {$perSource * sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($irrDbm / 10.0))}]
    icarus [list vvp -n model.vvp +mode=irr +record=irr.txt +rf_per_source=$perSource +tone_dbm=$irrDbm] irr.log
    icarus [list vvp -n model.vvp +mode=twotone +record=twotone.txt +rf_per_source=$perSource +tone_dbm=$toneDbm] twotone.log
    icarus [list vvp -n model.vvp +mode=channel +record=channel.txt +rf_per_source=$perSource +tone_dbm=$irrDbm] channel.log
    set modelIrr [model::irr irr.txt $rfAmplitude]
    set linearity [model::iip3 twotone.txt $toneDbm]
    set modelChannel [model::channel channel.txt $rfAmplitude]

    # transistor chain at 16 MHz, judged by its own measurement
    file mkdir chain
    cd chain
    run::compose $root chain.sp chain.sp
    run::simulate chain.sp chain.log
    set env(SIGNOFF_DIR) [pwd]
    if {[catch {exec tclsh [file join $root meas chain_post.tcl]} text]} {
        error "chain measurement: $text"
    }
    set chain [run::printed $text]
    foreach name {irr_db gain_db} {
        if {![dict exists $chain $name]} {
            error "the chain measurement printed no $name"
        }
    }
    cd $directory

    set edges {irr14_db irr18_db}
    set edgeGains {gain14_db gain18_db}
    set figures [list irr_db [dict get $modelIrr irr_db] \
        irr_error_db [expr {abs([dict get $modelIrr irr_db] - [dict get $chain irr_db])}] \
        iip3_dbm [dict get $linearity iip3_dbm] \
        channel_irr_error_db [model::worst_difference $modelChannel $chainChannel $edges] \
        channel_gain_error_db [model::worst_difference $modelChannel $chainChannel $edgeGains] \
        irr14_db [dict get $modelChannel irr14_db] \
        irr18_db [dict get $modelChannel irr18_db] \
        gain_db [dict get $modelIrr gain_db] \
        gain14_db [dict get $modelChannel gain14_db] \
        gain18_db [dict get $modelChannel gain18_db] \
        chain_irr_db [dict get $chain irr_db] \
        chain_irr14_db [dict get $chainChannel irr14_db] \
        chain_irr18_db [dict get $chainChannel irr18_db] \
        chain_gain_db [dict get $chain gain_db] \
        chain_gain14_db [dict get $chainChannel gain14_db] \
        chain_gain18_db [dict get $chainChannel gain18_db] \
        irr_iq_db [dict get $modelIrr irr_iq_db] \
        im3_dbc [dict get $linearity im3_dbc] \
        twotone_output_v [dict get $linearity twotone_output_v]]
} message]} {
    puts stderr "model: $message"
    exit 1
}
foreach {name value} [concat $figures $fits $parameters] {
    puts [format "%s = %.6g" $name $value]
}
