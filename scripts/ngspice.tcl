# ------------------------------------------------------------------
# ngspice.tcl   running ngspice and reading its results
# ------------------------------------------------------------------

namespace eval ngspice {}
namespace eval bench {}

# ------------------------------------------------------------------
# Header and deck
# ------------------------------------------------------------------

proc ngspice::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this bench must run under signoff"
    }
    return $::env($name)
}

# Drops the _mismatch sections and optionally replaces .temp and .param vdd
proc ngspice::rewrite_header {text plain temp vdd} {
    set lines {}
    set seen_temp 0
    set seen_vdd 0
    foreach line [split $text \n] {
        if {$plain && [regexp -nocase {^(\s*\.lib\s+\S+\s+\S+)_mismatch\s*$} $line -> kept]} {
            set line $kept
        }
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            incr seen_temp
            if {$temp ne ""} {
                set line ".temp $temp"
            }
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            incr seen_vdd
            if {$vdd ne ""} {
                set line ".param vdd=$vdd"
            }
        }
        lappend lines $line
    }
    if {$temp ne "" && $seen_temp != 1} {
        error "header holds $seen_temp .temp lines, expected one"
    }
    if {$vdd ne "" && $seen_vdd != 1} {
        error "header holds $seen_vdd .param vdd lines, expected one"
    }
    return [join $lines \n]
}

proc ngspice::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ngspice::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Header, cells and top in front of the bench's own lines. -cells puts
# another cell netlist, such as the model's, in place of signoff's.
proc ngspice::deck {title body args} {
    set options [dict merge {-plain 0 -temp "" -vdd "" -cells ""} $args]
    set header [rewrite_header [read_file [environment SIGNOFF_HEADER]] \
        [dict get $options -plain] [dict get $options -temp] [dict get $options -vdd]]
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells [environment SIGNOFF_NETLIST]
    }
    if {![file readable $cells]} {
        error "cannot read the cell netlist $cells"
    }
    set includes [list ".include $cells"]
    foreach name {tma2x2 external} {
        set path [file normalize spice/$name.spice]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend includes ".include $path"
    }
    return [join [list "* $title" $header {*}$includes $body ".end" ""] \n]
}

# ------------------------------------------------------------------
# Run and log
# ------------------------------------------------------------------

# Lines that void a run even when ngspice exits 0
proc ngspice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {(^|\s)error\M|timestep too small|simulation\(s\) aborted|no such vector|no such variable|fatal|can't evaluate|iteration limit|too many args} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# The log holds what ngspice prints on stdout and NAME.err its messages,
# because notes on stderr can land inside a line of a long print when
# both go to one file.
proc ngspice::run {name text} {
    set folder [environment SIGNOFF_DIR]
    environment SPICE_USERINIT_DIR
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    write_file $deck $text
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>"$4"} \
            sh $folder $deck $log $messages
    } message]
    if {![file exists $log] || ![file exists $messages]} {
        error "ngspice wrote no log for $deck"
    }
    set output [read_file $log]
    if {$status} {
        error "ngspice failed on $deck, see $log and $messages"
    }
    foreach path [list $log $messages] text [list $output [read_file $messages]] {
        set found [errors $text]
        if {[llength $found]} {
            error "ngspice reported an error in $path: [lindex $found 0]"
        }
    }
    return $output
}

# print lines for a list of vectors, a few at a time, because ngspice
# refuses a print with too many arguments
proc ngspice::print_lines {names {count 40}} {
    set lines {}
    for {set first 0} {$first < [llength $names]} {incr first $count} {
        lappend lines "print [join [lrange $names $first [expr {$first + $count - 1}]]]"
    }
    return $lines
}

# Fields of every log line that starts with the tag
proc ngspice::tagged {text tag} {
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $tag} {
            lappend rows [lrange $fields 1 end]
        }
    }
    return $rows
}

# Value of a vector from its one 'name = value' line, as print writes it;
# a missing or repeated line fails, because print drops an unknown name
proc ngspice::printed {log name} {
    set rows [tagged $log $name]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 2 || [lindex $rows 0 0] ne "="} {
        error "log holds no single value of $name"
    }
    return [number [lindex $rows 0 1] $name]
}

proc ngspice::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# ------------------------------------------------------------------
# ASCII raw files
# ------------------------------------------------------------------

# Returns a dict of name -> list of values, complex values as {re im}.
# Only the first vector of a repeated name is kept.
proc ngspice::read_raw {path} {
    set lines [split [read_file $path] \n]
    set count -1
    set points -1
    set complex 0
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            set complex [expr {[lsearch $flags complex] >= 0}]
        } elseif {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            break
        }
    }
    if {$count < 1 || $points < 1} {
        error "$path has no variable or point count"
    }
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        incr index
        if {[llength $fields] < 2 || [lindex $fields 0] ne $i} {
            error "$path: garbled variable line [expr {$index}]"
        }
        lappend names [lindex $fields 1]
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "$path: no Values: line after the variables"
    }
    incr index
    set values {}
    foreach line [lrange $lines $index end] {
        lappend values {*}[regexp -all -inline {\S+} $line]
    }
    if {[llength $values] != $points * ($count + 1)} {
        error "$path holds [llength $values] fields, expected [expr {$points * ($count + 1)}]"
    }
    set columns [dict create]
    foreach name $names {
        if {![dict exists $columns $name]} {
            dict set columns $name {}
        }
    }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $values $position] ne $p} {
            error "$path: point $p out of order"
        }
        incr position
        set kept [dict create]
        foreach name $names {
            set field [lindex $values $position]
            incr position
            if {[dict exists $kept $name]} {
                continue
            }
            dict set kept $name 1
            if {$complex} {
                set parts [split $field ,]
                if {[llength $parts] != 2} {
                    error "$path: '$field' of $name is not complex"
                }
                set value [list [number [lindex $parts 0] "$name at point $p"] \
                    [number [lindex $parts 1] "$name at point $p"]]
                if {$name eq [lindex $names 0]} {
                    set value [lindex $value 0]
                }
            } else {
                set value [number $field "$name at point $p"]
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# ------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------

# Supply through 1 nH and 0.2 ohm, the feed pins through their external
# chokes from the same supply, en and trim through 100 ohm with 1 ns
# edges. Every source carries its DC level, so .op, .sp and .noise see the
# code while a transient sees the ramp and the edges. -noiseless keeps the
# bench resistors out of a .noise run, and -steady leaves out the ramp and
# edges, so that a transient starts from the operating point.
proc bench::sources {code args} {
    set options [dict merge {-ramp 1e-6 -edge 1e-6 -noiseless 0 -steady 0} $args]
    set ramp [dict get $options -ramp]
    set edge [dict get $options -edge]
    set quiet [expr {[dict get $options -noiseless] ? " noisy=0" : ""}]
    set top [expr {$edge + 1e-9}]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code '$code' is outside 0 to 15"
    }
    set supply "pwl(0 0 $ramp {vdd})"
    set enable "pwl(0 0 $edge 0 $top {vdd})"
    if {[dict get $options -steady]} {
        set supply ""
        set enable ""
    }
    set lines [list \
        [string trimright "vsupply supply 0 dc {vdd} $supply"] \
        "lsupply supply supply_l 1n" \
        "rsupply supply_l vdd 0.2$quiet" \
        [string trimright "venable enable_source 0 dc {vdd} $enable"] \
        "renable enable_source en 100$quiet"]
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        set edges [expr {[dict get $options -steady] ? "" : " pwl(0 0 $edge 0 $top $level)"}]
        lappend lines \
            "vtrim$bit trim${bit}_source 0 dc $level$edges" \
            "rtrim$bit trim${bit}_source trim$bit 100$quiet"
    }
    lappend lines \
        "xdut rf_in rf_out en trim3 trim2 trim1 trim0 vdd 0 feed_mid feed_out tma2x2" \
        "xchoke_mid feed_mid supply 0 external_choke" \
        "xchoke_out feed_out supply 0 external_choke"
    return [join $lines \n]
}

# S-parameters from 0.1 to 20 GHz at a code; 50 MHz steps put 0.5, 4 and
# 8 GHz on the grid. Returns the columns of NAME.raw, which must hold the
# frequency and every vector asked for.
# -low adds a sweep from 1 MHz to 0.5 GHz, written to NAME_low.raw.
proc bench::sparam {name code vectors args} {
    set options [dict merge {-low 0} $args]
    set low [dict get $options -low]
    dict unset options -low
    set lines [list [sources $code] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set filetype=ascii" \
        "sp lin 399 0.1e9 20e9" \
        "write $name.raw $vectors"]
    if {$low} {
        lappend lines "sp dec 40 1e6 0.5e9" "write ${name}_low.raw s_2_1"
    }
    lappend lines "rusage all" ".endc"
    return [run_deck $name $code [join $lines \n] [list frequency {*}$vectors] {*}$options]
}

# Output noise from 0.5 to 8 GHz at a code, with the source at 290 K
# (16.85 C) and a noiseless load, so that F follows the standard
# definition; bench resistors make no noise. An empty vector list writes
# every vector, each source's share included.
proc bench::noise {name code vectors} {
    set body [join [list [sources $code -noiseless 1] \
        "vinput source_node 0 dc 0 ac 1" \
        "rsource source_node rf_in 50 temp=16.85" \
        "rload rf_out 0 50 noisy=0" \
        ".control" \
        "noise v(rf_out) vinput lin 151 0.5e9 8e9 1" \
        "setplot noise1" \
        "set filetype=ascii" \
        "write $name.raw $vectors" \
        "rusage all" \
        ".endc"] \n]
    return [run_deck $name $code $body {frequency onoise_spectrum onoise_rsource}]
}

# Operating point at a code, with the ports shorted; returns the log,
# which holds the probes as 'name = value' lines
proc bench::operating_point {name code probes} {
    set body [join [list [sources $code] \
        "vport1 rf_in 0 dc 0 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 portnum 2 z0 50" \
        ".control" \
        "op" \
        {*}[ngspice::print_lines $probes] \
        "rusage all" \
        ".endc"] \n]
    return [ngspice::run $name [ngspice::deck "$name at code $code" $body]]
}

# Runs one deck and returns the columns of its raw file
proc bench::run_deck {name code body needed args} {
    ngspice::run $name [ngspice::deck "$name at code $code" $body {*}$args]
    set columns [ngspice::read_raw [file join [ngspice::environment SIGNOFF_DIR] $name.raw]]
    foreach vector $needed {
        if {![dict exists $columns $vector]} {
            error "$name.raw holds no $vector"
        }
    }
    return $columns
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

proc bench::figure {name value {format %.4g}} {
    ngspice::number $value $name
    puts "$name = [format $format $value]"
}

# Messages on stderr never take the figure form, so '=' is replaced
proc bench::say {message} {
    puts stderr [string map {= :} $message]
}

proc bench::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        say "[file tail $::argv0]: $message"
        exit 1
    }
}

# ------------------------------------------------------------------
# Netlist hierarchy
# ------------------------------------------------------------------

# Text of a netlist with its .include files, paths relative to the
# project root or to the including file
proc ngspice::expand {path {depth 0}} {
    if {$depth > 8} {
        error "includes nested too deep at $path"
    }
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set found ""
            foreach candidate [list $name [file join [file dirname $path] $name]] {
                if {[file readable $candidate]} {
                    set found $candidate
                    break
                }
            }
            if {$found eq ""} {
                error "$path includes $name, which cannot be read"
            }
            lappend lines [expand $found [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Lines of a netlist with each continuation joined to its line
proc ngspice::joined {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Dict of subcircuit -> instance -> subcircuit it calls, for x lines
proc ngspice::subckts {text} {
    set result [dict create]
    set current ""
    foreach line [joined $text] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set result $current [dict create]
        } elseif {[regexp {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp {^x\S*} $line]} {
            set fields [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            set model ""
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] < 0} {
                    set model $field
                } else {
                    break
                }
            }
            if {$model eq ""} {
                error "no subcircuit name on '$line'"
            }
            dict set result $current [lindex $fields 0] $model
        }
    }
    return $result
}

# Chain of {instance subcircuit} pairs from the top subcircuit down to
# the device that owns a .noise source name such as n.xdut.xt1a.xm1.nsg13_lv_nmos
proc ngspice::owners {hierarchy top path} {
    set chain {}
    set current $top
    foreach instance $path {
        if {![dict exists $hierarchy $current $instance]} {
            break
        }
        set model [dict get $hierarchy $current $instance]
        lappend chain [list $instance $model]
        if {![dict exists $hierarchy $model]} {
            break
        }
        set current $model
    }
    return $chain
}

source [file join [file dirname [info script]] devices.tcl]
