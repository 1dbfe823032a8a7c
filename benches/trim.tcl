# One ngspice process keeps the mismatch sample from the readings to the trimmed chain, so this
# script drives ngspice through a pipe and feeds it the codes that meas/trim.tcl returns.
set here [file dirname [file normalize [info script]]]
foreach file {run.tcl irr.tcl trim.tcl trim_search.tcl} {
    source [file join $here .. meas $file]
}

set intermediate 16e6
set wantedRf 2.456e9
set imageRf 2.424e9
set window 125e-9

# the tester's second point
set stepGain 8
set stepPhase 8

# windows of each run, in seconds
set resetWindows {i 200e-9 q 356.25e-9 wanted 512.5e-9 image 737.5e-9}
set resetImageStart 637.5e-9
set resetStop 862.5e-9
set stepWindows {i 200e-9 q 356.25e-9}
set stepStop 481.25e-9
set trimmedWindows {wanted 200e-9 image 425e-9}
set trimmedImageStart 325e-9
set trimmedStop 550e-9

set saved [join {v(test) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
    v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)}]

# commands to ngspice, its answer up to a marker line, failing on any error it prints
proc spice {commands} {
    foreach command $commands {
        puts $::spice $command
    }
    puts $::spice "echo trim_search_done"
    set answer {}
    while {[gets $::spice line] >= 0} {
        puts $::log $line
        if {$line eq "trim_search_done"} {
            return $answer
        }
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match -nocase "*simulation interrupted*" $line]
                || [string match -nocase "*timestep too small*" $line]} {
            error "ngspice: $line"
        }
        append answer $line\n
    }
    error "ngspice stopped before the marker"
}

proc set_codes {gain phase} {
    set commands {}
    foreach {prefix code} [list vgain $gain vphase $phase] {
        set bits [expr {$code & 0x1f}]
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($bits >> $bit) & 1 ? $::env(SIGNOFF_VDD) : 0}]
            lappend commands "alter $prefix$bit dc=$level"
        }
    }
    return $commands
}

proc simulate {stop record} {
    return [list "tran 20p $stop 200n 10p" "linearize $::saved" "wrdata $record $::saved"]
}

proc fit {record plus minus frequency t0} {
    if {$minus eq ""} {
        set values [irr::column $record $plus]
    } else {
        set values [irr::difference $record $plus $minus]
    }
    set tone [irr::fit_tone $record $values $frequency $t0 $::window]
    return [trimsearch::polar [dict get $tone amplitude] [dict get $tone phase_deg]]
}

proc irr_of {record windows} {
    set wanted [dict get $windows wanted]
    set image [dict get $windows image]
    set ifWanted [trimsearch::magnitude [fit $record ifp ifn $::intermediate $wanted]]
    set rfWanted [trimsearch::magnitude [fit $record rfp rfn $::wantedRf $wanted]]
    set ifImage [trimsearch::magnitude [fit $record ifp ifn $::intermediate $image]]
    set rfImage [trimsearch::magnitude [fit $record rfp rfn $::imageRf $image]]
    return [list [expr {20.0 * log10(($ifWanted / $rfWanted) / ($ifImage / $rfImage))}] \
        [expr {20.0 * log10($ifWanted / $rfWanted)}]]
}

# TEST single-ended in the I and Q windows, and the differential outputs in the same windows
proc observe {record windows} {
    set i [fit $record test "" $::intermediate [dict get $windows i]]
    set q [fit $record test "" $::intermediate [dict get $windows q]]
    set differentialI [fit $record xdut.ifip xdut.ifin $::intermediate [dict get $windows i]]
    set differentialQ [fit $record xdut.ifqp xdut.ifqn $::intermediate [dict get $windows q]]
    return [dict create i $i q $q differential [trimsearch::iq_error $differentialI $differentialQ]]
}

proc reading_line {path gain phase phasor} {
    return [format "%s %d %d %.9g %.9g" $path $gain $phase \
        [trimsearch::magnitude $phasor] [trimsearch::angle_deg $phasor]]
}

if {[catch {
    run::require_environment
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    cd $directory
    run::compose $root trim_search.sp trim_search.sp
    set log [open trim_search.log w]
    set spice [open "|ngspice -p 2>@1" r+]
    fconfigure $spice -buffering line

    spice {"source trim_search.sp" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"}

    # readings at the reset codes, then the chain untrimmed with the mux open
    spice [concat [list "alter vimage dc=$resetImageStart"] [simulate $resetStop reset.txt]]
    set reset [irr::read_record reset.txt]
    set resetReadings [observe $reset $resetWindows]
    lassign [irr_of $reset $resetWindows] untrimmedIrr untrimmedGain

    # the combiner's inputs and output in both windows, for the correction a perfect trim would make
    foreach part {wanted image} {
        set t0 [dict get $resetWindows $part]
        dict set parts $part [dict create \
            i [fit $reset xdut.ifip xdut.ifin $intermediate $t0] \
            q [fit $reset xdut.ifqp xdut.ifqn $intermediate $t0] \
            y [fit $reset ifp ifn $intermediate $t0]]
    }
    set required [trimsearch::required_correction [dict get $parts wanted] [dict get $parts image]]
    set outputs [trimsearch::iq_error [dict get $parts wanted i] [dict get $parts wanted q]]
    set mixer [trimsearch::iq_error \
        [fit $reset xdut.mip xdut.min $intermediate [dict get $resetWindows wanted]] \
        [fit $reset xdut.mqp xdut.mqn $intermediate [dict get $resetWindows wanted]]]

    # readings with the trims stepped
    spice [concat [set_codes $stepGain $stepPhase] [list "alter vimage dc=1"] [simulate $stepStop step.txt]]
    set step [irr::read_record step.txt]
    set stepReadings [observe $step $stepWindows]

    set channel [open readings.txt w]
    puts $channel [reading_line i 0 0 [dict get $resetReadings i]]
    puts $channel [reading_line q 0 0 [dict get $resetReadings q]]
    puts $channel [reading_line i $stepGain $stepPhase [dict get $stepReadings i]]
    puts $channel [reading_line q $stepGain $stepPhase [dict get $stepReadings q]]
    close $channel
    set result [trim::codes [trim::readings readings.txt] $trim::design]
    set gainCode [dict get $result gain_code]
    set phaseCode [dict get $result phase_code]

    # the chain with the codes found and the mux open
    spice [concat [set_codes $gainCode $phaseCode] \
        [list "alter vobserve dc=0" "alter vimage dc=$trimmedImageStart"] [simulate $trimmedStop trimmed.txt]]
    set trimmed [irr::read_record trimmed.txt]
    lassign [irr_of $trimmed $trimmedWindows] trimmedIrr trimmedGain
    set trimmedOutputs [trimsearch::iq_error \
        [fit $trimmed xdut.ifip xdut.ifin $intermediate [dict get $trimmedWindows wanted]] \
        [fit $trimmed xdut.ifqp xdut.ifqn $intermediate [dict get $trimmedWindows wanted]]]

    # the same codes at other temperatures on the same sample, when asked for
    set moved {}
    if {[info exists env(TRIM_TEMPERATURES)]} {
        foreach temperature $env(TRIM_TEMPERATURES) {
            if {![string is double -strict $temperature]} {
                error "TRIM_TEMPERATURES holds \"$temperature\", not a temperature"
            }
            spice [concat [list "option temp=$temperature"] [simulate $trimmedStop moved.txt]]
            lassign [irr_of [irr::read_record moved.txt] $trimmedWindows] movedIrr
            lappend moved trimmed_irr_[string map {- m . p} $temperature]c_db $movedIrr
        }
    }

    puts $spice quit
    while {[gets $spice line] >= 0} {
        puts $log $line
    }
    close $spice
    close $log
} message]} {
    puts stderr "trim: $message"
    exit 1
}

set figures {}
foreach {name phasor} [list i_reset [dict get $resetReadings i] q_reset [dict get $resetReadings q] \
        i_step [dict get $stepReadings i] q_step [dict get $stepReadings q]] {
    lappend figures reading_${name}_mv [expr {1e3 * [trimsearch::magnitude $phasor]}] \
        reading_${name}_deg [trimsearch::angle_deg $phasor]
}
lappend figures \
    observe_gain_error_db [dict get $result error_gain_db] \
    observe_phase_error_deg [dict get $result error_phase_deg] \
    observe_differential_gain_error_db [dict get $resetReadings differential gain_db] \
    observe_differential_phase_error_deg [dict get $resetReadings differential phase_deg] \
    output_gain_error_db [dict get $outputs gain_db] \
    output_phase_error_deg [dict get $outputs phase_deg] \
    mixer_gain_error_db [dict get $mixer gain_db] \
    mixer_phase_error_deg [dict get $mixer phase_deg] \
    gain_scale [dict get $result gain_scale] \
    phase_scale [dict get $result phase_scale] \
    gain_code $gainCode \
    phase_code $phaseCode \
    gain_clipped [dict get $result gain_clipped] \
    phase_clipped [dict get $result phase_clipped] \
    required_gain_db [dict get $required gain_db] \
    required_phase_deg [dict get $required phase_deg] \
    combiner_offset_gain_db [expr {[dict get $required gain_db] + [dict get $result error_gain_db]}] \
    combiner_offset_phase_deg [irr::wrap_deg [expr {[dict get $required phase_deg] - [dict get $result error_phase_deg]}]] \
    untrimmed_irr_db $untrimmedIrr \
    untrimmed_gain_db $untrimmedGain \
    trimmed_irr_db $trimmedIrr \
    trimmed_gain_db $trimmedGain \
    trimmed_output_gain_error_db [dict get $trimmedOutputs gain_db] \
    trimmed_output_phase_error_deg [dict get $trimmedOutputs phase_deg] \
    {*}$moved
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
