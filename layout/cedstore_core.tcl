# ============================================================================
# cedstore_core.tcl  draws the pump, phase drivers and rail decoupling
# ============================================================================

# ----------------------------------------------------------------------------
# Pump sizes (scripts/gen_pump.py), um
# ----------------------------------------------------------------------------

set stages         13
set pair_from      7      ;# first stage whose flying capacitor is a series pair
set single_side    63
set pair_side      89
set last_side      155
set diode_w        4
set diode_l        1
set out_w          40
set out_l          0.5
set out_fingers    8
set switch_w       1
set switch_l       1
set leaker_w       50
set leaker_l       0.5
set leaker_fingers 10

# ----------------------------------------------------------------------------
# Rail decoupling (spice/cedstore_decap.spice), um
# ----------------------------------------------------------------------------

set decap_tiles    7
set decap_w        500    ;# each tile's MOS capacitor
set decap_l        20
set decap_fingers  25
set decap_rows     5
set decap_side     100    ;# each tile's MIM

# ----------------------------------------------------------------------------
# Driver devices (spice/cedstore_drv.spice), um
# ----------------------------------------------------------------------------

# Each group shares one guard ring, tied to the group's body net. The thick
# nfets get a ring each, since two of them on one ring leave their tip
# implants 0.66 um apart (hvntm.2 asks 0.7 um).
# Columns: instance, w, l, drain, gate, source.
set driver_groups {
    pfet_g5v0d10v5 rail {
        xpl1a   0.42  20     u1b   vss   u1a
        xpl1b   0.42  20     u1c   vss   u1b
        xpl1c   0.42  20     u1d   vss   u1c
        xpl1d   0.42  20     d1    vss   u1d
        xpf1    0.42  1      f1    d1    rail
        xpl2a   0.42  20     u2b   vss   u2a
        xpl2b   0.42  20     u2c   vss   u2b
        xpl2c   0.42  20     u2d   vss   u2c
        xpl2d   0.42  20     d2    vss   u2d
        xpf2    0.42  1      f2    d2    rail
    }
    pfet_01v8 rail {
        xpck    1     0.5    clkb  clk   rail
        xpen    1     0.5    enb   en    rail
        xpx1a   1     0.5    x1a   clk   rail
        xpx1b   1     0.5    x1b   f2    x1a
        xpx1c   1     0.5    x1    enb   x1b
        xpx1h   1     0.5    x1b   a1    x1a
        xpx2a   1     0.5    x2a   clkb  rail
        xpx2b   1     0.5    x2b   f1    x2a
        xpx2c   1     0.5    x2    qb    x2b
        xpx2h   1     0.5    x2b   a2    x2a
        xpqa    1     0.5    qa    enb   rail
        xpqb    1     0.5    q     qb    qa
        xpqba   1     0.5    qbp   q     rail
        xpqbb   1     0.5    qb    b1    qbp
        xpqbc   1     0.5    qb    clkb  qbp
        xpa1    1     0.5    a1    x1    rail
        xpb1    1.5   0.35   b1    a1    rail
        xpgp1   1.5   0.25   gp1   b1    rail
        xpgn1   0.42  0.5    gn1   b1    rail
        xpo1    5     0.25   p1    gp1   rail
        xps1    0.42  0.5    u1a   p1    rail
        xpa2    1     0.5    a2    x2    rail
        xpb2    1.5   0.35   b2    a2    rail
        xpgp2   1.5   0.25   gp2   b2    rail
        xpgn2   0.42  0.5    gn2   b2    rail
        xpo2    5     0.25   p2    gp2   rail
        xps2    0.42  0.5    u2a   p2    rail
    }
    nfet_01v8 vss {
        xnck    0.42  0.5    clkb  clk   vss
        xnen    0.42  0.5    enb   en    vss
        xnx1a   0.42  0.5    x1    clk   vss
        xnx1b   0.42  0.5    x1    f2    x1h
        xnx1c   0.42  0.5    x1    enb   vss
        xnx1h   0.42  0.5    x1h   a1    vss
        xnx2a   0.42  0.5    x2    clkb  vss
        xnx2b   0.42  0.5    x2    f1    x2h
        xnx2c   0.42  0.5    x2    qb    vss
        xnx2h   0.42  0.5    x2h   a2    vss
        xnqa    0.42  0.5    q     enb   vss
        xnqb    0.42  0.5    q     qb    vss
        xnqba   0.42  0.5    qb    q     vss
        xnqbb   0.42  0.5    qb    b1    qbn
        xnqbc   0.42  0.5    qbn   clkb  vss
        xna1    0.42  0.5    a1    x1    vss
        xnb1    0.6   0.35   b1    a1    vss
        xngp1   0.42  0.5    gp1   b1    vss
        xngn1   0.6   0.25   gn1   b1    vss
        xno1    2     0.25   p1    gn1   vss
        xnd1    0.42  0.5    d1    p1    vss
        xna2    0.42  0.5    a2    x2    vss
        xnb2    0.6   0.35   b2    a2    vss
        xngp2   0.42  0.5    gp2   b2    vss
        xngn2   0.6   0.25   gn2   b2    vss
        xno2    2     0.25   p2    gn2   vss
        xnd2    0.42  0.5    d2    p2    vss
    }
    nfet_g5v0d10v5 vss {
        xnf1    0.42  1      f1    d1    vss
    }
    nfet_g5v0d10v5 vss {
        xnf2    0.42  1      f2    d2    vss
    }
}

# Columns: instance, side, top plate, bottom plate.
set driver_caps {
    xcd1    4     d1     vss
    xcd2    4     d2     vss
}

# ----------------------------------------------------------------------------
# Drawing rules of this layout, um
# ----------------------------------------------------------------------------

set track_pitch   0.5    ;# metal2 tracks, 0.28 wide
set tie_pitch     0.8    ;# metal3 ties between channels, 0.34 wide
set group_gap     3.5    ;# between guard-ring groups, over the 2 um of nwell.8
set channel_clear 1.2    ;# guard ring to the first track
set column_gap    3      ;# between capacitor columns
set pair_gap      3      ;# between the two capacitors of a pair
set cap_clear     4      ;# top capacitor plate to the pump tracks
set well_space    2.5    ;# between pump wells, over the 2 um of nwell.8
set phase_width   3
set phase_space   2
set jog_gap       11     ;# between columns where the phase lines step down
set leaker_inset  5      ;# column edge to the leakers' guard rings
set leaker_depth  14     ;# under the lower capacitor of a pair, for its leaker
set tile_gap      2

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.4fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a contact box of the given side centred on x, y
proc cut {layer side x y} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text center $layer
}

# metal3 down to metal4 at one point, with pads of legal area
proc via34 {x y} {
    cut metal3 0.6 $x $y
    cut metal4 0.6 $x $y
    cut via3 0.32 $x $y
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------

# The kit's generators draw at the cell origin, so each device is drawn once
# into a cell of its own and placed. Gate contacts are on top only, so that
# source and drain leave downwards.
proc device {type params} {
    set name [string map {. p} "${type}_[join [dict values $params] _]"]
    if {[cellname list exists $name] eq 0} {
        load $name -silent
        box values 0 0 0 0
        set all [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
        sky130::sky130_fd_pr__${type}_draw $all
        load $::parts -silent
    }
    return $name
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Terminal places of a transistor drawn by the kit's generator, relative to
# its origin, for fingers of width w. The generator centres the guard ring
# and shifts the device down by half the extra height of the single gate
# contact. LVS catches any drift of these figures from the kit's.
proc mos_shape {type w l nf} {
    set thick [string match *g5v0d10v5 $type]
    set gate_contact [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set tap_space [expr {$thick ? 0.38 : 0.28}]
    set gate_space [expr {$thick ? 0.38 : 0.20}]
    set shift [expr {round(($gate_contact + 0.035) / 2 / 0.005) * 0.005}]
    set pitch [expr {$l + 0.29}]
    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [expr {($j - $nf / 2.0) * $pitch}] [expr {$j % 2 ? "source" : "drain"}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create \
        contacts $contacts gates $gates \
        gate_y [expr {$w / 2.0 + $gate_contact - $shift}] \
        diffusion_y [expr {-$shift}] \
        ring_w [expr {$nf * $pitch + 0.29 + 2 * ($tap_space + 0.06) + 0.17}] \
        ring_h [expr {$w + $gate_contact + 0.295 + 2 * ($gate_space + 0.06) + 0.17}]]
}

# Geometry of cap_mim_m3_1 as the generator draws it about its origin: the
# bottom plate reaches right to a contact strip on metal4.
proc cap_shape {side} {
    set half [expr {$side / 2.0}]
    return [dict create \
        plate_left [expr {-$half - 0.93}] plate_right [expr {$half + 0.93}] \
        top_left [expr {-$half - 0.535}] top_right [expr {$half - 0.925}] \
        top_half [expr {$half - 0.195}] \
        strip_x [expr {$half + 0.67}] strip_half [expr {$half + 0.14}]]
}

# ----------------------------------------------------------------------------
# Channels and ties
# ----------------------------------------------------------------------------

# A channel is a stack of metal2 tracks beside a row of devices. Every pin
# is a metal1 stub from a terminal to its net's track, and a tie is a metal3
# line that joins a net's tracks in several channels.
proc channel {name edge direction} {
    set ::channel_edge($name) $edge
    set ::channel_dir($name) $direction
    set ::channel_next($name) 0
}

proc track {channel net {index ""}} {
    if {$index ne ""} {
        set ::track($channel,$net) $index
    } elseif {![info exists ::track($channel,$net)]} {
        set ::track($channel,$net) $::channel_next($channel)
        incr ::channel_next($channel)
    }
    return [expr {$::channel_edge($channel) + $::channel_dir($channel) \
        * (0.14 + $::track($channel,$net) * $::track_pitch)}]
}

proc pin {channel net x y} {
    track $channel $net
    lappend ::pins($channel,$net) [list $x $y]
}

# a tie at x over the channels named, stretched to the ends given
proc tie {net x channels {low ""} {high ""}} {
    lappend ::ties($net) [list $x $channels $low $high]
}

proc draw_wiring {} {
    foreach key [lsort [array names ::pins]] {
        lassign [split $key ,] channel net
        set y [track $channel $net]
        set direction $::channel_dir($channel)
        set xs {}
        foreach pin $::pins($key) {
            lassign $pin x from
            lappend xs $x
            rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + $direction * 0.18}]
            cut via1 0.26 $x $y
        }
        if {[info exists ::ties($net)]} {
            foreach tie $::ties($net) {
                if {$channel in [lindex $tie 1]} { lappend xs [lindex $tie 0] }
            }
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.14}]
    }
    foreach net [lsort [array names ::ties]] {
        foreach tie $::ties($net) {
            lassign $tie x channels low high
            set ys {}
            foreach channel $channels {
                if {![info exists ::track($channel,$net)]} {
                    error "tie of $net at $x: no track in $channel"
                }
                set y [track $channel $net]
                lappend ys $y
                cut via2 0.28 $x $y
            }
            set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
            set top [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            if {$low ne ""} { set bottom $low }
            if {$high ne ""} { set top $high }
            rect metal3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
        }
    }
}

proc clear_wiring {} {
    foreach name {pins ties track channel_edge channel_dir channel_next} {
        array unset ::$name
    }
}

# ----------------------------------------------------------------------------
# Rows of transistors
# ----------------------------------------------------------------------------

# Places a group of transistors side by side from x, centred on y, their
# guard rings merged. Drains and sources get pins in the channel below, gates
# in the channel above, and the ring's lower left corner joins the body net.
# Each entry: type, w, l, fingers, drain, gate, source. Returns the right end.
proc group {devices body x y below above} {
    set first 1
    foreach {type w l nf drain gate source} $devices {
        set finger [expr {$w / double($nf)}]
        set shape [mos_shape $type $finger $l $nf]
        set half_w [expr {[dict get $shape ring_w] / 2.0}]
        set half_h [expr {[dict get $shape ring_h] / 2.0}]
        set centre [expr {$x + $half_w}]
        place [device $type [list w $finger l $l nf $nf topc 1 botc 0]] $centre $y
        if {$first} {
            set corner_x [expr {$centre - $half_w}]
            set corner_y [expr {$y - $half_h}]
            box values [um [expr {$corner_x - 0.085}]] [um [expr {$corner_y - 0.085}]] \
                [um [expr {$corner_x + 0.085}]] [um [expr {$corner_y + 0.085}]]
            sky130::mcon_draw
            pin $below $body $corner_x $corner_y
            set first 0
        }
        foreach {offset role} [dict get $shape contacts] {
            pin $below [set $role] [expr {$centre + $offset}] [expr {$y + [dict get $shape diffusion_y]}]
        }
        foreach offset [dict get $shape gates] {
            pin $above $gate [expr {$centre + $offset}] [expr {$y + [dict get $shape gate_y]}]
        }
        set x [expr {$x + 2 * $half_w}]
    }
    return $x
}

proc group_size {devices} {
    set width 0
    set height 0
    foreach {type w l nf drain gate source} $devices {
        set shape [mos_shape $type [expr {$w / double($nf)}] $l $nf]
        set width [expr {$width + [dict get $shape ring_w]}]
        set height [expr {max($height, [dict get $shape ring_h])}]
    }
    return [list $width $height]
}

proc capacitor {side x y} {
    place [device cap_mim_m3_1 [list w $side l $side]] $x $y
}

# ----------------------------------------------------------------------------
# Phase drivers
# ----------------------------------------------------------------------------

proc driver_entries {type devices} {
    set entries {}
    foreach {name w l drain gate source} $devices {
        lappend entries $type $w $l 1 $drain $gate $source
    }
    return $entries
}

# Height of the drivers' row and the number of tracks in each channel
proc driver_plan {} {
    global driver_groups
    set height 0
    set sd {}
    set gates {}
    foreach {type body devices} $driver_groups {
        set height [expr {max($height, [lindex [group_size [driver_entries $type $devices]] 1])}]
        lappend sd $body
        foreach {name w l drain gate source} $devices {
            lappend sd $drain $source
            lappend gates $gate
        }
    }
    return [list $height [llength [lsort -unique $sd]] [llength [lsort -unique $gates]]]
}

proc driver_top {y0} {
    global track_pitch channel_clear
    lassign [driver_plan] height sd gates
    return [expr {$y0 + ($sd + $gates) * $track_pitch + 2 * $channel_clear + $height + 2}]
}

# Draws the drivers from their lower left corner. All ties stand right of the
# row: clk, en and vss run down to the ends given in floors, rail, p1 and p2
# up to the upper edge. Returns the x of each net's tie, the upper edge and
# the right edge.
proc draw_driver {x0 y0 floors} {
    global driver_groups driver_caps group_gap channel_clear track_pitch tie_pitch

    # rows and channels
    lassign [driver_plan] height sd gates
    set row_y [expr {$y0 + $sd * $track_pitch + $channel_clear + $height / 2.0}]
    channel drv_sd [expr {$row_y - $height / 2.0 - $channel_clear}] -1
    channel drv_gate [expr {$row_y + $height / 2.0 + $channel_clear}] 1
    set top [driver_top $y0]

    # devices
    set x $x0
    foreach {type body devices} $driver_groups {
        set x [expr {[group [driver_entries $type $devices] $body $x $row_y drv_sd drv_gate] + $group_gap}]
    }

    # ties: nets on both channels, then the ports
    set nets {}
    foreach key [lsort [array names ::pins drv_gate,*]] {
        set net [lindex [split $key ,] 1]
        if {[info exists ::pins(drv_sd,$net)]} { lappend nets $net }
    }
    set exits {}
    foreach net [concat $nets {clk en rail p1 p2}] {
        set channels {}
        foreach channel {drv_sd drv_gate} {
            if {[info exists ::pins($channel,$net)]} { lappend channels $channel }
        }
        switch $net {
            clk - en - vss { tie $net $x $channels [dict get $floors $net] }
            rail - p1 - p2 { tie $net $x $channels "" $top }
            default        { tie $net $x $channels }
        }
        dict set exits $net $x
        set x [expr {$x + $tie_pitch}]
    }

    # Release-delay capacitors, one above the other right of the ties. The
    # top plate runs left on metal4 at the capacitor's centre, the bottom
    # plate leaves by its contact strip and runs left below the capacitor.
    set x [expr {$x + 3}]
    set cap_y [expr {$row_y + 4}]
    set right $x
    foreach {name side top_net bottom_net} $driver_caps {
        set shape [cap_shape $side]
        set centre [expr {$x - [dict get $shape plate_left]}]
        capacitor $side $centre $cap_y
        set right [expr {max($right, $centre + [dict get $shape plate_right])}]
        set tie_x [dict get $exits $top_net]
        rect metal4 $tie_x [expr {$cap_y - 0.3}] [expr {$centre + [dict get $shape top_left] + 1}] [expr {$cap_y + 0.3}]
        via34 $tie_x $cap_y
        set strip_x [expr {$centre + [dict get $shape strip_x]}]
        set under [expr {$cap_y - [dict get $shape strip_half] - 1.2}]
        set tie_x [dict get $exits $bottom_net]
        rect metal4 [expr {$strip_x - 0.24}] [expr {$under - 0.3}] [expr {$strip_x + 0.24}] $cap_y
        rect metal4 $tie_x [expr {$under - 0.3}] [expr {$strip_x + 0.24}] [expr {$under + 0.3}]
        via34 $tie_x $under
        set cap_y [expr {$under - 1.5 - [dict get $shape strip_half]}]
    }

    draw_wiring
    clear_wiring
    return [dict merge $exits [dict create top $top right $right]]
}

# ----------------------------------------------------------------------------
# Dickson pump
# ----------------------------------------------------------------------------

proc node {stage} {
    global stages
    if {$stage == 0} { return rail }
    if {$stage == $stages + 1} { return store }
    return s$stage
}

proc phase {stage} {
    global stages
    return [expr {($stages - $stage) % 2 ? "p2" : "p1"}]
}

proc side {stage} {
    global stages pair_from single_side pair_side last_side
    if {$stage == $stages} { return $last_side }
    return [expr {$stage < $pair_from ? $single_side : $pair_side}]
}

proc paired {stage} {
    return [expr {$stage >= $::pair_from}]
}

# depth of a column below the top of its bottom plates, with a pair's leaker
proc column_depth {stage} {
    set depth [expr {[side $stage] + 0.4}]
    if {[paired $stage]} {
        set depth [expr {2 * $depth + $::pair_gap - 0.4 + $::leaker_depth}]
    }
    return $depth
}

# the well's devices of one stage, switch xa, diode xd and switch xb
proc stage_devices {stage} {
    global stages diode_w diode_l out_w out_l out_fingers switch_w switch_l
    set lower [node [expr {$stage - 1}]]
    set upper [node $stage]
    set well w$stage
    set type pfet_g5v0d10v5
    if {$stage == $stages + 1} {
        set diode [list $type $out_w $out_l $out_fingers]
    } else {
        set diode [list $type $diode_w $diode_l 1]
    }
    return [list \
        $type $switch_w $switch_l 1 $well $upper $lower \
        {*}$diode $upper $upper $lower \
        $type $switch_w $switch_l 1 $well $lower $upper]
}

# a pair's leaker, gate and source on one net
proc leaker {drain gate} {
    global leaker_w leaker_l leaker_fingers
    return [list pfet_g5v0d10v5 $leaker_w $leaker_l $leaker_fingers $drain $gate $gate]
}

# Width of a stage's column: its capacitor's bottom plate, or its well and
# the high-voltage well spacing, whichever is wider
proc column_width {stage} {
    global stages well_space
    set well [expr {[lindex [group_size [stage_devices $stage]] 0] + 0.95 + $well_space}]
    if {$stage > $stages} { return $well }
    return [expr {max([side $stage] + 1.86, $well)}]
}

# The phase lines step down where the next column is deeper, and their jogs
# stand in a wider gap.
proc gap_after {stage} {
    global stages column_gap jog_gap
    if {$stage < $stages && [column_depth [expr {$stage + 1}]] != [column_depth $stage]} {
        return $jog_gap
    }
    return $column_gap
}

# stage and left edge of every column, for a pump drawn from x0
proc column_places {x0} {
    global stages
    set places {}
    set x [expr {$x0 + 4}]
    for {set stage 1} {$stage <= $stages + 1} {incr stage} {
        lappend places $stage $x
        set x [expr {$x + [column_width $stage] + [gap_after $stage]}]
    }
    return $places
}

# x of each column's phase strap
proc strap_xs {x0} {
    global stages
    set xs {}
    foreach {stage x} [column_places $x0] {
        if {$stage > $stages} break
        lappend xs [expr {$x + [column_width $stage] / 2.0 + [dict get [cap_shape [side $stage]] strip_x]}]
    }
    return $xs
}

# deepest column, with the gap and jogs left of it, over x1 to x2
proc depth_over {x0 x1 x2} {
    global stages
    set depth 0
    set left [expr {$x0 + 4}]
    foreach {stage x} [column_places $x0] {
        if {$stage > $stages} break
        set right [expr {$x + [column_width $stage]}]
        if {$right > $x1 && $left < $x2} {
            set depth [expr {max($depth, [column_depth $stage])}]
        }
        set left $right
    }
    return $depth
}

# centre of a phase line under a column of the given depth
proc line_y {y0 phase depth} {
    global phase_width phase_space
    set y [expr {$y0 - $depth - 3 - $phase_width / 2.0}]
    if {$phase eq "p2"} { set y [expr {$y - $phase_width - $phase_space}] }
    return $y
}

# Leaker across the lower half of a pair, under its capacitor: gate, source
# and well on the mid node, which comes down from the top plate on metal4,
# and drain on the phase strap.
proc draw_lower_leaker {stage x lower_y strip_x riser_x} {
    global channel_clear leaker_inset
    set side [side $stage]
    set mid m$stage
    set clock [phase $stage]
    set devices [leaker $clock $mid]
    set height [lindex [group_size $devices] 1]
    set bottom [expr {$lower_y - $side / 2.0 - 0.2}]
    set via_y [expr {$bottom - 2}]
    set gate_edge [expr {$via_y - 1.14}]
    set row_y [expr {$gate_edge - $channel_clear - $height / 2.0}]
    channel lk${stage}_gate $gate_edge 1
    channel lk${stage}_sd [expr {$row_y - $height / 2.0 - $channel_clear}] -1
    track lk${stage}_sd $mid 0
    track lk${stage}_sd $clock 1
    group $devices $mid [expr {$x + $leaker_inset}] $row_y lk${stage}_sd lk${stage}_gate

    rect metal4 [expr {$riser_x - 0.5}] [expr {$via_y - 0.3}] \
        [expr {$riser_x + 0.5}] [expr {$lower_y - [dict get [cap_shape $side] top_half] + 1}]
    via34 $riser_x $via_y
    tie $mid $riser_x [list lk${stage}_gate lk${stage}_sd] "" [expr {$via_y + 0.3}]

    set y [track lk${stage}_sd $clock]
    via34 $strip_x $y
    tie $clock $strip_x [list lk${stage}_sd]
}

# Draws the pump from x0 with the bottom plates of its upper capacitors
# hanging from y0. Wells and tracks sit above y0, capacitors below, and the
# two phase lines under each column. Returns the places that the core wires
# to.
proc draw_pump {x0 y0} {
    global stages pair_gap cap_clear channel_clear track_pitch
    global phase_width leaker_inset

    # rows and channels
    set height 0
    for {set stage 1} {$stage <= $stages + 1} {incr stage} {
        set height [expr {max($height, [lindex [group_size [stage_devices $stage]] 1])}]
    }
    set via_y [expr {$y0 + $cap_clear}]
    set sd_edge [expr {$via_y + 1 + 4 * $track_pitch}]
    set row_y [expr {$sd_edge + $channel_clear + $height / 2.0}]
    channel pump_sd $sd_edge -1
    channel pump_gate [expr {$row_y + $height / 2.0 + $channel_clear}] 1

    # rail enters at the left
    set rail_x [expr {$x0 + 1}]
    track pump_sd rail 0
    track pump_gate rail 0
    tie rail $rail_x {pump_sd pump_gate} $via_y
    via34 $rail_x $via_y

    # Stages left to right, each well over its capacitor column. Stage nodes
    # alternate between two tracks of each channel, the well takes a third
    # and a pair's mid node a fourth.
    set straps {}
    set levels {}
    foreach {stage x} [column_places $x0] {
        set upper [node $stage]
        track pump_sd $upper [expr {$stage % 2}]
        track pump_gate $upper [expr {$stage % 2}]
        track pump_sd w$stage 2
        set devices [stage_devices $stage]
        set centre [expr {$x + [column_width $stage] / 2.0}]
        group $devices w$stage [expr {$centre - [lindex [group_size $devices] 0] / 2.0}] \
            $row_y pump_sd pump_gate

        # output diode
        if {$stage > $stages} {
            set store_x [expr {$x + [column_width $stage]}]
            tie store $store_x {pump_sd pump_gate}
            break
        }

        # capacitors
        set side [side $stage]
        set shape [cap_shape $side]
        set strip_x [expr {$centre + [dict get $shape strip_x]}]
        set top_right [expr {$centre + [dict get $shape top_right]}]
        set top_half [dict get $shape top_half]
        set upper_y [expr {$y0 - $side / 2.0 - 0.2}]
        capacitor $side $centre $upper_y
        if {[paired $stage]} {
            # Upper capacitor: bottom plate on the stage node through its
            # strip, top plate joined to the lower one's as the mid node.
            set lower_y [expr {$upper_y - $side - $pair_gap}]
            capacitor $side $centre $lower_y
            rect metal4 [expr {$centre + [dict get $shape top_left]}] [expr {$lower_y + $top_half - 1}] \
                [expr {$top_right - 3}] [expr {$upper_y - $top_half + 1}]
            rect metal4 [expr {$strip_x - 0.24}] $upper_y [expr {$strip_x + 0.24}] [expr {$via_y + 0.3}]
            set link_x $strip_x

            # leaker across the upper half, in the row beside the well
            set mid m$stage
            track pump_sd $mid 3
            group [leaker $mid $upper] $upper [expr {$x + $leaker_inset}] $row_y pump_sd pump_gate
            set riser_x [expr {$centre + [dict get $shape top_left] + 1}]
            rect metal4 [expr {$riser_x - 0.5}] [expr {$upper_y + $top_half - 1}] \
                [expr {$riser_x + 0.5}] [expr {$via_y + 0.3}]
            tie $mid $riser_x {pump_sd} $via_y
            via34 $riser_x $via_y

            draw_lower_leaker $stage $x $lower_y $strip_x $riser_x
        } else {
            set lower_y $upper_y
            set link_x [expr {$top_right - 1}]
            rect metal4 [expr {$link_x - 0.5}] [expr {$upper_y + $top_half - 1}] [expr {$link_x + 0.5}] [expr {$via_y + 0.3}]
        }
        tie $upper $link_x {pump_sd pump_gate} $via_y
        via34 $link_x $via_y

        # phase strap from the lower capacitor's bottom plate
        set depth [column_depth $stage]
        set line [line_y $y0 [phase $stage] $depth]
        rect metal4 [expr {$strip_x - 0.24}] $lower_y [expr {$strip_x + 0.24}] [expr {$line - 0.3}]
        via34 $strip_x $line
        lappend straps $strip_x
        if {[llength $levels] && [lindex $levels end 0] == $depth} {
            lset levels end 1 [expr {$x + [column_width $stage]}]
        } else {
            lappend levels [list $depth [expr {$x + [column_width $stage]}]]
        }
    }

    # Phase lines, one level for each run of equally deep columns. Each jog
    # is the same for both lines, so both are equally long; p2 jogs first so
    # that the lines never cross.
    set left [expr {[tcl::mathfunc::min {*}$straps] - 2}]
    set right [expr {[tcl::mathfunc::max {*}$straps] + 2}]
    set half [expr {$phase_width / 2.0}]
    foreach phase {p1 p2} offset {8 3} {
        set from $left
        set above ""
        foreach level $levels {
            lassign $level depth edge
            set y [line_y $y0 $phase $depth]
            if {$above ne ""} {
                rect metal3 $from [expr {$y - $half}] [expr {$from + $phase_width}] [expr {$above + $half}]
            }
            set to [expr {$level eq [lindex $levels end] ? $right : $edge + $offset + $half}]
            rect metal3 $from [expr {$y - $half}] $to [expr {$y + $half}]
            set from [expr {$to - $phase_width}]
            set above $y
        }
    }
    set first [lindex $levels 0]
    set jog [expr {[lindex $first 1] + 3 - $half}]

    draw_wiring
    clear_wiring
    return [dict create rail_x $rail_x via_y $via_y store_x $store_x store_y $row_y \
        line_p1 [line_y $y0 p1 [lindex $first 0]] line_p2 [line_y $y0 p2 [lindex $first 0]] \
        line_left $left line_right $jog]
}

# ----------------------------------------------------------------------------
# Rail decoupling
# ----------------------------------------------------------------------------

# The kit's capm.10 keeps every edge of a MIM clear of nwell, diffusion, tap,
# poly, li1 and metal1, and 25 fingers of 20 x 20 um are wider than a 100 um
# plate, so each tile stands its MIM above its MOS capacitor, not over it.
# The MOS is drawn as rows, each in its own guard ring and sharing ring edges
# with its neighbours: one ring around 20 um fingers in several rows leaves
# the inner diffusion over 15 um from a tap (LU.2).
proc tile_shape {} {
    global decap_w decap_l decap_fingers decap_rows decap_side
    set finger [expr {$decap_w / double($decap_fingers)}]
    set nf [expr {$decap_fingers / $decap_rows}]
    set shape [mos_shape nfet_g5v0d10v5 $finger $decap_l $nf]
    set pitch [dict get $shape ring_h]
    set rows {}
    for {set row 0} {$row < $decap_rows} {incr row} {
        lappend rows [expr {($row - ($decap_rows - 1) / 2.0) * $pitch}]
    }

    # implant edges 0.33 um outside the rings' centre lines
    set half_w [expr {[dict get $shape ring_w] / 2.0 + 0.33}]
    set half_h [expr {$decap_rows * $pitch / 2.0 + 0.33}]
    set mim [cap_shape $decap_side]
    set width [expr {max(2 * $half_w, [dict get $mim plate_right] - [dict get $mim plate_left])}]
    set mim_y [expr {2 * $half_h + 1.5 + $decap_side / 2.0 + 0.2}]
    return [dict merge $shape [dict create finger $finger nf $nf rows $rows \
        ring_x [expr {[dict get $shape ring_w] / 2.0}] width $width mos_y $half_h mim_y $mim_y \
        height [expr {$mim_y + $decap_side / 2.0 + 0.2}]]]
}

# metal1 under a via1 on a contact strip, long along the strip, since the
# strips are narrower than the via's landing
proc landing {x y vertical} {
    if {$vertical} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    } else {
        rect metal1 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    }
    cut via1 0.26 $x $y
}

# Draws one tile from its lower left corner. Each row of the MOS has a vss
# bus on metal2 over its sources, drains and ring, and a rail bus over its
# gate contacts. A metal3 line joins the vss buses to the MIM's bottom plate,
# another joins the rail buses to its top plate through a via onto metal4.
proc draw_tile {x y} {
    global decap_l decap_side
    set tile [tile_shape]
    set mim [cap_shape $decap_side]
    set centre [expr {$x + [dict get $tile width] / 2.0}]
    set mos_y [expr {$y + [dict get $tile mos_y]}]
    set mim_y [expr {$y + [dict get $tile mim_y]}]
    set cell [device nfet_g5v0d10v5 [list w [dict get $tile finger] l $decap_l nf [dict get $tile nf] \
        topc 1 botc 0]]
    capacitor $decap_side $centre $mim_y

    set ring_x [dict get $tile ring_x]
    set rail_x [expr {$centre + [dict get $mim top_left] + 0.8}]
    set vss_x [expr {$centre + $decap_side / 2.0 - 0.5}]
    set last_gate [expr {$centre + [lindex [dict get $tile gates] end]}]
    set plate_bottom [expr {$mim_y - $decap_side / 2.0 - 0.2}]
    set first ""
    foreach offset [dict get $tile rows] {
        set device_y [expr {$mos_y + $offset}]
        place $cell $centre $device_y
        set row [expr {$device_y + [dict get $tile diffusion_y]}]
        set gate_y [expr {$device_y + [dict get $tile gate_y]}]
        if {$first eq ""} { set first $gate_y }

        # vss: sources, drains and both sides of the ring
        rect metal2 [expr {$centre - $ring_x - 0.3}] [expr {$row - 0.3}] \
            [expr {$centre + $ring_x + 0.3}] [expr {$row + 0.3}]
        foreach {contact role} [dict get $tile contacts] {
            landing [expr {$centre + $contact}] $row 1
        }
        foreach side {-1 1} {
            set ring [expr {$centre + $side * $ring_x}]
            box values [um [expr {$ring - 0.085}]] [um [expr {$row - 0.085}]] \
                [um [expr {$ring + 0.085}]] [um [expr {$row + 0.085}]]
            sky130::mcon_draw
            landing $ring $row 1
        }
        cut via2 0.28 $vss_x $row

        # rail: gate contacts
        rect metal2 [expr {$rail_x - 0.3}] [expr {$gate_y - 0.15}] [expr {$last_gate + 0.3}] [expr {$gate_y + 0.15}]
        foreach gate [dict get $tile gates] {
            landing [expr {$centre + $gate}] $gate_y 0
        }
        cut via2 0.28 $rail_x $gate_y
    }

    # vss line into the bottom plate
    set lowest [expr {$mos_y + [lindex [dict get $tile rows] 0] + [dict get $tile diffusion_y]}]
    rect metal3 [expr {$vss_x - 0.3}] [expr {$lowest - 0.3}] [expr {$vss_x + 0.3}] [expr {$plate_bottom + 0.5}]

    # rail line up to a via under the plate, which keeps 1.4 um from it
    set via_y [expr {$plate_bottom - 1.7}]
    rect metal3 [expr {$rail_x - 0.3}] [expr {$first - 0.3}] [expr {$rail_x + 0.3}] $via_y
    via34 $rail_x $via_y
    rect metal4 [expr {$rail_x - 0.3}] [expr {$via_y - 0.3}] [expr {$rail_x + 0.3}] \
        [expr {$mim_y - [dict get $mim top_half] + 1}]
    return [dict create rail_x $rail_x top_plate [expr {$mim_y + [dict get $mim top_half] - 1}]]
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# Decoupling tiles along the foot, with a band above them of a vss bus on
# metal3, joined to every bottom plate, and a rail bus on metal4. The drivers
# sit on the band under the first columns, so their supply from the tiles is
# short, and their phase ties rise into the first level of the phase lines.
# The rail comes down the left edge from the pump to the band, and every
# port but the store leaves at the left edge.
proc draw_core {} {
    global phase_width phase_space decap_tiles tile_gap

    # foot: tiles, band and the drivers' exits
    set tile [tile_shape]
    set tile_top [dict get $tile height]
    set vss_bus [list [expr {$tile_top - 0.1}] [expr {$tile_top + 3}]]
    set rail_bus [list [expr {$tile_top + 4}] [expr {$tile_top + 7}]]
    set driver_y [expr {$tile_top + 11.5}]
    set exit_y [dict create clk [expr {$driver_y - 1.5}] en [expr {$driver_y - 2.5}]]
    set floors [dict create clk [expr {[dict get $exit_y clk] - 0.2}] en [expr {[dict get $exit_y en] - 0.2}] \
        vss [expr {$tile_top + 1.5}]]
    set exits [draw_driver 0 $driver_y $floors]
    set top [dict get $exits top]

    # Shift the pump until no phase strap runs beside the phase ties.
    set x0 -20
    while {1} {
        set clear 1
        foreach strap [strap_xs $x0] {
            foreach net {p1 p2} {
                if {abs($strap - [dict get $exits $net]) < 3} { set clear 0 }
            }
        }
        if {$clear} break
        set x0 [expr {$x0 + 1}]
    }
    set rail_x [expr {$x0 + 1}]
    set left [expr {$rail_x - 0.3}]
    if {$left > -1} { error "the rail edge at $left runs over the drivers" }
    set pitch [expr {[dict get $tile width] + $tile_gap}]
    set tiles_left [expr {$left + 1}]
    set tiles_right [expr {$tiles_left + $decap_tiles * $pitch - $tile_gap}]

    # pump high enough that its phase lines clear the drivers and the band
    set lines [expr {3 + 2 * $phase_width + $phase_space}]
    set y0 [expr {$lines + max($top + 4 + [depth_over $x0 0 [dict get $exits right]], \
        [lindex $rail_bus 1] + 3 + [depth_over $x0 $tiles_left $tiles_right])}]
    set pump [draw_pump $x0 $y0]
    set line_p1 [dict get $pump line_p1]
    set line_p2 [dict get $pump line_p2]
    foreach net {p1 p2} {
        set x [dict get $exits $net]
        if {$x < [dict get $pump line_left] || $x > [dict get $pump line_right]} {
            error "the $net tie at $x misses the first level of the phase lines"
        }
    }

    # tiles and band
    for {set index 0} {$index < $decap_tiles} {incr index} {
        set plates [draw_tile [expr {$tiles_left + $index * $pitch}] 0]
        set x [dict get $plates rail_x]
        rect metal4 [expr {$x - 0.3}] [dict get $plates top_plate] [expr {$x + 0.3}] [expr {[lindex $rail_bus 0] + 0.5}]
    }
    rect metal3 $left [lindex $vss_bus 0] $tiles_right [lindex $vss_bus 1]
    rect metal4 $left [lindex $rail_bus 0] $tiles_right [lindex $rail_bus 1]

    # rail down the left edge to the band, and across to the drivers' tie
    set join_y [expr {$top - 0.5}]
    rect metal4 $left [lindex $rail_bus 0] [expr {$rail_x + 0.3}] [dict get $pump via_y]
    rect metal4 [expr {$rail_x - 0.3}] [expr {$join_y - 0.3}] [dict get $exits rail] [expr {$join_y + 0.3}]
    via34 [dict get $exits rail] $join_y

    # p2 joins the lower phase line on metal3, p1 crosses it on metal4
    set x [dict get $exits p2]
    rect metal3 [expr {$x - 0.17}] $join_y [expr {$x + 0.17}] $line_p2
    set x [dict get $exits p1]
    set cross_y [expr {$line_p2 - $phase_width / 2.0 - 1}]
    rect metal3 [expr {$x - 0.17}] $join_y [expr {$x + 0.17}] $cross_y
    via34 $x $cross_y
    rect metal4 [expr {$x - 0.3}] $cross_y [expr {$x + 0.3}] $line_p1
    via34 $x $line_p1

    # clk and en leave on metal2 under the drivers
    foreach net {clk en} {
        set x [dict get $exits $net]
        set y [dict get $exit_y $net]
        cut via2 0.28 $x $y
        rect metal2 $left [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
        label_at $net metal2 [expr {$left + 0.5}] $y
    }

    # ports
    label_at rail metal4 $rail_x [expr {($join_y + [dict get $pump via_y]) / 2.0}]
    label_at vss metal3 [expr {$left + 0.5}] [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}]
    label_at store metal3 [dict get $pump store_x] [dict get $pump store_y]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc write_core {} {
    drc off
    snap internal
    set ::parts cedstore_core_parts
    load $::parts
    draw_core

    # Flatten before writing, so that Magic derives the thick-oxide marker
    # over each merged well rather than over each device.
    flatten cedstore_core
    load cedstore_core
    gds write cedstore_core.gds
}

# Sourced with layout_test set, the script only defines the procedures.
if {![info exists layout_test]} {
    if {[catch write_core problem]} {
        puts stderr "cedstore_core.tcl: $::errorInfo"
    }
    quit -noprompt
}
