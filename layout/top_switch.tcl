# ============================================================================
# top_switch.tcl   Magic layout of the two top-plate switches
# ============================================================================
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc top_switch.tcl

set cell_name top_switch
set out_dir   [pwd]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set device_gap    0.8     ;# diffusion to diffusion across the axis
set gate_via_rise 0.25    ;# gate pad centre to its via1
set row_clearance 0.6     ;# tracks to the diffusion, either side
set ring_margin   1.0
set label_reach   0.65    ;# top plate tracks beyond the outer contacts

# ----------------------------------------------------------------------------
# Shared procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
load $cell_name
box 0 0 0 0

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# The generator labels the left contact D. Both vcm contacts face the axis,
# and XMTN takes the mirror place of XMTP.
set switch [device_cell nmos 3 0.13]
set half_width [dict get $switch half_width]
set left_x  [dict get $switch left_x]
set right_x [dict get $switch right_x]
set height  [dict get $switch height]
set offset  [expr {$half_width + $device_gap / 2.0}]

set ring_y       0.0
set contact_base [expr {$ring_y + $ring_margin}]
set diff_bottom  [expr {$contact_base + $track_pitch + $row_clearance}]
set origin_y     [expr {$diff_bottom - [dict get $switch contact_y] + $height / 2.0}]
set contact_y    [expr {$origin_y + [dict get $switch contact_y]}]
set gate_pad     [expr {$origin_y + [dict get $switch gate_y]}]
set gate_via     [expr {$gate_pad + $gate_via_rise}]
set gate_base    [expr {$gate_via + $row_clearance}]
set ring_top     [expr {$gate_base + $ring_margin}]

place_device $switch XMTP [expr {-$offset}] $origin_y
place_device $switch XMTN $offset $origin_y

# ----------------------------------------------------------------------------
# Gate pads
# ----------------------------------------------------------------------------
foreach x [list [expr {-$offset}] $offset] {
    draw metal1 [expr {$x - 0.15}] [expr {$gate_pad - 0.08}] \
        [expr {$x + 0.15}] [expr {$gate_via + $via_cap}]
    draw_via via1 $x $gate_via
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Both top plate tracks reach the same length beyond their outer contacts,
# to carry the port labels and keep the two plates' metal3 alike.
set outer_p [expr {-$offset + $left_x}]
set inner_p [expr {-$offset + $right_x}]
set inner_n [expr {$offset + $left_x}]
set outer_n [expr {$offset + $right_x}]
set contact_tracks [wire_channel $contact_base [list \
    [list top_p $outer_p $contact_y] \
    [list vcm   $inner_p $contact_y] \
    [list vcm   $inner_n $contact_y] \
    [list top_n $outer_n $contact_y]] \
    [list top_p [expr {$outer_p - $label_reach}] top_n [expr {$outer_n + $label_reach}]]]
set gate_tracks [wire_channel $gate_base [list \
    [list smp_top [expr {-$offset}] $gate_via] \
    [list smp_top $offset $gate_via]]]

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------
set ring_left  [expr {$outer_p - $label_reach - $via_cap - $ring_margin}]
set ring_right [expr {-$ring_left}]
draw_tie_ring psd psc $ring_left $ring_y $ring_right $ring_top

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
proc label_track {port x1 x2 y} {
    global half_via
    box [snap $x1]um [snap [expr {$y - $half_via}]]um \
        [snap $x2]um [snap [expr {$y + $half_via}]]um
    label $port c metal3
}

set top_p_y [dict get $contact_tracks top_p]
set top_n_y [dict get $contact_tracks top_n]
set vcm_y   [dict get $contact_tracks vcm]
set smp_y   [dict get $gate_tracks smp_top]
label_track top_p [expr {$outer_p - $label_reach}] $outer_p $top_p_y
port make 1
label_track top_n $outer_n [expr {$outer_n + $label_reach}] $top_n_y
port make 2
label_track vcm $inner_p $inner_n $vcm_y
port make 3
label_track smp_top [expr {-$offset}] $offset $smp_y
port make 4
box [snap $ring_left]um [snap [expr {$ring_y - $tie_metal / 2.0}]]um \
    [snap $ring_right]um [snap [expr {$ring_y + $tie_metal / 2.0}]]um
label vss c metal1
port make 5

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
cellname delete "(UNNAMED)"
writeall force
gds write $out_dir/$cell_name.gds
quit -noprompt
