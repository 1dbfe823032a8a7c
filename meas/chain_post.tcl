source [file join [file dirname [file normalize [info script]]] irr.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

set intermediate 16e6
set duration 250e-9

# The sideband names the RF tone of each window. The amplifier outputs carry the
# combiner's wanted sequence in both sidebands, so irr_iq_db and phase_error_deg
# need no change.
proc tones {arguments} {
    set sideband upper
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-sideband"} {
        set sideband [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: chain_post.tcl ?-sideband upper|lower?"
    }
    switch -- $sideband {
        upper {return {2.456e9 2.424e9}}
        lower {return {2.424e9 2.456e9}}
        default {error "sideband must be upper or lower, not \"$sideband\""}
    }
}

proc fit {record plus minus frequency t0} {
    return [irr::fit_tone $record [irr::difference $record $plus $minus] $frequency $t0 $::duration]
}

# a window whose RF is not the tone named for it is a sideband mix-up
proc rf_amplitude {record frequency other t0} {
    set amplitude [dict get [fit $record rfp rfn $frequency $t0] amplitude]
    set stray [dict get [fit $record rfp rfn $other $t0] amplitude]
    if {!($amplitude > 10.0 * $stray)} {
        error "[dict get $record path]: RF at $other Hz, not $frequency Hz; wrong -sideband?"
    }
    return $amplitude
}

proc measure {directory arguments} {
    lassign [tones $arguments] wantedRf imageRf
    set windows [irr::read_values [file join $directory window.txt] {wanted image}]
    set wanted [irr::read_record [file join $directory wanted.txt]]
    set image [irr::read_record [file join $directory image.txt]]
    set t0 [dict get $windows wanted]
    set t0Image [dict get $windows image]

    set ifWanted [dict get [fit $wanted ifp ifn $::intermediate $t0] amplitude]
    set rfWanted [rf_amplitude $wanted $wantedRf $imageRf $t0]
    set ifImage [dict get [fit $image ifp ifn $::intermediate $t0Image] amplitude]
    set rfImage [rf_amplitude $image $imageRf $wantedRf $t0Image]
    foreach value [list $rfWanted $ifWanted $rfImage $ifImage] {
        if {!($value > 0)} {
            error "zero amplitude in a fit"
        }
    }

    set fitI [fit $wanted ifip ifin $::intermediate $t0]
    set mixerI [dict get [fit $wanted mip min $::intermediate $t0] amplitude]
    set fitQ [fit $wanted ifqp ifqn $::intermediate $t0]
    set iq [irr::expression [dict get $fitI amplitude] [dict get $fitI phase_deg] \
        [dict get $fitQ amplitude] [dict get $fitQ phase_deg]]

    return [list \
        irr_db [expr {20.0 * log10(($ifWanted / $rfWanted) / ($ifImage / $rfImage))}] \
        gain_db [expr {20.0 * log10($ifWanted / $rfWanted)}] \
        irr_iq_db [dict get $iq irr_db] \
        mismatch_db [dict get $iq mismatch_db] \
        phase_error_deg [dict get $iq phase_error_deg] \
        mixer_db [expr {20.0 * log10($mixerI / $rfWanted)}] \
        ifamp_db [expr {20.0 * log10([dict get $fitI amplitude] / $mixerI)}] \
        combiner_loss_db [expr {20.0 * log10($ifWanted / [dict get $fitI amplitude])}]]
}

post::main chain_post SIGNOFF_DIR {measure $env(SIGNOFF_DIR) $argv}
