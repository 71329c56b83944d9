# ------------------------------------------------------------------
# gate_resistance.tcl   gain, ripple and noise with drawn gate resistance
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]
source [file join $root scripts gates.tcl]

# Series gate resistance in ohm, as computed in doc/gate_resistance.rst.
# Each cell takes the higher of its two devices (the cascode) for both.
set resistance {gain_cell_t1 1.62 gain_cell_t2 2.05}

# S21 in dB and the frequency grid of one .sp run
proc measure_sparam {code label} {
    set body [join [list [bench::sources $code] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "sp lin 399 0.1e9 20e9" \
        "set filetype=ascii" \
        "write sparam_$label.raw s_2_1" \
        "rusage all" \
        ".endc"] \n]
    ngspice::run sparam_$label [ngspice::deck "sparam $label at code $code" $body]
    set columns [ngspice::read_raw [file join $::env(SIGNOFF_DIR) sparam_$label.raw]]
    foreach name {frequency s_2_1} {
        if {![dict exists $columns $name]} {
            error "sparam_$label.raw holds no $name"
        }
    }
    return [list [dict get $columns frequency] [rf::db_complex [dict get $columns s_2_1]]]
}

# Mean NF in dB from 0.5 to 8 GHz, source at 290 K
proc measure_noise {code label} {
    set body [join [list [bench::sources $code -noiseless 1] \
        "vinput source_node 0 dc 0 ac 1" \
        "rsource source_node rf_in 50 temp=16.85" \
        "rload rf_out 0 50 noisy=0" \
        ".control" \
        "noise v(rf_out) vinput lin 151 0.5e9 8e9 1" \
        "setplot noise1" \
        "set filetype=ascii" \
        "write noise_$label.raw onoise_spectrum onoise_rsource" \
        "rusage all" \
        ".endc"] \n]
    ngspice::run noise_$label [ngspice::deck "noise $label at code $code" $body]
    set columns [ngspice::read_raw [file join $::env(SIGNOFF_DIR) noise_$label.raw]]
    foreach name {frequency onoise_spectrum onoise_rsource} {
        if {![dict exists $columns $name]} {
            error "noise_$label.raw holds no $name"
        }
    }
    set factors {}
    foreach all [dict get $columns onoise_spectrum] source [dict get $columns onoise_rsource] {
        lappend factors [rf::noise_factor $all $source]
    }
    return [rf::nf_mean_db [dict get $columns frequency] $factors 0.5e9 8e9]
}

bench::main {
    lassign [trim::search] code table

    # Cell netlists with the resistors, in the run folder
    set text [ngspice::read_file [ngspice::environment SIGNOFF_NETLIST]]
    dict for {cell ohms} $resistance {
        set text [gates::series $text $cell $ohms]
    }
    set plain $env(SIGNOFF_NETLIST)
    set series [file join [ngspice::environment SIGNOFF_DIR] cells_gate_series.spice]
    ngspice::write_file $series $text

    # Both at the code trimmed without the resistors, so the difference
    # is the resistance alone
    foreach label {plain series} netlist [list $plain $series] {
        set env(SIGNOFF_NETLIST) $netlist
        lassign [measure_sparam $code $label] freqs gain
        set suffix [expr {$label eq "plain" ? "" : "_rg"}]
        bench::figure gain_4g_db$suffix [rf::at $freqs $gain 4e9]
        bench::figure ripple_db$suffix  [rf::ripple $freqs $gain 0.5e9 8e9]
        bench::figure nf_avg_db$suffix  [measure_noise $code $label]
    }
    set env(SIGNOFF_NETLIST) $plain
    bench::figure trim_code $code %d
}
