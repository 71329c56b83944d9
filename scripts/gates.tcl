# ------------------------------------------------------------------
# gates.tcl   series gate resistance in a gain cell netlist
# ------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval gates {}

# Moves the gate of every sg13_lv_nmos in the subcircuit whose gate is
# the g or vcas port onto an inner node, and joins each inner node to
# its port through the resistance. Device lines are found by their nets
# and model, so schematic and extracted netlists both serve.
proc gates::series {text cell resistance} {
    if {![string is double -strict $resistance] || $resistance <= 0} {
        error "gate resistance '$resistance' is not a positive number"
    }

    set lines [ngspice::joined $text]

    set result {}
    set inside 0
    set found 0
    set moved [dict create g 0 vcas 0]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set inside 1
            incr found
        } elseif {$inside && $first eq ".ends"} {
            foreach port {g vcas} {
                if {[dict get $moved $port] == 0} {
                    error "$cell has no sg13_lv_nmos with its gate on $port"
                }
                lappend result "rgate_$port $port ${port}_series $resistance"
            }
            set inside 0
        } elseif {$inside && [string match -nocase x* $first] && [llength $fields] >= 6
                && [string equal -nocase [lindex $fields 5] sg13_lv_nmos]} {
            set gate [lindex $fields 2]
            if {[dict exists $moved $gate]} {
                dict incr moved $gate
                set line [join [lreplace $fields 2 2 ${gate}_series]]
            }
        }
        lappend result $line
    }
    if {$found != 1} {
        error "netlist holds $found subcircuits named $cell, expected one"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return [join $result \n]
}
