# ------------------------------------------------------------------
# sparam.tcl   S-parameters from 0.1 to 20 GHz after trim
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]

bench::main {
    lassign [trim::search] code table

    # 50 MHz steps put 0.5, 4 and 8 GHz on the grid
    set body [join [list [bench::sources $code] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "sp lin 399 0.1e9 20e9" \
        "set filetype=ascii" \
        "write sparam.raw s_1_1 s_2_1 s_1_2 s_2_2" \
        "rusage all" \
        ".endc"] \n]
    ngspice::run sparam [ngspice::deck "sparam at code $code" $body]
    set columns [ngspice::read_raw [file join $env(SIGNOFF_DIR) sparam.raw]]
    foreach name {frequency s_1_1 s_2_1 s_1_2 s_2_2} {
        if {![dict exists $columns $name]} {
            error "sparam.raw holds no $name"
        }
        set $name [dict get $columns $name]
    }

    set gain [rf::db_complex $s_2_1]
    set input_match [rf::db_complex $s_1_1]
    set output_match [rf::db_complex $s_2_2]
    lassign [rf::maximum $frequency $output_match 0.5e9 8e9] s22_max s22_peak
    lassign [rf::stability $frequency $s_1_1 $s_2_1 $s_1_2 $s_2_2 0.1e9 20e9] k_min delta_max

    bench::figure gain_4g_db   [rf::at $frequency $gain 4e9]
    bench::figure ripple_db    [rf::ripple $frequency $gain 0.5e9 8e9]
    bench::figure s11_max_db   [lindex [rf::maximum $frequency $input_match 0.5e9 8e9] 0]
    bench::figure s22_max_db   $s22_max
    bench::figure s22_peak_ghz [expr {$s22_peak / 1e9}]
    bench::figure k_min        $k_min
    bench::figure delta_max    $delta_max
    bench::figure trim_code    $code %d
    bench::figure gain_05g_db  [rf::at $frequency $gain 0.5e9]
    bench::figure gain_8g_db   [rf::at $frequency $gain 8e9]
}
