# ------------------------------------------------------------------
# tma_core.tcl   TMA2X2 core, cells, passives and wiring
# ------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here gain_cell.tcl]
source [file join $here core_parts.tcl]

# The cells keep the layers of their own GDS, EXTBlock included
gds readonly true
foreach cell {gain_cell_t1 gain_cell_t2 bias_gen} {
    gds read build/layout/$cell.gds
}

# A seed of its own, so that no generated name repeats one of the cells'
random seed 5
load tma_core

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
# Origins of the cells as drawn, in um. Signal travels right to left on
# every line. The coil bands are left empty: input line below tier 1,
# interstage line between the tiers, output line above tier 2.

array set origin {
    t1b      {300.0   0.0}
    t1a      {560.0   0.0}
    t2b      {300.0 250.5}
    t2a      {460.0 250.5}
    bias_gen {-20.0  60.0}
}

array set band {
    input      {190.0 -215.0 770.0 -80.0}
    interstage {190.0   30.0 640.0 165.0}
    output     {190.0  285.0 560.0 420.0}
}

# Gain cell geometry from draw_pair, relative to the cell's origin:
# gate column, vcas column and drain bus on the left edge
array set cell_edge {
    gain_cell_t1 {g {1.005 3.735} vcas {5.745 8.975} d {9.575 14.075} d_right 26.51}
    gain_cell_t2 {g {1.005 3.735} vcas {5.745 10.475} d {11.075 13.575} d_right 13.76}
}

proc place_cell {cell name} {
    lassign $::origin($name) x y
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify x$name
}

foreach {name cell} {t1a gain_cell_t1 t1b gain_cell_t1 t2a gain_cell_t2 t2b gain_cell_t2} {
    place_cell $cell $name
}
place_cell bias_gen bias_gen

# ------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------

# Coil pin: a TopMetal2 pad on the band's edge, reached by TopMetal1
proc coil_pin {name index x1 y1 x2 y2} {
    stack m6 m7 $x1 $y1 $x2 $y2
    pin $name $index m7 $x1 $y1 $x2 $y2
}

# Path of bars through the points, each bar grown by half its width past
# its ends so that corners close
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Centre of a rectangle given as a list
proc middle {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc band_edge {name side} {
    lassign $::band($name) x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

# Bank with its top plate bus below and its bottom plate bus above,
# for a part that meets the top plates from underneath
proc flipped_bank {name columns rows unit x y} {
    set bank [draw_bank $name $columns $rows $unit $x $y]
    dict with bank {}
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    select area
    upsidedown
    select clear
    lassign $top_bus    tx1 ty1 tx2 ty2
    lassign $bottom_bus bx1 by1 bx2 by2
    set flip [expr {$bottom + $top}]
    dict set bank top_bus    [list $tx1 [expr {$flip - $ty2}] $tx2 [expr {$flip - $ty1}]]
    dict set bank bottom_bus [list $bx1 [expr {$flip - $by2}] $bx2 [expr {$flip - $by1}]]
    return $bank
}

# ------------------------------------------------------------------
# Tier 1
# ------------------------------------------------------------------
# Each gate leaves its cell on Metal2 to a stack beside it and runs down
# TopMetal1 to its pin on the input band. Each drain bus rises through a
# stack to its pin on the interstage band. vcas drops to the tier's
# Metal4 rail above the cells.

set rail_t1 20.0
set rail_t2 [expr {[lindex $origin(t2a) 1] + 20.0}]
set spine_x 182.0

proc gate_stack {name cell} {
    lassign $::origin($name) ox oy
    lassign [dict get $::cell_edge($cell) g] g1 g2
    rect m2 [expr {$ox - 10.0}] [expr {$oy + $g1}] [expr {$ox - 1.1}] [expr {$oy + $g2}]
    stack m2 m6 [expr {$ox - 10.0}] [expr {$oy + 0.4}] [expr {$ox - 6.0}] [expr {$oy + 4.3}]
    return [list [expr {$ox - 8.5}] [expr {$oy + 2.35}]]
}

proc vcas_drop {name cell rail} {
    lassign $::origin($name) ox oy
    lassign [dict get $::cell_edge($cell) vcas] v1 v2
    rect m2 [expr {$ox - 18.0}] [expr {$oy + $v1 + 0.25}] [expr {$ox - 1.1}] [expr {$oy + $v2 - 0.25}]
    stack m2 m4 [expr {$ox - 18.0}] [expr {$oy + $v1}] [expr {$ox - 14.0}] [expr {$oy + $v2}]
    path m4 4.0 [list [expr {$ox - 16.0}] [expr {$oy + ($v1 + $v2) / 2.0}] [expr {$ox - 16.0}] $rail]
}

proc drain_stack {name cell} {
    lassign $::origin($name) ox oy
    lassign [dict get $::cell_edge($cell) d] d1 d2
    set right [expr {$ox + [dict get $::cell_edge($cell) d_right] - 2.0}]
    rect m3 [expr {$ox + 1.0}] [expr {$oy + $d1}] $right [expr {$oy + $d2 + 4.0}]
    stack m3 m6 [expr {$ox + 1.0}] [expr {$oy + $d2 - 2.0}] $right [expr {$oy + $d2 + 4.0}]
    return [list [expr {($ox + 1.0 + $right) / 2.0}] [expr {$oy + $d2 + 1.0}]]
}

set input_top [band_edge input top]
foreach {name pin index} {t1a g1a 3 t1b g1b 5} {
    lassign [gate_stack $name gain_cell_t1] x y
    path m6 3.0 [list $x $y $x [expr {$input_top + 3.0}]]
    coil_pin $pin $index [expr {$x - 1.5}] [expr {$input_top}] [expr {$x + 1.5}] [expr {$input_top + 6.0}]
    set gate_x($name) $x
    vcas_drop $name gain_cell_t1 $rail_t1
}

set interstage_bottom [band_edge interstage bottom]
foreach {name pin index} {t1a mid1 7 t1b mid2 10} {
    lassign [drain_stack $name gain_cell_t1] x y
    path m6 8.0 [list $x $y $x [expr {$interstage_bottom - 4.0}]]
    coil_pin $pin $index [expr {$x - 4.0}] [expr {$interstage_bottom - 6.0}] [expr {$x + 4.0}] $interstage_bottom
    set drain_x($name) $x
}

# Padding beside a drain stub, its bottom plates routed on Metal5 to a
# vss plate of a cell or strap
proc drain_padding {name unit stub_x x y route} {
    set pad [draw_bank $name 1 1 $unit $x $y]
    lassign [dict get $pad top_bus] x1 y1 x2 y2
    rect m6 $stub_x $y1 $x1 $y2
    lassign [dict get $pad bottom_bus] x1 y1 x2 y2
    path m5 3.0 [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] {*}$route]
}

drain_padding pad_mid2 1.51 $drain_x(t1b) 325.0 21.0 {281.0 22.5 281.0 -2.5}
stack m4 m5 279.5 -4.0 282.5 -1.0

# Line padding: 3.77 um on g1a, with its bottom plate on the cell's
# Metal5, and 1.30 um on tap_in, tied to the substrate
set pad [draw_bank pad_g1a 1 1 3.77 [expr {$gate_x(t1a) - 16.0}] -30.0]
lassign [dict get $pad top_bus] x1 y1 x2 y2
rect m6 $x1 $y1 [expr {$gate_x(t1a) + 1.5}] $y2
lassign [dict get $pad bottom_bus] x1 y1 x2 y2
rect m5 $x1 $y1 [expr {[lindex $origin(t1a) 0] + 1.0}] $y2

set tap_x 440.0
set pad [flipped_bank pad_tap 1 1 1.30 [expr {$tap_x - 1.5}] [expr {$input_top + 10.0}]]
lassign [dict get $pad top_bus] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
path m6 2.0 [list $x [expr {($y1 + $y2) / 2.0}] $x [expr {$input_top + 3.0}]]
coil_pin tap_in 4 [expr {$x - 1.5}] $input_top [expr {$x + 1.5}] [expr {$input_top + 6.0}]
lassign [dict get $pad bottom_bus] x1 y1 x2 y2
set pad_tap_vss [list $x2 $y1 [expr {$x2 + 5.0}] $y2]

# ------------------------------------------------------------------
# Tier 2
# ------------------------------------------------------------------
# Cc stands between the interstage band and the cell, top plates toward
# the band, and its bottom plates feed the gate up a TopMetal1 stub.
# The rhigh gate resistor stands beside it and takes vb2 at its top.

set interstage_top [band_edge interstage top]
set output_bottom  [band_edge output bottom]
foreach {name pin index cc_x rhigh_x} {t2a cc_a 9 390.0 382.0 t2b cc_b 11 230.0 222.0} {
    lassign [gate_stack $name gain_cell_t2] x y
    set cc [flipped_bank c$pin 2 1 27.0 $cc_x [expr {$interstage_top + 3.0}]]

    lassign [dict get $cc bottom_bus] x1 y1 x2 y2
    rect m5 $x2 $y1 [expr {$x + 1.5}] $y2
    stack m5 m6 [expr {$x - 2.0}] $y1 [expr {$x + 1.5}] $y2
    path m6 3.0 [list $x [expr {($y1 + $y2) / 2.0}] $x $y]

    lassign [dict get $cc top_bus] x1 y1 x2 y2
    set middle_x [expr {($x1 + $x2) / 2.0}]
    coil_pin $pin $index [expr {$middle_x - 3.0}] $interstage_top [expr {$middle_x + 3.0}] $y2

    set rhigh [draw_resistor rhigh r$pin 0.5 50.0 $rhigh_x [expr {$interstage_top + 40.0}]]
    lassign [middle [dict get $rhigh a]] ax ay
    path m6 3.0 [list $ax $ay $x $ay]
    set rhigh_top($name) [middle [dict get $rhigh b]]

    vcas_drop $name gain_cell_t2 $rail_t2
}

foreach {name pin index} {t2a out1 15 t2b out2 17} {
    lassign [drain_stack $name gain_cell_t2] x y
    path m6 6.0 [list $x $y $x [expr {$output_bottom - 3.0}]]
    coil_pin $pin $index [expr {$x - 3.0}] [expr {$output_bottom - 6.0}] [expr {$x + 3.0}] $output_bottom
    set drain_x($name) $x
}
drain_padding pad_out1 5.19 $drain_x(t2a) 475.0 267.0 {497.0 268.5 497.0 244.0}

# ------------------------------------------------------------------
# Bias outputs
# ------------------------------------------------------------------
# bias_gen's outputs leave its east edge: vcas onto the Metal4 spine
# that feeds both rails, vb2 east on Metal4 to the rhigh resistors, and
# vb1 down a Metal5 line to its bank at the foot of the core.

lassign $origin(bias_gen) bx by
set bias_east [expr {$bx + 194.89}]
set vcas_port [list [expr {$by + 178.975}] [expr {$by + 182.205}]]
set vb1_port  [list [expr {$by + 182.805}] [expr {$by + 184.305}]]
set vb2_port  [list [expr {$by + 163.205}] [expr {$by + 164.705}]]

path m4 2.0 [list $spine_x $rail_t1 $spine_x $rail_t2]
path m4 2.0 [list $spine_x $rail_t1 [expr {[lindex $origin(t1a) 0] - 16.0}] $rail_t1]
path m4 2.0 [list $spine_x $rail_t2 [expr {[lindex $origin(t2a) 0] - 16.0}] $rail_t2]
rect m2 $bias_east [lindex $vcas_port 0] [expr {$spine_x + 0.5}] [lindex $vcas_port 1]
stack m2 m4 [expr {$spine_x - 3.5}] [lindex $vcas_port 0] [expr {$spine_x + 0.5}] [lindex $vcas_port 1]

# vb2 stays on Metal3, under the vcas spine and the cells' vss straps
set vb2_y [expr {([lindex $vb2_port 0] + [lindex $vb2_port 1]) / 2.0}]
lassign $rhigh_top(t2a) xa ya
lassign $rhigh_top(t2b) xb yb
path m3 1.5 [list $bias_east $vb2_y $xa $vb2_y $xa $ya]
path m3 1.5 [list $xb $vb2_y $xb $yb]

set vb1_x 187.0
set vb1_y [expr {([lindex $vb1_port 0] + [lindex $vb1_port 1]) / 2.0}]
rect m3 $bias_east [lindex $vb1_port 0] [expr {$vb1_x + 2.0}] [lindex $vb1_port 1]
stack m3 m5 [expr {$vb1_x - 2.0}] [expr {$vb1_y - 1.5}] [expr {$vb1_x + 2.0}] [expr {$vb1_y + 1.5}]

# ------------------------------------------------------------------
# Rg and the vb1 banks
# ------------------------------------------------------------------
# The route from Rg's bank to the vb1 bank is part of the termination
# at the low end of the band: its Metal4 width is set for 9.24 ohm.

# Termination on the west edge of a band: its pin, the rsil strip, then
# the rppd strip, whose lower pad is returned for the bank
proc termination {name index pin_y rsil rsil_at rppd rppd_at} {
    set strip [draw_resistor rsil ${name}_rsil {*}$rsil {*}$rsil_at]
    set body  [draw_resistor rppd ${name}_rppd {*}$rppd {*}$rppd_at]
    coil_pin $name $index 184.0 [expr {$pin_y - 3.0}] 190.0 [expr {$pin_y + 3.0}]
    lassign [middle [dict get $strip b]] x y
    path m6 3.0 [list $x $y $x $pin_y 187.0 $pin_y]
    lassign [middle [dict get $strip a]] x y
    lassign [middle [dict get $body b]] x2 y2
    path m6 3.0 [list $x $y $x [expr {max($y, $y2)}] $x2 [expr {max($y, $y2)}] $x2 $y2]
    return [dict get $body a]
}

set rg_bank [draw_bank rg_bank 3 2 29.0 80.0 -204.0]
lassign [termination rg 6 [expr {[band_edge input top] - 20.0}] \
    {4.0 6.01} {176.0 -118.0} {10.0 1.38} {158.0 -135.0}] x1 y1 x2 y2
lassign [dict get $rg_bank top_bus] - - - bus_top
rect m6 $x1 $bus_top $x2 $y1

set vb1_main  [draw_bank vb1_main 6 5 30.0 -20.0 -400.0]
lassign [dict get $vb1_main top_bus] x1 y1 x2 y2
set vb1_extra [flipped_bank vb1_extra 3 1 30.0 -20.0 [expr {$y2 + 2.6}]]
lassign [dict get $vb1_extra top_bus] ex1 ey1 ex2 ey2
rect m6 $ex1 $y2 $ex2 $ey1

# Every stack from a top plate bus stands clear of the bank's Metal5.
# Rg's bank reaches the vb1 bank through the 9.24 ohm rppd, over wide
# Metal4 under the bank.
lassign [dict get $rg_bank top_bus] x1 y1 x2 y2
rect m6 [expr {$x1 - 6.0}] $y1 $x1 $y2
stack m4 m6 [expr {$x1 - 6.0}] $y1 [expr {$x1 - 2.0}] $y2
lassign [dict get $vb1_main top_bus] - - - vb1_bus_top
set landing_y [expr {$vb1_bus_top + 5.0}]
set route [draw_resistor rppd vb1_route 21.65 0.5 100.0 [expr {$vb1_bus_top + 6.6}]]
lassign [dict get $route a] ax1 ay1 ax2 ay2
rect m6 $ax1 [expr {$vb1_bus_top - 1.0}] $ax2 $ay1
lassign [middle [dict get $route b]] route_x route_y
path m4 12.0 [list [expr {$x1 - 4.0}] [expr {($y1 + $y2) / 2.0}] $route_x [expr {($y1 + $y2) / 2.0}] \
    $route_x [expr {$route_y + 6.5}]]

rect m6 160.0 [expr {$vb1_bus_top - 1.0}] 166.0 [expr {$landing_y + 1.5}]
stack m5 m6 160.0 [expr {$landing_y - 1.5}] 166.0 [expr {$landing_y + 1.5}]
path m5 2.0 [list $vb1_x $vb1_y $vb1_x $landing_y 163.0 $landing_y]

# ------------------------------------------------------------------
# Ri and its bank
# ------------------------------------------------------------------

set ri_bank [draw_bank ri_bank 6 3 29.0 -20.0 -70.0]
lassign [termination ri 12 53.0 {4.0 3.48} {176.0 44.0} {10.0 1.37} {160.0 30.0}] x1 y1 x2 y2
lassign [dict get $ri_bank top_bus] - - bus_right bus_top
rect m6 $x1 [expr {$bus_top - 3.0}] [expr {min($x2, $bus_right)}] $y1

set damper [draw_resistor rsil ri_damper 10.0 2.9 10.0 [expr {$bus_top + 3.0}]]
lassign [dict get $damper a] x1 y1 x2 y2
rect m6 $x1 [expr {$bus_top - 3.0}] $x2 $y1
lassign [middle [dict get $damper b]] x y
path m6 3.0 [list $x $y [expr {$bx + 3.0}] $y]
coil_pin ri_strap 13 $bx [expr {$y - 3.0}] [expr {$bx + 6.0}] [expr {$y + 3.0}]

# ------------------------------------------------------------------
# Input port capacitor
# ------------------------------------------------------------------

set input_right [band_edge input right]
set cin [draw_bank cin 5 9 29.8 [expr {$input_right + 10.0}] [band_edge input bottom]]
lassign [dict get $cin bottom_bus] x1 y1 x2 y2
rect m5 $input_right $y1 $x1 $y2
coil_pin input 2 $input_right $y1 [expr {$input_right + 6.0}] [expr {$y1 + 6.0}]
stack m5 m6 $input_right $y1 [expr {$input_right + 6.0}] [expr {$y1 + 6.0}]
lassign [dict get $cin top_bus] x1 y1 x2 y2
coil_pin cin_top 1 [expr {$x2 - 6.0}] $y1 $x2 [expr {$y1 + 6.0}]
set core_right $x2

# ------------------------------------------------------------------
# Rd, its bank and strap damper
# ------------------------------------------------------------------

set interstage_right [band_edge interstage right]
set rd [draw_resistor rsil rd 2.0 107.43 [expr {$interstage_right + 10.0}] [expr {$interstage_bottom + 3.0}]]
lassign [dict get $rd a] x1 y1 x2 y2
coil_pin rd 8 $interstage_right $y1 [expr {$interstage_right + 6.0}] [expr {$y1 + 6.0}]
rect m6 [expr {$interstage_right + 6.0}] $y1 $x2 $y2
set rd_bank [draw_bank rd_bank 7 2 29.0 680.0 85.0]
lassign [middle [dict get $rd b]] x y
lassign [dict get $rd_bank top_bus] x1 y1 x2 y2
path m6 3.0 [list $x $y $x [expr {($y1 + $y2) / 2.0}] [expr {$x1 + 2.0}] [expr {($y1 + $y2) / 2.0}]]
set damper [draw_resistor rsil rd_damper 4.0 4.5 [expr {$x2 + 3.0}] [expr {$y2 + 4.0}]]
lassign [middle [dict get $damper a]] dx dy
path m6 3.0 [list [expr {$x2 - 2.0}] [expr {($y1 + $y2) / 2.0}] $dx [expr {($y1 + $y2) / 2.0}] $dx $dy]
lassign [middle [dict get $damper b]] x y
path m6 3.0 [list $x $y [expr {$core_right - 3.0}] $y]
coil_pin rd_strap 14 [expr {$core_right - 6.0}] [expr {$y - 3.0}] $core_right [expr {$y + 3.0}]

# ------------------------------------------------------------------
# Output port capacitor and drain shunts
# ------------------------------------------------------------------
# C_out stands over bias_gen at the west end of the output band. The
# shunts take the top edge of the band, each with its bank and strap
# damper above it.

set output_left [band_edge output left]
set output_top  [band_edge output top]
set cout [draw_bank cout 5 9 29.8 [expr {$bx + 37.0}] [expr {$by + 202.0}]]
lassign [dict get $cout bottom_bus] x1 y1 x2 y2
set plate_y [expr {$output_bottom + 4.0}]
path m5 2.0 [list $x2 [expr {($y1 + $y2) / 2.0}] [expr {$output_left - 3.0}] [expr {($y1 + $y2) / 2.0}] \
    [expr {$output_left - 3.0}] $plate_y]
stack m5 m6 [expr {$output_left - 6.0}] [expr {$plate_y - 3.0}] $output_left [expr {$plate_y + 3.0}]
coil_pin cout_plate 21 [expr {$output_left - 6.0}] [expr {$plate_y - 3.0}] $output_left [expr {$plate_y + 3.0}]
lassign [dict get $cout top_bus] x1 y1 x2 y2
coil_pin cout_top 22 $x1 $y1 [expr {$x1 + 6.0}] [expr {$y1 + 6.0}]

foreach {shunt pin index device width length x} {
    sh2 sh2 18 rppd 4.0 0.96  318.0
    sh1 sh1 16 rsil 2.0 64.61 479.5
} {
    set resistor [draw_resistor $device r$shunt $width $length $x [expr {$output_top + 6.0}]]
    lassign [dict get $resistor a] x1 y1 x2 y2
    coil_pin $pin $index $x1 $output_top $x2 $y1
    set shunt_top($shunt) [dict get $resistor b]
}

# Strap damper east of a bank's top bus, its pin facing up
proc shunt_damper {name index length bank gap} {
    lassign [dict get $bank top_bus] bx1 by1 bx2 by2
    set damper [draw_resistor rsil ${name}_damper 4.0 $length [expr {$bx2 + $gap}] [expr {$by2 + 3.0}]]
    lassign [middle [dict get $damper a]] dx dy
    path m6 3.0 [list [expr {$bx2 - 2.0}] [expr {($by1 + $by2) / 2.0}] $dx [expr {($by1 + $by2) / 2.0}] $dx $dy]
    lassign [dict get $damper b] x1 y1 x2 y2
    coil_pin ${name}_strap $index $x1 $y2 $x2 [expr {$y2 + 6.0}]
}

# sh2: flipped bank over the rppd
lassign $shunt_top(sh2) x1 y1 x2 y2
set sh2_bank [flipped_bank sh2_bank 2 2 29.0 300.0 [expr {$y2 + 6.0}]]
rect m6 $x1 $y2 $x2 [lindex [dict get $sh2_bank top_bus] 1]
shunt_damper sh2 20 4.6 $sh2_bank 6.0
set sh2_vss [dict get $sh2_bank bottom_bus]

# sh1: bank beside the rsil, its top bus level with the strip's head
lassign $shunt_top(sh1) x1 y1 x2 y2
set sh1_bank [draw_bank sh1_bank 3 2 29.0 [expr {$x2 + 4.0}] [expr {$y2 - 67.0}]]
lassign [dict get $sh1_bank top_bus] bx1 by1 bx2 by2
rect m6 $x2 $by1 $bx1 $by2
shunt_damper sh1 19 5.3 $sh1_bank 4.0
set sh1_vss [dict get $sh1_bank bottom_bus]

# ------------------------------------------------------------------
# vcas and supply decoupling
# ------------------------------------------------------------------
# nMOS banks in a row under the input band: vcas at the west end, fed
# down the spine, then 220 pF behind the damping rppd and the 44.6 pF
# bank at the vdd pin. A Metal5 drop from each bottom bus meets a
# TopMetal2 foot that returns to the cells' vss at the west side.

set bank_y -300.0
set vcas_bank [draw_moscap vcas_bank 19 3 180.0 $bank_y]
set vddc_bank [draw_moscap vddc_bank 20 14 [expr {[dict get $vcas_bank right] + 16.0}] [expr {$bank_y - 120.0}]]
lassign [dict get $vddc_bank top_bus] x1 y1 x2 y2
set vdd_bank [draw_moscap vdd_bank 19 3 [expr {$x2 + 16.0}] [expr {$y2 - 42.0 - 3.0 - 0.03}]]

# vcas: spine on down to the bank, landing west of it
lassign [dict get $vcas_bank top_bus] x1 y1 x2 y2
rect m6 [expr {$x1 - 6.0}] $y1 $x1 $y2
stack m4 m6 [expr {$x1 - 6.0}] $y1 [expr {$x1 - 2.0}] $y2
path m4 2.0 [list $spine_x $rail_t1 $spine_x [expr {($y1 + $y2) / 2.0}] [expr {$x1 - 4.0}] [expr {($y1 + $y2) / 2.0}]]

# damping rppd between the two supply banks' top buses
lassign [dict get $vddc_bank top_bus] cx1 cy1 cx2 cy2
lassign [dict get $vdd_bank top_bus] vx1 vy1 vx2 vy2
set vddb [draw_resistor rppd vdd_damper 27.0 0.5 [expr {$cx2 - 8.0}] [expr {max($cy2, $vy2) + 4.0}]]
lassign [middle [dict get $vddb a]] ax ay
path m6 3.0 [list $ax $ay [expr {$vx1 + 6.0}] $ay [expr {$vx1 + 6.0}] [expr {($vy1 + $vy2) / 2.0}]]
lassign [dict get $vddb b] bx1 by1 bx2 by2
path m6 3.0 [list $bx1 [expr {($by1 + $by2) / 2.0}] [expr {$cx2 - 12.0}] [expr {($by1 + $by2) / 2.0}] \
    [expr {$cx2 - 12.0}] [expr {($cy1 + $cy2) / 2.0}]]
coil_pin vdd 28 [expr {$vx2 - 6.0}] $vy1 $vx2 [expr {$vy1 + 6.0}]

set foot_y [expr {[dict get $vddc_bank bottom] - 14.0}]
foreach bank [list $vcas_bank $vddc_bank $vdd_bank] {
    lassign [dict get $bank bottom_bus] x1 y1 x2 y2
    rect m5 $x1 [expr {$foot_y - 4.0}] [expr {$x1 + 10.0}] $y2
    stack m5 m7 $x1 [expr {$foot_y - 4.0}] [expr {$x1 + 10.0}] [expr {$foot_y + 4.0}]
}

# ------------------------------------------------------------------
# vss
# ------------------------------------------------------------------
# vss leaves the core in pieces, each at the edge nearest its current,
# and the ground ring around the core joins them: each gain cell's
# Metal5 plates run straight to the band below it, and each bank's
# bottom plate bus ends on the outline.

proc vss_pin {layer box} {
    lassign $box x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label vss c $layer
}

# Tier 1: the cell's vss bus runs west past the gate stack and down
# Metal4 and Metal5 to the input band. Tier 2: straight down Metal4
# under the cell's own decoupling to the interstage band.
foreach name {t1a t1b} {
    lassign $origin($name) ox oy
    set edge [band_edge input top]
    rect m3 [expr {$ox - 26.0}] [expr {$oy - 4.35}] [expr {$ox - 1.0}] [expr {$oy - 0.6}]
    rect m4 [expr {$ox - 26.0}] [expr {$oy - 4.35}] [expr {$ox - 1.0}] [expr {$oy - 0.6}]
    rect m4 [expr {$ox - 26.0}] $edge [expr {$ox - 12.0}] [expr {$oy - 0.6}]
    if {$name eq "t1b"} {
        pin vss 29 m4 [expr {$ox - 26.0}] $edge [expr {$ox - 12.0}] [expr {$edge + 3.0}]
    } else {
        vss_pin m4 [list [expr {$ox - 26.0}] $edge [expr {$ox - 12.0}] [expr {$edge + 3.0}]]
    }
    set vss_strap($name) [list [expr {$ox - 26.0}] [expr {$ox - 12.0}]]
}
foreach name {t2a t2b} {
    lassign $origin($name) ox oy
    rect m4 [expr {$ox + 2.0}] [expr {[band_edge interstage top] + 5.0}] [expr {$ox + 12.0}] [expr {$oy - 1.0}]
}

# The cells and bias_gen share the substrate through their taps, so they
# are one net to the extraction, and their vss is joined in metal too:
# Metal4 under tier 2, TopMetal2 round the east end of the interstage
# band and along the foot of tier 1 to bias_gen.
set link_y [expr {[band_edge interstage top] + 10.0}]
set south  [expr {[band_edge input top] + 12.0}]
set east_x 666.0
set t2a_x  [expr {[lindex $origin(t2a) 0] + 7.0}]
path m4 10.0 [list [expr {[lindex $origin(t2b) 0] + 7.0}] [expr {$link_y + 40.0}] $t2a_x [expr {$link_y + 40.0}]]
stack m4 m7 [expr {$t2a_x - 5.0}] [expr {$link_y - 4.0}] [expr {$t2a_x + 5.0}] [expr {$link_y + 4.0}]
path m7 8.0 [list $t2a_x $link_y $east_x $link_y $east_x $south 100.0 $south 100.0 [expr {$by + 2.0}]]
lassign [dict get $vdd_bank bottom_bus] - - foot_east -
path m7 8.0 [list 100.0 $south 100.0 $foot_y [expr {$foot_east - 5.0}] $foot_y]
stack m4 m7 95.0 $by 105.0 [expr {$by + 4.0}]
foreach name {t1a t1b} {
    lassign $vss_strap($name) x1 x2
    stack m4 m7 $x1 [expr {$south - 4.0}] $x2 [expr {$south + 4.0}]
}

# tap_in's padding reaches the TopMetal2 past its bus
lassign $pad_tap_vss x1 y1 x2 y2
rect m5 $x1 $y1 $x2 $y2
stack m5 m7 [expr {$x2 - 3.0}] [expr {$south - 4.0}] $x2 $y2

# west column: Rg's bank joins the extra vb1 bank's plates
lassign [dict get $rg_bank bottom_bus] x1 y1 x2 y2
lassign [dict get $vb1_extra bottom_bus] ex1 ey1 ex2 ey2
rect m5 [expr {$ex2 - 4.0}] $y1 [expr {$x1 + 4.0}] $ey2
foreach bank [list $ri_bank $vb1_main $vb1_extra] {
    lassign [dict get $bank bottom_bus] x1 y1 x2 y2
    vss_pin m5 [list $x1 $y1 [expr {$x1 + 3.0}] $y2]
}

# Rd's bank to the east edge, the shunt banks at the output band
lassign [dict get $rd_bank bottom_bus] x1 y1 x2 y2
vss_pin m5 [list $x2 $y1 $core_right $y2]
foreach bus [list $sh1_vss $sh2_vss] {
    lassign $bus x1 y1 x2 y2
    vss_pin m5 [list $x1 $y1 [expr {$x1 + 3.0}] $y2]
}

# ------------------------------------------------------------------
# Control, supply and ground pins on bias_gen's west edge
# ------------------------------------------------------------------

foreach {name index offset} {en 23 25.85 trim\[3\] 24 57.05 trim\[2\] 25 56.45 trim\[1\] 26 55.85 trim\[0\] 27 55.25} {
    set y [expr {$by + $offset}]
    pin $name $index m2 $bx [expr {$y - 0.15}] [expr {$bx + 0.3}] [expr {$y + 0.15}]
}
vss_pin m3 [list $bx $by [expr {$bx + 1.0}] [expr {$by + 4.0}]]
box values [format %.3fum $bx] [format %.3fum [expr {$by + 190.4}]] [format %.3fum [expr {$bx + 1.0}]] [format %.3fum [expr {$by + 195.4}]]
paint m3
label vdd c m3

file mkdir build/layout
gds write build/layout/tma_core.gds
quit -noprompt
