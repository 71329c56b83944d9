# ------------------------------------------------------------------
# trim.tcl   trim code search on S21 at 4 GHz
# ------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

# 12.45 dB rather than 12.5: at ss with low resistors and high
# capacitors the code nearest 12.5 dB takes the gain over 13 dB at
# 1.26 V and 0 C, and the next code down still holds 11 dB at 1.14 V
# and 85 C.
namespace eval trim {
    variable target_db 12.45
    variable frequency 4e9
}

# ------------------------------------------------------------------
# Pure parts
# ------------------------------------------------------------------

# Every code from 0 to 15 exactly once, each with a finite gain
proc trim::parse {log} {
    set table [dict create]
    foreach fields [ngspice::tagged $log trim_point] {
        if {[llength $fields] != 2} {
            error "garbled trim point '$fields'"
        }
        lassign $fields code gain
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "trim point with code '$code'"
        }
        if {[dict exists $table $code]} {
            error "trim point for code $code given twice"
        }
        dict set table $code [ngspice::number $gain "gain at code $code"]
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $table $code]} {
            error "no gain for code $code"
        }
    }
    return $table
}

# Nearest code to the target; a tie goes to the lower code, which draws
# less current
proc trim::pick {table {target ""}} {
    variable target_db
    if {$target eq ""} {
        set target $target_db
    }
    set codes [lsort -integer [dict keys $table]]
    if {![llength $codes]} {
        error "empty trim table"
    }
    set best ""
    foreach code $codes {
        set distance [expr {abs([dict get $table $code] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }

    set previous ""
    foreach code $codes {
        set gain [dict get $table $code]
        if {$previous ne "" && $gain <= $previous} {
            bench::say "trim: gain is not monotonic in the code (code $code gives [format %.3f $gain] dB, code [expr {$code - 1}] gives [format %.3f $previous] dB), nearest code taken"
            break
        }
        set previous $gain
    }
    return $best
}

# ------------------------------------------------------------------
# Search deck
# ------------------------------------------------------------------

# One run: each code is applied by altering the trim sources, then a
# one-point .sp at 4 GHz, which solves its own operating point
proc trim::body {level} {
    variable frequency
    set lines [list [bench::sources 8] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"]
    foreach bit {3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines \
            "  let level = (floor(\$code/$weight) - 2*floor(\$code/[expr {2 * $weight}]))*$level" \
            "  alter vtrim$bit dc = \$&level"
    }
    lappend lines \
        "  sp lin 1 $frequency $frequency" \
        "  let gain = db(s_2_1)" \
        "  echo trim_point \$code \$&gain" \
        "end" \
        "rusage all" \
        ".endc"
    return [join $lines \n]
}

# Runs at the corner's process, trim_vdd and trim_temp, without mismatch,
# and returns the code with its table of code -> S21 in dB
proc trim::search {} {
    set vdd [ngspice::number [ngspice::environment SIGNOFF_TRIM_VDD] SIGNOFF_TRIM_VDD]
    set temp [ngspice::number [ngspice::environment SIGNOFF_TRIM_TEMP] SIGNOFF_TRIM_TEMP]
    set deck [ngspice::deck "trim search" [body $vdd] -plain 1 -temp $temp -vdd $vdd]
    set log [ngspice::run trim $deck]
    set table [parse $log]
    set code [pick $table]

    set lines {}
    dict for {entry gain} $table {
        lappend lines [format "%2d  %8.3f" $entry $gain]
    }
    ngspice::write_file [file join $::env(SIGNOFF_DIR) trim.txt] "[join $lines \n]\n"
    bench::say "trim: code $code, [format %.3f [dict get $table $code]] dB at 4 GHz"
    return [list $code $table]
}
