# ---------------------------------------------------------------------------
# limiter.tcl   Magic layout of the carrier limiter
# ---------------------------------------------------------------------------

# ===========================================================================
# Sizes
# ===========================================================================
# Device sizes follow xschem/limiter.sch. Each outb device has the PMOS
# finger count of its out partner, so that the columns of the two chains
# line up (M8P has the four fingers of M3P at three quarters of the width).

set mim_side         27.0        ;# coupling MIM unit, um
set mim_units        2
set feedback_w       0.5         ;# res_high_po feedback, um
set feedback_l       8.75

set out_dir          build/layout

source [file join [file dirname [info script]] draw.tcl]

# ===========================================================================
# Input stage and out chain
# ===========================================================================
# Columns: EN inverter, bias clamp under the stage 1 header, stage 1, chain
# header, then M2 and the out chain. Each header's units are the 10 um
# fingers of one device in one ring; they only switch the supply, so they
# need no dummies. The chain header has no NMOS under it, and the nets to
# the outb chain go down through that gap, one metal 3 jumper each. The
# vdi jumper continues the header's own vdi riser.

proc draw_out_chain {} {
    global logic
    logic_begin limiter_out {o2 p1 n1 out enb {vdi 0.8} en g o1 {vdi1 0.8}} 01v8
    logic_columns {
        {xmenn 0.42 0.5 1 {vss enb} en}                 {xmenp 1 0.15 1 {enb vdd} en}
        {xmcg 0.42 0.5 1 {g vss} enb}                   {xmhd1 80 0.15 8 {vdd vdi1 vdd vdi1 vdd vdi1 vdd vdi1 vdd}
                                                          enb {} pfet_01v8_hvt}
        {xm1n 18 0.15 6 {vss o1 vss o1 vss o1 vss} g}  {xm1p 72 0.15 8 {vdi1 o1 vdi1 o1 vdi1 o1 vdi1 o1 vdi1} g}
        {}                                              {xmhd 120 0.15 12 {vdd vdi vdd vdi vdd vdi vdd vdi vdd vdi
                                                          vdd vdi vdd} enb {} pfet_01v8_hvt}
        {xm2n 6 0.15 4 {vss o2 vss o2 vss} o1}          {xm2p 10.5 0.15 3 {vdi o2 vdi o2} o1}
        {xm3n 6 0.15 4 {vss p1 vss p1 vss} o2}          {xm3p 18 0.15 4 {vdi p1 vdi p1 vdi} o2}
        {xm5n 3 0.15 2 {vss p1 vss} n1}                 {xm5p 9 0.15 2 {vdi p1 vdi} n1}
        {xm6n 9 0.15 6 {vss out vss out vss out vss} p1} {xm6p 27 0.15 6 {vdi out vdi out vdi out vdi} p1}
        {xmco 0.5 0.15 1 {vss out} enb}                 {}
    }

    # Jumpers in the gap under the chain header
    set header [dict get $logic devices xmhd]
    set vdi_stripes {}
    foreach x [dict get $header stripes] net [dict get $header nets] {
        if {$net eq "vdi"} { lappend vdi_stripes $x }
    }
    set gap_x [expr {[lindex [dict get $header ring] 0] + 0.5}]
    set jumps {}
    foreach net {o1 n1 p1 enb} {
        dict set jumps $net $gap_x
        set gap_x [expr {$gap_x + 0.8}]
    }
    dict set jumps vdi [lindex $vdi_stripes [expr {[llength $vdi_stripes] / 2}]]
    dict for {net x} $jumps { logic_reach $net $x }

    set chain [lindex [dict get $logic devices xm3p stripes] 0]
    set tracks [dict get $logic tracks]
    logic_edge en left
    logic_edge g left
    logic_edge out right
    set frame [logic_finish]
    dict set frame chain $chain
    dict set frame jumps $jumps
    dict set frame tracks $tracks
    return $frame
}

# ===========================================================================
# outb chain
# ===========================================================================
# Drawn upside down under the out chain, each device under its partner
# (M8 under M3, M4 under M5, M7 under M6, MCOB under MCO). Its tracks run
# left to the jumpers; JUMPS holds their x in this cell.

proc draw_outb_chain {jumps} {
    global logic
    logic_begin limiter_outb {o1 n1 p1 outb enb {vdi 0.8}} 01v8
    logic_columns {
        {xm8n 4.5 0.15 3 {vss n1 vss n1} o1}            {xm8p 13.5 0.15 4 {vdi n1 vdi n1 vdi} o1}
        {xm4n 3 0.15 2 {vss n1 vss} p1}                 {xm4p 9 0.15 2 {vdi n1 vdi} p1}
        {xm7n 9 0.15 6 {vss outb vss outb vss outb vss} n1} {xm7p 27 0.15 6 {vdi outb vdi outb vdi outb vdi} n1}
        {xmcob 0.5 0.15 1 {vss outb} enb}               {}
    }
    set first 0
    dict for {net x} $jumps {
        logic_reach $net $x
        set first [expr {min($first, $x)}]
    }
    set tracks [dict get $logic tracks]
    logic_edge outb right
    set frame [logic_finish [expr {$first - 1.0}]]
    dict set frame tracks $tracks
    return $frame
}

# ===========================================================================
# limiter: chains, coupling MIMs, feedback resistor
# ===========================================================================
# The outb chain hangs under the out chain with the vss rails abutting, so
# that the two chains mirror each other about a line under the out chain's
# NMOS row. The MIMs stand left of the rows with their contact strips
# outwards and their top plates (g) towards the rows. The feedback
# resistor stands under the input stage, between the rails of the outb
# chain.

proc draw_limiter {out outb} {
    global mim_side mim_units feedback_w feedback_l
    open_cell limiter

    # Out chain at the origin, outb chain flipped below it
    place xout limiter_out 0 0
    set outb_x [dict get $out chain]
    set outb_y [expr {[dict get $out vss_lo] + [dict get $outb vss_lo]}]
    place xoutb limiter_outb $outb_x $outb_y v
    set left   [dict get $out left]
    set right  [dict get $out right]
    set vss_lo [expr {$outb_y - [dict get $outb vss_hi]}]
    set vss_hi [dict get $out vss_hi]
    set low_lo [expr {$outb_y - [dict get $outb vdd_hi]}]
    set low_hi [expr {$outb_y - [dict get $outb vdd_lo]}]
    set top_lo [dict get $out vdd_lo]
    set top_hi [dict get $out vdd_hi]

    # Gutter between MIMs and rows: vdd strap, then en
    set strap_x2 [expr {$left - 2.3}]
    set strap_x1 [expr {$strap_x2 - 1.0}]
    set en_x2    [expr {$left - 0.4}]
    set en_x1    [expr {$en_x2 - 0.4}]
    set bottom   [expr {$low_lo - 1.0}]
    set top      [expr {$top_hi + 1.0}]

    # Rails: metal 1 joined across the block, a 2 um metal 2 rail on each,
    # with via 1 only where the rows have none of their own
    set outb_left [expr {$outb_x + [dict get $outb left]}]
    foreach {lo hi wide_lo wide_hi via_lo via_end} [list \
            $top_lo $top_hi $top_lo $top $top_lo $left \
            $vss_lo $vss_hi $vss_lo $vss_hi $vss_lo $outb_left \
            $low_lo $low_hi $bottom $low_hi $low_lo $outb_left] {
        rect metal1 $strap_x1 $lo $right $hi
        rect metal2 $strap_x1 $wide_lo $right $wide_hi
        rect via1 [expr {$strap_x1 + 0.2}] [expr {$via_lo + 0.2}] [expr {$via_end - 0.2}] [expr {$via_lo + 0.8}]
    }
    rect metal3 $strap_x1 $bottom $strap_x2 $top
    foreach {lo hi} [list $bottom $low_hi $top_lo $top] {
        rect via2 [expr {$strap_x1 + 0.2}] [expr {$lo + 0.2}] [expr {$strap_x2 - 0.2}] [expr {$hi - 0.2}]
    }

    # Jumpers between the chains
    set a_tracks [dict get $out tracks]
    set b_tracks [dict get $outb tracks]
    dict for {net x} [dict get $out jumps] {
        lassign [dict get $a_tracks $net] ay aw
        lassign [dict get $b_tracks $net] by bw
        set by_lo [expr {$outb_y - $by - $bw}]
        set half [expr {$net eq "vdi" ? 0.4 : 0.2}]
        rect metal3 [expr {$x - $half}] $by_lo [expr {$x + $half}] [expr {$ay + $aw}]
        foreach {y w} [list $ay $aw $by_lo $bw] {
            rect via2 [expr {$x - 0.14}] [expr {$y + 0.06}] [expr {$x + 0.14}] [expr {$y + $w - 0.06}]
        }
    }

    # Feedback resistor: o1 at the top, g at the bottom, ring to vss. The
    # kit has no generator for a 0.5 um res_high_po, so the 0.35 um one
    # draws it with its width limit raised; Magic extracts the generic
    # res_high_po at that width.
    set resistor [make res_high_po_0p35 w $feedback_w l $feedback_l wmax $feedback_w]
    set o1_x [dict get $out jumps o1]
    set rx [expr {$o1_x - 2.0}]
    set ry [expr {($vss_lo + $low_hi) / 2.0}]
    place xrfb $resistor $rx $ry
    set o1_y [expr {$ry + 5.4}]
    via via1 [expr {$rx - 0.13}] [expr {$o1_y - 0.13}] [expr {$rx + 0.13}] [expr {$o1_y + 0.13}] 0.03
    rect metal2 [expr {$rx - 0.2}] [expr {$o1_y - 0.2}] [expr {$o1_x + 0.2}] [expr {$o1_y + 0.2}]
    rect via2 [expr {$o1_x - 0.14}] [expr {$o1_y - 0.14}] [expr {$o1_x + 0.14}] [expr {$o1_y + 0.14}]
    set ring_y [expr {$ry + 7.02}]
    rect viali [expr {$rx - 0.085}] [expr {$ring_y - 0.085}] [expr {$rx + 0.085}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$rx - 0.2}] [expr {$ring_y - 0.15}] [expr {$rx + 0.2}] $vss_lo
    set g_low [expr {$ry - 5.4}]
    stack 1 4 [expr {$rx - 0.2}] [expr {$g_low - 0.2}] [expr {$rx + 0.2}] [expr {$g_low + 0.2}]

    # Coupling MIMs stacked left of the gutter, bottom plates (rf) joined
    set mim [make cap_mim_m3_1 w $mim_side l $mim_side]
    lassign [extent $mim metal3] m3x1 m3y1 m3x2 m3y2
    set mim_x [expr {$strap_x1 - 1.3 - $m3x2}]
    set pitch [expr {$m3y2 - $m3y1 + 1.2}]
    set mim_y [expr {$bottom - $m3y1}]
    set plate_x2 [expr {$mim_x - [lindex [extent $mim mimcap] 0]}]
    for {set i 0} {$i < $mim_units} {incr i} {
        place xcc_$i $mim $mim_x [expr {$mim_y + $i * $pitch}] h
    }
    set mim_top [expr {$mim_y + ($mim_units - 1) * $pitch + $m3y2}]
    rect metal3 [expr {$mim_x - $m3x2}] $bottom [expr {$mim_x + $m3x2}] $mim_top
    rect metal4 [expr {$plate_x2 - 4.0}] [expr {$mim_y + $m3y2 - 1.0}] [expr {$plate_x2 - 1.0}] [expr {$mim_y + $pitch + $m3y1 + 1.0}]

    # g: top plates to the resistor and to the stage 1 track
    rect metal4 [expr {$plate_x2 - 1.0}] [expr {$g_low - 0.3}] [expr {$rx + 0.3}] [expr {$g_low + 0.3}]
    lassign [dict get $out ports g] gx1 gy1 gx2 gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set gx [expr {($gx1 + $gx2) / 2.0}]
    stack 2 4 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    rect metal4 [expr {$plate_x2 - 1.0}] [expr {$gy - 0.3}] [expr {$gx + 0.3}] [expr {$gy + 0.3}]

    # en from its track down the gutter to the bottom edge
    lassign [dict get $out ports en] ex1 ey1 ex2 ey2
    rect metal2 $en_x1 $ey1 $ex2 $ey2
    rect metal3 $en_x1 $bottom $en_x2 $ey2
    rect via2 [expr {$en_x1 + 0.06}] [expr {$ey1 + 0.06}] [expr {$en_x2 - 0.06}] [expr {$ey2 - 0.06}]

    # Ports
    set mim_left [expr {$mim_x - $m3x2}]
    port_at rf   metal3 [list [expr {$mim_left + 1.0}] $bottom [expr {$mim_left + 3.0}] [expr {$bottom + 1.0}]]
    port_at en   metal3 [list $en_x1 $bottom $en_x2 [expr {$bottom + 1.0}]]
    # out and outb at the ends of their tracks, which run 0.3 um past the rows
    set edge [expr {$right + 0.3}]
    lassign [dict get $out ports out] ox1 oy1 ox2 oy2
    port_at out  metal2 [list [expr {$edge - 0.6}] $oy1 $edge $oy2]
    lassign [dict get $outb ports outb] ox1 oy1 ox2 oy2
    port_at outb metal2 [list [expr {$edge - 0.6}] [expr {$outb_y - $oy2}] $edge [expr {$outb_y - $oy1}]]
    port_at vdd  metal2 [list $strap_x2 $top_lo [expr {$strap_x2 + 2.0}] $top]
    port_at vss  metal2 [list $strap_x2 $vss_lo [expr {$strap_x2 + 2.0}] $vss_hi]

    # Origin at the lower-left corner
    select top cell
    select area
    move to 0 0
    select clear
}

# ===========================================================================
# Build
# ===========================================================================

file delete $out_dir/limiter.gds
if {[catch {
    set out [draw_out_chain]
    set jumps {}
    dict for {net x} [dict get $out jumps] {
        dict set jumps $net [expr {$x - [dict get $out chain]}]
    }
    set outb [draw_outb_chain $jumps]
    draw_limiter $out $outb
    file mkdir $out_dir
    load limiter
    gds write $out_dir/limiter.gds
} message]} {
    puts stderr "limiter.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
