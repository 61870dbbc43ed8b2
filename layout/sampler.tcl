# ============================================================================
# sampler.tcl   Magic layout of the bootstrapped sampler of one side
# ============================================================================
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc sampler.tcl

set cell_name sampler
set out_dir   [pwd]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set device_gap     0.8    ;# diffusion to diffusion within a row
set riser_pitch    0.5    ;# metal4 columns
set gate_via_rise  0.25   ;# gate pad centre to its via1
set row_clearance  0.6    ;# last track to a row, either side
set subchannel_gap 0.8    ;# gate tracks to the well ties, ties to contact tracks
set tie_margin     1.0    ;# substrate tie to the first track
set well_margin    0.5    ;# n-well beyond diffusion and ties
set well_space     2.0    ;# vdd well to cap_top well (NW.b1 asks 1.8)
set cap_gap        2.0    ;# rows, capacitors and their stacks apart
set cap_surround   0.6    ;# the generator's Metal5 beyond the MIM
set top_metal      1.64   ;# TopMetal1 width (TM1.a)
set top_via        0.62   ;# TopVia1 region: one 0.42 cut in 0.1 of Metal5
set cap_boot       16.0   ;# bootstrap capacitor side
set cap_delay      4.0    ;# delay capacitor side
set iso_enclosure  1.3    ;# nBuLay beyond p-well diffusion (nmosi.b asks 1.24)
set iso_ring       0.7    ;# NWell ring inside nBuLay (nmosi.d asks 0.62)
set iso_gap        2.6    ;# p-well diffusion to the next NMOS (nmosi.b and NBL.e)
set iso_base       1.0    ;# substrate tie to nBuLay (NBL.f asks 0.5)
set iso_clearance  2.4    ;# nBuLay to a PMOS well (NBL.d asks 2.2)

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Bit gates b0 to b10 as finger width and finger count (netlist/sampler.sp).
# Each finger is a device of its own, the NMOS on boot, the PMOS on smp_b.
# The NMOS stand in the isolated p-well on cap_bot.
set bit_gates {
    0 0.15 1   1 0.15 1   2 0.15 1   3 0.15 1   4 0.15 1   5 0.3 1
    6 0.6 1    7 1.2 1    8 2.4 1    9 2.4 2    10 2.4 4
}
# The bootstrap circuit: name, type, w, left contact, gate, right contact,
# well. XMNCB's two fingers are two devices. Subcircuit devices are named
# after their instance (XNCB_XMNA is XNCB's XMNA). The NMOS on boot follow
# the bit gates in the isolated p-well.
set bootstrap {
    XMNIN     nmos 1    vin       boot      cap_bot   cap_bot
    XMNFL     nmos 0.3  cap_bot   boot      pass_gate cap_bot
    XMNBC     nmos 1    boot      vdd       cas       cap_bot
    XMNCB_1   nmos 2    cap_bot   cb_gate   vss       -
    XMNCB_2   nmos 2    vss       cb_gate   cap_bot   -
    XMNST     nmos 0.5  pass_gate smp       cap_bot   -
    XMNBD     nmos 1    cas       cas_gate  vss       -
    XNCS_XMNA nmos 0.3  vss       smp       cas_gate  -
    XNCS_XMNB nmos 0.3  cas_gate  smp_late  vss       -
    XIPU_XMN  nmos 0.3  vss       cas_gate  pu_gate   -
    XNCB_XMNB nmos 0.15 vss       smp       ncb_mid   -
    XNCB_XMNA nmos 0.15 ncb_mid   smp_late  cb_gate   -
    XDL1_XMN  nmos 0.15 late_n1   smp       vss       -
    XDL2_XMN  nmos 0.15 vss       late_n1   smp_late  -
    XDL1_XMP  pmos 0.3  late_n1   smp       vdd       vdd
    XDL2_XMP  pmos 0.3  vdd       late_n1   smp_late  vdd
    XNCB_XMPA pmos 0.15 cb_gate   smp_late  vdd       vdd
    XNCB_XMPB pmos 0.15 vdd       smp       cb_gate   vdd
    XNCS_XMPA pmos 1.2  vdd       smp       ncs_mid   vdd
    XNCS_XMPB pmos 1.2  ncs_mid   smp_late  cas_gate  vdd
    XIPU_XMP  pmos 0.6  vdd       cas_gate  pu_gate   vdd
    XMPCS     pmos 0.3  cas       cas_gate  vdd       vdd
    XMPPU     pmos 0.5  vdd       pu_gate   pass_gate vdd
    XMPPG     pmos 0.15 pass_gate boot      cap_top   cap_top
    XMPTR     pmos 2    cap_top   pass_gate boot      cap_top
    XMPCT     pmos 0.5  cap_top   boot      vdd       cap_top
}
set ports {vin b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 smp smp_b vdd vss}
# the part whose track carries each port's label
set label_part {vin A smp G smp_b T vdd C vss A}

# ----------------------------------------------------------------------------
# Shared procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
load $cell_name
box 0 0 0 0

array set device {}
set order {}
proc add_device {name type w left gate right well} {
    global device order
    set device($name) [dict merge [device_cell $type $w 0.13] [dict create \
        type $type left_net $left gate_net $gate right_net $right well $well]]
    lappend order $name
}
foreach {bit w fingers} $bit_gates {
    for {set f 1} {$f <= $fingers} {incr f} {
        add_device XG${bit}_XMN_$f nmos $w vin boot b$bit cap_bot
        add_device XG${bit}_XMP_$f pmos $w vin smp_b b$bit vdd
    }
}
foreach {name type w left gate right well} $bootstrap {
    add_device $name $type $w $left $gate $right $well
}

proc half_width {name} {
    global device
    return [dict get $device($name) half_width]
}

# ----------------------------------------------------------------------------
# Horizontal placement
# ----------------------------------------------------------------------------
# The two devices of a bit gate finger share one slot. The bootstrap devices
# follow in each row. The NMOS row leaves the isolated p-well after XMNBC,
# and the cap_top well starts a well space after the vdd well.
set cursor 0.0
foreach name $order {
    if {![string match XG*_XMN_* $name]} { continue }
    set partner [string map {XMN XMP} $name]
    set half [expr {max([half_width $name], [half_width $partner])}]
    foreach member [list $name $partner] {
        dict set device($member) x [expr {$cursor + $half}]
    }
    set cursor [expr {$cursor + 2 * $half + $device_gap}]
}
set bit_end [expr {$cursor - $device_gap}]
array set row_cursor [list nmos $cursor pmos $cursor]
set last_well(pmos) vdd
set last_well(nmos) cap_bot
foreach {name type w left gate right well} $bootstrap {
    if {$well ne $last_well($type)} {
        set space [expr {$type eq "pmos" ? 2 * $well_margin + $well_space : $iso_gap}]
        set row_cursor($type) [expr {$row_cursor($type) - $device_gap + $space}]
        set last_well($type) $well
    }
    set half [half_width $name]
    dict set device($name) x [expr {$row_cursor($type) + $half}]
    set row_cursor($type) [expr {$row_cursor($type) + 2 * $half + $device_gap}]
}
set row_end [expr {max($row_cursor(nmos), $row_cursor(pmos)) - $device_gap}]

# capacitors and their TopVia1 stacks beyond the rows
set delay_left   [expr {$row_end + $cap_gap + $top_metal}]
set delay_x      [expr {$delay_left + $cap_delay / 2.0 + $cap_surround}]
set delay_stack  [expr {$row_end + $cap_gap / 2.0 + $top_metal / 2.0}]
set boot_left    [expr {$delay_x + $cap_delay / 2.0 + $cap_surround + $cap_gap}]
set boot_x       [expr {$boot_left + $cap_boot / 2.0 + $cap_surround}]
set boot_contact [expr {$boot_left + 1.0}]

# ----------------------------------------------------------------------------
# Terminals by part
# ----------------------------------------------------------------------------
# kind: contact (left or right), gate, or the row of a tie (sub_tie,
# iso_tie, well_tie or ring_tie)
array set terminals {A {} G {} C {} T {}}
foreach name $order {
    set info $device($name)
    set x [dict get $info x]
    lassign [expr {[dict get $info type] eq "nmos" ? {A G} : {C T}}] below above
    lappend terminals($below) [list [dict get $info left_net] \
        [expr {$x + [dict get $info left_x]}] contact $name]
    lappend terminals($below) [list [dict get $info right_net] \
        [expr {$x + [dict get $info right_x]}] contact $name]
    lappend terminals($above) [list [dict get $info gate_net] $x gate $name]
}
# Ties join their net where a contact of that net drops past them: vss at
# the substrate tie, cap_bot at the p-well tie and each n-well's net at its
# own well tie. The ring of the isolated well meets vdd at XMNBC's gate.
foreach part {A C} {
    foreach terminal $terminals($part) {
        lassign $terminal net x kind name
        set well [dict get $device($name) well]
        if {$part eq "A" && $net eq "vss"} {
            lappend terminals($part) [list $net $x sub_tie $name]
        } elseif {$part eq "A" && $net eq $well} {
            lappend terminals($part) [list $net $x iso_tie $name]
        } elseif {$part eq "C" && $net eq $well} {
            lappend terminals($part) [list $net $x well_tie $name]
        }
    }
}
lappend terminals(G) [list vdd [dict get $device(XMNBC) x] ring_tie XMNBC]

# ----------------------------------------------------------------------------
# Metal4 risers
# ----------------------------------------------------------------------------
array set parts {}
array set xs {}
foreach part {A G C T} {
    foreach terminal $terminals($part) {
        lassign $terminal net x kind name
        if {![info exists parts($net)] || [lsearch $parts($net) $part] < 0} {
            lappend parts($net) $part
        }
        if {![string match XG* $name]} { lappend xs($net) $x }
    }
}
array set riser {}
set taken {}
foreach terminal $terminals(A) {
    lassign $terminal net x kind name
    if {[string match XG* $name]} {
        lappend riser($net) $x
        lappend taken $x
    }
}
proc is_free {x} {
    global taken riser_pitch
    foreach other $taken {
        if {abs($other - $x) < $riser_pitch - 0.001} { return 0 }
    }
    return 1
}
foreach net [lsort [array names parts]] {
    if {[llength $parts($net)] < 2 || [info exists riser($net)]} { continue }
    set sorted [lsort -real $xs($net)]
    set centre [expr {round([lindex $sorted [expr {[llength $sorted] / 2}]] / $riser_pitch)}]
    for {set step 0} {1} {incr step} {
        set x [expr {($centre + ($step % 2 ? -1 : 1) * (($step + 1) / 2)) * $riser_pitch}]
        if {$x > $bit_end && [is_free $x]} { break }
    }
    set riser($net) [list $x]
    lappend taken $x
}

# Each part's track reaches its nets' risers, and the capacitor nets reach
# their stacks.
array set spans {A {} G {} C {} T {}}
foreach net [array names riser] {
    foreach part $parts($net) {
        foreach x $riser($net) { lappend spans($part) $net $x }
    }
}
lappend spans(A) vss $delay_x cap_bot $boot_contact smp_late $delay_stack
lappend spans(C) cap_top $delay_x

# tracks a part needs, from a trial wiring in a scratch cell
proc track_count {part} {
    global cell_name terminals spans track_pitch
    set trial {}
    foreach terminal $terminals($part) {
        lappend trial [list [lindex $terminal 0] [lindex $terminal 1] 0]
    }
    load sampler_trial
    set tracks [wire_channel 0 $trial $spans($part)]
    load $cell_name
    cellname delete sampler_trial
    return [expr {round([tcl::mathfunc::max {*}[dict values $tracks]] / $track_pitch) + 1}]
}

# ----------------------------------------------------------------------------
# Vertical placement
# ----------------------------------------------------------------------------
# Two rows of devices, NMOS below and PMOS above, hold the bit gates in bit
# order along the vin line (b0 at the left end) and the bootstrap circuit
# after them. From the bottom up:
#   substrate tie (vss)
#   part A    tracks of the NMOS contacts, over the p-well tie (cap_bot)
#   NMOS row  the isolated p-well, then the substrate
#   part G    tracks of the NMOS gates, over the ring of the isolated well
#   well ties (vdd, and cap_top in a well of its own)
#   part C    tracks of the PMOS contacts
#   PMOS row  the vdd well, then the cap_top well
#   part T    tracks of the PMOS gates
# Contacts drop into the part below their row and gates rise into the part
# above it, on metal2, to metal3 tracks. A net in more than one part gets
# metal4 risers: vin and each bit net one at each contact of a bit gate, and
# a net of the bootstrap circuit one near the middle of its terminals.
# Rows are aligned on the bottom of their diffusion. A row's top is the cap
# of its highest gate via.
proc row_extent {type} {
    global device gate_via_rise via_cap
    set top 0.0
    foreach name [array names device] {
        set info $device($name)
        if {[dict get $info type] ne $type} { continue }
        set bottom [expr {[dict get $info contact_y] - [dict get $info height] / 2.0}]
        set top [expr {max($top, [dict get $info gate_y] + $gate_via_rise + $via_cap - $bottom)}]
    }
    return $top
}
foreach part {A G C T} { set count($part) [track_count $part] }

# The isolated well's nBuLay box holds its p-well tie at the bottom and
# reaches past the gate vias at the top, where the generator's ring tie runs
# on the box edge.
set tie_half [expr {$tie_height / 2.0}]
set iso_left  1e9
set iso_right -1e9
set iso_height 0.0
foreach name $order {
    if {[dict get $device($name) well] ne "cap_bot"} { continue }
    set x [dict get $device($name) x]
    set iso_left [expr {min($iso_left, $x - [half_width $name])}]
    set iso_right [expr {max($iso_right, $x + [half_width $name])}]
    set iso_height [expr {max($iso_height, [dict get $device($name) height])}]
}
set iso_left  [expr {$iso_left - $iso_enclosure}]
set iso_right [expr {$iso_right + $iso_enclosure}]

set sub_tie 0.0
set iso_bottom [expr {$sub_tie + $tie_half + $iso_base}]
set iso_tie   [expr {$iso_bottom + $iso_enclosure + $tie_half}]
set base(A)   [expr {$sub_tie + $tie_margin}]
set row(nmos) [expr {max($base(A) + ($count(A) - 1) * $track_pitch, \
    $iso_tie + $tie_half) + $row_clearance}]
set iso_top   [expr {max($row(nmos) + $iso_height + $iso_enclosure, \
    $row(nmos) + [row_extent nmos] + $row_clearance)}]
set base(G)   [expr {$row(nmos) + [row_extent nmos] + $row_clearance}]
set well_tie  [expr {max($base(G) + ($count(G) - 1) * $track_pitch + $subchannel_gap, \
    $iso_top + $iso_clearance + $well_margin + $tie_half)}]
set base(C)   [expr {$well_tie + $subchannel_gap}]
set ring_tie  $iso_top
set row(pmos) [expr {$base(C) + ($count(C) - 1) * $track_pitch + $row_clearance}]
set row_top   [expr {$row(pmos) + [row_extent pmos]}]
set base(T)   [expr {$row_top + $row_clearance}]

# ----------------------------------------------------------------------------
# Devices, stubs and tracks
# ----------------------------------------------------------------------------
foreach name $order {
    set info $device($name)
    set type [dict get $info type]
    set origin_y [expr {$row($type) - [dict get $info contact_y] + [dict get $info height] / 2.0}]
    dict set device($name) origin_y $origin_y
    place_device $info $name [dict get $info x] $origin_y
}

array set track {}
foreach part {A G C T} {
    set wires {}
    foreach terminal $terminals($part) {
        lassign $terminal net x kind name
        set info $device($name)
        switch $kind {
            contact {
                set y [expr {[dict get $info origin_y] + [dict get $info contact_y]}]
                # the generator's contact metal of a narrow device is under
                # the metal1 minimum area, so it is lengthened downward
                draw metal1 [expr {$x - 0.13}] \
                    [expr {$y - [dict get $info height] / 2.0 - 0.2}] [expr {$x + 0.13}] $y
            }
            gate {
                set pad [expr {[dict get $info origin_y] + [dict get $info gate_y]}]
                set y [expr {$pad + $gate_via_rise}]
                draw metal1 [expr {$x - 0.15}] [expr {$pad - 0.08}] \
                    [expr {$x + 0.15}] [expr {$y + $via_cap}]
                draw_via via1 $x $y
            }
            sub_tie - iso_tie - well_tie - ring_tie {
                set y [set $kind]
                draw_via via1 $x $y
            }
        }
        lappend wires [list $net $x $y]
    }
    set track($part) [wire_channel $base($part) $wires $spans($part)]
    if {[llength [lsort -unique [dict values $track($part)]]] > $count($part)} {
        error "part $part needs more tracks than its trial"
    }
}

foreach net [array names riser] {
    set ys {}
    foreach part $parts($net) { lappend ys [dict get $track($part) $net] }
    set ys [lsort -real $ys]
    foreach x $riser($net) {
        foreach y $ys { draw_via via3 $x $y }
        draw_column metal4 $x [lindex $ys 0] [lindex $ys end]
    }
}

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------
foreach well {vdd cap_top} {
    set left 1e9
    set right -1e9
    foreach name $order {
        if {[dict get $device($name) well] ne $well} { continue }
        set x [dict get $device($name) x]
        set left [expr {min($left, $x - [half_width $name])}]
        set right [expr {max($right, $x + [half_width $name])}]
    }
    draw nwell [expr {$left - $well_margin}] [expr {$well_tie - $tie_half - $well_margin}] \
        [expr {$right + $well_margin}] [expr {$row_top}]
    draw_tie nsd nsc $left $right $well_tie
}
draw_tie psd psc [expr {-$tie_half}] [expr {$row_end + $tie_half}] $sub_tie

# The generator's NWell ring overlaps nBuLay by 0.365 um only, so the ring
# is widened inward to iso_ring. The ring tie takes a metal1 pad under the
# via to vdd.
box [snap $iso_left]um [snap $iso_bottom]um [snap $iso_right]um [snap $iso_top]um
sg13g2::deep_nwell_draw
set inner_left   [expr {$iso_left + $iso_ring}]
set inner_right  [expr {$iso_right - $iso_ring}]
set inner_bottom [expr {$iso_bottom + $iso_ring}]
set inner_top    [expr {$iso_top - $iso_ring}]
draw nwell $iso_left $iso_bottom $inner_left $iso_top
draw nwell $inner_right $iso_bottom $iso_right $iso_top
draw nwell $iso_left $iso_bottom $iso_right $inner_bottom
draw nwell $iso_left $inner_top $iso_right $iso_top
set ring_x [dict get $device(XMNBC) x]
draw metal1 [expr {$ring_x - 0.2}] [expr {$ring_tie - 0.15}] \
    [expr {$ring_x + 0.2}] [expr {$ring_tie + 0.15}]
draw_tie psd psc [expr {$iso_left + $iso_enclosure}] \
    [expr {$iso_right - $iso_enclosure}] $iso_tie

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Each generated capacitor has its Metal5 bottom plate and its MIM contact
# (the top plate, on TopMetal1) centred on its origin.
proc place_cap {name side x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim probe w $side l $side
    set def [instance list celldef probe]
    select cell probe
    delete
    load $def
    save $::out_dir/$def
    load $::cell_name
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $def child 0 0
    identify $name
}

# a via stack from a metal3 track up to a Metal5 plate above it
proc stack_to_metal5 {x y} {
    draw_via via3 $x $y
    draw_row metal4 $y [expr {$x - 0.3}] [expr {$x + 0.3}]
    draw_via via4 $x $y
}

# a via stack from a metal3 track up to TopMetal1, and a TopMetal1 strip
# from it to a top plate at (to_x, y)
proc stack_to_top {x y to_x} {
    global top_via top_metal
    stack_to_metal5 $x $y
    set half [expr {$top_via / 2.0}]
    draw via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$top_metal / 2.0}]
    draw metal6 [expr {min($x, $to_x) - $half}] [expr {$y - $half}] \
        [expr {max($x, $to_x) + $half}] [expr {$y + $half}]
}

# The delay capacitor is centred on part A, over the vss track, with its top
# plate reached from smp_late's track on its left. The bootstrap capacitor
# stands on the same bottom line, over cap_bot's track, and its top plate is
# reached from cap_top's track in part C, above the delay capacitor, with a
# TopMetal1 drop to the plate's centre.
set cap_y [expr {$base(A) + ($count(A) - 1) * $track_pitch / 2.0}]
place_cap XCDL $cap_delay $delay_x $cap_y
stack_to_metal5 $delay_x [dict get $track(A) vss]
stack_to_top $delay_stack [dict get $track(A) smp_late] $delay_x

set cap_bottom [expr {$cap_y - $cap_delay / 2.0 - $cap_surround}]
set boot_y [expr {$cap_bottom + $cap_boot / 2.0 + $cap_surround}]
place_cap XCB $cap_boot $boot_x $boot_y
stack_to_metal5 $boot_contact [dict get $track(A) cap_bot]
set top_y [dict get $track(C) cap_top]
stack_to_top $delay_x $top_y $boot_x
set half [expr {$top_metal / 2.0}]
draw metal6 [expr {$boot_x - $half}] [expr {min($top_y, $boot_y) - $half}] \
    [expr {$boot_x + $half}] [expr {max($top_y, $boot_y) + $half}]

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
# Each port is labelled on its track, at its first terminal in that part.
set index 1
foreach port $ports {
    set part [expr {[dict exists $label_part $port] ? [dict get $label_part $port] : "A"}]
    foreach terminal $terminals($part) {
        lassign $terminal net x
        if {$net eq $port} { break }
    }
    set y [dict get $track($part) $port]
    box [snap [expr {$x - $half_via}]]um [snap [expr {$y - $half_via}]]um \
        [snap [expr {$x + $half_via}]]um [snap [expr {$y + $half_via}]]um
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
