# ------------------------------------------------------------------
# gain_cell_t1.tcl   tier-1 cascode gain cell layout
# ------------------------------------------------------------------

source [file join [file dirname [info script]] gain_cell.tcl]

draw_gain_cell gain_cell_t1 {
    fingers        50
    cs_width       2.0
    cascode_width  2.5
    unit           26.0
    d_width        4.5
    vss_width      4.0
}
