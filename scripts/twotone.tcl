# ------------------------------------------------------------------
# twotone.tcl   two-tone intercept from a sampled output
# ------------------------------------------------------------------

source [file join [file dirname [info script]] rf.tcl]

namespace eval twotone {
    # Slopes that the steps below the reference level must show, dB/dB
    variable im3_slope   3.0
    variable fund_slope  1.0
    variable slope_slack 0.1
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
