# ------------------------------------------------------------------
# gain_cell_t2.tcl   tier-2 cascode gain cell layout
# ------------------------------------------------------------------

source [file join [file dirname [info script]] gain_cell.tcl]

draw_gain_cell gain_cell_t2 {
    fingers        25
    cs_width       2.0
    cascode_width  4.0
    unit           18.5
    d_width        2.5
    vss_width      4.0
}
