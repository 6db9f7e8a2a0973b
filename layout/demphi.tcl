# ---------------------------------------------------------------------------
# demphi.tcl   Magic layout of the Demphi hard macro
# ---------------------------------------------------------------------------

# ===========================================================================
# Floorplan
# ===========================================================================
# Branch B's core is placed as drawn, right of the axis, and branch A's is
# its mirror image. Their shifter inputs face the axis, where the limiters
# sit, and their drain pins leave at the outer edges.

set axis_half       31.0         ;# limiter to the centre line, um
set core_gap         6.0         ;# limiter to shifter, um
set edge_margin      6.0         ;# outer edge beyond the trim risers, um
set drain_strap_lo -39.0         ;# metal 5 drain strap under the bank, core y, um
set fixed_mim_side  24.0         ;# strap over the first fixed MIM level, um
set bank_mim_top    15.6         ;# strap over the bank's MIM rows, um
set bottom_y       -40.0         ;# macro bottom edge, core y, um
set vss_rail        {-36.0 -30.0} ;# metal 4 ground rail along the bottom
set en_feed_y      -26.0         ;# metal 2 EN branch under the limiters
set top_route_y     99.0         ;# first trim track above the cores, um
set vdd_rail        {102.0 112.0} ;# metal 5, over the centre
set vdd33_rail      {105.5 112.0} ;# metal 4, to both cores' supply taps
set track_pitch      0.8         ;# metal 3 tracks, um
set track_width      0.4

set out_dir          build/layout

source [file join [file dirname [info script]] draw.tcl]

# ===========================================================================
# Reading the blocks
# ===========================================================================

foreach block {pa_core limiter bias_en} {
    gds read $out_dir/$block.gds
}

# The cell being drawn again, after a query loaded another
proc back {} {
    if {[info exists ::edit_cell]} { load $::edit_cell }
}

# Bounding box of a cell, in um
proc cell_box {cell} {
    load $cell
    select top cell
    set um {}
    foreach value [box values] { lappend um [expr {$value / 200.0}] }
    select clear
    back
    return $um
}

# A label's box inside a cell, in um
proc label_box {cell name} {
    load $cell
    select top cell
    expand
    findlabel $name
    set found [box values]
    if {$found eq ""} { error "no label $name in $cell" }
    set um {}
    foreach value $found { lappend um [expr {$value / 200.0}] }
    select clear
    back
    return $um
}

# Bounding box of a subcell instance, in um
proc instance_box {cell instance} {
    load $cell
    select cell $instance
    set um {}
    foreach value [box values] { lappend um [expr {$value / 200.0}] }
    select clear
    back
    return $um
}

# A pin of the macro: a port label on metal, of the LEF CLASS and USE given
proc pin {name layer box class use} {
    rect $layer {*}$box
    label_at $name $layer {*}$box
    port make
    port class $class
    port use $use
}

# Place CELL as NAME moved by (DX, DY); with MIRROR, flipped left to right
# about x = 0 first
proc place_block {name cell dx dy {mirror 0}} {
    lassign [cell_box $cell] x1 y1 x2 y2
    load $::edit_cell
    set x [expr {$mirror ? -($x2 + $dx) : $x1 + $dx}]
    set y [expr {$y1 + $dy}]

    # a mirrored copy is placed aside first, because Magic refuses a use
    # on an exact copy of another
    set aside [expr {$mirror ? $x - 2 * ($x2 - $x1) - 100.0 : $x}]
    box values [grid $aside] [grid $y] [grid $aside] [grid $y]
    getcell $cell
    identify $name
    if {$mirror} {
        sideways
        move to [grid $x] [grid $y]
    }
    select clear
}

# A box of block coordinates in the top cell, for a block placed by
# place_block with the same offsets
proc at {box dx dy mirror} {
    lassign $box x1 y1 x2 y2
    if {$mirror} {
        return [list [expr {-($x2 + $dx)}] [expr {$y1 + $dy}] [expr {-($x1 + $dx)}] [expr {$y2 + $dy}]]
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc x_at {x dx mirror} {
    return [expr {$mirror ? -($x + $dx) : $x + $dx}]
}

# ===========================================================================
# Cores: drain straps, source straps, pins
# ===========================================================================
# The drain strap runs on metal 5 from over the switch's drain bus, where
# metal 4 is free below the fixed MIMs, out over the bank to the outer edge.
# The source strap lands on the switch's own source bus along its whole
# length and runs down on metal 5 to a vss pin.

proc draw_core_straps {dx mirror pin_name} {
    set core [cell_box pa_core]
    set switch [instance_box pa_core xswitch]
    set drain [label_box pa_core d]
    set source [label_box pa_switch vss]

    # metal 4 of the switch's own vss strap at its right end
    load pa_switch
    box values [grid [expr {[lindex $switch 2] - 12.0}]] [grid [lindex $drain 1]] \
        [grid [lindex $switch 2]] [grid [lindex $drain 3]]
    select area via3
    set strap [select bbox]
    select clear
    if {$strap eq ""} { error "no vss strap found in pa_switch" }
    set strap_x1 [expr {[lindex $strap 0] / 200.0 - 0.3}]
    load $::edit_cell

    # drain bus: via 3 band under the MIMs, metal 5 to the outer edge
    lassign $drain d_x1 d_bot d_x2 d_top
    set band [list [expr {$d_x1 + 0.5}] [expr {$d_bot + 0.5}] [expr {$strap_x1 - 1.0}] [expr {$d_top - 1.5}]]
    rect metal4 {*}[at $band $dx 0 $mirror]
    rect via3 {*}[at [list [expr {[lindex $band 0] + 0.1}] [expr {[lindex $band 1] + 0.1}] \
        [expr {[lindex $band 2] - 0.1}] [expr {[lindex $band 3] - 0.1}]] $dx 0 $mirror]
    rect via4 {*}[at [list [expr {[lindex $band 0] + 0.2}] [expr {[lindex $band 1] + 0.2}] \
        [expr {[lindex $band 2] - 0.2}] [expr {[lindex $band 3] - 0.2}]] $dx 0 $mirror]
    set outer [expr {[lindex $core 2] + $::edge_margin}]
    # Metal 5 over MIMs only couples the drain to a MIM's own inner node, in
    # parallel with that MIM, so the strap widens over the first fixed MIM
    # level and over the bank's MIM rows. It keeps off the switch's fingers
    # and the bank's trim tracks, where it would load the drain.
    set bank [instance_box pa_core xbank]
    set gap_x [expr {[lindex $bank 0] - 0.5}]
    set mim_hi [expr {$d_top + $::fixed_mim_side}]
    rect metal5 {*}[at [list $d_x1 $d_bot [expr {$gap_x + 1.0}] $mim_hi] $dx 0 $mirror]
    set bank_hi [expr {[lindex $bank 1] + $::bank_mim_top}]
    set low [list [expr {$strap_x1 + 4.5}] $::drain_strap_lo $outer $bank_hi]
    rect metal5 {*}[at $low $dx 0 $mirror]
    set pin [list [expr {$outer - 2.0}] $::drain_strap_lo $outer $bank_hi]
    pin $pin_name metal5 [at $pin $dx 0 $mirror] inout signal

    # source bus: via 3 band over its length, metal 5 down to the pin
    lassign $source s_x1 s_bot s_x2 s_top
    set s_right [expr {$strap_x1 + 2.5}]
    set band [list [expr {$s_x1 + 0.3}] [expr {$s_bot + 0.3}] $s_right [expr {$s_top - 0.3}]]
    rect metal4 {*}[at $band $dx 0 $mirror]
    rect via3 {*}[at [list [expr {[lindex $band 0] + 0.1}] [expr {[lindex $band 1] + 0.1}] \
        [expr {[lindex $band 2] - 0.1}] [expr {[lindex $band 3] - 0.1}]] $dx 0 $mirror]
    rect via4 {*}[at [list [expr {[lindex $band 0] + 0.2}] [expr {[lindex $band 1] + 0.2}] \
        [expr {[lindex $band 2] - 0.2}] [expr {[lindex $band 3] - 0.2}]] $dx 0 $mirror]
    set strap5 [list [lindex $band 0] $::bottom_y [lindex $band 2] [lindex $band 3]]
    rect metal5 {*}[at $strap5 $dx 0 $mirror]
    set pin [list [lindex $band 0] $::bottom_y [lindex $band 2] [expr {$::bottom_y + 2.0}]]
    pin vss metal5 [at $pin $dx 0 $mirror] inout ground
    return $outer
}

# ===========================================================================
# Limiters at the axis
# ===========================================================================
# Limiter B sits left of core B with its outputs level with the shifter's
# inputs, and limiter A is its mirror image. RF comes up from the bottom
# edge beside the axis, so both carriers run equal paths.

proc draw_limiter {dx dy mirror core_dx rf_name} {
    # outputs to the shifter: metal 3 jogs in the gap, metal 2 runs
    set gap_x [expr {[lindex [cell_box limiter] 2] + 1.5}]
    foreach {from to} {out in outb inb} {
        lassign [label_box limiter $from] fx1 fy1 fx2 fy2
        lassign [label_box pa_core $to] tx1 ty1 tx2 ty2
        set from_y [expr {($fy1 + $fy2) / 2.0 + $dy}]
        set to_y   [expr {($ty1 + $ty2) / 2.0}]
        set to_x   [expr {$tx1 + $core_dx}]
        set jog_x  [expr {$gap_x + $dx}]
        foreach {x1 y1 x2 y2} [list [expr {$fx1 + $dx}] [expr {$from_y - 0.2}] [expr {$jog_x + 0.2}] [expr {$from_y + 0.2}] \
                                  [expr {$jog_x - 0.2}] [expr {$to_y - 0.2}] [expr {$tx2 + $core_dx}] [expr {$to_y + 0.2}]] {
            if {$mirror} {
                rect metal2 [expr {-$x2}] $y1 [expr {-$x1}] $y2
            } else {
                rect metal2 $x1 $y1 $x2 $y2
            }
        }
        set lo [expr {min($from_y, $to_y) - 0.2}]
        set hi [expr {max($from_y, $to_y) + 0.2}]
        rect metal3 {*}[at [list [expr {$gap_x - 0.2}] $lo [expr {$gap_x + 0.2}] $hi] $dx 0 $mirror]
        foreach y [list $from_y $to_y] {
            rect via2 {*}[at [list [expr {$gap_x - 0.14}] [expr {$y - 0.14}] [expr {$gap_x + 0.14}] [expr {$y + 0.14}]] $dx 0 $mirror]
        }
        set gap_x [expr {$gap_x + 1.0}]
    }

    # carrier from its pin at the bottom edge
    lassign [label_box limiter rf] rx1 ry1 rx2 ry2
    rect metal3 {*}[at [list $rx1 $::bottom_y $rx2 [expr {$ry2 + $dy}]] $dx 0 $mirror]
    pin $rf_name metal3 [at [list $rx1 $::bottom_y $rx2 [expr {$::bottom_y + 2.0}]] $dx 0 $mirror] input signal

    # EN branch: metal 2 under the limiter from the axis, metal 3 up
    lassign [label_box limiter en] ex1 ey1 ex2 ey2
    set feed [list [expr {-$dx}] $::en_feed_y [expr {$ex2 + 0.2}] [expr {$::en_feed_y + 0.4}]]
    rect metal2 {*}[at $feed $dx 0 $mirror]
    rect metal3 {*}[at [list $ex1 $::en_feed_y $ex2 [expr {$ey2 + $dy}]] $dx 0 $mirror]
    rect via2 {*}[at [list [expr {$ex1 + 0.06}] [expr {$::en_feed_y + 0.06}] [expr {$ex2 - 0.06}] [expr {$::en_feed_y + 0.34}]] $dx 0 $mirror]

    # supplies: metal 4 from each rail, vss down to the ground rail
    lassign [label_box limiter vss] sx1 sy1 sx2 sy2
    lassign [label_box limiter vdd] vx1 vy1 vx2 vy2
    set lim [cell_box limiter]
    set tap_x [expr {[lindex $lim 2] - 12.0}]
    stack 2 4 {*}[at [list $tap_x [expr {$sy1 + $dy + 0.2}] [expr {$tap_x + 3.0}] [expr {$sy2 + $dy - 0.2}]] $dx 0 $mirror]
    rect metal4 {*}[at [list $tap_x [lindex $::vss_rail 0] [expr {$tap_x + 3.0}] [expr {$sy2 + $dy - 0.2}]] $dx 0 $mirror]
    set tap_x [expr {$tap_x + 5.0}]
    stack 2 4 {*}[at [list $tap_x [expr {$vy1 + $dy + 0.2}] [expr {$tap_x + 3.0}] [expr {$vy2 + $dy - 0.2}]] $dx 0 $mirror]
    return [at [list $tap_x [expr {$vy1 + $dy + 0.2}] [expr {$tap_x + 3.0}] [expr {$vy2 + $dy - 0.2}]] $dx 0 $mirror]
}

# ===========================================================================
# Ground rail
# ===========================================================================

proc draw_vss_rail {core_dx} {
    lassign [label_box pa_switch vss] s_x1 s_bot s_x2 s_top
    lassign $::vss_rail y1 y2
    set x1 [expr {$s_x1 + 0.3 + $core_dx}]
    set x2 [expr {$s_x1 + 20.0 + $core_dx}]
    rect metal4 [expr {-$x2}] $y1 $x2 $y2
    foreach side {-1 1} {
        set a [expr {$side * $x1}]
        set b [expr {$side * $x2}]
        rect via4 [expr {min($a, $b) + 0.2}] [expr {$y1 + 0.2}] [expr {max($a, $b) - 0.2}] [expr {$y2 - 0.2}]
    }
}

# ===========================================================================
# bias_en on the axis and its lines to the cores
# ===========================================================================
# Branch A's lines leave bias_en's left edge and branch B's its right edge.
# The trim lines climb beside bias_en on metal 3, cross above the cores on
# metal 2 and come down beyond the bank; en33, alive and clamp run on
# metal 2 above the drivers and drop on metal 4 risers in the gap between
# driver and switch.

proc draw_bias_lines {bias_dx bias_dy core_dx mirror} {
    set side [expr {$mirror ? "a" : "b"}]
    set bias [cell_box bias_en]
    set edge [expr {$mirror ? [lindex $bias 0] + $bias_dx : [lindex $bias 2] + $bias_dx}]
    set inner [expr {$mirror ? $edge + 0.3 : $edge - 0.3}]
    set sign [expr {$mirror ? -1 : 1}]

    # trims: a column each beside bias_en, a channel track each above
    set k 0
    foreach {from to} [list t${side}0 b0 t${side}1 b1 t${side}2 b2 t${side}3 b3 of${side} ofs] {
        lassign [label_box bias_en $from] px1 py1 px2 py2
        set port_y [expr {($py1 + $py2) / 2.0 + $bias_dy}]
        set column [expr {$edge + $sign * (1.2 + $k * $::track_pitch)}]
        set track [expr {$::top_route_y + $k * $::track_pitch}]
        wire metal2 $inner $port_y $column $port_y
        wire metal3 $column $port_y $column $track
        cut $column $port_y
        cut $column $track

        lassign [label_box pa_core $to] bx1 by1 bx2 by2
        set bank_y [expr {($by1 + $by2) / 2.0}]
        set descent [x_at [expr {[lindex [cell_box pa_core] 2] + 2.0 + $k * $::track_pitch}] $core_dx $mirror]
        wire metal2 $column $track $descent $track
        wire metal3 $descent $track $descent $bank_y
        cut $descent $track
        cut $descent $bank_y
        wire metal2 $descent $bank_y [x_at $bx1 $core_dx $mirror] $bank_y
        incr k
    }

    # enable, alive and clamp: metal 2 over the drivers, metal 4 risers
    set k 0
    foreach {from to} [list en33 en33 alive_$side alive clamp clamp] {
        # en33 and clamp are labelled at the same height on both edges
        lassign [label_box bias_en $from] px1 py1 px2 py2
        set top_y [expr {($py1 + $py2) / 2.0 + $bias_dy}]
        lassign [label_box pa_core $to] cx1 cy1 cx2 cy2
        set core_y [expr {($cy1 + $cy2) / 2.0}]
        set riser [expr {$cx1 + 0.3 + $k * 0.9}]
        set riser_x [x_at $riser $core_dx $mirror]
        wire metal2 $inner $top_y $riser_x $top_y
        wire metal2 [x_at $cx1 $core_dx $mirror] $core_y $riser_x $core_y
        wire metal4 $riser_x $core_y $riser_x $top_y
        foreach y [list $core_y $top_y] {
            stack 2 4 [expr {$riser_x - 0.2}] [expr {$y - 0.2}] [expr {$riser_x + 0.2}] [expr {$y + 0.2}]
        }
        incr k
    }
}

# A 0.4 um wire between two points on one layer, horizontal or vertical
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Via 2 where a metal 2 and a metal 3 wire meet
proc cut {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.07
}

# ===========================================================================
# Supplies and logic pins
# ===========================================================================
# vdd33 and vdd run along the top edge, metal 4 and metal 5; vss along the
# bottom on metal 4 to both switch straps. EN and TRIM enter at the bottom
# beside the axis, under bias_en's inputs.

proc draw_supplies {bias_dx bias_dy core_dx vdd_taps} {
    set bias [cell_box bias_en]
    lassign $::vdd_rail vdd_lo vdd_hi
    lassign $::vdd33_rail v33_lo v33_hi

    # vdd33: a stack on each core's supply label, metal 4 up to the rail
    lassign [label_box pa_core vdd33] x1 y1 x2 y2
    foreach mirror {0 1} {
        lassign [at [list $x1 $y1 $x2 $y2] $core_dx 0 $mirror] ax1 ay1 ax2 ay2
        stack 1 4 [expr {$ax1 + 0.1}] [expr {$ay1 + 0.1}] [expr {$ax2 - 0.1}] [expr {$ay2 - 0.1}]
        rect metal4 $ax1 $ay1 $ax2 $v33_hi
    }
    set v33_x [expr {abs([x_at $x1 $core_dx 0]) + 1.0}]
    rect metal4 [expr {-$v33_x}] $v33_lo $v33_x $v33_hi
    lassign [label_box bias_en vdd33] sx1 sy1 sx2 sy2
    rect metal4 [expr {$sx1 + $bias_dx}] [expr {$sy1 + $bias_dy}] [expr {$sx2 + $bias_dx}] $v33_hi
    foreach sign {-1 1} {
        set px1 [expr {$sign * ($v33_x - 14.0)}]
        set px2 [expr {$sign * ($v33_x - 8.0)}]
        pin vdd33 metal4 [list [expr {min($px1, $px2)}] [expr {$v33_hi - 2.0}] \
            [expr {max($px1, $px2)}] $v33_hi] inout power
    }

    # vdd: bias_en's strap and the limiter taps up to a metal 5 rail
    lassign [label_box bias_en vdd] sx1 sy1 sx2 sy2
    set taps [list [list [expr {$sx1 + $bias_dx}] [expr {$sy1 + $bias_dy}] [expr {$sx2 + $bias_dx}] $vdd_hi]]
    lappend taps {*}$vdd_taps
    set reach 0.0
    foreach tap $taps {
        lassign $tap tx1 ty1 tx2 ty2
        set top [expr {$v33_lo - 1.0}]
        rect metal4 $tx1 $ty1 $tx2 $top
        rect via4 [expr {$tx1 + 0.1}] [expr {$top - 2.2}] [expr {$tx2 - 0.1}] [expr {$top - 0.2}]
        set reach [expr {max($reach, abs($tx1), abs($tx2))}]
    }
    rect metal5 [expr {-$reach - 1.0}] $vdd_lo [expr {$reach + 1.0}] $vdd_hi
    pin vdd metal5 [list -3.0 [expr {$vdd_hi - 2.0}] 3.0 $vdd_hi] inout power

    # vss: bias_en's strap down to the ground rail
    lassign [label_box bias_en vss] sx1 sy1 sx2 sy2
    rect metal4 [expr {$sx1 + $bias_dx}] [lindex $::vss_rail 0] [expr {$sx2 + $bias_dx}] [expr {$sy2 + $bias_dy}]

    # EN and TRIM: straight up into bias_en's inputs; EN jogs towards the
    # axis, where it meets the limiters' feed
    foreach net {trim0 trim1 trim2 trim3} {
        lassign [label_box bias_en $net] x1 y1 x2 y2
        rect metal3 [expr {$x1 + $bias_dx}] $::bottom_y [expr {$x2 + $bias_dx}] [expr {$y2 + $bias_dy}]
        pin $net metal3 [list [expr {$x1 + $bias_dx}] $::bottom_y [expr {$x2 + $bias_dx}] [expr {$::bottom_y + 2.0}]] input signal
    }
    lassign [label_box bias_en en] x1 y1 x2 y2
    set en_x [expr {($x1 + $x2) / 2.0 + $bias_dx}]
    set jog_y [expr {$y1 + $bias_dy - 3.0}]
    set feed_x [expr {$en_x + 5.0}]
    wire metal3 $en_x $jog_y $en_x [expr {$y2 + $bias_dy - 0.2}]
    wire metal3 $en_x $jog_y $feed_x $jog_y
    wire metal3 $feed_x [expr {$::bottom_y + 0.2}] $feed_x $jog_y
    cut $feed_x [expr {$::en_feed_y + 0.2}]
    pin en metal3 [list [expr {$feed_x - 0.2}] $::bottom_y [expr {$feed_x + 0.2}] [expr {$::bottom_y + 2.0}]] input signal
}

# ===========================================================================
# Labels of the nets that benches probe
# ===========================================================================

proc probe_labels {core_dx} {
    foreach {net mirror} {ga 1 gb 0} {
        lassign [label_box pa_core g] x1 y1 x2 y2
        set box [at [list $x1 $y1 [expr {$x1 + 0.5}] $y2] $core_dx 0 $mirror]
        rect metal2 {*}$box
        label_at $net metal2 {*}$box
    }
}

# ===========================================================================
# Build
# ===========================================================================

file delete $out_dir/demphi.gds $out_dir/demphi.lef
if {[catch {
    set core [cell_box pa_core]
    set lim  [cell_box limiter]
    set bias [cell_box bias_en]

    set bias_dx [expr {-([lindex $bias 0] + [lindex $bias 2]) / 2.0}]
    set lim_dx  $axis_half
    set lim_dy  [expr {$bottom_y + 18.5 - [lindex $lim 1]}]
    set bias_dy [expr {$lim_dy + [lindex $lim 1] - [lindex $bias 1]}]
    set core_dx [expr {$axis_half + [lindex $lim 2] + $core_gap - [lindex $core 0]}]

    open_cell demphi
    place_block xb    pa_core $core_dx 0 0
    place_block xa    pa_core $core_dx 0 1
    place_block xlimb limiter $lim_dx $lim_dy 0
    place_block xlima limiter $lim_dx $lim_dy 1
    place_block xbias bias_en $bias_dx $bias_dy 0

    draw_core_straps $core_dx 0 db
    draw_core_straps $core_dx 1 da
    set taps {}
    lappend taps [draw_limiter $lim_dx $lim_dy 0 $core_dx rfb]
    lappend taps [draw_limiter $lim_dx $lim_dy 1 $core_dx rfa]
    draw_vss_rail $core_dx
    draw_bias_lines $bias_dx $bias_dy $core_dx 0
    draw_bias_lines $bias_dx $bias_dy $core_dx 1
    draw_supplies $bias_dx $bias_dy $core_dx $taps
    probe_labels $core_dx

    load demphi
    select top cell
    lef write $out_dir/demphi.lef -hide
    gds write $out_dir/demphi.gds
} message]} {
    puts stderr "demphi.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
