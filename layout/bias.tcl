# Bias reference layout

source [file join [file dirname [info script]] devices.tcl]

load bias -silent
box values 0 0 0 0

# Floor plan, bottom to top, each device row over a channel of Metal2 tracks:
#   row 1  pair units B B B between dummies, then the core NMOS cascodes and the branch cascodes
#   row 2  pair units B A B between dummies, then the small NMOS of the latch and the timer
#   row 3  pair units B B B between dummies, then the sink diode
#   row 4  the source feed, over the sink diode
#   row 5  the keeper, 60 um long, its left end under the spines
#   row 6  core mirror between dummies, the sink feed, the sense device, the timer charge (one well)
#   row 7  core PMOS cascodes between dummies, the sink PMOS cascode, kick and the inverters' PMOS
#   row 8  the source diode, its cascode and the vbp bypass switch
#   row 9  the seven resistors, as vertical segments between two dummy segments
#   plates vbp's two, vbn's, the timer's and the sense plate, MIM between Metal5 and TopMetal1,
#          over rows 1 to 3 and the spines
#
# Matching:
# - The weak-inversion pair is a 3 by 3 array of equal units (two 12.5 um fingers at L 2 um) in
#   rows 1 to 3, pair_a in the middle and the eight pair_b units around it, so both devices have
#   their centroid on the array's centre and a linear gradient of threshold across the array moves
#   both alike. The reference current is set by the 1 to 8 ratio, so this is the array that
#   matters. Each row ends in a dummy unit, and the units' guard rings abut, so that every unit's
#   outer gates have a neighbour at the same spacing.
# - The core mirror halves and their cascodes are one finger each in the schematic, too few to
#   interleave; each pair sits side by side in one well between dummies, mirrored about the pair's
#   centre (drains inward), with the cascodes in the row above.
# - Each resistor is even segments in series, so both of its terminals are at the bottom. The
#   segments sit side by side between a dummy segment at each end of the array, so that the
#   outer segments have a neighbour as the inner ones do. Every segment is a little shorter than
#   its share of the schematic's length, for the two contact heads (35 Ohm um each, rzspec in the
#   kit's model) that each extra segment adds.
#
# Wiring by hand, after the comparator's layout: each source or drain column drops through Via1
# to a Metal2 stub under the device's ring and on a Metal3 jumper to its track in the channel
# below; each gate strip rises on a Metal3 jumper to its track in the channel above. Tracks reach
# Metal3 spines at the left edge. The plates reach the spines through Via3 and Metal4.

# Track and spine geometry
set track_tall 0.6
set track_pitch 1.0
set jumper_half 0.15
set spine_wide 0.6
set spine_step 1.0
set ring_gap 1.5

# Devices by row
# An item is {name type w l nf columns gate ring ring_side gap}: columns lists the net of each
# source or drain column from the left (ring: joined to the guard ring in Metal1 only), ring is
# the guard ring's net, ring_side is left, right or shared (a ring that abuts a connected
# neighbour), gap is the space before the item's ring. Rings of unequal height do not abut: their
# contact bars would overlap short (CntB.a1, CntB.b).
# The keeper's left end lies under the spines, so its source reaches the ring in Metal1 alone and
# the ring drops to vss at the right.
# A dummy is {name dummy type w l ring ring_side gap}, every terminal on its ring.
set b_columns {degeneration core_drain_b degeneration}
set rows(1) [list \
    {pair_dummy_1_left dummy sg13_hv_nmos 12.5 2 vss left 0} \
    [list pair_b1 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    [list pair_b2 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    [list pair_b3 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    {pair_dummy_1_right dummy sg13_hv_nmos 12.5 2 vss right 0} \
    {core_ncascode_a sg13_hv_nmos 5 1 1 {core_drain_a core_gate} core_cascode vss left 2.0} \
    {core_ncascode_b sg13_hv_nmos 5 1 1 {core_pmos_cascode core_drain_b} core_cascode vss right 0} \
    {sink_ncascode sg13_hv_nmos 6 1 2 {sink_source sink_gate sink_source} sink_cascode vss right 2.0} \
    {source_ncascode sg13_hv_nmos 6 1 3 {source_lower source_cascode source_lower source_cascode} sink_cascode vss right 1.5} \
]
set rows(2) [list \
    {pair_dummy_2_left dummy sg13_hv_nmos 12.5 2 vss left 0} \
    [list pair_b4 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    {pair_a sg13_hv_nmos 12.5 2 2 {vss core_drain_a vss} core_gate vss shared 0} \
    [list pair_b5 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    {pair_dummy_2_right dummy sg13_hv_nmos 12.5 2 vss right 0} \
    {arm_n sg13_hv_nmos 1 1 1 {vss armed} sense vss left 2.0} \
    {timer_reset sg13_hv_nmos 1 1 1 {vss timer} armed vss left 0} \
    {bypass_n1 sg13_hv_nmos 1 1 1 {vss bypass} timer vss left 0} \
    {bypass_n2 sg13_hv_nmos 1 1 1 {vss bypass_n} bypass vss left 0} \
    {bypass_filter_n sg13_hv_nmos 0.5 0.45 1 {vbn sink_gate} bypass vss right 1.5} \
]
set rows(3) [list \
    {pair_dummy_3_left dummy sg13_hv_nmos 12.5 2 vss left 0} \
    [list pair_b6 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    [list pair_b7 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    [list pair_b8 sg13_hv_nmos 12.5 2 2 $b_columns core_gate vss shared 0] \
    {pair_dummy_3_right dummy sg13_hv_nmos 12.5 2 vss right 0} \
    {sink_diode sg13_hv_nmos 6 12 2 {vss sink_source vss} sink_gate vss left 1.5} \
]
set rows(4) [list \
    {source_feed sg13_hv_nmos 6 12 3 {vss source_lower vss source_lower} sink_gate vss left 0} \
]
set rows(5) [list \
    {keeper sg13_hv_nmos 0.5 60 1 {ring sense} armed vss right 0} \
]
set rows(6) [list \
    {mirror_dummy_left dummy sg13_hv_pmos 3 4 vdd left 0} \
    {core_mirror_a sg13_hv_pmos 3 4 1 {vdd core_upper_a} core_pmos_gate vdd left 0} \
    {core_mirror_b sg13_hv_pmos 3 4 1 {core_upper_b vdd} core_pmos_gate vdd right 0} \
    {mirror_dummy_right dummy sg13_hv_pmos 3 4 vdd right 0} \
    {sink_feed sg13_hv_pmos 6 4 2 {vdd sink_upper vdd} core_pmos_gate vdd left 1.5} \
    {sense sg13_hv_pmos 12 4 2 {vdd sense vdd} core_pmos_gate vdd left 1.5} \
    {timer_charge sg13_hv_pmos 2 4 1 {vdd timer} core_pmos_gate vdd left 1.5} \
]
set rows(7) [list \
    {cascode_dummy_left dummy sg13_hv_pmos 3 1 vdd left 0} \
    {core_pcascode_a sg13_hv_pmos 3 1 1 {core_upper_a core_cascode} core_pmos_cascode vdd shared 0} \
    {core_pcascode_b sg13_hv_pmos 3 1 1 {core_pmos_gate core_upper_b} core_pmos_cascode vdd shared 0} \
    {cascode_dummy_right dummy sg13_hv_pmos 3 1 vdd right 0} \
    {sink_pcascode sg13_hv_pmos 6 1 2 {sink_upper sink_cascode sink_upper} core_pmos_cascode vdd right 2.0} \
    {kick sg13_hv_pmos 2 1 1 {vdd core_cascode} sense vdd left 1.5} \
    {arm_p sg13_hv_pmos 1 1 1 {vdd armed} sense vdd left 1.5} \
    {bypass_p1 sg13_hv_pmos 1 1 1 {vdd bypass} timer vdd left 0} \
    {bypass_p2 sg13_hv_pmos 1 1 1 {vdd bypass_n} bypass vdd left 0} \
]
set rows(8) [list \
    {source_diode sg13_hv_pmos 6 4 3 {vdd source_upper vdd source_upper} source_gate vdd left 0} \
    {source_pcascode sg13_hv_pmos 6 1 3 {source_upper source_gate source_upper source_gate} source_cascode vdd right 2.0} \
    {bypass_filter_p sg13_hv_pmos 1 0.4 1 {source_gate vbp} bypass_n vdd right 2.0} \
]
set device_rows {1 2 3 4 5 6 7 8}
set pmos_rows {6 7 8}

# Resistors, left to right: {name w length segments top bottom-left-net bottom-right-net}
# Segment lengths: (schematic length - 0.2692 um for each extra segment) / segments.
set resistors {
    {degeneration 1 196 4 degeneration vss}
    {core_nmos_shift 0.5 616 10 core_cascode core_gate}
    {core_pmos_shift 0.5 920 16 core_pmos_gate core_pmos_cascode}
    {sink_shift 0.5 276 4 sink_cascode sink_gate}
    {filter_n 0.5 230 4 sink_gate vbn}
    {source_shift 0.5 220 4 source_gate source_cascode}
    {filter_p 0.5 230 4 source_gate vbp}
}
set head_length 0.2692
set segment_space 0.5

# A ring drops to its track unless it abuts a connected ring or an end column carries its net
proc needs_ring_down {columns ring side} {
    if {$side eq "shared"} {return 0}
    if {"ring" in $columns} {return 1}
    return [expr {[lindex $columns 0] ne $ring && [lindex $columns end] ne $ring}]
}

# Channel contents
# Channel k lies under row k: the gate nets of row k - 1 first, then the column nets of row k,
# each in order of first use from the left. Channel 9 takes the resistor pins.
proc add_net {listname net} {
    upvar $listname list
    if {[lsearch -exact $list $net] < 0} {lappend list $net}
}
foreach k [concat $device_rows 9 10] {
    set channel_gates($k) {}
    set channel_columns($k) {}
}
foreach k $device_rows {
    foreach item $rows($k) {
        if {[lindex $item 1] eq "dummy"} {
            add_net channel_columns($k) [lindex $item 5]
            continue
        }
        lassign $item name type w l nf columns gate ring side
        foreach net $columns {if {$net ne "ring"} {add_net channel_columns($k) $net}}
        if {[needs_ring_down $columns $ring $side]} {
            add_net channel_columns($k) $ring
        }
        add_net channel_gates([expr {$k + 1}]) $gate
    }
}
foreach resistor $resistors {
    lassign $resistor name w length segments first last
    add_net channel_columns(9) $first
    add_net channel_columns(9) $last
}
add_net channel_columns(9) vss

# Track order and shields
# The switching nets of the start-up latch and the bypass timer run apart from the core and the
# bias lines, with a vss track between where a channel part holds both. In the first extraction
# bypass_n's spine lay beside core_cascode's (13 fF), and bypass_n's rise when the bypass opens
# upset the core: bias_startup read 3.98 us at ss_cold against 2.11 us on the schematic. Gate
# tracks put the switching nets at the bottom of the channel and column tracks at the top, so
# the other nets of both parts meet in the middle.
set switching {timer bypass bypass_n sense armed}
set quiet {vbn vbp sink_gate source_gate}
set shield_count 0
proc order_part {nets part} {
    global switching quiet shield_count
    set first {}
    set middle {}
    set last {}
    foreach net $nets {
        if {$net in $quiet} {lappend first $net} elseif {$net in $switching} {lappend last $net} else {lappend middle $net}
    }
    if {[llength $last] > 0 && [llength $first] + [llength $middle] > 0} {
        set last [linsert $last 0 vss#[incr shield_count]]
    }
    if {$part eq "gates"} {return [lreverse [concat $first $middle $last]]}
    return [concat $first $middle $last]
}
foreach k [array names channel_gates] {
    set channel_gates($k) [order_part $channel_gates($k) gates]
    set channel_columns($k) [order_part $channel_columns($k) columns]
}

# Spines, one for every net in more than one channel part
# The switching nets come first, no inverter's input beside its output, then vdd, vbp, vss and
# vbn, so that vdd parts them from the rest and each bias line has a rail beside it.
set spine_nets {bypass_n timer sense bypass armed vdd vbp vss vbn}
foreach k [array names channel_gates] {
    foreach part {gates columns} {
        foreach net [set channel_${part}($k)] {
            if {[string match *#* $net]} {continue}
            lappend parts_of($net) $k,$part
        }
    }
}
foreach net [lsort [array names parts_of]] {
    if {[llength $parts_of($net)] > 1} {add_net spine_nets $net}
}
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$index * $spine_step}]
    incr index
}
set rows_left [expr {$index * $spine_step + 2.0}]
puts "bias: [llength $spine_nets] spines: $spine_nets"

# Channel layout
# Returns the top of the channel's last track; sets track_y(CHANNEL,gate|column,NET).
proc lay_channel {channel base} {
    global channel_gates channel_columns track_y track_pitch
    set y $base
    foreach net $channel_gates($channel) {
        set track_y($channel,gate,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    if {[llength $channel_gates($channel)] > 0} {set y [expr {$y + 0.4}]}
    foreach net $channel_columns($channel) {
        set track_y($channel,column,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.6}]
}

# Column down to its track
proc column_down {channel device k net} {
    global track_y jumper_half
    set cx [column_x $device $k]
    set y [dict get $device y]
    paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.79}] [expr {$cx + 0.1}] [expr {$y + 0.99}]
    paint_box metal2 [expr {$cx - $jumper_half}] [expr {$y - 0.9}] [expr {$cx + $jumper_half}] [expr {$y + 0.99}]
    drop_to_track $cx [expr {$y - 0.9}] $track_y($channel,column,$net)
    extend_track $channel column $net $cx
}

# Ring down to its track
# A Metal1 pad outside the ring's left (or right) side carries the Via1.
proc ring_down {channel device net side} {
    global track_y jumper_half
    set y [dict get $device y]
    if {$side eq "left"} {
        set rx [dict get $device x]
        set pad_low [expr {$rx - 0.35}]
        set pad_high [expr {$rx + 0.08}]
        set cx [expr {$rx - 0.15}]
    } else {
        set rx [expr {[column_x $device [dict get $device nf]] + 0.51}]
        set pad_low [expr {$rx - 0.08}]
        set pad_high [expr {$rx + 0.35}]
        set cx [expr {$rx + 0.15}]
    }
    paint_box metal1 $pad_low [expr {$y + 0.3}] $pad_high [expr {$y + 0.7}]
    paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.4}] [expr {$cx + 0.1}] [expr {$y + 0.6}]
    paint_box metal2 [expr {$cx - $jumper_half}] [expr {$y - 0.9}] [expr {$cx + $jumper_half}] [expr {$y + 0.65}]
    drop_to_track $cx [expr {$y - 0.9}] $track_y($channel,column,$net)
    extend_track $channel column $net $cx
}

# Gate up to its track in the channel above
# The Via2 sits on the gate strip between columns 0 and 1.
proc gate_up {channel device net} {
    global track_y jumper_half
    set gx [expr {([column_x $device 0] + [column_x $device 1]) / 2.0}]
    set top [expr {[dict get $device y] + [dict get $device w]}]
    set ty $track_y($channel,gate,$net)
    paint_box via2 [expr {$gx - 0.1}] [expr {$top + 0.77}] [expr {$gx + 0.1}] [expr {$top + 0.97}]
    paint_box metal3 [expr {$gx - $jumper_half}] [expr {$top + 0.72}] [expr {$gx + $jumper_half}] [expr {$ty + 0.45}]
    paint_box via2 [expr {$gx - 0.1}] [expr {$ty + 0.2}] [expr {$gx + 0.1}] [expr {$ty + 0.4}]
    extend_track $channel gate $net $gx
}

# Ring width, centre line to centre line
proc ring_width {l nf} {
    return [expr {1.02 + $nf * ($l + 0.38)}]
}

# Row placement
set row_start(5) [expr {$rows_left + 50.0 - [ring_width 60 1]}]
set channel_top [lay_channel 1 0.0]
set row_y(1) [expr {$channel_top + 1.3}]
set block_right 0
foreach k $device_rows {
    set y $row_y($k)
    set x [expr {[info exists row_start($k)] ? $row_start($k) : $rows_left}]
    set row_left $x
    set top $y
    foreach item $rows($k) {
        if {[lindex $item 1] eq "dummy"} {
            lassign $item name kind type w l ring side gap
            set x [expr {$x + $gap}]
            set device [dummy $name $w $l $x $y $type]
            if {$side ne "shared"} {ring_down $k $device $ring $side}
            set x [expr {$x + [ring_width $l 1]}]
        } else {
            lassign $item name type w l nf columns gate ring side gap
            set x [expr {$x + $gap}]
            set device [place_device $name $type $w $l $nf $x $y]
            for {set c 0} {$c <= $nf} {incr c} {
                if {[lindex $columns $c] ne "ring"} {column_down $k $device $c [lindex $columns $c]}
            }
            if {[lindex $columns 0] in [list $ring ring]} {tie_well_left $device}
            if {[lindex $columns end] in [list $ring ring]} {tie_well_right $device}
            if {[needs_ring_down $columns $ring $side]} {
                ring_down $k $device $ring $side
            }
            lappend pending_gates($k) [list $device $gate]
            set x [expr {$x + [ring_width $l $nf]}]
        }
        set top [expr {max($top, $y + $w + 1.57)}]
        set row_device($name) $device
    }
    set row_right($k) $x
    set block_right [expr {max($block_right, $x)}]
    if {$k in $pmos_rows} {
        set tallest [expr {$top - $y - 1.57}]
        paint_box nwell [expr {$row_left - $well_grow}] [expr {$y - $well_grow}] \
            [expr {$x + $well_grow}] [expr {$y + $tallest + $well_top}]
    }
    # Channel above, then the gates of this row
    set next [expr {$k + 1}]
    set channel_top [lay_channel $next [expr {$top + 0.4}]]
    foreach request $pending_gates($k) {
        lassign $request device net
        gate_up $next $device $net
    }
    set row_y($next) [expr {$channel_top + 1.3}]
}
puts "bias: rows at y = [join [lmap k $device_rows {format %.2f $row_y($k)}] { }] um"

# Row 9: resistor segments
# Each resistor's first segment takes its first net at the bottom; its segments join top and
# bottom in turn, adjacent pins on Metal2; its last segment ends at the bottom on its last net.
set y $row_y(9)
set x $rows_left
# Segment length on a 10 nm grid
proc segment_length {length segments} {
    global head_length
    return [expr {round(($length - $head_length * ($segments - 1)) / $segments * 100.0) / 100.0}]
}
proc segment {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
}
# Dummy segment at the left end, as the first resistor
lassign [lindex $resistors 0] name w length segments
set dummy_length [segment_length $length $segments]
segment resistor_dummy_left $w $dummy_length $x $y
set left_dummy [list $x $w $dummy_length]
set x [expr {$x + $w + $segment_space}]
foreach resistor $resistors {
    lassign $resistor name w length segments first last
    set l [segment_length $length $segments]
    set chain {}
    for {set s 0} {$s < $segments} {incr s} {
        segment ${name}_$s $w $l $x $y
        lappend chain [list $x $w $l]
        set x [expr {$x + $w + $segment_space}]
    }
    set chain_of($name) $chain
    set resistor_length($name) $l
}
lassign [lindex $resistors end] name w length segments
segment resistor_dummy_right $w $dummy_length $x $y
set right_dummy [list $x $w $dummy_length]
set resistor_right [expr {$x + $w}]
set block_right [expr {max($block_right, $resistor_right)}]

# Pin pads: the generator's Metal2 over each head
proc pad_range {y l end} {
    if {$end eq "top"} {
        return [list [expr {$y + $l + 0.485}] [expr {$y + $l + 0.855}]]
    }
    return [list [expr {$y + 0.005}] [expr {$y + 0.375}]]
}
set resistor_top $y
foreach name [array names chain_of] {
    set chain $chain_of($name)
    set end top
    for {set n 0} {$n < [llength $chain] - 1} {incr n} {
        lassign [lindex $chain $n] xi wi l
        lassign [lindex $chain [expr {$n + 1}]] xj wj
        lassign [pad_range $y $l $end] low high
        paint_box metal2 [expr {$xi + $wi / 2.0}] $low [expr {$xj + $wj / 2.0}] $high
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        set resistor_top [expr {max($resistor_top, $y + $l + 0.86)}]
    }
}

# Resistor pins down to channel 9
proc pin_down {x w net} {
    global row_y track_y
    set cx [expr {$x + $w / 2.0}]
    set y $row_y(9)
    paint_box metal2 [expr {$cx - 0.15}] [expr {$y - 0.9}] [expr {$cx + 0.15}] [expr {$y + 0.375}]
    drop_to_track $cx [expr {$y - 0.9}] $track_y(9,column,$net)
    extend_track 9 column $net $cx
}
foreach resistor $resistors {
    lassign $resistor name w length segments first last
    lassign [lindex $chain_of($name) 0] x0 w0
    lassign [lindex $chain_of($name) end] x1 w1
    pin_down $x0 $w0 $first
    pin_down $x1 $w1 $last
}

# Dummy segments: both pins on vss, joined by Metal2 on the outer side
foreach {segment side} [list $left_dummy -1 $right_dummy 1] {
    lassign $segment x w l
    set cx [expr {$x + $w / 2.0}]
    set outer [expr {$cx + $side * ($w / 2.0 + 0.4)}]
    set lo [expr {min($cx, $outer)}]
    set hi [expr {max($cx, $outer)}]
    lassign [pad_range $y $l top] top_low top_high
    lassign [pad_range $y $l bottom] bottom_low bottom_high
    paint_box metal2 $lo $top_low $hi $top_high
    paint_box metal2 $lo $bottom_low $hi $bottom_high
    paint_box metal2 [expr {$outer - 0.15}] $bottom_low [expr {$outer + 0.15}] $top_high
    pin_down $x $w vss
}

# EXTBlock over the resistors
# Magic writes rppd without its EXTBlock (111/0), so the script writes a GDS cell holding one
# EXTBlock rectangle over the array, 0.18 um around the poly as the kit's own rule grows it,
# and reads it back read-only, which keeps its layer in the output.
proc gds_record {type data} {
    if {[string length $data] % 2} {append data \0}
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}
proc extblock_cell {path name width height} {
    set units [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a51]
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set w [expr {round($width * 1000)}]
    set h [expr {round($height * 1000)}]
    set stream [gds_record 0002 [binary format S 600]]
    append stream [gds_record 0102 $stamp] [gds_record 0206 "EXTBLOCK"] [gds_record 0305 $units]
    append stream [gds_record 0502 $stamp] [gds_record 0606 $name]
    append stream [gds_record 0800 ""] [gds_record 0d02 [binary format S 111]] [gds_record 0e02 [binary format S 0]]
    append stream [gds_record 1003 [binary format I10 [list 0 0 $w 0 $w $h 0 $h 0 0]]]
    append stream [gds_record 1100 ""] [gds_record 0700 ""] [gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $stream
    close $file
}
# Its edges lie on the 5 nm grid, outward of 0.18 um around the poly.
proc grid_down {value} {return [expr {floor($value / 0.005 + 1e-6) * 0.005}]}
proc grid_up {value} {return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]}
set cover_left [grid_down [expr {[lindex $left_dummy 0] - 0.18}]]
set cover_bottom [grid_down [expr {$row_y(9) - 0.18}]]
set cover_right [grid_up [expr {$resistor_right + 0.18}]]
set cover_top [grid_up [expr {$resistor_top + 0.18}]]
set cover_path [file normalize $layout_dir/bias_extblock.gds]
extblock_cell $cover_path resistor_extblock [expr {$cover_right - $cover_left}] [expr {$cover_top - $cover_bottom}]
gds readonly true
gds read $cover_path
gds readonly false
load bias
box [um $cover_left] [um $cover_bottom] [um $cover_left] [um $cover_bottom]
getcell resistor_extblock

# Shields span their channel
foreach key [array names reach_high] {
    set channel [lindex [split $key ,] 0]
    if {![info exists channel_right($channel)] || $reach_high($key) > $channel_right($channel)} {
        set channel_right($channel) $reach_high($key)
    }
}
foreach key [array names track_y *,vss#*] {
    set channel [lindex [split $key ,] 0]
    set reach_low($key) $spine(vss)
    set reach_high($key) $channel_right($channel)
}

# Tracks, each to its spine
foreach key [array names reach_low] {
    lassign [split $key ,] channel part name
    set net [lindex [split $name #] 0]
    set low $reach_low($key)
    set high $reach_high($key)
    if {[info exists spine($net)]} {
        set low [expr {min($low, $spine($net))}]
        set high [expr {max($high, $spine($net) + $spine_wide)}]
    }
    set ty $track_y($key)
    set tracks($key) [list $low $high]
    paint_box metal2 [expr {$low - 0.15}] $ty [expr {$high + 0.15}] [expr {$ty + $track_tall}]
    if {[info exists spine($net)]} {
        paint_box via2 [expr {$spine($net) + 0.2}] [expr {$ty + 0.2}] [expr {$spine($net) + 0.4}] [expr {$ty + 0.4}]
        lappend spine_rows($net) $ty $ty
    }
}
foreach net [array names parts_of] {
    if {[llength $parts_of($net)] > 1 && ![info exists spine($net)]} {error "net $net has no spine"}
}

# Plates
# Two rows of two 30 um plates over rows 1 to 3, the left ones over the spines, and the sense
# plate right of the lower row. The generator's box is the Metal5 bottom plate, 0.6 um around
# the MIM, with its lower-left corner on the box set here. No guard ring: 'guard 1' makes it a
# cap_rfcmim. Each bottom plate takes Via4 from Metal4, and each top plate a TopMetal1 strip
# from a Metal5 island in the gap below its row; Metal4 runs from a Via3 on the net's spine.
set plate_margin 0.6
set plate_gap 6.0
set plate_side 30
set plate_pitch [expr {$plate_side + 2 * $plate_margin + 2.8}]
set lower_bottom $plate_gap
set upper_bottom [expr {$lower_bottom + $plate_side + 2 * $plate_margin + $plate_gap}]
# {name side left bottom top-net bottom-net level}, level the island's height in the gap, so that
# the Metal4 strips in one gap do not cross
set plates [list \
    [list plate_p1 $plate_side 0 $lower_bottom vbp vdd 0] \
    [list plate_p2 $plate_side $plate_pitch $lower_bottom vbp vdd 1] \
    [list plate_n1 $plate_side 0 $upper_bottom vbn vss 0] \
    [list timer_plate $plate_side $plate_pitch $upper_bottom timer vss 1] \
    [list sense_plate 7 [expr {2 * $plate_pitch}] $lower_bottom sense vss 2] \
]

# Via3 on a spine, Metal4 to x, Via4 there
proc spine_to_metal4 {net x y} {
    global spine spine_rows
    set sx [expr {$spine($net) + 0.3}]
    paint_box via3 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
    paint_box metal4 [expr {min($sx, $x) - 0.3}] [expr {$y - 0.3}] [expr {max($sx, $x) + 0.3}] [expr {$y + 0.3}]
    paint_box via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend spine_rows($net) $y $y
}

# Strips in the gap under each plate row take one height a net
set strip_index 0
foreach plate $plates {
    lassign $plate name side left bottom top_net bottom_net level
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set mim_bottom [expr {$bottom + $plate_margin}]
    # Bottom plate, a Metal4 strip under it from the spine
    set y [expr {$bottom + 1.5 + 1.0 * $strip_index}]
    spine_to_metal4 $bottom_net [expr {$left + $side / 2.0 + 1.0}] $y
    # Top plate: island in the gap below, at the spine or right of it
    set island_x [expr {max($spine($top_net) + 0.3, $left + 2.0 + 2.0 * $level)}]
    set island_low [expr {$bottom - $plate_gap + 0.8 + 1.2 * $level}]
    spine_to_metal4 $top_net $island_x [expr {$island_low + 0.5}]
    paint_box metal5 [expr {$island_x - 0.5}] $island_low [expr {$island_x + 0.5}] [expr {$island_low + 2.0}]
    via_square via5 [expr {$island_x - 0.5}] [expr {$island_low + 1.0}] 0.1
    paint_box metal6 [expr {$island_x - 0.82}] [expr {$island_low + 1.5 - 0.82}] \
        [expr {$island_x + 0.82}] [expr {$mim_bottom + 1.0}]
    incr strip_index
}

# Spines
foreach net [array names spine_rows] {
    set low [tcl::mathfunc::min {*}$spine_rows($net)]
    set high [tcl::mathfunc::max {*}$spine_rows($net)]
    paint_box metal3 $spine($net) [expr {$low - 0.3}] [expr {$spine($net) + $spine_wide}] [expr {$high + $track_tall}]
    set spine_top($net) [expr {$high + $track_tall}]
}

# Ports on their spines, 1 um above the top via
foreach net {vbp vbn vdd vss} {
    paint_box metal3 $spine($net) $spine_top($net) [expr {$spine($net) + $spine_wide}] [expr {$spine_top($net) + 1.0}]
    port_label $net metal3 [expr {$spine($net) + 0.3}] [expr {$spine_top($net) + 0.7}]
}

# Inner nets that the bench probes keep their names
foreach net {degeneration core_gate} {
    set key [lindex [lsort [array names tracks *,$net]] 0]
    lassign $tracks($key) low high
    set ty $track_y($key)
    box [um [expr {$high - 0.3}]] [um [expr {$ty + 0.3}]] [um [expr {$high - 0.3}]] [um [expr {$ty + 0.3}]]
    label $net c metal2
}

# Port order as in circuits/bias.spice
set index 1
foreach name {vbp vbn vdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
set bounds [box values]
puts "bias: box $bounds"
gds write $layout_dir/bias.gds
puts "bias: wrote $layout_dir/bias.gds"
quit -noprompt
