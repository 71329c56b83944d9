# ------------------------------------------------------------------
# gate_resistance.tcl   gain, ripple, noise and tone gain with gate resistance
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]
source [file join $root scripts gates.tcl]

# Series gate resistance in ohm, as computed in "TMA2X2 gate resistance
# of the cells".
# Each cell takes the higher of its two devices (the cascode) for both.
set resistance {gain_cell_t1 1.62 gain_cell_t2 2.05}

# S21 in dB and the frequency grid of one .sp run
proc measure_sparam {code label} {
    set columns [bench::sparam sparam_$label $code s_2_1]
    return [list [dict get $columns frequency] [rf::db_complex [dict get $columns s_2_1]]]
}

# Mean NF in dB from 0.5 to 8 GHz
proc measure_noise {code label} {
    set columns [bench::noise noise_$label $code {onoise_spectrum onoise_rsource}]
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

    # Tone gain and cell headroom of the function bench on both netlists,
    # each in a folder of its own. The function bench trims again, so
    # the resistance takes part in the code choice as it would on chip.
    set folder [ngspice::environment SIGNOFF_DIR]
    foreach label {plain series} netlist [list $plain $series] {
        set env(SIGNOFF_DIR) [file join $folder function_$label]
        set env(SIGNOFF_NETLIST) $netlist
        file mkdir $env(SIGNOFF_DIR)
        if {[catch {exec tclsh [file join $root benches function.tcl] 2>@ stderr} output]} {
            error "function bench on the $label cells failed: $output"
        }
        set suffix [expr {$label eq "plain" ? "" : "_rg"}]
        foreach name {gain_db headroom_mv trim_code} {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
                error "function bench on the $label cells printed no $name"
            }
            bench::figure tone_$name$suffix $value
        }
    }
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_NETLIST) $plain
}
