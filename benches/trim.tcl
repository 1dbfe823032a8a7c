# One ngspice process keeps the mismatch sample from the readings to the trimmed chain, so this script
# drives ngspice through a pipe and feeds it the codes that meas/trim.tcl returns. It searches the
# sideband named on its command line, upper by default.
set here [file dirname [file normalize [info script]]]
foreach file {run.tcl irr.tcl trim.tcl trim_search.tcl} {
    source [file join $here .. meas $file]
}

set intermediate 16e6
set window 125e-9

# the tester's second point
set stepGain 8
set stepPhase 8

# RF tones, and the level of v(tone) that selects each
set rf {upper 2.456e9 lower 2.424e9}
set toneLevel {upper 0 lower 1}
set image {upper lower lower upper}
set wanted {upper upper lower lower}

# mux code bits of the four amplifier outputs
set muxBit {ip 0 in 1 qp 2 qn 3}

set sideband [expr {[llength $argv] ? [lindex $argv 0] : "upper"}]

# Settling before a window after each kind of change. The untrimmed wanted window waits 200 ns after
# the tone goes back, because 100 ns left its I/Q phase 0.3 degrees off at tt.
set settle {start 200e-9 mux 25e-9 trim 62.5e-9 tone 100e-9 wanted 200e-9}

# One transient carries the eight readings on the image tone and the trimmed chain with the mux open,
# and stops at the end of each window for the tester's next change. With TRIM_UNTRIMMED set, the chain
# also runs untrimmed ahead of the trimmed windows, for the untrimmed figures and the combiner's residue.
set untrimmed [info exists env(TRIM_UNTRIMMED)]
set plan {ip_reset start in_reset mux qp_reset mux qn_reset mux qn_step trim qp_step mux in_step mux ip_step mux}
if {$untrimmed} {
    lappend plan untrimmed_image trim untrimmed_wanted wanted trimmed_wanted trim
} else {
    lappend plan trimmed_wanted wanted
}
lappend plan trimmed_image tone
set windows {}
set time 0.0
foreach {name after} $plan {
    set time [expr {$time + [dict get $settle $after]}]
    dict set windows $name $time
    set time [expr {$time + $window}]
}
set stop $time

# the codes at other temperatures, a transient each with the image window first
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

proc level {on} {
    return [expr {$on ? $::env(SIGNOFF_VDD) : 0}]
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

# the mux on one amplifier output, or open
proc set_mux {output} {
    set commands {}
    foreach {name bit} $::muxBit {
        lappend commands "alter vsel$bit dc=[level [expr {$name eq $output}]]"
    }
    return $commands
}

proc set_tone {which} {
    return [list "alter vtone dc=[level [dict get $::toneLevel $which]]"]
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

proc reading {phasor} {
    return [list [trimsearch::magnitude $phasor] [trimsearch::angle_deg $phasor]]
}

proc irr_of {record wanted image} {
    set ifWanted [trimsearch::magnitude [fit $record ifp ifn $::intermediate $wanted]]
    set rfWanted [trimsearch::magnitude [fit $record rfp rfn [dict get $::rf [dict get $::wanted $::sideband]] $wanted]]
    set ifImage [trimsearch::magnitude [fit $record ifp ifn $::intermediate $image]]
    set rfImage [trimsearch::magnitude [fit $record rfp rfn [dict get $::rf [dict get $::image $::sideband]] $image]]
    return [list [expr {20.0 * log10(($ifWanted / $rfWanted) / ($ifImage / $rfImage))}] \
        [expr {20.0 * log10($ifWanted / $rfWanted)}]]
}

# Readings at TEST, reset and stepped: the readings file for meas/trim.tcl, and the I/Q error of the
# P outputs alone and of the differential outputs in the reset windows.
proc readings {record} {
    set path readings.txt
    set channel [open $path w]
    foreach {codes part} [list "0 0" reset "$::stepGain $::stepPhase" step] {
        foreach output {ip in qp qn} {
            set phasor [fit $record test "" $::intermediate [dict get $::windows ${output}_$part]]
            dict set phasors $part $output $phasor
            puts $channel [format "%s %s %.9g %.9g" $output $codes {*}[reading $phasor]]
        }
    }
    close $channel

    set nominal [dict get $trim::design nominal]
    set single [trim::errors [dict create i [reading [dict get $phasors reset ip]] \
        q [reading [dict get $phasors reset qp]]] $nominal $::sideband]
    set outputs [trim::errors [dict create \
        i [reading [fit $record xdut.ifip xdut.ifin $::intermediate [dict get $::windows ip_reset]]] \
        q [reading [fit $record xdut.ifqp xdut.ifqn $::intermediate [dict get $::windows qp_reset]]]] \
        $nominal $::sideband]
    return [dict create path $path phasors $phasors single $single outputs $outputs]
}

if {[catch {
    if {$sideband ni {upper lower} || [llength $argv] > 1} {
        error "usage: tclsh benches/trim.tcl ?upper|lower?"
    }
    run::require_environment
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    cd $directory
    run::compose $root trim_search.sp trim_search.sp
    set log [open trim_search.log w]
    set spice [open "|ngspice -p 2>@1" r+]
    fconfigure $spice -buffering line

    spice {"source trim_search.sp" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"}

    # from the operating point in the sideband searched, mux on IFIP and the image tone
    set running 0
    spice [concat [list "alter vsideband dc=[level [expr {$sideband eq "lower"}]]"] [set_mux ip] \
        [set_tone [dict get $image $sideband]]]
    window ip_reset [set_mux in]
    window in_reset [set_mux qp]
    window qp_reset [set_mux qn]
    window qn_reset [set_codes $stepGain $stepPhase]
    window qn_step [set_mux qp]
    window qp_step [set_mux in]
    window in_step [set_mux ip]
    if {$untrimmed} {
        window ip_step [concat [set_codes 0 0] [set_mux {}]]
        window untrimmed_image [set_tone [dict get $wanted $sideband]]
        window untrimmed_wanted {}
        set last untrimmed_wanted
    } else {
        window ip_step {}
        set last ip_step
    }

    set partial [reaches [irr::read_record [write_record partial.txt]] \
        [expr {[dict get $windows $last] + $window}]]
    set observed [readings $partial]
    file delete partial.txt
    set result [trim::codes [trim::readings [dict get $observed path]] [trim::constants $sideband] $sideband]
    set gainCode [dict get $result gain_code]
    set phaseCode [dict get $result phase_code]

    # the chain with the codes found and the mux open
    spice [concat [set_codes $gainCode $phaseCode] [set_mux {}] [set_tone [dict get $wanted $sideband]]]
    window trimmed_wanted [set_tone [dict get $image $sideband]]
    spice [list "delete all" "resume"]
    set record [reaches [irr::read_record [write_record search.txt]] $stop]

    lassign [irr_of $record [dict get $windows trimmed_wanted] [dict get $windows trimmed_image]] \
        trimmedIrr trimmedGain
    set untrimmedFigures {}
    if {$untrimmed} {
        lassign [irr_of $record [dict get $windows untrimmed_wanted] [dict get $windows untrimmed_image]] \
            untrimmedIrr untrimmedGain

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
        set constants [trim::constants $sideband]
        set untrimmedFigures [list \
            output_gain_error_db [dict get $outputs gain_db] \
            output_phase_error_deg [dict get $outputs phase_deg] \
            required_gain_db [dict get $required gain_db] \
            required_phase_deg [dict get $required phase_deg] \
            combiner_offset_gain_db [expr {[dict get $required gain_db] - [dict get $result correction_gain_db]
                + [dict get $constants o_g]}] \
            combiner_offset_phase_deg [irr::wrap_deg [expr {[dict get $required phase_deg]
                - [dict get $result correction_phase_deg] + [dict get $constants o_p]}]] \
            untrimmed_irr_db $untrimmedIrr \
            untrimmed_gain_db $untrimmedGain]
    }

    # The mixer nodes are read in the trimmed wanted window, where the gain trim's branches beside Rin
    # load them as the codes found set them. The lower sideband's wanted tone has the upper's image
    # sequence there.
    set t0 [dict get $windows trimmed_wanted]
    set mixer [trimsearch::iq_error [fit $record xdut.mip xdut.min $intermediate $t0] \
        [fit $record xdut.mqp xdut.mqn $intermediate $t0] [expr {$sideband eq "upper" ? 90.0 : -90.0}]]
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
            spice [concat [list "option temp=$temperature"] [set_tone [dict get $image $sideband]] \
                [list "delete all" "stop when time > $end" "tran 20p $movedStop 200n 10p"]] 1
            spice [concat [set_tone [dict get $wanted $sideband]] [list "delete all" "resume"]]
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
foreach part {reset step} {
    foreach output {ip in qp qn} {
        lassign [reading [dict get $observed phasors $part $output]] amplitude phase
        lappend figures reading_${output}_${part}_mv [expr {1e3 * $amplitude}] reading_${output}_${part}_deg $phase
    }
}
lappend figures \
    observe_gain_error_db [dict get $result error_gain_db] \
    observe_phase_error_deg [dict get $result error_phase_deg] \
    observe_single_gain_error_db [lindex [dict get $observed single] 0] \
    observe_single_phase_error_deg [lindex [dict get $observed single] 1] \
    observe_outputs_gain_error_db [lindex [dict get $observed outputs] 0] \
    observe_outputs_phase_error_deg [lindex [dict get $observed outputs] 1] \
    mixer_gain_error_db [dict get $mixer gain_db] \
    mixer_phase_error_deg [dict get $mixer phase_deg] \
    gain_scale [dict get $result gain_scale] \
    phase_scale [dict get $result phase_scale] \
    gain_code $gainCode \
    phase_code $phaseCode \
    gain_clipped [dict get $result gain_clipped] \
    phase_clipped [dict get $result phase_clipped] \
    {*}$untrimmedFigures \
    trimmed_irr_db $trimmedIrr \
    trimmed_gain_db $trimmedGain \
    trimmed_output_gain_error_db [dict get $trimmedOutputs gain_db] \
    trimmed_output_phase_error_deg [dict get $trimmedOutputs phase_deg] \
    {*}$moved
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
