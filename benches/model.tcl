# ------------------------------------------------------------------
# model.tcl   behavioural model against the transistors at 4 GHz
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts twotone.tcl]

# Each tier's cell, the generator output on its gates and that
# output's column in the bias rows
set tiers {t1 {gain_cell_t1 vb1 3} t2 {gain_cell_t2 vb2 4}}
set gates {g1a g1b g2a g2b}

# ------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------

proc temperature_tag {temperature} {
    return [string map {- m . p} $temperature]
}

# bias_gen alone at one temperature: every code, each over the supply
# range. The enable and trim pins follow the supply through controlled
# sources, as they do behind the amplifier's drivers.
proc bias_runs {temperature} {
    set supplies $model::supplies
    set first [lindex $supplies 0]
    set last [lindex $supplies end]
    set step [expr {($last - $first) / ([llength $supplies] - 1)}]
    set lines [list "vsupply vdd 0 dc $model::vdd0" "eenable en 0 vdd 0 1"]
    foreach bit {3 2 1 0} {
        lappend lines "etrim$bit trim$bit 0 vdd 0 0"
    }
    lappend lines "xbias vdd 0 en trim3 trim2 trim1 trim0 vb1 vb2 vcas bias_gen" ".control"
    for {set code 0} {$code < 16} {incr code} {
        foreach bit {3 2 1 0} {
            lappend lines "alter etrim$bit gain=[expr {($code >> $bit) & 1}]"
        }
        lappend lines \
            "dc vsupply $first [expr {$last + 0.5 * $step}] $step" \
            "let supply = v(vdd)" \
            "let out1 = v(vb1)" \
            "let out2 = v(vb2)" \
            "let cascode = v(vcas)" \
            "let current = -i(vsupply)" \
            "let point = 0" \
            "while point < length(supply)" \
            "  let a = supply\[point\]" \
            "  let b = out1\[point\]" \
            "  let c = out2\[point\]" \
            "  let d = cascode\[point\]" \
            "  let e = current\[point\]" \
            "  echo bias_point $code \$&a \$&b \$&c \$&d \$&e" \
            "  let point = point + 1" \
            "end"
    }
    lappend lines "rusage all" ".endc"
    set name bias_gen_[temperature_tag $temperature]
    set deck [ngspice::deck "bias_gen alone at $temperature C" [join $lines \n] -temp $temperature]
    return [model::bias_table [ngspice::run $name $deck] $temperature]
}

# bias_gen alone at the corner's supply and temperature, mid-scale
# code: the low frequency resistance of each output
proc bias_resistances {supply} {
    set code $model::code0
    set lines [list "vsupply vdd 0 dc $supply" "venable en 0 dc $supply"]
    foreach bit {3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 dc [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    lappend lines "xbias vdd 0 en trim3 trim2 trim1 trim0 vb1 vb2 vcas bias_gen"
    set outputs {vb1 vb2 vcas}
    foreach output $outputs {
        lappend lines "iprobe_$output 0 $output dc 0 ac 0"
    }
    lappend lines ".control" "op"
    foreach output $outputs {
        foreach other $outputs {
            lappend lines "alter iprobe_$other acmag=[expr {$other eq $output ? 1 : 0}]"
        }
        lappend lines "ac lin 1 1e3 1e3" "print real(v($output))"
    }
    lappend lines "rusage all" ".endc"
    set log [ngspice::run bias_gen [ngspice::deck "bias_gen alone at code $code" [join $lines \n]]]

    set result [dict create]
    foreach output $outputs key {rb1 rb2 rcas} {
        set resistance [ngspice::printed $log real(v($output))]
        if {$resistance <= 0.0} {
            error "bias_gen output $output shows $resistance ohm"
        }
        dict set result $key $resistance
    }
    return $result
}

# One cell alone at one temperature: DC sweeps of the gate at each
# cascode level, then Y-parameters with the gate, then the drain,
# driven at each AC point. Returns the sweeps and admittance points of
# model::cell_fit.
proc cell_runs {name type temperature gate_low gate_high cascode_low cascode_high} {
    set halfwidth $model::halfwidth
    set step $model::step
    set drain $model::drain
    set low $model::low_frequency
    set fit $model::fit_frequency
    set span $model::cascode_span
    if {$cascode_high - $cascode_low < $span} {
        set middle [expr {0.5 * ($cascode_low + $cascode_high)}]
        set cascode_low [expr {$middle - 0.5 * $span}]
        set cascode_high [expr {$middle + 0.5 * $span}]
    }
    set biases [model::spread $gate_low $gate_high $model::gate_points]
    set levels [model::spread $cascode_low $cascode_high $model::cascode_levels]
    set start [expr {$gate_low - $halfwidth - $step}]
    set stop [expr {$gate_high + $halfwidth + 1.5 * $step}]
    set tag ${name}_[temperature_tag $temperature]

    set lines [list \
        "vg g 0 dc $gate_low ac 1" \
        "vd d 0 dc $drain ac 0" \
        "vc vcas 0 dc $cascode_low" \
        "xcell d g vcas 0 $type" \
        ".control" \
        "set filetype=ascii"]
    set index 0
    foreach level $levels {
        lappend lines \
            "alter vc dc=$level" \
            "dc vg $start $stop $step" \
            "write ${tag}_dc$index.raw i(vd)"
        incr index
    }
    foreach gate [model::spread $gate_low $gate_high 3] {
        foreach level [model::spread $cascode_low $cascode_high 3] {
            lappend lines "alter vg dc=$gate" "alter vc dc=$level"
            foreach drive {g d} {
                lappend lines \
                    "alter vg acmag=[expr {$drive eq "g" ? 1 : 0}]" \
                    "alter vd acmag=[expr {$drive eq "d" ? 1 : 0}]"
                foreach frequency [list $low $fit] {
                    lappend lines \
                        "ac lin 1 $frequency $frequency" \
                        "let gate_re = real(i(vg))" \
                        "let gate_im = imag(i(vg))" \
                        "let drain_re = real(i(vd))" \
                        "let drain_im = imag(i(vd))" \
                        "echo cell_point $gate $level $drive $frequency \$&gate_re \$&gate_im \$&drain_re \$&drain_im"
                }
            }
        }
    }
    lappend lines "rusage all" ".endc"
    set deck [ngspice::deck "$name alone at $temperature C" [join $lines \n] -temp $temperature]
    set log [ngspice::run $tag $deck]

    set folder [ngspice::environment SIGNOFF_DIR]
    set sweeps {}
    set index 0
    foreach level $levels {
        set path [file join $folder ${tag}_dc$index.raw]
        set sweep [ngspice::read_raw $path]
        foreach vector {v(v-sweep) i(vd)} {
            if {![dict exists $sweep $vector]} {
                error "$path holds no $vector"
            }
        }
        set currents [lmap value [dict get $sweep i(vd)] {expr {-$value}}]
        lappend sweeps [list $temperature $level [dict get $sweep v(v-sweep)] $currents $biases]
        incr index
    }
    set admittances [lmap point [model::admittance_table $log] {list $temperature {*}$point}]
    return [list $sweeps $admittances]
}

# ------------------------------------------------------------------
# Amplifier runs
# ------------------------------------------------------------------

# S21 at 4 GHz, dB, at a code, supply and temperature
proc s21_4g {name code supply temperature args} {
    set body [join [list [bench::sources $code] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "sp lin 1 4e9 4e9" \
        "let gain = db(s_2_1)" \
        "print gain" \
        "rusage all" \
        ".endc"] \n]
    set deck [ngspice::deck "$name at code $code, $supply V, $temperature C" $body \
        -temp $temperature -vdd $supply {*}$args]
    return [ngspice::printed [ngspice::run $name $deck] gain]
}

# Voltage at each gate over the open-circuit source voltage, at both
# tones, with 50 ohm at the source and the load as in the two-tone runs
proc gate_gains {code} {
    global gates
    set lines [list [bench::sources $code -steady 1] \
        "vtone tone 0 dc 0 ac 1" \
        "rsource tone rf_in 50" \
        "rload rf_out 0 50" \
        ".control"]
    foreach frequency [list $twotone::tone_low $twotone::tone_high] tone {low high} {
        lappend lines "ac lin 1 $frequency $frequency"
        foreach gate $gates {
            lappend lines "let ${gate}_$tone = mag(v(xdut.$gate))"
        }
        lappend lines [join [list print {*}[lmap gate $gates {set gate ${gate}_$tone}]]]
    }
    lappend lines "rusage all" ".endc"
    set log [ngspice::run gate_gains [ngspice::deck "gate gains at code $code" [join $lines \n]]]
    set gains [dict create]
    foreach gate $gates {
        dict set gains $gate [list [ngspice::printed $log ${gate}_low] [ngspice::printed $log ${gate}_high]]
    }
    return $gains
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

bench::main {
    lassign [trim::search] code table
    set folder [ngspice::environment SIGNOFF_DIR]
    set corner [ngspice::environment SIGNOFF_CORNER]
    set own_supply [ngspice::number [ngspice::environment SIGNOFF_VDD] SIGNOFF_VDD]
    set own_temperature [ngspice::number [ngspice::environment SIGNOFF_TEMP] SIGNOFF_TEMP]

    # Transistors at the corner and code
    set vectors {s_1_1 s_2_1 s_1_2 s_2_2}
    set transistor [bench::sparam transistor $code $vectors]

    # Bias generator alone over code, supply and temperature
    set rows {}
    foreach temperature $model::temperatures {
        lappend rows {*}[bias_runs $temperature]
    }
    set bias [dict merge [model::bias_fit $rows] [bias_resistances $own_supply]]
    set residual [model::bias_residual $bias $rows]
    bench::say "model: bias surfaces within [format %.2f [expr {1e3 * $residual}]] mV of the runs"
    if {$residual > $model::bias_tolerance} {
        error "bias surfaces miss the runs by [format %.1f [expr {1e3 * $residual}]] mV"
    }

    # Each cell alone over the generator's range at each temperature
    set vcas0 [model::clamp [dict get $bias vcas_dc] $model::vdd0 [dict get $bias vcas_knee]]
    set parameters [dict create bias $bias]
    dict for {tier entry} $tiers {
        lassign $entry type output column
        set sweeps {}
        set admittances {}
        foreach temperature $model::temperatures {
            set outputs {}
            set cascodes {}
            foreach row $rows {
                if {[lindex $row 2] == $temperature} {
                    lappend outputs [lindex $row $column]
                    lappend cascodes [lindex $row 5]
                }
            }
            lassign [cell_runs $tier $type $temperature \
                [tcl::mathfunc::min {*}$outputs] [tcl::mathfunc::max {*}$outputs] \
                [tcl::mathfunc::min {*}$cascodes] [tcl::mathfunc::max {*}$cascodes]] found measured
            lappend sweeps {*}$found
            lappend admittances {*}$measured
        }
        set expansion [dict create vg0 [dict get $bias ${output}_dc] vc0 $vcas0 vd0 $model::drain]
        dict set parameters $tier [model::cell_fit $expansion $sweeps $admittances]
    }

    set cells [file join $folder model_cells.spice]
    ngspice::write_file $cells [join [list \
        "* TMA2X2 behavioural cells at corner $corner" \
        "* Generated by benches/model.tcl from runs of gain_cell_t1, gain_cell_t2 and bias_gen alone" \
        "* at this corner over codes 0 to 15, [lindex $model::supplies 0] to [lindex $model::supplies end] V\
            and [lindex $model::temperatures 0] to [lindex $model::temperatures end] C" \
        [model::cells [dict get $parameters t1] [dict get $parameters t2] [dict get $parameters bias]]] \n]

    # Model S-parameters
    set model [bench::sparam model $code $vectors -cells $cells]
    set frequency [dict get $model frequency]
    if {$frequency ne [dict get $transistor frequency]} {
        error "model and transistor runs have different frequency grids"
    }
    set model_gain [rf::db_complex [dict get $model s_2_1]]
    set transistor_gain [rf::db_complex [dict get $transistor s_2_1]]
    set model_input [rf::db_complex [dict get $model s_1_1]]
    set model_output [rf::db_complex [dict get $model s_2_2]]
    set gain_4g [rf::at $frequency $model_gain 4e9]
    set reference_4g [rf::at $frequency $transistor_gain 4e9]

    # Points the card was not fitted at, one change at a time
    set lines [list "# point code vdd temp model_db transistor_db error_db, model at corner $corner" \
        [format "%-10s %4d %6.3f %6.1f %9.3f %9.3f %8.3f" trimmed $code $own_supply $own_temperature \
            $gain_4g $reference_4g [expr {$gain_4g - $reference_4g}]]]
    set pairs {}
    foreach point [model::unfitted_points $code $own_supply $own_temperature] {
        lassign $point label other_code supply temperature
        set tag [string map {" " _ . p - m} $label]
        set reference [s21_4g transistor_$tag $other_code $supply $temperature]
        set predicted [s21_4g model_$tag $other_code $supply $temperature -cells $cells]
        lappend pairs [list $predicted $reference]
        lappend lines [format "%-10s %4d %6.3f %6.1f %9.3f %9.3f %8.3f" [string map {" " ""} $label] \
            $other_code $supply $temperature $predicted $reference [expr {$predicted - $reference}]]
    }
    ngspice::write_file [file join $folder unfitted.txt] "[join $lines \n]\n"

    # Gate swing at the two-tone reference level, the highest of the
    # intercept runs, against the window of the drain current fits
    lassign [twotone::gate_swing $twotone::reference [gate_gains $code]] widest swing
    if {$swing > $model::halfwidth} {
        error [format "gate %s swings %.1f mV at %.1f dBm a tone, past the %.0f mV window of the drain current fits" \
            $widest [expr {1e3 * $swing}] $twotone::reference [expr {1e3 * $model::halfwidth}]]
    }

    # Two tones: the reference with its steps, then the sweep
    lassign [twotone::measure $code -cells $cells] runs slopes iip3 oip3
    set curve $runs
    foreach level $twotone::sweep {
        lappend curve [list $level {*}[twotone::run $code $level -cells $cells]]
    }
    set lines [list "# pin_dbm fund_dbm im3_dbm, per tone, model at code $code" \
        "# iip3_dbm [format %.3f $iip3]" "# oip3_dbm [format %.3f $oip3]"]
    foreach run [lsort -real -index 0 $curve] {
        lappend lines [format "%8.2f %9.3f %9.3f" {*}$run]
    }
    ngspice::write_file [file join $folder twotone.txt] "[join $lines \n]\n"

    # Figures
    bench::figure gain_error_db        [expr {abs($gain_4g - $reference_4g)}]
    bench::figure s21_4g_db            $gain_4g
    bench::figure transistor_s21_4g_db $reference_4g
    bench::figure ripple_db            [rf::ripple $frequency $model_gain 0.5e9 8e9]
    bench::figure s11_max_db           [lindex [rf::maximum $frequency $model_input 0.5e9 8e9] 0]
    bench::figure s22_max_db           [lindex [rf::maximum $frequency $model_output 0.5e9 8e9] 0]
    bench::figure iip3_dbm             $iip3
    bench::figure oip3_dbm             $oip3
    bench::figure im3_slope_1db        [lindex $slopes 1]
    bench::figure im3_slope_3db        [lindex $slopes 3]
    bench::figure trim_code            $code %d
    bench::figure unfitted_error_db    [model::worst_error $pairs]
    bench::figure gate_swing_mv        [expr {1e3 * $swing}]
}
