# ------------------------------------------------------------------
# eye.tcl   eye of a 10 Gb/s PRBS7 through the amplifier
# ------------------------------------------------------------------
# A PRBS7 NRZ pattern with straight edges drives rf_in from 50 ohm, and
# rf_out drives 50 ohm, with the timing of scripts/eye.tcl. The
# transient starts from the operating point, with the source idle at
# the pattern's middle, so that the port capacitors hold the pattern's
# mean from the start. The second of three pattern periods is judged,
# against the bits that were sent.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts eye.tcl]

# 50 mV open circuit, 25 mV into a match: -22 dBm as a sine of that
# peak, about 7 dB below the input 1 dB compression point that an IIP3
# of about -6 dBm implies (9.6 dB below it)
set swing 0.05

bench::main {
    lassign [trim::search] code table

    set pattern [eye::prbs7]
    set bits [concat $pattern $pattern $pattern]
    set period $eye::period
    set judged [eye::judged]

    # Long enough for the judged period and the delays that are tried
    set stop [expr {$judged + ([llength $pattern] + $eye::delays + 1) * $period}]
    set points [eye::pwl $bits $period $eye::edge [expr {-$swing}] $swing $eye::lead 0]

    # Eight time and value pairs a continuation line
    set lines {}
    set fields [split $points " "]
    for {set i 0} {$i < [llength $fields]} {incr i 16} {
        lappend lines "+ [join [lrange $fields $i [expr {$i + 15}]] " "]"
    }

    # Steps of 2 ps or less resolve the 30 ps edges; the pattern's
    # crossings are interpolated between the stored points
    set body [join [list [bench::sources $code -steady 1] \
        "vdata data 0 dc 0 pwl(" {*}$lines "+ )" \
        "rsource data rf_in 50" \
        "rload rf_out 0 50" \
        ".control" \
        "save v(rf_in) v(rf_out)" \
        "tran 1p $stop 0 2p" \
        "set filetype=ascii" \
        "write eye.raw v(rf_in) v(rf_out)" \
        "rusage all" \
        ".endc"] \n]
    ngspice::run eye [ngspice::deck "eye at code $code" $body]
    set path [file join $env(SIGNOFF_DIR) eye.raw]

    lassign [eye::waveform $path v(rf_out)] times output
    set out [eye::measure $times $output $period $judged $pattern]
    lassign [eye::waveform $path v(rf_in)] times input
    set in [eye::measure $times $input $period $judged $pattern]

    bench::say [format "eye: output level %.1f mV, opening %.1f mV, delay %d bits and %.1f ps, %d crossings" \
        [expr {1e3 * [dict get $out level]}] [expr {1e3 * [dict get $out opening]}] \
        [dict get $out delay] [expr {1e12 * [dict get $out phase]}] [dict get $out crossings]]

    bench::figure eye_fraction       [dict get $out fraction]
    bench::figure eye_spread_ps      [expr {1e12 * [dict get $out spread]}] %.1f
    bench::figure eye_level_mv       [expr {1e3 * [dict get $out level]}] %.1f
    bench::figure polarity           [dict get $out polarity] %d
    bench::figure input_fraction     [dict get $in fraction]
    bench::figure input_spread_ps    [expr {1e12 * [dict get $in spread]}] %.1f
    bench::figure trim_code          $code %d
}
