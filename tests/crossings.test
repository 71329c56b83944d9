# ------------------------------------------------------------------
# crossings.test   corner lists, printout and values.csv reading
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

test corners-1 {120 crossings with distinct names} {
    set names [crossings::names [crossings::corners]]
    list [llength $names] [llength [lsort -unique $names]]
} {120 120}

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
            foreach temp {-40 0 27 55 85} {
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
} {120 0 0}

test corners-3 {names read as the corner} {
    list [crossings::corner_name ss 1.14 -40 bcs wcs] [crossings::corner_name ff 1.26 85 wcs bcs]
} {ss_114_m40_rb_cw ff_126_85_rw_cb}

test corners-5 {names at the inner temperatures} {
    list [crossings::corner_name ss 1.26 0 bcs bcs] [crossings::corner_name ff 1.26 55 bcs wcs] \
        [crossings::corner_name tt 1.14 27 wcs wcs]
} {ss_126_0_rb_cb ff_126_55_rb_cw tt_114_27_rw_cw}

test corners-4 {every corner of the configuration carries the trim parameters} {
    set text [crossings::config_text [crossings::corners]]
    list [regexp -all {\[\[corner\]\]} $text] \
        [regexp -all {params  = \{trim_vdd = 1.2, trim_temp = 27\}} $text] \
        [regexp -all {hbt     = } $text]
} {120 120 120}

test corners-6 {sparam runs at every crossing, the slower benches at -40 and 85 C} {
    set corners [crossings::corners]
    set counts {}
    set inner 0
    foreach bench {sparam function noise startup model} {
        set chosen [crossings::bench_corners $bench $corners]
        lappend counts [llength $chosen]
        if {$bench eq "sparam"} {
            continue
        }
        foreach corner $chosen {
            if {[dict get $corner temp] ni {-40 85}} {
                incr inner
            }
        }
    }
    list $counts $inner
} {{120 48 48 48 48} 0}

# ------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------

proc printout {bench names} {
    set lines {}
    foreach name $names {
        lappend lines "$bench $name: gain_db=12.1, headroom_mv=210"
    }
    join $lines \n
}

test printout-1 {a bench needs no line at crossings outside its own} {
    set names [crossings::names [crossings::bench_corners function [crossings::corners]]]
    set runs [dict get [crossings::read_printout [printout function $names] function $names] runs]
    list [dict size $runs] [dict exists $runs tt_114_0_rb_cb] \
        [dict get $runs ss_126_85_rw_cb figures gain_db]
} {48 0 12.1}

test printout-2 {a missing line at one of the bench's own crossings fails} -body {
    set names [crossings::names [crossings::bench_corners function [crossings::corners]]]
    set text [printout function [lsearch -all -inline -exact -not $names ss_126_85_rw_cb]]
    crossings::read_printout $text function $names
} -returnCodes error -result {signoff printed no line of bench function at ss_126_85_rw_cb}

# ------------------------------------------------------------------
# Table cells
# ------------------------------------------------------------------

set tone_gain {"Tone gain" dB function gain_db {function function_tt} %.4g}
set noise_figure {"NF mean" dB noise nf_avg_db {noise_figure} %.4g}
set results [dict create \
    function [dict create \
        corners {tt_114_m40_rb_cb tt_114_85_rb_cb} \
        values {function {tt_114_m40_rb_cb 12.1 tt_114_85_rb_cb 12.5}} \
        printout {
            runs {tt_114_m40_rb_cb {figures {gain_db 12.1}} tt_114_85_rb_cb {figures {gain_db 12.5}}}
            rows {function {status met limit {at least 11, at most 13}}
                  function_tt {status met limit {at least 11, at most 13}}}
        }] \
    noise [dict create \
        corners {tt_114_m40_rb_cb tt_114_85_rb_cb} \
        broken "signoff sim noise did not finish"]]

test cells-3 {a bench outside its crossings reads as not run, even when broken} {
    list [crossings::cell $results $tone_gain tt_114_0_rb_cb] \
        [crossings::cell $results $tone_gain tt_114_85_rb_cb] \
        [crossings::cell $results $noise_figure tt_114_0_rb_cb] \
        [lindex [crossings::cell $results $noise_figure tt_114_85_rb_cb] 0]
} {{{not run}} {value 12.5 {}} {{not run}} failed}

test cells-4 {crossings not run stay out of the range} {
    crossings::range $results $tone_gain {tt_114_m40_rb_cb tt_114_0_rb_cb tt_114_27_rb_cb tt_114_85_rb_cb}
} {12.1 to 12.5}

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

test select-1 {a bench list keeps the order of the script and drops the other columns} {
    set saved [list $crossings::benches $crossings::columns]
    crossings::select {noise sparam}
    set result [list $crossings::benches [lsort -unique [lmap column $crossings::columns {lindex $column 2}]] \
        [llength [crossings::left_out_sentence]]]
    lassign $saved crossings::benches crossings::columns
    set result
} {{sparam noise} {noise sparam} 2}

test select-2 {an unknown or empty bench list fails, the full list leaves no sentence} {
    list [catch {crossings::select {sparam nokit}}] [catch {crossings::select {}}] \
        [llength [crossings::left_out_sentence]]
} {1 1 0}

# ------------------------------------------------------------------
# Drift at a held code
# ------------------------------------------------------------------

# The ss, res bcs, cap wcs group: gain at 4 GHz from values.csv at every
# crossing but one, which gives it on its printed line alone, and one
# that failed. The other groups have no run.
proc drift_results {} {
    set names {}
    set values [dict create]
    set runs [dict create]
    foreach corner [crossings::corners] {
        dict with corner {
            if {$process ne "ss" || $res ne "bcs" || $cap ne "wcs"} {
                continue
            }
            lappend names $name
            if {$name eq "ss_126_m40_rb_cw"} {
                dict set runs $name [dict create failed "ngspice stopped"]
                continue
            }
            # 11.5 dB at 1.14 V and 27 C, 0.01 dB/C down, 0.4 dB up at
            # 1.26 V, 0.9 dB more at 1.26 V and 0 C
            set gain [expr {11.5 - 0.01 * ($temp - 27) + ($vdd > 1.2 ? 0.4 : 0.0)}]
            if {$name eq "ss_126_0_rb_cw"} {
                set gain [expr {$gain + 0.9}]
            }
            set figures [dict create gain_4g_db $gain ripple_db [expr {0.5 + $temp / 100.0}] \
                gain_min_db [expr {$gain - 0.5}] trim_code 14]
            dict set runs $name [dict create figures $figures]
            if {$name ne "ss_114_55_rb_cw"} {
                dict set values gain_4g $name $gain
            }
        }
    }
    dict create sparam [dict create corners $names values $values \
        printout [dict create runs $runs rows {}]]
}

test drift-1 {spread, signed supply change with its temperature, ripple, in-band least, code} {
    set groups [crossings::drift [drift_results] [crossings::corners]]
    foreach g $groups {
        if {[dict get $g process] eq "ss" && [dict get $g res] eq "bcs" && [dict get $g cap] eq "wcs"} {
            set group $g
        }
    }
    list [llength $groups] [dict get $group count] [format %.2f [dict get $group least]] \
        [format %.2f [dict get $group greatest]] [format %.2f [dict get $group spread]] \
        [format %.2f [dict get $group change]] [dict get $group change_temp] \
        [format %.2f [dict get $group ripple]] [format %.2f [dict get $group in_band]] \
        [dict get $group codes]
} {12 9 10.92 13.07 2.15 1.30 0 1.35 10.42 14}

test drift-2 {aims missed, and a group with no run} {
    set groups [crossings::drift [drift_results] [crossings::corners]]
    set missed {}
    foreach g $groups {
        if {[dict get $g process] eq "ss" && [dict get $g res] eq "bcs"} {
            lappend missed [dict get $g cap] [crossings::aims_missed $g]
        }
    }
    set missed
} {bcs {{not run}} wcs {window spread supply ripple}}

test drift-3 {the section has a row a group} {
    set text [crossings::drift_text [drift_results] [crossings::corners]]
    list [llength [lsearch -all $text "   \\* - *"]] \
        [expr {[lsearch -exact $text "     - +1.30 at 0 C"] >= 0}]
} {13 1}

test revisions-1 {one revision, or each with its benches} {
    list [crossings::revisions_text {sparam {revision abc} noise {revision abc}}] \
        [crossings::revisions_text {sparam {revision abc} noise {revision abc} power {revision def}}]
} {{revision ``abc``} {revisions ``abc`` (sparam, noise) and ``def`` (power)}}

cleanupTests
