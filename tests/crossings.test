# ------------------------------------------------------------------
# crossings.test   corner list and values.csv reading
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]

proc case {name} {
    file join $::root tests cases $name
}

# ------------------------------------------------------------------
# Corner list
# ------------------------------------------------------------------

test corners-1 {48 crossings with distinct names} {
    set names [crossings::names [crossings::corners]]
    list [llength $names] [llength [lsort -unique $names]]
} {48 48}

test corners-2 {every combination exactly once, hbt with res, trim at 1.2 V and 27 C} {
    set seen [dict create]
    set wrong 0
    foreach corner [crossings::corners] {
        dict with corner {
            dict incr seen "$process $vdd $temp $res $cap"
            if {$hbt ne $res || $trim_vdd != 1.2 || $trim_temp != 27} {
                incr wrong
            }
        }
    }
    set missing 0
    foreach process {tt ss ff} {
        foreach vdd {1.14 1.26} {
            foreach temp {-40 85} {
                foreach res {bcs wcs} {
                    foreach cap {bcs wcs} {
                        if {![dict exists $seen "$process $vdd $temp $res $cap"]
                                || [dict get $seen "$process $vdd $temp $res $cap"] != 1} {
                            incr missing
                        }
                    }
                }
            }
        }
    }
    list [dict size $seen] $missing $wrong
} {48 0 0}

test corners-3 {names read as the corner} {
    list [crossings::corner_name ss 1.14 -40 bcs wcs] [crossings::corner_name ff 1.26 85 wcs bcs]
} {ss_114_m40_rb_cw ff_126_85_rw_cb}

test corners-4 {every corner of the configuration carries the trim parameters} {
    set text [crossings::config_text [crossings::corners]]
    list [regexp -all {\[\[corner\]\]} $text] \
        [regexp -all {params  = \{trim_vdd = 1.2, trim_temp = 27\}} $text] \
        [regexp -all {hbt     = } $text]
} {48 48 48}

# ------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------

test values-1 {known answer} {
    set values [crossings::read_values [case values_small.csv]]
    list [dict keys $values] [dict get $values gain_4g ff_126_85_rw_cw] \
        [dict get $values rollett_k tt_114_m40_rb_cb] [dict size [dict get $values gain_4g]]
} {{gain_4g rollett_k trim_code_sparam} 12.16 24350000.0 2}

test values-2 {a missing column fails} -body {
    crossings::read_values [case values_no_value.csv]
} -returnCodes error -match glob -result {*has no column 'value'}

test values-3 {a garbled number fails} -body {
    crossings::read_values [case values_garbled.csv]
} -returnCodes error -match glob -result {*gain_4g at ff_126_85_rw_cw is not a number: '12.1.6'}

test values-4 {a missing file fails} -body {
    crossings::read_values [case values_absent.csv]
} -returnCodes error -match glob -result {cannot read *}


test cells-1 {the text names the schematic cells and says the rest are extracted} {
    join [crossings::cells_sentence {bias_gen}] " "
} {In these runs bias_gen was simulated from its schematic netlist, and every other leaf cell from the netlist extracted from its layout.}

test cells-2 {with no schematic cell every cell is extracted} {
    join [crossings::cells_sentence {}] " "
} {In these runs every leaf cell was simulated from the netlist extracted from its layout.}

test rows-1 {row lines with and without the netlist named, and a garbled one} {
    set named [crossings::read_row {met on the schematic: 12.58 dB (at least 11, at most 13) at tt; 48 values from 11.27 to 12.83}]
    set plain [crossings::read_row {met: 5.86 dB (at most 7) at ss_114_85_rb_cw; 48 values from 3.877 to 5.86}]
    list [dict get $named netlist] [dict get $named worst] [dict get $plain netlist] \
        [dict get $plain where] [dict get $plain least] [dict get $plain outside] \
        [catch {crossings::read_row {met 5.86 dB at ss}}]
} {{the schematic} 12.58 {} ss_114_85_rb_cw 3.877 0 1}

cleanupTests
