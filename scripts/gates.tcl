# ------------------------------------------------------------------
# gates.tcl   series gate resistance in a gain cell netlist
# ------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval gates {}

# A line with each port among its fields renamed PORT_port
proc gates::on_ports {fields ports} {
    return [join [lmap field $fields {
        expr {$field in $ports ? "${field}_port" : $field}
    }]]
}

# Puts a resistance between the g and vcas ports of the subcircuit and
# the gates of every sg13_lv_nmos on them. The ports become g_port and
# vcas_port, which every other element keeps, while the devices keep
# their gates on g and vcas, so the benches still find the CS and the
# cascode by their nets. Device lines are found by their nets and
# model, so schematic and extracted netlists both serve.
proc gates::series {text cell resistance} {
    if {![string is double -strict $resistance] || $resistance <= 0} {
        error "gate resistance '$resistance' is not a positive number"
    }
    set ports {g vcas}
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
            set line [on_ports $fields $ports]
        } elseif {$inside && $first eq ".ends"} {
            foreach port $ports {
                if {[dict get $moved $port] == 0} {
                    error "$cell has no sg13_lv_nmos with its gate on $port"
                }
                lappend result "rgate_$port ${port}_port $port $resistance"
            }
            set inside 0
        } elseif {$inside && [string match -nocase x* $first] && [llength $fields] >= 6
                && [string equal -nocase [lindex $fields 5] sg13_lv_nmos]
                && [lindex $fields 2] in $ports} {
            dict incr moved [lindex $fields 2]
            set line [join $fields]
        } elseif {$inside && $first ne "" && ![string match {[*.]*} $first]} {
            set line [on_ports $fields $ports]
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
