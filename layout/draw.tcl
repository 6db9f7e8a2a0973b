# ---------------------------------------------------------------------------
# draw.tcl   Magic drawing helpers shared by the block layouts
# ---------------------------------------------------------------------------

# ===========================================================================
# Drawing helpers
# ===========================================================================
# Coordinates are in um. Magic's internal grid is 5 nm.

snap internal

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

array set cut_below {viali locali  via1 metal1  via2 metal2  via3 metal3  via4 metal4}
array set cut_above {viali metal1  via1 metal2  via2 metal3  via3 metal4  via4 metal5}

# One contact area with both metals grown around it
proc via {cut x1 y1 x2 y2 {margin 0.06}} {
    global cut_below cut_above
    rect $cut_below($cut) [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $cut_above($cut) [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $cut $x1 $y1 $x2 $y2
}

# Contacts from metal FROM up to metal TO over one area
proc stack {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc open_cell {name} {
    global edit_cell
    cellname create $name
    load $name
    set edit_cell $name
}

# Each device cell is drawn once under a name of its own. The toolkit's
# gencell_makecell names cells by a short hash of the parameter values, and
# two sizes that hash alike were drawn into one cell. The name starts with
# the block's cell, so that the top cell can read every block's GDS.
proc make {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set gencell sky130_fd_pr__$device
        set name ${::edit_cell}__${device}_[array size made]
        set parameters [magic::gencell_defaults $gencell sky130 [dict create {*}$args]]
        cellname create $name
        pushstack $name
        sky130::${gencell}_draw $parameters
        property library sky130
        property gencell $gencell
        property parameters $parameters
        popstack
        set made($key) $name
    }
    return $made($key)
}

# Place an instance with its cell origin at (x, y). FLIP v turns it upside
# down, h mirrors it left to right.
proc place {name cell x y {flip {}}} {
    set fixed [cellname list property $cell FIXED_BBOX]
    if {$fixed == ""} {
        load $cell
        select top cell
        set fixed [box values]
        select clear
        load $::edit_cell
    }
    if {$flip eq "h"} {
        set bx [expr {[grid $x] - [lindex $fixed 2]}]
    } else {
        set bx [expr {[grid $x] + [lindex $fixed 0]}]
    }
    if {$flip eq "v"} {
        set by [expr {[grid $y] - [lindex $fixed 3]}]
    } else {
        set by [expr {[grid $y] + [lindex $fixed 1]}]
    }
    box values $bx $by $bx $by
    getcell $cell {*}$flip
    identify $name
}

# Bounding box of one layer inside a cell, in um
proc extent {cell layer} {
    load $cell
    box values -2000000 -2000000 2000000 2000000
    select area $layer
    set found [select bbox]
    select clear
    load $::edit_cell
    set um {}
    foreach value $found { lappend um [expr {$value / 200.0}] }
    return $um
}

# Gate and stripe positions of a generated MOS, relative to its origin.
# The kit puts the gate contacts of 1.8 V fingers shorter than 0.26 um at
# alternate ends, one finger in two at each, and spaces the fingers wider.
proc mos {cell} {
    set parameters [cellname list property $cell parameters]
    set nf [dict get $parameters nf]
    set l  [dict get $parameters l]
    set pfet [string match *pfet* $cell]
    if {[string match *g5v0d10v5* $cell]} {
        set kind [expr {$pfet ? "mvpmos" : "mvnmos"}]
        set staggered 0
    } else {
        set kind [expr {!$pfet ? "nmos" : [string match *hvt* $cell] ? "pmoshvt" : "pmos"}]
        set staggered [expr {$nf > 1 && $l < 0.26}]
    }
    set space [expr {$staggered ? 0.33 : 0.29}]
    lassign [extent $cell $kind] x1 y1 x2 y2
    set pitch [expr {$l + $space}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x1 - $space / 2.0 + $i * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x1 + $l / 2.0 + $i * $pitch}]
    }
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 stripes $stripes gates $gates nf $nf \
        staggered $staggered]
}

# Place a MOS with its first stripe at x and the bottom of its diffusion at y.
# Returns absolute stripes, gates, diffusion edges and ring centre lines.
proc put {name cell x y} {
    set info [mos $cell]
    set ox [expr {$x - [lindex [dict get $info stripes] 0]}]
    set oy [expr {$y - [dict get $info y1]}]
    place $name $cell $ox $oy
    set stripes {}
    foreach value [dict get $info stripes] { lappend stripes [expr {$ox + $value}] }
    set gates {}
    foreach value [dict get $info gates] { lappend gates [expr {$ox + $value}] }
    set ring {}
    set index 0
    foreach value [cellname list property $cell FIXED_BBOX] {
        lappend ring [expr {$value / 200.0 + ($index % 2 ? $oy : $ox)}]
        incr index
    }
    return [dict create stripes $stripes gates $gates ring $ring \
        y1 [expr {$oy + [dict get $info y1]}] y2 [expr {$oy + [dict get $info y2]}] \
        staggered [dict get $info staggered]]
}

# Metal 1 pad and via 1 on a stripe
proc stripe_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.03
}

# Gate contact at the top joined to a stripe on metal 1
proc gate_to_stripe {device gate stripe} {
    set y2 [dict get $device y2]
    set gx [lindex [dict get $device gates] $gate]
    set sx [lindex [dict get $device stripes] $stripe]
    rect metal1 [expr {min($gx - 0.23, $sx - 0.16)}] [expr {$y2 + 0.16}] \
        [expr {max($gx + 0.23, $sx + 0.16)}] [expr {$y2 + 0.39}]
    rect metal1 [expr {$sx - 0.16}] [dict get $device y1] [expr {$sx + 0.16}] [expr {$y2 + 0.39}]
}

# Stripe down over the bottom ring into a metal 1 rail, tapping the ring
proc stripe_to_rail {device stripe rail_y} {
    set x [lindex [dict get $device stripes] $stripe]
    set ring [lindex [dict get $device ring] 1]
    rect metal1 [expr {$x - 0.16}] $rail_y [expr {$x + 0.16}] [expr {[dict get $device y1] + 0.05}]
    rect viali [expr {$x - 0.085}] [expr {$ring - 0.085}] [expr {$x + 0.085}] [expr {$ring + 0.085}]
}

proc label_at {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# Metal under a port label, so the label sits on its own shape
proc port_at {name layer box} {
    rect $layer {*}$box
    label_at $name $layer {*}$box
}

# Off NMOS with gate, source and bulk on vss, its diffusion centred on
# (x, y). The left stripe is the drain, brought out on metal 2 to the left;
# the right stripe, the gate and the ring go out on metal 1 to the right.
# Returns both end points.
proc tie_off {name cell x y} {
    set info [mos $cell]
    set y [expr {$y - ([dict get $info y1] + [dict get $info y2]) / 2.0}]
    place $name $cell $x $y
    lassign [dict get $info stripes] drain source
    set gate [lindex [dict get $info gates] 0]
    set y1 [expr {$y + [dict get $info y1]}]
    set y2 [expr {$y + [dict get $info y2]}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set drain  [expr {$x + $drain}]
    set source [expr {$x + $source}]
    set gate   [expr {$x + $gate}]
    set ring [lindex [cellname list property $cell FIXED_BBOX] 2]
    set ring [expr {$x + $ring / 200.0}]

    # drain
    rect metal1 [expr {$drain - 0.16}] [expr {$ym - 0.2}] [expr {$drain + 0.16}] [expr {$ym + 0.2}]
    via via1 [expr {$drain - 0.13}] [expr {$ym - 0.13}] [expr {$drain + 0.13}] [expr {$ym + 0.13}] 0.03
    rect metal2 [expr {$drain - 2.2}] [expr {$ym - 0.2}] [expr {$drain + 0.16}] [expr {$ym + 0.2}]

    # gate to source, out over the ring
    rect metal1 [expr {$gate - 0.23}] [expr {$y2 + 0.16}] [expr {$source + 0.16}] [expr {$y2 + 0.39}]
    rect metal1 [expr {$source - 0.16}] $y1 [expr {$source + 0.16}] [expr {$y2 + 0.39}]
    rect metal1 [expr {$source - 0.16}] [expr {$ym - 0.2}] [expr {$ring + 1.6}] [expr {$ym + 0.2}]
    rect locali [expr {$ring - 0.085}] [expr {$ym - 0.2}] [expr {$ring + 0.085}] [expr {$ym + 0.2}]
    rect viali  [expr {$ring - 0.085}] [expr {$ym - 0.085}] [expr {$ring + 0.085}] [expr {$ym + 0.085}]
    return [list [expr {$drain - 2.2}] $ym [expr {$ring + 1.6}] $ym]
}

# ===========================================================================
# Logic rows: NMOS below, PMOS above, one metal 2 track per net between
# ===========================================================================
# Sources on a rail run away from the channel into that rail. Every other
# stripe reaches its track on a metal 3 riser, every gate on a metal 1 riser.
# HV rings stay 0.7 um apart, because shared rings put the HV n-tip implants
# of neighbouring NMOS closer than the 0.7 um that hvntm.2 allows. 1.8 V
# rings keep their tap contacts 0.43 um apart, and an n-well bridge joins
# neighbouring 1.8 V PMOS closer than 1.8 um.
#
# A row takes its spacing and rails from the family given to logic_begin.
# Columns at its left end may switch family with logic_family. They get
# that family's models and a top rail of their own, split from the row's,
# and well_gap keeps their n-well 2 um or more from the other n-wells.

# Models, rail nets, first stripe to ring centre, ring to ring, least gap
# between HV PMOS rings whose n-wells stay apart, the widest gap that a
# 1.8 V n-well bridge closes, and the half width of a rail stripe's drop
set logic_families {
    g5v0d10v5 {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5 low vss high vdd33
               inset 0.67 ring_gap 0.7 pmos_gap 3.0 bridge 0   drop 0.16}
    01v8      {nmos nfet_01v8      pmos pfet_01v8      low vss high vdd
               inset 0.57 ring_gap 0.6 pmos_gap 0   bridge 1.8 drop 0.115}
}
set well_gap 4.0

# TRACKS lists the channel's nets from the NMOS side up, each optionally
# with a width as {net width}
proc logic_begin {cell tracks {family g5v0d10v5}} {
    global logic
    open_cell $cell
    set places {}
    set y 1.7
    foreach entry $tracks {
        lassign $entry net width
        if {$width eq ""} { set width 0.4 }
        dict set places $net [list $y $width]
        set y [expr {$y + $width + 0.3}]
    }
    set logic [dict create devices {} tracks $places top [expr {$y - 0.3}] \
        feeds {} edges {} reach {} row $family family $family x 0.0]
}

# Setting KEY of the row's family, or of FAMILY
proc logic_setting {key {family {}}} {
    global logic
    if {$family eq ""} { set family [dict get $logic row] }
    return [dict get $::logic_families $family $key]
}

# Family of the columns that follow. A change after placed columns leaves
# well_gap between the rings. Returns the next column's first stripe.
proc logic_family {family} {
    global logic well_gap
    if {$family ne [dict get $logic family] && [dict size [dict get $logic devices]] > 0} {
        dict set logic x [expr {[dict get $logic x] + $well_gap - [logic_setting ring_gap]}]
    }
    dict set logic family $family
    return [dict get $logic x]
}

# Bottom edge of a net's track; with WIDTH set, its width instead
proc logic_track {net {what y}} {
    global logic
    if {![dict exists $logic tracks $net]} { error "no track for net $net" }
    lassign [dict get $logic tracks $net] y width
    return [expr {$what eq "y" ? $y : $width}]
}

proc logic_channel_top {} {
    global logic
    return [dict get $logic top]
}

# A point that a net's track must reach
proc logic_reach {net x} {
    global logic
    dict lappend logic reach $net $x
}

# One device: KIND n or p, total width W, NETS on its nf + 1 stripes, X of
# its first stripe. NMOS diffusions end at y = 0, PMOS ones start above the
# channel.
proc logic_device {kind name w l nf x nets gate {wide {}} {model {}}} {
    global logic
    set family [dict get $logic family]
    set finger [expr {round(double($w) / $nf * 100) / 100.0}]
    if {$model eq ""} {
        set model [logic_setting [expr {$kind eq "n" ? "nmos" : "pmos"}] $family]
    }
    if {$kind eq "n"} {
        set cell [make $model w $finger l $l nf $nf guard 1 topc 1 botc 0]
        set y [expr {-$finger}]
    } else {
        set cell [make $model w $finger l $l nf $nf guard 1 topc 0 botc 1]
        set y [expr {[logic_channel_top] + 1.75}]
    }
    set device [put $name $cell $x $y]
    dict set device kind $kind
    dict set device family $family
    dict set device nets $nets
    dict set device gate $gate
    dict set device l $l
    dict set device wide $wide
    dict set logic devices $name $device
    return [lindex [dict get $device ring] 2]
}

# Riser from a rail to a track at the block edge
proc logic_feed {net x} {
    global logic
    dict lappend logic feeds [list $net $x]
}

# Port: the net's track runs to the left or right edge and is labelled there
proc logic_edge {net side} {
    global logic
    dict lappend logic edges [list $net $side]
}

# Place nearest the middle of stripes XS for a metal 3 riser clear of the
# risers already TAKEN in its device. On the 1.8 V pitch a riser may stand
# one riser pitch beside a taken one, off its stripes, on a longer pad.
proc riser_spot {xs taken} {
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set order {}
    foreach x $xs { lappend order [list [expr {abs($x - $middle)}] $x] }
    foreach t $taken {
        foreach x [list [expr {$t - 0.7}] [expr {$t + 0.7}]] {
            lappend order [list [expr {abs($x - $middle)}] $x]
        }
    }
    foreach entry [lsort -real -index 0 $order] {
        set x [lindex $entry 1]
        set clear 1
        foreach t $taken {
            if {abs($x - $t) < 0.699} { set clear 0 }
        }
        if {$clear} { return $x }
    }
    return $middle
}

proc logic_finish {{outer {}}} {
    global logic
    set devices [dict get $logic devices]
    set row [dict get $logic row]
    set low [logic_setting low]
    set risers {}
    set reach [dict get $logic reach]
    set n_low 0.0
    set p_high [logic_channel_top]
    set left 1e9
    set right -1e9

    # Rails clear the far gate strap of interleaved devices
    dict for {name device} $devices {
        lassign [dict get $device ring] rx1 ry1 rx2 ry2
        set left  [expr {min($left, $rx1)}]
        set right [expr {max($right, $rx2)}]
        set clear [expr {[dict get $device staggered] ? 0.35 : 0}]
        if {[dict get $device kind] eq "n"} {
            set n_low [expr {min($n_low, [dict get $device y1] - $clear)}]
        } else {
            set p_high [expr {max($p_high, [dict get $device y2] + $clear)}]
        }
    }
    set vss_hi  [expr {$n_low - 0.3}]
    set vss_lo  [expr {$vss_hi - 1.0}]
    set vdd_lo  [expr {$p_high + 0.3}]
    set vdd_hi  [expr {$vdd_lo + 1.0}]
    set left  [expr {$left - 2.0}]
    set right [expr {$right + 2.0}]
    if {$outer ne ""} { set left [expr {min($left, $outer)}] }

    dict for {name device} $devices {
        set kind    [dict get $device kind]
        set stripes [dict get $device stripes]
        set gates   [dict get $device gates]
        set nets    [dict get $device nets]
        set y1 [dict get $device y1]
        set y2 [dict get $device y2]
        set half_l [expr {[dict get $device l] / 2.0 - 0.02}]
        lassign [dict get $device ring] rx1 ry1 rx2 ry2
        set rail [logic_setting [expr {$kind eq "n" ? "low" : "high"}] [dict get $device family]]

        # Gate strap and riser
        set gate [dict get $device gate]
        set g0 [expr {[lindex $gates 0] - $half_l}]
        set g1 [expr {[lindex $gates end] + $half_l}]
        set gx [lindex $gates [expr {[llength $gates] / 2}]]
        set ty [logic_track $gate]
        if {$kind eq "n"} {
            rect metal1 $g0 [expr {$y2 + 0.16}] $g1 [expr {$y2 + 0.39}]
            lappend risers [list metal1 $gate [expr {$gx - 0.16}] [expr {$y2 + 0.16}] [expr {$gx + 0.16}] [expr {$ty + [logic_track $gate width]}]]
        } else {
            rect metal1 $g0 [expr {$y1 - 0.435}] $g1 [expr {$y1 - 0.16}]
            lappend risers [list metal1 $gate [expr {$gx - 0.16}] $ty [expr {$gx + 0.16}] [expr {$y1 - 0.16}]]
        }
        set tw [logic_track $gate width]
        via via1 [expr {$gx - 0.13}] [expr {$ty + $tw / 2 - 0.13}] [expr {$gx + 0.13}] [expr {$ty + $tw / 2 + 0.13}] 0.03
        dict lappend reach $gate $gx

        # Interleaved gate contacts: straps at both ends, joined by a bar
        # inside the ring beyond the last stripe
        set staggered [dict get $device staggered]
        if {$staggered} {
            set bar [expr {[lindex $stripes end] + 0.3}]
            rect metal1 $g0 [expr {$y1 - 0.39}] [expr {$bar + 0.14}] [expr {$y1 - 0.16}]
            rect metal1 $g0 [expr {$y2 + 0.16}] [expr {$bar + 0.14}] [expr {$y2 + 0.39}]
            rect metal1 $bar [expr {$y1 - 0.39}] [expr {$bar + 0.14}] [expr {$y2 + 0.39}]
        }

        # Ring tap at the rail side
        if {$kind eq "n"} {
            rect metal1 [expr {$rx1 - 0.16}] $vss_lo [expr {$rx1 + 0.16}] [expr {$ry1 + 0.2}]
            rect viali [expr {$rx1 - 0.085}] [expr {$ry1 - 0.085}] [expr {$rx1 + 0.085}] [expr {$ry1 + 0.085}]
        } else {
            rect metal1 [expr {$rx1 - 0.16}] [expr {$ry2 - 0.2}] [expr {$rx1 + 0.16}] $vdd_hi
            rect viali [expr {$rx1 - 0.085}] [expr {$ry2 - 0.085}] [expr {$rx1 + 0.085}] [expr {$ry2 + 0.085}]
        }

        # Stripes on the rail, then the others grouped by net. Rail stripes
        # of interleaved devices pass their far gate strap on metal 2.
        set signal {}
        foreach x $stripes net $nets {
            if {$net eq $rail && $staggered} {
                if {$kind eq "n"} {
                    set ys [expr {$y1 + 0.2}]
                    set ya $vss_lo
                    set yb $vss_hi
                } else {
                    set ys [expr {$y2 - 0.2}]
                    set ya $vdd_lo
                    set yb $vdd_hi
                }
                stripe_via $x $ys
                rect metal2 [expr {$x - 0.16}] [expr {min($ys, $ya)}] [expr {$x + 0.16}] [expr {max($ys, $yb)}]
                via via1 [expr {$x - 0.13}] [expr {$ya + 0.2}] [expr {$x + 0.13}] [expr {$yb - 0.2}] 0.03
            } elseif {$net eq $rail} {
                set drop [logic_setting drop]
                if {$kind eq "n"} {
                    rect metal1 [expr {$x - $drop}] $vss_lo [expr {$x + $drop}] [expr {$y1 + 0.05}]
                    rect viali [expr {$x - 0.085}] [expr {$ry1 - 0.085}] [expr {$x + 0.085}] [expr {$ry1 + 0.085}]
                } else {
                    rect metal1 [expr {$x - $drop}] [expr {$y2 - 0.05}] [expr {$x + $drop}] $vdd_hi
                    rect viali [expr {$x - 0.085}] [expr {$ry2 - 0.085}] [expr {$x + 0.085}] [expr {$ry2 + 0.085}]
                }
            } else {
                dict lappend signal $net $x
            }
        }
        set level 0
        set taken {}
        dict for {net xs} $signal {
            if {[llength $stripes] == 2} {
                set ys [expr {($y1 + $y2) / 2.0}]
            } elseif {$kind eq "n"} {
                set ys [expr {$y2 - 0.4 - 0.9 * $level}]
            } else {
                set ys [expr {$y1 + 0.4 + 0.9 * $level}]
            }
            foreach x $xs { stripe_via $x $ys }
            set ty [logic_track $net]
            set tw [logic_track $net width]
            if {$net in [dict get $device wide]} {
                set raised $xs
            } else {
                set raised [list [riser_spot $xs $taken]]
            }
            lappend taken {*}$raised
            set x0 [expr {min([lindex $xs 0], [lindex $raised 0])}]
            set x1 [expr {max([lindex $xs end], [lindex $raised end])}]
            rect metal2 [expr {$x0 - 0.25}] [expr {$ys - 0.25}] [expr {$x1 + 0.25}] [expr {$ys + 0.25}]
            foreach xr $raised {
                via via2 [expr {$xr - 0.14}] [expr {$ys - 0.14}] [expr {$xr + 0.14}] [expr {$ys + 0.14}] 0.06
                if {$kind eq "n"} {
                    lappend risers [list metal3 $net [expr {$xr - 0.2}] [expr {$ys - 0.25}] [expr {$xr + 0.2}] [expr {$ty + $tw}]]
                } else {
                    lappend risers [list metal3 $net [expr {$xr - 0.2}] $ty [expr {$xr + 0.2}] [expr {$ys + 0.25}]]
                }
                rect via2 [expr {$xr - 0.14}] [expr {$ty + 0.06}] [expr {$xr + 0.14}] [expr {$ty + $tw - 0.06}]
                dict lappend reach $net $xr
            }
            incr level
        }
    }

    # n-well bridges between neighbouring PMOS of one family
    set rings {}
    dict for {name device} $devices {
        if {[dict get $device kind] eq "p"} {
            lappend rings [list {*}[dict get $device ring] [dict get $device family]]
        }
    }
    set rings [lsort -real -index 0 $rings]
    foreach a [lrange $rings 0 end-1] b [lrange $rings 1 end] {
        set family [lindex $a 4]
        if {$family ne [lindex $b 4]} continue
        if {[lindex $b 0] - [lindex $a 2] < [logic_setting bridge $family]} {
            rect nwell [lindex $a 2] [expr {max([lindex $a 1], [lindex $b 1]) - 0.265}] \
                [lindex $b 0] [expr {min([lindex $a 3], [lindex $b 3]) + 0.265}]
        }
    }

    # Top rail, split where the row's left end has switched family
    set switched_right ""
    set own_left ""
    set left_rail [logic_setting high]
    dict for {name device} $devices {
        lassign [dict get $device ring] rx1 ry1 rx2 ry2
        if {[dict get $device family] eq $row} {
            set own_left [expr {$own_left eq "" ? $rx1 : min($own_left, $rx1)}]
        } else {
            set switched_right [expr {$switched_right eq "" ? $rx2 : max($switched_right, $rx2)}]
            set left_rail [logic_setting high [dict get $device family]]
        }
    }
    set split ""
    if {$switched_right ne "" && $own_left ne ""} {
        if {$own_left < $switched_right} { error "switched columns must stand left of the row's own" }
        set split [expr {($switched_right + $own_left) / 2.0}]
        rect metal1 $left $vdd_lo [expr {$split - 0.5}] $vdd_hi
        rect metal1 [expr {$split + 0.5}] $vdd_lo $right $vdd_hi
    } else {
        rect metal1 $left $vdd_lo $right $vdd_hi
    }

    # Bottom rail, and risers from the rails for gates tied to a supply
    rect metal1 $left $vss_lo $right $vss_hi
    foreach feed [dict get $logic feeds] {
        lassign $feed net x
        set ty [logic_track $net]
        if {$net eq $low} {
            stack 1 3 [expr {$x - 0.2}] [expr {$vss_lo + 0.2}] [expr {$x + 0.2}] [expr {$vss_hi - 0.2}]
            lappend risers [list metal3 $net [expr {$x - 0.2}] $vss_lo [expr {$x + 0.2}] [expr {$ty + [logic_track $net width]}]]
        } else {
            stack 1 3 [expr {$x - 0.2}] [expr {$vdd_lo + 0.2}] [expr {$x + 0.2}] [expr {$vdd_hi - 0.2}]
            lappend risers [list metal3 $net [expr {$x - 0.2}] $ty [expr {$x + 0.2}] $vdd_hi]
        }
        rect via2 [expr {$x - 0.14}] [expr {$ty + 0.06}] [expr {$x + 0.14}] [expr {$ty + 0.34}]
        dict lappend reach $net $x
    }

    # Risers of different nets on one layer must keep apart; close risers
    # of one net are bridged where they run side by side
    set count [llength $risers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $risers $i] layer net ax1 ay1 ax2 ay2
        rect $layer $ax1 $ay1 $ax2 $ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $risers $j] layer2 net2 bx1 by1 bx2 by2
            if {$layer ne $layer2} continue
            set space [expr {$layer eq "metal1" ? 0.14 : 0.3}]
            if {!($ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space)} continue
            if {$net ne $net2} {
                error "risers of $net and $net2 collide near x = $ax1"
            }
            set lo [expr {max($ay1, $by1)}]
            set hi [expr {min($ay2, $by2)}]
            if {$hi > $lo} {
                rect $layer [expr {min($ax1, $bx1)}] $lo [expr {max($ax2, $bx2)}] $hi
            }
        }
    }

    # Tracks, each from its first to its last riser, or out to a port edge
    foreach edge [dict get $logic edges] {
        lassign $edge net side
        dict lappend reach $net [expr {$side eq "left" ? $left : $right}]
    }
    dict for {net xs} $reach {
        if {![dict exists $logic tracks $net]} continue
        set ty [logic_track $net]
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.3}] $ty [expr {[lindex $xs end] + 0.3}] [expr {$ty + [logic_track $net width]}]
    }
    set ports {}
    foreach edge [dict get $logic edges] {
        lassign $edge net side
        set ty [logic_track $net]
        set x [expr {$side eq "left" ? $left : $right - 0.6}]
        set port [list $x $ty [expr {$x + 0.6}] [expr {$ty + [logic_track $net width]}]]
        label_at $net metal2 {*}$port
        dict set ports $net $port
    }
    label_at $low metal1 $left $vss_lo [expr {$left + 1.0}] $vss_hi
    label_at $left_rail metal1 $left $vdd_lo [expr {$left + 1.0}] $vdd_hi
    if {$split ne ""} {
        label_at [logic_setting high] metal1 [expr {$split + 0.5}] $vdd_lo [expr {$split + 1.5}] $vdd_hi
    }
    return [dict create left $left right $right vss_lo $vss_lo vss_hi $vss_hi \
        vdd_lo $vdd_lo vdd_hi $vdd_hi split $split ports $ports]
}

# Columns of one NMOS under one PMOS, each as {name w l nf nets gate} with
# an optional list of nets raised from every stripe and a model in place of
# the family's; either may be empty
proc logic_columns {columns} {
    global logic
    foreach key {inset ring_gap pmos_gap} {
        set $key [logic_setting $key]
    }
    set x [dict get $logic x]
    set pmos_right ""
    foreach {nmos pmos} $columns {
        # n-wells of neighbouring PMOS rings must merge or keep apart
        # (nwell.8 for HV), so a PMOS behind a wider NMOS column moves on
        if {$pmos ne "" && $pmos_right ne ""} {
            set gap [expr {$x - $inset - $pmos_right}]
            if {$gap > $ring_gap + 0.01 && $gap < $pmos_gap} {
                set x [expr {$x + $pmos_gap - $gap}]
            }
        }
        set edge $x
        foreach kind {n p} device [list $nmos $pmos] {
            if {$device eq ""} continue
            lassign $device name w l nf nets gate wide model
            set right [logic_device $kind $name $w $l $nf $x $nets $gate $wide $model]
            if {$kind eq "p"} { set pmos_right $right }
            set edge [expr {max($edge, $right)}]
        }
        set x [expr {$edge + $ring_gap + $inset}]
    }
    dict set logic x $x
}
