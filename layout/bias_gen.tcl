# ------------------------------------------------------------------
# bias_gen.tcl   bias generator layout, DAC array and replicas
# ------------------------------------------------------------------

source [file join [file dirname [info script]] gain_cell.tcl]

random seed 1
load bias_gen

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

# Metals below and above each via layer
array set via_metals {
    via1 {m1 m2}
    via2 {m2 m3}
    via3 {m3 m4}
    via4 {m4 m5}
}

# Via box centred on x y, both metals grown 0.05 um around it so that
# every side of each cut is an endcap
proc cut {layer x y {width 0.2} {height 0.2}} {
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    foreach metal $::via_metals($layer) {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc hline {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Metal2 tracks run along x and Metal3 trunks along y. A Via2 is drawn
# wherever a trunk crosses a track of its own net, so the nets of each
# line must be right: two lines of different nets must never overlap.
set tracks {}
set trunks {}

proc track {net y x1 x2 {width 0.3}} {
    hline m2 $y $x1 $x2 $width
    lappend ::tracks [list $net [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]]
}

proc trunk {net x y1 y2 {width 0.4}} {
    vline m3 $x $y1 $y2 $width
    lappend ::trunks [list $net [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]]
}

# A trunk of the spine reaches from the lowest to the highest track of
# its net that passes over it; vdd trunks go on up into the top bus and
# vss trunks down into the bottom one
set spine       {}
set spine_reach {}

proc spine_trunks {} {
    foreach {net x} $::spine {
        set low   {}
        set high  {}
        set count 0
        foreach {name at y} $::spine_reach {
            if {$name ne $net || $at != $x} continue
            set low  [expr {$low eq "" ? $y : min($low, $y)}]
            set high [expr {$high eq "" ? $y : max($high, $y)}]
            incr count
        }
        foreach line $::tracks {
            lassign $line name x1 y1 x2 y2
            set half [expr {[trunk_width $net] / 2.0}]
            if {$name ne $net || $x1 > $x - $half || $x2 < $x + $half} continue
            set low  [expr {$low eq "" ? $y1 : min($low, $y1)}]
            set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
            incr count
        }
        if {$count < 2 && $net ni {vdd vss}} {
            error "spine trunk $net joins $count tracks"
        }
        if {$net eq "vdd"} {
            set high [expr {$::vdd_bus + 1.0}]
        }
        if {$net eq "vss"} {
            set low [expr {$::vss_bus - 1.0}]
        }
        trunk $net $x $low $high [trunk_width $net]
    }
}

proc trunk_width {net} {
    if {[dict exists $::trunk_width $net]} {
        return [dict get $::trunk_width $net]
    }
    return 0.4
}

# x a track of the net must reach, from the west or from the east: just
# past its spine trunk, or nothing
proc spine_end {net} {
    set index [lsearch -exact $::spine $net]
    if {$index < 0 || $index % 2} {
        return {}
    }
    return [expr {[lindex $::spine [expr {$index + 1}]] + [trunk_width $net] / 2.0 + 0.2}]
}

proc spine_start {net} {
    return [expr {[spine_end $net] - [trunk_width $net] - 0.4}]
}

proc overlap {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    return [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
        [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
}

proc join_crossings {} {
    foreach lines [list $::tracks $::trunks] layer {m2 m3} {
        set count [llength $lines]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set a [lindex $lines $i]
                set b [lindex $lines $j]
                if {[lindex $a 0] eq [lindex $b 0]} continue
                lassign [overlap $a $b] x1 y1 x2 y2
                if {$x2 > $x1 - 0.29 && $y2 > $y1 - 0.29} {
                    error "$layer lines of [lindex $a 0] and [lindex $b 0] meet at $x1 $y1"
                }
            }
        }
    }
    foreach trunk $::trunks {
        foreach track $::tracks {
            if {[lindex $trunk 0] ne [lindex $track 0]} continue
            lassign [overlap $trunk $track] x1 y1 x2 y2
            if {$x2 - $x1 < 0.29 || $y2 - $y1 < 0.29} continue
            cut via2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
                [expr {$x2 - $x1 - 0.1}] [expr {$y2 - $y1 - 0.1}]
        }
    }
}

proc place {device name x y params} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
}

# Generator settings of every MOS drawn here outside the replicas: gate
# contacts on top only, gates left apart, no vias and no ring
proc loose {width length fingers} {
    return [list w $width l $length nf $fingers conn_gates 0 guard 0 full_metal 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}

# Tap row of contacts along x1..x2 with its Metal1, centred on y
proc tap_row {kind y x1 x2} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact   nsc
    } else {
        set diffusion psd
        set contact   psc
    }
    rect $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}

# ------------------------------------------------------------------
# PMOS array: mirror, start-up sense and both DACs
# ------------------------------------------------------------------
# Every finger is the 16u x 2u unit of the mirror diode MP2. A row is
# written as tokens, left to right:
#   d        dummy finger, gate, source and drain on vdd
#   1b 23 .. pair of unit fingers around one drain, output (1 or 2) and
#            leg (b base, 3 to 0 the trim bits)
#   A B      pair of MP1 or MP2 fingers
#   a< b>    single MP1 or MP2 finger, its drain at the end of a run
#   s>       MSD, a single finger with its drain at the end of a run
#   |        break in the diffusion, one finger pitch wide
# Rows 3 to 5 are rows 2 to 0 turned through 180 degrees, so every DAC
# leg has its centroid at the centre of the array. MP1 and MP2 share
# the middle of rows 2 and 3.

set unit_pitch 2.38
set row_pitch  21.1

array set leg_gate {b pbias 3 lg3 2 lg2 1 lg1 0 lg0}

# Both outputs of one leg side by side, vb1 first
proc legs {plan} {
    set tokens {}
    foreach leg [split $plan ""] {
        lappend tokens 1$leg 2$leg
    }
    return $tokens
}

proc repeat {count token} {
    return [lrepeat $count $token]
}

set row0 [concat [repeat 3 d] [legs b3bb2b3b3b2bb3b] [repeat 3 d]]
set row1 [concat d [legs bb3bbb2bb1bbb3bb] d]
set row2 [concat d d [legs b3b21] s> | a< A B B A B A B A b> | d [legs 0b3bb] d d]
set row3 [concat d d [lreverse [legs 0b3bb]] d d d B A B A A B B A d d d [lreverse [legs b3b21]] d d]
set array_rows [list $row0 $row1 $row2 $row3 [lreverse $row1] [lreverse $row0]]

# Gate net and drain net of each token
proc token_nets {token} {
    switch -glob -- $token {
        d   {return {vdd vdd}}
        A   {return {pbias nbias}}
        B   {return {pbias pbias}}
        a<  {return {pbias nbias}}
        b>  {return {pbias pbias}}
        s>  {return {pbias sense}}
        1?  {return [list $::leg_gate([string index $token 1]) vb1]}
        2?  {return [list $::leg_gate([string index $token 1]) vb2]}
    }
    error "unknown array token $token"
}

# Finger gates and strip nets of a row; "-" marks a break
proc expand_row {tokens} {
    set fingers {}
    set strips  {?}
    foreach token $tokens {
        if {$token eq "|"} {
            lappend fingers -
            lappend strips ?
            continue
        }
        lassign [token_nets $token] gate drain
        set left [lindex $strips end]
        switch -- $token {
            a< {
                if {$left ne "?"} {error "a< must start a run"}
                lset strips end $drain
                lappend fingers $gate
                lappend strips vdd
                continue
            }
        }
        if {$left ni {? vdd}} {error "$token follows a drain strip"}
        lset strips end vdd
        switch -glob -- $token {
            d {
                lappend fingers vdd
                lappend strips vdd
            }
            b> - s> {
                lappend fingers $gate
                lappend strips $drain
            }
            default {
                lappend fingers $gate $gate
                lappend strips $drain vdd
            }
        }
    }
    return [list $fingers $strips]
}

# Row of wide fingers at one pitch: one generator instance for each run
# between breaks, every strip down to the bus of its net, gate pads
# joined in groups and taken up to a gate track. A group is a run of
# equal gates not split by a rail strip. Dummies are gated by the rail
# and tied to a strip between two of them, or to the outer strip of a
# lone dummy at the end of its run. Coordinates are from the first
# strip and the foot of the channel. Returns the nets of the row.
proc draw_unit_row {name device x0 y0 fingers strips style} {
    dict with style {}
    set pitch [expr {$length + 0.38}]
    set count [llength $fingers]
    set lift  [expr {$device eq "sg13_lv_pmos" ? 0.31 : 0.18}]
    set shift [expr {$device eq "sg13_lv_pmos" ? 0.46 : 0.15}]

    set start 0
    set run   0
    for {set k 0} {$k <= $count} {incr k} {
        if {$k == $count || [lindex $fingers $k] eq "-"} {
            if {$k > $start} {
                place $device ${name}_run$run [expr {$x0 + $pitch * $start - $shift}] \
                    [expr {$y0 - $lift}] [loose 16 $length [expr {$k - $start}]]
                incr run
            }
            set start [expr {$k + 1}]
        }
    }

    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        set net [lindex $strips $j]
        set x   [expr {$x0 + $pitch * $j}]
        if {$net eq $rail} {
            cut via1 $x [expr {$y0 + 0.96}] 0.2 1.64
        } else {
            cut via1 $x [expr {$y0 + [dict get $buses $net]}] 0.2 0.61
            lappend nets $net
        }
    }

    set groups {}
    set k 0
    while {$k < $count} {
        set gate [lindex $fingers $k]
        if {$gate eq "-"} {
            incr k
            continue
        }
        set last $k
        while {$last + 1 < $count && [lindex $fingers [expr {$last + 1}]] eq $gate} {
            if {$gate ne $rail && [lindex $strips [expr {$last + 1}]] eq $rail} break
            incr last
        }
        lappend groups [list $k $last $gate]
        set k [expr {$last + 1}]
    }

    set bar_low  [expr {$y0 + 16.14}]
    set bar_high [expr {$y0 + 16.40}]
    set inset    [expr {0.19 + 0.02}]
    foreach group $groups {
        lassign $group first last gate
        set left  [expr {$x0 + $pitch * $first + $inset}]
        set right [expr {$x0 + $pitch * ($last + 1) - $inset}]
        if {$gate eq $rail} {
            if {$last > $first} {
                set tie [expr {$first + 1}]
            } elseif {$first == 0 || [lindex $fingers [expr {$first - 1}]] eq "-"} {
                set tie $first
            } else {
                set tie [expr {$first + 1}]
            }
            set x [expr {$x0 + $pitch * $tie}]
            rect m1 [expr {min($left, $x - 0.13)}] $bar_low [expr {max($right, $x + 0.13)}] $bar_high
            rect m1 [expr {$x - 0.13}] [expr {$y0 + 15.8}] [expr {$x + 0.13}] $bar_high
            continue
        }
        rect m1 $left $bar_low $right $bar_high
        set x [expr {$x0 + $pitch * ($first + $last + 1) / 2.0}]
        set track [expr {$y0 + [dict get $gates $gate]}]
        rect m1 [expr {$x - 0.13}] $bar_low [expr {$x + 0.13}] [expr {$track + 0.16}]
        cut via1 $x $track
        lappend nets gate:$gate
    }
    return [lsort -unique $nets]
}

# Buses of a unit row: the rail over its tap row and the strip feet,
# the drain buses over the strips and the gate tracks above the pads
proc unit_buses {nets x0 y0 west east style} {
    dict with style {}
    track $rail [expr {$y0 + 0.5}] $west $east 3.4
    foreach net $nets {
        if {[string match gate:* $net]} {
            set gate [string range $net 5 end]
            track $gate [expr {$y0 + [dict get $gates $gate]}] [expr {$x0 - 2}] [spine_end $gate]
        } else {
            track $net [expr {$y0 + [dict get $buses $net]}] [expr {$x0 - 2}] [spine_end $net] 1.0
        }
    }
}

set array_style {
    length 2.0
    rail   vdd
    buses  {vb1 3.3 vb2 4.9 nbias 6.5 pbias 8.1 sense 9.7}
    gates  {pbias 16.9 lg3 17.5 lg2 18.1 lg1 18.7 lg0 19.3}
}

# Rows with an n-well tap under each and one over the top row
proc draw_array {x0 y0 west east} {
    global unit_pitch row_pitch array_rows array_style
    set width [expr {$unit_pitch * 66}]
    set top   [expr {$y0 + $row_pitch * [llength $array_rows]}]

    set index 0
    foreach tokens $array_rows {
        set y [expr {$y0 + $row_pitch * $index}]
        lassign [expand_row $tokens] fingers strips
        set nets [draw_unit_row row$index sg13_lv_pmos $x0 $y $fingers $strips $array_style]
        unit_buses $nets $x0 $y $west $east $array_style
        tap_row n [expr {$y - 0.83}] [expr {$x0 - 0.5}] [expr {$x0 + $width + 0.5}]
        for {set k 0} {$k < 66} {incr k 2} {
            cut via1 [expr {$x0 + $unit_pitch * ($k + 0.5)}] [expr {$y - 0.83}]
        }
        incr index
    }

    tap_row n [expr {$top - 0.83}] [expr {$x0 - 0.5}] [expr {$x0 + $width + 0.5}]
    for {set k 0} {$k < 66} {incr k 2} {
        cut via1 [expr {$x0 + $unit_pitch * ($k + 0.5)}] [expr {$top - 0.83}]
    }
    track vdd [expr {$top - 0.8}] $west $east 0.8
    rect nwell [expr {$x0 - 0.9}] [expr {$y0 - 1.4}] [expr {$x0 + $width + 0.9}] [expr {$top - 0.35}]
    return $top
}

# ------------------------------------------------------------------
# NMOS pair of the multiplier
# ------------------------------------------------------------------
# MN1's two fingers sit between two halves of MN2, each part in its own
# run because the sources differ, with a dummy at both ends of the row.

set mn_fingers [concat vss - [lrepeat 8 nbias] - nbias nbias - [lrepeat 8 nbias] - vss]
set mn_half    {source pbias source pbias source pbias source pbias source}
set mn_strips  [concat vss vss $mn_half vss nbias vss $mn_half vss vss]
set mn_style {
    length 4.0
    rail   vss
    buses  {source 3.3 pbias 4.9 nbias 6.5}
    gates  {nbias 16.9}
}

proc draw_mn_row {x0 y0 west east} {
    global mn_fingers mn_strips mn_style
    set nets  [draw_unit_row mn sg13_lv_nmos $x0 $y0 $mn_fingers $mn_strips $mn_style]
    unit_buses $nets $x0 $y0 $west $east $mn_style
    set right [expr {$x0 + 4.38 * [llength $mn_fingers]}]
    tap_row p [expr {$y0 - 0.83}] [expr {$x0 - 0.5}] [expr {$right + 0.5}]
    for {set x [expr {$x0 + 1.0}]} {$x < $right} {set x [expr {$x + 2.0}]} {
        cut via1 $x [expr {$y0 - 0.83}]
    }
    return $right
}

# ------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------
# Strips stand side by side with their heads at the bottom and top. A
# list names each strip's head at one end: a net for a stub out to that
# net's track, "-" for a head joined to the next strip's head (whose own
# entry is then skipped) and "+" for a head drawn by hand.

# Strip centres and the y of the bottom and top heads of a resistor
# drawn with its first strip's lower left at x y
proc resistor {device name width length strips x y} {
    set end  [expr {$device eq "rsil" ? 0.35 : 0.43}]
    set foot [expr {$device eq "rsil" ? 0.15 : 0.19}]
    place $device $name $x $y [list w $width l $length nx $strips guard 0 bar 0 vias 0 doports 0]
    set pitch [expr {$width + ($device eq "rsil" ? 0.18 : 0.48)}]
    set centres {}
    for {set k 0} {$k < $strips} {incr k} {
        lappend centres [expr {$x + $width / 2.0 + $pitch * $k}]
    }
    return [list $centres [expr {$y + $foot}] [expr {$y + $length + 2 * $end - $foot}]]
}

# Heads joined in pairs along one end, the others taken by a Metal1 stub
# away from the body to the track of their net
proc resistor_heads {centres y heads half tracks} {
    set count [llength $centres]
    for {set k 0} {$k < $count} {incr k} {
        set x   [lindex $centres $k]
        set net [lindex $heads $k]
        if {$net eq "-"} {
            set next [lindex $centres [expr {$k + 1}]]
            rect m1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$next + $half}] [expr {$y + 0.1}]
            incr k
            continue
        }
        if {$net eq "+"} continue
        set target [dict get $tracks $net]
        rect m1 [expr {$x - 0.15}] [expr {min($y, $target - 0.16)}] [expr {$x + 0.15}] [expr {max($y, $target + 0.16)}]
        cut via1 $x $target
    }
}

# ------------------------------------------------------------------
# Rows of small devices over a channel of tracks
# ------------------------------------------------------------------
# Sources and drains reach their tracks down Metal1 straight from the
# strips. Gates are contacted on top and come down in Metal3 over the
# device. The 20 um long, 0.15 um wide pull-downs have dogbone ends and
# strips of their own geometry.

# Strip centres, strip foot, gate pad centres and pad top of a device
# whose first strip is at x and whose channel starts at y
proc mos_geometry {kind width length fingers x y} {
    if {$width < 0.3} {
        set pitch [expr {$length + 0.44}]
        set foot  [expr {$y - 0.005}]
        set pad   [expr {$y + 0.46}]
    } else {
        set pitch [expr {$length + 0.38}]
        set foot  [expr {$y + 0.07}]
        set pad   [expr {$y + $width + 0.30}]
    }
    set strips {}
    set gates  {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x + $pitch * $k}]
        if {$k < $fingers} {
            lappend gates [expr {$x + $pitch * ($k + 0.5)}]
        }
    }
    return [list $strips $foot $gates $pad $pitch]
}

proc mos {kind name width length fingers x y} {
    set offset [expr {$kind eq "p" ? 0.31 : 0.0}]
    set lift   [expr {$kind eq "p" ? 0.31 : 0.18}]
    set device [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    place $device $name [expr {$x - 0.15 - $offset}] [expr {$y - $lift}] \
        [loose $width $length $fingers]
    return [mos_geometry $kind $width $length $fingers $x $y]
}

# Devices are {name kind width length fingers gate strips}, the strips
# listed left to right. Tracks are stacked from y up, in the order of
# nets. Each track is drawn from its terminals out to the x positions
# listed for its net in reach. Returns the top of the row.
proc draw_row {name x y nets devices reach} {
    set index 0
    foreach net $nets {
        set track_y($net) [expr {$y + 0.35 + 0.6 * $index}]
        set ::row_track($name,$net) $track_y($net)
        set ends($net) {}
        incr index
    }
    set channel [expr {$y + 0.6 * [llength $nets] + 0.7}]

    set segments {}
    set previous ""
    set cursor   [expr {$x + 0.8}]
    set tap_y    0
    foreach {device kind width length fingers gate strips} $devices {
        if {[llength $strips] != $fingers + 1} {
            error "$device: [llength $strips] strips for $fingers fingers"
        }
        if {$kind ne $previous} {
            if {$previous ne ""} {
                set cursor [expr {$cursor + 2.0}]
            }
            lappend segments [list $kind $cursor $cursor]
            set cursor [expr {$cursor + 0.8}]
            set previous $kind
        }
        lassign [mos $kind $device $width $length $fingers $cursor $channel] \
            xs foot gates pad pitch

        # Sources and drains
        foreach strip $xs net $strips {
            set target $track_y($net)
            rect m1 [expr {$strip - 0.13}] [expr {$target - 0.16}] [expr {$strip + 0.13}] [expr {$foot + 0.1}]
            cut via1 $strip $target
            lappend ends($net) $strip
        }

        # Gate pads joined, and a Via1-Via2 stack down to the gate track
        set half [expr {max(0.13, $length / 2.0 - 0.02)}]
        rect m1 [expr {[lindex $gates 0] - $half}] [expr {$pad - 0.16}] \
            [expr {[lindex $gates end] + $half}] $pad
        set gx [lindex $gates [expr {[llength $gates] / 2}]]
        rect m1 [expr {$gx - 0.15}] [expr {$pad - 0.16}] [expr {$gx + 0.15}] [expr {$pad + 0.45}]
        cut via1 $gx [expr {$pad + 0.25}]
        rect m2 [expr {$gx - 0.15}] $pad [expr {$gx + 0.15}] [expr {$pad + 0.5}]
        cut via2 $gx [expr {$pad + 0.25}]
        trunk $gate $gx [expr {$pad + 0.4}] [expr {$track_y($gate) - 0.2}] 0.3
        lappend ends($gate) $gx

        set tap_y  [expr {max($tap_y, $pad + 1.1)}]
        set cursor [expr {[lindex $xs end] + 1.0}]
        lset segments end 2 $cursor
    }

    # Taps over each segment, tied down to the vdd or vss track
    foreach segment $segments {
        lassign $segment kind left right
        set tie [expr {$left + 0.2}]
        set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
        tap_row [expr {$kind eq "p" ? "n" : "p"}] $tap_y [expr {$left - 0.3}] [expr {$right - 0.3}]
        rect m1 [expr {$tie - 0.13}] [expr {$track_y($rail) - 0.16}] [expr {$tie + 0.13}] $tap_y
        cut via1 $tie $track_y($rail)
        lappend ends($rail) $tie
        if {$kind eq "p"} {
            rect nwell [expr {$left - 0.6}] [expr {$channel - 0.5}] [expr {$right}] [expr {$tap_y + 0.5}]
        }
    }

    foreach net $nets {
        set xs $ends($net)
        if {[dict exists $reach $net]} {
            set xs [concat $xs [dict get $reach $net]]
        }
        if {[llength $xs] == 0} {
            error "$name: track $net has nothing on it"
        }
        set xs [lsort -real $xs]
        track $net $track_y($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }
    return [expr {$tap_y + 0.6}]
}

# Trim inverters and the transmission-gate switches of the DAC legs
set switch_nets {vss lg0 lg1 lg2 lg3 pbias trim_b0 trim_b1 trim_b2 trim_b3
                 trim[0] trim[1] trim[2] trim[3] vdd}
set switch_devices {
    MTP3  p  1.0  0.13  1  trim[3]  {trim_b3 vdd}
    MGU3  p  1.0  0.13  1  trim[3]  {lg3 vdd}
    MGP3  p  1.0  0.13  1  trim_b3  {pbias lg3}
    MTP2  p  1.0  0.13  1  trim[2]  {trim_b2 vdd}
    MGU2  p  1.0  0.13  1  trim[2]  {lg2 vdd}
    MGP2  p  1.0  0.13  1  trim_b2  {pbias lg2}
    MTP1  p  1.0  0.13  1  trim[1]  {trim_b1 vdd}
    MGU1  p  1.0  0.13  1  trim[1]  {lg1 vdd}
    MGP1  p  1.0  0.13  1  trim_b1  {pbias lg1}
    MTP0  p  1.0  0.13  1  trim[0]  {trim_b0 vdd}
    MGU0  p  1.0  0.13  1  trim[0]  {lg0 vdd}
    MGP0  p  1.0  0.13  1  trim_b0  {pbias lg0}
    MTN3  n  0.5  0.13  1  trim[3]  {trim_b3 vss}
    MGN3  n  1.0  0.13  1  trim[3]  {pbias lg3}
    MTN2  n  0.5  0.13  1  trim[2]  {trim_b2 vss}
    MGN2  n  1.0  0.13  1  trim[2]  {pbias lg2}
    MTN1  n  0.5  0.13  1  trim[1]  {trim_b1 vss}
    MGN1  n  1.0  0.13  1  trim[1]  {pbias lg1}
    MTN0  n  0.5  0.13  1  trim[0]  {trim_b0 vss}
    MGN0  n  1.0  0.13  1  trim[0]  {pbias lg0}
}

# Enable, start-up, off clamps, feed-forward switch and vcas clamp
set control_nets {vss en_b en kick kmid sense nbias pbias source rxs
                  vb1 vb2 hold clampd vcas vdd}
set control_devices {
    MENP   p  1.0   0.13  1  en     {en_b vdd}
    MOFFP  p  1.0   0.13  1  en     {pbias vdd}
    MSP1   p  1.0   0.13  1  sense  {kmid vdd}
    MSP2   p  1.0   0.13  1  en_b   {kick kmid}
    MRX    p  2.0   0.13  1  en_b   {source rxs}
    MCH    p  1.0   2.0   1  pbias  {hold vdd}
    MCP    p  12.0  0.13  2  hold   {vcas clampd vcas}
    MPD    n  0.15  20.0  1  vdd    {en vss}
    MENN   n  0.5   0.13  1  en     {en_b vss}
    MOFFN  n  1.0   0.13  1  en_b   {nbias vss}
    MSW    n  0.15  20.0  1  vdd    {sense vss}
    MSN1   n  0.5   0.13  1  sense  {kick vss}
    MSN2   n  0.5   0.13  1  en_b   {kick vss}
    MSI    n  0.5   0.13  1  kick   {pbias vss}
    MOFF1  n  1.0   0.13  1  en_b   {vb1 vss}
    MOFF2  n  1.0   0.13  1  en_b   {vb2 vss}
    MCLS   n  4.0   0.13  1  en     {clampd vss}
    MCS    n  4.0   0.13  8  vcas   {vb1 hold vb1 hold vb1 hold vb1 hold vb1}
}

# ------------------------------------------------------------------
# Replicas, subcells drawn as the gain cells draw theirs
# ------------------------------------------------------------------
# An eight-finger CS device under an eight-finger cascode, drawn by the
# gain cells' draw_pair. The drain bus and the gate are both the output,
# joined by a Metal3 riser on the left. Each replica's cascode fingers
# are as wide as those of its tier. Returns the edges and rows the top
# cell connects to.

proc draw_replica {cell cascode_width} {
    load $cell
    set pair [draw_pair 8 2.0 $cascode_width 1.5 1.5]
    dict with pair {}

    # Output riser from the drain bus down to the left gate column
    rect m3 $left [expr {$g_low - 0.145}] [expr {$left + 0.4}] $d_bottom
    rect via2 [expr {$left + 0.1}] [expr {$g_low}] [expr {$left + 0.3}] [expr {$g_high}]

    dict set pair g [expr {($g_low + $g_high) / 2.0}]
    return $pair
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# West column, bottom to top: MN row, control row, switch row and the
# PMOS array. The spine of Metal3 trunks runs up the east side of the
# array. East of it a strip holds the resistors and the replicas, whose
# outputs leave from the east edge, and the vcas capacitor takes the
# south-east corner under the strip.

set array_x  6.0
set vss_bus  4.0
set mn_y     6.5
set east_x   179.5

set spine {
    lg0     165.0
    lg1     165.9
    lg2     166.8
    lg3     167.7
    sense   168.6
    nbias   169.5
    pbias   170.4
    source  171.3
    rxs     172.2
    vb1     173.3
    vb2     174.6
    vcas    175.7
    vdd     1.0
    vss     2.5
    vdd     177.0
    vss     178.5
}
set vdd_west 1.0
set vss_west 2.5
set vdd_east 177.0
set vss_east 178.5

# The outputs carry up to 1.2 mA from the DAC rows to the replicas
set trunk_width {vb1 0.8 vb2 0.8 vdd 1.0 vss 1.0}

proc row_reach {nets ports} {
    set reach [dict create vdd [expr {$::vdd_west - 0.6}] vss [expr {$::vss_west - 0.6}]]
    foreach net $nets {
        set end [spine_end $net]
        if {$end ne "" && $net ni {vdd vss}} {
            dict set reach $net $end
        }
    }
    foreach port $ports {
        dict set reach $port 0.3
    }
    return $reach
}

# ------------------------------------------------------------------
# West column
# ------------------------------------------------------------------

draw_mn_row $array_x $mn_y 1.8 [expr {$vss_east + 0.5}]

set control_y   [expr {$mn_y + 17.8}]
set control_top [draw_row control $array_x $control_y $control_nets $control_devices \
    [row_reach $control_nets en]]
set switch_y    [expr {$control_top + 0.3}]
set switch_top  [draw_row switches $array_x $switch_y $switch_nets $switch_devices \
    [row_reach $switch_nets {trim[0] trim[1] trim[2] trim[3]}]]

set array_y   [expr {$switch_top + 2.0}]
set array_top [draw_array $array_x $array_y 0.3 [expr {$vdd_east + 0.5}]]
set vdd_bus   [expr {$array_top + 0.2}]

# vdd straps over the array
for {set k 0} {$k < 8} {incr k} {
    trunk vdd [expr {$array_x + $unit_pitch * 66 * ($k + 0.5) / 8}] \
        [expr {$array_y - 1.2}] [expr {$vdd_bus + 1.0}] 2.0
}

# ------------------------------------------------------------------
# East strip
# ------------------------------------------------------------------
# Resistors and replicas stand east of the spine, over the capacitor.
# Their tracks cross the spine towards the west, where the array's buses
# end past it, so each of them lies in the gap between the drain buses
# and the gate tracks of an array row (the row's band).

proc band {row offset} {
    return [expr {$::array_y + $::row_pitch * $row + 5.9 + $offset}]
}

# ------------------------------------------------------------------
# Resistors of the multiplier and the feed-forward
# ------------------------------------------------------------------
# RSIL is three series segments of 58.333 um between two dummy strips,
# with RPPD over its last segment, and RX three segments of 36.667 um
# between two dummies. Every joint adds two heads of the model's contact
# resistance (4.5 ohm each on RSIL), so the segments are kept few and
# long. Dummies have both heads on vss.

set low_rxs    [band 0 0.8]
set low_source [band 0 1.4]
set low_vss    [band 0 2.0]
set rsil_x     [expr {$east_x + 2.0}]
set rsil_y     [expr {$low_vss + 0.85}]
lassign [resistor rsil rsil 1.0 58.333 5 $rsil_x $rsil_y] rsil_strips rsil_foot rsil_head
set rx_x [expr {[lindex $rsil_strips end] + 3.0}]
lassign [resistor rppd rx 0.5 36.667 5 $rx_x [expr {$rsil_foot - 0.19}]] rx_strips rx_foot rx_head
set cell_right [expr {[lindex $rx_strips end] + 1.0}]

set high_vss  [expr {$rsil_head + 1.0}]
set high_vdd  [expr {$rsil_head + 1.6}]
set rppd_vss  [expr {$rsil_head + 5.7}]

set below [dict create vss $low_vss source $low_source rxs $low_rxs]
set above [dict create vss $high_vss vdd $high_vdd]
resistor_heads $rsil_strips $rsil_foot {vss source - - vss} 0.48 $below
resistor_heads $rsil_strips $rsil_head {vss - - + vss} 0.48 $above
resistor_heads $rx_strips $rx_foot {vss - - rxs vss} 0.23 $below
resistor_heads $rx_strips $rx_head {vss vdd - - vss} 0.23 $above

set split_x [lindex $rsil_strips 3]
lassign [resistor rppd rppd 2.0 1.6 1 [expr {$split_x - 1.0}] [expr {$rsil_head + 2.4}]] \
    rppd_strips rppd_foot rppd_head
rect m1 [expr {$split_x - 0.15}] $rsil_head [expr {$split_x + 0.15}] [expr {$rppd_foot + 0.1}]
resistor_heads $rppd_strips $rppd_head vss 0.98 [dict create vss $rppd_vss]

set rx_right [expr {[lindex $rx_strips end] + 0.5}]
track rxs    $low_rxs    [spine_start rxs] [expr {[lindex $rx_strips 3] + 0.3}]
track source $low_source [spine_start source] [expr {[lindex $rsil_strips 1] + 0.3}]
track vss    $low_vss    [expr {$vss_east - 0.7}] $rx_right
track vss    $high_vss   [expr {$vss_east - 0.7}] $rx_right
track vdd    $high_vdd   [expr {$vdd_east - 0.7}] [expr {[lindex $rx_strips 1] + 0.3}]
track vss    $rppd_vss   [expr {$vss_east - 0.7}] [expr {$split_x + 0.3}]

# RVC over RX and its tracks, from vcas in the band of row 2 up to vdd
set rvc_vcas [band 2 5.0]
set rvc_x    [lindex $rx_strips 2]
lassign [resistor rppd rvc 0.5 9.5 1 [expr {$rvc_x - 0.25}] [expr {$rvc_vcas + 0.8}]] \
    rvc_strips rvc_foot rvc_head
set rvc_vdd [expr {$rvc_head + 1.0}]
resistor_heads $rvc_strips $rvc_foot vcas 0.23 [dict create vcas $rvc_vcas]
resistor_heads $rvc_strips $rvc_head vdd 0.23 [dict create vdd $rvc_vdd]
track vcas $rvc_vcas [spine_start vcas] [expr {$rvc_x + 0.3}]
track vdd  $rvc_vdd  [expr {$vdd_east - 0.7}] [expr {$rvc_x + 0.3}]

# ------------------------------------------------------------------
# vcas capacitor, 2 by 2 cmim units, in the south-east corner
# ------------------------------------------------------------------
# Plates of a unit: bottom (Metal5) 0.6 um and top (TopMetal1) -0.2 um
# around the MIM, units 0.6 um apart. The capacitor lies over the lower
# spine and the tracks running into it, which stay below Metal4. The
# bottom plates meet the Metal4 vss bus through Via4 under them, and a
# TopMetal1 tab over the right top plate takes vcas up to a Metal5
# island and down onto the spine's vcas trunk.

set unit   28.5
set plate  [expr {$unit + 1.2}]
set cap_x  [expr {$cell_right - 0.5 - $plate}]
set cap_y  [expr {0.6 + $plate + 0.9}]
set island [expr {$cap_y + $plate + 0.3 + 1.5}]
if {$island + 2.0 > $array_y + 2.2} {
    error "vcas riser runs into the array's first buses"
}
box values [format %.3fum $cap_x] [format %.3fum $cap_y] [format %.3fum $cap_x] [format %.3fum $cap_y]
magic::gencell sg13g2::cap_cmim cvc {*}[dict merge [sg13g2::cap_cmim_defaults] \
    [list w $unit l $unit nx 2 ny 2 doports 0]]

rect m5 [expr {$cap_x - 0.6}] [expr {$cap_y - $plate}] $cap_x [expr {$cap_y + $plate}]
rect m6 [expr {$cap_x - 1.4}] [expr {$cap_y + 10}] [expr {$cap_x + 0.8}] [expr {$cap_y + 12}]
set plates_left [expr {$cap_x - 0.6 - $plate}]
cut via4 [expr {($plates_left + $cell_right - 0.5) / 2.0}] [expr {$vss_bus / 2.0 + 0.3}] \
    [expr {$cell_right - 0.5 - $plates_left - 1.0}] [expr {$vss_bus - 1.5}]

set riser_x     [lindex $spine [expr {[lsearch -exact $spine vcas] + 1}]]
set riser_left  [expr {$riser_x - 1.25}]
set riser_right [expr {$riser_x + 1.25}]
rect m6 $riser_left [expr {$cap_y + $plate - 2.0}] $riser_right [expr {$island + 2.0}]
rect m5 $riser_left $island $riser_right [expr {$island + 2.0}]
rect via5 [expr {$riser_left + 0.5}] [expr {$island + 0.5}] [expr {$riser_right - 0.5}] [expr {$island + 1.5}]
rect m4 $riser_left $island $riser_right [expr {$island + 2.0}]
cut via4 $riser_x [expr {$island + 1.0}] 2.1 1.6
cut via3 $riser_x [expr {$island + 1.0}] 0.2 1.6
lappend spine_reach vcas $riser_x [expr {$island + 0.2}]

# ------------------------------------------------------------------
# Replicas at the east edge
# ------------------------------------------------------------------
# MR2 in the band of row 4 and MR1 in that of row 5, so that both their
# gate and vcas tracks reach the spine between the array's buses.

set replica_x [expr {$east_x + 5.0}]

foreach {name cell cascode_width output row} {
    MR1 replica_t1 2.5 vb1 5
    MR2 replica_t2 4.0 vb2 4
} {
    set replica [draw_replica $cell $cascode_width]
    load bias_gen
    dict with replica {}
    set y [expr {[band $row 0.6] - $g}]
    box values [format %.3fum $replica_x] [format %.3fum $y] [format %.3fum $replica_x] [format %.3fum $y]
    getcell $cell child 0 0
    set x_left [expr {$replica_x + $left}]

    set vcas_y($name) [expr {$y + ($vcas_low + $vcas_high) / 2.0}]
    track $output [expr {$y + $g}] [spine_start $output] [expr {$x_left + 0.3}] 1.0
    track vcas $vcas_y($name) [spine_start vcas] [expr {$x_left + 0.3}]
    rect m3 [expr {$vss_east - 0.5}] [expr {$y + $vss_bottom}] [expr {$x_left + 0.5}] [expr {$y + $vss_top}]
    lappend spine_reach vss $vss_east [expr {$y + $vss_top}]
    rect m3 [expr {$replica_x + $right - 1.0}] [expr {$y + $d_bottom}] $cell_right [expr {$y + $d_top}]
    set out_y($name) [expr {$y + ($d_bottom + $d_top) / 2.0}]
}
set vcas_port $vcas_y(MR1)
rect m2 [expr {$replica_x + $feed - 0.3}] [expr {$vcas_port - 0.25}] $cell_right [expr {$vcas_port + 0.25}]

# ------------------------------------------------------------------
# Supply buses, trunks and ports
# ------------------------------------------------------------------

foreach {low high} [list 0.0 $vss_bus $vdd_bus [expr {$vdd_bus + 5.0}]] {
    rect m3 0.0 $low $cell_right $high
    rect m4 0.0 $low $cell_right $high
    cut via3 [expr {$cell_right / 2.0}] [expr {($low + $high) / 2.0}] [expr {$cell_right - 1.0}] [expr {$high - $low - 1.0}]
}

spine_trunks
join_crossings

set cell_top [expr {$vdd_bus + 5.0}]
pin vdd      1 m3 0.0 $vdd_bus 1.0 $cell_top
pin vss      2 m3 0.0 0.0 1.0 $vss_bus
set y $row_track(control,en)
pin en       3 m2 0.0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
foreach bit {3 2 1 0} index {4 5 6 7} {
    set y $row_track(switches,trim\[$bit\])
    pin trim\[$bit\] $index m2 0.0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}
pin vb1      8 m3 [expr {$cell_right - 0.3}] [expr {$out_y(MR1) - 0.5}] $cell_right [expr {$out_y(MR1) + 0.5}]
pin vb2      9 m3 [expr {$cell_right - 0.3}] [expr {$out_y(MR2) - 0.5}] $cell_right [expr {$out_y(MR2) + 0.5}]
pin vcas    10 m2 [expr {$cell_right - 0.3}] [expr {$vcas_port - 0.25}] $cell_right [expr {$vcas_port + 0.25}]

puts "bias_gen: [format %.1f $cell_right] by [format %.1f $cell_top] um"
file mkdir build/layout
gds write build/layout/bias_gen.gds
quit -noprompt
