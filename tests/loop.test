# ------------------------------------------------------------------
# loop.test   loop break of the beta multiplier
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]

set cells [ngspice::read_file [file join $root tests cases bias_loop.spice]]

test open-1 {schematic: MN2's gate moved, a copy on nbias, breaking elements added} {
    set text [loop::open $cells bias_gen nbias pbias source]
    list [regexp -line {^XMN2 pbias loop_gate source vss sg13_lv_nmos} $text] \
        [regexp -line {^XMN2_copy pbias_copy nbias source_copy vss sg13_lv_nmos w=256u l=4u ng=16 m=1$} $text] \
        [regexp -line {^XMN1 nbias nbias vss vss} $text] \
        [regexp -line {^lbreak nbias loop_gate 1e9$} $text] \
        [regexp -line {^vinject loop_inject 0 dc 0 ac 1$} $text] \
        [regexp -line {^edrain pbias_follow 0 pbias 0 1$} $text] \
        [regexp -line {^csource source_copy 0 1$} $text]
} {1 1 1 1 1 1 1}

test open-2 {extracted: exchanged and joined fingers both moved, diode and dummy kept} {
    set text [loop::open $cells bias_gen_extracted nbias pbias source]
    list [regexp -all -line {^X[01] \S+ loop_gate } $text] \
        [regexp -line {^X0_copy source_copy nbias pbias_copy vss sg13_lv_nmos ad=2.4p pd=16.6u as=2.4p ps=16.6u w=16u l=4u$} $text] \
        [regexp -line {^X1_copy pbias_copy nbias source_copy vss} $text] \
        [regexp -line {^X2 nbias nbias vss vss} $text] \
        [regexp -line {^X3 vss nbias vss vss} $text] \
        [regexp -line {^C0 nbias vss 12f$} $text]
} {2 1 1 1 1 1}

test open-3 {the other subcircuit is left as it was} {
    set text [loop::open $cells bias_gen nbias pbias source]
    list [regexp -line {^X1 pbias nbias source vss} $text] [regexp -all {loop_gate} $text]
} {1 3}

test open-4 {a missing cell, a missing device and a subcircuit without .ends fail} {
    list [catch {loop::open $cells bias_gen_t3 nbias pbias source}] \
        [catch {loop::open $cells bias_gen nbias vb1 source} message] $message \
        [catch {loop::open ".subckt bias_gen a b\nXMN2 pbias nbias source vss sg13_lv_nmos" bias_gen nbias pbias source}]
} {1 1 {bias_gen has no MOS device with its gate on nbias between vb1 and source} 1}

cleanupTests
