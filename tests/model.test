# ------------------------------------------------------------------
# model.test   model parameter fits against known answers
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

set pi [expr {acos(-1.0)}]

# A cell of known parts: gm 40 mS, 0.05 A/V^2, -0.1 A/V^3 about 0.74 V;
# 180 fF through 6 ohm at the input, 2.5 fF gate to drain, 0.16 mS and
# 95 fF through 1.8 ohm at the output; 3.3 ps pole and 2.1 ps all-pass
set known {vgs0 0.74 vds0 1.0 id0 0.006 gm1 0.04 gm2 0.05 gm3 -0.1 tau_pole 3.3e-12
    tau_pass 2.1e-12 cin 180e-15 rin 6.0 cgd 2.5e-15 gds 0.16e-3 cout 95e-15 rout 1.8}

proc admittances {parameters frequency} {
    dict with parameters {}
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set gate [rf::cmul {1.0 0.0} [model::cdiv [list 0.0 [expr {$omega * $cin}]] \
        [list 1.0 [expr {$omega * $rin * $cin}]]]]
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

proc sweep {parameters} {
    dict with parameters {}
    set gates {}
    set currents {}
    for {set k -30} {$k <= 30} {incr k} {
        set v [expr {$k * 0.002}]
        lappend gates [expr {$vgs0 + $v}]
        lappend currents [expr {$id0 + $gm1 * $v + $gm2 * $v * $v + $gm3 * $v * $v * $v}]
    }
    return [list $gates $currents]
}

# ------------------------------------------------------------------
# Polynomial fit
# ------------------------------------------------------------------

test polyfit-1 {a cubic is found exactly} {
    lassign [sweep $known] gates currents
    lassign [model::polyfit $gates $currents 0.74 3] c0 c1 c2 c3
    list [near $c0 0.006] [near $c1 0.04] [near $c2 0.05] [near $c3 -0.1 1e-5]
} {1 1 1 1}

test polyfit-2 {too few points, unequal lists and garbled values fail} {
    list [catch {model::polyfit {1 2 3 4} {1 2 3 4} 0 3}] \
        [catch {model::polyfit {1 2 3 4 5 6} {1 2 3 4 5} 0 3}] \
        [catch {model::polyfit {1 2 3 4 5 6} {1 2 x 4 5 6} 0 3}]
} {1 1 1}

# ------------------------------------------------------------------
# Branches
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

# ------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------

test cell-1 {every parameter of a known cell comes back} {
    lassign [sweep $known] gates currents
    set found [model::cell {vgs 0.74 vds 1.0 id 0.006} $gates $currents \
        [admittances $known $model::low_frequency] [admittances $known $model::fit_frequency]]
    set wrong {}
    dict for {key value} $known {
        # gds and Cgd come from the low point, where the output branch
        # still adds a little, so they are held to 1 percent
        if {![near [dict get $found $key] $value 1e-2]} {
            lappend wrong $key
        }
    }
    set wrong
} {}

test cell-2 {a bias without its current fails} {
    lassign [sweep $known] gates currents
    catch {model::cell {vgs 0.74 vds 1.0} $gates $currents \
        [admittances $known $model::low_frequency] [admittances $known $model::fit_frequency]}
} 1

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

test cells-1 {cells carry the transistor cells' names and ports} {
    set text [model::cells $known $known {vb1_dc 0.74 vb2_dc 0.74 vcas_dc 1.13 idd 0.002 rb1 150 rb2 160 rcas 1200}]
    list [regexp -line {^\.subckt gain_cell_t1 d g vcas vss$} $text] \
        [regexp -line {^\.subckt gain_cell_t2 d g vcas vss$} $text] \
        [regexp -line {^\.subckt bias_gen vdd vss en trim\[3\] trim\[2\] trim\[1\] trim\[0\] vb1 vb2 vcas$} $text] \
        [regexp -line {^\+ gm3\s+= -0\.1$} $text]
} {1 1 1 1}

test cells-2 {a parameter that is not a number fails} {
    catch {model::card bad tma_gain_cell {gm1 nan}}
} 1

cleanupTests
