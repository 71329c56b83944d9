# ------------------------------------------------------------------
# datasheet.test   group delay, raw vectors, two-tone file, run header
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
# Phase and group delay
# ------------------------------------------------------------------

test unwrap-1 {a phase that passes -pi keeps falling} {
    set phases [datasheet::unwrap {{0.0 1.0} {-1.0 0.1} {-1.0 -0.1} {0.0 -1.0}}]
    list [near [lindex $phases 0] [expr {acos(-1.0) / 2}]] \
        [expr {[lindex $phases 2] > [lindex $phases 1]}] \
        [near [lindex $phases 3] [expr {3 * acos(-1.0) / 2}]]
} {1 1 1}

test delay-1 {100 ps of linear phase over two wraps, read from a raw file} {
    set path [case sp_delay.ascii]
    lassign [datasheet::vectors [ngspice::read_raw $path] {frequency s_2_1} $path] freqs s21
    set wrong 0
    set count 0
    foreach {frequency delay} [datasheet::group_delay $freqs $s21 2e9 19e9] {
        incr count
        if {![near $delay 100e-12 1e-9]} {
            incr wrong
        }
    }
    list $count $wrong
} {18 0}

test delay-2 {band edges on grid points count, the curve's ends have no neighbour} {
    set path [case sp_delay.ascii]
    lassign [datasheet::vectors [ngspice::read_raw $path] {frequency s_2_1} $path] freqs s21
    list [llength [datasheet::group_delay $freqs $s21 4e9 6e9]] \
        [catch {datasheet::group_delay $freqs $s21 1e9 4e9}] \
        [catch {datasheet::group_delay $freqs $s21 5e9 20e9}] \
        [catch {datasheet::group_delay $freqs $s21 4.2e9 4.8e9}]
} {6 1 1 1}

test delay-3 {unequal lengths fail} {
    catch {datasheet::group_delay {1e9 2e9 3e9} {{1.0 0.0} {1.0 0.0}} 1e9 3e9}
} 1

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
