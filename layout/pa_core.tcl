# ---------------------------------------------------------------------------
# pa_core.tcl   Magic layout of one branch's drawn core
# ---------------------------------------------------------------------------

# ===========================================================================
# Sizes
# ===========================================================================
# The MIM sides and counts follow xschem/pa_switch.sch and xschem/cap_bank.sch.
# The kit's generator clamps cap_mim_m3_1 at 30 um a side.

set fixed_side       23.0        ;# each fixed shunt MIM, um
set fixed_parallel   3           ;# parallel MIMs in each of the three series levels
set switch_finger_w  10.0        ;# switch M1, um per finger
set switch_fingers   50
set leaker_w         0.42
set channel_l        0.5

set unit_side        3.5         ;# bank unit MIM, um
set unit_switch_w    2.0         ;# bank switch width per unit, um
set bank_bits        {ofs 1 b0 1 b1 2 b2 4 b3 8}

set out_dir          build/layout

source [file join [file dirname [info script]] draw.tcl]

# ===========================================================================
# level_shifter
# ===========================================================================

proc draw_level_shifter {} {
    logic_begin level_shifter {in vss inb vdd33 b a x y out dum}
    logic_columns {
        {xmna 128 0.5 32 {vss a vss a vss a vss a vss a vss a vss a vss a
             vss a vss a vss a vss a vss a vss a vss a vss a vss} in}     {xmpa 32 0.5 8 {vdd33 a vdd33 a vdd33 a vdd33 a vdd33} b}
        {xmnb 128 0.5 32 {vss b vss b vss b vss b vss b vss b vss b vss b
             vss b vss b vss b vss b vss b vss b vss b vss b vss} inb}    {xmpb 32 0.5 8 {vdd33 b vdd33 b vdd33 b vdd33 b vdd33} a}
        {xmwd 0.42 4 1 {vss b} vdd33}            {}
        {}                                       {xmwu 0.42 4 1 {vdd33 a} vss}
        {xmxn 24 0.5 8 {vss x vss x vss x vss x vss} a}             {xmxp 48 0.5 8 {vdd33 x vdd33 x vdd33 x vdd33 x vdd33} a}
        {xmyn 24 0.5 8 {vss y vss y vss y vss y vss} b}             {xmyp 48 0.5 8 {vdd33 y vdd33 y vdd33 y vdd33 y vdd33} b}
        {xmkxn 24 0.5 8 {vss y vss y vss y vss y vss} x}            {xmkxp 48 0.5 8 {vdd33 y vdd33 y vdd33 y vdd33 y vdd33} x}
        {xmkyn 24 0.5 8 {vss x vss x vss x vss x vss} y}            {xmkyp 48 0.5 8 {vdd33 x vdd33 x vdd33 x vdd33 x vdd33} y}
        {xmon 24 0.5 8 {vss out vss out vss out vss out vss} y}           {xmop 48 0.5 8 {vdd33 out vdd33 out vdd33 out vdd33 out vdd33} y}
        {xmdn 24 0.5 8 {vss dum vss dum vss dum vss dum vss} x}           {xmdp 48 0.5 8 {vdd33 dum vdd33 dum vdd33 dum vdd33 dum vdd33} x}
    }
    logic_feed vss -1.0
    logic_feed vdd33 -1.7
    logic_edge in left
    logic_edge inb left
    logic_edge out right
    return [logic_finish]
}

# ===========================================================================
# driver
# ===========================================================================
# The ramp resistors stand at the left end. The ramp and soft-start MIMs
# sit under the NMOS row.

# A MIM centred at CX, CY under the NMOS row: top plate to the metal 3
# riser at X on metal 4, with via 3 at the junction height it returns, and
# bottom plate up to the vss rail. The generated MIM carries its bottom
# plate 1.66 um past its right edge and up to metal 4 there, so a MIM left
# of its riser leaves over its top edge.
proc hang_mim {name side x cx cy vss_lo vss_hi} {
    set cell [make cap_mim_m3_1 w $side l $side]
    lassign [extent $cell mimcap] cx1 cy1 cx2 cy2
    place $name $cell [expr {$cx - ($cx1 + $cx2) / 2.0}] $cy
    set half [expr {$side / 2.0}]
    if {$cx > $x} {
        set jy $cy
        rect metal4 [expr {$x - 0.4}] [expr {$jy - 0.4}] $cx [expr {$jy + 0.4}]
    } else {
        set jy [expr {$cy + $half + 0.8}]
        rect metal4 [expr {$cx - 0.3}] $cy [expr {$cx + 0.3}] [expr {$jy + 0.3}]
        rect metal4 [expr {$cx - 0.3}] [expr {$jy - 0.3}] [expr {$x + 0.4}] [expr {$jy + 0.3}]
    }
    via via3 [expr {$x - 0.16}] [expr {$jy - 0.16}] [expr {$x + 0.16}] [expr {$jy + 0.16}] 0.04
    set tab [expr {$cx + $half - 1.0}]
    rect metal3 [expr {$tab - 0.4}] [expr {$cy + $half - 0.5}] [expr {$tab + 0.4}] $vss_hi
    stack 1 3 [expr {$tab - 0.3}] [expr {$vss_lo + 0.2}] [expr {$tab + 0.3}] [expr {$vss_hi - 0.2}]
    return $jy
}

proc draw_driver {} {
    global logic
    logic_begin driver {{gate 1.2} in stack3 stack1 stack2 nstack ramp_a ramp_b
        live_a live_b stop run share pump done soft en33 alive clamp dead in_b push pull
        pstack pgate ngate charge_a charge_b}
    logic_columns {
        {xm1 3 0.5 1 {vss in_b} in}                 {xm2 14 1.0 2 {vdd33 in_b vdd33} in}
        {xm21 1 0.5 1 {vss ramp_a} in}              {xm20 2 0.5 1 {vdd33 charge_a} in}
        {xm31 1 0.5 1 {vss ramp_b} in_b}            {xm30 2 0.5 1 {vdd33 charge_b} in_b}
        {xm22 0.42 1 1 {vss live_a} ramp_a}         {}
        {xm32 0.42 1 1 {vss live_b} ramp_b}         {}
        {}                                          {xm23 2 0.5 1 {vdd33 live_a} ramp_a}
        {}                                          {xm33 2 0.5 1 {vdd33 live_b} ramp_b}
        {xm52 1 0.5 1 {stack3 dead} live_a}         {xm50 1 0.5 1 {vdd33 dead} live_a}
        {xm53 1 0.5 1 {vss stack3} live_b}          {xm51 1 0.5 1 {vdd33 dead} live_b}
        {xm54 1 0.5 1 {vss alive} dead}             {xm55 2 0.5 1 {vdd33 alive} dead}
        {xm43 3 0.5 1 {stack1 stop} en33}           {xm40 2 0.5 1 {vdd33 stop} en33}
        {xm44 3 0.5 1 {stack2 stack1} live_a}       {xm41 2 0.5 1 {vdd33 stop} live_a}
        {xm45 3 0.5 1 {vss stack2} live_b}          {xm42 2 0.5 1 {vdd33 stop} live_b}
        {xm46 4 0.5 1 {vss run} stop}               {xm47 6 0.5 1 {vdd33 run} stop}
        {xm19 0.42 0.5 1 {pump soft} in_b}          {}
        {xm57 0.42 0.5 1 {vss pump} in}             {xm18 1 0.5 1 {vdd33 soft} run}
        {xm63 0.42 0.5 1 {share soft} run}          {}
        {xm64 0.42 0.5 1 {vss share} stop}          {}
        {xm60 0.42 1 1 {vss done} soft}             {xm59 0.42 2 1 {vdd33 done} soft}
        {xm62 0.42 0.5 1 {vss done} stop}           {}
        {xm61 1 0.5 1 {vss soft} done}              {}
        {xm12 7 0.5 1 {vss nstack} run}             {xm10 5 0.5 1 {vdd33 push} run}
        {xm11 14 1.0 2 {nstack push nstack} in_b}   {xm9 13.6 1.0 4 {vdd33 push vdd33 push vdd33} in_b}
        {xm5 4 0.5 1 {vss pull} in_b}               {xm3 16 0.5 3 {vdd33 pstack vdd33 pstack} soft}
        {xm6 12 0.5 2 {vss pull vss} stop}          {xm4 16 0.5 3 {pstack pull pstack pull} in_b}
        {xm8 14 0.5 3 {vss pgate vss pgate} pull}   {xm7 30 0.5 6 {vdd33 pgate vdd33 pgate vdd33 pgate vdd33} pull}
        {xm14 16 0.5 3 {vss ngate vss ngate} push}  {xm13 27 1.0 4 {vdd33 ngate vdd33 ngate vdd33} push}
        {xm17 0.42 1 1 {vss gate} stop}             {}
        {xm56 0.42 2 1 {vss gate} clamp}            {}
        {xm16 64 0.5 13 {vss gate vss gate vss gate vss gate vss gate vss gate vss gate} ngate gate}
            {xm15 150 0.5 30 {vdd33 gate vdd33 gate vdd33 gate vdd33 gate vdd33 gate vdd33 gate
             vdd33 gate vdd33 gate vdd33 gate vdd33 gate vdd33 gate vdd33 gate vdd33 gate vdd33 gate
             vdd33 gate vdd33} pgate gate}
    }

    # Ramp resistors and MIMs: terminals reach their tracks on metal 3
    # risers beside each resistor
    set resistor [make res_high_po_0p35 l 35]
    set outer -13.0
    foreach {net x} {in -13.0 ramp_a -1.6 charge_a -1.6 ramp_b -5.6 charge_b -5.6} {
        logic_reach $net $x
    }
    # Soft-start MIMs hang under the NMOS row, their risers in the ring gaps
    # beside xm19, xm57 and xm64
    set devices [dict get $logic devices]
    set soft_x  [expr {[lindex [dict get $devices xm19 ring] 0] - 0.35}]
    set pump_x  [expr {[lindex [dict get $devices xm57 ring] 0] - 0.35}]
    set share_x [expr {[lindex [dict get $devices xm64 ring] 2] + 0.35}]
    foreach {net x} [list soft $soft_x pump $pump_x share $share_x] {
        logic_reach $net $x
    }

    logic_edge in left
    logic_edge en33 right
    logic_edge alive right
    logic_edge clamp right
    logic_edge gate right
    set frame [logic_finish $outer]
    dict with frame {}

    # The resistor's lower contact sits above the vss rail, its upper one
    # above the vdd33 rail, so that the rails cross only its body
    set centre [expr {max($vss_lo + 20.8, $vdd_hi - 17.3)}]
    set mim_y [expr {$vss_lo - 6.0}]
    set mim_x 2.9
    rect metal1 $outer $vss_lo $left $vss_hi
    rect metal1 $outer $vdd_lo $left $vdd_hi
    foreach {name mim_name x ramp charge} {xr20 xc20 -3.0 ramp_a charge_a xr30 xc30 -7.0 ramp_b charge_b} {
        place $name $resistor $x $centre
        set riser [expr {$x + 1.4}]
        set ring [expr {[lindex [cellname list property $resistor FIXED_BBOX] 2] / 200.0}]
        foreach {end net} [list -1 $ramp 1 $charge] {
            set pad_y [expr {$centre + $end * 18.5}]
            rect metal1 [expr {$x - 0.16}] [expr {$pad_y - 0.5}] [expr {$x + 0.16}] [expr {$pad_y + 0.5}]
            rect metal1 [expr {$x - 0.16}] [expr {$pad_y - 0.2}] [expr {$riser + 0.2}] [expr {$pad_y + 0.2}]
            stack 1 3 [expr {$riser - 0.2}] [expr {$pad_y - 0.2}] [expr {$riser + 0.2}] [expr {$pad_y + 0.2}]
            set ty [logic_track $net]
            rect via2 [expr {$riser - 0.14}] [expr {$ty + 0.06}] [expr {$riser + 0.14}] [expr {$ty + 0.34}]
            if {$end < 0} {
                rect metal3 [expr {$riser - 0.2}] [expr {$mim_y - 0.4}] [expr {$riser + 0.2}] [expr {$ty + 0.4}]
            } else {
                rect metal3 [expr {$riser - 0.2}] $ty [expr {$riser + 0.2}] [expr {$pad_y + 0.26}]
            }
        }

        # Guard ring to the vss rail under it
        set ring_y [expr {$centre - [lindex [cellname list property $resistor FIXED_BBOX] 3] / 200.0}]
        rect viali [expr {$x - 0.5}] [expr {$ring_y - 0.085}] [expr {$x + 0.5}] [expr {$ring_y + 0.085}]
        rect metal1 [expr {$x - 0.56}] $vss_lo [expr {$x + 0.56}] [expr {max($vss_hi, $ring_y + 0.2)}]

        # Ramp MIM below the rows, right of the ramp riser
        hang_mim $mim_name 4.5 $riser $mim_x $mim_y $vss_lo $vss_hi
        set mim_y [expr {$mim_y - 6.5}]
    }

    # Soft-start MIMs, xc1 left of its riser and the others right
    foreach {name side net x cx} [list xc1 7 soft $soft_x [expr {$soft_x - 6.8}] \
            xc2 3 pump $pump_x [expr {$pump_x + 3.5}] xc3 5.5 share $share_x [expr {$share_x + 4.75}]] {
        set cy [expr {$vss_lo - 1.3 - $side / 2.0}]
        set jy [hang_mim $name $side $x $cx $cy $vss_lo $vss_hi]
        set ty [logic_track $net]
        rect metal3 [expr {$x - 0.2}] [expr {$jy - 0.4}] [expr {$x + 0.2}] [expr {$ty + 0.4}]
        rect via2 [expr {$x - 0.14}] [expr {$ty + 0.06}] [expr {$x + 0.14}] [expr {$ty + 0.34}]
    }
    return $frame
}

# ===========================================================================
# pa_switch: class-E switch and fixed shunt MIMs
# ===========================================================================

proc draw_pa_switch {} {
    global fixed_side fixed_parallel switch_finger_w switch_fingers leaker_w channel_l

    open_cell pa_switch

    # Switch
    set switch [make nfet_g5v0d10v5 w $switch_finger_w l $channel_l nf $switch_fingers guard 1]
    place xm1 $switch 0 0
    set info [mos $switch]
    set y1 [dict get $info y1]
    set y2 [dict get $info y2]
    set stripes [dict get $info stripes]
    set first [lindex $stripes 0]
    set last  [lindex $stripes end]
    lassign [cellname list property $switch FIXED_BBOX] ring_x1 ring_y1 ring_x2 ring_y2
    set ring_x1 [expr {$ring_x1 / 200.0}]
    set ring_x2 [expr {$ring_x2 / 200.0}]
    set ring_y1 [expr {$ring_y1 / 200.0}]
    set ring_y2 [expr {$ring_y2 / 200.0}]

    set vss_top  [expr {$ring_y1 + 0.25}]
    set vss_bot  [expr {$vss_top - 4.0}]
    set d_bot    [expr {$ring_y2 - 0.1}]
    set d_top    [expr {$d_bot + 8.0}]

    # Drain and source stripes on metals 1 to 3. Metal 3 on the source
    # stripes adds about 40 fF from drain to vss, but without it the path
    # from the VSS pin to the sources rises from 0.45 to 0.61 ohm.
    set index 0
    foreach x $stripes {
        rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        rect via1   [expr {$x - 0.13}] [expr {$y1 + 0.2}] [expr {$x + 0.13}] [expr {$y2 - 0.2}]
        rect via2   [expr {$x - 0.14}] [expr {$y1 + 0.2}] [expr {$x + 0.14}] [expr {$y2 - 0.2}]
        if {$index % 2} {
            set lo [expr {$y1 + 0.1}]
            set hi [expr {$d_bot + 1.0}]
        } else {
            set lo [expr {$vss_top - 1.0}]
            set hi [expr {$y2 - 0.1}]
        }
        rect metal2 [expr {$x - 0.25}]  $lo [expr {$x + 0.25}]  $hi
        rect metal3 [expr {$x - 0.225}] $lo [expr {$x + 0.225}] $hi
        incr index
    }

    # Gate straps at both finger ends, joined at both sides
    set bar_l [expr {$first - 0.72}]
    set bar_r [expr {$last + 0.72}]
    rect metal1 $bar_l [expr {$y2 + 0.16}] $bar_r [expr {$y2 + 0.5}]
    rect metal1 $bar_l [expr {$y1 - 0.5}] $bar_r [expr {$y1 - 0.16}]
    rect metal1 $bar_l [expr {$y1 - 0.5}] [expr {$first - 0.32}] [expr {$y2 + 0.5}]
    rect metal1 [expr {$last + 0.32}] [expr {$y1 - 0.5}] $bar_r [expr {$y2 + 0.5}]
    set gate_x [expr {$ring_x1 - 2.0}]
    rect metal1 $gate_x -0.6 [expr {$first - 0.32}] 0.6
    via via1 $gate_x -0.6 [expr {$gate_x + 1.2}] 0.6
    label_at g metal2 $gate_x -0.6 [expr {$gate_x + 1.2}] 0.6

    # Source bus below, with the ring tapped into it
    rect locali $first [expr {$ring_y1 - 1.2}] $last $ring_y1
    rect viali  $first [expr {$ring_y1 - 1.0}] $last [expr {$ring_y1 - 0.4}]
    set bus_l [expr {$ring_x1 - 0.5}]
    set bus_r [expr {$ring_x2 + 0.5}]
    rect metal1 $bus_l $vss_bot $bus_r [expr {$ring_y1 - 0.1}]
    rect metal2 $bus_l $vss_bot $bus_r $vss_top
    rect metal3 $bus_l $vss_bot $bus_r $vss_top
    rect via1 [expr {$bus_l + 0.1}] [expr {$vss_bot + 0.1}] [expr {$bus_r - 0.1}] [expr {$vss_top - 1.2}]
    rect via2 [expr {$bus_l + 0.1}] [expr {$vss_bot + 0.1}] [expr {$bus_r - 0.1}] [expr {$vss_top - 1.2}]

    # Fixed MIMs: three series levels of parallel MIMs above the drain bus.
    # Levels 1 and 3 reach their bottom plates through metal 3 (drain bus,
    # vss bar); level 2 takes its bottom plate up to metal 4 at the plate's
    # contact column for level 3.
    set mim [make cap_mim_m3_1 w $fixed_side l $fixed_side]
    set pitch_x [expr {$fixed_side + 2.6}]
    set pitch_y [expr {$fixed_side + 3.0}]
    set half [expr {$fixed_side / 2.0}]
    set centre_y0 [expr {$d_top + $half - 0.3}]
    lassign [extent $mim mimcap] px1 py1 px2 py2
    set offset [expr {($px1 + $px2) / 2.0}]
    lassign [extent $mim via3] pad_x1 pad_y1 pad_x2 pad_y2
    set pad_x1 [expr {$pad_x1 - $offset - 0.08}]
    set pad_x2 [expr {$pad_x2 - $offset + 0.08}]

    set centres {}
    for {set j 0} {$j < $fixed_parallel} {incr j} {
        lappend centres [expr {($j - ($fixed_parallel - 1) / 2.0) * $pitch_x}]
    }
    set left  [expr {[lindex $centres 0] - $half - 0.2}]
    set right [expr {[lindex $centres end] + $half + 0.2}]
    set pads_right [expr {[lindex $centres end] + $pad_x2}]

    for {set level 0} {$level < 3} {incr level} {
        set cy [expr {$centre_y0 + $level * $pitch_y}]
        set j 0
        foreach cx $centres {
            place xc[expr {$level + 1}]_$j $mim [expr {$cx - $offset}] $cy
            incr j
        }
        rect metal3 $left [expr {$cy - $half - 0.2}] $right [expr {$cy + $half + 0.2}]
    }
    set top_y [expr {$centre_y0 + 2 * $pitch_y + $half}]

    # Drain bus under level 1
    set d_left  [expr {min($left, $ring_x1 - 0.5)}]
    set d_right [expr {max($pads_right, $ring_x2 + 0.5)}]
    rect metal2 $d_left $d_bot $d_right $d_top
    rect metal3 $d_left $d_bot $d_right $d_top
    rect via2 [expr {$d_left + 0.1}] [expr {$d_bot + 1.2}] [expr {$d_right - 0.1}] [expr {$d_top - 1.0}]

    # Midpoint: level 1 tops to level 2 tops
    set link_lo [expr {$centre_y0 + $half + 0.6}]
    set link_hi [expr {$link_lo + 1.0}]
    foreach cx $centres {
        rect metal4 [expr {$cx - 2.0}] [expr {$centre_y0 + $half - 1.0}] [expr {$cx + 2.0}] [expr {$centre_y0 + $pitch_y - $half + 1.0}]
    }
    set leak_x [expr {$pads_right + 4.0}]
    rect metal4 [lindex $centres 0] $link_lo $leak_x $link_hi
    set mid_y [expr {($link_lo + $link_hi) / 2.0}]

    # Lower node: level 2 bottom pads to level 3 tops
    set cy1 [expr {$centre_y0 + $pitch_y}]
    set low_lo [expr {$cy1 + $half + 0.6}]
    set low_hi [expr {$low_lo + 1.0}]
    foreach cx $centres {
        rect metal4 [expr {$cx + $pad_x1}] [expr {$cy1 + $half - 0.5}] [expr {$cx + $pad_x2}] $low_hi
        rect metal4 [expr {$cx - 2.0}] $low_lo [expr {$cx + 2.0}] [expr {$cy1 + $pitch_y - $half + 1.0}]
    }
    rect metal4 [lindex $centres 0] $low_lo $leak_x $low_hi
    set low_y [expr {($low_lo + $low_hi) / 2.0}]

    # vss bar over level 3 and the strap down to the source bus
    set strap_x1 [expr {$leak_x + 6.0}]
    set strap_x2 [expr {$strap_x1 + 3.0}]
    rect metal3 $left [expr {$top_y - 0.5}] $strap_x2 [expr {$top_y + 2.5}]
    rect metal4 $strap_x1 $vss_bot $strap_x2 [expr {$top_y + 2.5}]
    rect via3 [expr {$strap_x1 + 0.1}] $top_y [expr {$strap_x2 - 0.1}] [expr {$top_y + 2.4}]
    rect metal3 $bus_r $vss_bot $strap_x2 $vss_top
    rect metal2 $bus_r $vss_bot $strap_x2 $vss_top
    rect via3 [expr {$strap_x1 + 0.1}] [expr {$vss_bot + 0.1}] [expr {$strap_x2 - 0.1}] [expr {$vss_top - 0.1}]
    rect via2 [expr {$bus_r + 0.1}] [expr {$vss_bot + 0.1}] [expr {$strap_x2 - 0.1}] [expr {$vss_top - 0.1}]

    # Midpoint leakers between the block and the strap
    set leaker [make nfet_g5v0d10v5 w $leaker_w l $channel_l nf 1 guard 1 botc 0]
    foreach {name node_y} [list xm2 $mid_y xm3 $low_y] {
        set ends [tie_off $name $leaker [expr {$leak_x + 3.0}] $node_y]
        lassign $ends dx dy sx sy
        stack 2 4 [expr {$dx - 0.3}] [expr {$dy - 0.3}] [expr {$dx + 0.3}] [expr {$dy + 0.3}]
        rect metal4 [expr {$dx - 0.3}] [expr {$dy - 0.5}] $leak_x [expr {$dy + 0.5}]
        stack 1 4 [expr {$sx - 0.3}] [expr {$sy - 0.3}] [expr {$sx + 0.3}] [expr {$sy + 0.3}]
        rect metal4 [expr {$sx - 0.3}] [expr {$sy - 0.3}] $strap_x1 [expr {$sy + 0.3}]
    }

    # Ports
    label_at d   metal3 $d_left $d_bot [expr {$d_left + 2.0}] $d_top
    label_at vss metal3 $bus_l $vss_bot [expr {$bus_l + 2.0}] $vss_top
    return [dict create left $d_left d_right $d_right d_bot $d_bot d_top $d_top \
        vss_bot $vss_bot vss_top $vss_top bus_l $bus_l gate_x $gate_x \
        strap_x1 $strap_x1 strap_x2 $strap_x2]
}

# ===========================================================================
# cap_bank: binary units and one offset unit
# ===========================================================================
# Every unit is the same stack: MIMs a (bottom plate on d), b and c in
# series from the drain, the switch above c, and off leakers on the two
# midpoints. Units of one bit sit side by side and share their nodes. A
# dummy unit at each end keeps the edge units matched; its a MIM is shorted
# to d and everything else is tied to vss.

proc draw_cap_bank {} {
    global unit_side unit_switch_w leaker_w channel_l bank_bits

    open_cell cap_bank
    set mim     [make cap_mim_m3_1 w $unit_side l $unit_side]
    set switch  [make nfet_g5v0d10v5 w $unit_switch_w l $channel_l nf 1 guard 1 botc 0]
    set leaker  [make nfet_g5v0d10v5 w $leaker_w l $channel_l nf 1 guard 1 botc 0]

    lassign [extent $mim mimcap] cx1 cy1 cx2 cy2
    set offset [expr {($cx1 + $cx2) / 2.0}]
    lassign [extent $mim via3] px1 py1 px2 py2
    set pad_x1 [expr {$px1 - $offset - 0.08}]
    set pad_x2 [expr {$px2 - $offset + 0.08}]
    set pad_y  [expr {$py2 + 0.08}]
    set half   [expr {$unit_side / 2.0}]
    set plate_r [expr {$pad_x2 + 0.02}]
    set top_half [expr {$half - 0.195}]

    lassign [cellname list property $leaker FIXED_BBOX] rx1 ry1 rx2 ry2
    set leak_step [expr {($rx2 - $rx1) / 200.0 + 0.7}]
    set pitch   [expr {max(7.0, $unit_side + 3.2)}]
    set row     [expr {$unit_side + 1.7}]
    set y_a     [expr {$half + 2.2}]
    set y_b     [expr {$y_a + $row}]
    set y_c     [expr {$y_b + $row}]
    set rail_hi [expr {$y_c + $half + 1.6}]
    set rail_lo [expr {$rail_hi - 0.7}]
    set dev_y   [expr {$rail_hi + 0.3}]
    set rail2_lo [expr {$dev_y + $leaker_w + 1.45}]
    set rail2_hi [expr {$rail2_lo + 0.7}]
    set sw_y    [expr {$rail2_hi + 0.3}]

    set units {dummy}
    foreach {bit count} $bank_bits {
        for {set i 0} {$i < $count} {incr i} { lappend units $bit }
    }
    lappend units dummy
    set count [llength $units]

    # Drain strip under the a MIMs
    set left  [expr {-$half - 3.0}]
    set right [expr {($count - 1) * $pitch + $plate_r + 0.5}]
    rect metal3 $left 0 $right [expr {$y_a - $half}]

    set track_y {}
    set index 0
    set previous ""
    foreach bit $units {
        set cx [expr {$index * $pitch}]
        foreach {name cy} [list a $y_a b $y_b c $y_c] {
            place xc${name}_$index $mim [expr {$cx - $offset}] $cy
        }
        set dummy [expr {$bit eq "dummy"}]
        set same  [expr {!$dummy && $bit eq $previous}]

        # Top node: a and b tops, joined to the left unit of the same bit
        set link_lo [expr {$y_a + $pad_y + 0.35}]
        set link_hi [expr {$link_lo + 0.5}]
        set bar_x1 [expr {$cx - $half - 1.0}]
        set bar_x2 [expr {$cx - $half - 0.5}]
        if {$dummy} {
            rect metal4 [expr {$cx + 1.0}] [expr {$y_a - 0.5}] [expr {$cx + $pad_x2}] [expr {$y_a + 0.5}]
            rect metal4 $bar_x1 [expr {$y_b - 0.5}] [expr {$cx - 1.0}] [expr {$y_b + 0.5}]
        } else {
            rect metal4 [expr {$cx - 0.5}] [expr {$y_a + $top_half - 0.5}] [expr {$cx + 0.5}] [expr {$y_b - $top_half + 0.5}]
            rect metal4 $bar_x1 $link_lo [expr {$cx + 0.5}] $link_hi
        }
        if {$same} {
            rect metal4 [expr {$cx - $pitch}] $link_lo $cx $link_hi
        }
        rect metal4 $bar_x1 [expr {$dummy ? $y_b - 0.5 : $link_lo}] $bar_x2 [expr {$dev_y + 0.5}]

        # Lower node: b bottom pad to c top
        set low_lo [expr {$y_b + $pad_y + 0.3}]
        set low_hi [expr {$low_lo + 0.5}]
        rect metal4 [expr {$cx + $pad_x1}] [expr {$y_b + $half}] [expr {$cx + $pad_x2}] $low_hi
        set low_x [expr {$cx - $half - 0.75 + $leak_step}]
        rect metal4 [expr {$low_x - 0.25}] $low_lo [expr {$cx + $pad_x2}] $low_hi
        rect metal4 [expr {$low_x - 0.25}] $low_lo [expr {$low_x + 0.25}] [expr {$dev_y + 0.5}]

        # Switch node: c bottom plate up to the switch drain
        rect metal3 [expr {$cx + 1.5}] [expr {$y_c + $half}] [expr {$cx + 2.05}] [expr {$sw_y + $unit_switch_w / 2.0 + 0.25}]
        if {$same} {
            rect metal3 [expr {$cx - $pitch}] [expr {$y_b - $half - 0.2}] $cx [expr {$y_b + $half + 0.2}]
            rect metal3 [expr {$cx - $pitch}] [expr {$y_c - $half - 0.2}] $cx [expr {$y_c + $half + 0.2}]
        }

        # Leakers in the lower row, the switch above them. Rings stay apart,
        # because shared rings put the HV n-tip implants closer than 0.7 um.
        set top [put xmk_$index $leaker [expr {$cx - $half - 0.75}] $dev_y]
        set low [put xml_$index $leaker $low_x $dev_y]
        set sw  [put xms_$index $switch [expr {$cx + 1.775}] $sw_y]
        foreach device [list $top $low] {
            set dx [lindex [dict get $device stripes] 0]
            set dy [expr {$dev_y + 0.21}]
            gate_to_stripe $device 0 1
            rect metal1 [expr {[lindex [dict get $device stripes] 1] - 0.16}] [dict get $device y2] \
                [expr {[lindex [dict get $device stripes] 1] + 0.16}] $rail2_hi
            stripe_to_rail $device 1 $rail_lo
            stripe_via $dx $dy
            via via2 [expr {$dx - 0.14}] [expr {$dy - 0.14}] [expr {$dx + 0.14}] [expr {$dy + 0.14}] 0.11
            via via3 [expr {$dx - 0.16}] [expr {$dy - 0.16}] [expr {$dx + 0.16}] [expr {$dy + 0.16}] 0.09
            if {$dummy} {
                stripe_to_rail $device 0 $rail_lo
            }
        }
        set dx [lindex [dict get $sw stripes] 0]
        set dy [expr {$sw_y + $unit_switch_w / 2.0}]
        stripe_to_rail $sw 1 $rail2_lo
        stripe_via $dx $dy
        via via2 [expr {$dx - 0.14}] [expr {$dy - 0.14}] [expr {$dx + 0.14}] [expr {$dy + 0.14}] 0.11
        if {$dummy} {
            gate_to_stripe $sw 0 1
            stripe_to_rail $sw 0 $rail2_lo
        } else {
            set gx [lindex [dict get $sw gates] 0]
            set gy [expr {[dict get $sw y2] + 0.16}]
            dict set gate_x $index [list $bit $gx $gy]
        }
        set previous $bit
        incr index
    }
    set ring_top [lindex [dict get $sw ring] 3]

    # vss rails under each device row
    rect metal1 $left $rail_lo $right $rail_hi
    rect metal1 $left $rail2_lo $right $rail2_hi

    # Bit lines above the devices, one track each, labelled at the right
    set track [expr {$ring_top + 0.6}]
    foreach {bit units_in_bit} $bank_bits {
        dict set track_y $bit $track
        rect metal2 $left $track $right [expr {$track + 0.4}]
        label_at $bit metal2 [expr {$right - 1.0}] $track $right [expr {$track + 0.4}]
        set track [expr {$track + 0.8}]
    }
    dict for {index entry} $gate_x {
        lassign $entry bit gx gy
        set ty [dict get $track_y $bit]
        rect metal1 [expr {$gx - 0.23}] $gy [expr {$gx + 0.23}] [expr {$ty + 0.4}]
        via via1 [expr {$gx - 0.13}] [expr {$ty + 0.07}] [expr {$gx + 0.13}] [expr {$ty + 0.33}] 0.03
    }

    # vss out at the left end on metal 4
    stack 1 4 [expr {$left + 0.2}] [expr {$rail_lo + 0.1}] [expr {$left + 1.0}] [expr {$rail_hi - 0.1}]
    label_at vss metal1 [expr {$left + 1.2}] $rail_lo [expr {$left + 2.0}] $rail_hi
    label_at d metal3 $left 0 [expr {$left + 1.0}] [expr {$y_a - $half}]
    return [dict create left $left right $right rail_lo $rail_lo rail_hi $rail_hi tracks $track_y]
}

# ===========================================================================
# pa_core: the four leaves and the wires between them
# ===========================================================================
# The driver sits left of the switch with its gate track level with the
# switch's gate pad, the shifter left of the driver on the same vss rail,
# and the bank right of the switch on the drain bus.

proc draw_pa_core {switch bank shifter driver} {
    open_cell pa_core

    # Switch at the origin, bank on its drain bus
    place xswitch pa_switch 0 0
    set d_bot [dict get $switch d_bot]
    set d_top [dict get $switch d_top]
    set bank_x [expr {[dict get $switch strap_x2] + 2.0 - [dict get $bank left]}]
    set bank_y [expr {$d_bot + 1.0}]
    place xbank cap_bank $bank_x $bank_y
    set bank_left [expr {$bank_x + [dict get $bank left]}]
    rect metal2 [dict get $switch d_right] $d_bot [expr {$bank_left + 1.0}] $d_top
    rect metal3 [dict get $switch d_right] $d_bot [expr {$bank_left + 1.0}] $d_top
    rect via2 [expr {[dict get $switch d_right] + 0.2}] [expr {$d_bot + 0.2}] \
        [expr {[dict get $switch strap_x1] - 0.5}] [expr {$d_top - 0.2}]
    set rail_lo [expr {$bank_y + [dict get $bank rail_lo]}]
    set rail_hi [expr {$bank_y + [dict get $bank rail_hi]}]
    rect metal4 [dict get $switch strap_x1] $rail_lo [expr {$bank_left + 1.0}] $rail_hi

    # Driver: gate track level with the switch's gate pad
    set gate_port [dict get $driver ports gate]
    set driver_y [expr {-([lindex $gate_port 1] + [lindex $gate_port 3]) / 2.0}]
    set driver_x [expr {[dict get $switch left] - 3.0 - [dict get $driver right]}]
    place xdrive driver $driver_x $driver_y
    set gate_x1 [expr {$driver_x + [lindex $gate_port 0]}]
    set gate_x2 [expr {[dict get $switch gate_x] + 1.2}]
    rect metal2 $gate_x1 -0.6 $gate_x2 0.6
    rect metal3 $gate_x1 -0.6 $gate_x2 0.6
    rect via2 [expr {$gate_x1 + 0.1}] -0.5 [expr {$gate_x2 - 0.1}] 0.5
    rect metal1 [expr {$driver_x + [dict get $driver right]}] [expr {$driver_y + [dict get $driver vss_lo]}] \
        [expr {[dict get $switch bus_l] + 1.0}] [expr {$driver_y + [dict get $driver vss_hi]}]

    # Shifter: same vss rail as the driver
    set shifter_y [expr {$driver_y + [dict get $driver vss_lo] - [dict get $shifter vss_lo]}]
    set shifter_x [expr {$driver_x + [dict get $driver left] - 6.0 - [dict get $shifter right]}]
    place xshift level_shifter $shifter_x $shifter_y
    set gap_l [expr {$shifter_x + [dict get $shifter right]}]
    set gap_r [expr {$driver_x + [dict get $driver left]}]
    rect metal1 [expr {$gap_l - 1.0}] [expr {$shifter_y + [dict get $shifter vss_lo]}] \
        [expr {$gap_r + 1.0}] [expr {$shifter_y + [dict get $shifter vss_hi]}]

    # vdd33: shifter rail up to the driver rail in the gap
    set vdd_s [expr {$shifter_y + [dict get $shifter vdd_lo]}]
    set vdd_d [expr {$driver_y + [dict get $driver vdd_lo]}]
    set vdd_x [expr {$gap_r - 1.5}]
    rect metal1 [expr {$gap_l - 1.0}] $vdd_s [expr {$vdd_x + 1.0}] [expr {$vdd_s + 1.0}]
    rect metal1 $vdd_x [expr {min($vdd_s, $vdd_d)}] [expr {$vdd_x + 1.0}] [expr {max($vdd_s, $vdd_d) + 1.0}]
    rect metal1 $vdd_x $vdd_d [expr {$gap_r + 1.0}] [expr {$vdd_d + 1.0}]

    # Shifter output into the driver input
    lassign [dict get $shifter ports out] ox1 oy1 ox2 oy2
    lassign [dict get $driver ports in] ix1 iy1 ix2 iy2
    set out_y [expr {$shifter_y + ($oy1 + $oy2) / 2.0}]
    set in_y  [expr {$driver_y + ($iy1 + $iy2) / 2.0}]
    set jog   [expr {$gap_l + 2.0}]
    rect metal2 [expr {$shifter_x + $ox1}] [expr {$out_y - 0.2}] [expr {$jog + 0.2}] [expr {$out_y + 0.2}]
    rect metal2 [expr {$jog - 0.2}] [expr {$in_y - 0.2}] [expr {$driver_x + $ix2}] [expr {$in_y + 0.2}]
    rect metal3 [expr {$jog - 0.2}] [expr {min($out_y, $in_y) - 0.2}] [expr {$jog + 0.2}] [expr {max($out_y, $in_y) + 0.2}]
    foreach y [list $out_y $in_y] {
        rect via2 [expr {$jog - 0.14}] [expr {$y - 0.14}] [expr {$jog + 0.14}] [expr {$y + 0.14}]
    }

    # Ports on metal in this cell
    foreach net {in inb} {
        lassign [dict get $shifter ports $net] x1 y1 x2 y2
        port_at $net metal2 [list [expr {$shifter_x + $x1}] [expr {$shifter_y + $y1}] \
            [expr {$shifter_x + $x2}] [expr {$shifter_y + $y2}]]
    }
    foreach net {en33 alive clamp} {
        lassign [dict get $driver ports $net] x1 y1 x2 y2
        port_at $net metal2 [list [expr {$driver_x + $x1}] [expr {$driver_y + $y1}] \
            [expr {$driver_x + $x2}] [expr {$driver_y + $y2}]]
    }
    dict for {bit y} [dict get $bank tracks] {
        set x2 [expr {$bank_x + [dict get $bank right]}]
        port_at $bit metal2 [list [expr {$x2 - 1.0}] [expr {$bank_y + $y}] $x2 [expr {$bank_y + $y + 0.4}]]
    }
    port_at g metal2 [list $gate_x1 -0.6 [expr {$gate_x1 + 1.0}] 0.6]
    port_at d metal3 [list [dict get $switch left] $d_bot [expr {[dict get $switch left] + 2.0}] $d_top]
    port_at vss metal1 [list $gap_l [expr {$shifter_y + [dict get $shifter vss_lo]}] \
        [expr {$gap_l + 1.0}] [expr {$shifter_y + [dict get $shifter vss_hi]}]]
    port_at vdd33 metal1 [list [expr {$gap_l - 1.0}] $vdd_s $gap_l [expr {$vdd_s + 1.0}]]
}

# ===========================================================================
# Build
# ===========================================================================

file delete $out_dir/pa_core.gds
if {[catch {
    set switch  [draw_pa_switch]
    set bank    [draw_cap_bank]
    set shifter [draw_level_shifter]
    set driver  [draw_driver]
    draw_pa_core $switch $bank $shifter $driver
    file mkdir $out_dir
    load pa_core
    gds write $out_dir/pa_core.gds
} message]} {
    puts stderr "pa_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
