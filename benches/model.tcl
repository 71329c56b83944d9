# ------------------------------------------------------------------
# model.tcl   behavioural model against the transistors at 4 GHz
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts twotone.tcl]

set cells {t1 {gain_cell_t1 g1a g1b mid1 mid2} t2 {gain_cell_t2 g2a g2b out1 out2}}

# ------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------

# Node voltages of the amplifier at the code
proc amplifier_bias {code} {
    set nodes {vdd g1a g1b mid1 mid2 g2a g2b out1 out2 vb1 vb2 vcas}
    set probes {}
    foreach node $nodes {
        lappend probes [expr {$node eq "vdd" ? "v(vdd)" : "v(xdut.$node)"}]
    }
    set log [bench::operating_point bias $code $probes]
    set result [dict create]
    foreach node $nodes probe $probes {
        dict set result $node [ngspice::printed $log $probe]
    }
    return $result
}

# One cell alone at its bias: drain current against gate voltage, and
# Y-parameters with the gate, then the drain, driven
proc cell_block {name type gate drain cascode} {
    variable model::halfwidth
    variable model::step
    variable model::low_frequency
    variable model::fit_frequency
    set body [join [list \
        "vg g 0 dc $gate ac 1" \
        "vd d 0 dc $drain ac 0" \
        "vc vcas 0 dc $cascode" \
        "xcell d g vcas 0 $type" \
        ".control" \
        "set filetype=ascii" \
        "op" \
        "print i(vd)" \
        "ac lin 1 $low_frequency $low_frequency" \
        "ac lin 1 $fit_frequency $fit_frequency" \
        "alter vg acmag=0" \
        "alter vd acmag=1" \
        "ac lin 1 $low_frequency $low_frequency" \
        "ac lin 1 $fit_frequency $fit_frequency" \
        "let y11_low = -ac1.i(vg)" \
        "let y21_low = -ac1.i(vd)" \
        "let y11_fit = -ac2.i(vg)" \
        "let y21_fit = -ac2.i(vd)" \
        "let y12_low = -ac3.i(vg)" \
        "let y22_low = -ac3.i(vd)" \
        "let y12_fit = -ac4.i(vg)" \
        "let y22_fit = -ac4.i(vd)" \
        "write ${name}_y.raw y11_low y21_low y12_low y22_low y11_fit y21_fit y12_fit y22_fit" \
        "dc vg [expr {$gate - $halfwidth}] [expr {$gate + $halfwidth + 0.5 * $step}] $step" \
        "write ${name}_dc.raw i(vd)" \
        "rusage all" \
        ".endc"] \n]
    set log [ngspice::run $name [ngspice::deck "$name alone at its bias" $body]]
    set current [expr {-[ngspice::printed $log i(vd)]}]

    set folder [ngspice::environment SIGNOFF_DIR]
    set admittances [ngspice::read_raw [file join $folder ${name}_y.raw]]
    set low [dict create]
    set fit [dict create]
    foreach entry {y11 y12 y21 y22} {
        foreach point {low fit} {
            # ngspice files a vector made from currents as i(NAME)
            set vector "i(${entry}_$point)"
            if {![dict exists $admittances $vector]} {
                error "${name}_y.raw holds no $vector"
            }
            dict set $point $entry [lindex [dict get $admittances $vector] 0]
        }
    }
    set sweep [ngspice::read_raw [file join $folder ${name}_dc.raw]]
    foreach vector {v(v-sweep) i(vd)} {
        if {![dict exists $sweep $vector]} {
            error "${name}_dc.raw holds no $vector"
        }
    }
    set currents {}
    foreach value [dict get $sweep i(vd)] {
        lappend currents [expr {-$value}]
    }
    set bias [dict create vgs $gate vds $drain id $current]
    return [model::cell $bias [dict get $sweep v(v-sweep)] $currents $low $fit]
}

# bias_gen alone at the amplifier's supply: supply current and the low
# frequency resistance of each output
proc bias_block {code supply} {
    set lines [list "vsupply vdd 0 dc $supply" "venable en 0 dc $supply"]
    foreach bit {3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 dc [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    lappend lines "xbias vdd 0 en trim3 trim2 trim1 trim0 vb1 vb2 vcas bias_gen"
    set outputs {vb1 vb2 vcas}
    foreach output $outputs {
        lappend lines "iprobe_$output 0 $output dc 0 ac 0"
    }
    lappend lines ".control" "op" "print i(vsupply)"
    foreach output $outputs {
        foreach other $outputs {
            lappend lines "alter iprobe_$other acmag=[expr {$other eq $output ? 1 : 0}]"
        }
        lappend lines "ac lin 1 1e3 1e3" "print real(v($output))"
    }
    lappend lines "rusage all" ".endc"
    set log [ngspice::run bias_gen [ngspice::deck "bias_gen alone at code $code" [join $lines \n]]]

    set result [dict create idd [expr {-[ngspice::printed $log i(vsupply)]}]]
    foreach output $outputs key {rb1 rb2 rcas} {
        set resistance [ngspice::printed $log real(v($output))]
        if {$resistance <= 0.0} {
            error "bias_gen output $output shows $resistance ohm"
        }
        dict set result $key $resistance
    }
    return $result
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

bench::main {
    lassign [trim::search] code table
    set folder [ngspice::environment SIGNOFF_DIR]

    # Transistors at the corner and code
    set vectors {s_1_1 s_2_1 s_1_2 s_2_2}
    set transistor [bench::sparam transistor $code $vectors]

    # Parameters from the blocks at the amplifier's bias
    set bias [amplifier_bias $code]
    set parameters [dict create]
    dict for {tier entry} $cells {
        lassign $entry type gate_a gate_b drain_a drain_b
        set gate [expr {0.5 * ([dict get $bias $gate_a] + [dict get $bias $gate_b])}]
        set drain [expr {0.5 * ([dict get $bias $drain_a] + [dict get $bias $drain_b])}]
        dict set parameters $tier [cell_block $tier $type $gate $drain [dict get $bias vcas]]
    }
    set generator [bias_block $code [dict get $bias vdd]]
    dict set parameters bias [dict merge \
        [dict create vb1_dc [dict get $bias vb1] vb2_dc [dict get $bias vb2] vcas_dc [dict get $bias vcas]] \
        $generator]

    set cells [file join $folder model_cells.spice]
    ngspice::write_file $cells [join [list \
        "* TMA2X2 behavioural cells at corner [ngspice::environment SIGNOFF_CORNER], code $code" \
        "* Generated by benches/model.tcl from block simulations at this corner and code" \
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
}
