# ------------------------------------------------------------------
# eye.test   PRBS pattern, source and eye measurement
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts eye.tcl]

proc case {name} {
    file join [file dirname [file dirname [file normalize [info script]]]] tests cases $name
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Longest run of a bit value in a list
proc longest {bits value} {
    set best 0
    set run 0
    foreach bit $bits {
        set run [expr {$bit == $value ? $run + 1 : 0}]
        set best [expr {max($best, $run)}]
    }
    return $best
}

# Response of a single pole of time constant tau to ideal NRZ steps
# between 0 and 1, the bits sent from time 0 after a settled zero,
# sampled every dt to the end of the last bit. Returns {times values}.
proc single_pole {bits period tau dt} {
    set times {}
    set values {}
    set state 0.0
    set count [expr {int(round([llength $bits] * $period / $dt))}]
    set bit_index -1
    set bit_start 0.0
    set bit_state 0.0
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        set index [expr {min(int(floor($t / $period + 1e-9)), [llength $bits] - 1)}]
        while {$bit_index < $index} {
            # state at the start of the next bit
            if {$bit_index >= 0} {
                set target [lindex $bits $bit_index]
                set bit_state [expr {$target + ($bit_state - $target) * exp(-$period / $tau)}]
            }
            incr bit_index
            set bit_start [expr {$bit_index * $period}]
        }
        set target [lindex $bits $bit_index]
        lappend times $t
        lappend values [expr {$target + ($bit_state - $target) * exp(-($t - $bit_start) / $tau)}]
    }
    return [list $times $values]
}

# Straight edges from each bit boundary, rises and falls of their own
# lengths, between 0 and 1; sampled like single_pole
proc edges {bits period rise fall dt} {
    set times {}
    set values {}
    set count [expr {int(round([llength $bits] * $period / $dt))}]
    set previous 0
    set level 0.0
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        set index [expr {min(int(floor($t / $period + 1e-9)), [llength $bits] - 1)}]
        set bit [lindex $bits $index]
        set before [expr {$index > 0 ? [lindex $bits [expr {$index - 1}]] : 0}]
        set into [expr {$t - $index * $period}]
        if {$bit == $before} {
            set value $bit
        } elseif {$bit} {
            set value [expr {min(1.0, $into / $rise)}]
        } else {
            set value [expr {max(0.0, 1.0 - $into / $fall)}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

set pattern [eye::prbs7]
set twice [concat $pattern $pattern $pattern]
set period 100e-12

# Second period of three, so that the history before it is the pattern's
lassign [single_pole $twice $period 50e-12 0.5e-12] slow_t slow_v
lassign [single_pole $twice $period 10e-12 0.5e-12] fast_t fast_v
set second [expr {127 * $period}]

# ------------------------------------------------------------------
# Pattern and source
# ------------------------------------------------------------------

test prbs-1 {PRBS7 period: 127 bits, 64 ones, runs of seven ones and six zeros} {
    list [llength $pattern] [tcl::mathop::+ {*}$pattern] [longest $pattern 1] [longest $pattern 0]
} {127 64 7 6}

test pwl-1 {edges centred on bit boundaries, none where a bit repeats} {
    eye::pwl {1 1 0} 100e-12 20e-12 -0.5 0.5 1e-9
} {0 -0.5 9.9e-10 -0.5 1.01e-09 0.5 1.19e-09 0.5 1.21e-09 -0.5}

test pwl-2 {an idle level ahead of the first bit} {
    eye::pwl {1 0} 100e-12 20e-12 -0.5 0.5 1e-9 0
} {0 0 9.9e-10 0 1.01e-09 0.5 1.09e-09 0.5 1.11e-09 -0.5}

test pwl-3 {bad period, edge, start or bit fail} {
    list [catch {eye::pwl {1 0} 0 20e-12 0 1 1e-9}] \
        [catch {eye::pwl {1 0} 100e-12 100e-12 0 1 1e-9}] \
        [catch {eye::pwl {1 0} 100e-12 20e-12 0 1 5e-12}] \
        [catch {eye::pwl {1 2} 100e-12 20e-12 0 1 1e-9}] \
        [catch {eye::pwl {1 0} x 20e-12 0 1 1e-9}]
} {1 1 1 1 1}

# ------------------------------------------------------------------
# Eye of a single pole, tau = half a bit
# ------------------------------------------------------------------
# The widest opening is at the end of a bit: an isolated one after six
# settled zeros reaches 1 - exp(-2), an isolated zero after ones falls
# to exp(-2), so the opening is 1 - 2 exp(-2) = 0.72933. A rising
# crossing of 0.5 comes tau ln 2 = 34.66 ps after the edge from a
# settled zero, and tau ln(2 (1 - exp(-2))) = 27.39 ps after it from an
# isolated zero, a spread of 7.27 ps; falling edges mirror them.

test single-1 {opening and spread against the closed form} {
    set eye [eye::measure $slow_t $slow_v $period $second $pattern]
    list [near [dict get $eye opening] [expr {1 - 2 * exp(-2)}] 2e-3] \
        [near [dict get $eye spread] 7.27e-12 0.3e-12] \
        [dict get $eye polarity] \
        [near [dict get $eye threshold] 0.5 2e-3]
} {1 1 1 1}

test single-2 {sampled at the end of each bit, the fraction is opening over level} {
    set eye [eye::measure $slow_t $slow_v $period $second $pattern]
    set sampled [expr {[dict get $eye delay] * $period + [dict get $eye phase]}]
    list [expr {abs($sampled - $period) < 1e-15 || abs($sampled) < 1e-15 \
            || abs($sampled - $period) <= $period / 64.0}] \
        [near [dict get $eye fraction] [expr {[dict get $eye opening] / [dict get $eye level]}] 1e-12] \
        [expr {[dict get $eye level] > 0.8 && [dict get $eye level] < 1.0}]
} {1 1 1}

test single-3 {a fast pole leaves the eye almost fully open and the crossings together} {
    set eye [eye::measure $fast_t $fast_v $period $second $pattern]
    list [expr {[dict get $eye fraction] > 0.999}] [expr {[dict get $eye spread] < 0.2e-12}]
} {1 1}

# ------------------------------------------------------------------
# Swapped edges and factors of 2
# ------------------------------------------------------------------

test swapped-1 {an inverted waveform gives the same eye, polarity -1} {
    set inverted {}
    foreach v $slow_v {
        lappend inverted [expr {1.0 - $v}]
    }
    set a [eye::measure $slow_t $slow_v $period $second $pattern]
    set b [eye::measure $slow_t $inverted $period $second $pattern]
    list [dict get $b polarity] \
        [near [dict get $a opening] [dict get $b opening] 1e-9] \
        [near [dict get $a fraction] [dict get $b fraction] 1e-9] \
        [near [dict get $a spread] [dict get $b spread] 1e-15]
} {-1 1 1 1}

test swapped-2 {slow rises and fast falls, or the reverse, spread the crossings by the same 15 ps} {
    set result {}
    foreach {rise fall} {40e-12 10e-12 10e-12 40e-12} {
        lassign [edges $twice $period $rise $fall 0.5e-12] t v
        set eye [eye::measure $t $v $period $second $pattern]
        lappend result [near [dict get $eye spread] 15e-12 0.1e-12] \
            [near [dict get $eye opening] 1.0 1e-9]
    }
    set result
} {1 1 1 1}

test factor-1 {twice the amplitude doubles level and opening, not fraction or spread} {
    set doubled {}
    foreach v $slow_v {
        lappend doubled [expr {2.0 * $v}]
    }
    set a [eye::measure $slow_t $slow_v $period $second $pattern]
    set b [eye::measure $slow_t $doubled $period $second $pattern]
    list [near [dict get $b level] [expr {2 * [dict get $a level]}] 1e-9] \
        [near [dict get $b opening] [expr {2 * [dict get $a opening]}] 1e-9] \
        [near [dict get $b fraction] [dict get $a fraction] 1e-9] \
        [near [dict get $b spread] [dict get $a spread] 1e-15]
} {1 1 1 1}

test factor-2 {twice the bit and the time constant doubles the spread, not the eye} {
    lassign [single_pole $twice [expr {2 * $period}] 100e-12 1e-12] t v
    set a [eye::measure $slow_t $slow_v $period $second $pattern]
    set b [eye::measure $t $v [expr {2 * $period}] [expr {2 * $second}] $pattern]
    list [near [dict get $b spread] [expr {2 * [dict get $a spread]}] 0.2e-12] \
        [near [dict get $b opening] [dict get $a opening] 1e-3]
} {1 1}

# ------------------------------------------------------------------
# Missing, short or garbled waveforms
# ------------------------------------------------------------------

test bad-1 {a waveform that ends before the pattern and the delays fails} {
    catch {eye::measure $slow_t $slow_v $period [expr {2 * $second}] $pattern} message
    string match "waveform spans*" $message
} 1

test bad-2 {mismatched, short, unordered or garbled waveforms fail} {
    list [catch {eye::measure {0 1e-9} {0} $period 0 {1 0}}] \
        [catch {eye::measure {0} {0} $period 0 {1 0}}] \
        [catch {eye::measure {0 2e-9 1e-9} {0 1 0} $period 0 {1 0}}] \
        [catch {eye::measure {0 1e-9 2e-9} {0 x 0} $period 0 {1 0}}] \
        [catch {eye::measure {0 1e-9 2e-9} {0 nan 0} $period 0 {1 0}}]
} {1 1 1 1 1}

test bad-3 {bits with no zeros, bad bits, or a flat waveform fail} {
    list [catch {eye::measure $slow_t $slow_v $period $second {1 1 1}}] \
        [catch {eye::measure $slow_t $slow_v $period $second {1 0 2}}] \
        [catch {eye::measure {0 1e-6} {0.3 0.3} $period 0 $pattern}]
} {1 1 1}

test bad-4 {a missing file, a garbled one, or one without the vector fails} {
    list [catch {eye::waveform [case nothing_here.ascii] v(rf_out)}] \
        [catch {eye::waveform [case eye_garbled.ascii] v(rf_out)}] \
        [catch {eye::waveform [case eye_small.ascii] v(nowhere)}] \
        [eye::waveform [case eye_small.ascii] v(rf_out)]
} {1 1 1 {{0.0 1e-10 2e-10} {0.0 0.1 -0.1}}}

cleanupTests
