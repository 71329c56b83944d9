# ------------------------------------------------------------------
# gates.test   series gate resistance in the cell netlists
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts gates.tcl]

set cells [ngspice::read_file [file join $root tests cases gain_cells.spice]]

test series-1 {netlisted cell: ports renamed, gates kept, two resistors added} {
    set text [gates::series $cells gain_cell_t1 1.46]
    list [regexp -line {^\.subckt gain_cell_t1 d g_port vcas_port vss$} $text] \
        [regexp {XM1 cs_drain g vss vss sg13_lv_nmos} $text] \
        [regexp {XM2 d vcas cs_drain vss sg13_lv_nmos} $text] \
        [regexp -line {^rgate_g g_port g 1.46$} $text] \
        [regexp -line {^rgate_vcas vcas_port vcas 1.46$} $text] \
        [regexp {XC1 vcas_port vss cap_cmim} $text]
} {1 1 1 1 1 1}

test series-2 {extracted cell: every finger kept on its gate, wiring on the port, the other cell kept} {
    set text [gates::series $cells gain_cell_t2 1.53]
    list [regexp -line {^\.subckt gain_cell_t2 d g_port vcas_port vss$} $text] \
        [regexp -all -line {^X[02] \S+ g \S+ vss sg13_lv_nmos} $text] \
        [regexp {X1 cs_drain vcas d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p} $text] \
        [regexp {X3 vcas_port vss cap_cmim} $text] \
        [regexp {Cw0 cs_drain g_port 6e-15} $text] \
        [regexp -line {^\.subckt gain_cell_t1 d g vcas vss$} $text] \
        [regexp -all {rgate_} $text]
} {1 2 1 1 1 1 2}

test series-3 {a missing cell, a cell without a cascode and a bad value fail} {
    set no_cascode ".subckt gain_cell_t1 d g vcas vss\nXM1 cs_drain g vss vss sg13_lv_nmos w=1u\n.ends"
    list [catch {gates::series $cells gain_cell_t3 1.0}] \
        [catch {gates::series $no_cascode gain_cell_t1 1.0} message] $message \
        [catch {gates::series $cells gain_cell_t1 -1}] \
        [catch {gates::series $cells gain_cell_t1 abc}]
} {1 1 {gain_cell_t1 has no sg13_lv_nmos with its gate on vcas} 1 1}

cleanupTests
