# ------------------------------------------------------------------
# netlist.tcl   xschem leaf cell to a SPICE subcircuit
# ------------------------------------------------------------------
# usage: tclsh scripts/netlist.tcl xschem/CELL.sch build/netlist/CELL.spice

if {[llength $argv] != 2} {
    puts stderr "usage: netlist.tcl SCHEMATIC NETLIST"
    exit 2
}
lassign $argv schematic netlist
set cell [file rootname [file tail $schematic]]
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file normalize [file dirname $netlist]]
file mkdir $folder

# xschem exits 1 with no netlist where HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    puts stderr "netlist.tcl: HOME is not set"
    exit 1
}
file mkdir [file join $env(HOME) .xschem]
set env(PDK) ihp-sg13g2

set raw [file join $folder $cell.xschem.spice]
file delete -force $raw
set command [list xschem -n -s -q -x \
    --tcl {set undo_type memory; set top_subckt 1} \
    --rcfile [file join $root xschem xschemrc] \
    -o $folder -N [file tail $raw] [file normalize $schematic]]
if {[catch {exec {*}$command 2>@1} message]} {
    puts stderr "netlist.tcl: xschem failed on $schematic\n$message"
    exit 1
}
if {![file exists $raw]} {
    puts stderr "netlist.tcl: xschem wrote no netlist for $schematic"
    exit 1
}

# the top schematic comes out as a commented subcircuit
set handle [open $raw]
set text [read $handle]
close $handle
set lines {}
set opened 0
set closed 0
foreach line [split $text \n] {
    if {[regexp {^\*\*\.subckt (\S+)(.*)$} $line -> name pins]} {
        if {$name ne $cell} {
            puts stderr "netlist.tcl: subcircuit $name in $schematic, expected $cell"
            exit 1
        }
        set line ".subckt $name$pins"
        incr opened
    } elseif {$line eq "**.ends"} {
        set line ".ends $cell"
        incr closed
    } elseif {[string trim $line] eq ".end"} {
        continue
    }
    lappend lines $line
}
if {$opened != 1 || $closed != 1} {
    puts stderr "netlist.tcl: $raw holds no single subcircuit"
    exit 1
}
foreach line $lines {
    if {[regexp {^\s*[A-Za-z]} $line] && [regexp {\?} $line]} {
        puts stderr "netlist.tcl: unresolved value in $raw: $line"
        exit 1
    }
}

set handle [open $netlist w]
puts $handle "* $cell, netlisted from [file tail $schematic] by scripts/netlist.tcl; do not edit"
puts -nonewline $handle [join $lines \n]
close $handle
file delete $raw
