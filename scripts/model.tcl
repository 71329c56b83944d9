# ------------------------------------------------------------------
# model.tcl   behavioural model parameters from block simulations
# ------------------------------------------------------------------

source [file join [file dirname [info script]] rf.tcl]

namespace eval model {
    # Gate window of the gm fit, V, and its step
    variable halfwidth 0.06
    variable step      0.002

    # Y-parameters: gm, gds at the low point, the lags and the series
    # losses at the top of the band
    variable low_frequency 0.1e9
    variable fit_frequency 8e9
}

# ------------------------------------------------------------------
# Drain current fit
# ------------------------------------------------------------------

# Least-squares polynomial of an order in (x - center); returns the
# coefficients from the constant up
proc model::polyfit {xs ys center order} {
    rf::curve $xs $ys
    set size [expr {$order + 1}]
    if {[llength $xs] < $size + 2} {
        error "fit of order $order needs [expr {$size + 2}] points, got [llength $xs]"
    }

    # Normal equations
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        set u [expr {$x - $center}]
        set powers {}
        for {set k 0} {$k < $size} {incr k} {
            lappend powers [expr {pow($u, $k)}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column)
                    + [lindex $powers $row] * [lindex $powers $column]}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + [lindex $powers $row] * $y}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {$matrix($best,$pivot) == 0.0} {
            error "fit matrix is singular"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

# ------------------------------------------------------------------
# Admittances
# ------------------------------------------------------------------

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Series resistance and capacitance of a capacitive admittance
proc model::series_rc {admittance omega} {
    lassign [cdiv {1.0 0.0} $admittance] resistance reactance
    if {$reactance >= 0.0} {
        error "admittance $admittance is not capacitive"
    }
    return [list [expr {max($resistance, 0.0)}] [expr {-1.0 / ($omega * $reactance)}]]
}

# Pole and all-pass time constants of a transconductance ratio g(w)/g(0),
# taken as 1/(1 + jw.tp) * (1 - jw.ta/2)/(1 + jw.ta/2)
proc model::lag {ratio omega} {
    set magnitude [rf::cabs $ratio]
    lassign $ratio real imaginary
    set phase [expr {-atan2($imaginary, $real)}]
    if {$magnitude <= 0.0 || $phase < 0.0} {
        error "transconductance leads at [expr {$omega / (2 * acos(-1))}] Hz"
    }
    set pole [expr {$magnitude < 1.0 ? sqrt(1.0 / ($magnitude * $magnitude) - 1.0) / $omega : 0.0}]
    set rest [expr {$phase - atan($omega * $pole)}]
    set pass [expr {$rest > 0.0 ? 2.0 * tan(0.5 * $rest) / $omega : 0.0}]
    return [list $pole $pass]
}

# Parameters of one gain cell from its bias, its drain current sweep
# against gate voltage and its Y-parameters at the low and fit points.
# Each Y is a dict of y11 y12 y21 y22, each {re im}.
proc model::cell {bias gates currents low fit} {
    variable low_frequency
    variable fit_frequency
    foreach key {vgs vds id} {
        if {![dict exists $bias $key]} {
            error "cell bias lacks $key"
        }
    }
    lassign [polyfit $gates $currents [dict get $bias vgs] 3] -> gm1 gm2 gm3
    set omega_low [expr {2.0 * acos(-1.0) * $low_frequency}]
    set omega [expr {2.0 * acos(-1.0) * $fit_frequency}]

    # The Cgd part is taken out of each Y before the branches are fitted
    set cgd [expr {-[lindex [dict get $low y12] 1] / $omega_low}]
    set gds [lindex [rf::csub [dict get $low y22] [list 0.0 [expr {$omega_low * $cgd}]]] 0]
    set cgd_fit [list 0.0 [expr {$omega * $cgd}]]
    lassign [series_rc [rf::csub [dict get $fit y11] $cgd_fit] $omega] rin cin
    lassign [series_rc [rf::csub [dict get $fit y22] [list $gds [lindex $cgd_fit 1]]] $omega] rout cout

    set transfer [rf::csub [dict get $fit y21] [list 0.0 [expr {-$omega * $cgd}]]]
    set gm0 [lindex [dict get $low y21] 0]
    lassign [lag [cdiv $transfer [list $gm0 0.0]] $omega] pole pass

    return [dict create vgs0 [dict get $bias vgs] vds0 [dict get $bias vds] id0 [dict get $bias id] \
        gm1 $gm1 gm2 $gm2 gm3 $gm3 tau_pole $pole tau_pass $pass \
        cin $cin rin $rin cgd $cgd gds $gds cout $cout rout $rout]
}

# ------------------------------------------------------------------
# Model netlist
# ------------------------------------------------------------------

proc model::card {name type parameters} {
    set fields {}
    dict for {key value} $parameters {
        rf::finite $value "$name $key"
        lappend fields "+ [format %-9s $key] = [format %.6g $value]"
    }
    return [join [list ".model $name $type" {*}$fields] \n]
}

# Subcircuits under the names of the transistor cells, so that the
# top level and its lines are shared with the transistor benches
proc model::cells {t1 t2 bias} {
    return [join [list \
        [card tma_t1 tma_gain_cell $t1] \
        [card tma_t2 tma_gain_cell $t2] \
        [card tma_bias_code tma_bias $bias] \
        "" \
        ".subckt gain_cell_t1 d g vcas vss" \
        "n1 d g vss tma_t1" \
        ".ends gain_cell_t1" \
        "" \
        ".subckt gain_cell_t2 d g vcas vss" \
        "n1 d g vss tma_t2" \
        ".ends gain_cell_t2" \
        "" \
        ".subckt bias_gen vdd vss en trim\[3\] trim\[2\] trim\[1\] trim\[0\] vb1 vb2 vcas" \
        "n1 vdd vss en trim\[3\] trim\[2\] trim\[1\] trim\[0\] vb1 vb2 vcas tma_bias_code" \
        ".ends bias_gen" ""] \n]
}
