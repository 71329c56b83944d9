# ------------------------------------------------------------------
# core_parts.tcl   passive parts of the core: stacks, banks, resistors
# ------------------------------------------------------------------

# Metal order and the via above each metal
set metals    {m1 m2 m3 m4 m5 m6 m7}
set via_above {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6}

# Inset of each via area from the metal rectangle. Magic cuts Via1 to
# Via4 5 nm inside the area, TopVia1 0.1 um and TopVia2 0.5 um, so the
# lower vias are set in by the 0.05 um endcap and TopVia1 by the rest of
# its 0.42 um TopMetal1 enclosure.
set via_inset {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.32 via6 0.0}

# Smallest stack side by top metal: Metal2 to Metal5 area, TopMetal1
# width and one TopVia2 cut
set stack_minimum {m1 0.3 m2 0.38 m3 0.38 m4 0.38 m5 0.38 m6 1.64 m7 2.0}

proc metal_index {name} {
    set index [lsearch -exact $::metals $name]
    if {$index < 0} {
        error "unknown metal $name, expected one of $::metals"
    }
    return $index
}

# Device from the kit's generator, its lower left moved onto x y.
# gencell given a name already in use redraws that instance instead.
proc place_device {device name x y params} {
    if {[instance list exists $name] ne ""} {
        error "an instance $name is already in [cellname list self]"
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# ------------------------------------------------------------------
# Metal stack
# ------------------------------------------------------------------

proc stack {from to x1 y1 x2 y2} {
    set low  [metal_index $from]
    set high [metal_index $to]
    if {$high < $low} {
        error "stack $from to $to runs downward"
    }
    set minimum [dict get $::stack_minimum $to]
    if {$x2 - $x1 < $minimum - 1e-6 || $y2 - $y1 < $minimum - 1e-6} {
        error "stack $from to $to needs $minimum um on each side"
    }
    # Slt.c
    if {$x2 - $x1 > 30.0 + 1e-6 && $y2 - $y1 > 30.0 + 1e-6} {
        error "stack $from to $to is over 30 um both ways and would need slits"
    }

    for {set k $low} {$k <= $high} {incr k} {
        rect [lindex $::metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $low} {$k < $high} {incr k} {
        set via   [dict get $::via_above [lindex $::metals $k]]
        set inset [dict get $::via_inset $via]
        rect $via [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# ------------------------------------------------------------------
# cmim bank
# ------------------------------------------------------------------
# Units come from the kit's generator with its own plate joins turned
# off. A Metal5 sheet under the whole array carries the bottom plates
# into the bus below it, and each column's top plates are joined by a
# TopMetal1 strip as wide as a top plate that runs up into the bus
# above. The top bus starts at the edge of the bottom plates, which
# keeps it 0.6 um clear of the MIM (MIM.e). TopMetal1 that the caller
# lays over the bottom bus must end 1.64 um short of the first top
# plates, which start 0.8 um above the bus (0.43 um for 1.3 um units).
#
# Under 2 um the generator's Vmim gets no cut inside its 0.2 um inset,
# so those units are drawn with the cut area on the whole MIM, and
# their 1.64 um top plates are spread apart to keep TopMetal1 spacing.

set bank_bus     3.0
set plate_margin 0.6

proc bank_params {unit} {
    set params [list w $unit l $unit doports 0 tconnect 0 bconnect 0]
    set surround 0.2
    if {$unit < 2.0} {
        set surround 0.0
        lappend params wmin $unit lmin $unit cap_surround $surround
    }
    set plate   [expr {$unit + 2 * $::plate_margin}]
    set top     [expr {max($unit - 2 * $surround, 1.64)}]
    set growth  [expr {($top - $unit + 2 * $surround) / 2.0}]
    set spacing [expr {max(0.6, ceil(100 * (1.64 + $top - $plate - $growth) - 1e-6) / 100.0)}]
    lappend params cap_spacing $spacing
    return [list $params $plate $top [expr {$plate + $growth + $spacing}] [expr {$plate + $spacing}]]
}

proc draw_bank {name columns rows unit x y} {
    if {$unit > 30.0} {
        error "cmim unit $unit um is over the generator's 30 um"
    }
    if {$unit < 1.14 || $unit * $unit < 1.3} {
        error "cmim unit $unit um is under the deck's MIM.a or MIM.f"
    }
    global bank_bus
    lassign [bank_params $unit] params plate top pitch row_pitch
    set width  [expr {($columns - 1) * $pitch + $plate}]
    set height [expr {($rows - 1) * $row_pitch + $plate}]
    set core_y [expr {$y + $bank_bus}]
    set core_top [expr {$core_y + $height}]

    place_device cap_cmim $name $x $core_y [concat $params [list nx $columns ny $rows]]

    # bottom plates and their bus
    rect m5 $x $y [expr {$x + $width}] $core_top

    # top plates, column by column, and their bus
    set first [expr {$core_y + ($plate - $top) / 2.0}]
    set right [expr {$x + $width}]
    set bus_top [expr {$core_top + $bank_bus}]
    for {set column 0} {$column < $columns} {incr column} {
        set center [expr {$x + $pitch * $column + $plate / 2.0}]
        rect m6 [expr {$center - $top / 2.0}] $first [expr {$center + $top / 2.0}] $core_top
    }
    rect m6 $x $core_top $right $bus_top

    return [dict create left $x bottom $y right $right top $bus_top \
        top_bus [list $x $core_top $right $bus_top] \
        bottom_bus [list $x $y $right $core_y]]
}

# ------------------------------------------------------------------
# Resistor strip
# ------------------------------------------------------------------
# One strip from the kit's generator, without guard ring or bar
# contacts. Each head's Metal1 runs out past the end of the poly onto a
# stack up to a TopMetal1 pad, 3 um long and as wide as the strip or
# 3 um, whichever is more. Pads of a short strip are pulled back from
# its ends to keep TopMetal1 spacing between them.
#
# Magic writes rppd and rhigh alike, so an rhigh strip carries the
# HeatRes text the kit's own cell has, by which scripts/extblock.py
# tells it apart.

# Poly beyond the body at each end
set head_length {rsil 0.35 rppd 0.43 rhigh 0.43}
set pad_length  3.0

proc draw_resistor {device name width length x y} {
    global head_length pad_length
    if {![dict exists $head_length $device]} {
        error "unknown resistor $device, expected rsil, rppd or rhigh"
    }
    # Rsil.f, Rppd.e and Rhi.f; the generator would lengthen it silently
    if {$length < 0.5} {
        error "$device $name: length $length um is under the deck's 0.5 um"
    }
    if {$width < 0.5} {
        error "$device $name: width $width um is under the deck's 0.5 um"
    }

    set strip  [expr {$length + 2 * [dict get $head_length $device]}]
    set pad    [expr {max($pad_length, $width)}]
    set half   [expr {max($pad, $width + 0.4) / 2.0}]
    set gap    [expr {max(0.0, ceil(100 * (1.64 - $strip) - 1e-6) / 200.0)}]
    set center [expr {$x + $half}]
    set bottom [expr {$y + $pad_length + $gap}]
    set top    [expr {$bottom + $strip}]
    set left   [expr {$center - $width / 2.0}]

    place_device $device $name $left $bottom \
        [list w $width l $length nx 1 guard 0 bar 0 vias 0 doports 0]

    if {$device eq "rhigh"} {
        set parent [cellname list self]
        select cell $name
        edit
        box values [format %.3fum $center] [format %.3fum [expr {$bottom + $strip / 2.0}]] \
            [format %.3fum $center] [format %.3fum [expr {$bottom + $strip / 2.0}]]
        label rhigh c xres
        select clear
        load $parent
    }

    # head Metal1 out to the pads
    set reach [expr {$width / 2.0 - 0.02}]
    rect m1 [expr {$center - $reach}] [expr {$bottom - $gap}] [expr {$center + $reach}] [expr {$bottom + 0.23}]
    rect m1 [expr {$center - $reach}] [expr {$top - 0.23}] [expr {$center + $reach}] [expr {$top + $gap}]

    set pad_a [list [expr {$center - $pad / 2.0}] $y [expr {$center + $pad / 2.0}] [expr {$y + $pad_length}]]
    set pad_b [list [expr {$center - $pad / 2.0}] [expr {$top + $gap}] \
        [expr {$center + $pad / 2.0}] [expr {$top + $gap + $pad_length}]]
    stack m1 m6 {*}$pad_a
    stack m1 m6 {*}$pad_b

    return [dict create left $x bottom $y right [expr {$x + 2 * $half}] top [lindex $pad_b 3] \
        a $pad_a b $pad_b]
}

# ------------------------------------------------------------------
# MOS capacitor array
# ------------------------------------------------------------------
# Thin-oxide NMOS units from the kit's generator, each in its own tap
# ring, neighbours drawn with their rings over one another. Every ring
# line carries a gate column of Metal3 to Metal5 under a TopMetal1
# strip, and every unit a vss strip of Metal3 to Metal5. Metal2 bars
# along the ring rows take the gate straps out to the columns, and a
# Metal2 sheet over each unit joins its sources and drains to its vss
# strip. Metal1 ties each ring to the outer source strips beside it.
#
# The vss strips run down into the Metal5 bus and the TopMetal1 strips
# up into the TopMetal1 bus. The strips start 1.64 um above the bottom
# bus, so the caller may lay TopMetal1 over that bus. Unlike a cmim
# bank the array takes every layer up to TopMetal1, and nothing may be
# routed under it.
#
# Channels are 0.75 um long because the channel's time constant grows
# with the square of the length. The kit's RF model gives a unit a Q of
# 11 at 8 GHz, against 3 for 1.5 um channels. The wiring relies on the
# generator's geometry (strips at l + 0.38 um, outer strips 0.51 um
# and gate straps 0.37 um inside the ring), so the first unit's outline
# is checked against it.

set moscap_unit {w 10.0 l 0.75 nf 8}
set moscap_bus  3.0

proc draw_moscap {name columns rows x y} {
    global moscap_bus
    dict with ::moscap_unit {}
    set strip_pitch [expr {$l + 0.38}]
    set pitch_x     [expr {$nf * $strip_pitch + 1.02}]
    set pitch_y     [expr {$w + 1.18}]

    # ring lines, gate reach and buses
    set x0        [expr {$x + 1.5}]
    set x_end     [expr {$x0 + $columns * $pitch_x}]
    set right     [expr {$x_end + 1.5}]
    set bus_top   [expr {$y + $moscap_bus}]
    set strip_low [expr {$bus_top + 1.64}]
    set y0        [expr {$strip_low + 0.86}]
    set y_end     [expr {$y0 + $rows * $pitch_y}]
    set bar_half  0.515
    set low       [expr {$y0 - $bar_half}]
    set high      [expr {$y_end + $bar_half}]
    set top_low   [expr {$high + 0.5}]
    set top       [expr {$top_low + $moscap_bus}]

    set params [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w $w l $l nf $nf \
        conn_gates 1 guard 1 topc 1 botc 1 full_metal 0 doports 0 \
        viasrc 0 viadrn 0 viagate 100]]

    # ------------------------------------------------------------------
    # Units and their own wiring
    # ------------------------------------------------------------------

    set cell ""
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set unit ${name}_${column}_$row
            if {[instance list exists $unit] ne ""} {
                error "an instance $unit is already in [cellname list self]"
            }
            set ux [expr {$x0 + $column * $pitch_x}]
            set uy [expr {$y0 + $row * $pitch_y}]

            # One generated unit, the others placed by their centres
            if {$cell eq ""} {
                box values [format %.3fum $ux] [format %.3fum $uy] [format %.3fum $ux] [format %.3fum $uy]
                magic::gencell sg13g2::sg13_lv_nmos $unit {*}$params
                set cell [instance list celldef $unit]
                select cell $unit
                set drawn [box values]
                select clear
                set expected [list [expr {$ux - 0.46}] [expr {$uy - 0.46}] \
                    [expr {$ux + $pitch_x + 0.46}] [expr {$uy + $pitch_y + 0.46}]]
                foreach a $drawn b $expected {
                    if {abs($a - $b) > 0.006} {
                        error "generated unit spans $drawn, the wiring expects $expected"
                    }
                }
            } else {
                set cx [expr {$ux + $pitch_x / 2.0}]
                set cy [expr {$uy + $pitch_y / 2.0}]
                box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
                getcell $cell child 0 0
                identify $unit
                select clear
            }

            # rings to the outer source strips
            set inner_low  [expr {$uy + 0.66}]
            set inner_high [expr {$uy + $pitch_y - 0.66}]
            rect m1 $ux $inner_low [expr {$ux + 0.5}] $inner_high
            rect m1 [expr {$ux + $pitch_x - 0.5}] $inner_low [expr {$ux + $pitch_x}] $inner_high

            # sources and drains up to the vss strip. The sheet and the
            # gate bars are both wider than 0.39 um, and Mn.e asks 0.24 um
            # between such lines: the sheet ends 0.245 um from each bar.
            set sheet_low  [expr {$uy + $bar_half + 0.245}]
            set sheet_high [expr {$uy + $pitch_y - $bar_half - 0.245}]
            rect m2 [expr {$ux + 0.38}] $sheet_low [expr {$ux + $pitch_x - 0.38}] $sheet_high
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$ux + 0.51 + $k * $strip_pitch}]
                rect via1 [expr {$sx - 0.1}] [expr {$sheet_low + 0.06}] [expr {$sx + 0.1}] [expr {$sheet_high - 0.06}]
            }
            rect via2 [expr {$ux + 0.81}] [expr {$sheet_low + 0.06}] \
                [expr {$ux + $pitch_x - 0.81}] [expr {$sheet_high - 0.06}]
        }
    }

    # ------------------------------------------------------------------
    # Gate bars, gate columns and vss strips
    # ------------------------------------------------------------------

    for {set row 0} {$row <= $rows} {incr row} {
        set ry [expr {$y0 + $row * $pitch_y}]
        rect m2 [expr {$x0 - 0.5}] [expr {$ry - $bar_half}] [expr {$x_end + 0.5}] [expr {$ry + $bar_half}]
    }

    for {set column 0} {$column <= $columns} {incr column} {
        set cx [expr {$x0 + $column * $pitch_x}]
        foreach metal {m3 m4 m5} {
            rect $metal [expr {$cx - 0.5}] $low [expr {$cx + 0.5}] $high
        }
        for {set row 0} {$row <= $rows} {incr row} {
            set ry [expr {$y0 + $row * $pitch_y}]
            rect via2 [expr {$cx - 0.44}] [expr {$ry - 0.455}] [expr {$cx + 0.44}] [expr {$ry + 0.455}]
        }
        foreach via {via3 via4} {
            rect $via [expr {$cx - 0.44}] [expr {$low + 0.06}] [expr {$cx + 0.44}] [expr {$high - 0.06}]
        }
        rect via5 [expr {$cx - 0.5}] [expr {$low + 0.05}] [expr {$cx + 0.5}] [expr {$high - 0.05}]
        rect m6 [expr {$cx - 1.5}] $strip_low [expr {$cx + 1.5}] $top
    }

    for {set column 0} {$column < $columns} {incr column} {
        set left_edge  [expr {$x0 + $column * $pitch_x + 0.75}]
        set right_edge [expr {$left_edge + $pitch_x - 1.5}]
        rect m3 $left_edge $low $right_edge $high
        rect m4 $left_edge $low $right_edge $high
        rect m5 $left_edge $y $right_edge $high
        foreach via {via3 via4} {
            rect $via [expr {$left_edge + 0.06}] [expr {$low + 0.06}] [expr {$right_edge - 0.06}] [expr {$high - 0.06}]
        }
    }

    # buses
    rect m5 $x $y $right $bus_top
    rect m6 $x $top_low $right $top

    return [dict create left $x bottom $y right $right top $top \
        top_bus [list $x $top_low $right $top] \
        bottom_bus [list $x $y $right $bus_top] \
        w [expr {$w * $nf}] l $l ng $nf m [expr {$columns * $rows}]]
}
