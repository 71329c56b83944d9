# ------------------------------------------------------------------
# trim.test   trim code choice and trim log parsing
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc case {name} {
    ngspice::read_file [file join $::root tests cases $name]
}

proc table {gains} {
    set table [dict create]
    set code 0
    foreach gain $gains {
        dict set table $code $gain
        incr code
    }
    return $table
}

# ------------------------------------------------------------------
# Choice of the code
# ------------------------------------------------------------------

test pick-1 {nearest code of a measured table} {
    trim::pick [trim::parse [case trim_ok.log]] 12.0
} 7

test pick-2 {nearer of two unequal neighbours, lower one nearer} {
    trim::pick [table {10.0 11.0 11.9 12.3 13.0}] 12.0
} 2

test pick-3 {nearer of two unequal neighbours, upper one nearer} {
    trim::pick [table {10.0 11.0 11.7 12.1 13.0}] 12.0
} 3

test pick-4 {target below and above the range} {
    list [trim::pick [table {12.5 13.0 14.0}]] [trim::pick [table {9.0 10.0 11.5}]]
} {0 2}

test pick-5 {other target} {
    trim::pick [table {10.0 11.0 12.0 13.0}] 11.1
} 1

test pick-6 {a table that is not monotonic still gives the nearest code and says so} -body {
    trim::pick [table {10.0 11.0 13.5 11.95 12.6}] 12.0
} -result 3 -errorOutput {trim: gain is not monotonic in the code (code 3 gives 11.950 dB, code 2 gives 13.500 dB), nearest code taken
}

test pick-7 {a monotonic table says nothing} -body {
    trim::pick [table {10.0 11.0 12.0}]
} -result 2 -errorOutput {}

test pick-9 {the default target is 12.45 dB, neither 12.5 nor 12.4} {
    list [trim::pick [table {12.2 12.44 12.53}]] [trim::pick [table {12.38 12.47}]]
} {1 1}

test pick-8 {empty table fails} {
    catch {trim::pick {}}
} 1

# ------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------

test parse-1 {sixteen codes with their gains} {
    set table [trim::parse [case trim_ok.log]]
    list [dict size $table] [dict get $table 0] [dict get $table 15]
} {16 6.696 15.029}

test parse-2 {a missing code fails} -body {
    trim::parse [case trim_missing.log]
} -returnCodes error -result {no gain for code 11}

test parse-3 {a garbled gain fails} -body {
    trim::parse [case trim_garbled.log]
} -returnCodes error -match glob -result {gain at code 5 is not a number*}

test parse-4 {no output at all fails} -body {
    trim::parse ""
} -returnCodes error -result {no gain for code 0}

test parse-5 {a repeated or stray code fails} {
    list [catch {trim::parse "[case trim_ok.log]\ntrim_point 3 9.9"}] \
        [catch {trim::parse "[case trim_ok.log]\ntrim_point 16 9.9"}] \
        [catch {trim::parse "[case trim_ok.log]\ntrim_point 4"}]
} {1 1 1}

# ------------------------------------------------------------------
# Search deck
# ------------------------------------------------------------------

test body-1 {each bit is altered inside one loop over all codes} {
    set body [trim::body 1.2]
    list [regexp -all {alter vtrim[0-3] dc} $body] \
        [regexp {foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n} $body] \
        [regexp -all {\nend\n} $body] [regexp {sp lin 1 4e9 4e9} $body]
} {4 1 1 1}

test body-2 {weights of the bits follow trim[3] as MSB} {
    set body [trim::body 1.2]
    list [regexp {floor\(\$code/8\) - 2\*floor\(\$code/16\)\)\*1.2\n  alter vtrim3} $body] \
        [regexp {floor\(\$code/1\) - 2\*floor\(\$code/2\)\)\*1.2\n  alter vtrim0} $body]
} {1 1}

cleanupTests
