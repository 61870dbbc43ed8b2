# ============================================================================
# comparator.tcl   Magic layout of the double-tail comparator
# ============================================================================
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc comparator.tcl

set cell_name comparator
set out_dir   [pwd]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set device_gap    0.8     ;# diffusion to diffusion within a row
set riser_pitch   0.5     ;# metal4 columns
set gate_via_rise 0.25    ;# gate pad centre to its via1
set subchannel_gap 0.8    ;# gate tracks to contact tracks in one channel
set row_clearance 0.6     ;# last track to a row, either side
set well_margin   0.3
set ring_margin   1.0
set tie_offset    1.0     ;# tie stubs beyond the outermost diffusion

# ----------------------------------------------------------------------------
# Devices: name, type, w, l, left contact, gate, right contact
# ----------------------------------------------------------------------------
# The generator labels the left contact D. A device on the right of the axis
# gets its contacts swapped, which mirrors it.
set devices {
    XMPCK  pmos 2    0.13 clk_b      clk        vdd
    XMNCK  nmos 1.5  0.13 clk_b      clk        vss
    XMPSP  pmos 0.45 0.13 speed_b    speed      vdd
    XMNSP  nmos 0.3  0.13 speed_b    speed      vss
    XMPCD  pmos 2    0.13 clk_d      clk_b      vdd
    XMNCD  nmos 0.5  0.13 clk_d      clk_b      vss
    XMPT0  pmos 0.5  0.5  pre_tail   clk_b      vdd
    XMPS1  pmos 4    0.13 pre_wide   speed_b    vdd
    XMPT1  pmos 3    0.5  pre_tail   clk_b      pre_wide
    XMPIP1 pmos 2    0.5  di_p       inp        pre_tail
    XMPIP2 pmos 2    0.5  di_p       inp        pre_tail
    XMPIP3 pmos 2    0.5  di_p       inp        pre_tail
    XMPIP4 pmos 2    0.5  di_p       inp        pre_tail
    XMPIN1 pmos 2    0.5  di_n       inn        pre_tail
    XMPIN2 pmos 2    0.5  di_n       inn        pre_tail
    XMPIN3 pmos 2    0.5  di_n       inn        pre_tail
    XMPIN4 pmos 2    0.5  di_n       inn        pre_tail
    XMNRP  nmos 0.5  0.13 di_p       clk_b      vss
    XMNRN  nmos 0.5  0.13 di_n       clk_b      vss
    XMPRP  pmos 5    0.13 lat_p      di_p       vdd
    XMPRN  pmos 5    0.13 lat_n      di_n       vdd
    XMPLP  pmos 1    0.5  lat_p      lat_n      vdd
    XMPLN  pmos 1    0.5  lat_n      lat_p      vdd
    XMNLP  nmos 2    0.5  lat_p      lat_n      latch_tail
    XMNLN  nmos 2    0.5  lat_n      lat_p      latch_tail
    XMNT0  nmos 0.5  0.5  latch_tail clk_d      vss
    XMNT1  nmos 3    0.5  latch_tail clk_d      latch_wide
    XMNS1  nmos 2    0.13 latch_wide speed      vss
    XMPBP1 pmos 1    0.13 lat_pb     lat_p      vdd
    XMNBP1 nmos 0.3  0.13 lat_pb     lat_p      vss
    XMPBN1 pmos 1    0.13 lat_nb     lat_n      vdd
    XMNBN1 nmos 0.3  0.13 lat_nb     lat_n      vss
    XMPBP2 pmos 0.6  0.13 outp       lat_pb     vdd
    XMNBP2 nmos 1    0.13 outp       lat_pb     vss
    XMPBN2 pmos 0.6  0.13 outn       lat_nb     vdd
    XMNBN2 nmos 1    0.13 outn       lat_nb     vss
}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Each row is a device on the axis ("" for none) and the pairs placed
# outward from it, left and right. The tails sit on the axis, and the input
# pair is a common-centroid quad (inp fingers A, inn fingers B):
#   row 4   B A A B
#   row 3   A B B A
# The clock and mode inverters have one side only, so they take the outer
# rows, away from the differential nets.
set rows {
    {XMNCK {{XMNCD XMNSP}}}
    {XMNT1 {{XMNT0 XMNS1} {XMNRP XMNRN} {XMNLP XMNLN} {XMNBP1 XMNBN1}
            {XMNBP2 XMNBN2}}}
    {XMPT1 {{XMPT0 XMPS1} {XMPRP XMPRN} {XMPLP XMPLN} {XMPBP1 XMPBN1}
            {XMPBP2 XMPBN2}}}
    {""    {{XMPIN1 XMPIN2} {XMPIP1 XMPIP2}}}
    {""    {{XMPIP3 XMPIP4} {XMPIN3 XMPIN4}}}
    {XMPCK {{XMPCD XMPSP}}}
}
set first_pmos_row 2
set ports {clk inp inn speed outp outn vdd vss}

# ----------------------------------------------------------------------------
# Shared procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
load $cell_name
box 0 0 0 0

array set device {}
foreach {name type w l left gate right} $devices {
    set device($name) [dict merge [device_cell $type $w $l] \
        [dict create type $type left_net $left gate_net $gate right_net $right]]
}

# ----------------------------------------------------------------------------
# Horizontal placement
# ----------------------------------------------------------------------------
proc half_width {name} {
    global device
    if {$name eq ""} { return 0.0 }
    return [dict get $device($name) half_width]
}

set row_index 0
foreach row $rows {
    lassign $row centre pairs
    set edge [expr {$centre eq "" ? -$device_gap / 2.0 : [half_width $centre]}]
    if {$centre ne ""} {
        dict set device($centre) x 0.0
        dict set device($centre) row $row_index
        dict set device($centre) mirror 0
    }
    foreach pair $pairs {
        lassign $pair left right
        set slot [expr {max([half_width $left], [half_width $right])}]
        set offset [expr {$edge + $device_gap + $slot}]
        if {$left ne ""} {
            dict set device($left) x [expr {-$offset}]
            dict set device($left) row $row_index
            dict set device($left) mirror 0
        }
        if {$right ne ""} {
            dict set device($right) x $offset
            dict set device($right) row $row_index
            dict set device($right) mirror 1
        }
        set edge [expr {$offset + $slot}]
    }
    incr row_index
}
set row_count $row_index

set x_min 0.0
set x_max 0.0
foreach name [array names device] {
    set x [dict get $device($name) x]
    set half [dict get $device($name) half_width]
    set x_min [expr {min($x_min, $x - $half)}]
    set x_max [expr {max($x_max, $x + $half)}]
}
set tie_right [expr {max(-$x_min, $x_max) + $tie_offset}]
set tie_left  [expr {-$tie_right}]

# ----------------------------------------------------------------------------
# Terminals by channel
# ----------------------------------------------------------------------------
# Channel k lies below row k. Gates rise into the channel above their row and
# contacts drop into the channel below, so each channel has a gate part
# (lower tracks) and a contact part (upper tracks), and no two metal2 columns
# of one channel overlap in height.
proc add_terminal {channel part net x kind name} {
    global terminals
    lappend terminals($channel,$part) [list $net $x $kind $name]
}

array set terminals {}
for {set k 0} {$k <= $row_count} {incr k} {
    set terminals($k,gate) {}
    set terminals($k,contact) {}
}
foreach name [lsort [array names device]] {
    set info $device($name)
    set row [dict get $info row]
    set x [dict get $info x]
    set left_net [dict get $info left_net]
    set right_net [dict get $info right_net]
    if {[dict get $info mirror]} {
        lassign [list $right_net $left_net] left_net right_net
    }
    add_terminal $row contact $left_net \
        [expr {$x + [dict get $info left_x]}] contact $name
    add_terminal $row contact $right_net \
        [expr {$x + [dict get $info right_x]}] contact $name
    add_terminal [expr {$row + 1}] gate [dict get $info gate_net] $x gate $name
}

# substrate ring into the bottom channel, well ties into the first PMOS
# channel and the top one
foreach x [list $tie_left $tie_right] {
    add_terminal 0 gate vss $x ring ring
    add_terminal $first_pmos_row gate vdd $x well well_bottom
    add_terminal $row_count gate vdd $x well well_top
}

# ----------------------------------------------------------------------------
# Mirror symmetry
# ----------------------------------------------------------------------------
# The routing is mirrored about the axis, so that each side of the comparator
# sees the same wiring capacitance. A pair net maps onto its partner, and
# every other net onto itself.
array set partner {
    di_p  di_n   di_n  di_p   lat_p  lat_n  lat_n  lat_p
    lat_pb lat_nb lat_nb lat_pb outp outn  outn  outp
    inp   inn    inn   inp
}
proc partner {net} {
    global partner
    if {[info exists partner($net)]} { return $partner($net) }
    return $net
}
# the _p (or inp) net of a pair takes the left side
proc is_left_of_pair {net} {
    return [expr {[partner $net] ne $net && [string compare $net [partner $net]] > 0}]
}

# ----------------------------------------------------------------------------
# Metal4 risers
# ----------------------------------------------------------------------------
# A net that reaches more than one part of a channel gets metal4 columns on
# the riser grid, near the median of its terminals: one on the left for a
# pair net (its partner takes the mirror place), and a mirrored two for any
# other net.
array set net_parts {}
array set net_xs {}
foreach key [array names terminals] {
    foreach terminal $terminals($key) {
        lassign $terminal net x
        lappend net_xs($net) $x
        if {![info exists net_parts($net)] || [lsearch $net_parts($net) $key] < 0} {
            lappend net_parts($net) $key
        }
    }
}

array set riser {}
set taken {}
foreach net [lsort [array names net_parts]] {
    if {[llength $net_parts($net)] < 2 || [info exists riser($net)]} { continue }
    set pair_net [expr {[partner $net] ne $net}]
    if {$pair_net && ![is_left_of_pair $net]} { continue }
    set xs {}
    foreach x $net_xs($net) {
        if {!$pair_net || $x < 0} { lappend xs [expr {abs($x)}] }
    }
    set xs [lsort -real $xs]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    set base [expr {max(1, round($median / $riser_pitch))}]
    for {set step 0} {1} {incr step} {
        set candidate ""
        foreach trial [list [expr {$base + $step}] [expr {$base - $step}]] {
            if {$trial >= 1 && [lsearch $taken $trial] < 0} {
                set candidate $trial
                break
            }
        }
        if {$candidate ne ""} { break }
    }
    lappend taken $candidate
    set x [expr {$candidate * $riser_pitch}]
    if {$pair_net} {
        set riser($net) [list [expr {-$x}]]
        set riser([partner $net]) [list $x]
    } else {
        set riser($net) [list [expr {-$x}] $x]
    }
}

# ----------------------------------------------------------------------------
# Track assignment
# ----------------------------------------------------------------------------
# Every track is symmetric. A pair whose left net stays left of the axis
# shares one track with its partner, and any other net gets a span symmetric
# about the axis. Tracks are packed by left-edge on the left half.
array set track_of {}
array set track_count {}
array set span {}
array set shields {}
foreach key [array names terminals] {
    lassign [split $key ,] channel part
    array unset low
    array unset high
    set nets {}
    foreach terminal $terminals($key) {
        lassign $terminal net x
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
            lappend nets $net
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    foreach net $nets {
        if {[info exists riser($net)]} {
            foreach x $riser($net) {
                set low($net) [expr {min($low($net), $x)}]
                set high($net) [expr {max($high($net), $x)}]
            }
        }
        set low($net) [expr {$low($net) - $via_cap}]
        set high($net) [expr {$high($net) + $via_cap}]
    }

    # items: footprint start, footprint end, nets on the track
    set items {}
    set blocks {}
    foreach net [lsort $nets] {
        set other [partner $net]
        if {$other ne $net && ![is_left_of_pair $net]} { continue }
        set start $low($net)
        set end $high($net)
        if {$other ne $net && [info exists low($other)]} {
            set start [expr {min($start, -$high($other))}]
            set end [expr {max($end, -$low($other))}]
        }
        set end [expr {max($end, $start + $track_min)}]
        if {$other ne $net && $end + $track_space / 2.0 <= 0} {
            set span($key,$net) [list $start $end]
            set span($key,$other) [list [expr {-$end}] [expr {-$start}]]
            lappend items [list $start $end [list $net $other]]
        } else {
            set reach [expr {max(abs($start), abs($end), $track_min / 2.0)}]
            if {$other eq $net} {
                set span($key,$net) [list [expr {-$reach}] $reach]
                lappend items [list [expr {-$reach}] 0 [list $net]]
            } else {
                # alternate the order of a split pair from channel to channel
                set order [expr {$channel % 2 ? [list $other $net] : [list $net $other]}]
                foreach member $order {
                    set span($key,$member) [list [expr {-$reach}] $reach]
                }
                lappend blocks [list $reach $order]
            }
        }
    }

    set track_ends {}
    foreach item [lsort -real -index 0 $items] {
        lassign $item start end members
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
        foreach member $members {
            set track_of($key,$member) $chosen
        }
    }
    # A pair that crosses the axis is split over two tracks with a shield
    # track of vdd on each side of both, so that its nets have the same
    # neighbours and do not couple to each other. Coupling between di_p and
    # di_n adds to their differential capacitance only, which lowers the
    # preamp gain that the latch sees.
    set shields($key) {}
    set next [llength $track_ends]
    foreach block $blocks {
        lassign $block reach order
        foreach x $riser(vdd) {
            set reach [expr {max($reach, abs($x) + $via_cap)}]
        }
        foreach index {0 2 4} {
            lappend shields($key) [list [expr {$next + $index}] $reach]
        }
        set track_of($key,[lindex $order 0]) [expr {$next + 1}]
        set track_of($key,[lindex $order 1]) [expr {$next + 3}]
        incr next 5
    }
    set track_count($key) $next
}

# ----------------------------------------------------------------------------
# Vertical placement
# ----------------------------------------------------------------------------
# Rows are aligned on the bottom of their diffusion. A row's top is the cap of
# its highest gate via.
proc row_extent {row} {
    global device gate_via_rise via_cap
    set top -1e9
    foreach name [array names device] {
        set info $device($name)
        if {[dict get $info row] != $row} { continue }
        set diff_bottom [expr {[dict get $info contact_y] - [dict get $info height] / 2.0}]
        set gate_top [expr {[dict get $info gate_y] + $gate_via_rise + $via_cap - $diff_bottom}]
        set top [expr {max($top, $gate_top)}]
    }
    return $top
}

set ring_y 0.0
set y [expr {$ring_y + $ring_margin}]
array set track_base {}
array set row_base {}
for {set k 0} {$k <= $row_count} {incr k} {
    set track_base($k,gate) $y
    set y [expr {$y + $track_count($k,gate) * $track_pitch}]
    if {$k == $first_pmos_row} {
        set well_bottom_tie [expr {$y - $track_pitch + $subchannel_gap}]
        set y [expr {$well_bottom_tie + $subchannel_gap}]
    } elseif {$k == $row_count} {
        set well_top_tie [expr {$y - $track_pitch + $subchannel_gap}]
        set y [expr {$well_top_tie + $tie_height / 2.0}]
        break
    } elseif {$track_count($k,gate) > 0} {
        set y [expr {$y - $track_pitch + $subchannel_gap}]
    }
    set track_base($k,contact) $y
    set y [expr {$y + ($track_count($k,contact) - 1) * $track_pitch + $row_clearance}]
    set row_base($k) $y
    set y [expr {$y + [row_extent $k] + $row_clearance}]
}
set ring_top [expr {$y + $well_margin + $ring_margin}]

proc track_y {channel part net} {
    global track_base track_of track_pitch
    return [expr {$track_base($channel,$part) + $track_of($channel,$part,$net) * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Device instances
# ----------------------------------------------------------------------------
foreach name [lsort [array names device]] {
    set info $device($name)
    set row [dict get $info row]
    set origin_y [expr {$row_base($row) - [dict get $info contact_y] \
        + [dict get $info height] / 2.0}]
    dict set device($name) origin_y $origin_y
    set x [dict get $info x]
    place_device $info $name $x $origin_y
}

# ----------------------------------------------------------------------------
# Stubs, tracks and risers
# ----------------------------------------------------------------------------
foreach key [array names terminals] {
    lassign [split $key ,] channel part
    foreach terminal $terminals($key) {
        lassign $terminal net x kind name
        set track [track_y $channel $part $net]
        switch $kind {
            contact {
                set info $device($name)
                set from [expr {[dict get $info origin_y] + [dict get $info contact_y]}]
                # the generator's contact metal of a narrow device is under
                # the metal1 minimum area, so it is lengthened downward
                draw metal1 [expr {$x - 0.13}] \
                    [expr {$from - [dict get $info height] / 2.0 - 0.2}] \
                    [expr {$x + 0.13}] $from
            }
            gate {
                set info $device($name)
                set pad [expr {[dict get $info origin_y] + [dict get $info gate_y]}]
                set from [expr {$pad + $gate_via_rise}]
                draw metal1 [expr {$x - 0.15}] [expr {$pad - 0.08}] \
                    [expr {$x + 0.15}] [expr {$from + $via_cap}]
                draw_via via1 $x $from
            }
            ring {
                set from [expr {$ring_y}]
                draw_via via1 $x $from
            }
            well {
                set from [expr {$name eq "well_top" ? $well_top_tie : $well_bottom_tie}]
                draw_via via1 $x $from
            }
        }
        draw_column metal2 $x $from $track
        draw_via via2 $x $track
    }
    foreach net_key [array names track_of $key,*] {
        set net [lindex [split $net_key ,] 2]
        lassign $span($key,$net) start end
        set track [track_y $channel $part $net]
        draw metal3 $start [expr {$track - $half_via}] $end [expr {$track + $half_via}]
    }
}

set shield_tracks {}
foreach key [array names shields] {
    lassign [split $key ,] channel part
    foreach shield $shields($key) {
        lassign $shield index reach
        set track [expr {$track_base($channel,$part) + $index * $track_pitch}]
        draw metal3 [expr {-$reach}] [expr {$track - $half_via}] $reach [expr {$track + $half_via}]
        lappend shield_tracks $track
    }
}

foreach net [array names riser] {
    foreach x $riser($net) {
        set tracks {}
        foreach key $net_parts($net) {
            lassign [split $key ,] channel part
            lappend tracks [track_y $channel $part $net]
        }
        if {$net eq "vdd"} {
            set tracks [concat $tracks $shield_tracks]
        }
        foreach track $tracks {
            draw_via via3 $x $track
        }
        # The two nets of a split pair sit on different tracks, so each
        # riser of a pair spans the tracks of both, which keeps their
        # lengths and neighbours equal.
        set other [partner $net]
        if {$other ne $net} {
            foreach key $net_parts($other) {
                lassign [split $key ,] channel part
                lappend tracks [track_y $channel $part $other]
            }
        }
        set tracks [lsort -real $tracks]
        draw_column metal4 $x [lindex $tracks 0] [lindex $tracks end]
    }
}

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------
set well_left  [expr {$tie_left - $well_margin - $tie_height}]
set well_right [expr {$tie_right + $well_margin + $tie_height}]
draw nwell $well_left [expr {$well_bottom_tie - $tie_height / 2.0 - $well_margin}] \
    $well_right [expr {$well_top_tie + $tie_height / 2.0 + $well_margin}]
foreach tie_y [list $well_bottom_tie $well_top_tie] {
    draw_tie nsd nsc [expr {$tie_left - $tie_height}] [expr {$tie_right + $tie_height}] $tie_y
}

# substrate ring
set ring_left  [expr {$well_left - $ring_margin}]
set ring_right [expr {$well_right + $ring_margin}]
set half_tie [expr {$tie_height / 2.0}]
draw_tie psd psc [expr {$ring_left - $half_tie}] [expr {$ring_right + $half_tie}] $ring_y
draw_tie psd psc [expr {$ring_left - $half_tie}] [expr {$ring_right + $half_tie}] $ring_top
draw_tie_column psd psc $ring_left [expr {$ring_y - $half_tie}] [expr {$ring_top + $half_tie}]
draw_tie_column psd psc $ring_right [expr {$ring_y - $half_tie}] [expr {$ring_top + $half_tie}]

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
# Each port is labelled on its widest track.
set index 1
foreach port $ports {
    set best ""
    set best_length 0
    foreach net_key [array names track_of *,$port] {
        lassign [split $net_key ,] channel part
        lassign $span($channel,$part,$port) start end
        if {$end - $start > $best_length} {
            set best_length [expr {$end - $start}]
            set best [list $channel $part $start $end]
        }
    }
    lassign $best channel part start end
    set track [track_y $channel $part $port]
    box [snap $start]um [snap [expr {$track - $half_via}]]um \
        [snap $end]um [snap [expr {$track + $half_via}]]um
    label $port c metal3
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
cellname delete "(UNNAMED)"
writeall force
gds write $out_dir/$cell_name.gds
quit -noprompt
