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
    core_offset_v core_output_cm_v core_vbias_v
    ifamp_i_dc_gain ifamp_i_zero1_hz ifamp_i_zero2_hz ifamp_i_pole1_hz ifamp_i_pole2_hz ifamp_i_pair_hz ifamp_i_pair_q
    ifamp_i_op1db_v
    ifamp_q_dc_gain ifamp_q_zero1_hz ifamp_q_zero2_hz ifamp_q_pole1_hz ifamp_q_pole2_hz ifamp_q_pair_hz ifamp_q_pair_q
    ifamp_q_op1db_v}
lappend names {*}$model::combinerNames testmode_switch_gain {*}$model::trimNames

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
        [string match "*, .testmode_switch_gain(43.5), .trim_gain_step_db(44.5), *" $text] \
        [string match "*, .trim_gain_phase_deg(47.5)" $text]
} -result {1 1 1}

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

test model-2.4 {the Q amplifier's parameters are not taken for the I amplifier's} -body {
    set parameters {}
    foreach name $names {
        lappend parameters $name 1.0
    }
    dict unset parameters ifamp_q_pair_q
    model::write_parameters [makeFile {} model_parameters.svh] $parameters
} -returnCodes error -result "no model parameter ifamp_q_pair_q"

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

set cases [file join $root tests cases]

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

# amplifier response built factor by factor, 33 frequencies from 1 to 40 MHz
proc amplifierCase {gain zero1 zero2 pole1 pole2 pair q} {
    set frequencies {}
    set response {}
    for {set k 0} {$k <= 32} {incr k} {
        set f [expr {1e6 * pow(40.0, $k / 32.0)}]
        set h [list $gain 0.0]
        set h [multiply $h [list 1.0 [expr {$f / $zero1}]]]
        set h [multiply $h [list 1.0 [expr {$f / $zero2}]]]
        set h [divide $h [list 1.0 [expr {$f / $pole1}]]]
        set h [divide $h [list 1.0 [expr {$f / $pole2}]]]
        set h [divide $h [list [expr {1.0 - ($f / $pair) ** 2}] [expr {$f / ($q * $pair)}]]]
        lappend frequencies $f
        lappend response $h
    }
    return [list $frequencies $response]
}

proc relative {value expected} {
    return [expr {abs($value / $expected - 1.0)}]
}

test model-4.1 {an .ac record is read as complex responses} -body {
    set response [model::read_response [file join $cases response_good.txt] {h other}]
    list [llength [dict get $response frequency]] [near [lindex [dict get $response frequency] 10] 10e6 1e-3] \
        [near [lindex [dict get $response h] 10 0] 1.0 1e-9] [near [lindex [dict get $response h] 10 1] -1.0 1e-9] \
        [lindex [dict get $response other] 3]
} -result {12 1 1 1 {1.0 0.0}}

test model-4.2 {an .ac record with too few frequencies is refused} -body {
    model::read_response [file join $cases response_short.txt] {h}
} -returnCodes error -match glob -result "*7 frequencies, at least 8 needed"

test model-4.3 {an .ac record with a garbled field is refused} -body {
    model::read_response [file join $cases response_garbled.txt] {h}
} -returnCodes error -match glob -result "*unparsed field*"

test model-4.4 {an .ac record whose frequency falls is refused} -body {
    model::read_response [file join $cases response_falling.txt] {h}
} -returnCodes error -match glob -result "*does not rise"

test model-4.5 {an .ac record without the imaginary part is refused} -body {
    model::read_response [file join $cases response_missing.txt] {h}
} -returnCodes error -match glob -result "*no h_re and h_im"

test model-4.6 {a missing .ac record is refused} -body {
    model::read_response [file join $cases no_such_response.txt] {h}
} -returnCodes error -match glob -result "couldn't open*"

test model-5.1 {amplifier response from its poles and zeros at one frequency} -body {
    # (1 + j)(1 - j) over (1 + j)(1 + j)(j) at 10 MHz, times 3
    set h [model::amplifier_response {dc_gain 3.0 zero1_hz 10e6 zero2_hz -10e6 pole1_hz 10e6 pole2_hz 10e6
        pair_hz 10e6 pair_q 1.0} 10e6]
    list [near [lindex $h 0] -3.0 1e-12] [near [lindex $h 1] 0.0 1e-12]
} -result {1 1}

test model-5.2 {an amplifier fit returns the poles and zeros of its response} -body {
    lassign [amplifierCase 5.7 27e6 -640e6 120e6 35e6 46e6 0.59] frequencies response
    set fit [model::fit_amplifier $frequencies $response]
    set errors {}
    foreach {name value} {dc_gain 5.7 zero1_hz 27e6 zero2_hz -640e6 pole1_hz 35e6 pole2_hz 120e6
            pair_hz 46e6 pair_q 0.59} {
        lappend errors [expr {[relative [dict get $fit $name] $value] < 1e-6}]
    }
    lappend errors [expr {[dict get $fit fit_error_db] < 1e-6}] [expr {[dict get $fit fit_error_deg] < 1e-5}]
} -result {1 1 1 1 1 1 1 1 1}

test model-5.3 {with four real poles the fit takes the two lowest as its pair} -body {
    # the pair of 20 MHz and Q 0.4 has its poles at 10 and 40 MHz
    lassign [amplifierCase -2.0 -300e6 60e6 150e6 80e6 20e6 0.4] frequencies response
    set fit [model::fit_amplifier $frequencies $response]
    set errors {}
    foreach {name value} {dc_gain -2.0 zero1_hz 60e6 zero2_hz -300e6 pole1_hz 80e6 pole2_hz 150e6
            pair_hz 20e6 pair_q 0.4} {
        lappend errors [expr {[relative [dict get $fit $name] $value] < 1e-6}]
    }
    set errors
} -result {1 1 1 1 1 1 1}

test model-5.4 {an amplifier with complex zeros is refused} -body {
    # zeros 1 + s / (2 w) + s^2 / w^2 at 30 MHz in place of the two real ones
    lassign [amplifierCase 5.0 1e15 1e15 35e6 120e6 46e6 0.6] frequencies plain
    set response {}
    foreach f $frequencies h $plain {
        lappend response [multiply $h [list [expr {1.0 - ($f / 30e6) ** 2}] [expr {$f / (2.0 * 30e6)}]]]
    }
    model::fit_amplifier $frequencies $response
} -returnCodes error -result "the amplifier fit has complex zeros"

test model-5.5 {an amplifier with a pole pair in the right half plane is not fitted within the bench's limits} -body {
    lassign [amplifierCase 5.0 27e6 -640e6 35e6 120e6 46e6 -0.6] frequencies response
    if {[catch {model::fit_amplifier $frequencies $response} fit]} {
        error $fit
    } else {
        model::check_fit ifamp [dict get $fit fit_error_db] [dict get $fit fit_error_deg]
    }
} -returnCodes error -match glob -result "the amplifier*"

test model-5.6 {an amplifier with two pole pairs and no real pole is refused} -body {
    # a second pair at 60 MHz of Q 0.7 in place of the two real poles
    lassign [amplifierCase 5.0 27e6 -640e6 1e15 1e15 46e6 0.59] frequencies plain
    set response {}
    foreach f $frequencies h $plain {
        lappend response [divide $h [list [expr {1.0 - ($f / 60e6) ** 2}] [expr {$f / (0.7 * 60e6)}]]]
    }
    model::fit_amplifier $frequencies $response
} -returnCodes error -result "the amplifier fit has no real pole"

test model-5.7 {a quartic splits into its two quadratic factors} -body {
    # (x^2 + 3x + 2)(x^2 + 2x + 5) = x^4 + 5x^3 + 13x^2 + 19x + 10
    set factors [lsort -real -index 1 [model::quadratic_factors 5.0 13.0 19.0 10.0]]
    list [near [lindex $factors 0 0] 3.0 1e-9] [near [lindex $factors 0 1] 2.0 1e-9] \
        [near [lindex $factors 1 0] 2.0 1e-9] [near [lindex $factors 1 1] 5.0 1e-9]
} -result {1 1 1 1}

test model-5.8 {a quartic whose complex pair lies lower than its real poles splits as well} -body {
    # (x^2 + x + 4)(x^2 + 6x + 8) = x^4 + 7x^3 + 18x^2 + 32x + 32
    set factors [lsort -real -index 1 [model::quadratic_factors 7.0 18.0 32.0 32.0]]
    list [near [lindex $factors 0 0] 1.0 1e-9] [near [lindex $factors 0 1] 4.0 1e-9] \
        [near [lindex $factors 1 0] 6.0 1e-9] [near [lindex $factors 1 1] 8.0 1e-9]
} -result {1 1 1 1}

test model-5.9 {a pole pair in the right half plane is reflected, and the real poles come lowest first} -body {
    # (1 + s)(1 + s / 2)(1 - s / 2 + s^2 / 4) = 1 + s + 0.125 s^3 + 0.125 s^4, the pair at 2 with Q -0.5
    lassign [model::stable_poles 1.0 0.0 0.125 0.125] first second u v
    list [near $first -1.0 1e-9] [near $second -2.0 1e-9] [near $u 2.0 1e-9] [near $v 4.0 1e-9]
} -result {1 1 1 1}

test model-5.10 {a real pole in the right half plane is reflected} -body {
    # (1 - s)(1 + s / 2)(1 + s / 2 + s^2 / 4) = 1 - 0.5 s^2 - 0.375 s^3 - 0.125 s^4
    lassign [model::stable_poles 0.0 -0.5 -0.375 -0.125] first second u v
    list [near $first -1.0 1e-9] [near $second -2.0 1e-9] [near $u 2.0 1e-9] [near $v 4.0 1e-9]
} -result {1 1 1 1}

test model-5.11 {a denominator with no fourth-order term is refused} -body {
    model::stable_poles 1.0 1.0 1.0 0.0
} -returnCodes error -result "the amplifier fit has no fourth pole"

# arms 1000..1300 ohm and 2000..2300 ohm, 8 pF and 6 pF, so a swapped arm shows
set arms {1000 1100 1200 1300 8e-12 8e-12 8e-12 8e-12 2000 2100 2200 2300 6e-12 6e-12 6e-12 6e-12 10e3 1e-12}

test model-6.1 {combiner response at DC is the divider through R10, R20, the load, R22 and R12} -body {
    set outputs [model::combiner_response $arms 1.0]
    set divider [expr {10e3 / (1000 + 2000 + 10e3 + 2200 + 1200)}]
    list [near [lindex $outputs 0 0] $divider 1e-6] [near [lindex $outputs 2 0] -$divider 1e-6] \
        [near [lindex $outputs 1 0] 0.0 1e-6] [near [lindex $outputs 3 0] 0.0 1e-6]
} -result {1 1 1 1}

proc combinerCase {values} {
    set frequencies {}
    set responses {{} {} {} {}}
    for {set k 0} {$k <= 32} {incr k} {
        set f [expr {1e6 * pow(40.0, $k / 32.0)}]
        lappend frequencies $f
        set n 0
        foreach output [model::combiner_response $values $f] {
            lset responses $n [concat [lindex $responses $n] [list $output]]
            incr n
        }
    }
    return [list $frequencies $responses]
}

# nominal arms of about 1 kohm and 8 pF, 2 kohm and 6.1 pF, one of them at twice its value
proc faultyCombiner {index} {
    set values {1000 1000 1000 1000 8e-12 8e-12 8e-12 8e-12 2000 2000 2000 2000 6.1e-12 6.1e-12 6.1e-12 6.1e-12 9.8e3 0.98e-12}
    lset values $index [expr {2.0 * [lindex $values $index]}]
    return [model::fit_combiner {*}[combinerCase $values]]
}

test model-6.2 {a combiner fit finds R10 at twice the other first-stage arms} -body {
    set fit [faultyCombiner 0]
    list [expr {[dict get $fit fit_error_db] < 1e-2}] [expr {[dict get $fit fit_error_deg] < 0.1}] \
        [near [expr {[dict get $fit combiner_r10_ohm] / [dict get $fit combiner_r12_ohm]}] 2.0 0.1] \
        [near [expr {[dict get $fit combiner_r11_ohm] / [dict get $fit combiner_r13_ohm]}] 1.0 0.05]
} -result {1 1 1 1}

test model-6.3 {a combiner fit finds R13 at twice the other first-stage arms} -body {
    set fit [faultyCombiner 3]
    list [expr {[dict get $fit fit_error_db] < 1e-2}] \
        [near [expr {[dict get $fit combiner_r13_ohm] / [dict get $fit combiner_r11_ohm]}] 2.0 0.1] \
        [near [expr {[dict get $fit combiner_r10_ohm] / [dict get $fit combiner_r12_ohm]}] 1.0 0.05]
} -result {1 1 1}

test model-6.4 {a combiner fit needs all four responses} -body {
    lassign [combinerCase $arms] frequencies responses
    model::fit_combiner $frequencies [lrange $responses 0 2]
} -returnCodes error -result "four combiner responses expected, 3 given"

test model-6.5 {a combiner response of zero is refused} -body {
    lassign [combinerCase $arms] frequencies responses
    lset responses 1 [lrepeat [llength $frequencies] {0.0 0.0}]
    model::fit_combiner $frequencies $responses
} -returnCodes error -result "a combiner response of zero"

test model-7.1 {fit errors within 0.1 dB and 1 degree pass, and either beyond fails} -body {
    list [catch {model::check_fit ifamp_i 0.05 0.5}] [catch {model::check_fit ifamp_i 0.2 0.5}] \
        [catch {model::check_fit combiner 0.05 2.0}]
} -result {0 1 1}

proc switchPrinted {} {
    set printed {}
    for {set state 0} {$state < 8} {incr state} {
        lappend printed state${state}_switch_gain [expr {0.9 + 0.01 * $state}]
    }
    return $printed
}

test model-8.1 {the switch gain is the mean over the eight test states} -body {
    near [model::switch_gain [switchPrinted]] 0.935 1e-12
} -result 1

test model-8.2 {a missing test state is refused} -body {
    model::switch_gain [dict remove [switchPrinted] state5_switch_gain]
} -returnCodes error -result "no state5_switch_gain"

test model-8.3 {a garbled or zero switch gain is refused} -body {
    list [catch {model::switch_gain [dict replace [switchPrinted] state2_switch_gain x0.9]}] \
        [catch {model::switch_gain [dict replace [switchPrinted] state6_switch_gain 0.0]}]
} -result {1 1}

# the channel records place the LO at 50 MHz
proc channelWithLo {arguments} {
    set saved $model::oscillator
    set model::oscillator 50e6
    set status [catch {model::channel {*}$arguments} result]
    set model::oscillator $saved
    return -code $status $result
}

test model-9.1 {channel IRR and gain with the RF fitted at each tone} -body {
    set figures [channelWithLo [list [file join $cases channel_record.txt]]]
    list [near [dict get $figures gain14_db] [expr {20.0 * log10(0.30 / 0.021)}] 1e-6] \
        [near [dict get $figures gain18_db] [expr {20.0 * log10(0.36 / 0.019)}] 1e-6] \
        [near [dict get $figures irr14_db] [expr {20.0 * log10((0.30 / 0.021) / (0.006 / 0.020))}] 1e-6] \
        [near [dict get $figures irr18_db] [expr {20.0 * log10((0.36 / 0.019) / (0.0045 / 0.022))}] 1e-6]
} -result {1 1 1 1}

test model-9.2 {channel IRR and gain against a given RF amplitude} -body {
    set figures [channelWithLo [list [file join $cases channel_record.txt] 0.02]]
    list [near [dict get $figures gain14_db] [expr {20.0 * log10(0.30 / 0.02)}] 1e-6] \
        [near [dict get $figures gain18_db] [expr {20.0 * log10(0.36 / 0.02)}] 1e-6] \
        [near [dict get $figures irr14_db] [expr {20.0 * log10(0.30 / 0.006)}] 1e-6] \
        [near [dict get $figures irr18_db] [expr {20.0 * log10(0.36 / 0.0045)}] 1e-6]
} -result {1 1 1 1}

test model-9.3 {a channel record that ends inside the image window is refused} -body {
    channelWithLo [list [file join $cases channel_truncated.txt]]
} -returnCodes error -match glob -result "*is not inside the record*"

test model-9.4 {a channel record without the IF outputs is refused} -body {
    channelWithLo [list [file join $cases half_open.txt] 0.02]
} -returnCodes error -match glob -result "*no column ifp"

test model-10.1 {the worst difference is found in either figure and in either order} -body {
    list [model::worst_difference {a 1.0 b 5.0} {a 1.5 b 4.0} {a b}] \
        [model::worst_difference {a 1.5 b 4.0} {a 1.0 b 5.0} {a b}] \
        [model::worst_difference {a 3.0 b 1.0} {a 1.0 b 1.5} {a b}] \
        [model::worst_difference {a 3.0 b 1.0} {a 1.0 b 1.5} {b}]
} -result {1.0 1.0 2.0 0.5}

test model-10.2 {a figure missing from one side is refused} -body {
    model::worst_difference {a 1.0 b 2.0} {a 1.0} {a b}
} -returnCodes error -result "no b to compare"

test model-11.1 {linear solution needs a row exchange} -body {
    set x [model::solve {{0.0 2.0 1.0} {1.0 1.0 0.0} {2.0 0.0 3.0}} {7.0 3.0 11.0}]
    list [near [lindex $x 0] 1.0 1e-12] [near [lindex $x 1] 2.0 1e-12] [near [lindex $x 2] 3.0 1e-12]
} -result {1 1 1}

test model-11.2 {a singular system is refused} -body {
    model::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0}
} -returnCodes error -result "singular system"

set cases [file join $root tests cases]

# IM3 = 20 log10(2 mV / 0.1 V) = -33.98 dBc, so IIP3 = -20 + 16.99 dBm
test model-12.1 {IIP3 from the weaker tone and the stronger product} -body {
    set figures [model::iip3 [file join $cases twotone_record.txt] -20.0]
    list [near [dict get $figures im3_dbc] -33.9794 1e-3] [near [dict get $figures iip3_dbm] -3.0103 1e-3] \
        [near [dict get $figures twotone_output_v] 0.1 1e-5]
} -result {1 1 1}

test model-12.2 {the stronger product counts on either side} -body {
    set figures [model::iip3 [file join $cases twotone_swapped.txt] -20.0]
    near [dict get $figures im3_dbc] -33.9794 1e-3
} -result 1

# 3 mV against 0.1 V at 38 MHz: -30.46 dBc
test model-12.3 {another tone pair on other columns} -body {
    set figures [model::iip3 [file join $cases twotone_record.txt] -20.0 rfp rfn {40e6 42e6}]
    near [dict get $figures im3_dbc] -30.4576 1e-3
} -result 1

test model-12.4 {a two-tone record that ends inside the window is refused} -body {
    model::iip3 [file join $cases twotone_short.txt] -20.0
} -returnCodes error -match glob -result {*is not inside the record*}

# trim deck
set trimLog {Circuit: sulharmix model bench
No. of Data Rows : 1
trim_gain_step_db = 0.0377961
trim_gain_phase_deg = -0.0195871
trim_phase_gain_db = -0.0217113
trim_phase_step_deg = -0.312345
Note: Simulation executed from .control section
}

test model-9.1 {trim steps read from the trim deck's log in the model's order} -body {
    model::trim_steps $trimLog
} -result {trim_gain_step_db 0.0377961 trim_phase_gain_db -0.0217113 trim_phase_step_deg -0.312345 trim_gain_phase_deg -0.0195871}

test model-9.2 {a missing trim step fails} -body {
    model::trim_steps [string map {"trim_phase_gain_db = -0.0217113\n" ""} $trimLog]
} -returnCodes error -result "0 lines of trim_phase_gain_db in the trim deck's log, one expected"

test model-9.3 {a garbled trim step fails} -body {
    model::trim_steps [string map {"-0.312345" "-0.31e-"} $trimLog]
} -returnCodes error -result {trim_phase_step_deg is "-0.31e-" in the trim deck's log}

test model-9.4 {a trim step printed twice fails} -body {
    model::trim_steps "$trimLog\ntrim_gain_step_db = 0.04\n"
} -returnCodes error -result "2 lines of trim_gain_step_db in the trim deck's log, one expected"

test model-9.5 {a failed measure's empty value fails} -body {
    model::trim_steps [string map {"= 0.0377961" "="} $trimLog]
} -returnCodes error -match glob -result {*trim_gain_step_db*}

test model-9.6 {the trim_steps deck's title and control section are changed for the trim deck's} -body {
    set circuit [makeFile "sulharmix trim steps\nv1 a 0 1\n.control\nac lin 1 1 1\necho sweep\n.endc\n.end" steps.sp]
    set control [makeFile "sulharmix model trim\n* note\n.control\necho four codes\n.endc\n.end" trim.sp]
    model::trim_deck_changes $circuit $control
} -result [list "sulharmix trim steps" "sulharmix model trim" ".control\nac lin 1 1 1\necho sweep\n.endc" ".control\necho four codes\n.endc"]

test model-9.7 {a deck without a control section fails} -body {
    model::control_section [makeFile "sulharmix trim steps\nv1 a 0 1\n.end" nocontrol.sp]
} -returnCodes error -match glob -result {*0 .control sections, one expected}

test model-9.8 {a deck with two control sections fails} -body {
    model::control_section [makeFile ".control\necho 1\n.endc\n.control\necho 2\n.endc" twocontrol.sp]
} -returnCodes error -match glob -result {*2 .control sections, one expected}

cleanupTests
