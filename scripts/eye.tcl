# ------------------------------------------------------------------
# eye.tcl   PRBS pattern, its source and the eye of a sampled waveform
# ------------------------------------------------------------------
# The eye is judged against the bits that were sent. For each whole-bit
# delay and each sampling phase inside a bit, the samples of the sent
# ones and zeros give the level (mean of the ones less mean of the
# zeros) and the opening (least one less greatest zero). The delay and
# phase with the widest opening are kept. The zero-crossing spread is
# the peak-to-peak spread, folded onto one bit, of the times at which
# the waveform crosses the mid-level between the two means.

source [file join [file dirname [info script]] rf.tcl]

namespace eval eye {
    # Phases tried in one bit, and whole-bit delays tried
    variable phases 64
    variable delays 8

    # The eye bench: 10 Gb/s, edges of 30 ps from 0 to 100 percent (18 ps
    # from 20 to 80 percent), 1 ns idle after the operating point, and the
    # second of three pattern periods judged
    variable period 100e-12
    variable edge   30e-12
    variable lead   1e-9
}

# Start of the judged pattern period of the eye bench
proc eye::judged {} {
    variable period
    variable lead
    return [expr {$lead + 127 * $period}]
}

# ------------------------------------------------------------------
# Pattern and source
# ------------------------------------------------------------------

# One period of PRBS7, polynomial x^7 + x^6 + 1, from the register all
# ones: 127 bits, 64 ones, longest runs seven ones and six zeros
proc eye::prbs7 {} {
    set register 0x7f
    set bits {}
    for {set i 0} {$i < 127} {incr i} {
        set bit [expr {(($register >> 6) ^ ($register >> 5)) & 1}]
        set register [expr {(($register << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# PWL points of an NRZ source: the idle level before start (low unless
# given), then one bit a period with straight edges of the given 0 to
# 100 percent time, centred on the bit boundaries. Returns the text of
# the pwl( ) list.
proc eye::pwl {bits period edge low high start {idle ""}} {
    if {$idle eq ""} {
        set idle $low
    }
    foreach {value what} [list $period period $edge edge $low low $high high $start start $idle idle] {
        if {![string is double -strict $value]} {
            error "$what '$value' is not a number"
        }
    }
    if {$period <= 0 || $edge <= 0 || $edge >= $period} {
        error "edge $edge must lie between 0 and the period $period"
    }
    if {$start < $edge / 2.0} {
        error "start $start leaves no room for the first half edge"
    }
    set points [list 0 $idle]
    set level $idle
    set index 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "bit '$bit' is neither 0 nor 1"
        }
        set next [expr {$bit ? $high : $low}]
        if {$next != $level} {
            set boundary [expr {$start + $index * $period}]
            lappend points [expr {$boundary - $edge / 2.0}] $level \
                [expr {$boundary + $edge / 2.0}] $next
            set level $next
        }
        incr index
    }
    set formatted {}
    foreach {time value} $points {
        lappend formatted [format %.6g $time] [format %.6g $value]
    }
    return [join $formatted " "]
}

# ------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------

# times and values of one vector of a transient raw file
proc eye::waveform {path vector} {
    if {![file exists $path]} {
        error "no waveform: $path is missing"
    }
    set columns [ngspice::read_raw $path]
    foreach name [list time $vector] {
        if {![dict exists $columns $name]} {
            error "$path holds no $name"
        }
    }
    return [list [dict get $columns time] [dict get $columns $vector]]
}

# Values at the times first + i * step, i = 0 .. count-1, by linear
# interpolation; every time must lie inside the waveform
proc eye::resample {times values first step count} {
    set last [expr {$first + ($count - 1) * $step}]
    if {$first < [lindex $times 0] || $last > [lindex $times end]} {
        error [format "waveform spans %.4g to %.4g s, the eye needs %.4g to %.4g s" \
            [lindex $times 0] [lindex $times end] $first $last]
    }
    set samples {}
    set j 0
    set n [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$first + $i * $step}]
        while {$j < $n - 2 && [lindex $times [expr {$j + 1}]] < $t} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times [expr {$j + 1}]]
        set v0 [lindex $values $j]
        set v1 [lindex $values [expr {$j + 1}]]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# ------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------

# Bit k was sent from start + k * period. Returns a dict: level and
# opening in the waveform's unit, fraction (opening over level), spread
# (peak-to-peak zero-crossing spread, s), delay (whole bits), phase (s
# into the bit), polarity (1, or -1 for an inverted waveform), threshold
# and crossings (count).
proc eye::measure {times values period start bits} {
    variable phases
    variable delays
    rf::curve $times $values
    foreach {value what} [list $period period $start start] {
        if {![string is double -strict $value]} {
            error "$what '$value' is not a number"
        }
    }
    if {$period <= 0} {
        error "period $period is not positive"
    }
    set ones 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "bit '$bit' is neither 0 nor 1"
        }
        incr ones $bit
    }
    set count [llength $bits]
    if {$ones == 0 || $ones == $count} {
        error "the bits hold no ones or no zeros"
    }

    # Samples on a grid of phases per bit, over the bits and the delays
    set step [expr {double($period) / $phases}]
    set grid [resample $times $values $start $step [expr {($count + $delays) * $phases}]]

    # The polarity is that of the delay and phase with the largest level
    set candidates {}
    set largest 0.0
    set polarity 1
    for {set delay 0} {$delay < $delays} {incr delay} {
        for {set phase 0} {$phase < $phases} {incr phase} {
            set high {}
            set low {}
            set index [expr {$delay * $phases + $phase}]
            foreach bit $bits {
                if {$bit} {
                    lappend high [lindex $grid $index]
                } else {
                    lappend low [lindex $grid $index]
                }
                incr index $phases
            }
            set mean_high [expr {[tcl::mathop::+ {*}$high] / [llength $high]}]
            set mean_low [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]
            set level [expr {$mean_high - $mean_low}]
            if {abs($level) > $largest} {
                set largest [expr {abs($level)}]
                set polarity [expr {$level < 0 ? -1 : 1}]
            }
            lappend candidates [list $delay $phase $mean_high $mean_low \
                [tcl::mathfunc::min {*}$high] [tcl::mathfunc::max {*}$high] \
                [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$low]]
        }
    }
    if {$largest == 0.0} {
        error "the waveform does not follow the bits"
    }

    # Widest opening at that polarity
    set best ""
    foreach candidate $candidates {
        lassign $candidate delay phase mean_high mean_low min_high max_high min_low max_low
        if {$polarity > 0} {
            set opening [expr {$min_high - $max_low}]
        } else {
            set opening [expr {$min_low - $max_high}]
        }
        if {$best eq "" || $opening > [lindex $best 0]} {
            set best [list $opening $delay $phase $mean_high $mean_low]
        }
    }
    lassign $best opening delay phase mean_high mean_low
    set level [expr {$polarity * ($mean_high - $mean_low)}]
    set threshold [expr {($mean_high + $mean_low) / 2.0}]
    set sample_time [expr {$start + $delay * $period + $phase * $step}]

    # Crossings of the threshold over the measured bits, folded onto one
    # bit that starts at the sampling phase, so that the crossings gather
    # near half a bit, away from the fold
    set first [expr {$start + $delay * $period}]
    set last [expr {$first + $count * $period}]
    set folded {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $first && $previous_t < $last} {
            set a [expr {$previous_v - $threshold}]
            set b [expr {$v - $threshold}]
            if {($a < 0 && $b >= 0) || ($a >= 0 && $b < 0)} {
                set crossing [expr {$previous_t + ($t - $previous_t) * $a / ($a - $b)}]
                if {$crossing >= $first && $crossing < $last} {
                    set offset [expr {($crossing - $sample_time) / $period}]
                    lappend folded [expr {$offset - floor($offset)}]
                }
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {![llength $folded]} {
        error "the waveform never crosses its mid-level $threshold"
    }
    set spread [expr {([tcl::mathfunc::max {*}$folded] - [tcl::mathfunc::min {*}$folded]) * $period}]

    return [dict create level $level opening $opening \
        fraction [expr {$opening / $level}] spread $spread \
        delay $delay phase [expr {$phase * $step}] polarity $polarity \
        threshold $threshold crossings [llength $folded]]
}
