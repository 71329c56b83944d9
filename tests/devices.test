# ------------------------------------------------------------------
# devices.test   MOS devices of the gain cells found by nets
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc cell {name} {
    devices::mos [ngspice::read_file [case $name]]
}

# Names of the devices of each role, CS first
proc roles {found cell} {
    set result {}
    foreach role {cs cascode} {
        set names {}
        foreach device [devices::role $found $cell $role] {
            lappend names [dict get $device name]
        }
        lappend result $names
    }
    return $result
}

# ------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------

test mos-1 {terminals, model and parameters of a continued line} {
    set device [lindex [dict get [cell cell_cs_first.spice] gain_cell_t1] 0]
    list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device s] \
        [dict get $device b] [dict get $device model] [dict get $device parameters]
} {x0 cs_drain g vss vss sg13_lv_nmos {w 100u l 0.13u ng 50 ad 13.6p as 15.2p pd 0.1m ps 0.12m}}

test mos-2 {upper-case nets and model in lower case, two continuation lines} {
    set device [lindex [dict get [cell cell_cs_first.spice] gain_cell_t1] 1]
    list [dict get $device name] [dict get $device d] [dict get $device g] [dict get $device s] \
        [dict get $device model] [dict get $device parameters]
} {x1 d vcas cs_drain sg13_lv_nmos {w 100u l 0.13u ng 50 ad 13.6p as 13.6p pd 0.1m ps 0.1m}}

test mos-3 {capacitors and kit capacitors are no MOS devices} {
    llength [dict get [cell cell_cs_first.spice] gain_cell_t1]
} 2

test mos-4 {a device line short of a net fails} -body {
    cell cell_garbled.spice
} -returnCodes error -match glob -result {garbled MOS device line in gain_cell_t1: 'x1 d vcas cs_drain sg13_lv_nmos *}

test mos-5 {a stray field, a parameter without value or a model not last fails} {
    list [catch {devices::mos ".subckt c d g vcas vss\nX0 d g vss vss sg13_lv_nmos w=1u 4\n.ends"}] \
        [catch {devices::mos ".subckt c d g vcas vss\nX0 d g vss vss sg13_lv_nmos w= l=1u\n.ends"}] \
        [catch {devices::mos ".subckt c d g vcas vss\nX0 d g vss vss sg13_lv_nmos 2 w=1u\n.ends"}] \
        [catch {devices::mos ".subckt c d g vcas vss\nX0 d g vss vss sg13_lv_nmos w=1u\n.ends"}]
} {1 1 1 0}

test mos-6 {spaces around = are read} {
    dict get [lindex [dict get [devices::mos ".subckt c a\nx5 d g s b sg13_lv_pmos w = 2u l= 0.13u\n.ends"] c] 0] parameters
} {w 2u l 0.13u}

# ------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------

test role-1 {CS first} {
    roles [cell cell_cs_first.spice] gain_cell_t1
} {x0 x1}

test role-2 {cascode first, upper-case nets and subcircuit line} {
    roles [cell cell_cascode_first.spice] gain_cell_t2
} {x1 x0}

test role-3 {parallel devices of a role are all kept, in netlist order} {
    roles [cell cell_split.spice] gain_cell_t1
} {{x0 x2 x4} {x1 x3}}

test role-7 {fingers with drain and source exchanged keep their roles} {
    roles [cell cell_exchanged.spice] gain_cell_t1
} {{x1 x3} {x0 x2}}

test role-4 {a role that matches no device fails} -body {
    devices::role [cell cell_no_cs.spice] gain_cell_t1 cs
} -returnCodes error -result {no device of gain_cell_t1 has g on g and s on vss, so it has no cs}

test role-5 {the other role of that cell is still found} {
    dict get [lindex [devices::role [cell cell_no_cs.spice] gain_cell_t1 cascode] 0] name
} x0

test role-6 {a cell missing from the netlist or an unknown role fails} {
    list [catch {devices::role [cell cell_cs_first.spice] gain_cell_t2 cs}] \
        [catch {devices::role [cell cell_cs_first.spice] gain_cell_t1 mirror}]
} {1 1}

test matching-1 {net names compare without case} {
    set found [devices::mos ".subckt c a\nX7 OUT IN VSS VSS sg13_lv_nmos\n.ends"]
    llength [devices::matching [dict get $found c] {d Out g iN}]
} 1

# ------------------------------------------------------------------
# Instances of the top
# ------------------------------------------------------------------

test instance-1 {the cell that an instance calls, and the probe of its device} {
    set text "[ngspice::read_file [case hierarchy.spice]]\n[ngspice::read_file [case cell_split.spice]]"
    set devices [devices::of_instance [ngspice::subckts $text] [devices::mos $text] xt1a cs]
    set probes {}
    foreach device $devices {
        lappend probes [devices::probe xt1a.[dict get $device name] [dict get $device model] vds]
    }
    set probes
} {{@n.xdut.xt1a.x0.nsg13_lv_nmos[vds]} {@n.xdut.xt1a.x2.nsg13_lv_nmos[vds]} {@n.xdut.xt1a.x4.nsg13_lv_nmos[vds]}}

test instance-2 {an instance that the top lacks fails} -body {
    set text "[ngspice::read_file [case hierarchy.spice]]\n[ngspice::read_file [case cell_split.spice]]"
    devices::of_instance [ngspice::subckts $text] [devices::mos $text] xt2a cs
} -returnCodes error -result {no instance xt2a in tma2x2}

test netlist-1 {the real top with an extracted cell as the bench's netlist} -setup {
    set saved [pwd]
    cd $root
    set env(SIGNOFF_NETLIST) [case cell_cascode_first.spice]
} -body {
    set text [devices::netlist]
    set hierarchy [ngspice::subckts $text]
    set found [devices::mos $text]
    set names {}
    foreach cell {xt2a xt2b} {
        foreach role {cs cascode} {
            foreach device [devices::of_instance $hierarchy $found $cell $role] {
                lappend names $cell.[dict get $device name]
            }
        }
    }
    list $names [catch {devices::of_instance $hierarchy $found xt1a cs}]
} -cleanup {
    cd $saved
    unset env(SIGNOFF_NETLIST)
} -result {{xt2a.x1 xt2a.x0 xt2b.x1 xt2b.x0} 1}

test netlist-2 {no SIGNOFF_NETLIST fails} -setup {
    array unset env SIGNOFF_NETLIST
} -body {
    devices::netlist
} -returnCodes error -match glob -result {SIGNOFF_NETLIST is not set*}

cleanupTests
