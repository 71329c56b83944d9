# ------------------------------------------------------------------
# parasitics.tcl   coil, wire and cmim plate parasitics
# ------------------------------------------------------------------

# Sheet resistance, area and fringe capacitance are the typical values
# of the kit's Magic extraction rules (ihp-sg13g2-extract.tech, style
# ngspice, resist and defaultareacap/defaultperimeter per layer).
namespace eval parasitics {
    variable mu0 [expr {4e-7 * acos(-1.0)}]

    # layer              ohm/sq          um        aF/um2       aF/um
    variable layers {
        Metal4    {sheet 0.088 thickness 0.49 area 8.948 fringe 29.083}
        Metal5    {sheet 0.088 thickness 0.49 area 7.136 fringe 27.527}
        TopMetal1 {sheet 0.018 thickness 2.0  area 5.649 fringe 37.383}
        TopMetal2 {sheet 0.011 thickness 3.0  area 3.233 fringe 31.175}
    }

    # cap_cmim
    variable cmim_density 1.5e-15
    variable unit_largest 30.0
    variable enclosure    0.6

    # A coil wider than this would take most of the 615 um core, so a
    # value that needs one is reported as not fitting.
    variable coil_largest 500
}

proc parasitics::positive {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is not a number: '$value'"
    }
    if {$value <= 0} {
        error "$what must be positive, not $value"
    }
    return [expr {double($value)}]
}

proc parasitics::layer {name} {
    variable layers
    if {![dict exists $layers $name]} {
        error "unknown layer '$name', expected one of [join [dict keys $layers] {, }]"
    }
    return [dict get $layers $name]
}

# ------------------------------------------------------------------
# Spiral coil
# ------------------------------------------------------------------

# Modified Wheeler formula for a square spiral, from S. S. Mohan,
# M. del Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple Accurate
# Expressions for Planar Spiral Inductances", IEEE Journal of
# Solid-State Circuits, 1999, section II. Sizes in um, result in H.
proc parasitics::wheeler {turns outer width spacing} {
    variable mu0
    set inner [expr {$outer - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $spacing}]
    set average [expr {0.5 * ($outer + $inner) * 1e-6}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    return [expr {2.34 * $mu0 * $turns * $turns * $average / (1.0 + 2.75 * $fill)}]
}

# Outer size in um that gives the inductance with this winding, or ""
# when no size up to coil_largest does
proc parasitics::solve_outer {inductance turns width spacing} {
    variable coil_largest
    set low [expr {2.0 * $turns * $width + 2.0 * ($turns - 1) * $spacing}]
    set high $coil_largest
    if {$low >= $high || [wheeler $turns $low $width $spacing] > $inductance
            || [wheeler $turns $high $width $spacing] < $inductance} {
        return ""
    }
    for {set step 0} {$step < 100 && $high - $low > 1e-9 * $high} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[wheeler $turns $middle $width $spacing] < $inductance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# TopMetal2 spiral with the least track for the inductance (H). With
# -quality the track is widened in 0.5 um steps from -width until the
# Q of its DC resistance at 4 GHz reaches that value.
proc parasitics::coil {inductance args} {
    set inductance [positive $inductance inductance]
    set options [dict create -width 3 -spacing 2 -quality ""]
    if {[llength $args] % 2} {
        error "options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option '$option', expected -width, -spacing or -quality"
        }
        dict set options $option [positive $value "coil $option"]
    }
    set width [dict get $options -width]
    set spacing [dict get $options -spacing]
    set quality [dict get $options -quality]
    if {$quality eq ""} {
        return [spiral $inductance $width $spacing]
    }

    set omega [expr {2.0 * acos(-1.0) * 4e9}]
    for {} {$width <= 20.0} {set width [expr {$width + 0.5}]} {
        if {[catch {spiral $inductance $width $spacing} result]} {
            break
        }
        if {$omega * $inductance / [dict get $result resistance] >= $quality} {
            return $result
        }
    }
    error "no track up to 20 um wide gives $inductance H a Q of $quality at 4 GHz"
}

proc parasitics::spiral {inductance width spacing} {
    variable coil_largest

    # Winding with the least track
    set best ""
    for {set halves 3} {$halves <= 60} {incr halves} {
        set turns [expr {$halves % 2 ? $halves / 2.0 : $halves / 2}]
        set outer [solve_outer $inductance $turns $width $spacing]
        if {$outer eq ""} {
            continue
        }
        set inner [expr {$outer - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $spacing}]
        if {$inner <= 0 || $inner < 0.2 * $outer} {
            continue
        }
        set length [expr {4.0 * $turns * 0.5 * ($outer + $inner)}]
        if {$best eq "" || $length < [dict get $best length_um]} {
            set best [dict create turns $turns outer_um $outer inner_um $inner length_um $length]
        }
    }
    if {$best eq ""} {
        error "no square spiral of 1.5 to 30 turns within $coil_largest um gives $inductance H"
    }

    # Parasitics
    # Only one edge of fringe is counted per unit of track, because the
    # facing edges of neighbouring turns shield each other.
    set metal [layer TopMetal2]
    set length [dict get $best length_um]
    set capacitance [expr {($length * $width * [dict get $metal area]
        + $length * [dict get $metal fringe]) * 1e-18}]
    set resistance [expr {[dict get $metal sheet] * $length / $width}]

    # Self-resonance of L with C/2, half of C standing at each end
    set resonance [expr {1.0 / (2.0 * acos(-1.0) * sqrt($inductance * $capacitance / 2.0))}]

    dict set best width_um $width
    dict set best capacitance $capacitance
    dict set best resistance $resistance
    dict set best resonance $resonance
    return $best
}

# ------------------------------------------------------------------
# Straight wire
# ------------------------------------------------------------------

# Partial self-inductance of a straight bar of rectangular section, from
# E. B. Rosa, "The Self and Mutual Inductances of Linear Conductors",
# Bulletin of the Bureau of Standards, 1908. Sizes in mm, result in nH.
proc parasitics::wire {length width name} {
    set length [positive $length "wire length"]
    set width [positive $width "wire width"]
    set metal [layer $name]

    set resistance [expr {[dict get $metal sheet] * $length / $width}]

    set l [expr {$length * 1e-3}]
    set section [expr {($width + [dict get $metal thickness]) * 1e-3}]
    set inductance [expr {0.2 * $l * (log(2.0 * $l / $section) + 0.5 + 0.2235 * $section / $l) * 1e-9}]

    # Lone wire
    set capacitance [expr {($length * $width * [dict get $metal area]
        + 2.0 * $length * [dict get $metal fringe]) * 1e-18}]

    return [dict create resistance $resistance inductance $inductance capacitance $capacitance]
}

# ------------------------------------------------------------------
# cap_cmim bottom plate
# ------------------------------------------------------------------

# Metal5 plate of an array of equal square units
proc parasitics::plate {capacitance} {
    variable cmim_density
    variable unit_largest
    variable enclosure
    set capacitance [positive $capacitance capacitance]
    set metal [layer Metal5]

    # Rounding slack keeps an exact multiple of the largest unit from
    # taking one more unit
    set largest [expr {$cmim_density * $unit_largest * $unit_largest}]
    set units [expr {int(ceil($capacitance / $largest - 1e-9))}]
    set side [expr {sqrt($capacitance / $units / $cmim_density)}]

    set plate [expr {$side + 2.0 * $enclosure}]
    set load [expr {($units * $plate * $plate * [dict get $metal area]
        + $units * 4.0 * $plate * [dict get $metal fringe]) * 1e-18}]
    return [dict create units $units side_um $side capacitance $load]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc parasitics::main {arguments} {
    set commands {coil wire plate}
    set command [lindex $arguments 0]
    if {$command ni $commands} {
        error "usage: parasitics.tcl coil L ?-width w -spacing s? | wire length width layer | plate C"
    }
    dict for {name value} [$command {*}[lrange $arguments 1 end]] {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {parasitics::main $argv} message]} {
        puts stderr "parasitics: $message"
        exit 1
    }
}
