# ------------------------------------------------------------------
# noise.tcl   noise figure from 0.5 to 8 GHz after trim
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts rf.tcl]

set groups  {source rg ri t1a t1b t2a t2b coils bias shunts damping other}
set reports {1e9 4e9 8e9}

# Group of one noise source from its chain of owning instances. Rg and
# Ri are each rsil and rppd in series (xrg*, xri*). The straps of the
# decoupling banks are damped by rsil (xdm*) and the vdd bank by rppd
# (xdvdd*). The other rsil and rppd are Rd and the drain shunts; the
# rhigh tier-2 gate resistors fall under other.
proc group_of {device hierarchy} {
    set path [split $device .]
    if {[lindex $path 1] ne "xdut"} {
        return [expr {$device eq "rsource" ? "source" : "other"}]
    }
    foreach link [ngspice::owners $hierarchy tma2x2 [lrange $path 2 end]] {
        lassign $link instance model
        switch -- $model {
            gain_cell_t1 - gain_cell_t2 {
                return [string range $instance 1 end]
            }
            bias_gen {
                return bias
            }
            coil {
                return coils
            }
            rsil - rppd - rhigh {
                if {[string match xrg* $instance]} {
                    return rg
                }
                if {[string match xri* $instance]} {
                    return ri
                }
                if {[string match xdm* $instance] || [string match xdvdd* $instance]} {
                    return damping
                }
                if {$model ne "rhigh"} {
                    return shunts
                }
            }
        }
    }
    return other
}

bench::main {
    lassign [trim::search] code table

    set columns [bench::noise noise $code {}]
    set freqs [dict get $columns frequency]
    set total [dict get $columns onoise_spectrum]

    # ------------------------------------------------------------------
    # Noise figure
    # ------------------------------------------------------------------

    set factors {}
    foreach all $total source [dict get $columns onoise_rsource] {
        lappend factors [rf::noise_factor $all $source]
    }

    # ------------------------------------------------------------------
    # Share of each group
    # ------------------------------------------------------------------

    set hierarchy [ngspice::subckts "[ngspice::expand spice/tma2x2.spice]\n[ngspice::read_file $env(SIGNOFF_NETLIST)]"]
    set power [dict create]
    foreach group $groups {
        dict set power $group [lrepeat [llength $freqs] 0.0]
    }
    foreach device [rf::noise_devices [dict keys $columns]] {
        set group [group_of $device $hierarchy]
        set sums {}
        foreach sum [dict get $power $group] density [dict get $columns onoise_$device] {
            lappend sums [expr {$sum + $density * $density}]
        }
        dict set power $group $sums
    }

    # The groups must account for the whole output noise, or a source
    # was missed or counted twice
    for {set index 0} {$index < [llength $freqs]} {incr index} {
        set sum 0.0
        foreach group $groups {
            set sum [expr {$sum + [lindex [dict get $power $group] $index]}]
        }
        set whole [expr {pow([lindex $total $index], 2)}]
        if {abs($sum - $whole) > 0.01 * $whole} {
            error [format "noise sources add to %.4g V^2/Hz at %.3g Hz, the output holds %.4g" \
                $sum [lindex $freqs $index] $whole]
        }
    }

    bench::figure nf_avg_db [rf::nf_mean_db $freqs $factors 0.5e9 8e9]
    bench::figure trim_code $code %d
    foreach frequency $reports {
        set whole [expr {pow([rf::at $freqs $total $frequency], 2)}]
        set label [format %.0fg [expr {$frequency / 1e9}]]
        foreach group $groups {
            set share [expr {100.0 * [rf::at $freqs [dict get $power $group] $frequency] / $whole}]
            bench::figure share_${group}_${label}_pct $share %.2f
        }
    }
}
