# ------------------------------------------------------------------
# rf.test   RF measurements against known answers
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts rf.tcl]

proc case {name} {
    file join [file dirname [file dirname [file normalize [info script]]]] tests cases $name
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

set freqs  {0.1e9 0.5e9 1e9 4e9 8e9 10e9}
set values {3.0   11.0  12.5 12.0 10.0 -4.0}

# ------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------

test db-1 {20 log of a voltage ratio} {
    list [rf::db20 10.0] [near [rf::db20 2.0] 6.0206 1e-4] [near [rf::db20 0.5] -6.0206 1e-4]
} {20.0 1 1}

test db-2 {10 log of a power ratio, not 20 log} {
    list [rf::db10 100.0] [near [rf::db10 2.0] 3.0103 1e-4]
} {20.0 1}

test db-3 {round trip} {
    list [near [rf::from_db20 [rf::db20 3.7]] 3.7] [near [rf::from_db10 [rf::db10 3.7]] 3.7]
} {1 1}

test db-4 {zero, negative and garbled input fail} {
    list [catch {rf::db20 0}] [catch {rf::db10 -1}] [catch {rf::db20 abc}] [catch {rf::db20 nan}]
} {1 1 1 1}

# ------------------------------------------------------------------
# Ripple, maximum, interpolation
# ------------------------------------------------------------------

test ripple-1 {peak to peak inside the band only} {
    rf::ripple $freqs $values 0.5e9 8e9
} 2.5

test ripple-2 {band edges on grid points count} {
    rf::ripple $freqs $values 1e9 4e9
} 0.5

test ripple-3 {empty band, short or garbled curve fail} {
    list [catch {rf::ripple $freqs $values 2e9 3e9}] \
        [catch {rf::ripple {1e9} {2.0} 0 2e9}] \
        [catch {rf::ripple {1e9 2e9} {2.0 x} 0 2e9}] \
        [catch {rf::ripple {1e9 2e9} {2.0} 0 2e9}]
} {1 1 1 1}

test maximum-1 {largest value with its frequency} {
    rf::maximum $freqs $values 0.5e9 8e9
} {12.5 1e9}

test maximum-2 {unequal peaks in both orders} {
    list [rf::maximum {1 2 3} {-9.0 -7.0 -8.0} 1 3] [rf::maximum {1 2 3} {-8.0 -7.0 -9.0} 1 3] \
        [rf::maximum {1 2 3} {-7.0 -8.0 -9.0} 1 3] [rf::maximum {1 2 3} {-9.0 -8.0 -7.0} 1 3]
} {{-7.0 2} {-7.0 2} {-7.0 1} {-7.0 3}}

test maximum-3 {a value outside the band is ignored} {
    rf::maximum $freqs $values 4e9 10e9
} {12.0 4e9}

test at-1 {interpolates between points} {
    list [rf::at $freqs $values 2.5e9] [rf::at $freqs $values 4e9] [rf::at $freqs $values 9e9]
} {12.25 12.0 3.0}

test at-2 {outside the curve fails} {
    list [catch {rf::at $freqs $values 20e9}] [catch {rf::at $freqs $values 0}]
} {1 1}

test at-3 {falling abscissae fail} {
    catch {rf::at {1 3 2} {1.0 2.0 3.0} 1.5}
} 1

# ------------------------------------------------------------------
# Rollett K and Delta
# ------------------------------------------------------------------

# S11 = S22 = 0.5, S21 = 2, S12 = 0.1j: Delta = 0.25 - 0.2j, |Delta| = 0.32016,
# K = (1 - 0.25 - 0.25 + 0.1025) / (2 * 0.2) = 1.50625
test rollett-1 {known two-port} {
    lassign [rf::rollett {0.5 0} {2 0} {0 0.1} {0.5 0}] k delta
    list [near $k 1.50625] [near $delta 0.320156 1e-5]
} {1 1}

# Real S12 S21 = 0.2 cancels most of S11 S22 = 0.25: Delta = 0.05 and
# K = (0.5 + 0.0025) / 0.4 = 1.25625; an added product would give 0.45 and 1.75625
test rollett-2 {sign of the S12 S21 term} {
    lassign [rf::rollett {0.5 0} {2 0} {0.1 0} {0.5 0}] k delta
    list [near $k 1.25625] [near $delta 0.05]
} {1 1}

test rollett-3 {unilateral two-port has no finite K} {
    catch {rf::rollett {0.5 0} {2 0} {0 0} {0.5 0}}
} 1

test rollett-4 {garbled complex value fails} {
    list [catch {rf::rollett {0.5} {2 0} {0 0.1} {0.5 0}}] [catch {rf::rollett {0.5 x} {2 0} {0 0.1} {0.5 0}}]
} {1 1}

test stability-1 {least K and largest Delta in both orders} {
    set good [list {0.1 0} {2 0} {0 0.01} {0.1 0}]
    set poor [list {0.9 0} {2 0} {0 0.1} {0.9 0}]
    set forward [rf::stability {1 2} [list [lindex $good 0] [lindex $poor 0]] \
        [list [lindex $good 1] [lindex $poor 1]] [list [lindex $good 2] [lindex $poor 2]] \
        [list [lindex $good 3] [lindex $poor 3]] 1 2]
    set backward [rf::stability {1 2} [list [lindex $poor 0] [lindex $good 0]] \
        [list [lindex $poor 1] [lindex $good 1]] [list [lindex $poor 2] [lindex $good 2]] \
        [list [lindex $poor 3] [lindex $good 3]] 1 2]
    lassign [rf::rollett {*}$poor] k_poor delta_poor
    list [near [lindex $forward 0] $k_poor] [near [lindex $backward 0] $k_poor] \
        [near [lindex $forward 1] $delta_poor] [near [lindex $backward 1] $delta_poor]
} {1 1 1 1}

# ------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------

test nf-1 {mean of dB, not dB of the mean} {
    near [rf::nf_mean_db {1 2 3} {2.0 4.0 8.0} 1 3] [expr {10 * log10(4.0)}]
} 1

test nf-2 {noise factor is the square of the density ratio} {
    rf::noise_factor 4e-9 2e-9
} 4.0

test nf-3 {uneven points, zero source and garbled input fail} {
    list [catch {rf::nf_mean_db {1 2 4} {2.0 2.0 2.0} 1 4}] [catch {rf::noise_factor 1e-9 0}] \
        [catch {rf::noise_factor x 1e-9}] [catch {rf::nf_mean_db {1 2 3} {2.0 0 2.0} 1 3}]
} {1 1 1 1}

test noise-devices-1 {parts of a device are dropped} {
    rf::noise_devices {frequency inoise_spectrum onoise_spectrum onoise_rs onoise_rs_thermal
        onoise_rsup onoise_n.x.nsg13_lv_nmos onoise_n.x.nsg13_lv_nmos_idid
        onoise_n.x.nsg13_lv_nmos_flicker onoise_n.x.nsg13_lv_nmos_flicker}
} {n.x.nsg13_lv_nmos rs rsup}

# ------------------------------------------------------------------
# Tone amplitude
# ------------------------------------------------------------------

proc tone {amplitude offset phase count} {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i <= $count} {incr i} {
        # uneven steps, as a transient takes them
        set t [expr {(double($i) + 0.3 * sin(1.7 * $i)) / $count * 10e-9}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * 4e9 * $t + $phase)
            + 0.3 * $amplitude * sin(2 * $pi * 8e9 * $t)}]
    }
    list $times $values
}

test tone-1 {amplitude of the fundamental, offset and harmonic rejected} {
    lassign [tone 0.04 0.6 0.7 1600] times values
    near [rf::tone_amplitude $times $values 4e9 1e-9 9e-9] 0.04 2e-3
} 1

test tone-2 {half the amplitude reads half} {
    lassign [tone 0.02 0.0 -1.2 1600] times values
    near [rf::tone_amplitude $times $values 4e9 1e-9 9e-9] 0.02 2e-3
} 1

test tone-4 {the second harmonic reads 0.3 of the fundamental, the fundamental rejected} {
    lassign [tone 0.04 0.6 0.7 1600] times values
    near [rf::tone_amplitude $times $values 8e9 1e-9 9e-9] 0.012 2e-5
} 1

test tone-3 {window outside the waveform or too sparse fails} {
    lassign [tone 0.02 0.0 0.0 1600] times values
    list [catch {rf::tone_amplitude $times $values 4e9 5e-9 11e-9}] \
        [catch {rf::tone_amplitude {0 1e-9 2e-9} {0 1 0} 4e9 0 2e-9}] \
        [catch {rf::tone_amplitude $times $values 4e9 5e-9 5e-9}]
} {1 1 1}

test average-1 {mean of a ramp and of a tone with offset} {
    lassign [tone 0.04 0.6 0.7 1600] times values
    list [rf::average {0 1 2} {0.0 1.0 2.0} 0 2] [rf::average {0 1 2} {0.0 1.0 2.0} 0.5 1.5] \
        [near [rf::average $times $values 1e-9 9e-9] 0.6 1e-3]
} {1.0 1.0 1}

test average-2 {empty window or one outside the waveform fails} {
    list [catch {rf::average {0 1 2} {0.0 1.0 2.0} 1 1}] [catch {rf::average {0 1 2} {0.0 1.0 2.0} 1 3}]
} {1 1}

# ------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------

proc phasor {magnitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

test phase-1 {lag of the second phasor, magnitudes ignored} {
    list [near [rf::phase_lag [phasor 1.0 10] [phasor 0.3 -35]] 45.0] \
        [near [rf::phase_lag [phasor 2.0 -35] [phasor 1.0 10]] -45.0]
} {1 1}

test phase-2 {lags beyond a half turn wrap into (-180, 180]} {
    list [near [rf::phase_lag [phasor 1.0 100] [phasor 1.0 -120]] -140.0] \
        [near [rf::phase_lag [phasor 1.0 0] [phasor 1.0 -180]] 180.0] \
        [near [rf::phase_lag {-1.0 0.0} {1.0 0.0}] 180.0]
} {1 1 1}

test phase-3 {zero or garbled phasor fails} {
    list [catch {rf::phase_lag {0 0} {1 0}}] [catch {rf::phase_lag {1 0} {1}}] \
        [catch {rf::phase_lag {1 x} {1 0}}]
} {1 1 1}

# ------------------------------------------------------------------
# Phase and group delay
# ------------------------------------------------------------------

test unwrap-1 {a phase that passes -pi keeps falling} {
    set phases [rf::unwrap {{0.0 1.0} {-1.0 0.1} {-1.0 -0.1} {0.0 -1.0}}]
    list [near [lindex $phases 0] [expr {acos(-1.0) / 2}]] \
        [expr {[lindex $phases 2] > [lindex $phases 1]}] \
        [near [lindex $phases 3] [expr {3 * acos(-1.0) / 2}]]
} {1 1 1}

test delay-1 {100 ps of linear phase over two wraps, read from a raw file} {
    set path [case sp_delay.ascii]
    set columns [ngspice::read_raw $path]
    set freqs [dict get $columns frequency]
    set s21 [dict get $columns s_2_1]
    set wrong 0
    set count 0
    foreach {frequency delay} [rf::group_delay $freqs $s21 2e9 19e9] {
        incr count
        if {![near $delay 100e-12 1e-9]} {
            incr wrong
        }
    }
    list $count $wrong
} {18 0}

test delay-2 {band edges on grid points count, the curve's ends have no neighbour} {
    set path [case sp_delay.ascii]
    set columns [ngspice::read_raw $path]
    set freqs [dict get $columns frequency]
    set s21 [dict get $columns s_2_1]
    list [llength [rf::group_delay $freqs $s21 4e9 6e9]] \
        [catch {rf::group_delay $freqs $s21 1e9 4e9}] \
        [catch {rf::group_delay $freqs $s21 5e9 20e9}] \
        [catch {rf::group_delay $freqs $s21 4.2e9 4.8e9}]
} {6 1 1 1}

test delay-3 {unequal lengths fail} {
    catch {rf::group_delay {1e9 2e9 3e9} {{1.0 0.0} {1.0 0.0}} 1e9 3e9}
} 1

# One high-pass pole at 20 MHz, gain 12 dB far above it, on a grid
# from 1 MHz to 1 GHz: 3 dB down at 20 MHz exactly
proc pole_curve {corner {gain 12.0}} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 300} {incr i} {
        set frequency [expr {1e6 * pow(10.0, $i / 100.0)}]
        set ratio [expr {$frequency / $corner}]
        lappend freqs $frequency
        lappend gains [expr {$gain + 20.0 * log10($ratio / sqrt(1.0 + $ratio * $ratio))}]
    }
    return [list $freqs $gains]
}

test corner-1 {single pole, known corner} {
    lassign [pole_curve 20e6] freqs gains
    near [rf::low_corner $freqs $gains 12.0 0.5e9] 20e6 0.01
} 1

test corner-2 {a corner twice as high is found twice as high} {
    lassign [pole_curve 40e6] freqs gains
    near [rf::low_corner $freqs $gains 12.0 0.5e9] 40e6 0.01
} 1

test corner-3 {the reference sets the level, not the curve's own top} {
    lassign [pole_curve 20e6] freqs gains
    set lower [rf::low_corner $freqs $gains 11.0 0.5e9]
    near $lower 16.27e6 0.01
} 1

test corner-4 {a curve that never falls 3 dB, or starts under the level at the band, fails} {
    lassign [pole_curve 0.5e6] freqs gains
    lassign [pole_curve 2e9] high_freqs high_gains
    list [catch {rf::low_corner $freqs $gains 12.0 0.5e9}] \
        [catch {rf::low_corner $high_freqs $high_gains 12.0 0.5e9}]
} {1 1}

test corner-5 {garbled or uneven input fails} {
    list [catch {rf::low_corner {1e6 2e6} {3.0} 12.0 0.5e9}] \
        [catch {rf::low_corner {1e6 2e6} {3.0 x} 12.0 0.5e9}] \
        [catch {rf::low_corner {1e6 2e6} {3.0 4.0} nan 0.5e9}]
} {1 1 1}

cleanupTests
