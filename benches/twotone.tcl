# ------------------------------------------------------------------
# twotone.tcl   two-tone intercept of the transistors at 4 GHz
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

    bench::figure iip3_dbm      $iip3
    bench::figure oip3_dbm      $oip3
    bench::figure im3_slope_1db [lindex $slopes 1]
    bench::figure im3_slope_3db [lindex $slopes 3]
    bench::figure trim_code     $code %d
}
