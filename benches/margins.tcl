# ------------------------------------------------------------------
# margins.tcl   Vds - Vdsat of every MOS device after trim
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

set models {sg13_lv_nmos sg13_lv_pmos}

# ------------------------------------------------------------------
# Devices left out of the least margin
# ------------------------------------------------------------------
# Switches and devices that are off in operation carry no bias current
# or sit in triode by design:
#   xbias.xmpd              en pull-down, on with no current
#   xbias.xmenp xmenn       en inverter
#   xbias.xmtp* xmtn*       trim inverters
#   xbias.xmoffp xmoffn     enable clamps of the multiplier, off
#   xbias.xmoff1 xmoff2     enable clamps of vb1 and vb2, off
#   xbias.xmsp xmss xmsk    start-up detector, idle once biased
#   xbias.xmsi              start-up injector, off
#   xbias.xms1* xms2*       leg switches, in triode
#   xbias.xmd1N xmd2N       mirror legs of trim bits at 0, off
set switches {
    xbias.xmpd xbias.xmenp xbias.xmenn xbias.xmtp* xbias.xmtn*
    xbias.xmoffp xbias.xmoffn xbias.xmoff1 xbias.xmoff2
    xbias.xmsp xbias.xmss xbias.xmsk xbias.xmsi
    xbias.xms1* xbias.xms2*
}

# A device counted in the least margin must carry at least this
set least_current 1e-6

# Instance paths below the top of every MOS device in the IP
proc devices {hierarchy model_names {current tma2x2} {prefix ""}} {
    set found {}
    dict for {instance model} [dict get $hierarchy $current] {
        if {[lsearch -exact $model_names $model] >= 0} {
            lappend found [list $prefix$instance $model]
        } elseif {[dict exists $hierarchy $model]} {
            lappend found {*}[devices $hierarchy $model_names $model "$prefix$instance."]
        }
    }
    return $found
}

bench::main {
    lassign [trim::search] code table

    set hierarchy [ngspice::subckts "[ngspice::expand spice/tma2x2.spice]\n[ngspice::read_file $env(SIGNOFF_NETLIST)]"]
    set found [devices $hierarchy $models]
    if {![llength $found]} {
        error "no MOS device under tma2x2"
    }

    # Legs of the trim bits that the code leaves at 0
    set left_out $switches
    foreach bit {3 2 1 0} {
        if {!(($code >> $bit) & 1)} {
            lappend left_out xbias.xmd1$bit xbias.xmd2$bit
        }
    }
    foreach pattern $left_out {
        set matched 0
        foreach entry $found {
            if {[string match $pattern [lindex $entry 0]]} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            error "no device matches $pattern, so the list of switches is out of date"
        }
    }

    # ------------------------------------------------------------------
    # Operating point at the corner
    # ------------------------------------------------------------------

    set names {}
    foreach entry $found {
        lassign $entry path model
        foreach parameter {vds vdss ids} {
            lappend names "@n.xdut.$path.n$model\[$parameter\]"
        }
    }
    set body [join [list [bench::sources $code] \
        "vport1 rf_in 0 dc 0 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 portnum 2 z0 50" \
        ".control" \
        "op" \
        "print [join $names]" \
        "rusage all" \
        ".endc"] \n]
    set log [ngspice::run margins [ngspice::deck "margins at code $code" $body]]

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    # PSP reports PMOS voltages with the NMOS sign, so magnitudes serve both
    set least ""
    foreach entry $found {
        lassign $entry path model
        set base "@n.xdut.$path.n$model"
        set vds [expr {abs([ngspice::printed $log "$base\[vds\]"])}]
        set vdss [expr {abs([ngspice::printed $log "$base\[vdss\]"])}]
        set current [expr {abs([ngspice::printed $log "$base\[ids\]"])}]
        set margin [expr {1e3 * ($vds - $vdss)}]
        bench::figure "margin_[string map {. _} $path]_mv" $margin %.1f

        set counted 1
        foreach pattern $left_out {
            if {[string match $pattern $path]} {
                set counted 0
                break
            }
        }
        if {!$counted} {
            continue
        }
        if {$current < $least_current} {
            error [format "%s carries %.3g A, so either it is off and belongs with the switches or the op settled unbiased" $path $current]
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
