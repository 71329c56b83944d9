# ------------------------------------------------------------------
# bias_gen.tcl   bias_gen alone: current at code 8, loop gain
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts loop.tcl]
source [file join $root scripts rf.tcl]

# ------------------------------------------------------------------
# Bench around the cell
# ------------------------------------------------------------------
# Supply through 1 nH and 0.2 ohm, en and trim through 100 ohm. vb1 and
# vcas carry the decoupling of the top level, vb2 the two rhigh gate
# resistors and the tier-2 gates behind them.

proc bias_deck {title netlist body} {
    set header [ngspice::read_file [ngspice::environment SIGNOFF_HEADER]]
    set lines [list "* $title" $header $netlist \
        "vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})" \
        "lsupply supply supply_l 1n" \
        "rsupply supply_l vdd 0.2" \
        "venable enable_source 0 dc {vdd} pwl(0 0 1u {vdd})" \
        "renable enable_source en 100" \
        "vtrim3 trim3_source 0 dc {vdd} pwl(0 0 1u {vdd})" \
        "rtrim3 trim3_source trim3 100" \
        "vtrim2 trim2_source 0 dc 0" \
        "rtrim2 trim2_source trim2 100" \
        "vtrim1 trim1_source 0 dc 0" \
        "rtrim1 trim1_source trim1 100" \
        "vtrim0 trim0_source 0 dc 0" \
        "rtrim0 trim0_source trim0 100" \
        "xdut vdd 0 en trim3 trim2 trim1 trim0 vb1 vb2 vcas bias_gen" \
        "xdvb1 vb1 0 cap_cmim w=70e-6 l=70e-6 m=6" \
        "xdvcas vcas 0 cap_cmim w=70e-6 l=70e-6 m=6" \
        "xrba vb2 g2a 0 rhigh w=0.5e-6 l=50e-6 m=1 b=0" \
        "xrbb vb2 g2b 0 rhigh w=0.5e-6 l=50e-6 m=1 b=0" \
        "cg2a g2a 0 60f" \
        "cg2b g2b 0 60f" \
        $body ".end" ""]
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

bench::main {
    set netlist [ngspice::read_file [ngspice::environment SIGNOFF_NETLIST]]

    # Current after the supply ramp, from a transient because a failed
    # operating point would hide a multiplier that never starts
    set log [ngspice::run current [bias_deck "bias_gen current at code 8" $netlist [join {
        ".control"
        "save i(vsupply)"
        "tran 5n 20u 0 5n"
        "let current = -i(vsupply)"
        "meas tran supply_a avg current from=18u to=20u"
        "let supply_current = supply_a"
        "print supply_current"
        ".endc"
    } \n]]]
    set supply [ngspice::printed $log supply_current]

    # Return ratio of the positive-feedback loop, broken at the gates of
    # MN2 with their load kept, at the operating point of the conducting
    # state. The operating point must carry the transient's current, or
    # the ratio belongs to the zero-current state.
    set broken [loop::open $netlist bias_gen nbias pbias source]
    set log [ngspice::run loop [bias_deck "bias_gen return ratio" $broken [join {
        ".nodeset v(xdut.nbias)=0.7 v(xdut.pbias)={vdd-0.65}"
        ".control"
        "op"
        "let operating_a = -i(vsupply)"
        "print operating_a"
        "ac dec 20 10 20e9"
        "let ratio = v(xdut.nbias) / v(xdut.loop_gate)"
        "let magnitude = mag(ratio)"
        "let angle = 180 / pi * ph(ratio)"
        "set filetype=ascii"
        "write loop.raw magnitude angle"
        ".endc"
    } \n]]]
    set operating [ngspice::printed $log operating_a]
    if {abs($operating - $supply) > 0.05 * $supply} {
        error "operating point carries [format %.4g $operating] A against [format %.4g $supply] A after the ramp"
    }

    set columns [ngspice::read_raw [file join [ngspice::environment SIGNOFF_DIR] loop.raw]]
    foreach vector {frequency magnitude angle} {
        if {![dict exists $columns $vector]} {
            error "loop.raw holds no $vector"
        }
    }
    # An AC raw file is complex throughout, so the real parts are kept
    set frequency [dict get $columns frequency]
    set magnitude [lmap value [dict get $columns magnitude] {lindex $value 0}]
    set angle [lmap value [dict get $columns angle] {lindex $value 0}]
    lassign [rf::maximum $frequency $magnitude 10 20e9] peak peak_frequency

    bench::figure supply_ma     [expr {1e3 * $supply}]
    bench::figure loop_gain     $peak
    bench::figure loop_peak_hz  $peak_frequency
    bench::figure loop_gain_dc  [lindex $magnitude 0]
    bench::figure loop_phase_dc [lindex $angle 0]
}
