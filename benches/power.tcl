# ------------------------------------------------------------------
# power.tcl   supply power at code 8, at the trimmed code and at code 15
# ------------------------------------------------------------------
# The specification states the supply power at code 8, from power-up.
# The trimmed code and code 15, the most that any trim can draw, are
# read from the operating point, which the transient at code 8 reaches
# in its last 0.5 us. Every figure counts the current of vsupply, which
# feeds vdd and both external chokes, at the supply pin.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

set ramp 1e-6
set stop 4e-6
set average_from 3.5e-6

# Supply power in mW and current in mA at the operating point of a code
proc steady {code} {
    set log [bench::operating_point power_$code $code {i(vsupply) v(supply)}]
    set current [expr {-[ngspice::printed $log i(vsupply)]}]
    set supply [ngspice::printed $log v(supply)]
    if {$current <= 0} {
        error "the supply delivers no current at code $code"
    }
    return [list [expr {1e3 * $current * $supply}] [expr {1e3 * $current}]]
}

bench::main {
    # Code 8 from the supply ramp, with the ports in 50 ohm
    set body [join [list [bench::sources 8 -ramp $ramp -edge $ramp] \
        "rsource rf_in 0 50" \
        "rload rf_out 0 50" \
        ".control" \
        "save i(vsupply) v(supply)" \
        "tran 2n $stop 0 2n" \
        "let power = -1e3 * i(vsupply) * v(supply)" \
        "meas tran average avg power from=$average_from to=$stop" \
        "let supply_mw = average" \
        "print supply_mw" \
        "rusage all" \
        ".endc"] \n]
    set log [ngspice::run power [ngspice::deck "power at code 8" $body]]
    set from_ramp [ngspice::printed $log supply_mw]
    lassign [steady 8] code8_mw code8_ma

    lassign [trim::search] code table
    lassign [steady $code] trimmed_mw trimmed_ma
    lassign [steady 15] full_mw full_ma

    bench::say [format "power: code 8 %.2f mW from the ramp, %.2f mW at the operating point" \
        $from_ramp $code8_mw]

    bench::figure supply_mw         $from_ramp
    bench::figure supply_ma         $code8_ma
    bench::figure supply_trim_mw    $trimmed_mw
    bench::figure supply_trim_ma    $trimmed_ma
    bench::figure supply_code15_mw  $full_mw
    bench::figure supply_code15_ma  $full_ma
    bench::figure trim_code         $code %d
}
