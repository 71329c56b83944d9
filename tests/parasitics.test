# ------------------------------------------------------------------
# parasitics.test   coil, wire and plate parasitics
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set script [file join [file dirname [file dirname [file normalize [info script]]]] scripts parasitics.tcl]
source $script

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# Capacitance per um of track
proc per_um {coil} {
    expr {[dict get $coil capacitance] / [dict get $coil length_um]}
}

# ------------------------------------------------------------------
# Modified Wheeler formula
# ------------------------------------------------------------------

# n = 3, d_out = 100 um, w = 3 um, s = 2 um:
#   d_in  = 100 - 2*3*3 - 2*2*2            = 74 um
#   d_avg = (100 + 74) / 2                 = 87 um
#   rho   = (100 - 74) / (100 + 74)        = 0.14943
#   L     = 2.34 * 4 pi 1e-7 * 9 * 87e-6 / (1 + 2.75 * 0.14943)
#         = 2.3024e-9 / 1.41092            = 1.6319 nH
test wheeler-1 {square spiral worked by hand} {
    near [parasitics::wheeler 3 100 3 2] 1.6319e-9 0.005
} 1

test wheeler-2 {solved outer size gives the inductance back} {
    set coil [parasitics::coil 5e-9]
    near [parasitics::wheeler [dict get $coil turns] [dict get $coil outer_um] 3 2] 5e-9 1e-6
} 1

# ------------------------------------------------------------------
# Spiral coil
# ------------------------------------------------------------------

test coil-1 {80 nH choke} {
    set coil [parasitics::coil 80e-9]
    list [near [dict get $coil turns] 15 0.15] [near [dict get $coil outer_um] 300 0.15] \
        [near [dict get $coil length_um] 14000 0.15] [near [dict get $coil capacitance] 0.55e-12 0.15]
} {1 1 1 1}

test coil-2 {2 nH takes less track than 80 nH} {
    set small [parasitics::coil 2e-9]
    set large [parasitics::coil 80e-9]
    list [expr {[dict get $small length_um] < [dict get $large length_um]}] \
        [near [dict get $small capacitance] 47e-15 0.15]
} {1 1}

test coil-3 {hollow centre and half-turn steps} {
    set results {}
    foreach inductance {0.3e-9 1e-9 3e-9 20e-9 80e-9} {
        set coil [parasitics::coil $inductance]
        set turns [dict get $coil turns]
        lappend results [expr {[dict get $coil inner_um] >= 0.2 * [dict get $coil outer_um]
            && 2 * $turns == round(2 * $turns) && $turns >= 1.5 && $turns <= 30}]
    }
    set results
} {1 1 1 1 1}

test coil-4 {wider track raises the capacitance per um} {
    expr {[per_um [parasitics::coil 3e-9 -width 6]] > [per_um [parasitics::coil 3e-9 -width 3]]}
} 1

test coil-5 {resistance and self-resonance follow the track and C/2} {
    set coil [parasitics::coil 2e-9 -width 4 -spacing 3]
    set resistance [expr {0.011 * [dict get $coil length_um] / 4.0}]
    set resonance [expr {1.0 / (2.0 * acos(-1.0) * sqrt(2e-9 * [dict get $coil capacitance] / 2.0))}]
    list [near [dict get $coil resistance] $resistance 1e-9] [near [dict get $coil resonance] $resonance 1e-9]
} {1 1}

test coil-6 {bad inductance fails} {
    list [catch {parasitics::coil}] [catch {parasitics::coil abc}] [catch {parasitics::coil 0}] \
        [catch {parasitics::coil -2e-9}] [catch {parasitics::coil nan}] [catch {parasitics::coil 1e-6}]
} {1 1 1 1 1 1}

test coil-7 {bad options fail} {
    list [catch {parasitics::coil 2e-9 -width 0}] [catch {parasitics::coil 2e-9 -spacing -1}] \
        [catch {parasitics::coil 2e-9 -width}] [catch {parasitics::coil 2e-9 -length 3}] \
        [catch {parasitics::coil 2e-9 -width wide}]
} {1 1 1 1 1}

test coil-8 {a Q floor widens the track until the DC Q at 4 GHz reaches it} {
    set coil [parasitics::coil 0.3e-9 -quality 15]
    set omega [expr {2.0 * acos(-1.0) * 4e9}]
    set quality [expr {$omega * 0.3e-9 / [dict get $coil resistance]}]
    set narrower [parasitics::coil 0.3e-9 -width [expr {[dict get $coil width_um] - 0.5}]]
    set quality_narrower [expr {$omega * 0.3e-9 / [dict get $narrower resistance]}]
    list [expr {$quality >= 15}] [expr {$quality_narrower < 15}] \
        [expr {[dict get $coil capacitance] > [dict get [parasitics::coil 0.3e-9] capacitance]}]
} {1 1 1}

test coil-9 {a Q floor that no track can reach fails} {
    list [catch {parasitics::coil 0.3e-9 -quality 500}] [catch {parasitics::coil 0.3e-9 -quality -2}]
} {1 1}

# ------------------------------------------------------------------
# Straight wire
# ------------------------------------------------------------------

# 210 um by 2 um in Metal4, 0.49 um thick:
#   R = 0.088 * 210 / 2                                     = 9.24 ohm
#   l = 0.21 mm, w + t = 0.00249 mm, ln(0.42 / 0.00249)     = 5.1279
#   L = 0.2 * 0.21 * (5.1279 + 0.5 + 0.2235 * 0.00249 / 0.21)
#     = 0.042 * 5.6306                                      = 0.2365 nH
#   C = 210 * 2 * 8.948 + 2 * 210 * 29.083 aF               = 15.97 fF
test wire-1 {Metal4 wire worked by hand} {
    set wire [parasitics::wire 210 2 Metal4]
    list [near [dict get $wire resistance] 9.24 0.005] [near [dict get $wire inductance] 0.2365e-9 0.005] \
        [near [dict get $wire capacitance] 15.97e-15 0.005]
} {1 1 1}

test wire-2 {length and width are not interchangeable} {
    set wire [parasitics::wire 210 2 Metal4]
    set swapped [parasitics::wire 2 210 Metal4]
    list [expr {[dict get $swapped resistance] < 0.01 * [dict get $wire resistance]}] \
        [expr {[dict get $swapped inductance] < 0.1 * [dict get $wire inductance]}]
} {1 1}

test wire-3 {thicker top metals have less resistance} {
    set values {}
    foreach layer {Metal4 Metal5 TopMetal1 TopMetal2} {
        lappend values [format %.3f [dict get [parasitics::wire 100 2 $layer] resistance]]
    }
    set values
} {4.400 4.400 0.900 0.550}

test wire-4 {bad input fails} {
    list [catch {parasitics::wire 210 2}] [catch {parasitics::wire 210 2 Metal9}] \
        [catch {parasitics::wire abc 2 Metal4}] [catch {parasitics::wire 0 2 Metal4}] \
        [catch {parasitics::wire 210 -2 Metal4}] [catch {parasitics::wire 210 0 TopMetal2}]
} {1 1 1 1 1 1}

# ------------------------------------------------------------------
# cap_cmim bottom plate
# ------------------------------------------------------------------

# 45 pF in units of at most 1.35 pF: 34 units of 29.70 um, plates of
# 30.90 um, 231.7 fF of area and 115.7 fF of fringe
test plate-1 {45 pF array} {
    set plate [parasitics::plate 45e-12]
    set capacitance [dict get $plate capacitance]
    list [dict get $plate units] [format %.2f [dict get $plate side_um]] \
        [expr {$capacitance > 270e-15 && $capacitance < 350e-15}] [near $capacitance 347.4e-15 0.005]
} {34 29.70 1 1}

test plate-2 {an exact multiple of the largest unit takes no extra unit} {
    set plate [parasitics::plate 2.7e-12]
    list [dict get $plate units] [format %.3f [dict get $plate side_um]]
} {2 30.000}

test plate-3 {bad input fails} {
    list [catch {parasitics::plate}] [catch {parasitics::plate abc}] [catch {parasitics::plate 0}] \
        [catch {parasitics::plate -1e-12}]
} {1 1 1 1}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

test main-1 {prints the values as name = value lines} {
    set output [exec [info nameofexecutable] $script wire 210 2 Metal4]
    list [regexp -line {^resistance = 9\.24$} $output] [regexp -line {^inductance = 2\.36\d*e-10$} $output] \
        [llength [split $output \n]]
} {1 1 3}

test main-2 {unknown command and bad value exit with an error} {
    list [catch {exec [info nameofexecutable] $script length 2} message] [string match *usage* $message] \
        [catch {exec [info nameofexecutable] $script coil 1e-6}]
} {1 1 1}

cleanupTests
