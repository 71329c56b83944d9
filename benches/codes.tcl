# ------------------------------------------------------------------
# codes.tcl   trim table, gain step of every code
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

bench::main {
    lassign [trim::search] code table

    # Gain at 4 GHz of each code, from the trim run itself
    for {set entry 0} {$entry < 16} {incr entry} {
        if {![dict exists $table $entry]} {
            error "trim table holds no gain for code $entry"
        }
        bench::figure [format gain_code_%02d_db $entry] [dict get $table $entry]
    }

    # Steps between neighbouring codes
    set steps {}
    for {set entry 1} {$entry < 16} {incr entry} {
        set step [expr {[dict get $table $entry] - [dict get $table [expr {$entry - 1}]]}]
        bench::figure [format step_%02d_db $entry] $step
        lappend steps $step
    }

    bench::figure step_max_db [tcl::mathfunc::max {*}$steps]
    bench::figure range_db    [expr {[dict get $table 15] - [dict get $table 0]}]
    bench::figure trim_code   $code %d
}
