# ------------------------------------------------------------------
# model.tcl   behavioural model parameters from block simulations
# ------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] rf.tcl]

namespace eval model {
    # Gate window of the drain current fits, V, and the sweep step. The
    # window must cover the gate swing at the two-tone reference level,
    # and the model bench checks that it does. The tier-2 gates swing
    # about 0.18 V peak there, far more than the tier-1 gates.
    variable halfwidth 0.2
    variable step      0.002

    # A quintic is fitted over the window and the card keeps its terms
    # up to the cube. A cubic fitted over a window this wide would take
    # the quartic into its square term and move the model's intercept
    # away from the transistors'.
    variable order 5

    # Y-parameters: gm, gds at the low point, the lags and the series
    # losses at the top of the band
    variable low_frequency 0.1e9
    variable fit_frequency 8e9

    # Block runs over the specified supply and temperature range
    variable temperatures {-40 -10 27 55 85}
    variable supplies     {1.14 1.17 1.2 1.23 1.26}

    # Expansion point of every surface
    variable code0 8
    variable vdd0  1.2
    variable tnom  27.0

    # Cell runs: fit points across the generator's gate range at each
    # temperature, cascode levels across its vcas range, and the low-pass
    # of the card's gate bias, s. A vcas range narrower than the span is
    # widened to it so that the cascode terms stay defined. The drains
    # are held at 1.1 V, where the feeds and line terminations put them
    # at 1.2 V.
    variable gate_points    7
    variable cascode_levels 5
    variable cascode_span   0.02
    variable tau_bias       1e-6
    variable drain          1.1

    # vcas that comes within the margin of the supply is held there by
    # the generator, so it is left out of the vcas surface. The card
    # rounds the clamp over the knee.
    variable clamp_margin 0.01
    variable vcas_knee    3e-3

    # Largest miss of the bias surfaces that the bench accepts, V. The
    # fits miss by about 3 mV at most, and a run that settled in the
    # generator's off state misses by far more.
    variable bias_tolerance 0.01

    # Points away from the corner's own code, supply and temperature
    variable code_step        3
    variable supply_ends      {1.14 1.26}
    variable temperature_ends {-40 85}
}

# ------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------

# Coefficients of the columns of rows that best fit the values. Each
# column is scaled to unit length before the normal equations are
# formed, because the terms of a surface span many decades.
proc model::least_squares {rows values} {
    set count [llength $rows]
    if {$count != [llength $values]} {
        error "fit has $count rows and [llength $values] values"
    }
    set size [llength [lindex $rows 0]]
    if {$size < 1} {
        error "fit has no terms"
    }
    if {$count < $size + 2} {
        error "fit of $size terms needs [expr {$size + 2}] points, got $count"
    }

    # Column scales
    set sums [lrepeat $size 0.0]
    foreach row $rows value $values {
        if {[llength $row] != $size} {
            error "fit row '$row' does not hold $size terms"
        }
        rf::finite $value "fitted value"
        set column 0
        foreach term $row {
            rf::finite $term "fit term"
            lset sums $column [expr {[lindex $sums $column] + $term * $term}]
            incr column
        }
    }
    set scales {}
    foreach sum $sums {
        if {$sum == 0.0} {
            error "a fit term is zero at every point"
        }
        lappend scales [expr {sqrt($sum)}]
    }

    # Normal equations
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach terms $rows value $values {
        set scaled [lmap term $terms scale $scales {expr {$term / $scale}}]
        for {set row 0} {$row < $size} {incr row} {
            set left [lindex $scaled $row]
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $left * [lindex $scaled $column]}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $left * $value}]
        }
    }

    # Gauss-Jordan with partial pivoting. The scaled matrix has a unit
    # diagonal, so a pivot under 1e-12 means dependent terms.
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-12} {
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
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row) / [lindex $scales $row]}]
    }
    return $coefficients
}

# Polynomial of an order in (x - center); returns the coefficients from
# the constant up
proc model::polyfit {xs ys center order} {
    rf::curve $xs $ys
    set rows {}
    foreach x $xs {
        set u [expr {$x - $center}]
        set powers {}
        for {set k 0} {$k <= $order} {incr k} {
            lappend powers [expr {pow($u, $k)}]
        }
        lappend rows $powers
    }
    return [least_squares $rows $ys]
}

# ------------------------------------------------------------------
# Surfaces
# ------------------------------------------------------------------

# Terms of a quadratic and of a plane in three variables, in the order
# of model::names
proc model::quadratic_terms {a b c} {
    return [list 1.0 $a $b $c [expr {$a * $a}] [expr {$a * $b}] [expr {$a * $c}] \
        [expr {$b * $b}] [expr {$b * $c}] [expr {$c * $c}]]
}

proc model::linear_terms {a b c} {
    return [list 1.0 $a $b $c]
}

# Card names of the terms: the base name for the constant, then the
# stem with the letters of the variables
proc model::names {stem letters base} {
    if {[llength $letters] != 3} {
        error "surface of $stem needs three variable letters, got '$letters'"
    }
    lassign $letters a b c
    set names [list $base]
    foreach suffix [list $a $b $c $a$a $a$b $a$c $b$b $b$c $c$c] {
        lappend names ${stem}_$suffix
    }
    return $names
}

# Quadratic surface, or plane, fitted to values at points {a b c}, as a
# dict under the card's names
proc model::surface {stem letters points values {base ""}} {
    if {$base eq ""} {
        set base $stem
    }
    set rows [lmap point $points {quadratic_terms {*}[coordinates $point]}]
    set result [dict create]
    foreach name [names $stem $letters $base] value [least_squares $rows $values] {
        dict set result $name $value
    }
    return $result
}

proc model::plane {stem letters points values} {
    set rows [lmap point $points {linear_terms {*}[coordinates $point]}]
    set result [dict create]
    foreach name [lrange [names $stem $letters $stem] 0 3] value [least_squares $rows $values] {
        dict set result $name $value
    }
    return $result
}

proc model::coordinates {point} {
    if {[llength $point] != 3} {
        error "surface point '$point' does not hold three coordinates"
    }
    foreach value $point {
        rf::finite $value "surface coordinate"
    }
    return $point
}

# Value of a fitted surface or plane at a point
proc model::evaluate {parameters stem letters point {base ""}} {
    if {$base eq ""} {
        set base $stem
    }
    set names [names $stem $letters $base]
    set terms [quadratic_terms {*}[coordinates $point]]
    if {![dict exists $parameters [lindex $names 4]]} {
        set names [lrange $names 0 3]
    }
    set value 0.0
    foreach name $names term [lrange $terms 0 [llength $names]-1] {
        if {![dict exists $parameters $name]} {
            error "parameters lack $name"
        }
        set value [expr {$value + [dict get $parameters $name] * $term}]
    }
    return $value
}

# Smooth minimum of vcas and the supply, as the card computes it
proc model::clamp {cascode supply knee} {
    return [expr {min($cascode, $supply) - $knee * log(1.0 + exp(-abs($cascode - $supply) / $knee))}]
}

# ------------------------------------------------------------------
# Bias generator
# ------------------------------------------------------------------

# Rows {code supply temperature vb1 vb2 vcas idd} from the bias_point
# lines of a run at one temperature. Every code from 0 to 15 must come
# at the same supplies, each once.
proc model::bias_table {log temperature} {
    rf::finite $temperature temperature
    set supplies [dict create]
    set rows {}
    foreach fields [ngspice::tagged $log bias_point] {
        if {[llength $fields] != 6} {
            error "garbled bias point '$fields'"
        }
        lassign $fields code supply vb1 vb2 vcas idd
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "bias point with code '$code'"
        }
        foreach value [lrange $fields 1 end] {
            ngspice::number $value "bias point of code $code"
        }
        set level [format %.4f $supply]
        if {[dict exists $supplies $code] && $level in [dict get $supplies $code]} {
            error "bias point for code $code at $supply V given twice"
        }
        dict lappend supplies $code $level
        lappend rows [list $code $supply $temperature $vb1 $vb2 $vcas $idd]
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $supplies $code]} {
            error "no bias point for code $code"
        }
        if {[lsort [dict get $supplies $code]] ne [lsort [dict get $supplies 0]]} {
            error "code $code was run at other supplies than code 0"
        }
    }
    return $rows
}

# Surfaces of the outputs and the supply current from the rows of the
# generator's runs alone. vcas is fitted where it stays under the
# supply, and the card clamps it there.
proc model::bias_fit {rows} {
    variable code0
    variable vdd0
    variable tnom
    variable clamp_margin
    variable vcas_knee
    set points {}
    set free {}
    foreach row $rows {
        if {[llength $row] != 7} {
            error "garbled bias row '$row'"
        }
        foreach value $row {
            rf::finite $value "bias row value"
        }
        lassign $row code supply temperature vb1 vb2 vcas idd
        set point [list [expr {$code - $code0}] [expr {$supply - $vdd0}] [expr {$temperature - $tnom}]]
        lappend points $point
        lappend values(vb1) $vb1
        lappend values(vb2) $vb2
        lappend values(idd) $idd
        if {$vcas < $supply - $clamp_margin} {
            lappend free $point
            lappend values(vcas) $vcas
        }
    }
    if {![llength $free]} {
        error "vcas sits at the supply in every bias run"
    }

    set result [dict create code0 $code0 vdd0 $vdd0 tnom $tnom]
    foreach output {vb1 vb2 idd} {
        set result [dict merge $result [surface $output {n v t} $points $values($output) ${output}_dc]]
    }
    set result [dict merge $result [surface vcas {n v t} $free $values(vcas) vcas_dc]]
    dict set result vcas_knee $vcas_knee
    return $result
}

# Largest difference between the fitted outputs and the runs, V
proc model::bias_residual {parameters rows} {
    set worst 0.0
    foreach row $rows {
        lassign $row code supply temperature vb1 vb2 vcas
        set point [list [expr {$code - [dict get $parameters code0]}] \
            [expr {$supply - [dict get $parameters vdd0]}] [expr {$temperature - [dict get $parameters tnom]}]]
        set cascode [clamp [evaluate $parameters vcas {n v t} $point vcas_dc] $supply \
            [dict get $parameters vcas_knee]]
        foreach fitted [list [evaluate $parameters vb1 {n v t} $point vb1_dc] \
                [evaluate $parameters vb2 {n v t} $point vb2_dc] $cascode] run [list $vb1 $vb2 $vcas] {
            set worst [expr {max($worst, abs($fitted - $run))}]
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# Gain cell admittances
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

# Branches of the cell at one bias from its Y-parameters at the low and
# fit points, each a dict of y11 y12 y21 y22, each {re im}
proc model::branches {low fit} {
    variable low_frequency
    variable fit_frequency
    foreach entry {y11 y12 y21 y22} {
        foreach point {low fit} {
            if {![dict exists [set $point] $entry]} {
                error "admittances at the $point point lack $entry"
            }
        }
    }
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

    return [dict create gds $gds cin $cin rin $rin cgd $cgd cout $cout rout $rout \
        tau_pole $pole tau_pass $pass]
}

# Points {gate cascode low fit} from the cell_point lines of a run:
# cell_point GATE CASCODE DRIVE FREQUENCY, then the real and imaginary
# parts of the gate and drain currents. Each point must come with the
# gate and the drain driven at both frequencies, each once.
proc model::admittance_table {log} {
    variable low_frequency
    variable fit_frequency
    set found [dict create]
    set order {}
    foreach fields [ngspice::tagged $log cell_point] {
        if {[llength $fields] != 8} {
            error "garbled cell point '$fields'"
        }
        lassign $fields gate cascode drive frequency gate_re gate_im drain_re drain_im
        foreach value [concat $gate $cascode $frequency [lrange $fields 4 end]] {
            ngspice::number $value "cell point at $gate V"
        }
        if {$drive ni {g d}} {
            error "cell point driven at '$drive'"
        }
        if {abs($frequency - $low_frequency) <= 1e-6 * $low_frequency} {
            set where low
        } elseif {abs($frequency - $fit_frequency) <= 1e-6 * $fit_frequency} {
            set where fit
        } else {
            error "cell point at $frequency Hz"
        }
        set key [format "%.6f %.6f" $gate $cascode]
        if {[dict exists $found $key $drive $where]} {
            error "cell point at $gate V and $cascode V, $drive driven, given twice"
        }
        if {![dict exists $found $key]} {
            lappend order $key
        }
        # Y is the current into the cell, so the sources' currents change sign
        set gate_y [list [expr {-$gate_re}] [expr {-$gate_im}]]
        set drain_y [list [expr {-$drain_re}] [expr {-$drain_im}]]
        dict set found $key $drive $where [list $gate_y $drain_y]
    }
    if {![llength $order]} {
        error "run holds no cell point"
    }
    set points {}
    foreach key $order {
        foreach drive {g d} {
            foreach where {low fit} {
                if {![dict exists $found $key $drive $where]} {
                    error "cell point at [join $key { V and }] V lacks the $drive drive at the $where point"
                }
            }
        }
        set admittances [dict create]
        foreach where {low fit} {
            lassign [dict get $found $key g $where] y11 y21
            lassign [dict get $found $key d $where] y12 y22
            dict set admittances $where [dict create y11 $y11 y12 $y12 y21 $y21 y22 $y22]
        }
        lappend points [list {*}$key [dict get $admittances low] [dict get $admittances fit]]
    }
    return $points
}

# ------------------------------------------------------------------
# Gain cell fit
# ------------------------------------------------------------------

# Parameters of one gain cell from its runs alone. The expansion point
# is a dict of vg0 vc0 vd0. Each sweep is {temperature cascode gates
# currents biases}: a DC sweep of the gate at one cascode voltage, and
# the gate biases about which cubics are fitted over the window. Each
# admittance point is {temperature gate cascode low fit}.
proc model::cell_fit {expansion sweeps admittances} {
    variable halfwidth
    variable order
    variable step
    variable tnom
    variable tau_bias
    foreach key {vg0 vc0 vd0} {
        if {![dict exists $expansion $key]} {
            error "cell expansion point lacks $key"
        }
    }
    set vg0 [dict get $expansion vg0]
    set vc0 [dict get $expansion vc0]

    # Cubics about each bias
    set points {}
    foreach sweep $sweeps {
        if {[llength $sweep] != 5} {
            error "garbled cell sweep"
        }
        lassign $sweep temperature cascode gates currents biases
        rf::curve $gates $currents
        foreach bias $biases {
            if {[lindex $gates 0] > $bias - $halfwidth + 0.5 * $step
                    || [lindex $gates end] < $bias + $halfwidth - 0.5 * $step} {
                error "sweep from [lindex $gates 0] to [lindex $gates end] V misses the window about $bias V"
            }
            set xs {}
            set ys {}
            foreach x $gates y $currents {
                if {abs($x - $bias) <= $halfwidth + 0.5 * $step} {
                    lappend xs $x
                    lappend ys $y
                }
            }
            lassign [polyfit $xs $ys $bias $order] current gm1 gm2 gm3
            lappend points [list [expr {$bias - $vg0}] [expr {$cascode - $vc0}] [expr {$temperature - $tnom}]]
            lappend values(id0) $current
            lappend values(gm1) $gm1
            lappend values(gm2) $gm2
            lappend values(gm3) $gm3
        }
    }
    if {![llength $points]} {
        error "cell fit has no sweep"
    }
    set result [dict merge $expansion [dict create tnom $tnom tau_bias $tau_bias]]
    foreach term {id0 gm1 gm2 gm3} {
        set result [dict merge $result [surface $term {g c t} $points $values($term)]]
    }

    # Branches at each AC point
    set points {}
    foreach admittance $admittances {
        if {[llength $admittance] != 5} {
            error "garbled admittance point"
        }
        lassign $admittance temperature gate cascode low fit
        lappend points [list [expr {$gate - $vg0}] [expr {$cascode - $vc0}] [expr {$temperature - $tnom}]]
        dict for {name value} [branches $low $fit] {
            lappend branch($name) $value
        }
    }
    if {![llength $points]} {
        error "cell fit has no admittance point"
    }
    foreach name {gds cin rin cgd cout rout tau_pole tau_pass} {
        set result [dict merge $result [plane $name {g c t} $points $branch($name)]]
    }
    return $result
}

# Evenly spread values from low to high; one value when they meet
proc model::spread {low high count} {
    if {$count < 2 || $high <= $low} {
        return [list [expr {0.5 * ($low + $high)}]]
    }
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$low + ($high - $low) * $k / ($count - 1)}]
    }
    return $values
}

# ------------------------------------------------------------------
# Unfitted points and errors
# ------------------------------------------------------------------

# Points {label code supply temperature} a code step either side of the
# trimmed code and at the supply and temperature ends, one change at a
# time. Codes outside 0 to 15 and points that are the corner's own are
# left out.
proc model::unfitted_points {code supply temperature} {
    variable code_step
    variable supply_ends
    variable temperature_ends
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code '$code' is outside 0 to 15"
    }
    rf::finite $supply supply
    rf::finite $temperature temperature
    set points {}
    foreach other [list [expr {$code - $code_step}] [expr {$code + $code_step}]] {
        if {$other >= 0 && $other <= 15} {
            lappend points [list "code $other" $other $supply $temperature]
        }
    }
    foreach other $supply_ends {
        if {abs($other - $supply) > 1e-6} {
            lappend points [list "$other V" $code $other $temperature]
        }
    }
    foreach other $temperature_ends {
        if {abs($other - $temperature) > 1e-6} {
            lappend points [list "$other C" $code $supply $other]
        }
    }
    return $points
}

# Largest |model - transistor| over pairs {model transistor}
proc model::worst_error {pairs} {
    if {![llength $pairs]} {
        error "no point to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "garbled comparison '$pair'"
        }
        lassign $pair model transistor
        rf::finite $model "model gain"
        rf::finite $transistor "transistor gain"
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    return $worst
}

# ------------------------------------------------------------------
# Model netlist
# ------------------------------------------------------------------

# One line for each surface or plane, its terms side by side; lone
# values share lines
proc model::card {name type parameters} {
    set groups {}
    set stems {}
    dict for {key value} $parameters {
        rf::finite $value "$name $key"
        set stem [regsub {_(dc|[a-z]{1,2})$} $key ""]
        if {[llength $groups] && [lindex $stems end] eq $stem} {
            lset groups end [concat [lindex $groups end] [list $key $value]]
        } else {
            lappend groups [list $key $value]
            lappend stems $stem
        }
    }

    set lines [list ".model $name $type"]
    set loose {}
    foreach group $groups {
        if {[llength $group] == 2} {
            lappend loose {*}$group
            continue
        }
        if {[llength $loose]} {
            lappend lines {*}[card_lines $loose]
            set loose {}
        }
        lappend lines {*}[card_lines $group]
    }
    if {[llength $loose]} {
        lappend lines {*}[card_lines $loose]
    }
    return [join $lines \n]
}

proc model::card_lines {pairs} {
    set lines {}
    set fields {}
    foreach {key value} $pairs {
        lappend fields [format "%-10s = %-13s" $key [format %.6g $value]]
        if {[llength $fields] == 5} {
            lappend lines "+ [string trimright [join $fields {}]]"
            set fields {}
        }
    }
    if {[llength $fields]} {
        lappend lines "+ [string trimright [join $fields {}]]"
    }
    return $lines
}

# Subcircuits under the names of the transistor cells, so that the
# top level and its lines are shared with the transistor benches
proc model::cells {t1 t2 bias} {
    return [join [list \
        [card tma_t1 tma_gain_cell $t1] \
        "" \
        [card tma_t2 tma_gain_cell $t2] \
        "" \
        [card tma_bias_gen tma_bias $bias] \
        "" \
        ".subckt gain_cell_t1 d g vcas vss" \
        "n1 d g vcas vss tma_t1" \
        ".ends gain_cell_t1" \
        "" \
        ".subckt gain_cell_t2 d g vcas vss" \
        "n1 d g vcas vss tma_t2" \
        ".ends gain_cell_t2" \
        "" \
        ".subckt bias_gen vdd vss en trim\[3\] trim\[2\] trim\[1\] trim\[0\] vb1 vb2 vcas" \
        "n1 vdd vss en trim\[3\] trim\[2\] trim\[1\] trim\[0\] vb1 vb2 vcas tma_bias_gen" \
        ".ends bias_gen" ""] \n]
}
