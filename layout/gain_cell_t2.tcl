# ------------------------------------------------------------------
# gain_cell_t2.tcl   tier-2 cascode gain cell layout
# ------------------------------------------------------------------

set cell    gain_cell_t2
set fingers 25
set unit    18.5

# Geometry of the kit generator's 2 um by 0.13 um fingers
set pitch         0.51
set device_height 3.18
set strap         0.14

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
    return [expr {0.51 + $::pitch * $index}]
}

# Generated subcells get random names, kept from run to run by the seed
random seed 1
load $cell
box values 0um 0um 0um 0um

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# The cascode sits one pitch to the right of the CS device, so each
# cascode source lies over a CS drain, and the two tap rings share
# the row between them.

# The CS ring draws no contacts in its top row, which the cascode ring
# overlaps with its own contacts at another pitch
set mos [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
    w 2 l 0.13 nf $fingers conn_gates 1 guard 1 topc 1 botc 1 doports 0]]
magic::gencell sg13g2::sg13_lv_nmos cs {*}[dict replace $mos gtc 0]
box values [format %.3fum $pitch] [format %.3fum $device_height] [format %.3fum $pitch] [format %.3fum $device_height]
magic::gencell sg13g2::sg13_lv_nmos cascode {*}$mos

set width   [expr {3.06 + ($fingers - 4) * $pitch}]
set upper   $device_height
set column  1.6
set left    [expr {-0.5 - $column}]
set right   [expr {$width + 0.68}]
set feed    [expr {$right + $column}]

# Strip rows of a device, bottom and top gate buses (Metal2)
set strip_bottom 0.725
set strip_top    2.455
set bus_bottom   {0.225 0.515}
set bus_top      {2.665 2.955}

# ------------------------------------------------------------------
# Source and drain straps (Metal3)
# ------------------------------------------------------------------

set gap_bottom 2.70
set gap_top    [expr {$upper + 0.48}]

for {set k 0} {$k <= $fingers} {incr k} {
    set x [strip_x $k]
    if {$k % 2} {
        # CS source down to vss
        rect m3 [expr {$x - $strap}] -0.5 [expr {$x + $strap}] $strip_top
        rect via2 [expr {$x - 0.1}] 0.78 [expr {$x + 0.1}] 2.40
    } else {
        # CS drain up to the cs_drain bar
        rect m3 [expr {$x - $strap}] $strip_bottom [expr {$x + $strap}] $gap_top
        rect via2 [expr {$x - 0.1}] 0.78 [expr {$x + 0.1}] 2.40
    }
}
for {set j 0} {$j <= $fingers} {incr j} {
    set x [strip_x [expr {$j + 1}]]
    set y0 [expr {$upper + $strip_bottom}]
    set y1 [expr {$upper + $strip_top}]
    if {$j % 2} {
        # cascode source down to the cs_drain bar
        rect m3 [expr {$x - $strap}] $gap_bottom [expr {$x + $strap}] $y1
    } else {
        # cascode drain up to d
        rect m3 [expr {$x - $strap}] $y0 [expr {$x + $strap}] [expr {$upper + 3.6}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.055}] [expr {$x + 0.1}] [expr {$y1 - 0.055}]
}

# cs_drain bar between the devices
rect m3 [expr {[strip_x 0] - $strap}] $gap_bottom [expr {[strip_x [expr {$fingers + 1}]] + $strap}] $gap_top

# d bus above the cascode ring. The d and vss buses are 4 um wide, for
# the whole cell current at the kit's 2 mA/um in Metal3.
set d_bottom [expr {$upper + 3.5}]
set d_top    [expr {$d_bottom + 4.0}]
rect m3 $left $d_bottom $right $d_top

# ------------------------------------------------------------------
# Gate feeds
# ------------------------------------------------------------------
# Both gate buses of each device are fed at both ends from Metal2
# columns, and a Metal4 bar joins the left and right columns.

foreach {base y0 y1} [list 0 [lindex $bus_bottom 0] [lindex $bus_top 1] \
                           $upper [expr {$upper + [lindex $bus_bottom 0]}] [expr {$upper + [lindex $bus_top 1]}]] {
    foreach bus [list $bus_bottom $bus_top] {
        lassign $bus b0 b1
        rect m2 $left [expr {$base + $b0}] $right [expr {$base + $b1}]
    }
    foreach {x0 x1} [list $left [expr {$left + $column}] $right $feed] {
        rect m2 $x0 $y0 $x1 $y1
        rect m3 $x0 $y0 $x1 $y1
        rect via2 [expr {$x0 + 0.4}] $y0 $x1 $y1
        rect via3 [expr {$x0 + 0.4}] $y0 $x1 $y1
    }
}
set g_bar    [list [lindex $bus_bottom 0] [lindex $bus_top 1]]
set vcas_bar [list [expr {$upper + [lindex $bus_bottom 0]}] [expr {$upper + [lindex $bus_top 1]}]]
rect m4 $left [lindex $g_bar 0] $feed [lindex $g_bar 1]

# ------------------------------------------------------------------
# Substrate tie and vss bus
# ------------------------------------------------------------------

set vss_bottom -4.35
set vss_top    -0.35
rect m3 $left $vss_bottom $right $vss_top
rect m2 0 -1.3 $width -0.4
rect via2 0.2 -1.2 [expr {$width - 0.2}] -0.95
for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 1.02}]} {
    rect m1 [expr {$x - 0.2}] -0.8 [expr {$x + 0.2}] -0.08
    rect via1 [expr {$x - 0.1}] -0.7 [expr {$x + 0.1}] -0.45
}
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

# top plate up to vcas: TopMetal1 tab, Metal5 island, Metal4 riser,
# over a top plate of the right column and clear of the g feed
set riser_left  [expr {max($feed + 0.8, $cap_x + 0.8)}]
set riser_right [expr {$riser_left + 2.5}]
rect m6 $riser_left [expr {$cap_y + $plate - 2.0}] $riser_right 0.0
rect m5 $riser_left -3.0 $riser_right 0.0
rect via5 [expr {$riser_left + 0.5}] -1.5 [expr {$riser_right - 0.5}] -0.5
rect m4 $riser_left -3.0 $riser_right [lindex $vcas_bar 1]
rect via4 [expr {$riser_left + 0.2}] -2.8 [expr {$riser_right - 0.2}] -2.1
rect m4 $left [lindex $vcas_bar 0] $riser_right [lindex $vcas_bar 1]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

pin d    1 m3 $left $d_bottom [expr {$left + 0.3}] $d_top
pin g    2 m2 $left [lindex $g_bar 0] [expr {$left + 0.3}] [lindex $g_bar 1]
pin vcas 3 m2 $left [lindex $vcas_bar 0] [expr {$left + 0.3}] [lindex $vcas_bar 1]
pin vss  4 m3 $left $vss_bottom [expr {$left + 0.3}] $vss_top

file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
