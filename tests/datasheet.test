# ------------------------------------------------------------------
# datasheet.test   raw vectors, two-tone file, run header
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# ------------------------------------------------------------------
# Raw vectors
# ------------------------------------------------------------------

test vectors-1 {vectors in the order asked} {
    set path [case sp_small.ascii]
    lassign [datasheet::vectors [ngspice::read_raw $path] {frequency s_1_1} $path] freqs s11
    list $freqs [lindex $s11 0]
} {{100000000.0 200000000.0 300000000.0} {0.5 -0.25}}

test vectors-2 {a missing vector fails with its name} {
    set path [case sp_small.ascii]
    list [catch {datasheet::vectors [ngspice::read_raw $path] {frequency s_2_1 s_2_2} $path} message] \
        [string match "*holds no s_2_2" $message]
} {1 1}

# ------------------------------------------------------------------
# Two-tone file
# ------------------------------------------------------------------

test twotone-1 {levels and stated intercept are read, comments skipped} {
    set twotone [datasheet::read_twotone [case twotone_ok.txt]]
    list [llength [dict get $twotone points]] [lindex [dict get $twotone points] 0] \
        [dict get $twotone iip3] [dict get $twotone oip3]
} {3 {-40.0 -28.0 -128.0} 10.0 22.0}

test twotone-2 {slope-1 and slope-3 lines through the lowest level meet at the intercept} {
    lassign [datasheet::intercept [dict get [datasheet::read_twotone [case twotone_ok.txt]] points]] iip3 oip3
    list [near $iip3 10.0] [near $oip3 22.0]
} {1 1}

test twotone-3 {a missing intercept line or a falling input power fails} {
    list [catch {datasheet::read_twotone [case twotone_no_oip3.txt]} message] \
        [string match "*no oip3_dbm line" $message] \
        [catch {datasheet::read_twotone [case twotone_falling.txt]}] \
        [catch {datasheet::read_twotone [case no_such_twotone.txt]}]
} {1 1 1 1}

# ------------------------------------------------------------------
# Run header
# ------------------------------------------------------------------

test header-1 {corner, process, passives, supply and temperature with those of the trim} {
    set conditions [datasheet::conditions [ngspice::read_file [case run_header.spice]]]
    list [dict get $conditions corner] [datasheet::legend $conditions] \
        [datasheet::legend $conditions trim]
} {ss_cold {ss, 1.14 V, -40 C, res and cap wcs} {ss, 1.2 V, 27 C, res and cap wcs}}

test header-2 {a header without a temperature fails} {
    catch {datasheet::conditions ".lib x/cornerMOSlv.lib mos_tt\n.param vdd=1.2"}
} 1

cleanupTests
