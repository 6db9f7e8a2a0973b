# ---------------------------------------------------------------------------
# bias_en.tcl   Magic layout of the enable and trim bias block
# ---------------------------------------------------------------------------

# ===========================================================================
# Floor plan
# ===========================================================================
# Six logic rows stacked from the bottom: the four trim bits, the enable
# shifter and the carrier gate. The 1.8 V devices stand at the left end of
# their rows. Branch A nets leave on the left edge and branch B nets on the
# right, the inputs rise from the bottom edge on metal 3 lines in the left
# margin, and the supplies run up the block on metal 4.

set edge_left    -5.0        ;# left edge of every row
set row_gap      0.3
set line_pitch   0.7
set strap_w      1.6
set cen_side     7.0         ;# CEN, um a side

set out_dir      build/layout

source [file join [file dirname [info script]] draw.tcl]

# Input lines from the bottom edge, nearest the devices first
set input_lines  {en trim3 trim2 trim1 trim0}

proc line_x {net} {
    global input_lines line_pitch
    return [expr {-1.3 - [lsearch $input_lines $net] * $line_pitch}]
}

# Via 2 from a metal 3 line at x onto a row's port track; returns the
# track's centre
proc track_via {frame y net x} {
    lassign [dict get $frame ports $net] px1 py1 px2 py2
    set ty [expr {$y + ($py1 + $py2) / 2.0}]
    via via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}] 0.06
    return $ty
}

# 3.3 V latch set by a 1.8 V pair, then the OUTPUTS columns, after the
# 1.8 V columns of the row; the long devices hold it in power-down
proc shift_latch {tag in in_b set hold outputs} {
    set start [logic_family g5v0d10v5]
    logic_columns [list \
        [list xm${tag}1 2 0.5 1 [list vss $set] $in]       [list xm${tag}3 1 1 1 [list vdd33 $set] $hold] \
        [list xm${tag}2 2 0.5 1 [list vss $hold] $in_b]    [list xm${tag}4 1 1 1 [list vdd33 $hold] $set] \
        [list xm${tag}6 0.42 16 1 [list vss $hold] vdd33]  [list xm${tag}5 0.42 16 1 [list vdd33 $set] vss] \
        {*}$outputs]
    logic_feed vss [expr {$start - 1.0}]
    logic_feed vdd33 [expr {$start - 1.7}]
}

# ===========================================================================
# bias_trim: gated trim bit and its 3.3 V shifter
# ===========================================================================

proc draw_bias_trim {} {
    global edge_left
    logic_begin bias_trim {en trim stack bit bit_b hold set vdd33 vss ta tb}

    logic_family 01v8
    logic_columns {
        {xmn2 0.84 0.5 1 {vss stack} en}           {xmn4 0.84 0.5 1 {vdd bit_b} en}
        {xmn1 0.84 0.5 1 {stack bit_b} trim}       {xmn3 0.84 0.5 1 {vdd bit_b} trim}
        {xmn5 0.42 0.5 1 {vss bit} bit_b}          {xmn6 0.84 0.5 1 {vdd bit} bit_b}
    }

    shift_latch t bit bit_b set hold {
        {xmt7 1 0.5 1 {vss ta} set}                {xmt8 2 0.5 1 {vdd33 ta} set}
        {xmt9 1 0.5 1 {vss tb} hold}               {xmt10 2 0.5 1 {vdd33 tb} hold}
    }
    logic_edge en left
    logic_edge trim left
    logic_edge ta left
    logic_edge tb right
    return [logic_finish $edge_left]
}

# ===========================================================================
# bias_enable: EN inverter and enable shifter
# ===========================================================================

proc draw_bias_enable {} {
    global edge_left
    logic_begin bias_enable {en en_b hold_e set_e vdd33 vss en_level}

    logic_family 01v8
    logic_columns {
        {xmn1 0.42 0.5 1 {vss en_b} en}            {xmn2 0.84 0.5 1 {vdd en_b} en}
    }

    shift_latch e en en_b set_e hold_e {
        {xme7 1 0.5 1 {vss en_level} set_e}        {xme8 2 0.5 1 {vdd33 en_level} set_e}
    }
    logic_edge en left
    logic_edge en_level right
    return [logic_finish $edge_left]
}

# ===========================================================================
# bias_gate: carrier gate, clamp enable, offset ties and CEN
# ===========================================================================
# CEN stands right of the devices, over the tracks that run out to the
# right edge. Its top plate reaches en33_b through a metal 3 drop beside it.

proc draw_bias_gate {jumper_x} {
    global edge_left cen_side
    logic_begin bias_gate {en_level series1 series2 en33_b alive_a alive_b en33 clamp ofb ofa}
    logic_columns {
        {xma4 0.42 2 1 {series1 en33_b} en_level}  {xma1 1 0.5 1 {vdd33 en33_b} en_level}
        {xma5 2 0.5 1 {series2 series1} alive_a}   {xma2 1 0.5 1 {vdd33 en33_b} alive_a}
        {xma6 2 0.5 1 {vss series2} alive_b}       {xma3 1 0.5 1 {vdd33 en33_b} alive_b}
        {xma7 2 0.5 1 {vss en33} en33_b}           {xma8 4 0.5 1 {vdd33 en33} en33_b}
        {xmc1 1 0.5 1 {vss clamp} en33}            {xmc2 1 0.5 1 {vdd33 clamp} en33}
        {xmk1 0.42 0.5 1 {vss ofa} ofb}            {xmk2 0.42 0.5 1 {ofb vdd33} ofa}
    }
    set mim [make cap_mim_m3_1 w $cen_side l $cen_side]
    lassign [extent $mim metal3] bx1 by1 bx2 by2
    set drop_x [expr {[dict get $::logic x] + 1.0}]
    set mim_x  [expr {$drop_x + 1.6 + ($bx2 - $bx1) / 2.0}]
    logic_reach en33_b $drop_x
    logic_reach en_level $jumper_x
    foreach net {alive_a en33 clamp ofa} { logic_edge $net left }
    foreach net {alive_b en33 clamp ofb} { logic_edge $net right }
    set frame [logic_finish $edge_left]
    dict with frame {}
    dict set frame en_level_y [expr {[logic_track en_level] + 0.2}]

    # CEN centred on the channel, bottom plate down to the vss rail. The
    # drop keeps 1.34 um from the top plate (capm.11).
    lassign [extent $mim mimcap] cx1 cy1 cx2 cy2
    set offset_x [expr {($cx1 + $cx2) / 2.0}]
    set offset_y [expr {($cy1 + $cy2) / 2.0}]
    set track_y [expr {[logic_track en33_b] + 0.2}]
    set mim_y [expr {max($track_y, $vss_hi + $cen_side / 2.0 + 1.0)}]
    place xcen $mim [expr {$mim_x - $offset_x}] [expr {$mim_y - $offset_y}]
    set plate_x1 [expr {$mim_x - $offset_x + $bx1}]
    set plate_y1 [expr {$mim_y - $offset_y + $by1}]
    set plate_x2 [expr {$mim_x - $offset_x + $bx2}]
    if {$plate_x1 < $drop_x + 1.5} { error "CEN plate too close to its drop" }
    rect metal3 [expr {$mim_x - 0.4}] $vss_lo [expr {$mim_x + 0.4}] [expr {$plate_y1 + 0.5}]
    rect metal1 $right $vss_lo [expr {$plate_x2 + 0.5}] $vss_hi
    stack 1 3 [expr {$mim_x - 0.3}] [expr {$vss_lo + 0.2}] [expr {$mim_x + 0.3}] [expr {$vss_hi - 0.2}]

    # Top plate over to the drop, then down onto the en33_b track
    rect metal4 [expr {$drop_x - 0.3}] [expr {$mim_y - 0.4}] $mim_x [expr {$mim_y + 0.4}]
    rect metal3 [expr {$drop_x - 0.3}] [expr {$track_y - 0.3}] [expr {$drop_x + 0.3}] [expr {$mim_y + 0.3}]
    via via3 [expr {$drop_x - 0.16}] [expr {$mim_y - 0.16}] [expr {$drop_x + 0.16}] [expr {$mim_y + 0.16}] 0.04
    via via2 [expr {$drop_x - 0.14}] [expr {$track_y - 0.14}] [expr {$drop_x + 0.14}] [expr {$track_y + 0.14}] 0.06
    dict set frame right [expr {max($right, $plate_x2 + 0.5)}]
    return $frame
}

# ===========================================================================
# bias_en: rows, input lines, jumper, supply straps and ports
# ===========================================================================

proc draw_bias_en {trim enable} {
    global edge_left row_gap strap_w input_lines

    # Rows from the bottom, each on the one below
    set rows {}
    set y 0.0
    set previous ""
    foreach {name cell frame} [list xtrim0 bias_trim $trim xtrim1 bias_trim $trim \
            xtrim2 bias_trim $trim xtrim3 bias_trim $trim xenable bias_enable $enable] {
        if {$previous ne ""} {
            set y [expr {$y + [dict get $previous vdd_hi] + $row_gap - [dict get $frame vss_lo]}]
        }
        lappend rows [list $name $cell $frame $y]
        set previous $frame
    }
    set jumper_x [expr {[dict get $enable right] - 0.3}]
    set gate [draw_bias_gate $jumper_x]
    set y [expr {$y + [dict get $previous vdd_hi] + $row_gap - [dict get $gate vss_lo]}]
    lappend rows [list xgate bias_gate $gate $y]

    # Tracks run 0.3 um past each row's edge, so the block edges do too
    open_cell bias_en
    set right -1e9
    foreach row $rows {
        lassign $row name cell frame y
        place $name $cell 0 $y
        set right [expr {max($right, [dict get $frame right] + 0.3)}]
    }
    set left [expr {$edge_left - 0.3}]
    set bottom [dict get $trim vss_lo]
    set top [expr {$y + [dict get $gate vdd_hi]}]

    # Input lines: each rises from the bottom edge to its own track
    set targets {trim0 xtrim0 trim1 xtrim1 trim2 xtrim2 trim3 xtrim3 en xenable}
    foreach row $rows {
        lassign $row name cell frame y
        set rows_by_name($name) [list $frame $y]
    }
    foreach {net name} $targets {
        lassign $rows_by_name($name) frame y
        set x [line_x $net]
        set ty [track_via $frame $y [expr {$net eq "en" ? "en" : "trim"}] $x]
        rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$ty + 0.2}]
        port_at $net metal3 [list [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.6}]]
    }

    # Every trim row also takes en from the en line
    foreach name {xtrim0 xtrim1 xtrim2 xtrim3} {
        lassign $rows_by_name($name) frame y
        track_via $frame $y en [line_x en]
    }

    # en_level jumper from the enable row up to the gate row
    lassign $rows_by_name(xenable) frame y_low
    set low_y [track_via $frame $y_low en_level $jumper_x]
    lassign $rows_by_name(xgate) frame y_high
    set high_y [expr {$y_high + [dict get $frame en_level_y]}]
    rect metal3 [expr {$jumper_x - 0.2}] [expr {$low_y - 0.2}] [expr {$jumper_x + 0.2}] [expr {$high_y + 0.2}]
    via via2 [expr {$jumper_x - 0.14}] [expr {$high_y - 0.14}] [expr {$jumper_x + 0.14}] [expr {$high_y + 0.14}] 0.06

    # Edge ports: branch A on the left, branch B on the right
    set index 0
    foreach row $rows {
        lassign $row name cell frame y
        set suffix [expr {$cell eq "bias_trim" ? $index : ""}]
        dict for {net box} [dict get $frame ports] {
            lassign $box px1 py1 px2 py2
            set py1 [expr {$y + $py1}]
            set py2 [expr {$y + $py2}]
            switch -- $net {
                ta - ofa - alive_a { set sides left }
                tb - ofb - alive_b { set sides right }
                en33 - clamp       { set sides {left right} }
                default            { set sides {} }
            }
            foreach side $sides {
                set label [expr {$net in {ta tb} ? "$net$suffix" : $net}]
                if {$side eq "left"} {
                    port_at $label metal2 [list $left $py1 [expr {$left + 0.6}] $py2]
                } else {
                    rect metal2 $px1 $py1 $right $py2
                    port_at $label metal2 [list [expr {$right - 0.6}] $py1 $right $py2]
                }
            }
        }
        if {$cell eq "bias_trim"} { incr index }
    }

    # Supply straps on metal 4, each tapped on every rail of its net
    set straps {}
    set low_x 0.6
    set split_max -1e9
    foreach row $rows {
        lassign $row name cell frame y
        if {[dict get $frame split] ne ""} {
            set split_max [expr {max($split_max, [dict get $frame split])}]
        }
    }
    dict set straps vdd   $low_x
    dict set straps vdd33 [expr {$split_max + 2.0}]
    dict set straps vss   [expr {$split_max + 2.0 + $strap_w + 2.0}]
    dict for {net x} $straps {
        set x2 [expr {$x + $strap_w}]
        rect metal4 $x $bottom $x2 $top
        foreach row $rows {
            lassign $row name cell frame y
            set split [dict get $frame split]
            if {$net eq "vss"} {
                set lo [dict get $frame vss_lo]
            } else {
                set high_rail [expr {$split eq "" || $x > $split}]
                if {($net eq "vdd33") != $high_rail} continue
                set lo [dict get $frame vdd_lo]
            }
            set lo [expr {$y + $lo}]
            stack 1 4 [expr {$x + 0.1}] [expr {$lo + 0.2}] [expr {$x2 - 0.1}] [expr {$lo + 0.8}]
        }
        port_at $net metal4 [list $x [expr {$top - 1.0}] $x2 $top]
    }
    return [dict create left $left right $right bottom $bottom top $top]
}

# ===========================================================================
# Build
# ===========================================================================

file delete $out_dir/bias_en.gds
if {[catch {
    set trim   [draw_bias_trim]
    set enable [draw_bias_enable]
    set frame  [draw_bias_en $trim $enable]
    puts "bias_en: [dict get $frame left] [dict get $frame bottom] [dict get $frame right] [dict get $frame top]"
    file mkdir $out_dir
    load bias_en
    gds write $out_dir/bias_en.gds
} message]} {
    puts stderr "bias_en.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
