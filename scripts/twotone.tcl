# ------------------------------------------------------------------
# twotone.tcl   two-tone intercept from a sampled output
# ------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] rf.tcl]

namespace eval twotone {
    # Tones 20 MHz apart, so every tone and product is a multiple of
    # 20 MHz and a 50 ns window holds whole periods of all of them. The
    # steps are held at 1 ps so that no interpolation falls between the
    # samples.
    variable tone_low   4.00e9
    variable tone_high  4.02e9
    variable settle     30e-9
    variable window     50e-9
    variable time_step  1e-12
    variable tolerances "reltol=1e-6 abstol=1e-15 vntol=1e-9"

    # Input per tone, dBm: the reference, the steps below it and the
    # sweep of the datasheet curve
    variable reference  -25.0
    variable steps      {1.0 3.0}
    variable sweep      {-40.0 -35.0 -30.0 -20.0 -15.0}

    # Slopes that the steps below the reference level must show, dB/dB
    variable im3_slope   3.0
    variable fund_slope  1.0
    variable slope_slack 0.1

    # One tone at tone_low for the compression point, read over whole
    # periods after the same settling: a linear run, then levels up
    # until the gain has fallen 1 dB
    variable tone_window        5e-9
    variable linear_level       -40.0
    variable compression_levels {-19.0 -16.0 -13.0 -10.0 -7.0 -4.0}
}

# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

# Power into a resistance of a sine of a given peak amplitude, dBm
proc twotone::dbm {amplitude resistance} {
    rf::finite $amplitude amplitude
    if {$amplitude <= 0.0 || $resistance <= 0.0} {
        error "no power from amplitude $amplitude into $resistance ohm"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# Open-circuit peak amplitude of a source that has the available power
proc twotone::source_amplitude {dbm resistance} {
    rf::finite $dbm "input power"
    return [expr {sqrt(8.0 * $resistance * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Peak gate voltage of two tones of a level each from a 50 ohm source.
# Gains are each gate's voltage over the open-circuit source voltage,
# {at tone_low at tone_high}, and the tones add at their peaks. Returns
# the gate with the largest swing and that swing, V.
proc twotone::gate_swing {level gains} {
    set amplitude [source_amplitude $level 50.0]
    set widest ""
    set largest 0.0
    dict for {gate pair} $gains {
        if {[llength $pair] != 2} {
            error "gate $gate needs a gain at each tone, got '$pair'"
        }
        foreach gain $pair {
            rf::finite $gain "gain to $gate"
            if {$gain < 0.0} {
                error "gain to $gate is negative: $gain"
            }
        }
        set swing [expr {$amplitude * ([lindex $pair 0] + [lindex $pair 1])}]
        if {$widest eq "" || $swing > $largest} {
            set widest $gate
            set largest $swing
        }
    }
    if {$widest eq ""} {
        error "no gate gain"
    }
    return [list $widest $largest]
}

# ------------------------------------------------------------------
# Products
# ------------------------------------------------------------------

# Amplitudes of both tones and both third-order products over a window,
# which must hold a whole number of periods of the tone spacing. The
# tones may come in either order.
proc twotone::products {times values first second start stop} {
    rf::finite $first "first tone"
    rf::finite $second "second tone"
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    set spacing [expr {$high - $low}]
    if {$low <= 0.0 || $spacing <= 0.0} {
        error "tones $first and $second are not two distinct frequencies"
    }
    if {$spacing > 0.5 * $low} {
        error "tones $first and $second are too far apart for the third-order products"
    }
    set periods [expr {($stop - $start) * $spacing}]
    if {$periods < 1.0 - 1e-6 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "window of [expr {$stop - $start}] s holds [format %.4f $periods] periods of the tone spacing"
    }

    set result [dict create]
    foreach {name frequency} [list tone_low $low tone_high $high \
            im3_low [expr {2.0 * $low - $high}] im3_high [expr {2.0 * $high - $low}]] {
        dict set result $name [rf::tone_amplitude $times $values $frequency $start $stop]
    }
    return $result
}

# ------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------

# Output levels of one run: the mean of the two tones and the stronger
# product, dBm into the load
proc twotone::levels {products resistance} {
    foreach key {tone_low tone_high im3_low im3_high} {
        if {![dict exists $products $key]} {
            error "two-tone products lack $key"
        }
    }
    set fund [expr {0.5 * ([dbm [dict get $products tone_low] $resistance]
        + [dbm [dict get $products tone_high] $resistance])}]
    set im3 [expr {max([dbm [dict get $products im3_low] $resistance],
        [dbm [dict get $products im3_high] $resistance])}]
    return [list $fund $im3]
}

# Input intercept from one level: input, fundamental and product, dBm
proc twotone::intercept {input fund im3} {
    foreach value [list $input $fund $im3] {
        rf::finite $value "two-tone level"
    }
    if {$im3 >= $fund} {
        error "third-order product at $im3 dBm is not below the tones at $fund dBm"
    }
    return [expr {$input + 0.5 * ($fund - $im3)}]
}

# Slopes of the steps below a reference run. Each run is {input fund im3};
# the first is the reference. Every step must show the tones falling
# 1 dB/dB and the products 3 dB/dB, or the intercept is not valid.
proc twotone::slopes {runs} {
    variable im3_slope
    variable fund_slope
    variable slope_slack
    if {[llength $runs] < 2} {
        error "slope check needs a reference and one step at least"
    }
    lassign [lindex $runs 0] input0 fund0 im30
    set result {}
    foreach run [lrange $runs 1 end] {
        if {[llength $run] != 3} {
            error "garbled two-tone run '$run'"
        }
        lassign $run input fund im3
        set step [expr {$input0 - $input}]
        if {$step <= 0.0} {
            error "step run at $input dBm is not below the reference at $input0 dBm"
        }
        set fund_step [expr {($fund0 - $fund) / $step}]
        set im3_step [expr {($im30 - $im3) / $step}]
        if {abs($fund_step - $fund_slope) > $slope_slack * $fund_slope
                || abs($im3_step - $im3_slope) > $slope_slack * $im3_slope} {
            error [format "step of %.2f dB below the reference gives slopes of %.3f and %.3f dB/dB, not 1 and 3" \
                $step $fund_step $im3_step]
        }
        lappend result $fund_step $im3_step
    }
    return $result
}

# Input and output at 1 dB compression, dBm, from single-tone runs
# {input output} in any order. The lowest input sets the linear gain,
# and the point is interpolated between the last run under 1 dB of
# compression and the first at or over it.
proc twotone::compression {runs} {
    if {[llength $runs] < 2} {
        error "compression needs a linear run and one more"
    }
    foreach run $runs {
        if {[llength $run] != 2} {
            error "garbled single-tone run '$run'"
        }
        foreach value $run {
            rf::finite $value "single-tone level"
        }
    }
    set sorted [lsort -real -index 0 $runs]
    lassign [lindex $sorted 0] input0 output0
    set gain [expr {$output0 - $input0}]
    set previous [list $input0 0.0]
    foreach run [lrange $sorted 1 end] {
        lassign $run input output
        if {$input == [lindex $previous 0]} {
            error "two single-tone runs at $input dBm"
        }
        set drop [expr {$gain - ($output - $input)}]
        if {$drop >= 1.0} {
            lassign $previous before drop_before
            set p1db [expr {$before + (1.0 - $drop_before) * ($input - $before) / ($drop - $drop_before)}]
            return [list $p1db [expr {$p1db + $gain - 1.0}]]
        }
        set previous [list $input $drop]
    }
    error [format "gain has fallen %.2f dB at %.1f dBm, short of 1 dB" [lindex $previous 1] [lindex $previous 0]]
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Output of the amplifier for two tones of a level each from a 50 ohm
# source into 50 ohm, from the operating point at the code: {fund im3},
# dBm. The deck takes the options of ngspice::deck (-cells for the model).
proc twotone::run {code level args} {
    variable tone_low
    variable tone_high
    variable settle
    variable window
    set name [format "twotone_%03d" [expr {round(-10 * $level)}]]
    set amplitude [source_amplitude $level 50.0]
    set stop [expr {$settle + $window}]
    set columns [transient $code $name "two tones at $level dBm" [list \
        "vtone_low tone_mid 0 dc 0 sin(0 $amplitude $tone_low)" \
        "vtone_high tone tone_mid dc 0 sin(0 $amplitude $tone_high)"] $stop {*}$args]
    return [levels [products [dict get $columns time] [dict get $columns v(rf_out)] \
        $tone_low $tone_high $settle $stop] 50.0]
}

# Transient from the operating point at the code, the tone sources
# driving rf_in through 50 ohm into a 50 ohm load; returns the columns
# of NAME.raw, which hold v(rf_out)
proc twotone::transient {code name title tones stop args} {
    variable settle
    variable time_step
    variable tolerances
    set body [join [list [bench::sources $code -steady 1] \
        {*}$tones \
        "rsource tone rf_in 50" \
        "rload rf_out 0 50" \
        ".options $tolerances" \
        ".control" \
        "save v(rf_out)" \
        "tran $time_step $stop [expr {$settle - 2e-9}] $time_step" \
        "set filetype=ascii" \
        "write $name.raw v(rf_out)" \
        "rusage all" \
        ".endc"] \n]
    ngspice::run $name [ngspice::deck "$name $title" $body {*}$args]
    set columns [ngspice::read_raw [file join [ngspice::environment SIGNOFF_DIR] $name.raw]]
    if {![dict exists $columns v(rf_out)]} {
        error "$name.raw holds no v(rf_out)"
    }
    return $columns
}

# The reference run and its steps: the runs as {input fund im3}, the
# slopes, and the input and output intercepts
proc twotone::measure {code args} {
    variable reference
    variable steps
    set runs {}
    foreach level [list $reference {*}[lmap step $steps {expr {$reference - $step}}]] {
        lappend runs [list $level {*}[run $code $level {*}$args]]
    }
    set found [slopes $runs]
    lassign [lindex $runs 0] input fund im3
    set iip3 [intercept $input $fund $im3]
    return [list $runs $found $iip3 [expr {$iip3 + $fund - $input}]]
}

# Output of the amplifier for one tone at tone_low of a level from a
# 50 ohm source into 50 ohm, from the operating point at the code, dBm
proc twotone::tone {code level args} {
    variable tone_low
    variable settle
    variable tone_window
    if {$level > 0.0} {
        error "single-tone level $level dBm is above 0 dBm"
    }
    set name [format "tone_%03d" [expr {round(-10 * $level)}]]
    set stop [expr {$settle + $tone_window}]
    set periods [expr {$tone_window * $tone_low}]
    if {abs($periods - round($periods)) > 1e-6 * $periods} {
        error "window of $tone_window s holds [format %.4f $periods] periods of the tone"
    }
    set columns [transient $code $name "one tone at $level dBm" [list \
        "vtone tone 0 dc 0 sin(0 [source_amplitude $level 50.0] $tone_low)"] $stop {*}$args]
    set amplitude [rf::tone_amplitude [dict get $columns time] [dict get $columns v(rf_out)] \
        $tone_low $settle $stop]
    return [dbm $amplitude 50.0]
}

# The linear run, then each compression level until the gain has
# fallen 1 dB: the runs as {input output}, and the input and output at
# 1 dB compression, dBm
proc twotone::p1db {code args} {
    variable linear_level
    variable compression_levels
    set runs [list [list $linear_level [tone $code $linear_level {*}$args]]]
    set gain [expr {[lindex $runs 0 1] - $linear_level}]
    foreach level $compression_levels {
        set output [tone $code $level {*}$args]
        lappend runs [list $level $output]
        if {$gain - ($output - $level) >= 1.0} {
            return [list $runs {*}[compression $runs]]
        }
    }
    error "gain has not fallen 1 dB at [lindex $compression_levels end] dBm"
}
