# ------------------------------------------------------------------
# lines.tcl   line loss, section phase and the gain equation
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]

# ------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------

# Nodes of each line in signal order. A port of a line subcircuit is
# probed by its name at the top level.
set lines {
    in  {xdut.input xdut.g1a_line xdut.xin.tap xdut.g1b_line xdut.xin.end}
    mid {xdut.mid1_line xdut.xmid.tap xdut.mid2_line feed_mid}
    out {xdut.out1_line xdut.out2_line xdut.output}
}

# Coils that the signal of each cell of a tier passes along a line,
# from the line entry to the tier-1 gate, or from the drain to the
# tier-2 gate or the output node. xin.xl2 is a wire, left out.
set paths {
    in  {{xin.xl1} {xin.xl1 xin.xl3}}
    mid {{xmid.xl1} {xmid.xl1 xmid.xl2}}
    out {{xout.xl1 xout.xl2} {xout.xl2}}
}

# The coupling divider as simulated, tier-2 gate against its tap
set dividers {xdut.g2a xdut.xmid.tap xdut.g2b xdut.mid2_line}

# Section impedance of each coil, from the line design
set sections {
    xin.xl1  50   xin.xl3  50
    xmid.xl1 100  xmid.xl2 100
    xout.xl1 100  xout.xl2 50
}

set report_points {0.5e9 05g 4e9 4g 8e9 8g}
set frequency 4e9

# ------------------------------------------------------------------
# Gain equation
# ------------------------------------------------------------------
# S21 = (2 gm1 Zi kl) kc (2 gm2 Zout kl)
#   read from the op:  gm of the CS devices, tier-2 gate capacitance
#                      (cgg and overlaps), Cc, drain shunt r_ac, coil
#                      series resistance
#   assumed:           Zi = 50 ohm, section impedances above, wire loads
#                      on the tier-2 gates left out of kc
# Each of the three lines gets its own kl in place of one a tier. It is
# exp(-Rs / 2Z) summed along a path, averaged over the two paths of the
# line.

# Probes of the passives; those of the CS devices follow once the
# netlist has been read
set op_names {}
foreach shunt {xr1 xr2} {
    lappend op_names "@n.xdut.xout.$shunt.nr1\[r_ac\]"
}
foreach coupling {xcca xccb} {
    lappend op_names "@c.xdut.xmid.$coupling.c1\[capacitance\]"
}
foreach coil [dict keys $sections] {
    lappend op_names "@r.xdut.$coil.rloss\[resistance\]"
}

# CS op parameters of each cell: gm, and for tier 2 the gate capacitances
set cs_parameters {
    xt1a  {gm}
    xt1b  {gm}
    xt2a  {gm cgg cgsol cgdol}
    xt2b  {gm cgg cgsol cgdol}
}

proc mean {values} {
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}

# Sum of one op parameter over the parallel CS devices of a cell
proc cs_sum {values cs cell parameter} {
    set sum 0.0
    foreach probe [dict get $cs [list $cell $parameter]] {
        set sum [expr {$sum + [dict get $values $probe]}]
    }
    return $sum
}

# S21 in dB at 0.5 to 8 GHz from an sp run's raw file
proc gain_curve {path} {
    set columns [ngspice::read_raw $path]
    foreach name {frequency s_2_1} {
        if {![dict exists $columns $name]} {
            error "$path holds no $name"
        }
    }
    return [list [dict get $columns frequency] [rf::db_complex [dict get $columns s_2_1]]]
}

bench::main {
    lassign [trim::search] code table
    set folder $env(SIGNOFF_DIR)

    # Probes of the CS devices of each cell, found by their nets
    set text [devices::netlist]
    set hierarchy [ngspice::subckts $text]
    set found [devices::mos $text]
    set cs [dict create]
    dict for {cell parameters} $cs_parameters {
        foreach device [devices::of_instance $hierarchy $found $cell cs] {
            foreach parameter $parameters {
                set probe [devices::probe $cell.[dict get $device name] [dict get $device model] $parameter]
                dict lappend cs [list $cell $parameter] $probe
                lappend op_names $probe
            }
        }
    }

    set ports [join [list [bench::sources $code] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"] \n]
    set probes {}
    dict for {line nodes} $lines {
        foreach node $nodes {
            lappend probes "v($node)"
        }
    }
    foreach node {xdut.g2a xdut.g2b} {
        lappend probes "v($node)"
    }

    # ------------------------------------------------------------------
    # Q = 10 coils: op, S21 and node phasors at 4 GHz
    # ------------------------------------------------------------------

    # 0.5 GHz steps put 0.5, 4 and 8 GHz on the grid
    set body [join [list $ports \
        ".control" \
        "op" \
        {*}[ngspice::print_lines $op_names] \
        "sp lin 16 0.5e9 8e9" \
        "set filetype=ascii" \
        "write lines_q10.raw s_2_1" \
        "ac lin 1 $frequency $frequency" \
        "write lines_ac.raw [join $probes]" \
        "rusage all" \
        ".endc"] \n]
    set log [ngspice::run lines_q10 [ngspice::deck "lines with Q = 10 coils at code $code" $body]]
    set values [dict create]
    foreach name $op_names {
        dict set values $name [ngspice::printed $log $name]
    }
    lassign [gain_curve [file join $folder lines_q10.raw]] freqs lossy

    # ------------------------------------------------------------------
    # Lossless coils
    # ------------------------------------------------------------------

    # ngspice keeps the last .param of a name, so this one overrides
    # passives.spice. The printed series resistance proves it took. A
    # zero loss is clamped to 1e-12 ohm, which leaves the operating point
    # matrix singular with the extracted cells, so a millionth is kept.
    set probe "@r.xdut.xin.xl1.rloss\[resistance\]"
    set body [join [list ".param coil_loss = 1e-6" $ports \
        ".control" \
        "op" \
        "print $probe" \
        "sp lin 16 0.5e9 8e9" \
        "set filetype=ascii" \
        "write lines_lossless.raw s_2_1" \
        "rusage all" \
        ".endc"] \n]
    set log [ngspice::run lines_lossless [ngspice::deck "lines with lossless coils at code $code" $body]]
    if {[ngspice::printed $log $probe] > 1e-3} {
        error "coil_loss = 1e-6 left [ngspice::printed $log $probe] ohm in a coil"
    }
    lassign [gain_curve [file join $folder lines_lossless.raw]] lossless_freqs lossless

    # ------------------------------------------------------------------
    # Section phase at 4 GHz
    # ------------------------------------------------------------------

    # The drains feed the interstage and output lines at their nodes, so
    # a lag there is that of the summed waves and not of a section alone.
    set columns [ngspice::read_raw [file join $folder lines_ac.raw]]
    set phases {}
    dict for {line nodes} $lines {
        foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
            foreach node [list $from $to] {
                if {![dict exists $columns v($node)]} {
                    error "lines_ac.raw holds no v($node)"
                }
            }
            set lag [rf::phase_lag [lindex [dict get $columns v($from)] 0] \
                [lindex [dict get $columns v($to)] 0]]
            set label [string map {xdut. "" xin. "" xmid. "" xout. "" _line ""} "${from}_$to"]
            lappend phases "phase_${line}_${label}_deg" $lag
        }
    }

    set ratios {}
    foreach {gate_node tap_node} $dividers {
        foreach node [list $gate_node $tap_node] {
            if {![dict exists $columns v($node)]} {
                error "lines_ac.raw holds no v($node)"
            }
        }
        lappend ratios [expr {[rf::cabs [lindex [dict get $columns v($gate_node)] 0]]
            / [rf::cabs [lindex [dict get $columns v($tap_node)] 0]]}]
    }

    # ------------------------------------------------------------------
    # Equation terms
    # ------------------------------------------------------------------

    set gm1 [mean [list [cs_sum $values $cs xt1a gm] [cs_sum $values $cs xt1b gm]]]
    set gm2 [mean [list [cs_sum $values $cs xt2a gm] [cs_sum $values $cs xt2b gm]]]
    # PSP gives cgg without the overlaps. The CS drain swings about -1
    # times the gate into a cascode of the same size, so the drain
    # overlap counts twice.
    set gates {}
    foreach cell {xt2a xt2b} {
        lappend gates [expr {[cs_sum $values $cs $cell cgg] + [cs_sum $values $cs $cell cgsol]
            + 2.0 * [cs_sum $values $cs $cell cgdol]}]
    }
    set gate [mean $gates]
    set coupling [mean [list [dict get $values "@c.xdut.xmid.xcca.c1\[capacitance\]"] \
        [dict get $values "@c.xdut.xmid.xccb.c1\[capacitance\]"]]]
    set shunt1 [dict get $values "@n.xdut.xout.xr1.nr1\[r_ac\]"]
    set shunt2 [dict get $values "@n.xdut.xout.xr2.nr1\[r_ac\]"]

    set zi 50.0
    set zout [expr {1.0 / (1.0 / 50.0 + 1.0 / $shunt1 + 1.0 / $shunt2)}]
    set kc [expr {$coupling / ($coupling + $gate)}]
    set kl [dict create]
    dict for {line options} $paths {
        set factors {}
        foreach path $options {
            set nepers 0.0
            foreach coil $path {
                set resistance [dict get $values "@r.xdut.$coil.rloss\[resistance\]"]
                set nepers [expr {$nepers + $resistance / (2.0 * [dict get $sections $coil])}]
            }
            lappend factors [expr {exp(-$nepers)}]
        }
        dict set kl $line [mean $factors]
    }
    set equation [expr {(2.0 * $gm1 * $zi) * $kc * (2.0 * $gm2 * $zout)
        * [dict get $kl in] * [dict get $kl mid] * [dict get $kl out]}]

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    foreach {point label} $report_points {
        bench::figure s21_${label}_q10_db      [rf::at $freqs $lossy $point]
        bench::figure s21_${label}_lossless_db [rf::at $lossless_freqs $lossless $point]
    }
    foreach {name lag} $phases {
        bench::figure $name $lag
    }
    bench::figure gm1_ms             [expr {1e3 * $gm1}]
    bench::figure gm2_ms             [expr {1e3 * $gm2}]
    bench::figure shunt_ohm          [mean [list $shunt1 $shunt2]]
    bench::figure zout_ohm           $zout
    bench::figure cc_ff              [expr {1e15 * $coupling}]
    bench::figure cg2_ff             [expr {1e15 * $gate}]
    bench::figure kc                 $kc
    bench::figure kc_ac              [mean $ratios]
    bench::figure kl_in              [dict get $kl in]
    bench::figure kl_mid             [dict get $kl mid]
    bench::figure kl_out             [dict get $kl out]
    bench::figure s21_equation_4g_db [rf::db20 $equation]
    bench::figure equation_error_db  [expr {[rf::db20 $equation] - [rf::at $freqs $lossy $frequency]}]
    bench::figure trim_code          $code %d
}
