# ------------------------------------------------------------------
# gain_cell.tcl   cascode gain cell drawing for both tiers
# ------------------------------------------------------------------

# Generator geometry of 0.13 um fingers
set pitch     0.51
set ring_gap  1.0
set contact   0.50
set strap     0.1

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc strip_x {index} {
    return [expr {$::pitch * ($index + 1)}]
}

proc ring_height {width} {
    return [expr {$width + 0.74 + 2 * $::ring_gap}]
}

proc bus_offset {width} {
    return [expr {$width / 2.0 + 0.22}]
}

# Via1 at the outer end of a strip's contact, on Metal1 grown 0.05 um
# past it, and a Metal2 pad grown outward to the minimum Metal2 area
# with Via2 at its far end. Returns the y where a Metal3 strap starts.
proc strip_stack {x center direction length} {
    set end   [expr {$center + $direction * $length / 2.0}]
    set lower [expr {$end - $direction * 0.095}]
    set inner [expr {$lower - $direction * 0.145}]
    set outer [expr {$inner + $direction * 0.75}]
    set upper [expr {$outer - $direction * 0.15}]
    rect m1   [expr {$x - 0.13}] [expr {min($end, $end + $direction * 0.05)}] \
              [expr {$x + 0.13}] [expr {max($end, $end + $direction * 0.05)}]
    rect via1 [expr {$x - 0.1}] [expr {$lower - 0.1}] [expr {$x + 0.1}] [expr {$lower + 0.1}]
    rect m2   [expr {$x - 0.1}] [expr {min($inner, $outer)}] [expr {$x + 0.1}] [expr {max($inner, $outer)}]
    rect via2 [expr {$x - 0.1}] [expr {$upper - 0.1}] [expr {$x + 0.1}] [expr {$upper + 0.1}]
    return [expr {$upper - $direction * 0.15}]
}

proc strap {x y1 y2} {
    rect m3 [expr {$x - $::strap}] [expr {min($y1, $y2)}] [expr {$x + $::strap}] [expr {max($y1, $y2)}]
}

# Source and drain contacts are cut to two per strip, or to the
# generator's 20 percent floor on wide fingers, to shorten the facing
# Metal1 of the source and drain strips. Vias are drawn by strip_stack.
proc mos_params {width fingers} {
    set coverage [expr {max(20.0, 100.0 * $::contact / ($width - 0.14))}]
    return [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
        w $width l 0.13 nf $fingers conn_gates 1 guard 1 full_metal 0 \
        topc 1 botc 1 doports 0 diffcov $coverage \
        viasrc 0 viadrn 0 set_y_to_guard $::ring_gap]]
}

# ------------------------------------------------------------------
# CS device under its cascode
# ------------------------------------------------------------------
# The cascode sits straight above the CS device and the two tap rings
# share the row between them. Each ring is set back 1 um from the gate
# buses and carries metal only over its contacts, to keep vss off g.
# Draws into the cell being edited and returns the edges and rows that
# the caller connects to. The gain cells and the replicas of bias_gen
# both use it.

proc draw_pair {fingers cs_width cascode_width d_width vss_width} {
    global pitch contact strap

    set cs_height      [ring_height $cs_width]
    set cascode_height [ring_height $cascode_width]
    set cs_center      [expr {$cs_height / 2.0}]
    set cascode_center [expr {$cs_height + $cascode_height / 2.0}]
    set top            [expr {$cs_height + $cascode_height}]

    box values 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_nmos cs {*}[mos_params $cs_width $fingers]
    box values 0um [format %.3fum $cs_height] 0um [format %.3fum $cs_height]
    magic::gencell sg13g2::sg13_lv_nmos cascode {*}[mos_params $cascode_width $fingers]

    # Contact lengths drawn, the wide fingers' floor rounded down to 10 nm
    set cs_contact      $contact
    set cascode_contact [expr {max($contact, floor(20.0 * ($cascode_width - 0.14)) / 100.0)}]

    set width   [expr {$pitch * ($fingers + 2)}]
    set column  0.6
    set left    [expr {-0.5 - $column}]
    set right   [expr {$width + 0.5}]
    set feed    [expr {$right + $column}]

    # Gate bus rows of each device (Metal2, widened over the generator's)
    set g_low     [expr {$cs_center - [bus_offset $cs_width]}]
    set g_high    [expr {$cs_center + [bus_offset $cs_width]}]
    set vcas_low  [expr {$cascode_center - [bus_offset $cascode_width]}]
    set vcas_high [expr {$cascode_center + [bus_offset $cascode_width]}]

    # ------------------------------------------------------------------
    # Source and drain straps (Metal3)
    # ------------------------------------------------------------------
    # Straps leave each contact from its outer end only: CS sources down
    # to vss, cascode drains up to d, and each CS drain straight up to the
    # cascode source above it, so no two nets run side by side in Metal3.
    # A bar across the shared tap row joins the cs_drain straps.

    set vss_top  -0.35
    set d_bottom [expr {$vcas_high + 0.145 + 0.6}]
    set d_top    [expr {$d_bottom + $d_width}]

    set cs_strips [expr {$fingers + 1}]
    for {set k 0} {$k < $cs_strips} {incr k} {
        set x [strip_x $k]
        if {$k % 2} {
            # CS source down to vss
            set start [strip_stack $x $cs_center -1 $cs_contact]
            strap $x $start $vss_top
        } else {
            # CS drain up to the cascode source
            set start [strip_stack $x $cs_center 1 $cs_contact]
            set end   [strip_stack $x $cascode_center -1 $cascode_contact]
            strap $x $start $end
        }
    }

    for {set k 1} {$k <= $fingers} {incr k 2} {
        # cascode drain up to d
        set x [strip_x $k]
        set start [strip_stack $x $cascode_center 1 $cascode_contact]
        strap $x $start $d_bottom
    }

    # cs_drain bar over the shared tap row, clear of both gate buses
    rect m3 [expr {[strip_x 0] - $strap}] [expr {$cs_height - 0.2}] [expr {[strip_x $fingers] + $strap}] [expr {$cs_height + 0.2}]

    # d bus on the far side of the cascode
    set d_right [expr {[strip_x $fingers] + 0.5}]
    rect m3 $left $d_bottom $d_right $d_top

    # ------------------------------------------------------------------
    # Gate feeds
    # ------------------------------------------------------------------
    # Metal2 columns 0.6 um wide join the two gate buses of each device at
    # both ends. The ports are on the left columns. A bar from the left g
    # column to the right one over the CS added about 3 fF to g, so the
    # right columns are fed through the buses alone.

    foreach {low high} [list $g_low $g_high $vcas_low $vcas_high] {
        foreach y [list $low $high] {
            rect m2 $left [expr {$y - 0.145}] $feed [expr {$y + 0.145}]
        }
        rect m2 $left [expr {$low - 0.145}] [expr {$left + $column}] [expr {$high + 0.145}]
        rect m2 $right [expr {$low - 0.145}] $feed [expr {$high + 0.145}]
    }

    # ------------------------------------------------------------------
    # Substrate tie and vss bus
    # ------------------------------------------------------------------

    set vss_bottom [expr {$vss_top - $vss_width}]
    rect m3 $left $vss_bottom $right $vss_top

    # ring sides joined in Metal1 and tied to the bus at their feet
    foreach x [list 0 $width] {
        rect m1 [expr {$x - 0.08}] -0.9 [expr {$x + 0.08}] [expr {$top - 0.4}]
        rect m1 [expr {$x - 0.2}] -0.9 [expr {$x + 0.2}] -0.4
        rect via1 [expr {$x - 0.1}] -0.76 [expr {$x + 0.1}] -0.56
        rect m2 [expr {$x - 0.15}] -0.9 [expr {$x + 0.15}] -0.4
        rect via2 [expr {$x - 0.1}] -0.76 [expr {$x + 0.1}] -0.56
    }

    return [dict create left $left right $right feed $feed \
        d_bottom $d_bottom d_top $d_top g_low $g_low g_high $g_high \
        vcas_low $vcas_low vcas_high $vcas_high vss_bottom $vss_bottom vss_top $vss_top]
}

# ------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------

proc draw_gain_cell {cell values} {
    dict with values {}

    # Generated subcells get random names, kept from run to run by the seed
    random seed 1
    load $cell

    set pair [draw_pair $fingers $cs_width $cascode_width $d_width $vss_width]
    dict with pair {}

    rect m4 $left $vss_bottom $right -0.6
    rect via3 [expr {$left + 0.2}] -1.6 [expr {$right - 0.2}] -0.8
    rect via4 [expr {$left + 0.2}] [expr {$vss_bottom + 0.2}] [expr {$right - 0.2}] -2.1

    # ------------------------------------------------------------------
    # vcas decoupling, 2 by 2 cmim units
    # ------------------------------------------------------------------

    # Plates of a unit: bottom (Metal5) 0.6 um and top (TopMetal1) -0.2 um
    # around the MIM, units 0.6 um apart
    set plate  [expr {$unit + 1.2}]
    set cap_x  [expr {$left + $plate + 0.6}]
    set cap_y  [expr {$vss_bottom - 0.8 - $plate}]
    box values [format %.3fum $cap_x] [format %.3fum $cap_y] [format %.3fum $cap_x] [format %.3fum $cap_y]
    set mim [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit nx 2 ny 2 doports 0]]
    magic::gencell sg13g2::cap_cmim decoupling {*}$mim

    # bottom plates joined, and tied to vss under the bus
    rect m5 [expr {$cap_x - 0.6}] [expr {$cap_y - $plate}] $cap_x [expr {$cap_y + $plate}]
    rect m5 $left [expr {$cap_y + $plate}] $feed -0.6

    # top plates joined across the columns
    rect m6 [expr {$cap_x - 1.4}] [expr {$cap_y + 10}] [expr {$cap_x + 0.8}] [expr {$cap_y + 12}]

    # top plate up to the right vcas column: TopMetal1 tab, Metal5 island,
    # Metal4 riser, over a top plate of the right column and clear of g
    set riser_left  [expr {max($feed + 0.8, $cap_x + 0.8)}]
    set riser_right [expr {$riser_left + 2.5}]
    rect m6 $riser_left [expr {$cap_y + $plate - 2.0}] $riser_right 0.0
    rect m5 $riser_left -3.0 $riser_right 0.0
    rect via5 [expr {$riser_left + 0.5}] -1.5 [expr {$riser_right - 0.5}] -0.5
    rect m4 $riser_left -3.0 $riser_right [expr {$vcas_high + 0.145}]
    rect via4 [expr {$riser_left + 0.2}] -2.8 [expr {$riser_right - 0.2}] -2.1
    rect m3 $right [expr {$vcas_low - 0.145}] $feed [expr {$vcas_high + 0.145}]
    rect m4 $right [expr {$vcas_low - 0.145}] $riser_right [expr {$vcas_high + 0.145}]
    rect via2 [expr {$right + 0.2}] [expr {$vcas_low - 0.1}] [expr {$feed - 0.2}] [expr {$vcas_high + 0.1}]
    rect via3 [expr {$right + 0.2}] [expr {$vcas_low - 0.1}] [expr {$feed - 0.2}] [expr {$vcas_high + 0.1}]

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    pin d    1 m3 $left $d_bottom [expr {$left + 0.3}] $d_top
    pin g    2 m2 $left [expr {$g_low - 0.145}] [expr {$left + 0.3}] [expr {$g_high + 0.145}]
    pin vcas 3 m2 $left [expr {$vcas_low - 0.145}] [expr {$left + 0.3}] [expr {$vcas_high + 0.145}]
    pin vss  4 m3 $left $vss_bottom [expr {$left + 0.3}] $vss_top

    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}
