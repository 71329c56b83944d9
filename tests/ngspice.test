# ------------------------------------------------------------------
# ngspice.test   header, log, raw file and run checks
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]

proc case {name} {
    file join $::root tests cases $name
}

# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

test header-1 {mismatch sections become the plain ones} {
    set text [ngspice::rewrite_header [ngspice::read_file [case header_mismatch.spice]] 1 "" ""]
    list [regexp -all {_mismatch} $text] [regexp -all {mos_tt\n} $text] [regexp -all {cap_typ\n} $text] \
        [regexp {\.temp -40} $text] [regexp {vdd=1.14} $text]
} {0 1 1 1 1}

test header-2 {temperature and supply replaced, trim parameters kept} {
    set text [ngspice::rewrite_header [ngspice::read_file [case header_mismatch.spice]] 0 27 1.2]
    list [regexp -all {_mismatch} $text] [regexp -all {\.temp 27\n} $text] \
        [regexp -all {\.param vdd=1.2\n} $text] [regexp -all {trim_vdd=1.2} $text]
} {3 1 1 1}

test header-3 {a header without .temp or .param vdd fails when they are replaced} {
    list [catch {ngspice::rewrite_header ".lib x mos_tt\n.param vdd=1.2" 1 27 ""}] \
        [catch {ngspice::rewrite_header ".lib x mos_tt\n.temp 27" 1 "" 1.2}]
} {1 1}

# ------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------

test errors-1 {error lines are found, notes and warnings pass} {
    ngspice::errors "Note: vt3: dc value used for op\nWarning: gmin stepping\nError: no such vector s_2_1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9"
} {{Error: no such vector s_2_1} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

test errors-2 {a clean log has none} {
    ngspice::errors "Circuit: * trial\nDoing analysis at TEMP = 27\nNo. of Data Rows : 16"
} {}

test tagged-1 {fields after the tag} {
    ngspice::tagged "x 1\n  tag 1 2\ntagged 3\ntag 4" tag
} {{1 2} 4}

test printed-1 {one printed value is read} {
    ngspice::printed "note\n@n.x1\[gm\] = 4.0e-02\nv(out) = 1.5" "@n.x1\[gm\]"
} 0.04

test printed-2 {a missing, repeated or garbled value fails} {
    list [catch {ngspice::printed "v(out) = 1.5" "v(in)"}] \
        [catch {ngspice::printed "v(out) = 1.5\nv(out) = 1.6" "v(out)"}] \
        [catch {ngspice::printed "v(out) = nan" "v(out)"}] \
        [catch {ngspice::printed "v(out) 1.5" "v(out)"}]
} {1 1 1 1}

test number-1 {nan, inf and text are refused} {
    list [catch {ngspice::number nan v}] [catch {ngspice::number -inf v}] \
        [catch {ngspice::number 1.2.3 v}] [ngspice::number 1e-3 v]
} {1 1 1 0.001}

# ------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------

test raw-1 {complex values as pairs, frequency real} {
    set columns [ngspice::read_raw [case sp_small.ascii]]
    list [dict get $columns frequency] [lindex [dict get $columns s_2_1] 0] [lindex [dict get $columns s_1_1] 2]
} {{100000000.0 200000000.0 300000000.0} {-3.0 4.0} {0.0 0.2}}

test raw-2 {a repeated name keeps its first vector} {
    set columns [ngspice::read_raw [case noise_small.ascii]]
    list [dict get $columns onoise_n.xdut.xt1a.xm1.nsg13_lv_nmos_flicker] [dict get $columns onoise_spectrum]
} {{1e-12 3e-12} {5e-9 6e-9}}

test raw-3 {a short file fails} -body {
    ngspice::read_raw [case sp_short.ascii]
} -returnCodes error -match glob -result {*fields, expected 12}

test raw-4 {a garbled value fails} -body {
    ngspice::read_raw [case sp_garbled.ascii]
} -returnCodes error -match glob -result {*is not complex}

test raw-5 {a missing file fails} {
    catch {ngspice::read_raw [case absent.ascii]}
} 1

# ------------------------------------------------------------------
# Runs, with a stand-in ngspice on PATH
# ------------------------------------------------------------------

set scratch [makeDirectory ngspice_runs]
set tools [makeDirectory ngspice_tools]
set saved_path $env(PATH)

proc stand_in {exit_code output {messages ""}} {
    set path [file join $::tools ngspice]
    ngspice::write_file $path "#!/bin/sh\nprintf '%s\\n' '$messages' >&2\nprintf '%s\\n' '$output'\nexit $exit_code\n"
    file attributes $path -permissions 0755
}

proc with_stand_in {exit_code output script {messages ""}} {
    stand_in $exit_code $output $messages
    set ::env(PATH) "$::tools:$::saved_path"
    set ::env(SIGNOFF_DIR) $::scratch
    set ::env(SPICE_USERINIT_DIR) $::scratch
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $::saved_path
    }
}

test run-1 {a clean run returns its log} {
    with_stand_in 0 {trim_point 0 6.5} {
        ngspice::run clean "* deck\n.end\n"
    }
} "trim_point 0 6.5\n"

test run-2 {an error line fails a run that exits 0} -body {
    with_stand_in 0 {Error: no such vector s_2_1} {
        ngspice::run noisy "* deck\n.end\n"
    }
} -returnCodes error -match glob -result {ngspice reported an error*no such vector s_2_1}

test run-3 {a non-zero exit fails} -body {
    with_stand_in 1 {Circuit: * deck} {
        ngspice::run crashed "* deck\n.end\n"
    }
} -returnCodes error -match glob -result {ngspice failed on *}

test run-5 {messages on stderr stay out of the returned log} {
    with_stand_in 0 {v1 = 2.5} {
        ngspice::run split "* deck\n.end\n"
    } {Note: vtrim3: dc value used for op}
} "v1 = 2.5\n"

test run-6 {an error line on stderr fails} -body {
    with_stand_in 0 {v1 = 2.5} {
        ngspice::run failing "* deck\n.end\n"
    } {Error: no such vector v2}
} -returnCodes error -match glob -result {ngspice reported an error in *failing.err*no such vector v2}

test print-1 {a long list of vectors is printed a few at a time, in order} {
    ngspice::print_lines {a b c d e} 2
} {{print a b} {print c d} {print e}}

test print-2 {a short list takes one print} {
    ngspice::print_lines {v(x) v(y)}
} {{print v(x) v(y)}}

test run-7 {a refused print fails the run} -body {
    with_stand_in 0 {v1 = 2.5} {
        ngspice::run refused "* deck\n.end\n"
    } {print: too many args.}
} -returnCodes error -match glob -result {*too many args*}

test run-4 {no SIGNOFF_DIR fails} -body {
    set saved $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
    try {
        ngspice::run orphan "* deck\n.end\n"
    } finally {
        set env(SIGNOFF_DIR) $saved
    }
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

# ------------------------------------------------------------------
# Bench sources and figures
# ------------------------------------------------------------------

test sources-1 {code 9 drives trim3 and trim0 high} {
    set text [bench::sources 9]
    list [regexp {vtrim3 \S+ 0 dc \{vdd\} } $text] [regexp {vtrim2 \S+ 0 dc 0 } $text] \
        [regexp {vtrim1 \S+ 0 dc 0 } $text] [regexp {vtrim0 \S+ 0 dc \{vdd\} } $text] \
        [regexp {lsupply \S+ \S+ 1n} $text] [regexp {rsupply \S+ vdd 0.2} $text]
} {1 1 1 1 1 1}

test sources-3 {noiseless bench resistors on request only} {
    list [regexp -all {noisy=0} [bench::sources 8]] [regexp -all {noisy=0} [bench::sources 8 -noiseless 1]]
} {0 6}

test sources-2 {codes outside 0 to 15 fail} {
    list [catch {bench::sources 16}] [catch {bench::sources -1}] [catch {bench::sources x}]
} {1 1 1}

test figure-1 {figure form} -body {
    bench::figure gain_db 12.04567
} -output "gain_db = 12.05\n"

test figure-2 {nan is never printed as a figure} -body {
    bench::figure gain_db nan
} -returnCodes error -output {} -match glob -result {*not a number*}

test say-1 {messages never take the figure form} -body {
    bench::say "time = 1e-9"
} -errorOutput "time : 1e-9\n"

# ------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------

test subckts-1 {instances and the subcircuits they call} {
    set hierarchy [ngspice::subckts [ngspice::read_file [case hierarchy.spice]]]
    list [dict get $hierarchy tma2x2] [dict get $hierarchy line_in]
} {{xlin line_in xt1a gain_cell_t1 xbias bias_gen} {xlg0 coil xrg rsil}}

test owners-1 {chain down to a kit device} {
    set hierarchy [ngspice::subckts [ngspice::read_file [case hierarchy.spice]]]
    list [ngspice::owners $hierarchy tma2x2 {xlin xrg nr1}] [ngspice::owners $hierarchy tma2x2 {xt1a xm1 nsg13_lv_nmos}] \
        [ngspice::owners $hierarchy tma2x2 {xnone r1}]
} {{{xlin line_in} {xrg rsil}} {{xt1a gain_cell_t1}} {}}

test expand-1 {an include that cannot be read fails} -setup {
    set path [makeFile ".include no/such/file.spice" broken.spice]
} -body {
    ngspice::expand $path
} -returnCodes error -match glob -result {*cannot be read}

cleanupTests
