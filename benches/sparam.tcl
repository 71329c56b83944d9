# ------------------------------------------------------------------
# sparam.tcl   S-parameters from 0.1 to 20 GHz after trim
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]

bench::main {
    lassign [trim::search] code table

    set columns [bench::sparam sparam $code {s_1_1 s_2_1 s_1_2 s_2_2} -low 1]
    foreach name {frequency s_1_1 s_2_1 s_1_2 s_2_2} {
        set $name [dict get $columns $name]
    }
    set low [ngspice::read_raw [file join $env(SIGNOFF_DIR) sparam_low.raw]]
    foreach name {frequency s_2_1} {
        if {![dict exists $low $name]} {
            error "sparam_low.raw holds no $name"
        }
    }

    set gain [rf::db_complex $s_2_1]
    set input_match [rf::db_complex $s_1_1]
    set output_match [rf::db_complex $s_2_2]
    lassign [rf::maximum $frequency $output_match 0.5e9 8e9] s22_max s22_peak
    lassign [rf::stability $frequency $s_1_1 $s_2_1 $s_1_2 $s_2_2 0.1e9 20e9] k_min delta_max
    set gain_4g [rf::at $frequency $gain 4e9]

    # Group delay over the band, and the corner under it
    set delays {}
    foreach {point delay} [rf::group_delay $frequency $s_2_1 0.5e9 8e9] {
        lappend delays $delay
    }
    set delay_spread [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    set corner [rf::low_corner [dict get $low frequency] \
        [rf::db_complex [dict get $low s_2_1]] $gain_4g 0.5e9]

    bench::figure gain_4g_db     $gain_4g
    bench::figure ripple_db      [rf::ripple $frequency $gain 0.5e9 8e9]
    bench::figure s11_max_db     [lindex [rf::maximum $frequency $input_match 0.5e9 8e9] 0]
    bench::figure s22_max_db     $s22_max
    bench::figure s22_peak_ghz   [expr {$s22_peak / 1e9}]
    bench::figure k_min          $k_min
    bench::figure delta_max      $delta_max
    bench::figure trim_code      $code %d
    bench::figure gain_05g_db    [rf::at $frequency $gain 0.5e9]
    bench::figure gain_8g_db     [rf::at $frequency $gain 8e9]
    bench::figure gain_min_db    [lindex [rf::minimum $frequency $gain 0.5e9 8e9] 0]
    bench::figure gain_max_db    [lindex [rf::maximum $frequency $gain 0.5e9 8e9] 0]
    bench::figure delay_spread_ps [expr {1e12 * $delay_spread}]
    bench::figure low_corner_mhz [expr {$corner / 1e6}]
}
