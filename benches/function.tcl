# ------------------------------------------------------------------
# function.tcl   whole amplifier from power-up with a 4 GHz tone
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]

# ------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------

# The tone starts 5 us after the ramp, because the bias takes up to 3.4 us
# to settle at the crossings (ss, 1.14 V, -40 C) and the gain goes about
# as its square
set ramp        1e-6
set tone_start  6e-6
set tone_length 30e-9
set window      20e-9
set stop        [expr {$tone_start + $tone_length}]
set frequency   4e9

# -30 dBm available from 50 ohm: 20 mV open circuit, 10 mV into a match
set source_amplitude 0.02
set available        [expr {$source_amplitude / 2.0}]

set cells {xt1a xt1b xt2a xt2b}

bench::main {
    lassign [trim::search] code table

    # CS and cascode devices of each cell, found by their nets
    set text [devices::netlist]
    set hierarchy [ngspice::subckts $text]
    set found [devices::mos $text]
    set devices {}
    foreach cell $cells {
        foreach role {cs cascode} {
            foreach device [devices::of_instance $hierarchy $found $cell $role] {
                lappend devices [list $cell.[dict get $device name] [dict get $device model] $role]
            }
        }
    }

    # ------------------------------------------------------------------
    # Transient from the supply ramp
    # ------------------------------------------------------------------

    set saved {v(rf_out) v(xdut.mid2)}
    foreach entry $devices {
        lassign $entry path model
        foreach parameter {vds vdss} {
            lappend saved [devices::probe $path $model $parameter]
        }
    }

    # The step is left to the error control, which follows the tone;
    # a fixed 10 ps step over the whole start-up costs minutes.
    # Only the last cycles are stored, from a little before the window.
    set body [join [list [bench::sources $code -ramp $ramp -edge $ramp] \
        "vtone tone 0 dc 0 sin(0 $source_amplitude $frequency $tone_start)" \
        "rsource tone rf_in 50" \
        "rload rf_out 0 50" \
        ".control" \
        "save $saved" \
        "tran 2n $stop [expr {$stop - $window - 2e-9}] 2n" \
        "set filetype=ascii" \
        "write function.raw" \
        "rusage all" \
        ".endc"] \n]
    ngspice::run function [ngspice::deck "function at code $code" $body]
    set columns [ngspice::read_raw [file join $env(SIGNOFF_DIR) function.raw]]
    set times [dict get $columns time]
    set start [expr {$stop - $window}]

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    if {![dict exists $columns v(rf_out)] || ![dict exists $columns v(xdut.mid2)]} {
        error "function.raw lacks v(rf_out) or v(xdut.mid2)"
    }
    set amplitude [rf::tone_amplitude $times [dict get $columns v(rf_out)] $frequency $start $stop]

    # Second harmonic at 8 GHz against the tone, both over the window's
    # 80 whole cycles of 4 GHz
    set second [rf::tone_amplitude $times [dict get $columns v(rf_out)] [expr {2 * $frequency}] $start $stop]

    set least ""
    set groups [dict create]
    foreach entry $devices {
        lassign $entry path model role
        set names {}
        foreach parameter {vds vdss} {
            set name "v([devices::probe $path $model $parameter])"
            if {![dict exists $columns $name]} {
                error "function.raw lacks $name"
            }
            lappend names $name
        }
        set margins {}
        foreach vds [dict get $columns [lindex $names 0]] vdss [dict get $columns [lindex $names 1]] {
            lappend margins [expr {1e3 * (abs($vds) - abs($vdss))}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        set group "[lindex [split $path .] 0] $role"
        if {![dict exists $groups $group] || $margin < [dict get $groups $group]} {
            dict set groups $group $margin
        }
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    dict for {group margin} $groups {
        bench::say [format "function: %s, least Vds - Vdsat %.0f mV" $group $margin]
    }

    bench::figure gain_db      [rf::db20 [expr {$amplitude / $available}]]
    bench::figure headroom_mv  $least %.1f
    bench::figure interstage_v [rf::average $times [dict get $columns v(xdut.mid2)] $start $stop]
    bench::figure hd2_dbc      [rf::db20 [expr {$second / $amplitude}]] %.1f
    bench::figure trim_code    $code %d
}
