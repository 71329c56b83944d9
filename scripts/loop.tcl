# ------------------------------------------------------------------
# loop.tcl   beta multiplier loop broken at a gate
# ------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval loop {}

# Breaks the loop of a subcircuit at the gates of the devices that sit
# between drain and source (either way round) with their gate on gate.
# Those gates move to the node loop_gate, which keeps its DC path to gate
# through 1 GH and takes the test signal from vinject through 1 F. A copy
# of each moved device keeps its gate on gate, with drain and source at
# the DC voltages of the real ones (unity followers behind 1 GH) and at AC
# ground (1 F), so gate carries its full load while the copies draw no
# current from the cell. Copies that followed the AC voltages would carry
# the test signal, which reaches the source node through the moved gates,
# straight into gate at high frequency.
#
# The return ratio is then v(gate) / v(loop_gate).
proc loop::open {text cell gate drain source} {
    set gate [string tolower $gate]
    set drain [string tolower $drain]
    set source [string tolower $source]

    set result {}
    set inside 0
    set found 0
    set moved 0
    foreach line [ngspice::joined $text] {
        set fields [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set inside 1
            incr found
        } elseif {$inside && $first eq ".ends"} {
            if {!$moved} {
                error "$cell has no MOS device with its gate on $gate between $drain and $source"
            }
            lappend result \
                "lbreak $gate loop_gate 1e9" \
                "cbreak loop_gate loop_inject 1" \
                "vinject loop_inject 0 dc 0 ac 1" \
                "edrain ${drain}_follow 0 $drain 0 1" \
                "ldrain ${drain}_follow ${drain}_copy 1e9" \
                "cdrain ${drain}_copy 0 1" \
                "esource ${source}_follow 0 $source 0 1" \
                "lsource ${source}_follow ${source}_copy 1e9" \
                "csource ${source}_copy 0 1"
            set inside 0
        } elseif {$inside && [string match x* $first] && [llength $fields] >= 6} {
            set nets [string tolower [lrange $fields 1 4]]
            set model [string tolower [lindex $fields 5]]
            lassign $nets d g s
            if {[string match sg13_lv_?mos $model] && $g eq $gate
                    && ([list $d $s] eq [list $drain $source] || [list $d $s] eq [list $source $drain])} {
                incr moved
                set copy [lreplace $fields 0 0 "[lindex $fields 0]_copy"]
                set copy [lreplace $copy 1 1 "${d}_copy"]
                set copy [lreplace $copy 3 3 "${s}_copy"]
                lappend result [join [lreplace $fields 2 2 loop_gate]] [join $copy]
                continue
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
