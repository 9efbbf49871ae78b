# Comparator layout

source [file join [file dirname [info script]] devices.tcl]

load comparator -silent
box values 0 0 0 0

# Floor plan, bottom to top, with the nets of each channel on Metal2 tracks:
#   channel 1  pair and load columns: tail, outp, outn, vdd, vss
#   row 1      input pair: dummy, Pp, Pn, Pn, Pp, dummy (ABBA, one vdd well), then the rppd loads
#   channel 2  pair gates; bias row columns, inp and inn
#   row 2      tail mirror (tail a, diode, tail b), bias switch, sink, tail park, then the
#              input gates and their parks, the inn side mirroring the inp side
#   channel 3  bias row gates; PMOS row columns
#   row 3      latch PMOS, mirrored about the latch axis, then the PMOS of the logic
#   channel 4  PMOS row gates; NMOS row columns
#   row 4      latch NMOS, mirrored about the same axis, then the NMOS of the logic
#   channel 5  NMOS row gates
#
# Matching:
# - The pair halves (15 fingers each) sit ABBA in one vdd well with a dummy at each end, so a
#   linear gradient of threshold or oxide across the row cancels between Pp and Pn, and every
#   outer finger sees the same neighbour. Each half has its source at the outer edge and its
#   drain at the inner edge, mirrored about the row's centre, so the drain and source areas and
#   the wiring match too.
# - Each 540 um load is six 90 um segments in series; the 12 segments sit ABBA ABBA ABBA with
#   a dummy segment at each end, so each load spans the array and their centroids coincide.
# - The latch is mirrored about one vertical axis: every device of the p side has its twin at
#   the mirrored place on the n side, and the nets of the two sides run on spines placed
#   mirror-wise at the axis, so each net of the p side has a track and a spine of the same
#   length as its twin. A drawn asymmetry of the latch reaches the input divided only by the
#   preamplifier gain.
#
# Wiring by hand: each source or drain column drops through Via1 to a Metal2 stub under the
# device's ring, then on a Metal3 jumper to its track in the channel below; each gate strip rises
# on a Metal3 jumper to its track in the channel above. Tracks reach Metal3 spines: at the left
# edge for the nets that leave the latch, at the latch axis for the latch's own nets.

# Sizes (circuits/comparator.spice)
set pair_w 10
set pair_l 1.5
set half_nf 15
set segment_l 90
set segments 6
set segment_pitch 2.0
set device_gap 2.0

# Track and spine geometry
# Tracks 0.6 um tall at a 1 um pitch; jumpers and stubs 0.3 um wide.
set track_tall 0.6
set track_pitch 1.0
set jumper_half 0.15
set spine_wide 0.6
set spine_step 1.0

# Left spines
# outp and outn sit between rails, gatep and gaten about tail, so that twins have twin neighbours.
set left_nets {vss outp vdd outn dvdd vbn en enb clk clockb pbias gatep tail gaten result resultb out}
set index 0
foreach net $left_nets {
    set spine($net) [expr {$index * $spine_step}]
    incr index
}
set rows_left [expr {$index * $spine_step + 3.0}]

# Channel nets, bottom to top
# Gate tracks of the row below come first, then the column tracks of the row above.
# Twins are ordered palindromically about a common net, with vss or vdd tracks (NET#N is a
# second track of NET) as shields outside, so each has its twin's neighbours. A first cut with
# outn beside deciden and decidep 3 fF lighter than deciden decided high at -2 mV.
set channel_gates(1) {}
set channel_columns(1) {vdd outp tail outn vss}
set channel_gates(2) {gatep vss gaten}
set channel_columns(2) {vdd tail pbias sink inp gatep vss gaten inn}
set channel_gates(3) {pbias en vbn enb}
set channel_columns(3) {dvdd out result resultb enb clockb vss vdd setb decidep sidep latchtail siden deciden resetb vdd#2}
set channel_gates(4) {clk en setb resetb result resultb enb vss outp vdd outn vss#2 decidep clockb deciden vdd#2}
set channel_columns(4) {stack holda holdb result resultb out enb clockb vdd vss setb decidep sidep latchtail siden deciden resetb vss#2}
set channel_gates(5) {clk en enb setb resetb result resultb vss decidep clockb deciden vdd}
set channel_columns(5) {}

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

# Track extents, grown by each jumper
proc reach {channel part net x} {
    global reach_low reach_high
    set key $channel,$part,$net
    if {![info exists reach_low($key)] || $x < $reach_low($key)} {set reach_low($key) $x}
    if {![info exists reach_high($key)] || $x > $reach_high($key)} {set reach_high($key) $x}
}

# Column down to its track
# Via1 low on the column, a Metal2 stub below the ring, Via2, and a Metal3 jumper down to the track.
proc column_down {device k net} {
    global row_channel track_y jumper_half
    set channel $row_channel
    set cx [column_x $device $k]
    set y [dict get $device y]
    set ty $track_y($channel,column,$net)
    paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.79}] [expr {$cx + 0.1}] [expr {$y + 0.99}]
    paint_box metal2 [expr {$cx - $jumper_half}] [expr {$y - 0.9}] [expr {$cx + $jumper_half}] [expr {$y + 0.99}]
    drop_to_track $cx [expr {$y - 0.9}] $ty
    reach $channel column $net $cx
}

# Metal3 jumper from a Metal2 stub whose bottom is at stub_y down to a track
proc drop_to_track {cx stub_y ty} {
    global jumper_half
    paint_box via2 [expr {$cx - 0.1}] [expr {$stub_y + 0.05}] [expr {$cx + 0.1}] [expr {$stub_y + 0.25}]
    paint_box metal3 [expr {$cx - $jumper_half}] [expr {$ty + 0.15}] [expr {$cx + $jumper_half}] [expr {$stub_y + 0.3}]
    paint_box via2 [expr {$cx - 0.1}] [expr {$ty + 0.2}] [expr {$cx + 0.1}] [expr {$ty + 0.4}]
}

# Ring down to its track
# A Metal1 pad outside the ring's left (or right) side carries the Via1.
proc ring_down {device net {side left}} {
    global row_channel track_y jumper_half
    set channel $row_channel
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
    reach $channel column $net $cx
}

# Gate up to its track, once the channel above is laid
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

# Row placement
# Devices sit on one baseline, left to right from the cursor, device_gap apart outside their wells.
proc put {name type w l nf} {
    global cursor row_y row_top device_gap well_grow
    set device [place_device $name $type $w $l $nf $cursor $row_y]
    set cursor [expr {[device_right $device] + $device_gap + $well_grow}]
    set top [expr {$row_y + $w + 1.57}]
    if {$top > $row_top} {set row_top $top}
    return $device
}

# Ring width, centre line to centre line
proc ring_width {w l nf} {
    return [expr {1.02 + $nf * ($l + 0.38)}]
}

# Mirrored twin about the latch axis
proc put_mirror {name type w l nf twin} {
    global row_y row_top axis
    set x [expr {2.0 * $axis - [dict get $twin x] - [ring_width $w $l $nf]}]
    set device [place_device $name $type $w $l $nf $x $row_y]
    set top [expr {$row_y + $w + 1.57}]
    if {$top > $row_top} {set row_top $top}
    return $device
}

# Next channel and the row above it
# Lays the channel over the last row, draws the gates waiting for it, and starts the row at the left.
proc next_row {channel} {
    global channel_top row_channel row_y row_top cursor rows_left well_grow
    set channel_top [lay_channel $channel [expr {$row_top + 0.4}]]
    draw_gates $channel
    set row_channel $channel
    set row_y [expr {$channel_top + 1.3}]
    set row_top $row_y
    set cursor [expr {$rows_left + $well_grow}]
    return $row_y
}

set pending_gates {}

# Channel 1
set channel_top [lay_channel 1 0.0]

# Row 1: the pair, ABBA between dummies, ring centre lines 1.5 um apart in one well
set row_channel 1
set row_y [expr {$channel_top + 1.3}]
set row_top $row_y
set y1 $row_y
set ring_gap 1.5
set x $rows_left
set pair {}
foreach name {dummy_left pair_p_left pair_n_left pair_n_right pair_p_right dummy_right} {
    if {[string match dummy_* $name]} {
        set device [dummy $name $pair_w $pair_l $x $row_y]
        set nf 1
    } else {
        set device [place_device $name sg13_hv_pmos $pair_w $pair_l $half_nf $x $row_y]
        set nf $half_nf
    }
    lappend pair $device
    set x [expr {$x + [ring_width $pair_w $pair_l $nf] + $ring_gap}]
}
lassign $pair dummy_left pair_p_left pair_n_left pair_n_right pair_p_right dummy_right
set row_top [expr {$row_y + $pair_w + 1.57}]
set pair_right [expr {[column_x $dummy_right 1] + 0.51}]
paint_box nwell [expr {$rows_left - $well_grow}] [expr {$row_y - $well_grow}] \
    [expr {$pair_right + $well_grow}] [expr {$row_y + $pair_w + $well_top}]

# Pair columns: outer edge source (tail), inner edge drain
proc pair_columns {device source_parity drain_net} {
    global half_nf
    for {set k 0} {$k <= $half_nf} {incr k} {
        if {$k % 2 == $source_parity} {
            column_down $device $k tail
        } else {
            column_down $device $k $drain_net
        }
    }
}
pair_columns $pair_p_left 0 outp
pair_columns $pair_n_left 0 outn
pair_columns $pair_n_right 1 outn
pair_columns $pair_p_right 1 outp
ring_down $dummy_left vdd
ring_down $pair_p_left vdd
ring_down $pair_n_left vdd
ring_down $pair_n_right vdd right
ring_down $pair_p_right vdd right
ring_down $dummy_right vdd right

# Pair gates, jumpers at the middle finger of each half
gate_up $pair_p_left gatep 7
gate_up $pair_n_left gaten 7
gate_up $pair_n_right gaten 7
gate_up $pair_p_right gatep 7

# Row 1: the loads, ABBA segments with a dummy segment at each end
# Position 0 and 13 are dummies; A (outp) at 1, 4, 5, 8, 9, 12; B (outn) at 2, 3, 6, 7, 10, 11.
# A runs in at the bottom of its first segment and out at the bottom of its last; the joins
# alternate between top and bottom, adjacent segments on Metal2, jumps over the other load's
# two segments on Metal3.
set load_left [expr {$pair_right + $well_grow + 3.0}]
set count [expr {2 * $segments + 2}]
for {set i 0} {$i < $count} {incr i} {
    set sx($i) [expr {$load_left + $i * $segment_pitch}]
    box [um $sx($i)] [um $row_y] [um $sx($i)] [um $row_y]
    magic::gencell sg13g2::rppd segment_$i w 1 l $segment_l bar 0 guard 0
}
set pad_bottom_low [expr {$row_y + 0.005}]
set pad_bottom_high [expr {$row_y + 0.375}]
set pad_top_low [expr {$row_y + $segment_l + 0.485}]
set pad_top_high [expr {$row_y + $segment_l + 0.855}]
set segment_top [expr {$row_y + $segment_l + 0.86}]

proc segment_centre {i} {
    global sx
    return [expr {$sx($i) + 0.5}]
}

# Join two pins at one end: adjacent on Metal2, farther on Metal3 with Via2 at each pad
proc join_pins {i j end} {
    global pad_bottom_low pad_bottom_high pad_top_low pad_top_high jumper_half
    if {$end eq "top"} {
        set low $pad_top_low
        set high $pad_top_high
    } else {
        set low $pad_bottom_low
        set high $pad_bottom_high
    }
    set xi [segment_centre $i]
    set xj [segment_centre $j]
    if {$j - $i == 1} {
        paint_box metal2 $xi $low $xj $high
    } else {
        foreach x [list $xi $xj] {
            paint_box via2 [expr {$x - 0.1}] [expr {$low + 0.085}] [expr {$x + 0.1}] [expr {$low + 0.285}]
        }
        paint_box metal3 [expr {$xi - $jumper_half}] $low [expr {$xj + $jumper_half}] $high
    }
}

# Load A and load B
set load_a {}
set load_b {}
for {set group 0} {$group < $segments / 2} {incr group} {
    set base [expr {1 + 4 * $group}]
    lappend load_a $base [expr {$base + 3}]
    lappend load_b [expr {$base + 1}] [expr {$base + 2}]
}
foreach chain [list $load_a $load_b] {
    set end top
    for {set n 0} {$n < [llength $chain] - 1} {incr n} {
        join_pins [lindex $chain $n] [lindex $chain [expr {$n + 1}]] $end
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}

# Load pins down to channel 1
proc pin_down {i net} {
    global pad_bottom_low track_y
    set x [segment_centre $i]
    drop_to_track $x [expr {$pad_bottom_low - 0.005}] $track_y(1,column,$net)
    reach 1 column $net $x
}
pin_down [lindex $load_a 0] outp
pin_down [lindex $load_a end] vss
pin_down [lindex $load_b 0] outn
pin_down [lindex $load_b end] vss

# Dummy segments: both pins on vss, joined by Metal2 on the outer side
foreach {i side} [list 0 -1 [expr {$count - 1}] 1] {
    set x [segment_centre $i]
    set outer [expr {$x + $side * 0.9}]
    set lo [expr {min($x, $outer)}]
    set hi [expr {max($x, $outer)}]
    paint_box metal2 $lo $pad_top_low $hi $pad_top_high
    paint_box metal2 $lo $pad_bottom_low $hi $pad_bottom_high
    paint_box metal2 [expr {$outer - $jumper_half}] $pad_bottom_low [expr {$outer + $jumper_half}] $pad_top_high
    pin_down $i vss
}
set load_right [expr {$sx([expr {$count - 1}]) + 1.0}]

# EXTBlock over the loads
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
set cover_left [expr {$load_left - 0.18}]
set cover_bottom [expr {$row_y - 0.18}]
set cover_path [file normalize $layout_dir/comparator_extblock.gds]
extblock_cell $cover_path load_extblock \
    [expr {$load_right + 0.18 - $cover_left}] [expr {$segment_top + 0.18 - $cover_bottom}]
gds readonly true
gds read $cover_path
gds readonly false
load comparator
box [um $cover_left] [um $cover_bottom] [um $cover_left] [um $cover_bottom]
getcell load_extblock

# Channel 2, then row 2: tail mirror with the diode between its copies, bias switch, sink, parks
set y2 [next_row 2]
# The tail devices and the sink are drawn as two fingers of half the width, which keeps the row
# 12 um lower than single fingers would.
set tail_a [put tail_a sg13_hv_pmos 8 4 2]
set diode [put diode sg13_hv_pmos 8 4 2]
set tail_b [put tail_b sg13_hv_pmos 8 4 2]
set park_bias [put park_bias sg13_hv_pmos 0.5 0.4 1]
set switch [put switch sg13_hv_nmos 2 0.45 1]
set sink [put sink sg13_hv_nmos 12 12 2]
set park_tail [put park_tail sg13_hv_nmos 0.5 0.45 1]

foreach device [list $tail_a $diode $tail_b $park_bias $sink $park_tail] {tie_well_left $device}
foreach device [list $tail_a $diode $tail_b $sink] {tie_well_right $device}
foreach device [list $tail_a $diode $tail_b] {
    column_down $device 0 vdd
    column_down $device 2 vdd
}
column_down $park_bias 0 vdd
foreach device [list $tail_a $tail_b] {column_down $device 1 tail}
foreach device [list $diode $park_bias $switch] {column_down $device 1 pbias}
column_down $switch 0 sink
column_down $sink 1 sink
foreach device [list $sink $park_tail] {column_down $device 0 vss}
column_down $sink 2 vss
column_down $park_tail 1 tail
ring_down $switch vss
foreach device [list $tail_a $diode $tail_b] {gate_up $device pbias}
foreach device [list $park_bias $switch] {gate_up $device en}
gate_up $sink vbn
gate_up $park_tail enb

# Row 2: input gates and parks, the inn side mirroring the inp side
# They sit next to the pair gates' channel, so inn, the hold node, has a short track and no spine.
set park_p [put park_p sg13_hv_nmos 0.5 0.45 1]
set gate_p_n [put gate_p_n sg13_hv_nmos 1 0.45 1]
set gate_p_p [put gate_p_p sg13_hv_pmos 1 0.4 1]
set gate_n_p [put gate_n_p sg13_hv_pmos 1 0.4 1]
set gate_n_n [put gate_n_n sg13_hv_nmos 1 0.45 1]
set park_n [put park_n sg13_hv_nmos 0.5 0.45 1]
tie_well_left $park_p
column_down $park_p 0 vss
column_down $park_p 1 gatep
gate_up $park_p enb
tie_well_right $park_n
column_down $park_n 1 vss
column_down $park_n 0 gaten
gate_up $park_n enb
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

# Channel 3, then row 3: latch PMOS, p side from the left edge
set y3 [next_row 3]
set set_invert_p [put set_invert_p sg13_hv_pmos 1 0.4 1]
set cross_p [put cross_p sg13_hv_pmos 4 0.8 1]
set input_p [put input_p sg13_hv_pmos 4 1 4]
set clock_p [put clock_p sg13_hv_pmos 4 0.4 1]

# Latch axis
# The latch's own nets run on spines at the axis, mirror-wise: p side left, n side right.
set axis_nets {setb decidep sidep latchtail siden deciden resetb}
set axis_left [expr {[device_right $clock_p] + 2.0}]
set index 0
foreach net $axis_nets {
    set spine($net) [expr {$axis_left + $index * $spine_step}]
    incr index
}
set axis [expr {$axis_left + ([llength $axis_nets] - 1) * $spine_step / 2.0 + $spine_wide / 2.0}]

# Row 3: latch PMOS, n side mirrored
set reset_invert_p [put_mirror reset_invert_p sg13_hv_pmos 1 0.4 1 $set_invert_p]
set cross_n [put_mirror cross_n sg13_hv_pmos 4 0.8 1 $cross_p]
set input_n [put_mirror input_n sg13_hv_pmos 4 1 4 $input_p]
set clock_n [put_mirror clock_n sg13_hv_pmos 4 0.4 1 $clock_p]

# p side
tie_well_left $set_invert_p
column_down $set_invert_p 0 vdd
column_down $set_invert_p 1 setb
gate_up $set_invert_p decidep
column_down $cross_p 0 sidep
column_down $cross_p 1 decidep
ring_down $cross_p vdd
gate_up $cross_p deciden
foreach k {0 2 4} {column_down $input_p $k latchtail}
foreach k {1 3} {column_down $input_p $k sidep}
ring_down $input_p vdd
gate_up $input_p outp 1
tie_well_left $clock_p
column_down $clock_p 0 vdd
column_down $clock_p 1 latchtail
gate_up $clock_p clockb

# n side, mirrored
tie_well_right $reset_invert_p
column_down $reset_invert_p 1 vdd
column_down $reset_invert_p 0 resetb
gate_up $reset_invert_p deciden
column_down $cross_n 1 siden
column_down $cross_n 0 deciden
ring_down $cross_n vdd right
gate_up $cross_n decidep
foreach k {4 2 0} {column_down $input_n $k latchtail}
foreach k {3 1} {column_down $input_n $k siden}
ring_down $input_n vdd right
gate_up $input_n outn 2
tie_well_right $clock_n
column_down $clock_n 1 vdd
column_down $clock_n 0 latchtail
gate_up $clock_n clockb

# Row 3: PMOS of the logic, right of the latch
set logic_left [expr {[device_right $reset_invert_p] + $device_gap + $well_grow}]
set cursor $logic_left
set nand_clock_p [put nand_clock_p sg13_hv_pmos 1 0.4 1]
set nand_enable_p [put nand_enable_p sg13_hv_pmos 1 0.4 1]
set hold_a1_p [put hold_a1_p sg13_hv_pmos 1 0.4 1]
set hold_a2_p [put hold_a2_p sg13_hv_pmos 1 0.4 1]
set hold_b1_p [put hold_b1_p sg13_hv_pmos 1 0.4 1]
set hold_b2_p [put hold_b2_p sg13_hv_pmos 1 0.4 1]
set enable_p [put enable_p sg13_hv_pmos 1 0.4 1]
set out_p [put out_p sg13_hv_pmos 4 0.4 1]

# Logic PMOS: source and well on the rail at column 0, drain at column 1
foreach {device drain input} [list $nand_clock_p clockb clk $nand_enable_p clockb en \
        $hold_a1_p result setb $hold_a2_p result resultb $hold_b1_p resultb resetb \
        $hold_b2_p resultb result $enable_p enb en] {
    tie_well_left $device
    column_down $device 0 vdd
    column_down $device 1 $drain
    gate_up $device $input
}
tie_well_left $out_p
column_down $out_p 0 dvdd
column_down $out_p 1 out
gate_up $out_p resultb

# Channel 4, then row 4: latch NMOS, mirrored about the same axis
set y4 [next_row 4]
set set_invert_n [put set_invert_n sg13_hv_nmos 0.5 0.45 1]
set reset_decide_p [put reset_decide_p sg13_hv_nmos 0.5 0.45 1]
set reset_side_p [put reset_side_p sg13_hv_nmos 0.5 0.45 1]
set cross_nmos_p [put cross_nmos_p sg13_hv_nmos 2 1 1]
set reset_invert_n [put_mirror reset_invert_n sg13_hv_nmos 0.5 0.45 1 $set_invert_n]
set reset_decide_n [put_mirror reset_decide_n sg13_hv_nmos 0.5 0.45 1 $reset_decide_p]
set reset_side_n [put_mirror reset_side_n sg13_hv_nmos 0.5 0.45 1 $reset_side_p]
set cross_nmos_n [put_mirror cross_nmos_n sg13_hv_nmos 2 1 1 $cross_nmos_p]
if {[device_right $cross_nmos_p] + 2.0 > $axis_left} {error "latch NMOS overlaps the axis spines"}

# p side: sources and rings on vss at column 0
foreach {device drain input} [list $set_invert_n setb decidep $reset_decide_p decidep clockb \
        $reset_side_p sidep clockb $cross_nmos_p decidep deciden] {
    tie_well_left $device
    column_down $device 0 vss
    column_down $device 1 $drain
    gate_up $device $input
}

# n side, mirrored: sources and rings on vss at column 1
foreach {device drain input} [list $reset_invert_n resetb deciden $reset_decide_n deciden clockb \
        $reset_side_n siden clockb $cross_nmos_n deciden decidep] {
    tie_well_right $device
    column_down $device 1 vss
    column_down $device 0 $drain
    gate_up $device $input
}

# Row 4: NMOS of the logic
set cursor [expr {max($logic_left, [device_right $reset_invert_n] + $device_gap + $well_grow)}]
set park_latch [put park_latch sg13_hv_nmos 0.5 0.45 1]
set nand_enable_n [put nand_enable_n sg13_hv_nmos 1 0.45 1]
set nand_clock_n [put nand_clock_n sg13_hv_nmos 1 0.45 1]
set hold_a1_n [put hold_a1_n sg13_hv_nmos 1 0.45 1]
set hold_a2_n [put hold_a2_n sg13_hv_nmos 1 0.45 1]
set clear [put clear sg13_hv_nmos 2 0.45 1]
set hold_b2_n [put hold_b2_n sg13_hv_nmos 1 0.45 1]
set hold_b1_n [put hold_b1_n sg13_hv_nmos 1 0.45 1]
set enable_n [put enable_n sg13_hv_nmos 0.5 0.45 1]
set out_n [put out_n sg13_hv_nmos 1 0.45 1]

# Devices with the source on vss at column 0
foreach {device drain input} [list $park_latch latchtail enb $nand_clock_n stack clk \
        $hold_a2_n holda resultb $clear result enb $hold_b1_n holdb resetb $enable_n enb en \
        $out_n out resultb] {
    tie_well_left $device
    column_down $device 0 vss
    column_down $device 1 $drain
    gate_up $device $input
}

# Stacked devices, ring on vss
foreach {device low high input} [list $nand_enable_n stack clockb en $hold_a1_n holda result setb \
        $hold_b2_n holdb resultb result] {
    column_down $device 0 $low
    column_down $device 1 $high
    ring_down $device vss
    gate_up $device $input
}

# Channel 5
set channel_top [lay_channel 5 [expr {$row_top + 0.4}]]
draw_gates 5

# Tracks, each to its spine
# Nets of the latch axis keep mirrored tracks: inside the latch a p-side track and its n-side
# twin reach equally far from the axis; where one also runs on to the logic, that part is extra.
foreach key [lsort [array names reach_low]] {
    lassign [split $key ,] channel part net
    set low $reach_low($key)
    set high $reach_high($key)
    if {[info exists spine($net)]} {
        set low [expr {min($low, $spine($net))}]
        set high [expr {max($high, $spine($net) + $spine_wide)}]
    }
    set tracks($key) [list $low $high]
}
foreach {p n} {setb resetb decidep deciden sidep siden} {
    foreach channel {3 4 5} {
        foreach part {gate column} {
            if {![info exists tracks($channel,$part,$p)] || ![info exists tracks($channel,$part,$n)]} {continue}
            lassign $tracks($channel,$part,$p) p_low p_high
            lassign $tracks($channel,$part,$n) n_low n_high
            set low [expr {max($rows_left, min($p_low, 2.0 * $axis - $n_high))}]
            set high [expr {max($p_high, 2.0 * $axis - $n_low)}]
            set tracks($channel,$part,$p) [list $low $high]
            set tracks($channel,$part,$n) [list [expr {min($n_low, 2.0 * $axis - $p_high)}] \
                [expr {max($n_high, 2.0 * $axis - $low)}]]
        }
    }
}
# clockb runs from the left spines; it spans the n side of the latch as far as the p side.
foreach key [array names tracks *,clockb] {
    lassign $tracks($key) low high
    set tracks($key) [list $low [expr {max($high, 2.0 * $axis - $rows_left)}]]
}
# latchtail reaches the logic on the n side; inside the latch it spans both sides alike.
foreach key [array names tracks *,latchtail] {
    lassign $tracks($key) low high
    set tracks($key) [list [expr {min($low, 2.0 * $axis - min($high, 2.0 * $axis - $rows_left))}] $high]
}
foreach {p n} {outp outn} {
    foreach key [array names tracks *,$p] {
        lassign [split $key ,] channel part
        set twin $channel,$part,$n
        lassign $tracks($key) p_low p_high
        lassign $tracks($twin) n_low n_high
        set tracks($key) [list [expr {min($p_low, $n_low)}] [expr {max($p_high, $n_high)}]]
        set tracks($twin) [list [expr {min($p_low, $n_low)}] [expr {max($p_high, $n_high)}]]
    }
}

# Shields and rails span their channel
foreach key [array names tracks] {
    lassign [split $key ,] channel part net
    lassign $tracks($key) low high
    if {![info exists channel_high($channel)] || $high > $channel_high($channel)} {set channel_high($channel) $high}
}
foreach channel {1 2 3 4 5} {
    foreach part {gate column} list [list $channel_gates($channel) $channel_columns($channel)] {
        foreach name $list {
            set base [lindex [split $name #] 0]
            if {$base in {vss vdd}} {
                set tracks($channel,$part,$name) [list $spine($base) [expr {$channel_high($channel) + 0.6}]]
            }
        }
    }
}

# Nets in more than one channel need a spine
foreach key [array names tracks] {
    lassign [split $key ,] channel part name
    lappend channels_of([lindex [split $name #] 0]) $channel,$part
}
foreach net [array names channels_of] {
    if {[llength $channels_of($net)] > 1 && ![info exists spine($net)]} {
        error "net $net spans $channels_of($net) with no spine"
    }
}

foreach key [array names tracks] {
    lassign [split $key ,] channel part name
    set net [lindex [split $name #] 0]
    lassign $tracks($key) low high
    set ty $track_y($key)
    paint_box metal2 [expr {$low - 0.15}] $ty [expr {$high + 0.15}] [expr {$ty + $track_tall}]
    if {[info exists spine($net)]} {
        paint_box via2 [expr {$spine($net) + 0.2}] [expr {$ty + 0.2}] [expr {$spine($net) + 0.4}] [expr {$ty + 0.4}]
        lappend spine_rows($net) $ty
    }
}

# Spines
foreach net [array names spine_rows] {
    set low [tcl::mathfunc::min {*}$spine_rows($net)]
    set high [tcl::mathfunc::max {*}$spine_rows($net)]
    paint_box metal3 $spine($net) $low [expr {$spine($net) + $spine_wide}] [expr {$high + $track_tall}]
    set spine_top($net) [expr {$high + $track_tall}]
}

# Ports: inp and inn at the right end of their tracks, the rest on the left spines
foreach net {inp inn} {
    lassign $tracks(2,column,$net) low high
    port_label $net metal2 [expr {$high - 0.3}] [expr {$track_y(2,column,$net) + 0.3}]
}
foreach net {clk en out vbn vdd dvdd vss} {
    if {![info exists spine_top($net)]} {error "port $net has no spine"}
    port_label $net metal3 [expr {$spine($net) + 0.3}] [expr {$spine_top($net) - 0.3}]
}

# Inner nets that the offset bench probes keep their names
foreach net {outp outn tail pbias gatep gaten latchtail sidep decidep result} {
    set key [lindex [array names tracks *,$net] 0]
    lassign $tracks($key) low high
    set ty $track_y($key)
    box [um [expr {$low + 0.3}]] [um [expr {$ty + 0.3}]] [um [expr {$low + 0.3}]] [um [expr {$ty + 0.3}]]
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
puts "comparator: latch axis at x = [format %.2f $axis] um, rows at y = [format {%.2f %.2f %.2f %.2f} $y1 $y2 $y3 $y4] um"
puts "comparator: box [box values]"
gds write $layout_dir/comparator.gds
puts "comparator: wrote $layout_dir/comparator.gds"
quit -noprompt
