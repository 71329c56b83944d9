# ------------------------------------------------------------------
# devices.tcl   MOS devices of a netlist, found by their nets
# ------------------------------------------------------------------

namespace eval devices {
    variable models {sg13_lv_nmos sg13_lv_pmos}

    # Terminal nets that make each role of a gain cell
    variable roles {
        cs       {g g     s vss}
        cascode  {g vcas  d d}
    }
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# The cells that the bench's decks include, and the levels above them
proc devices::netlist {} {
    set cells [ngspice::environment SIGNOFF_NETLIST]
    return "[ngspice::expand spice/tma2x2.spice]\n[ngspice::expand $cells]"
}

# Dict of subcircuit -> list of its MOS devices, each a dict of name,
# d, g, s, b, model and parameters, every name in lower case
proc devices::mos {text} {
    variable models
    set result [dict create]
    set current ""
    foreach line [ngspice::joined $text] {
        set line [string tolower [string trim [regsub {\s\$\s.*$} $line ""]]]
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set result $current {}
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![regexp {^x} $line]} {
            continue
        }

        set fields [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set positional {}
        foreach field $fields {
            if {[string first = $field] >= 0} {
                break
            }
            lappend positional $field
        }
        set model [lindex $positional end]
        set named 0
        foreach field [lrange $positional 1 end] {
            if {[lsearch -exact $models $field] >= 0} {
                incr named
            }
        }
        if {!$named} {
            continue
        }

        # A MOS model anywhere but last, or a count of nets other than
        # four, is a line that this reader does not understand
        if {[lsearch -exact $models $model] < 0 || [llength $positional] != 6 || $named != 1} {
            error "garbled MOS device line in $current: '$line'"
        }
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([a-z_][a-z0-9_]*)=([^=\s]+)$} $field -> key value]} {
                error "garbled parameter '$field' in $current: '$line'"
            }
            dict set parameters $key $value
        }
        lassign $positional name d g s b
        dict lappend result $current [dict create name $name d $d g $g s $s b $b \
            model $model parameters $parameters]
    }
    return $result
}

# ------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------

# Devices whose terminals sit on the nets of a terminal-net list. Drain
# and source of a MOS device are interchangeable, and an extraction
# names them finger by finger, so a device also matches with the two
# exchanged.
proc devices::matching {devices conditions} {
    set kept {}
    foreach device $devices {
        set exchanged [dict merge $device [list d [dict get $device s] s [dict get $device d]]]
        foreach candidate [list $device $exchanged] {
            set all 1
            foreach {terminal net} $conditions {
                if {[dict get $candidate $terminal] ne [string tolower $net]} {
                    set all 0
                    break
                }
            }
            if {$all} {
                lappend kept $device
                break
            }
        }
    }
    return $kept
}

# Every device of one role in a gain cell; parallel devices are all kept
proc devices::role {found cell role} {
    variable roles
    set cell [string tolower $cell]
    if {![dict exists $roles $role]} {
        error "no role '$role' in a gain cell"
    }
    if {![dict exists $found $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set kept [matching [dict get $found $cell] [dict get $roles $role]]
    if {![llength $kept]} {
        set nets {}
        foreach {terminal net} [dict get $roles $role] {
            lappend nets "$terminal on $net"
        }
        error "no device of $cell has [join $nets { and }], so it has no $role"
    }
    return $kept
}

# Devices of one role in the cell that an instance of the top calls
proc devices::of_instance {hierarchy found instance role {top tma2x2}} {
    set instance [string tolower $instance]
    if {![dict exists $hierarchy $top $instance]} {
        error "no instance $instance in $top"
    }
    return [role $found [dict get $hierarchy $top $instance] $role]
}

# Operating point probe of a kit MOS under the bench's xdut. The kit's
# model subcircuit holds one PSP device named n<model>.
proc devices::probe {path model parameter} {
    return "@n.xdut.$path.n$model\[$parameter\]"
}
