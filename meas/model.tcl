source [file join [file dirname [file normalize [info script]]] irr.tcl]

namespace eval model {
    variable intermediate 16e6
    variable wantedRf 2.456e9
    variable duration 250e-9
    variable coreStart 200e-9
    # open-circuit amplitude of the core bench's RF source
    variable coreSource 0.02
    variable sweepStep 375e-9
    variable sweepSettle 125e-9
    variable sweepLevels 11
    variable twoTones {15e6 17e6}
    variable twoToneStart 200e-9
    variable twoToneDuration 1e-6
    variable pi [expr {acos(-1.0)}]

    # channel run: two tones, each fitted over whole cycles in the wanted window and in the image window
    variable oscillator 1.22e9
    variable channelTones {14e6 18e6}
    variable channelStarts {200e-9 800e-9}
    variable channelDuration 500e-9

    # worst error that a block's fit may leave, and the combiner's values in the model's order
    variable fitLimitDb 0.1
    variable fitLimitDeg 1.0
    variable combinerNames {
        combiner_r10_ohm combiner_r11_ohm combiner_r12_ohm combiner_r13_ohm
        combiner_c10_f combiner_c11_f combiner_c12_f combiner_c13_f
        combiner_r20_ohm combiner_r21_ohm combiner_r22_ohm combiner_r23_ohm
        combiner_c20_f combiner_c21_f combiner_c22_f combiner_c23_f
        combiner_rd_ohm combiner_cd_f
    }
    # the IF load of the specification, with 30 fF of wire at each output
    variable loadOhm 10e3
    variable loadFarad 1e-12
    variable wireFarad 30e-15

    # fundamental of vsat tanh(x / vsat) driven by a sine, at 1 dB compression, over vsat
    variable tanhOp1db 0.6352

    # the Q path's steps per trim code at 16 MHz, as the trim deck prints them
    variable trimNames {trim_gain_step_db trim_phase_gain_db trim_phase_step_deg trim_gain_phase_deg}
}

proc model::fit {record plus minus frequency t0 duration} {
    if {$minus eq ""} {
        set values [irr::column $record $plus]
    } else {
        set values [irr::difference $record $plus $minus]
    }
    return [irr::fit_tone $record $values $frequency $t0 $duration]
}

proc model::positive {name value} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "$name is $value, a positive figure expected"
    }
    return $value
}

# mixer gains, Q against I, and the IF operating point, from the core bench's record
proc model::core_parameters {path} {
    variable intermediate
    variable wantedRf
    variable duration
    variable coreStart
    variable coreSource
    set record [irr::read_record $path]
    set rf [positive "RF amplitude" [dict get [fit $record rfp rfn $wantedRf $coreStart $duration] amplitude]]
    set fitI [fit $record mip min $intermediate $coreStart $duration]
    set fitQ [fit $record mqp mqn $intermediate $coreStart $duration]
    set output [fit $record ifp ifn $intermediate $coreStart $duration]
    set common {}
    foreach p [irr::column $record ifp] n [irr::column $record ifn] {
        lappend common [expr {($p + $n) / 2.0}]
    }
    set cm [irr::fit_tone $record $common $intermediate $coreStart $duration]
    set vbias [fit $record vbias "" $intermediate $coreStart $duration]
    return [list \
        core_i_gain [expr {[positive "I amplitude" [dict get $fitI amplitude]] / $rf}] \
        core_q_gain [expr {[positive "Q amplitude" [dict get $fitQ amplitude]] / $rf}] \
        core_q_phase_deg [irr::wrap_deg [expr {[dict get $fitQ phase_deg] - [dict get $fitI phase_deg]}]] \
        core_offset_v [dict get $output offset] \
        core_output_cm_v [dict get $cm offset] \
        core_vbias_v [dict get $vbias offset] \
        core_rf_per_source [expr {$rf / $coreSource}]]
}

# output amplitude where the gain has fallen 1 dB below the first level, interpolated in dB
proc model::compression_point {inputs outputs} {
    set small [expr {[lindex $outputs 0] / [lindex $inputs 0]}]
    set previous {}
    foreach in $inputs out $outputs {
        set drop [expr {20.0 * log10(($out / $in) / $small)}]
        set level [expr {20.0 * log10($out)}]
        if {$drop <= -1.0} {
            if {$previous eq ""} {
                error "the first level is already compressed"
            }
            lassign $previous dropBefore levelBefore
            set fraction [expr {(-1.0 - $dropBefore) / ($drop - $dropBefore)}]
            return [expr {10.0 ** (($levelBefore + $fraction * ($level - $levelBefore)) / 20.0)}]
        }
        set previous [list $drop $level]
    }
    error "no 1 dB compression up to [format %.3g [lindex $outputs end]] V"
}

# the level sweep holds eleven 375 ns steps, each read over its last 250 ns
proc model::compression {path} {
    variable intermediate
    variable duration
    variable sweepStep
    variable sweepSettle
    variable sweepLevels
    set record [irr::read_record $path]
    set figures {}
    foreach path {i q} {
        set inputs {}
        set outputs {}
        for {set n 0} {$n < $sweepLevels} {incr n} {
            set t0 [expr {$n * $sweepStep + $sweepSettle}]
            lappend inputs [positive "$path input" \
                [dict get [fit $record m${path}p m${path}n $intermediate $t0 $duration] amplitude]]
            lappend outputs [positive "$path output" \
                [dict get [fit $record if${path}p if${path}n $intermediate $t0 $duration] amplitude]]
        }
        lappend figures ifamp_${path}_op1db_v [compression_point $inputs $outputs]
    }
    return $figures
}

# drive u at which the fundamental of tanh(u sin) over u has fallen to ratio
proc model::tanh_drive {ratio} {
    variable pi
    if {!($ratio > 0.5 && $ratio < 1.0)} {
        error "a gain ratio of $ratio is outside the tanh fit (0.5 to 1)"
    }
    set low 1e-6
    set high 5.0
    for {set step 0} {$step < 60} {incr step} {
        set u [expr {($low + $high) / 2.0}]
        set sum 0.0
        for {set k 0} {$k < 256} {incr k} {
            set s [expr {sin(2.0 * $pi * ($k + 0.5) / 256)}]
            set sum [expr {$sum + tanh($u * $s) * $s}]
        }
        if {2.0 * $sum / 256 / $u > $ratio} {
            set low $u
        } else {
            set high $u
        }
    }
    return $u
}

# mixer output at 1 dB compression for a tanh that loses as much gain at the high level
proc model::core_compression {low high linearOutput} {
    variable tanhOp1db
    set u [tanh_drive [expr {double($high) / $low}]]
    return [expr {$tanhOp1db * $linearOutput / $u}]
}

# one `define line, which model_tb.sv passes to the model's parameter list
proc model::write_parameters {path parameters} {
    variable combinerNames
    variable trimNames
    set names [list core_i_gain core_q_gain core_q_phase_deg core_i_op1db_v core_q_op1db_v \
        core_offset_v core_output_cm_v core_vbias_v]
    foreach amplifier {i q} {
        foreach name {dc_gain zero1_hz zero2_hz pole1_hz pole2_hz pair_hz pair_q op1db_v} {
            lappend names ifamp_${amplifier}_$name
        }
    }
    lappend names {*}$combinerNames testmode_switch_gain {*}$trimNames
    set items {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no model parameter $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "model parameter $name is \"$value\""
        }
        lappend items ".$name\([format %.9g $value]\)"
    }
    set channel [open $path w]
    puts $channel "`define MODEL_PARAMETERS [join $items {, }]"
    close $channel
}

# wanted window 200 to 450 ns and image window 550 to 800 ns, as in the chain bench
proc model::irr {path rfAmplitude} {
    variable intermediate
    variable duration
    set record [irr::read_record $path]
    set wanted [positive "wanted output" [dict get [fit $record ifp ifn $intermediate 200e-9 $duration] amplitude]]
    set image [positive "image output" [dict get [fit $record ifp ifn $intermediate 550e-9 $duration] amplitude]]
    set fitI [fit $record ifi "" $intermediate 200e-9 $duration]
    set fitQ [fit $record ifq "" $intermediate 200e-9 $duration]
    set iq [irr::expression [dict get $fitI amplitude] [dict get $fitI phase_deg] \
        [dict get $fitQ amplitude] [dict get $fitQ phase_deg]]
    return [list irr_db [expr {20.0 * log10($wanted / $image)}] irr_iq_db [dict get $iq irr_db] \
        gain_db [expr {20.0 * log10($wanted / [positive "RF amplitude" $rfAmplitude])}]]
}

# IIP3 from the weaker of the two tones against the stronger third-order product
proc model::iip3 {path toneDbm {plus ifp} {minus ifn} {frequencies {}}} {
    variable twoTones
    variable twoToneStart
    variable twoToneDuration
    if {![llength $frequencies]} {
        set frequencies $twoTones
    }
    set record [irr::read_record $path]
    lassign $frequencies low high
    set products [list [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]]
    set tones {}
    foreach frequency $frequencies {
        lappend tones [positive "tone at $frequency Hz" \
            [dict get [fit $record $plus $minus $frequency $twoToneStart $twoToneDuration] amplitude]]
    }
    set thirds {}
    foreach frequency $products {
        lappend thirds [positive "product at $frequency Hz" \
            [dict get [fit $record $plus $minus $frequency $twoToneStart $twoToneDuration] amplitude]]
    }
    set tone [tcl::mathfunc::min {*}$tones]
    set third [tcl::mathfunc::max {*}$thirds]
    set im3 [expr {20.0 * log10($third / $tone)}]
    return [list iip3_dbm [expr {$toneDbm - $im3 / 2.0}] im3_dbc $im3 \
        twotone_output_v $tone]
}

# .ac record written by wrdata with wr_singlescale and wr_vecnames, each response as name_re and name_im
proc model::read_response {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $header]} {
            set header [string tolower $fields]
            if {[lindex $header 0] ne "frequency"} {
                error "$path: header must begin with frequency"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $lineNumber: [llength $fields] fields, [llength $header] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $lineNumber: unparsed field \"$field\""
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 8} {
        error "$path: [llength $rows] frequencies, at least 8 needed"
    }

    set frequencies {}
    foreach row $rows {
        set f [expr {double([lindex $row 0])}]
        if {[llength $frequencies] && !($f > [lindex $frequencies end])} {
            error "$path: frequency $f does not rise"
        }
        lappend frequencies $f
    }
    set response [dict create frequency $frequencies]
    foreach name $names {
        set re [lsearch -exact $header [string tolower ${name}_re]]
        set im [lsearch -exact $header [string tolower ${name}_im]]
        if {$re < 0 || $im < 0} {
            error "$path: no ${name}_re and ${name}_im"
        }
        set values {}
        foreach row $rows {
            lappend values [list [expr {double([lindex $row $re])}] [expr {double([lindex $row $im])}]]
        }
        dict set response $name $values
    }
    return $response
}

# Gaussian elimination with partial pivoting
proc model::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $best $k])} {
                set best $i
            }
        }
        if {[lindex $matrix $best $k] == 0.0} {
            error "singular system"
        }
        if {$best != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $best]
            lset matrix $best $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $best]
            lset vector $best $value
        }
        set pivot [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $pivot}]
            if {$factor == 0.0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $vector $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $k $j] * [lindex $result $j]}]
        }
        lset result $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $result
}

# least squares by the normal equations, rows of a design matrix against targets
proc model::least_squares {rows targets} {
    set n [llength [lindex $rows 0]]
    set normal [lrepeat $n [lrepeat $n 0.0]]
    set right [lrepeat $n 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $a * $target}]
            for {set j 0} {$j < $n} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

# worst magnitude and phase error of a fitted response against the measured one
proc model::fit_error {fitted measured} {
    variable pi
    set worstDb 0.0
    set worstDeg 0.0
    foreach f $fitted m $measured {
        lassign $f fr fi
        lassign $m mr mi
        set size [expr {$mr * $mr + $mi * $mi}]
        if {!($size > 0)} {
            error "a measured response of zero"
        }
        set re [expr {($fr * $mr + $fi * $mi) / $size}]
        set im [expr {($fi * $mr - $fr * $mi) / $size}]
        set worstDb [expr {max($worstDb, abs(10.0 * log10($re * $re + $im * $im)))}]
        set worstDeg [expr {max($worstDeg, abs(atan2($im, $re) * 180.0 / $pi))}]
    }
    return [list $worstDb $worstDeg]
}

proc model::check_fit {block worstDb worstDeg} {
    variable fitLimitDb
    variable fitLimitDeg
    if {!($worstDb <= $fitLimitDb && $worstDeg <= $fitLimitDeg)} {
        error [format "the %s fit is off by up to %.3g dB and %.3g degrees" $block $worstDb $worstDeg]
    }
}

# (1 + j f / pole1) (1 + j f / pole2) (1 - (f / pair)^2 + j f / (q pair))
proc model::denominator {pole1 pole2 pair q f} {
    set realRe [expr {1.0 - $f * $f / ($pole1 * $pole2)}]
    set realIm [expr {$f / $pole1 + $f / $pole2}]
    set pairRe [expr {1.0 - ($f / $pair) ** 2}]
    set pairIm [expr {$f / ($q * $pair)}]
    return [list [expr {$realRe * $pairRe - $realIm * $pairIm}] [expr {$realRe * $pairIm + $realIm * $pairRe}]]
}

# gain (1 + j f / zero1) (1 + j f / zero2) over the denominator above
proc model::amplifier_response {parameters frequency} {
    dict with parameters {}
    set f $frequency
    set numRe [expr {1.0 - $f * $f / ($zero1_hz * $zero2_hz)}]
    set numIm [expr {$f / $zero1_hz + $f / $zero2_hz}]
    lassign [denominator $pole1_hz $pole2_hz $pair_hz $pair_q $f] denRe denIm
    set size [expr {$denRe * $denRe + $denIm * $denIm}]
    return [list [expr {$dc_gain * ($numRe * $denRe + $numIm * $denIm) / $size}] \
        [expr {$dc_gain * ($numIm * $denRe - $numRe * $denIm) / $size}]]
}

# x^4 + a x^3 + b x^2 + c x + d as two real quadratics {u v} of x^2 + u x + v, by Ferrari's method:
# in y = x + a/4 the quartic y^4 + p y^2 + q y + r is (y^2 + m)^2 - (alpha y - q / (2 alpha))^2, where m
# is the root of the resolvent cubic above p/2 and alpha^2 = 2m - p
proc model::quadratic_factors {a b c d} {
    set p [expr {$b - 3.0 * $a * $a / 8.0}]
    set q [expr {$c - $a * $b / 2.0 + $a ** 3 / 8.0}]
    set r [expr {$d - $a * $c / 4.0 + $a * $a * $b / 16.0 - 3.0 * $a ** 4 / 256.0}]

    # the resolvent 8m^3 - 4p m^2 - 8r m + 4pr - q^2 is -q^2 at m = p/2 and rises without bound
    set low [expr {$p / 2.0}]
    set span [expr {1.0 + abs($p) + sqrt(abs($r)) + abs($q)}]
    set high [expr {$low + $span}]
    while {8.0 * $high ** 3 - 4.0 * $p * $high ** 2 - 8.0 * $r * $high + 4.0 * $p * $r - $q * $q < 0.0} {
        set high [expr {$high + $span}]
        set span [expr {2.0 * $span}]
    }
    for {set step 0} {$step < 200} {incr step} {
        set m [expr {($low + $high) / 2.0}]
        if {8.0 * $m ** 3 - 4.0 * $p * $m ** 2 - 8.0 * $r * $m + 4.0 * $p * $r - $q * $q < 0.0} {
            set low $m
        } else {
            set high $m
        }
    }
    set m [expr {($low + $high) / 2.0}]
    set alpha [expr {sqrt(max(0.0, 2.0 * $m - $p))}]
    if {$alpha == 0.0} {
        error "the quartic has no real quadratic factors by this method"
    }
    set beta [expr {$q / (2.0 * $alpha)}]

    # back from y to x: y^2 + s y + t becomes x^2 + (s + a/2) x + (t + s a/4 + a^2/16)
    set factors {}
    foreach {s t} [list [expr {-$alpha}] [expr {$m + $beta}] $alpha [expr {$m - $beta}]] {
        lappend factors [list [expr {$s + $a / 2.0}] [expr {$t + $s * $a / 4.0 + $a * $a / 16.0}]]
    }
    return $factors
}

# The denominator 1 + a1 s + a2 s^2 + a3 s^3 + a4 s^4 as two real poles and a pair {first second u v}, the
# poles being the roots first and second and those of s^2 + u s + v. The quartic is split into two
# quadratics, one of which must have real roots. Where both have, the two lowest roots form the pair.
# A band cannot place a pole far above it, and the iteration, which sees only the denominator's magnitude,
# may leave one in the right half plane. Such a pole is reflected into the left half plane, which keeps
# the magnitude, and the caller fits the numerator again.
proc model::stable_poles {a1 a2 a3 a4} {
    if {$a4 == 0.0} {
        error "the amplifier fit has no fourth pole"
    }
    set roots {}
    set pairs {}
    foreach factor [quadratic_factors [expr {$a3 / $a4}] [expr {$a2 / $a4}] [expr {$a1 / $a4}] [expr {1.0 / $a4}]] {
        lassign $factor u v
        set discriminant [expr {$u * $u - 4.0 * $v}]
        if {$discriminant >= 0.0} {
            set root [expr {sqrt($discriminant)}]
            lappend roots [expr {-abs((-$u - $root) / 2.0)}] [expr {-abs((-$u + $root) / 2.0)}]
        } else {
            lappend pairs [list [expr {abs($u)}] $v]
        }
    }
    if {[llength $roots] == 0} {
        error "the amplifier fit has no real pole"
    }
    set roots [lsort -real -decreasing $roots]
    if {[llength $pairs] == 0} {
        lassign $roots first second
        set pairs [list [list [expr {-($first + $second)}] [expr {$first * $second}]]]
        set roots [lrange $roots 2 end]
    }
    lassign $roots first second
    lassign [lindex $pairs 0] u v
    if {!($u > 0 && $v > 0 && $first < 0 && $second < 0)} {
        error "the amplifier fit has a pole on the imaginary axis"
    }
    return [list $first $second $u $v]
}

# Two zeros over four poles, fitted by Sanathanan-Koerner iteration in s normalised to 16 MHz:
# (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2 + a3 s^3 + a4 s^4), each pass weighted by the last denominator.
# The columns are scaled to unit size, because s^4 spans seven decades over the band.
proc model::fit_amplifier {frequencies response} {
    variable intermediate
    set weights [lrepeat [llength $frequencies] 1.0]
    for {set pass 0} {$pass < 20} {incr pass} {
        set rows {}
        set targets {}
        foreach f $frequencies h $response weight $weights {
            set w [expr {$f / $intermediate}]
            lassign $h hr hi
            # s = jw, s^2 = -w^2, s^3 = -jw^3, s^4 = w^4, and -H s^k for the denominator terms
            set w2 [expr {$w * $w}]
            set w3 [expr {$w2 * $w}]
            set w4 [expr {$w2 * $w2}]
            lappend rows [list [expr {1.0 / $weight}] 0.0 [expr {-$w2 / $weight}] \
                [expr {$hi * $w / $weight}] [expr {$hr * $w2 / $weight}] [expr {-$hi * $w3 / $weight}] \
                [expr {-$hr * $w4 / $weight}]]
            lappend targets [expr {$hr / $weight}]
            lappend rows [list 0.0 [expr {$w / $weight}] 0.0 \
                [expr {-$hr * $w / $weight}] [expr {$hi * $w2 / $weight}] [expr {$hr * $w3 / $weight}] \
                [expr {-$hi * $w4 / $weight}]]
            lappend targets [expr {$hi / $weight}]
        }
        set scales {}
        for {set k 0} {$k < 7} {incr k} {
            set size 0.0
            foreach row $rows {
                set size [expr {$size + [lindex $row $k] ** 2}]
            }
            lappend scales [expr {$size > 0.0 ? 1.0 / sqrt($size) : 1.0}]
        }
        set scaled {}
        foreach row $rows {
            set line {}
            foreach value $row scale $scales {
                lappend line [expr {$value * $scale}]
            }
            lappend scaled $line
        }
        set solution {}
        foreach value [least_squares $scaled $targets] scale $scales {
            lappend solution [expr {$value * $scale}]
        }
        lassign $solution b0 b1 b2 a1 a2 a3 a4
        set weights {}
        foreach f $frequencies {
            set w [expr {$f / $intermediate}]
            lappend weights [expr {hypot(1.0 - $a2 * $w * $w + $a4 * $w ** 4, $a1 * $w - $a3 * $w ** 3)}]
        }
    }

    lassign [stable_poles $a1 $a2 $a3 $a4] first second u v
    set pole1 [expr {-$first * $intermediate}]
    set pole2 [expr {-$second * $intermediate}]
    set pair [expr {$intermediate * sqrt($v)}]
    set q [expr {sqrt($v) / $u}]

    # numerator by linear least squares over the band, against the denominator with unit DC value
    set rows {}
    set targets {}
    foreach f $frequencies h $response {
        set w [expr {$f / $intermediate}]
        lassign [denominator $pole1 $pole2 $pair $q $f] denRe denIm
        set size [expr {$denRe * $denRe + $denIm * $denIm}]
        # s^k / D for k = 0, 1, 2, with s = jw
        set inverseRe [expr {$denRe / $size}]
        set inverseIm [expr {-$denIm / $size}]
        lassign $h hr hi
        lappend rows [list $inverseRe [expr {-$w * $inverseIm}] [expr {-$w * $w * $inverseRe}]]
        lappend targets $hr
        lappend rows [list $inverseIm [expr {$w * $inverseRe}] [expr {-$w * $w * $inverseIm}]]
        lappend targets $hi
    }
    lassign [least_squares $rows $targets] b0 b1 b2

    # zeros: b0 (1 + t s) (1 + t2 s), where t and t2 are the roots of x^2 - (b1 / b0) x + b2 / b0
    set sum [expr {$b1 / $b0}]
    set product [expr {$b2 / $b0}]
    set discriminant [expr {$sum * $sum - 4.0 * $product}]
    if {$discriminant < 0} {
        error "the amplifier fit has complex zeros"
    }
    set t [expr {($sum + ($sum >= 0 ? 1 : -1) * sqrt($discriminant)) / 2.0}]
    if {$t == 0.0 || $product == 0.0} {
        error "the amplifier fit has a zero at infinity"
    }
    set t2 [expr {$product / $t}]

    set parameters [dict create dc_gain $b0 \
        zero1_hz [expr {$intermediate / $t}] zero2_hz [expr {$intermediate / $t2}] \
        pole1_hz $pole1 pole2_hz $pole2 pair_hz $pair pair_q $q]
    set fitted {}
    foreach f $frequencies {
        lappend fitted [amplifier_response $parameters $f]
    }
    lassign [fit_error $fitted $response] worstDb worstDeg
    dict set parameters fit_error_db $worstDb
    dict set parameters fit_error_deg $worstDeg
    return $parameters
}

# OP - ON of the two-stage combiner for a unit drive at each input, in the model's node order.
# Parameters are in the order of combinerNames.
proc model::combiner_response {values frequency} {
    variable pi
    variable loadOhm
    variable loadFarad
    variable wireFarad
    set w [expr {2.0 * $pi * $frequency}]
    set n 8

    # admittance matrix of the inner nodes and the drive of the four inputs, as re and im lists
    set yRe [lrepeat $n [lrepeat [expr {$n + 4}] 0.0]]
    set yIm $yRe
    set branches {}
    for {set k 0} {$k < 4} {incr k} {
        set previous [expr {($k + 3) % 4}]
        lappend branches [list $k [expr {$n + $k}] [expr {1.0 / [lindex $values $k]}] 0.0]
        lappend branches [list $k [expr {$n + $previous}] 0.0 [expr {$w * [lindex $values [expr {4 + $k}]]}]]
        lappend branches [list [expr {4 + $k}] $k [expr {1.0 / [lindex $values [expr {8 + $k}]]}] 0.0]
        lappend branches [list [expr {4 + $k}] $previous 0.0 [expr {$w * [lindex $values [expr {12 + $k}]]}]]
    }
    lappend branches [list 5 7 [expr {1.0 / [lindex $values 16]}] [expr {$w * [lindex $values 17]}]]
    lappend branches [list 4 6 [expr {1.0 / $loadOhm}] [expr {$w * $loadFarad}]]
    lappend branches [list 4 -1 0.0 [expr {$w * $wireFarad}]]
    lappend branches [list 6 -1 0.0 [expr {$w * $wireFarad}]]
    foreach branch $branches {
        lassign $branch a b g c
        foreach {x y} [list $a $b $b $a] {
            if {$x < 0 || $x >= $n} continue
            lset yRe $x $x [expr {[lindex $yRe $x $x] + $g}]
            lset yIm $x $x [expr {[lindex $yIm $x $x] + $c}]
            if {$y < 0} continue
            # a driven input moves to the right-hand side with its sign reversed
            lset yRe $x $y [expr {[lindex $yRe $x $y] - $g}]
            lset yIm $x $y [expr {[lindex $yIm $x $y] - $c}]
        }
    }

    # complex elimination on [Y | -Yu]; the matrix is symmetric with a dominant diagonal, so no pivoting
    for {set i 0} {$i < $n} {incr i} {
        for {set j $n} {$j < $n + 4} {incr j} {
            lset yRe $i $j [expr {-[lindex $yRe $i $j]}]
            lset yIm $i $j [expr {-[lindex $yIm $i $j]}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pr [lindex $yRe $k $k]
        set pi_ [lindex $yIm $k $k]
        set size [expr {$pr * $pr + $pi_ * $pi_}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set ar [lindex $yRe $i $k]
            set ai [lindex $yIm $i $k]
            if {$ar == 0.0 && $ai == 0.0} continue
            set fr [expr {($ar * $pr + $ai * $pi_) / $size}]
            set fi [expr {($ai * $pr - $ar * $pi_) / $size}]
            for {set j [expr {$k + 1}]} {$j < $n + 4} {incr j} {
                set br [lindex $yRe $k $j]
                set bi [lindex $yIm $k $j]
                lset yRe $i $j [expr {[lindex $yRe $i $j] - ($fr * $br - $fi * $bi)}]
                lset yIm $i $j [expr {[lindex $yIm $i $j] - ($fr * $bi + $fi * $br)}]
            }
        }
    }
    set vRe [lrepeat $n [lrepeat 4 0.0]]
    set vIm $vRe
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set pr [lindex $yRe $k $k]
        set pi_ [lindex $yIm $k $k]
        set size [expr {$pr * $pr + $pi_ * $pi_}]
        for {set input 0} {$input < 4} {incr input} {
            set sr [lindex $yRe $k [expr {$n + $input}]]
            set si [lindex $yIm $k [expr {$n + $input}]]
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                set ar [lindex $yRe $k $j]
                set ai [lindex $yIm $k $j]
                set xr [lindex $vRe $j $input]
                set xi [lindex $vIm $j $input]
                set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
                set si [expr {$si - ($ar * $xi + $ai * $xr)}]
            }
            lset vRe $k $input [expr {($sr * $pr + $si * $pi_) / $size}]
            lset vIm $k $input [expr {($si * $pr - $sr * $pi_) / $size}]
        }
    }
    set outputs {}
    for {set input 0} {$input < 4} {incr input} {
        lappend outputs [list [expr {[lindex $vRe 4 $input] - [lindex $vRe 6 $input]}] \
            [expr {[lindex $vIm 4 $input] - [lindex $vIm 6 $input]}]]
    }
    return $outputs
}

# residuals of log-parameters against the four responses, each scaled by its RMS over the sweep,
# then the pull towards the reference, which settles the directions that the responses leave free
proc model::combiner_residuals {logValues frequencies responses scales reference pull} {
    set values {}
    foreach value $logValues {
        lappend values [expr {exp($value)}]
    }
    set residuals {}
    foreach f $frequencies measured $responses {
        foreach fitted [combiner_response $values $f] m $measured scale $scales {
            lappend residuals [expr {([lindex $fitted 0] - [lindex $m 0]) / $scale}] \
                [expr {([lindex $fitted 1] - [lindex $m 1]) / $scale}]
        }
    }
    foreach value $logValues target $reference {
        lappend residuals [expr {$pull * ($value - $target)}]
    }
    return $residuals
}

# Levenberg-Marquardt on log-parameters, at most 100 steps. Map expands the free parameters to the
# eighteen of the network.
proc model::combiner_descend {free map frequencies responses scales pull} {
    set reference $free
    set expand [list apply [list {free map} {
        set values {}
        foreach index $map {
            lappend values [lindex $free $index]
        }
        return $values
    }]]
    set residuals [combiner_residuals [{*}$expand $free $map] $frequencies $responses $scales \
        [{*}$expand $reference $map] $pull]
    set cost 0.0
    foreach r $residuals {
        set cost [expr {$cost + $r * $r}]
    }
    set damping 1e-2
    set count [llength $free]
    for {set step 0} {$step < 100} {incr step} {
        set columns {}
        for {set j 0} {$j < $count} {incr j} {
            set moved [lreplace $free $j $j [expr {[lindex $free $j] + 1e-6}]]
            set column {}
            foreach a [combiner_residuals [{*}$expand $moved $map] $frequencies $responses $scales \
                    [{*}$expand $reference $map] $pull] b $residuals {
                lappend column [expr {($a - $b) / 1e-6}]
            }
            lappend columns $column
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] + $damping}]
            }
            set trial {}
            foreach value $free delta [solve $damped $gradient] {
                lappend trial [expr {$value + $delta}]
            }
            set trialResiduals [combiner_residuals [{*}$expand $trial $map] $frequencies $responses $scales \
                [{*}$expand $reference $map] $pull]
            set trialCost 0.0
            foreach r $trialResiduals {
                set trialCost [expr {$trialCost + $r * $r}]
            }
            if {$trialCost < $cost} {
                set improved [expr {$cost - $trialCost > 1e-9 * $cost}]
                set free $trial
                set residuals $trialResiduals
                set cost $trialCost
                set damping [expr {max($damping / 3.0, 1e-12)}]
                break
            }
            set damping [expr {$damping * 4.0}]
        }
        if {!$improved} break
    }
    return [{*}$expand $free $map]
}

# Each arm's R and C, RD and CD from the four single-input responses. A first pass fits one arm for all
# four to the responses made antisymmetric, a second frees every arm. Both pull weakly towards their
# start, because the output alone leaves five directions of the eighteen values free.
proc model::fit_combiner {frequencies responses} {
    variable intermediate
    variable combinerNames
    variable pi
    if {[llength $responses] != 4} {
        error "four combiner responses expected, [llength $responses] given"
    }
    set scales {}
    foreach response $responses {
        set sum 0.0
        foreach value $response {
            set sum [expr {$sum + [lindex $value 0] ** 2 + [lindex $value 1] ** 2}]
        }
        set scale [expr {sqrt($sum / [llength $response])}]
        if {!($scale > 0)} {
            error "a combiner response of zero"
        }
        lappend scales $scale
    }
    # per frequency the four responses, as combiner_response returns them
    set byFrequency {}
    set antisymmetric {}
    for {set n 0} {$n < [llength $frequencies]} {incr n} {
        set row {}
        foreach response $responses {
            lappend row [lindex $response $n]
        }
        lappend byFrequency $row
        lassign $row h0 h1 h2 h3
        set i [list [expr {([lindex $h0 0] - [lindex $h2 0]) / 2.0}] [expr {([lindex $h0 1] - [lindex $h2 1]) / 2.0}]]
        set q [list [expr {([lindex $h1 0] - [lindex $h3 0]) / 2.0}] [expr {([lindex $h1 1] - [lindex $h3 1]) / 2.0}]]
        lappend antisymmetric [list $i $q [list [expr {-[lindex $i 0]}] [expr {-[lindex $i 1]}]] \
            [list [expr {-[lindex $q 0]}] [expr {-[lindex $q 1]}]]]
    }

    # start: 1 kohm arms with their pole at 16 MHz, RD and CD of the IF load
    set farad [expr {1.0 / (2.0 * $pi * $intermediate * 1e3)}]
    set start [list [expr {log(1e3)}] [expr {log($farad)}] [expr {log(1e3)}] [expr {log($farad)}] \
        [expr {log(10e3)}] [expr {log(1e-12)}]]
    set shared [combiner_descend $start {0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 4 5} $frequencies $antisymmetric $scales 1e-4]
    set every {}
    for {set k 0} {$k < 18} {incr k} {
        lappend every $k
    }
    set logValues [combiner_descend $shared $every $frequencies $byFrequency $scales 1e-4]

    set parameters [dict create]
    set values {}
    foreach name $combinerNames value $logValues {
        dict set parameters $name [expr {exp($value)}]
        lappend values [expr {exp($value)}]
    }
    set worstDb 0.0
    set worstDeg 0.0
    for {set input 0} {$input < 4} {incr input} {
        set fitted {}
        foreach f $frequencies {
            lappend fitted [lindex [combiner_response $values $f] $input]
        }
        lassign [fit_error $fitted [lindex $responses $input]] errorDb errorDeg
        set worstDb [expr {max($worstDb, $errorDb)}]
        set worstDeg [expr {max($worstDeg, $errorDeg)}]
    }
    dict set parameters fit_error_db $worstDb
    dict set parameters fit_error_deg $worstDeg
    return $parameters
}

# mean over the eight test states of the mixer node over the RF pins, from the channel deck's log
proc model::switch_gain {printed} {
    set sum 0.0
    for {set state 0} {$state < 8} {incr state} {
        set name state${state}_switch_gain
        if {![dict exists $printed $name]} {
            error "no $name"
        }
        set sum [expr {$sum + [positive $name [dict get $printed $name]]}]
    }
    return [expr {$sum / 8.0}]
}

# IRR and gain at each channel tone, from the wanted window and the image window of one record. The RF
# amplitude is fitted from rfp and rfn at each tone, or given where the record has none.
proc model::channel {path {rfAmplitude {}}} {
    variable oscillator
    variable channelTones
    variable channelStarts
    variable channelDuration
    set record [irr::read_record $path]
    lassign $channelStarts wantedStart imageStart
    set figures {}
    foreach tone $channelTones {
        set label [expr {round($tone / 1e6)}]
        set gains {}
        foreach start [list $wantedStart $imageStart] rf [list [expr {2.0 * $oscillator + $tone}] [expr {2.0 * $oscillator - $tone}]] {
            set output [positive "IF at $label MHz" \
                [dict get [fit $record ifp ifn $tone $start $channelDuration] amplitude]]
            if {$rfAmplitude eq ""} {
                set input [positive "RF at $rf Hz" [dict get [fit $record rfp rfn $rf $start $channelDuration] amplitude]]
            } else {
                set input [positive "RF amplitude" $rfAmplitude]
            }
            lappend gains [expr {$output / $input}]
        }
        lassign $gains wanted image
        lappend figures irr${label}_db [expr {20.0 * log10($wanted / $image)}] gain${label}_db [expr {20.0 * log10($wanted)}]
    }
    return $figures
}

# largest |first - second| over the named figures
proc model::worst_difference {first second names} {
    set worst {}
    foreach name $names {
        foreach figures [list $first $second] {
            if {![dict exists $figures $name]} {
                error "no $name to compare"
            }
        }
        set difference [expr {abs([dict get $first $name] - [dict get $second $name])}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    if {$worst eq ""} {
        error "no figures to compare"
    }
    return $worst
}

# the one .control section of a deck, from its line to the .endc line
proc model::control_section {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sections {}
    set section {}
    foreach line [split $text \n] {
        set keyword [string tolower [string trim $line]]
        if {$keyword eq ".control"} {
            set section [list $line]
        } elseif {[llength $section]} {
            lappend section $line
            if {$keyword eq ".endc"} {
                lappend sections [join $section \n]
                set section {}
            }
        }
    }
    if {[llength $sections] != 1 || [llength $section]} {
        error "$path: [llength $sections] .control sections, one expected"
    }
    return [lindex $sections 0]
}

# the title line and the control section of the trim_steps deck, changed for those of the model's trim deck
proc model::trim_deck_changes {circuit control} {
    set changes {}
    foreach path [list $circuit $control] {
        set channel [open $path r]
        set title [lindex [split [read $channel] \n] 0]
        close $channel
        lappend changes $title [control_section $path]
    }
    lassign $changes circuitTitle circuitControl controlTitle controlSection
    return [list $circuitTitle $controlTitle $circuitControl $controlSection]
}

# the four trim steps from the trim deck's log, each printed exactly once
proc model::trim_steps {text} {
    variable trimNames
    set steps {}
    foreach name $trimNames {
        set lines [regexp -all -inline -line "^$name = .*\$" $text]
        if {[llength $lines] != 1} {
            error "[llength $lines] lines of $name in the trim deck's log, one expected"
        }
        set value [string trim [string range [lindex $lines 0] [string length "$name = "] end]]
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "$name is \"$value\" in the trim deck's log"
        }
        lappend steps $name $value
    }
    return $steps
}

package provide model 1.0
