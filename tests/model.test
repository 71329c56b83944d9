# ------------------------------------------------------------------
# model.test   model parameter fits against known answers
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc case {name} {
    global here
    return [ngspice::read_file [file join $here cases $name]]
}

# Keys whose found values miss the known ones by more than the relative
# tolerance; a known zero must be found under 1e-9
proc wrong {found known tolerance} {
    set keys {}
    dict for {key value} $known {
        if {![dict exists $found $key]} {
            lappend keys $key
            continue
        }
        set error [expr {abs([dict get $found $key] - $value)}]
        if {$value == 0.0 ? $error > 1e-9 : $error > $tolerance * abs($value)} {
            lappend keys $key
        }
    }
    return $keys
}

set pi [expr {acos(-1.0)}]

# A cell of known parts: gm 40 mS, 0.05 A/V^2, -0.1 A/V^3 about 0.74 V;
# 180 fF through 6 ohm at the input, 2.5 fF gate to drain, 0.16 mS and
# 95 fF through 1.8 ohm at the output; 3.3 ps pole and 2.1 ps all-pass
set known {gm1 0.04 tau_pole 3.3e-12 tau_pass 2.1e-12 cin 180e-15 rin 6.0 cgd 2.5e-15
    gds 0.16e-3 cout 95e-15 rout 1.8}

proc admittances {parameters frequency} {
    dict with parameters {}
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set gate [model::cdiv [list 0.0 [expr {$omega * $cin}]] [list 1.0 [expr {$omega * $rin * $cin}]]]
    set drain [model::cdiv [list 0.0 [expr {$omega * $cout}]] [list 1.0 [expr {$omega * $rout * $cout}]]]
    set lag [model::cdiv [list 1.0 [expr {-0.5 * $omega * $tau_pass}]] \
        [rf::cmul [list 1.0 [expr {$omega * $tau_pole}]] [list 1.0 [expr {0.5 * $omega * $tau_pass}]]]]
    set bridge [list 0.0 [expr {$omega * $cgd}]]
    return [dict create \
        y11 [list [lindex $gate 0] [expr {[lindex $gate 1] + [lindex $bridge 1]}]] \
        y12 [list 0.0 [expr {-[lindex $bridge 1]}]] \
        y21 [rf::csub [list [expr {$gm1 * [lindex $lag 0]}] [expr {$gm1 * [lindex $lag 1]}]] $bridge] \
        y22 [list [expr {$gds + [lindex $drain 0]}] [expr {[lindex $drain 1] + [lindex $bridge 1]}]]]
}

# A quadratic in three variables with every term present, on a grid
# that spans the generator's codes, supplies and temperatures
set surface_known {s 0.74 s_n 0.0045 s_v 0.02 s_t -0.001 s_nn -1e-4 s_nv 0.003 s_nt 2e-6
    s_vv 0.5 s_vt -1e-4 s_tt 3e-7}
set grid {}
foreach n {-8 -4 0 3 7} {
    foreach v {-0.06 0 0.06} {
        foreach t {-67 0 58} {
            lappend grid [list $n $v $t]
        }
    }
}
proc surface_values {coefficients points} {
    return [lmap point $points {model::evaluate $coefficients s {n v t} $point}]
}

# ------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------

test polyfit-1 {a cubic is found exactly} {
    set gates {}
    set currents {}
    for {set k -30} {$k <= 30} {incr k} {
        set v [expr {$k * 0.002}]
        lappend gates [expr {0.74 + $v}]
        lappend currents [expr {0.006 + 0.04 * $v + 0.05 * $v * $v - 0.1 * $v * $v * $v}]
    }
    lassign [model::polyfit $gates $currents 0.74 3] c0 c1 c2 c3
    list [near $c0 0.006] [near $c1 0.04] [near $c2 0.05] [near $c3 -0.1 1e-5]
} {1 1 1 1}

test polyfit-2 {too few points, unequal lists and garbled values fail} {
    list [catch {model::polyfit {1 2 3 4} {1 2 3 4} 0 3}] \
        [catch {model::polyfit {1 2 3 4 5 6} {1 2 3 4 5} 0 3}] \
        [catch {model::polyfit {1 2 3 4 5 6} {1 2 x 4 5 6} 0 3}]
} {1 1 1}

test surface-1 {every term of a known quadratic comes back} {
    wrong [model::surface s {n v t} $grid [surface_values $surface_known $grid]] $surface_known 1e-7
} {}

test surface-2 {twice the values give twice the coefficients} {
    set found [model::surface s {n v t} $grid [lmap value [surface_values $surface_known $grid] {expr {2 * $value}}]]
    wrong $found [dict map {key value} $surface_known {expr {2 * $value}}] 1e-7
} {}

test surface-3 {the points in either order give one fit} {
    set values [surface_values $surface_known $grid]
    set forward [model::surface s {n v t} $grid $values]
    set backward [model::surface s {n v t} [lreverse $grid] [lreverse $values]]
    wrong $backward $forward 1e-9
} {}

test surface-4 {a base name replaces the constant's} {
    dict keys [model::surface vb1 {n v t} $grid [surface_values $surface_known $grid] vb1_dc]
} {vb1_dc vb1_n vb1_v vb1_t vb1_nn vb1_nv vb1_nt vb1_vv vb1_vt vb1_tt}

test surface-5 {too few, garbled and dependent points fail} {
    set values [surface_values $surface_known $grid]
    set flat [lmap point $grid {lreplace $point 1 1 0.0}]
    list [catch {model::surface s {n v t} [lrange $grid 0 10] [lrange $values 0 10]}] \
        [catch {model::surface s {n v t} [lreplace $grid 3 3 {1 x 2}] $values}] \
        [catch {model::surface s {n v t} [lreplace $grid 3 3 {1 2}] $values}] \
        [catch {model::surface s {n v t} $grid [lrange $values 1 end]}] \
        [catch {model::surface s {n v t} $flat $values} message] $message
} {1 1 1 1 1 {a fit term is zero at every point}}

test plane-1 {a known plane comes back under its four names} {
    set plane_known {c 1.8e-13 c_g 4e-14 c_c -8e-15 c_t -4e-17}
    set values [lmap point $grid {model::evaluate $plane_known c {g c t} $point}]
    set found [model::plane c {g c t} $grid $values]
    list [dict keys $found] [wrong $found $plane_known 1e-7]
} {{c c_g c_c c_t} {}}

test plane-2 {a plane through too few or garbled points fails} {
    list [catch {model::plane c {g c t} [lrange $grid 0 4] {1 2 3 4 5}}] \
        [catch {model::plane c {g c t} [lrange $grid 0 9] {1 2 3 4 5 6 7 8 x 10}}]
} {1 1}

# ------------------------------------------------------------------
# Bias generator
# ------------------------------------------------------------------

test clamp-1 {vcas follows its surface under the supply and the supply over it} {
    list [near [model::clamp 1.10 1.2 3e-3] 1.10 1e-9] [near [model::clamp 1.30 1.2 3e-3] 1.2 1e-9] \
        [near [model::clamp 1.2 1.2 3e-3] [expr {1.2 - 3e-3 * log(2.0)}]]
} {1 1 1}

test bias-table-1 {every code at both supplies is read} {
    set rows [model::bias_table [case model_bias_ok.log] 27]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} {32 {0 1.14 27 0.7034 0.69932 1.088 0.0016876} {15 1.26 27 0.7721 0.76628 1.169 0.0025384}}

test bias-table-2 {a missing code, a garbled value, a repeated point and an empty log fail} {
    set log [case model_bias_ok.log]
    list [catch {model::bias_table [case model_bias_missing.log] 27} message] $message \
        [catch {model::bias_table [case model_bias_garbled.log] 27}] \
        [catch {model::bias_table "$log\nbias_point 3 1.14 0.7 0.7 1.1 0.002" 27}] \
        [catch {model::bias_table "$log\nbias_point 3 1.20 0.7 0.7 1.1 0.002" 27}] \
        [catch {model::bias_table "" 27}]
} {1 {no bias point for code 7} 1 1 1 1}

# Rows of a generator with known surfaces. vcas meets the supply at the
# high codes of the low supply when cold, where the clamp takes over.
set bias_known {
    vb1_dc 0.737 vb1_n 0.0045 vb1_v -0.01 vb1_t -2e-4 vb1_nn -3.6e-5 vb1_nv -5e-4 vb1_nt 7e-6
        vb1_vv 0.04 vb1_vt -6e-5 vb1_tt 1.3e-6
    vb2_dc 0.732 vb2_n 0.0044 vb2_v -0.007 vb2_t -2.2e-4 vb2_nn -3.7e-5 vb2_nv -3e-4 vb2_nt 6.5e-6
        vb2_vv 0.03 vb2_vt -4e-5 vb2_tt 1.2e-6
    vcas_dc 1.131 vcas_n 0.003 vcas_v 0.31 vcas_t -6.9e-4 vcas_nn -2.6e-5 vcas_nv 0.0016 vcas_nt 2e-6
        vcas_vv -0.32 vcas_vt 2.4e-4 vcas_tt 1e-6
    idd_dc 2.14e-3 idd_n 5.4e-5 idd_v 3.4e-4 idd_t 1.9e-6 idd_nn -7.6e-9 idd_nv 5.3e-6 idd_nt 4.3e-8
        idd_vv -2.5e-4 idd_vt -4.3e-7 idd_tt 6.6e-9}
proc bias_rows {known} {
    set rows {}
    foreach temperature {-40 -10 27 85} {
        foreach supply {1.14 1.2 1.26} {
            for {set code 0} {$code < 16} {incr code} {
                set point [list [expr {$code - 8}] [expr {$supply - 1.2}] [expr {$temperature - 27.0}]]
                set values {}
                foreach output {vb1 vb2 vcas idd} {
                    lappend values [model::evaluate $known $output {n v t} $point ${output}_dc]
                }
                lassign $values vb1 vb2 vcas idd
                lappend rows [list $code $supply $temperature $vb1 $vb2 [expr {min($vcas, $supply)}] $idd]
            }
        }
    }
    return $rows
}

test bias-fit-1 {the surfaces come back, and clamped vcas is left out} {
    set rows [bias_rows $bias_known]
    set clamped [llength [lmap row $rows {expr {[lindex $row 5] == [lindex $row 1] ? 1 : [continue]}}]]
    set found [model::bias_fit $rows]
    list [expr {$clamped > 0}] [wrong $found $bias_known 1e-6] \
        [dict get $found code0] [dict get $found vdd0] [dict get $found tnom]
} {1 {} 8 1.2 27.0}

test bias-fit-2 {twice the supply current gives twice its surface} {
    set rows [lmap row [bias_rows $bias_known] {lreplace $row 6 6 [expr {2 * [lindex $row 6]}]}]
    set found [model::bias_fit $rows]
    wrong [dict filter $found key idd*] [dict map {key value} [dict filter $bias_known key idd*] {expr {2 * $value}}] 1e-6
} {}

test bias-fit-3 {vcas at the supply everywhere and a garbled row fail} {
    set rows [bias_rows $bias_known]
    list [catch {model::bias_fit [lmap row $rows {lreplace $row 5 5 [lindex $row 1]}]} message] $message \
        [catch {model::bias_fit [lreplace $rows 4 4 {1 1.2 27 0.7 0.7 1.1}]}] \
        [catch {model::bias_fit [lreplace $rows 4 4 {1 1.2 27 0.7 nan 1.1 0.002}]}]
} {1 {vcas sits at the supply in every bias run} 1 1}

test bias-residual-1 {the residual is the largest miss, above or below} {
    set rows [bias_rows $bias_known]
    set found [dict merge $bias_known {code0 8 vdd0 1.2 tnom 27.0 vcas_knee 1e-9}]
    set exact [lmap row $rows {expr {[lindex $row 2] == -40 ? [continue] : $row}}]
    set high [lreplace $exact 5 5 [lreplace [lindex $exact 5] 3 3 [expr {[lindex $exact 5 3] + 0.002}]]]
    set low [lreplace $exact 9 9 [lreplace [lindex $exact 9] 4 4 [expr {[lindex $exact 9 4] - 0.003}]]]
    list [near [model::bias_residual $found $exact] 0.0 1e-9] [near [model::bias_residual $found $high] 0.002 1e-6] \
        [near [model::bias_residual $found $low] 0.003 1e-6]
} {1 1 1}

# ------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------

test series-1 {series resistance and capacitance} {
    set omega [expr {2 * $pi * 8e9}]
    set y [model::cdiv [list 0.0 [expr {$omega * 100e-15}]] [list 1.0 [expr {$omega * 5.0 * 100e-15}]]]
    lassign [model::series_rc $y $omega] r c
    list [near $r 5.0] [near $c 100e-15]
} {1 1}

test series-2 {an inductive admittance fails} {
    catch {model::series_rc {0.001 -0.01} 1e10}
} 1

test lag-1 {pole and all-pass are recovered} {
    set omega [expr {2 * $pi * 8e9}]
    set ratio [model::cdiv [list 1.0 [expr {-0.5 * $omega * 2.1e-12}]] \
        [rf::cmul [list 1.0 [expr {$omega * 3.3e-12}]] [list 1.0 [expr {0.5 * $omega * 2.1e-12}]]]]
    lassign [model::lag $ratio $omega] pole pass
    list [near $pole 3.3e-12] [near $pass 2.1e-12]
} {1 1}

test lag-2 {a leading transconductance fails} {
    catch {model::lag {0.99 0.05} 5e10}
} 1

# gds and Cgd come from the low point, where the output branch still
# adds a little, so they are held to 1 percent
test branches-1 {every branch of a known cell comes back} {
    wrong [model::branches [admittances $known $model::low_frequency] [admittances $known $model::fit_frequency]] \
        [dict remove $known gm1] 1e-2
} {}

test branches-2 {admittances without y12 fail} {
    catch {model::branches [dict remove [admittances $known $model::low_frequency] y12] \
        [admittances $known $model::fit_frequency]}
} 1

test admittance-table-1 {points are read in order with the currents turned into admittances} {
    set points [model::admittance_table [case model_admittance_ok.log]]
    set cins {}
    foreach point $points {
        lassign $point gate cascode low fit
        lappend cins [format %.4g [dict get [model::branches $low $fit] cin]]
    }
    list [llength $points] [lrange [lindex $points 0] 0 1] [dict get [lindex $points 1 2] y21] $cins
} {2 {0.700000 1.130000} {0.0399997 -0.000137287} {1.8e-13 1.9e-13}}

test admittance-table-2 {a missing drive, a garbled line, a repeated line and an empty log fail} {
    set log [case model_admittance_ok.log]
    list [catch {model::admittance_table [case model_admittance_missing.log]} message] \
        [string match "*lacks the d drive at the fit point" $message] \
        [catch {model::admittance_table [case model_admittance_garbled.log]}] \
        [catch {model::admittance_table "$log\ncell_point 0.7 1.13 g 1e+08 0 0 0 0"}] \
        [catch {model::admittance_table "$log\ncell_point 0.7 1.13 x 1e+08 0 0 0 0"}] \
        [catch {model::admittance_table "$log\ncell_point 0.7 1.13 g 2e+08 0 0 0 0"}] \
        [catch {model::admittance_table ""}]
} {1 1 1 1 1 1 1}

# Drain current of a known cell, a0 + a1 v + a2 v^2 in v = vg - vg0,
# with a0 quadratic and a1 linear in the cascode and temperature, so
# that each term about a bias is an exact quadratic surface
set cell_point {vg0 0.74 vc0 1.13 vd0 1.1}
proc cell_current {gate cascode temperature} {
    set v [expr {$gate - 0.74}]
    set w [expr {$cascode - 1.13}]
    set t [expr {$temperature - 27.0}]
    set a0 [expr {0.006 + 0.003 * $w + 1.4e-5 * $t - 0.003 * $w * $w + 8e-6 * $w * $t - 3e-8 * $t * $t}]
    set a1 [expr {0.038 + 0.02 * $w - 2e-6 * $t}]
    return [expr {$a0 + $a1 * $v + 0.05 * $v * $v}]
}
proc cell_sweeps {{scale 1.0} {span 0.0}} {
    set sweeps {}
    foreach temperature {-40 27 85} {
        foreach cascode {1.10 1.13 1.16} {
            set gates {}
            set currents {}
            for {set k -130} {$k <= 130} {incr k} {
                set gate [expr {0.74 + $k * 0.002}]
                lappend gates $gate
                lappend currents [expr {$scale * [cell_current $gate $cascode $temperature]}]
            }
            lappend sweeps [list $temperature $cascode $gates $currents \
                [model::spread [expr {0.70 - $span}] [expr {0.78 + $span}] 5]]
        }
    }
    return $sweeps
}
proc cell_admittances {} {
    global known
    set points {}
    foreach temperature {-40 27 85} {
        foreach gate {0.70 0.78} {
            foreach cascode {1.10 1.16} {
                set parameters [dict replace $known cin [expr {180e-15 + 40e-15 * ($gate - 0.74)}]]
                lappend points [list $temperature $gate $cascode \
                    [admittances $parameters $model::low_frequency] [admittances $parameters $model::fit_frequency]]
            }
        }
    }
    return $points
}
set cell_known {id0 0.006 id0_g 0.038 id0_c 0.003 id0_t 1.4e-5 id0_gg 0.05 id0_gc 0.02 id0_gt -2e-6
    id0_cc -0.003 id0_ct 8e-6 id0_tt -3e-8 gm1 0.038 gm1_g 0.1 gm1_c 0.02 gm1_t -2e-6 gm2 0.05 gm3 0.0
    cin 180e-15 cin_g 40e-15 rin 6.0 cgd 2.5e-15 gds 0.16e-3 cout 95e-15 rout 1.8
    tau_pole 3.3e-12 tau_pass 2.1e-12}

test cell-fit-1 {the surfaces and branches of a known cell come back} {
    set found [model::cell_fit $cell_point [cell_sweeps] [cell_admittances]]
    set zero {gm2_g 0.0 gm2_t 0.0 gm3_g 0.0 gm3_c 0.0 gm3_t 0.0}
    list [wrong $found $cell_known 1e-2] [wrong $found $zero 0.0] [dict get $found vg0] [dict get $found vd0] \
        [dict get $found tau_bias]
} {{} {} 0.74 1.1 1e-6}

test cell-fit-2 {twice the current gives twice each drain current term} {
    set single [model::cell_fit $cell_point [cell_sweeps] [cell_admittances]]
    set double [model::cell_fit $cell_point [cell_sweeps 2.0] [cell_admittances]]
    set keys [dict keys $single {id0*}]
    lappend keys {*}[dict keys $single {gm1*}] gm2
    wrong [dict filter $double key {*}$keys] [dict map {key value} [dict filter $single key {*}$keys] {expr {2 * $value}}] 1e-6
} {}

test cell-fit-3 {a window past the sweep, a garbled sweep and no admittance fail} {
    list [catch {model::cell_fit $cell_point [cell_sweeps 1.0 0.1] [cell_admittances]} message] \
        [string match "*misses the window*" $message] \
        [catch {model::cell_fit $cell_point [lreplace [cell_sweeps] 0 0 {27 1.13 {0.7 0.8}}] [cell_admittances]}] \
        [catch {model::cell_fit $cell_point [cell_sweeps] {}}] \
        [catch {model::cell_fit {vg0 0.74 vc0 1.13} [cell_sweeps] [cell_admittances]}]
} {1 1 1 1 1}

test spread-1 {values from end to end, one when the ends meet} {
    list [model::spread 0.7 0.8 3] [model::spread 0.7 0.7 5]
} {{0.7 0.75 0.8} 0.7}

# ------------------------------------------------------------------
# Unfitted points and errors
# ------------------------------------------------------------------

test unfitted-1 {three codes up and down, both supply ends and both temperature ends} {
    lmap point [model::unfitted_points 10 1.2 27] {lindex $point 0}
} {{code 7} {code 13} {1.14 V} {1.26 V} {-40 C} {85 C}}

test unfitted-2 {codes past the range and the corner's own ends are left out} {
    list [model::unfitted_points 15 1.14 -40] [lmap point [model::unfitted_points 1 1.26 85] {lindex $point 0}]
} {{{{code 12} 12 1.14 -40} {{1.26 V} 15 1.26 -40} {{85 C} 15 1.14 85}} {{code 4} {1.14 V} {-40 C}}}

test unfitted-3 {a code outside the trim range and a garbled supply fail} {
    list [catch {model::unfitted_points 16 1.2 27}] [catch {model::unfitted_points 3 abc 27}]
} {1 1}

test worst-error-1 {the model above or below the transistors counts the same} {
    list [near [model::worst_error {{12.5 12.3}}] 0.2] [near [model::worst_error {{12.3 12.5}}] 0.2] \
        [near [model::worst_error {{11.0 11.1} {13.4 13.0} {12.0 12.0}}] 0.4]
} {1 1 1}

test worst-error-2 {twice the distance gives twice the error} {
    near [model::worst_error {{12.9 12.5}}] [expr {2 * [model::worst_error {{12.7 12.5}}]}]
} 1

test worst-error-3 {no point, a lone value and a garbled gain fail} {
    list [catch {model::worst_error {}}] [catch {model::worst_error {{12.5}}}] \
        [catch {model::worst_error {{12.5 nan}}}]
} {1 1 1}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

test card-1 {one line for each surface, lone values together} {
    set text [model::card tma_t1 tma_gain_cell {vg0 0.74 tnom 27 gds 1.6e-4 gds_g 1e-3 gds_c -1e-4 gds_t 7e-7 rb1 150}]
    split $text \n
} {{.model tma_t1 tma_gain_cell} {+ vg0        = 0.74         tnom       = 27} {+ gds        = 0.00016      gds_g      = 0.001        gds_c      = -0.0001      gds_t      = 7e-07} {+ rb1        = 150}}

test card-2 {a surface takes two lines of five} {
    set text [model::card s tma_bias [model::surface s {n v t} $grid [surface_values $surface_known $grid]]]
    list [llength [split $text \n]] [regexp -line {^\+ s_nv\s+= 0\.003\s+s_nt\s+= 2e-06} $text]
} {3 1}

test cells-1 {cells carry the transistor cells' names and ports, vcas included} {
    set text [model::cells $cell_known $cell_known $bias_known]
    list [regexp -line {^\.subckt gain_cell_t1 d g vcas vss$} $text] \
        [regexp -line {^n1 d g vcas vss tma_t1$} $text] \
        [regexp -line {^\.subckt gain_cell_t2 d g vcas vss$} $text] \
        [regexp -line {^\.subckt bias_gen vdd vss en trim\[3\] trim\[2\] trim\[1\] trim\[0\] vb1 vb2 vcas$} $text] \
        [regexp -line {^\+ gm1 +=} $text]
} {1 1 1 1 1}

test cells-2 {a parameter that is not a number fails} {
    catch {model::card bad tma_gain_cell {gm1 nan}}
} 1

cleanupTests
