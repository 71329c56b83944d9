# ------------------------------------------------------------------
# twotone.test   two-tone intercept against known signals
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts twotone.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# Output of a known amplifier: tones of amplitude a at f1 and f2 and
# products of amplitude b at 2f1 - f2 and 2f2 - f1, sampled every 5 ps
# over 60 ns with the window from 10 to 60 ns
set f1 4.00e9
set f2 4.02e9
proc signal {tone product {im3_low ""} {step 5e-12}} {
    global f1 f2
    if {$im3_low eq ""} {
        set im3_low $product
    }
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 12000} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {$tone * cos(2 * $pi * $f1 * $t + 0.3) + $tone * sin(2 * $pi * $f2 * $t)
            + $im3_low * cos(2 * $pi * (2 * $f1 - $f2) * $t + 1.1)
            + $product * cos(2 * $pi * (2 * $f2 - $f1) * $t - 0.4)}]
    }
    return [list $times $values]
}

# Tones of 0.1 V into 50 ohm are -10 dBm; products 60 dB below them
set tone    0.1
set product 1e-4
lassign [signal $tone $product] times values

# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

test dbm-1 {power of a sine into 50 ohm} {
    list [near [twotone::dbm 0.1 50.0] -10.0] [near [twotone::dbm 1.0 50.0] 10.0]
} {1 1}

test dbm-2 {source amplitude is twice the matched load's and round-trips} {
    set amplitude [twotone::source_amplitude -25.0 50.0]
    near [twotone::dbm [expr {$amplitude / 2.0}] 50.0] -25.0
} 1

test dbm-3 {zero, negative and garbled amplitudes fail} {
    list [catch {twotone::dbm 0 50}] [catch {twotone::dbm -1 50}] [catch {twotone::dbm abc 50}] \
        [catch {twotone::source_amplitude nan 50}]
} {1 1 1 1}

# ------------------------------------------------------------------
# Products
# ------------------------------------------------------------------

test products-1 {known tones and products} {
    set found [twotone::products $times $values $f1 $f2 10e-9 60e-9]
    list [near [dict get $found tone_low] $tone] [near [dict get $found tone_high] $tone] \
        [near [dict get $found im3_low] $product 1e-3] [near [dict get $found im3_high] $product 1e-3]
} {1 1 1 1}

test products-2 {tones given in the other order} {
    set found [twotone::products $times $values $f2 $f1 10e-9 60e-9]
    list [near [dict get $found tone_low] $tone] [near [dict get $found im3_low] $product 1e-3]
} {1 1}

test products-3 {a window that is not whole periods of the spacing fails} {
    list [catch {twotone::products $times $values $f1 $f2 10e-9 55e-9} message] \
        [string match *periods* $message]
} {1 1}

test products-4 {one tone twice fails} {
    catch {twotone::products $times $values $f1 $f1 10e-9 60e-9}
} 1

test products-5 {a window past the samples fails} {
    catch {twotone::products $times $values $f1 $f2 20e-9 70e-9}
} 1

test products-6 {garbled and short samples fail} {
    set garbled [lreplace $values 100 100 nan]
    list [catch {twotone::products $times $garbled $f1 $f2 10e-9 60e-9}] \
        [catch {twotone::products [lrange $times 0 9] [lrange $values 0 9] $f1 $f2 0 50e-9}] \
        [catch {twotone::products $times [lrange $values 0 end-1] $f1 $f2 10e-9 60e-9}]
} {1 1 1}

# ------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------

# With 10 dB of gain, input tones at -20 dBm give -10 dBm out and
# products at -70 dBm, so the output intercept is +20 dBm and the input
# intercept +10 dBm
test intercept-1 {known intercept} {
    lassign [twotone::levels [twotone::products $times $values $f1 $f2 10e-9 60e-9] 50.0] fund im3
    list [near $fund -10.0 1e-4] [near $im3 -70.0 1e-4] [near [twotone::intercept -20.0 $fund $im3] 10.0 1e-4]
} {1 1 1}

test intercept-2 {the stronger product sets the level} {
    lassign [signal $tone $product [expr {2 * $product}]] times2 values2
    lassign [twotone::levels [twotone::products $times2 $values2 $f1 $f2 10e-9 60e-9] 50.0] fund im3
    near $im3 [expr {-70.0 + 20 * log10(2)}] 1e-4
} 1

test intercept-3 {products above the tones and garbled levels fail} {
    list [catch {twotone::intercept -20 -10 -5}] [catch {twotone::intercept -20 abc -70}] \
        [catch {twotone::levels {tone_low 0.1 tone_high 0.1 im3_low 1e-4} 50.0}]
} {1 1 1}

# ------------------------------------------------------------------
# Slopes
# ------------------------------------------------------------------

test slopes-1 {a cubic product passes the 1 and 3 dB steps} {
    set slopes [twotone::slopes {{-25 -15 -55} {-26 -16 -58} {-28 -18 -64}}]
    list [llength $slopes] [near [lindex $slopes 1] 3.0] [near [lindex $slopes 3] 3.0]
} {4 1 1}

test slopes-2 {a product that falls 2 dB/dB fails} {
    list [catch {twotone::slopes {{-25 -15 -55} {-26 -16 -57} {-28 -18 -61}}} message] \
        [string match *slopes* $message]
} {1 1}

test slopes-3 {a compressed tone fails} {
    catch {twotone::slopes {{-25 -15.5 -55} {-26 -16 -58}}}
} 1

test slopes-4 {steps out of order, garbled or missing fail} {
    list [catch {twotone::slopes {{-25 -15 -55} {-24 -14 -52}}}] \
        [catch {twotone::slopes {{-25 -15 -55} {-26 -16}}}] \
        [catch {twotone::slopes {{-25 -15 -55}}}]
} {1 1 1}

# ------------------------------------------------------------------
# Gate swing
# ------------------------------------------------------------------

# Two tones of -25 dBm each from 50 ohm are 35.6 mV open circuit each
set tone_amplitude [twotone::source_amplitude -25.0 50.0]

test swing-1 {a gate of unit gain swings twice the tone amplitude} {
    lassign [twotone::gate_swing -25.0 {g1a {1.0 1.0}}] gate swing
    list $gate [near $swing [expr {2.0 * $tone_amplitude}]] [near $swing 0.0711312 1e-5]
} {g1a 1 1}

test swing-2 {twice the gain gives twice the swing, and the gains at the two tones add} {
    lassign [twotone::gate_swing -25.0 {g1a {0.52 0.52}}] -> single
    lassign [twotone::gate_swing -25.0 {g1a {1.04 1.04}}] -> double
    lassign [twotone::gate_swing -25.0 {g1a {0.50 0.54}}] -> mixed
    list [near $double [expr {2.0 * $single}]] [near $mixed $single]
} {1 1}

test swing-3 {the widest gate is found whichever comes first} {
    list [lindex [twotone::gate_swing -25.0 {g1a {0.52 0.52} g2a {2.49 2.49}}] 0] \
        [lindex [twotone::gate_swing -25.0 {g2a {2.49 2.49} g1a {0.52 0.52}}] 0]
} {g2a g2a}

test swing-4 {a missing tone, a negative or garbled gain and no gate fail} {
    list [catch {twotone::gate_swing -25.0 {g1a {0.52}}}] [catch {twotone::gate_swing -25.0 {g1a {0.52 -0.5}}}] \
        [catch {twotone::gate_swing -25.0 {g1a {0.52 x}}}] [catch {twotone::gate_swing -25.0 {}}] \
        [catch {twotone::gate_swing abc {g1a {0.52 0.52}}}]
} {1 1 1 1 1}

# ------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------

# 12 dB of gain that falls 0.25 dB for each dB of input over -20 dBm,
# so 1 dB down at -16 dBm in and -5 dBm out
proc compressed {input} {
    return [expr {$input + 12.0 - 0.25 * max(0.0, $input + 20.0)}]
}
set tones [lmap input {-40.0 -19.0 -15.0} {list $input [compressed $input]}]

test compression-1 {a known compression point is found} {
    lassign [twotone::compression $tones] input output
    list [near $input -16.0] [near $output -5.0]
} {1 1}

test compression-2 {levels raised by a factor of 2 in amplitude move the point by 6.02 dB} {
    set shift [expr {20.0 * log10(2.0)}]
    lassign [twotone::compression [lmap run $tones {lmap value $run {expr {$value + $shift}}}]] input output
    list [near $input [expr {-16.0 + $shift}]] [near $output [expr {-5.0 + $shift}]]
} {1 1}

test compression-3 {runs in either order give one point} {
    list [twotone::compression $tones] [twotone::compression [lreverse $tones]]
} [list [twotone::compression $tones] [twotone::compression $tones]]

test compression-4 {a point between the linear run and the first step is interpolated from zero} {
    lassign [twotone::compression [list {-40.0 -28.0} [list -12.0 [compressed -12.0]]]] input
    near $input [expr {-40.0 + 28.0 / 2.0}]
} 1

test compression-5 {one run, a repeated level, a garbled run and too little compression fail} {
    list [catch {twotone::compression {{-40.0 -28.0}}}] \
        [catch {twotone::compression [list {-40.0 -28.0} {-40.0 -28.0} [list -15.0 [compressed -15.0]]]}] \
        [catch {twotone::compression [list {-40.0 -28.0} {-19.0}]}] \
        [catch {twotone::compression [list {-40.0 -28.0} {-19.0 nan}]}] \
        [catch {twotone::compression [lrange $tones 0 1]} message] [string match "*short of 1 dB" $message]
} {1 1 1 1 1 1}

cleanupTests
