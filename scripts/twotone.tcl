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
    variable time_step
    variable tolerances
    set name [format "twotone_%03d" [expr {round(-10 * $level)}]]
    set amplitude [source_amplitude $level 50.0]
    set stop [expr {$settle + $window}]
    set body [join [list [bench::sources $code -steady 1] \
        "vtone_low tone_mid 0 dc 0 sin(0 $amplitude $tone_low)" \
        "vtone_high tone tone_mid dc 0 sin(0 $amplitude $tone_high)" \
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
    ngspice::run $name [ngspice::deck "$name two tones at $level dBm" $body {*}$args]
    set columns [ngspice::read_raw [file join [ngspice::environment SIGNOFF_DIR] $name.raw]]
    if {![dict exists $columns v(rf_out)]} {
        error "$name.raw holds no v(rf_out)"
    }
    return [levels [products [dict get $columns time] [dict get $columns v(rf_out)] \
        $tone_low $tone_high $settle $stop] 50.0]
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
