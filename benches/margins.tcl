# ------------------------------------------------------------------
# margins.tcl   Vds - Vdsat of every MOS device after trim
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

# ------------------------------------------------------------------
# Devices left out of the least margin
# ------------------------------------------------------------------
# Switches and devices that are off in operation carry no bias current
# or sit in triode by design. A device is left out when one of its
# terminals (d, g, s or b) sits on the net of a rule. In a net, {bit}
# stands for every trim bit, or under "at_0" for the bits that the code
# leaves at 0. Every rule must match a device, so that a stale rule is
# seen.
set rules {
    bias_gen  d  en           always  "en pull-down, on with no current"
    bias_gen  g  en           always  "en inverter, enable clamp of pbias, clamp switch"
    bias_gen  g  en_b         always  "enable clamps, start-up gate, feed-forward switch"
    bias_gen  g  trim[{bit}]  always  "trim inverters and leg gate switches"
    bias_gen  g  trim_b{bit}  always  "leg gate switches"
    bias_gen  d  sense        always  "start-up detector and its pull-down"
    bias_gen  g  sense        always  "start-up gate"
    bias_gen  g  kick         always  "start-up injector, off"
    bias_gen  d  hold         always  "vcas clamp sense and load, idle below the clamp level"
    bias_gen  g  hold         always  "vcas clamp pull-down"
    bias_gen  g  lg{bit}      at_0    "DAC legs of trim bits at 0, off"
    bias_gen  g  vdd          always  "dummy pmos fingers, start-up and en pull-downs"
    bias_gen  g  vss          always  "dummy nmos fingers"
}

# Cells whose devices are all CS or cascode, and all counted
set gain_cells {gain_cell_t1 gain_cell_t2}

# A device counted in the least margin must carry at least this
set least_current 1e-6

# Rules of the table for one code, as {cell terminal net reason}
proc expand_rules {rules code} {
    set expanded {}
    foreach {cell terminal net when reason} $rules {
        if {$terminal ni {d g s b} || $when ni {always at_0}} {
            error "rule '$cell $terminal $net $when' is not understood"
        }
        set nets [list $net]
        if {[string first "{bit}" $net] >= 0} {
            set nets {}
            foreach bit {3 2 1 0} {
                if {$when eq "always" || !(($code >> $bit) & 1)} {
                    lappend nets [string map [list "{bit}" $bit] $net]
                }
            }
        }
        foreach one $nets {
            lappend expanded [list $cell $terminal $one $reason]
        }
    }
    return $expanded
}

# Every MOS device under the top, as {path cell device}
proc walk {hierarchy found {current tma2x2} {prefix ""}} {
    set result {}
    if {[dict exists $found $current]} {
        foreach device [dict get $found $current] {
            lappend result [list $prefix[dict get $device name] $current $device]
        }
    }
    dict for {instance model} [dict get $hierarchy $current] {
        if {[dict exists $hierarchy $model]} {
            lappend result {*}[walk $hierarchy $found $model "$prefix$instance."]
        }
    }
    return $result
}

bench::main {
    lassign [trim::search] code table

    set text [devices::netlist]
    set mos [devices::mos $text]
    set found [walk [ngspice::subckts $text] $mos]
    if {![llength $found]} {
        error "no MOS device under tma2x2"
    }

    # ------------------------------------------------------------------
    # Devices counted and left out
    # ------------------------------------------------------------------

    set members [dict create]
    foreach cell $gain_cells {
        foreach role {cs cascode} {
            foreach device [devices::role $mos $cell $role] {
                dict lappend members $cell [dict get $device name]
            }
        }
    }

    set expanded [expand_rules $rules $code]
    set used [dict create]
    set counted {}
    foreach entry $found {
        lassign $entry path cell device
        if {[dict exists $members $cell]} {
            if {[dict get $device name] ni [dict get $members $cell]} {
                error "$path is neither the CS nor the cascode of $cell"
            }
            lappend counted $path
            continue
        }
        set reason ""
        foreach rule $expanded {
            lassign $rule rule_cell terminal net why
            if {$rule_cell eq $cell && [llength [devices::matching [list $device] [list $terminal $net]]]} {
                dict set used $rule 1
                if {$reason eq ""} {
                    set reason $why
                }
            }
        }
        if {$reason eq ""} {
            lappend counted $path
        } else {
            bench::say "margins: $path left out, $reason"
        }
    }
    foreach rule $expanded {
        if {![dict exists $used $rule]} {
            lassign $rule cell terminal net
            error "no device of $cell has $terminal on $net, so the rules are out of date"
        }
    }

    # ------------------------------------------------------------------
    # Operating point at the corner
    # ------------------------------------------------------------------

    set names {}
    foreach entry $found {
        lassign $entry path cell device
        foreach parameter {vds vdss ids} {
            lappend names [devices::probe $path [dict get $device model] $parameter]
        }
    }
    set log [bench::operating_point margins $code $names]

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    # PSP reports PMOS voltages with the NMOS sign, so magnitudes serve both
    set least ""
    foreach entry $found {
        lassign $entry path cell device
        set model [dict get $device model]
        set vds [expr {abs([ngspice::printed $log [devices::probe $path $model vds]])}]
        set vdss [expr {abs([ngspice::printed $log [devices::probe $path $model vdss]])}]
        set current [expr {abs([ngspice::printed $log [devices::probe $path $model ids]])}]
        set margin [expr {1e3 * ($vds - $vdss)}]
        bench::figure "margin_[string map {. _} $path]_mv" $margin %.1f

        if {[lsearch -exact $counted $path] < 0} {
            continue
        }
        if {$current < $least_current} {
            error [format "%s carries %.3g A, so either it is off and needs a rule or the op settled unbiased" $path $current]
        }
        if {$least eq "" || $margin < $least} {
            set least $margin
            set weakest $path
        }
    }
    bench::say [format "margins: least %.1f mV at %s" $least $weakest]
    bench::figure margin_min_mv $least %.1f
    bench::figure trim_code     $code %d
}
