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

# One transient carries every reading, the untrimmed chain and the trimmed chain. It stops at the end of
# each window, where the tester's change is made, and resumes. Windows start after 25 ns for a mux change,
# 62.5 ns for a trim change and 100 ns for a change to the image tone. The readings are taken on the image
# tone, and the untrimmed wanted window waits 200 ns after the change back, because 100 ns left its I/Q
# phase 0.3 degrees off at tt.
set windows {
    i_reset 200e-9 q_reset 350e-9 q_step 537.5e-9 i_step 687.5e-9
    untrimmed_image 875e-9 untrimmed_wanted 1200e-9 trimmed_wanted 1387.5e-9 trimmed_image 1612.5e-9
}
set stop 1737.5e-9

# the codes' other temperatures, a transient each with the image window first
set movedWindows {image 200e-9 wanted 425e-9}
set movedStop 550e-9

set saved [join {v(test) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
    v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)}]

# commands to ngspice, its answer up to a marker line, failing on any error it prints and on an
# interrupted transient other than at a stop of the search's own
proc spice {commands {stopping 0}} {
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
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match -nocase "*timestep too small*" $line]
                || (!$stopping && [string match -nocase "*simulation interrupted*" $line])} {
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
            lappend commands "alter $prefix$bit dc=[level [expr {($bits >> $bit) & 1}]]"
        }
    }
    return $commands
}

proc level {on} {
    return [expr {$on ? $::env(SIGNOFF_VDD) : 0}]
}

# run on to the end of a window, then make the changes for the next
proc window {name changes} {
    set end [expr {[dict get $::windows $name] + $::window}]
    set commands [list "delete all" "stop when time > $end"]
    lappend commands [expr {$::running ? "resume" : "tran 20p $::stop 200n 10p"}]
    set ::running 1
    spice $commands 1
    spice $changes
}

# linearize makes its own plot current, so the transient's plot is made current again for a resume
proc write_record {path} {
    spice [list {set recordplot = $curplot} "linearize $::saved" "wrdata $path $::saved" {destroy $curplot} \
        {setplot $recordplot}]
    return $path
}

proc reaches {record end} {
    if {[dict get $record stop] < $end - 2.0 * [dict get $record step]} {
        error "[dict get $record path] ends at [dict get $record stop] s, before $end s"
    }
    return $record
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

proc irr_of {record wanted image} {
    set ifWanted [trimsearch::magnitude [fit $record ifp ifn $::intermediate $wanted]]
    set rfWanted [trimsearch::magnitude [fit $record rfp rfn $::wantedRf $wanted]]
    set ifImage [trimsearch::magnitude [fit $record ifp ifn $::intermediate $image]]
    set rfImage [trimsearch::magnitude [fit $record rfp rfn $::imageRf $image]]
    return [list [expr {20.0 * log10(($ifWanted / $rfWanted) / ($ifImage / $rfImage))}] \
        [expr {20.0 * log10($ifWanted / $rfWanted)}]]
}

# TEST single-ended in the I and Q windows, and the differential outputs in the same windows
proc observe {record i q} {
    set readingI [fit $record test "" $::intermediate $i]
    set readingQ [fit $record test "" $::intermediate $q]
    set differentialI [fit $record xdut.ifip xdut.ifin $::intermediate $i]
    set differentialQ [fit $record xdut.ifqp xdut.ifqn $::intermediate $q]
    return [dict create i $readingI q $readingQ \
        differential [trimsearch::iq_error $differentialI $differentialQ [dict get $trim::design nominal]]]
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

    # readings at the reset codes and stepped, with the mux on IFIP from the operating point
    set running 0
    spice [list "alter vsel0 dc=[level 1]" "alter vtone dc=1"]
    window i_reset [list "alter vsel0 dc=0" "alter vsel2 dc=[level 1]"]
    window q_reset [set_codes $stepGain $stepPhase]
    window q_step [list "alter vsel2 dc=0" "alter vsel0 dc=[level 1]"]
    window i_step [concat [set_codes 0 0] [list "alter vsel0 dc=0"]]
    window untrimmed_image [list "alter vtone dc=0"]
    window untrimmed_wanted {}

    set partial [reaches [irr::read_record [write_record partial.txt]] \
        [expr {[dict get $windows untrimmed_wanted] + $window}]]
    set resetReadings [observe $partial [dict get $windows i_reset] [dict get $windows q_reset]]
    set stepReadings [observe $partial [dict get $windows i_step] [dict get $windows q_step]]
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
    spice [set_codes $gainCode $phaseCode]
    window trimmed_wanted [list "alter vtone dc=1"]
    spice [list "delete all" "resume"]
    set record [reaches [irr::read_record [write_record search.txt]] $stop]
    file delete partial.txt

    lassign [irr_of $record [dict get $windows untrimmed_wanted] [dict get $windows untrimmed_image]] \
        untrimmedIrr untrimmedGain
    lassign [irr_of $record [dict get $windows trimmed_wanted] [dict get $windows trimmed_image]] \
        trimmedIrr trimmedGain

    # the combiner's inputs and output in both untrimmed windows, for the correction a perfect trim makes
    foreach part {wanted image} {
        set t0 [dict get $windows untrimmed_$part]
        dict set parts $part [dict create \
            i [fit $record xdut.ifip xdut.ifin $intermediate $t0] \
            q [fit $record xdut.ifqp xdut.ifqn $intermediate $t0] \
            y [fit $record ifp ifn $intermediate $t0]]
    }
    set required [trimsearch::required_correction [dict get $parts wanted] [dict get $parts image]]
    set outputs [trimsearch::iq_error [dict get $parts wanted i] [dict get $parts wanted q]]
    set t0 [dict get $windows untrimmed_wanted]
    set mixer [trimsearch::iq_error [fit $record xdut.mip xdut.min $intermediate $t0] \
        [fit $record xdut.mqp xdut.mqn $intermediate $t0]]
    set t0 [dict get $windows trimmed_wanted]
    set trimmedOutputs [trimsearch::iq_error [fit $record xdut.ifip xdut.ifin $intermediate $t0] \
        [fit $record xdut.ifqp xdut.ifqn $intermediate $t0]]

    # the same codes at other temperatures on the same sample, when asked for
    set moved {}
    if {[info exists env(TRIM_TEMPERATURES)]} {
        foreach temperature $env(TRIM_TEMPERATURES) {
            if {![string is double -strict $temperature]} {
                error "TRIM_TEMPERATURES holds \"$temperature\", not a temperature"
            }
            set end [expr {[dict get $movedWindows image] + $window}]
            spice [list "option temp=$temperature" "alter vtone dc=1" "delete all" "stop when time > $end" \
                "tran 20p $movedStop 200n 10p"] 1
            spice [list "alter vtone dc=0" "delete all" "resume"]
            lassign [irr_of [reaches [irr::read_record [write_record moved.txt]] $movedStop] \
                [dict get $movedWindows wanted] [dict get $movedWindows image]] movedIrr
            lappend moved trimmed_irr_[string map {- m . p} $temperature]c_db $movedIrr
            file delete moved.txt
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
    combiner_offset_gain_db [expr {[dict get $required gain_db] - [dict get $result correction_gain_db]
        + [dict get $trim::design o_g]}] \
    combiner_offset_phase_deg [irr::wrap_deg [expr {[dict get $required phase_deg]
        - [dict get $result correction_phase_deg] + [dict get $trim::design o_p]}]] \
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
