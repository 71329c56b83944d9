# ------------------------------------------------------------------
# rf.tcl   RF measurements on sampled curves
# ------------------------------------------------------------------

namespace eval rf {}

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

proc rf::finite {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc rf::curve {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "curve has [llength $xs] abscissae and [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "curve has fewer than two points"
    }
    set previous ""
    foreach x $xs y $ys {
        finite $x abscissa
        finite $y value
        if {$previous ne "" && $x <= $previous} {
            error "abscissae do not rise at $x"
        }
        set previous $x
    }
}

# Points of a curve that lie in [low, high], with a relative tolerance
# so that grid points on the band edges count
proc rf::band {xs ys low high} {
    curve $xs $ys
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    set kept {}
    foreach x $xs y $ys {
        if {$x >= $low - $slack && $x <= $high + $slack} {
            lappend kept $x $y
        }
    }
    if {![llength $kept]} {
        error "no point between $low and $high"
    }
    return $kept
}

# ------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------

proc rf::db20 {magnitude} {
    finite $magnitude magnitude
    if {$magnitude <= 0} {
        error "dB of a magnitude of $magnitude"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc rf::db10 {power} {
    finite $power "power ratio"
    if {$power <= 0} {
        error "dB of a power ratio of $power"
    }
    return [expr {10.0 * log10($power)}]
}

proc rf::from_db10 {db} {
    return [expr {pow(10.0, [finite $db dB] / 10.0)}]
}

proc rf::from_db20 {db} {
    return [expr {pow(10.0, [finite $db dB] / 20.0)}]
}

# ------------------------------------------------------------------
# Complex numbers as {re im}
# ------------------------------------------------------------------

proc rf::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rf::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc rf::cabs {a} {
    if {[llength $a] != 2} {
        error "'$a' is not a complex number"
    }
    lassign $a re im
    finite $re "real part"
    finite $im "imaginary part"
    return [expr {hypot($re, $im)}]
}

proc rf::db_complex {values} {
    set result {}
    foreach value $values {
        lappend result [db20 [cabs $value]]
    }
    return $result
}

# ------------------------------------------------------------------
# Curve measurements
# ------------------------------------------------------------------

# Peak to peak of the values in a band
proc rf::ripple {xs ys low high} {
    set values {}
    foreach {x y} [band $xs $ys $low $high] {
        lappend values $y
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Largest value in a band and where it lies: {value x}
proc rf::maximum {xs ys low high} {
    set best ""
    foreach {x y} [band $xs $ys $low $high] {
        if {$best eq "" || $y > $best} {
            set best $y
            set where $x
        }
    }
    return [list $best $where]
}

proc rf::minimum {xs ys low high} {
    set best ""
    foreach {x y} [band $xs $ys $low $high] {
        if {$best eq "" || $y < $best} {
            set best $y
            set where $x
        }
    }
    return [list $best $where]
}

# Linear interpolation; a point outside the curve is an error
proc rf::at {xs ys x} {
    curve $xs $ys
    finite $x abscissa
    set count [llength $xs]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9 * max(abs($first), abs($last))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$x lies outside $first to $last"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1 || $i == $count - 1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# ------------------------------------------------------------------
# Phase, group delay and low corner
# ------------------------------------------------------------------

# Phase of each complex value in radians, with the 2 pi steps removed
proc rf::unwrap {values} {
    set pi [expr {acos(-1.0)}]
    set result {}
    set turns 0.0
    set previous ""
    foreach value $values {
        cabs $value
        lassign $value re im
        set phase [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            set step [expr {$phase - $previous}]
            set turns [expr {$turns - 2.0 * $pi * round($step / (2.0 * $pi))}]
        }
        set previous $phase
        lappend result [expr {$phase + $turns}]
    }
    return $result
}

# Group delay -d(phase)/d(omega) by central differences at the points
# in [low, high], as a flat list of frequency and delay. Each point
# needs a neighbour on both sides, so a band edge may not be the first
# or last point of the curve.
proc rf::group_delay {freqs values low high} {
    if {[llength $values] != [llength $freqs]} {
        error "curve has [llength $freqs] frequencies and [llength $values] values"
    }
    set phases [unwrap $values]
    curve $freqs $phases
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    set pi [expr {acos(-1.0)}]
    set result {}
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set frequency [lindex $freqs $i]
        if {$frequency < $low - $slack || $frequency > $high + $slack} {
            continue
        }
        if {$i == 0 || $i == $last} {
            error "group delay at $frequency Hz needs a point on each side"
        }
        set below [expr {$i - 1}]
        set above [expr {$i + 1}]
        set span [expr {2.0 * $pi * ([lindex $freqs $above] - [lindex $freqs $below])}]
        lappend result $frequency \
            [expr {-([lindex $phases $above] - [lindex $phases $below]) / $span}]
    }
    if {![llength $result]} {
        error "no point between $low and $high"
    }
    return $result
}

# Highest frequency below the band where the gain has fallen 3 dB under
# the reference, interpolated between grid points. The curve must start
# below the corner, or there is no corner to give.
proc rf::low_corner {freqs gains reference band} {
    curve $freqs $gains
    finite $reference reference
    set level [expr {$reference - 3.0}]
    set corner ""
    set last [expr {[llength $freqs] - 1}]
    for {set i $last} {$i > 0} {incr i -1} {
        set f1 [lindex $freqs $i]
        if {$f1 > $band} {
            continue
        }
        set g1 [lindex $gains $i]
        set f0 [lindex $freqs [expr {$i - 1}]]
        set g0 [lindex $gains [expr {$i - 1}]]
        if {$g1 <= $level} {
            error "the gain at $f1 Hz is already 3 dB under the reference"
        }
        if {$g0 <= $level} {
            set corner [expr {$f0 + ($f1 - $f0) * ($level - $g0) / ($g1 - $g0)}]
            break
        }
    }
    if {$corner eq ""} {
        error "the gain stays within 3 dB of the reference down to [lindex $freqs 0] Hz"
    }
    return $corner
}

# ------------------------------------------------------------------
# Two-port stability
# ------------------------------------------------------------------

# Rollett K and |Delta| at one frequency: {K delta}
proc rf::rollett {s11 s21 s12 s22} {
    set delta [cabs [csub [cmul $s11 $s22] [cmul $s12 $s21]]]
    set product [cabs [cmul $s12 $s21]]
    if {$product == 0} {
        error "S12 S21 is zero, so K is unbounded"
    }
    set k [expr {(1.0 - pow([cabs $s11], 2) - pow([cabs $s22], 2) + $delta * $delta)
        / (2.0 * $product)}]
    return [list $k $delta]
}

# Least K and largest |Delta| over a band: {k_min delta_max}
proc rf::stability {freqs s11 s21 s12 s22 low high} {
    set count [llength $freqs]
    foreach list [list $s11 $s21 $s12 $s22] {
        if {[llength $list] != $count} {
            error "S-parameter lists differ in length from the frequencies"
        }
    }
    set ks {}
    set deltas {}
    foreach a $s11 b $s21 c $s12 d $s22 {
        lassign [rollett $a $b $c $d] k delta
        lappend ks $k
        lappend deltas $delta
    }
    return [list [lindex [minimum $freqs $ks $low $high] 0] \
        [lindex [maximum $freqs $deltas $low $high] 0]]
}

# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

# Mean of NF in dB over the points of a band; the points must be
# evenly spaced
proc rf::nf_mean_db {freqs factors low high} {
    set kept [band $freqs $factors $low $high]
    set xs {}
    set total 0.0
    foreach {x factor} $kept {
        lappend xs $x
        set total [expr {$total + [db10 $factor]}]
    }
    if {[llength $xs] > 2} {
        set step [expr {[lindex $xs 1] - [lindex $xs 0]}]
        foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
            if {abs(($x1 - $x0) - $step) > 1e-6 * $step} {
                error "noise points are not evenly spaced near $x0"
            }
        }
    }
    return [expr {$total / [llength $xs]}]
}

# Noise factor from output noise densities (V/rtHz) of the whole circuit
# and of the source alone
proc rf::noise_factor {total source} {
    finite $total "output noise"
    finite $source "source noise"
    if {$source <= 0} {
        error "source noise of $source"
    }
    return [expr {pow($total / $source, 2)}]
}

# ------------------------------------------------------------------
# Transient tone
# ------------------------------------------------------------------

# Amplitude of the component at one frequency over [start, stop], by
# trapezoidal integration over unevenly spaced points. The window should
# hold a whole number of periods.
proc rf::tone_amplitude {times values frequency start stop} {
    finite $frequency frequency
    lassign [window $times $values $start $stop] xs ys
    if {[llength $xs] < 8} {
        error "tone window holds only [llength $xs] points"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    foreach t0 [lrange $xs 0 end-1] t1 [lrange $xs 1 end] \
            v0 [lrange $ys 0 end-1] v1 [lrange $ys 1 end] {
        set h [expr {$t1 - $t0}]
        set in_phase [expr {$in_phase + 0.5 * $h * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set quadrature [expr {$quadrature + 0.5 * $h * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
    }
    set length [expr {[lindex $xs end] - [lindex $xs 0]}]
    return [expr {2.0 / $length * hypot($in_phase, $quadrature)}]
}

# Device totals among the onoise_ vectors of a .noise run. A name that
# extends another by '_' is one of its parts (thermal, flicker, ...).
proc rf::noise_devices {names} {
    set sources {}
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            lappend sources $name
        }
    }
    set sources [lsort -unique $sources]
    set devices {}
    foreach name $sources {
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > [string length onoise]} {
            if {[lsearch -exact -sorted $sources [string range $name 0 [expr {$cut - 1}]]] >= 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices [string range $name [string length onoise_] end]
        }
    }
    return $devices
}

# Samples inside [start, stop] with both ends interpolated. A window may
# pass the waveform's ends by a relative 1e-9, for rounding in the times.
proc rf::window {times values start stop} {
    curve $times $values
    if {$stop <= $start} {
        error "window $start to $stop is empty"
    }
    set slack [expr {1e-9 * abs($stop)}]
    if {$start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack} {
        error "window $start to $stop lies outside the waveform"
    }
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]
    set xs [list $start]
    set ys [list [at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend xs $t
            lappend ys $v
        }
    }
    lappend xs $stop
    lappend ys [at $times $values $stop]
    return [list $xs $ys]
}

# Time average over [start, stop], trapezoidal
proc rf::average {times values start stop} {
    lassign [window $times $values $start $stop] xs ys
    set area 0.0
    foreach t0 [lrange $xs 0 end-1] t1 [lrange $xs 1 end] \
            v0 [lrange $ys 0 end-1] v1 [lrange $ys 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / ([lindex $xs end] - [lindex $xs 0])}]
}

# ------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------

# Phase by which phasor b lags phasor a, in degrees within (-180, 180]
proc rf::phase_lag {a b} {
    if {[cabs $a] == 0 || [cabs $b] == 0} {
        error "phase of a zero phasor"
    }
    lassign $a ar ai
    lassign $b br bi
    set real [expr {$ar * $br + $ai * $bi}]
    set imaginary [expr {$ai * $br - $ar * $bi}]
    set degrees [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
    if {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}
