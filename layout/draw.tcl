# ============================================================================
# draw.tcl   shared Magic procedures for devices, ties and channels
# ============================================================================
# Sourced by each block's script after it sets cell_name and out_dir.

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set grid          0.005
set contact_reach 0.15    ;# contact centre to diffusion edge
set track_pitch   0.5     ;# metal3 tracks
set track_space   0.3     ;# end to end on one track
set track_min     0.8     ;# keeps metal3 above its minimum area
set half_via      0.1
set via_cap       0.15    ;# via centre to wire end
set tie_height    0.3
set tie_metal     0.26
set tie_contact   0.16

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------
proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc draw_via {layer x y} {
    global half_via
    draw $layer [expr {$x - $half_via}] [expr {$y - $half_via}] \
        [expr {$x + $half_via}] [expr {$y + $half_via}]
}

# vertical wire of one metal between two heights, capped past both ends
proc draw_column {layer x y1 y2} {
    global half_via via_cap
    set low  [expr {min($y1, $y2) - $via_cap}]
    set high [expr {max($y1, $y2) + $via_cap}]
    draw $layer [expr {$x - $half_via}] $low [expr {$x + $half_via}] $high
}

# horizontal wire of one metal between two places, capped past both ends
proc draw_row {layer y x1 x2} {
    global half_via via_cap
    set low  [expr {min($x1, $x2) - $via_cap}]
    set high [expr {max($x1, $x2) + $via_cap}]
    draw $layer $low [expr {$y - $half_via}] $high [expr {$y + $half_via}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# One generated cell per size. Its label positions give the contact and gate
# centres, read back from the saved cell. The caller loads its own cell
# before the first call.
array set device_cell {}
proc device_cell {type w l {nf 1}} {
    global device_cell out_dir cell_name grid contact_reach
    set key $type/$w/$l/$nf
    if {[info exists device_cell($key)]} {
        return $device_cell($key)
    }
    box 0 0 0 0
    # Gate vias are drawn by the caller, above the pad, because the
    # generator's own via sits too close to the contact vias of short devices.
    magic::gencell sg13g2::sg13_lv_$type probe w $w l $l nf $nf m 1 \
        topc 1 botc 0 viagate 0 guard 0
    set def [instance list celldef probe]
    select cell probe
    delete
    load $def
    save $out_dir/$def
    load $cell_name

    set handle [open $out_dir/$def.mag]
    set text [read $handle]
    close $handle
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)$} \
                $line -> x y name]} {
            set position($name) [list [expr {$x * $grid}] [expr {$y * $grid}]]
            lappend labels [list $name [expr {$x * $grid}] [expr {$y * $grid}]]
        }
    }
    set info [dict create def $def labels $labels \
        left_x  [lindex $position(D) 0] \
        right_x [lindex $position(S) 0] \
        contact_y [lindex $position(D) 1] \
        gate_y  [lindex $position(G) 1] \
        height  [expr {max($w / $nf, 0.3)}]]
    dict set info half_width [expr {max(-[dict get $info left_x], \
        [dict get $info right_x]) + $contact_reach}]
    set device_cell($key) $info
    return $info
}

# places a generated device with its origin at (x, y) under an instance name
proc place_device {info name x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell [dict get $info def] child 0 0
    identify $name
}

# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------
proc draw_tie {diffusion contact x1 x2 y} {
    global tie_height tie_metal tie_contact
    draw $diffusion $x1 [expr {$y - $tie_height / 2.0}] $x2 [expr {$y + $tie_height / 2.0}]
    draw metal1 [expr {$x1 + 0.02}] [expr {$y - $tie_metal / 2.0}] \
        [expr {$x2 - 0.02}] [expr {$y + $tie_metal / 2.0}]
    draw $contact [expr {$x1 + 0.07}] [expr {$y - $tie_contact / 2.0}] \
        [expr {$x2 - 0.07}] [expr {$y + $tie_contact / 2.0}]
}

proc draw_tie_column {diffusion contact x y1 y2} {
    global tie_height tie_metal tie_contact
    draw $diffusion [expr {$x - $tie_height / 2.0}] $y1 [expr {$x + $tie_height / 2.0}] $y2
    draw metal1 [expr {$x - $tie_metal / 2.0}] [expr {$y1 + 0.02}] \
        [expr {$x + $tie_metal / 2.0}] [expr {$y2 - 0.02}]
    draw $contact [expr {$x - $tie_contact / 2.0}] [expr {$y1 + 0.07}] \
        [expr {$x + $tie_contact / 2.0}] [expr {$y2 - 0.07}]
}

# ----------------------------------------------------------------------------
# Channel wiring
# ----------------------------------------------------------------------------
# terminals: {net x y} each, a metal2 column at x rising or falling from y
# (where the caller has put its via1) to the net's metal3 track. Each net
# takes one track over the span of its terminals, and the tracks are packed
# by left edge from the base upward. Columns of different nets must stand at
# least one via pitch apart. Returns a dict of each net's track height.
proc wire_channel {base terminals {spans {}}} {
    global track_pitch track_space track_min via_cap half_via
    array set low {}
    array set high {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    # extra reach of a track, for a riser or a port label
    foreach {net x} $spans {
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }

    set items {}
    foreach net [array names low] {
        set start [expr {$low($net) - $via_cap}]
        set end [expr {max($high($net) + $via_cap, $start + $track_min)}]
        lappend items [list $start $end $net]
    }
    set track_ends {}
    set tracks [dict create]
    foreach item [lsort -real -index 0 [lsort -index 2 $items]] {
        lassign $item start end net
        set chosen -1
        for {set t 0} {$t < [llength $track_ends]} {incr t} {
            if {[lindex $track_ends $t] + $track_space <= $start} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends 0
        }
        lset track_ends $chosen $end
        set y [expr {$base + $chosen * $track_pitch}]
        dict set tracks $net $y
        draw metal3 $start [expr {$y - $half_via}] $end [expr {$y + $half_via}]
    }
    foreach terminal $terminals {
        lassign $terminal net x y
        set track [dict get $tracks $net]
        draw_column metal2 $x $y $track
        draw_via via2 $x $track
    }
    return $tracks
}

# ----------------------------------------------------------------------------
# Tie ring
# ----------------------------------------------------------------------------
# four tie strips whose centre lines run along the given rectangle
proc draw_tie_ring {diffusion contact left bottom right top} {
    global tie_height
    set half_tie [expr {$tie_height / 2.0}]
    draw_tie $diffusion $contact [expr {$left - $half_tie}] [expr {$right + $half_tie}] $bottom
    draw_tie $diffusion $contact [expr {$left - $half_tie}] [expr {$right + $half_tie}] $top
    draw_tie_column $diffusion $contact $left [expr {$bottom - $half_tie}] [expr {$top + $half_tie}]
    draw_tie_column $diffusion $contact $right [expr {$bottom - $half_tie}] [expr {$top + $half_tie}]
}
