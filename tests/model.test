package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# gain 10 for the first three levels, then 0.5 dB and 1.5 dB down:
# -1 dB falls halfway between outputs of 0.6 * 10^(-0.5/20) and 0.8 * 10^(-1.5/20) in dB
test model-1.1 {1 dB compression interpolates the output level in dB} -body {
    set point [model::compression_point {0.01 0.02 0.04 0.06 0.08} \
        [list 0.1 0.2 0.4 [expr {0.6 * 10 ** (-0.5 / 20)}] [expr {0.8 * 10 ** (-1.5 / 20)}]]]
    set expected [expr {10 ** ((20 * log10(0.6 * 10 ** (-0.5 / 20)) + 20 * log10(0.8 * 10 ** (-1.5 / 20))) / 40)}]
    near $point $expected 1e-9
} -result 1

test model-1.2 {a sweep that never compresses by 1 dB is refused} -body {
    model::compression_point {0.01 0.02 0.04} {0.1 0.2 0.39}
} -returnCodes error -match glob -result "no 1 dB compression up to*"

test model-1.3 {a sweep whose second level is already 1 dB down is interpolated from the first} -body {
    set point [model::compression_point {0.01 0.02} [list 0.1 [expr {0.2 * 10 ** (-2.0 / 20)}]]]
    near [expr {20 * log10($point)}] [expr {(20 * log10(0.1) + 20 * log10(0.2 * 10 ** (-2.0 / 20))) / 2}] 1e-9
} -result 1

set names {core_i_gain core_q_gain core_q_phase_deg core_i_op1db_v core_q_op1db_v
    core_offset_v core_output_cm_v core_vbias_v ifamp_i_gain_re ifamp_i_gain_im ifamp_q_gain_re ifamp_q_gain_im ifamp_i_op1db_v ifamp_q_op1db_v
    combiner_wanted_re combiner_wanted_im combiner_unwanted_re combiner_unwanted_im}

test model-2.1 {parameters are written as one define for the model's parameter list} -body {
    set parameters {}
    set k 0
    foreach name $names {
        lappend parameters $name [expr {0.5 + [incr k]}]
    }
    set path [makeFile {} model_parameters.svh]
    model::write_parameters $path $parameters
    set text [viewFile $path]
    list [string match "`define MODEL_PARAMETERS .core_i_gain(1.5), .core_q_gain(2.5), *" $text] \
        [string match "*, .combiner_unwanted_im(18.5)" $text]
} -result {1 1}

test model-2.2 {a missing parameter is refused} -body {
    set parameters {}
    foreach name [lrange $names 1 end] {
        lappend parameters $name 1.0
    }
    model::write_parameters [makeFile {} model_parameters.svh] $parameters
} -returnCodes error -result "no model parameter core_i_gain"

test model-2.3 {a parameter that is not a number is refused} -body {
    set parameters {}
    foreach name $names {
        lappend parameters $name 1.0
    }
    dict set parameters ifamp_q_op1db_v nan
    model::write_parameters [makeFile {} model_parameters.svh] $parameters
} -returnCodes error -result {model parameter ifamp_q_op1db_v is "nan"}

# tanh(u sin) loses 1 dB of its fundamental at u = 0.7127, where the fundamental is 0.6352
test model-3.1 {tanh drive at 1 dB compression} -body {
    near [model::tanh_drive [expr {10 ** (-1.0 / 20)}]] 0.7127 1e-4
} -result 1

test model-3.2 {a mixer that loses 1 dB at the high level is at its 1 dB point there} -body {
    near [model::core_compression 0.5 [expr {0.5 * 10 ** (-1.0 / 20)}] 0.2] [expr {0.6352 * 0.2 / 0.7127}] 1e-4
} -result 1

test model-3.3 {a gain that rises with level is outside the tanh fit} -body {
    model::core_compression 0.5 0.51 0.2
} -returnCodes error -match glob -result "a gain ratio of 1.02 is outside the tanh fit*"

cleanupTests
