# Comparator layout

source [file join [file dirname [info script]] devices.tcl]

load comparator -silent
box values 0 0 0 0

# Floor plan, bottom to top, at most 80 um wide:
#   channel 1  row 1 columns: pair and input gates
#   row 1      input pair ABBA between dummies in one vdd well; input gates and their parks
#   channel 2  row 1 gates; load pins
#   row 2      rppd loads
#   channel 3  row 3 columns
#   row 3      tail mirror and bias park; bias switch, sink and tail park
#   channel 4  row 3 gates; row 4 columns
#   row 4      latch PMOS about the latch axis; clock gate PMOS
#   channel 5  row 4 gates; row 5 columns
#   row 5      latch NMOS about the same axis; clock gate NMOS and latch park
#   channel 6  row 5 gates; row 6 columns
#   row 6      set-reset latch, enable inverter and output stage
#   channel 7  row 6 gates
#
# Matching:
# - Each pair device is two halves of two 20 um fingers, ABBA in one vdd well with a dummy at
#   each end: a linear gradient of threshold or oxide cancels between Pp and Pn, and every outer
#   finger has the same neighbour. The halves put their sources outside and their drains inside,
#   mirrored about the row's centre, so junctions and wiring match too.
# - Each load is 18 segments in series, ABBA nine times between dummy segments, so both loads
#   span the array and share one centroid.
# - The latch is mirrored about one vertical axis, device for device, and its own nets run on
#   spines at the axis in mirrored order with tracks of mirrored extent. An asymmetry of the latch
#   reaches the input divided by the preamplifier gain of about 14, so it must stay small.
#
# Wiring by hand: a source or drain column drops through Via1 to a Metal2 stub below the ring,
# then on a Metal3 jumper to its Metal2 track in the channel below; a gate strip rises on a
# Metal3 jumper to its track in the channel above. Tracks reach Metal3 spines at the left edge
# or at the latch axis. A lane "a/b" carries two nets whose extents the script checks apart.

# Sizes (circuits/comparator.spice)
set pair_w 20
set pair_l 1.5
set segment_w 0.5
set segment_l 15
set load_segments 18
set segment_pitch 1.5

# Placement and track geometry
# Ring centre lines sit 1.5 um apart in one well, 3.54 um apart between wells or device types.
set near 1.5
set apart 3.54
set track_tall 0.6
set track_pitch 1.0
set jumper_half 0.15
set spine_wide 0.6

# Left spines
set left_nets {vss outp vdd outn gatep tail gaten en enb clk clockb pbias result resultb}
set index 0
foreach net $left_nets {
    set spine($net) [expr {$index * $track_pitch}]
    incr index
}
set rows_left [expr {$index * $track_pitch + 2.0}]

# Channel lanes, bottom to top: the gates of the row below, then the columns of the row above
set channel_gates(1) {}
set channel_columns(1) {vdd tail outp/inp outn/inn gatep gaten vss}
set channel_gates(2) {gatep gaten en enb}
set channel_columns(2) {vss outp outn}
set channel_gates(3) {}
set channel_columns(3) {vdd tail pbias sink vss}
set channel_gates(4) {vbn pbias en enb}
set channel_columns(4) {vdd setb/resetb decidep sidep/siden latchtail deciden clockb}
set channel_gates(5) {outp outn decidep deciden clockb clk en}
set channel_columns(5) {vss setb/resetb/stack sidep/siden decidep deciden latchtail clockb}
set channel_gates(6) {decidep deciden clockb en clk enb}
set channel_columns(6) {vdd result resultb enb out dvdd holda/holdb vss}
set channel_gates(7) {setb resetb result resultb en enb}
set channel_columns(7) {}

# Channel layout
# Returns the top of the channel's last lane; sets track_y(CHANNEL,gate|column,NET).
proc lay_channel {channel base} {
    global channel_gates channel_columns track_y track_pitch
    set y $base
    foreach part {gate column} lanes [list $channel_gates($channel) $channel_columns($channel)] {
        foreach lane $lanes {
            foreach net [split $lane /] {set track_y($channel,$part,$net) $y}
            set y [expr {$y + $track_pitch}]
        }
        if {$part eq "gate" && [llength $lanes] > 0} {set y [expr {$y + 0.4}]}
    }
    return [expr {$y - $track_pitch + 0.6}]
}

# Track extents, grown by each jumper
proc reach {channel part net x} {
    global reach_low reach_high
    set key $channel,$part,$net
    if {![info exists reach_low($key)] || $x < $reach_low($key)} {set reach_low($key) $x}
    if {![info exists reach_high($key)] || $x > $reach_high($key)} {set reach_high($key) $x}
}

# Metal3 jumper from a Metal2 stub whose bottom is at stub_y down to a track
proc drop_to_track {cx stub_y ty} {
    global jumper_half
    paint_box via2 [expr {$cx - 0.1}] [expr {$stub_y + 0.05}] [expr {$cx + 0.1}] [expr {$stub_y + 0.25}]
    paint_box metal3 [expr {$cx - $jumper_half}] [expr {$ty + 0.15}] [expr {$cx + $jumper_half}] [expr {$stub_y + 0.3}]
    paint_box via2 [expr {$cx - 0.1}] [expr {$ty + 0.2}] [expr {$cx + 0.1}] [expr {$ty + 0.4}]
}

# Column down to its track
proc column_down {device k net} {
    global row_channel track_y jumper_half
    set cx [column_x $device $k]
    set y [dict get $device y]
    paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.79}] [expr {$cx + 0.1}] [expr {$y + 0.99}]
    paint_box metal2 [expr {$cx - $jumper_half}] [expr {$y - 0.9}] [expr {$cx + $jumper_half}] [expr {$y + 0.99}]
    drop_to_track $cx [expr {$y - 0.9}] $track_y($row_channel,column,$net)
    reach $row_channel column $net $cx
}

# Ring down to its track, from a Metal1 pad beside the ring's left or right side
proc ring_down {device net {side left}} {
    global row_channel track_y jumper_half
    set y [dict get $device y]
    if {$side eq "left"} {
        set rx [dict get $device x]
        set cx [expr {$rx - 0.15}]
        paint_box metal1 [expr {$rx - 0.35}] [expr {$y + 0.3}] [expr {$rx + 0.08}] [expr {$y + 0.7}]
    } else {
        set rx [expr {[column_x $device [dict get $device nf]] + 0.51}]
        set cx [expr {$rx + 0.15}]
        paint_box metal1 [expr {$rx - 0.08}] [expr {$y + 0.3}] [expr {$rx + 0.35}] [expr {$y + 0.7}]
    }
    paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.4}] [expr {$cx + 0.1}] [expr {$y + 0.6}]
    paint_box metal2 [expr {$cx - $jumper_half}] [expr {$y - 0.9}] [expr {$cx + $jumper_half}] [expr {$y + 0.65}]
    drop_to_track $cx [expr {$y - 0.9}] $track_y($row_channel,column,$net)
    reach $row_channel column $net $cx
}

# Gate up to its track, drawn once the channel above is laid
# The Via2 sits on the gate strip between columns k and k + 1.
proc gate_up {device net {k 0}} {
    global pending_gates
    lappend pending_gates [list $device $net $k]
}

proc draw_gates {channel} {
    global pending_gates track_y jumper_half
    foreach request $pending_gates {
        lassign $request device net k
        set gx [expr {([column_x $device $k] + [column_x $device [expr {$k + 1}]]) / 2.0}]
        set top [expr {[dict get $device y] + [dict get $device w]}]
        set ty $track_y($channel,gate,$net)
        paint_box via2 [expr {$gx - 0.1}] [expr {$top + 0.77}] [expr {$gx + 0.1}] [expr {$top + 0.97}]
        paint_box metal3 [expr {$gx - $jumper_half}] [expr {$top + 0.72}] [expr {$gx + $jumper_half}] [expr {$ty + 0.45}]
        paint_box via2 [expr {$gx - 0.1}] [expr {$ty + 0.2}] [expr {$gx + 0.1}] [expr {$ty + 0.4}]
        reach $channel gate $net $gx
    }
    set pending_gates {}
}

# Ring width, centre line to centre line
proc ring_width {w l nf} {
    return [expr {1.02 + $nf * ($l + 0.38)}]
}

# Row placement, left to right; gap is ring centre line to ring centre line
proc put {name type w l nf {gap 1.5}} {
    global cursor row_y row_top
    set x [expr {$cursor + $gap}]
    set device [place_device $name $type $w $l $nf $x $row_y]
    set cursor [expr {$x + [ring_width $w $l $nf]}]
    set row_top [expr {max($row_top, $row_y + $w + 1.57)}]
    return $device
}

# Mirrored twin about the latch axis
proc put_mirror {name type w l nf twin} {
    global row_y axis cursor
    set x [expr {2.0 * $axis - [dict get $twin x] - [ring_width $w $l $nf]}]
    set cursor [expr {max($cursor, $x + [ring_width $w $l $nf])}]
    return [place_device $name $type $w $l $nf $x $row_y]
}

# Next channel and the row above it
proc next_row {channel} {
    global channel_top row_channel row_y row_top cursor rows_left well_grow near
    set channel_top [lay_channel $channel [expr {$row_top + 0.4}]]
    draw_gates $channel
    set row_channel $channel
    set row_y [expr {$channel_top + 1.3}]
    set row_top $row_y
    set cursor [expr {$rows_left + $well_grow - $near}]
    return $row_y
}

# Rail source at column 0 (left) or at the last column (right), with the ring tied to it
proc tied {device net side drain gate} {
    set last [dict get $device nf]
    if {$side eq "left"} {
        tie_well_left $device
        column_down $device 0 $net
        column_down $device 1 $drain
    } else {
        tie_well_right $device
        column_down $device $last $net
        column_down $device [expr {$last - 1}] $drain
    }
    gate_up $device $gate
}

set pending_gates {}
set row_top -1.3
set y1 [next_row 1]

# Row 1: the pair, ABBA between dummies, in one well
set pair {}
foreach name {dummy_left pair_p_left pair_n_left pair_n_right pair_p_right dummy_right} {
    set x [expr {$cursor + $near}]
    if {[string match dummy_* $name]} {
        set device [dummy $name $pair_w $pair_l $x $row_y]
    } else {
        set device [place_device $name sg13_hv_pmos $pair_w $pair_l 2 $x $row_y]
    }
    set cursor [expr {[column_x $device [dict get $device nf]] + 0.51}]
    lappend pair $device
}
lassign $pair dummy_left pair_p_left pair_n_left pair_n_right pair_p_right dummy_right
set row_top [expr {$row_y + $pair_w + 1.57}]
paint_box nwell [expr {$rows_left}] [expr {$row_y - $well_grow}] [expr {$cursor + $well_grow}] [expr {$row_y + $pair_w + $well_top}]

# Pair columns: sources (tail) at both edges, the drain in the middle; gate jumpers mirrored
foreach {device drain gate k} [list $pair_p_left outp gatep 0 $pair_n_left outn gaten 0 \
        $pair_n_right outn gaten 1 $pair_p_right outp gatep 1] {
    column_down $device 0 tail
    column_down $device 1 $drain
    column_down $device 2 tail
    gate_up $device $gate $k
}
foreach device [list $dummy_left $pair_p_left $pair_n_left] {ring_down $device vdd}
foreach device [list $pair_n_right $pair_p_right $dummy_right] {ring_down $device vdd right}

# Row 1: input gates and parks, the inn side mirroring the inp side
set park_p [put park_p sg13_hv_nmos 0.5 0.45 1 $apart]
set gate_p_n [put gate_p_n sg13_hv_nmos 1 0.45 1]
set gate_p_p [put gate_p_p sg13_hv_pmos 1 0.4 1 $apart]
set gate_n_p [put gate_n_p sg13_hv_pmos 1 0.4 1]
set gate_n_n [put gate_n_n sg13_hv_nmos 1 0.45 1 $apart]
set park_n [put park_n sg13_hv_nmos 0.5 0.45 1]
tied $park_p vss left gatep enb
tied $park_n vss right gaten enb
foreach {device input side ring gate} [list $gate_p_n inp gatep vss en $gate_p_p inp gatep vdd enb] {
    column_down $device 0 $input
    column_down $device 1 $side
    ring_down $device $ring
    gate_up $device $gate
}
foreach {device input side ring gate} [list $gate_n_p inn gaten vdd enb $gate_n_n inn gaten vss en] {
    column_down $device 1 $input
    column_down $device 0 $side
    ring_down $device $ring right
    gate_up $device $gate
}

# Row 2: the loads, pins down to channel 2
# A (outp) and B (outn) alternate ABBA between dummy segments 0 and 37. Each chain starts and
# ends at the bottom; joins alternate top and bottom, on Metal2 between neighbours and on Metal3
# over the other load's two segments.
set y2 [next_row 2]
set load_left [expr {$rows_left + 1.0}]
set count [expr {2 * $load_segments + 2}]
for {set i 0} {$i < $count} {incr i} {
    set sx($i) [expr {$load_left + $i * $segment_pitch}]
    box [um $sx($i)] [um $row_y] [um $sx($i)] [um $row_y]
    magic::gencell sg13g2::rppd segment_$i w $segment_w l $segment_l bar 0 guard 0
}
# The generator's Metal2 pads lie 0.005 to 0.375 um above each end of the body's 0.43 um heads.
set segment_top [expr {$row_y + $segment_l + 0.86}]
set row_top $segment_top
proc pad_y {end} {
    global row_y segment_l
    set base [expr {$end eq "top" ? $row_y + $segment_l + 0.48 : $row_y}]
    return [list [expr {$base + 0.005}] [expr {$base + 0.375}]]
}
proc centre {i} {
    global sx segment_w
    return [expr {$sx($i) + $segment_w / 2.0}]
}
proc join_pins {i j end} {
    global jumper_half
    lassign [pad_y $end] low high
    if {$j - $i == 1} {
        paint_box metal2 [centre $i] $low [centre $j] $high
        return
    }
    foreach x [list [centre $i] [centre $j]] {
        paint_box via2 [expr {$x - 0.1}] [expr {$low + 0.085}] [expr {$x + 0.1}] [expr {$low + 0.285}]
    }
    paint_box metal3 [expr {[centre $i] - $jumper_half}] $low [expr {[centre $j] + $jumper_half}] $high
}
proc pin_down {i net} {
    global row_y track_y
    drop_to_track [centre $i] $row_y $track_y(2,column,$net)
    reach 2 column $net [centre $i]
}
# The generator's pads are under Metal2's least area; each gets 0.5 um of width.
for {set i 0} {$i < $count} {incr i} {
    foreach end {top bottom} {
        lassign [pad_y $end] low high
        paint_box metal2 [expr {[centre $i] - 0.25}] $low [expr {[centre $i] + 0.25}] $high
    }
}
set load_a {}
set load_b {}
for {set base 1} {$base < $count - 1} {incr base 4} {
    lappend load_a $base [expr {$base + 3}]
    lappend load_b [expr {$base + 1}] [expr {$base + 2}]
}
foreach chain [list $load_a $load_b] net {outp outn} {
    for {set n 0} {$n < [llength $chain] - 1} {incr n} {
        join_pins [lindex $chain $n] [lindex $chain [expr {$n + 1}]] [expr {$n % 2 ? "bottom" : "top"}]
    }
    pin_down [lindex $chain 0] $net
    pin_down [lindex $chain end] vss
}

# Dummy segments: both pins on vss through a Metal2 strap on the outer side
foreach {i side} [list 0 -1 [expr {$count - 1}] 1] {
    set x [centre $i]
    set outer [expr {$x + $side * 0.75}]
    lassign [list [expr {min($x, $outer) - $jumper_half}] [expr {max($x, $outer) + $jumper_half}]] low high
    foreach end {top bottom} {
        lassign [pad_y $end] pad_low pad_high
        paint_box metal2 $low $pad_low $high $pad_high
    }
    paint_box metal2 [expr {$outer - $jumper_half}] [lindex [pad_y bottom] 0] [expr {$outer + $jumper_half}] [lindex [pad_y top] 1]
    pin_down $i vss
}

# EXTBlock over the loads
# Magic writes rppd without its EXTBlock (111/0), so the script writes a GDS cell holding one
# EXTBlock rectangle, 0.18 um around the poly as the kit's rule grows it, and reads it back
# read-only, which keeps its layer in the output.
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
set cover_left [expr {$load_left - 0.18}]
set cover_bottom [expr {$row_y - 0.18}]
set cover_path [file normalize $layout_dir/comparator_extblock.gds]
extblock_cell $cover_path load_extblock [expr {$sx([expr {$count - 1}]) + $segment_w + 0.36 - $load_left}] \
    [expr {$segment_top + 0.18 - $cover_bottom}]
gds readonly true
gds read $cover_path
gds readonly false
load comparator
box [um $cover_left] [um $cover_bottom] [um $cover_left] [um $cover_bottom]
getcell load_extblock

# Row 3: tail mirror with the diode between its copies, bias park; switch, sink, tail park
set y3 [next_row 3]
set tail_a [put tail_a sg13_hv_pmos 4 2 2]
set diode [put diode sg13_hv_pmos 4 2 2]
set tail_b [put tail_b sg13_hv_pmos 4 2 2]
set park_bias [put park_bias sg13_hv_pmos 0.5 0.4 1]
set switch [put switch sg13_hv_nmos 2 0.45 1 $apart]
set sink [put sink sg13_hv_nmos 6 6 2]
set park_tail [put park_tail sg13_hv_nmos 0.5 0.45 1]
foreach device [list $tail_a $diode $tail_b] drain {tail pbias tail} {
    tie_well_right $device
    tied $device vdd left $drain pbias
}
tied $park_bias vdd left pbias en
column_down $switch 0 sink
column_down $switch 1 pbias
ring_down $switch vss
gate_up $switch en
tie_well_right $sink
tied $sink vss left sink vbn
tied $park_tail vss left tail enb

# Row 4: latch PMOS, p side from the left edge, then the axis and the mirrored n side
set y4 [next_row 4]
set set_invert_p [put set_invert_p sg13_hv_pmos 1 0.4 1]
set cross_p [put cross_p sg13_hv_pmos 4 0.8 1]
set input_p [put input_p sg13_hv_pmos 4 1 4]
set clock_p [put clock_p sg13_hv_pmos 4 0.4 1]
set axis_nets {setb decidep sidep latchtail siden deciden resetb}
set axis_left [expr {$cursor + $well_grow + 2.0}]
foreach net $axis_nets {
    set spine($net) $axis_left
    set axis_left [expr {$axis_left + $track_pitch}]
}
set axis [expr {$spine(latchtail) + $spine_wide / 2.0}]
set clock_n [put_mirror clock_n sg13_hv_pmos 4 0.4 1 $clock_p]
set input_n [put_mirror input_n sg13_hv_pmos 4 1 4 $input_p]
set cross_n [put_mirror cross_n sg13_hv_pmos 4 0.8 1 $cross_p]
set reset_invert_p [put_mirror reset_invert_p sg13_hv_pmos 1 0.4 1 $set_invert_p]

# Latch PMOS wiring, each side the mirror of the other
foreach side {left right} k {0 1} devices [list [list $set_invert_p $cross_p $input_p $clock_p] \
        [list $reset_invert_p $cross_n $input_n $clock_n]] nets {{setb sidep decidep deciden outp} \
        {resetb siden deciden decidep outn}} {
    lassign $devices invert cross input clock
    lassign $nets invert_net side_net decide other input_net
    tied $invert vdd $side $invert_net $decide
    column_down $cross $k $side_net
    column_down $cross [expr {1 - $k}] $decide
    ring_down $cross vdd $side
    gate_up $cross $other
    foreach j {0 2 4} {column_down $input $j latchtail}
    foreach j {1 3} {column_down $input $j $side_net}
    ring_down $input vdd $side
    gate_up $input $input_net [expr {1 + $k}]
    tied $clock vdd $side latchtail clockb
}

# Row 4: clock gate PMOS
set nand_clock_p [put nand_clock_p sg13_hv_pmos 1 0.4 1]
set nand_enable_p [put nand_enable_p sg13_hv_pmos 1 0.4 1]
tied $nand_clock_p vdd left clockb clk
tied $nand_enable_p vdd left clockb en

# Row 5: latch NMOS, mirrored about the same axis
set y5 [next_row 5]
set set_invert_n [put set_invert_n sg13_hv_nmos 0.5 0.45 1]
set reset_decide_p [put reset_decide_p sg13_hv_nmos 0.5 0.45 1]
set reset_side_p [put reset_side_p sg13_hv_nmos 0.5 0.45 1]
set cross_nmos_p [put cross_nmos_p sg13_hv_nmos 2 1 1]
if {$cursor + $well_grow + 2.0 > $spine(setb)} {error "latch NMOS overlaps the axis spines"}
set cross_nmos_n [put_mirror cross_nmos_n sg13_hv_nmos 2 1 1 $cross_nmos_p]
set reset_side_n [put_mirror reset_side_n sg13_hv_nmos 0.5 0.45 1 $reset_side_p]
set reset_decide_n [put_mirror reset_decide_n sg13_hv_nmos 0.5 0.45 1 $reset_decide_p]
set reset_invert_n [put_mirror reset_invert_n sg13_hv_nmos 0.5 0.45 1 $set_invert_n]
foreach {p n drain gate} [list $set_invert_n $reset_invert_n {setb resetb} {decidep deciden} \
        $reset_decide_p $reset_decide_n {decidep deciden} {clockb clockb} \
        $reset_side_p $reset_side_n {sidep siden} {clockb clockb} \
        $cross_nmos_p $cross_nmos_n {decidep deciden} {deciden decidep}] {
    tied $p vss left [lindex $drain 0] [lindex $gate 0]
    tied $n vss right [lindex $drain 1] [lindex $gate 1]
}

# Row 5: clock gate NMOS and latch park
set nand_enable_n [put nand_enable_n sg13_hv_nmos 1 0.45 1]
set nand_clock_n [put nand_clock_n sg13_hv_nmos 1 0.45 1]
set park_latch [put park_latch sg13_hv_nmos 0.5 0.45 1]
column_down $nand_enable_n 0 stack
column_down $nand_enable_n 1 clockb
ring_down $nand_enable_n vss
gate_up $nand_enable_n en
tied $nand_clock_n vss left stack clk
tied $park_latch vss left latchtail enb

# Row 6: set-reset latch PMOS and enable inverter PMOS, left of the axis spines
set y6 [next_row 6]
foreach {name drain gate} {hold_a1_p result setb hold_a2_p result resultb hold_b1_p resultb resetb
        hold_b2_p resultb result enable_p enb en} {
    tied [put $name sg13_hv_pmos 1 0.4 1] vdd left $drain $gate
}
if {$cursor + $well_grow > $spine(setb)} {error "row 6 PMOS overlap the axis spines"}

# Row 6: output PMOS on its dvdd well right of the axis spines, then the NMOS
# setb and resetb pass row 6 on their axis spines to reach channel 7.
set cursor [expr {$spine(resetb) + $spine_wide + 2.0 + $well_grow - $near}]
tied [put out_p sg13_hv_pmos 4 0.4 1] dvdd left out resultb
set gap $apart
foreach {name w low high gate} {hold_a1_n 1 holda result setb hold_a2_n 1 vss holda resultb
        clear 2 vss result enb hold_b2_n 1 holdb resultb result hold_b1_n 1 vss holdb resetb
        enable_n 0.5 vss enb en out_n 1 vss out resultb} {
    set device [put $name sg13_hv_nmos $w 0.45 1 $gap]
    set gap $near
    if {$low eq "vss"} {
        tied $device vss left $high $gate
    } else {
        column_down $device 0 $low
        column_down $device 1 $high
        ring_down $device vss
        gate_up $device $gate
    }
}

# Channel 7
set channel_top [lay_channel 7 [expr {$row_top + 0.4}]]
draw_gates 7

# Track extents, to the spine where the net has one
foreach key [array names reach_low] {
    lassign [split $key ,] channel part net
    set low $reach_low($key)
    set high $reach_high($key)
    if {[info exists spine($net)]} {
        set low [expr {min($low, $spine($net))}]
        set high [expr {max($high, $spine($net) + $spine_wide)}]
    }
    set tracks($key) [list $low $high]
}

# Latch twins: each track spans the mirror image of its twin's
foreach {p n} {setb resetb decidep deciden sidep siden} {
    foreach key [array names tracks "*,$p"] {
        lassign [split $key ,] channel part
        set twin $channel,$part,$n
        if {![info exists tracks($twin)]} {continue}
        lassign $tracks($key) p_low p_high
        lassign $tracks($twin) n_low n_high
        set low [expr {min($p_low, 2.0 * $axis - $n_high)}]
        set high [expr {max($p_high, 2.0 * $axis - $n_low)}]
        set tracks($key) [list $low $high]
        set tracks($twin) [list [expr {2.0 * $axis - $high}] [expr {2.0 * $axis - $low}]]
    }
}
# outp and outn span the same length in every channel.
foreach key [array names tracks "*,outp"] {
    set twin [string map {outp outn} $key]
    lassign $tracks($key) p_low p_high
    lassign $tracks($twin) n_low n_high
    set tracks($key) [list [expr {min($p_low, $n_low)}] [expr {max($p_high, $n_high)}]]
    set tracks($twin) $tracks($key)
}

# Rails span their channel; out, vbn and dvdd run to the left edge for their ports.
set right 0
foreach key [array names tracks] {set right [expr {max($right, [lindex $tracks($key) 1])}]}
foreach key [array names tracks] {
    set net [lindex [split $key ,] 2]
    if {$net in {vdd vss}} {set tracks($key) [list $spine($net) [expr {$right + 0.6}]]}
    if {$net in {out vbn dvdd}} {lset tracks($key) 0 0.15}
}

# Nets that share a lane stay 0.6 um apart; nets in more than one channel need a spine.
foreach key [array names tracks] {
    lassign [split $key ,] channel part net
    lappend channels_of($net) $channel
    foreach other [array names tracks "$channel,$part,*"] {
        if {$other eq $key || $track_y($other) != $track_y($key)} {continue}
        lassign $tracks($key) low high
        lassign $tracks($other) other_low other_high
        if {$low < $other_high + 0.9 && $other_low < $high + 0.9} {error "lane clash: $key and $other"}
    }
}
foreach net [array names channels_of] {
    if {[llength [lsort -unique $channels_of($net)]] > 1 && ![info exists spine($net)]} {
        error "net $net spans channels $channels_of($net) with no spine"
    }
}

# Tracks and spines
foreach key [array names tracks] {
    set net [lindex [split $key ,] 2]
    lassign $tracks($key) low high
    set ty $track_y($key)
    paint_box metal2 [expr {$low - 0.15}] $ty [expr {$high + 0.15}] [expr {$ty + $track_tall}]
    if {[info exists spine($net)]} {
        paint_box via2 [expr {$spine($net) + 0.2}] [expr {$ty + 0.2}] [expr {$spine($net) + 0.4}] [expr {$ty + 0.4}]
        lappend spine_rows($net) $ty
    }
}
foreach net [array names spine_rows] {
    set low [tcl::mathfunc::min {*}$spine_rows($net)]
    set spine_top($net) [expr {[tcl::mathfunc::max {*}$spine_rows($net)] + $track_tall}]
    paint_box metal3 $spine($net) $low [expr {$spine($net) + $spine_wide}] $spine_top($net)
}

# Ports: inp and inn at the right end of their tracks, clk, en, vdd and vss on their spines,
# out, vbn and dvdd at the left end of their tracks
foreach net {inp inn} {
    lassign $tracks(1,column,$net) low high
    port_label $net metal2 [expr {$high - 0.3}] [expr {$track_y(1,column,$net) + 0.3}]
}
foreach net {clk en vdd vss} {
    port_label $net metal3 [expr {$spine($net) + 0.3}] [expr {$spine_top($net) - 0.1}]
}
foreach net {out vbn dvdd} {
    set key [lindex [array names tracks "*,$net"] 0]
    port_label $net metal2 0.3 [expr {$track_y($key) + 0.3}]
}

# Inner nets that the offset bench probes keep their names
foreach net {outp outn tail pbias gatep gaten latchtail sidep decidep result} {
    set key [lindex [array names tracks "*,$net"] 0]
    box [um [expr {[lindex $tracks($key) 0] + 0.75}]] [um [expr {$track_y($key) + 0.3}]] \
        [um [expr {[lindex $tracks($key) 0] + 0.75}]] [um [expr {$track_y($key) + 0.3}]]
    label $net c metal2
}

# Port order as in circuits/comparator.spice
set index 1
foreach name {inp inn clk en out vbn vdd dvdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
puts "comparator: latch axis at x = [format %.2f $axis] um, rows at y =\
    [format {%.2f %.2f %.2f %.2f %.2f %.2f} $y1 $y2 $y3 $y4 $y5 $y6] um"
puts "comparator: box [box values]"
gds write $layout_dir/comparator.gds
puts "comparator: wrote $layout_dir/comparator.gds"
quit -noprompt
