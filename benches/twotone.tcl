# ------------------------------------------------------------------
# twotone.tcl   two-tone intercept and compression of the transistors
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts twotone.tcl]

# The drawn bias generator stops the transient at the model's
# tolerances, so the transistors run at reltol 1e-5
set twotone::tolerances "reltol=1e-5"

bench::main {
    lassign [trim::search] code table
    lassign [twotone::measure $code] runs slopes iip3 oip3

    # Single tone up to 1 dB compression
    lassign [twotone::p1db $code] tones p1db_in p1db_out
    set lines [list "# pin_dbm pout_dbm, one tone at $twotone::tone_low Hz, transistors at code $code" \
        "# p1db_in_dbm [format %.3f $p1db_in]" "# p1db_out_dbm [format %.3f $p1db_out]"]
    foreach run $tones {
        lappend lines [format "%8.2f %9.3f" {*}$run]
    }
    ngspice::write_file [file join [ngspice::environment SIGNOFF_DIR] compression.txt] "[join $lines \n]\n"

    bench::figure iip3_dbm      $iip3
    bench::figure oip3_dbm      $oip3
    bench::figure im3_slope_1db [lindex $slopes 1]
    bench::figure im3_slope_3db [lindex $slopes 3]
    bench::figure p1db_in_dbm   $p1db_in
    bench::figure p1db_out_dbm  $p1db_out
    bench::figure trim_code     $code %d
}
