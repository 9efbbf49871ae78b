# DAC layout

source [file join [file dirname [info script]] devices.tcl]

load dac -silent
box values 0 0 0 0

# Floor plan, bottom to top:
#   tracks   Metal3, one a net: share, vin, vl, vh, vdd, vss
#   switches Nr Pr, Ns Ps, Nl Pl, Nh Ph, each complement pair side by side
#   array    C1 and C2 as 40 unit MIM plates in 10 rows of 4, inside a ring of 32 dummy plates
# Four columns keep the block under 80 um wide, the column's pitch.
# The array lies over the switches and tracks, as the follower's kick capacitor lies over Nc, Pa
# and Po: its Metal5 bottom plates are vss. vin leaves the array on the left and share on the
# right, each on a Metal4 spine down to its track.

# Matching
# C1 (A) and C2 (B) are 20 unit plates each, two of each in every row of ABBA or BAAB, the rows
# mirrored about the array's middle, so both centroids lie on the array's centre and a linear
# gradient in either direction cancels.
# The dummy ring gives every live plate the same neighbours and the same etch on all four sides.
# Its plates are 4 um deep, not a whole unit: a live plate sees only its neighbour's near edge.
# Each plate's top plate reaches the TopMetal1 bus of its own net in the channel above or below it
# through one stub of the same size, and the channels carry vin and share by turns from the bottom
# up. Ten rows give eleven channels, six vin buses and five share buses. The two outer channels
# serve one row each, so the rows are mirrored about the array's middle (rows 4 and 5 are both
# ABBA) and each outer row puts its vin plates in the middle columns; those two vin buses end at
# their last stub, which leaves both nets nearly the same length of bus. The buses leave at
# opposite ends and the two spines mirror each other.
# Bottom plates (Metal5) are all vss and are joined in one strip a row and a frame round the array.

# Unit plates
# 20 plates of 11.18 um square are 2500 um2, the 3.75 pF of C2. For each transfer to halve the
# distance to the reference, C1 with share's wiring and switches must equal C2 with vin's wiring and
# switches and the loads on vin (the follower's 20.5 fF and the comparator's input), less twice the
# 12 fF from share to vin, which adds its part of each p1 step to vin. Share also has two switches
# more than vin. In ten rows vin has one bus more than share, and its wiring to vss is 4.0 fF over
# share's, where in five rows it was 3.6 fF under; with C1's plates at C2's size the channel with
# every block extracted read a ratio of 0.49910 at tt. C1's plates are therefore 20 nm wider: the channel reads 0.49995 and the DAC alone into
# the follower's load 0.50077 (10 nm on all twenty C1 plates, 6.7 fF, moves either by about 0.0004).
# Twenty plates of one size keep the centroid and the same edge per plate, where one small plate
# taken off or added would not.
set unit_c2 11.18
set unit_c1 11.20
set unit_dummy $unit_c2
set dummy_depth 4.0
set unit_max [expr {max($unit_c2, $unit_c1)}]
set plate_margin 0.6

# Top plate strip
# The generator's TopMetal1 top plate covers the whole MIM by default, which put 44 fF between share
# and vin along the edges of neighbouring plates and the buses. Its contact coverage (ccov) narrows
# it to a 2.7 um strip down the middle of the MIM, in line with the stub; the MIM and its value are
# unchanged. The coverage is a share of the plate's width, so each plate gets its own.
set strip_width 2.7

# Pitches
# MIM to MIM 2.2 um across a column; 6 um across a channel holds a 2 um TopMetal1 bus with 2 um
# to the MIM on each side (MIM.e asks 0.6 um, TopMetal1 to the top plates 1.64 um).
set column_pitch [expr {$unit_max + 2.2}]
set bus_width 2.0
set channel [expr {2.0 * 2.0 + $bus_width}]
set row_pitch [expr {$unit_max + $channel}]
set stub_width 3.0
set rows 10
set columns 4

# Snap to the 5 nm grid
proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

# Array origin
# The frame's lower-left corner; the live plates' slots follow from it.
set frame 3.6
set frame_left 3.0
set frame_bottom -11.0
set column_0 [expr {$frame_left + $frame + $dummy_depth + 2.2 + $unit_max / 2.0}]
set row_0 [expr {$frame_bottom + $frame + $dummy_depth + $channel + $unit_max / 2.0}]
proc slot_x {c} {
    global column_0 column_pitch
    return [expr {$column_0 + $c * $column_pitch}]
}
proc slot_y {r} {
    global row_0 row_pitch
    return [expr {$row_0 + $r * $row_pitch}]
}

# One plate centred on a point
# The generator lands its bottom plate's lower-left corner on the box; the MIM is 0.6 um inside.
proc plate_at {name w l x y} {
    global plate_margin strip_width
    set coverage [expr {min(100, round(100.0 * $strip_width / ($w - 0.4)))}]
    set left [snap [expr {$x - $w / 2.0 - $plate_margin}]]
    set bottom [snap [expr {$y - $l / 2.0 - $plate_margin}]]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sg13g2::cap_cmim $name w $w l $l ccov $coverage
}
proc plate {name side c r} {
    plate_at $name $side $side [slot_x $c] [slot_y $r]
}

# Stub from a plate's centre to a bus
proc stub {c r bus_y} {
    global stub_width bus_width
    set x [slot_x $c]
    set y [slot_y $r]
    set half [expr {$stub_width / 2.0}]
    if {$bus_y > $y} {
        paint_box metal6 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$bus_y + $bus_width}]
    } else {
        paint_box metal6 [expr {$x - $half}] $bus_y [expr {$x + $half}] $y
    }
}

# Channel k lies under row k; its bus net is vin for even k, share for odd k
proc bus_y {k} {
    global row_pitch bus_width
    return [expr {[slot_y $k] - $row_pitch / 2.0 - $bus_width / 2.0}]
}

# Array pattern, row 0 at the bottom
set pattern {
    {A B B A}
    {B A A B}
    {A B B A}
    {B A A B}
    {A B B A}
    {A B B A}
    {B A A B}
    {A B B A}
    {B A A B}
    {A B B A}
}

# Far stub edge of each channel's bus, seen from its spine
proc reach_bus {k c} {
    global bus_far stub_width
    if {$k % 2 == 0} {
        set edge [expr {[slot_x $c] + $stub_width / 2.0}]
        if {![info exists bus_far($k)] || $edge > $bus_far($k)} {set bus_far($k) $edge}
    } else {
        set edge [expr {[slot_x $c] - $stub_width / 2.0}]
        if {![info exists bus_far($k)] || $edge < $bus_far($k)} {set bus_far($k) $edge}
    }
}

# Live plates and their stubs
set c1_index 0
set c2_index 0
for {set r 0} {$r < $rows} {incr r} {
    set letters [lindex $pattern $r]
    for {set c 0} {$c < $columns} {incr c} {
        set letter [lindex $letters $c]
        if {$letter eq "A"} {
            plate c1_[incr c1_index] $unit_c1 $c $r
            set net share
        } else {
            plate c2_[incr c2_index] $unit_c2 $c $r
            set net vin
        }
        # channel r is below row r, channel r + 1 above it
        if {(($r % 2 == 0) ? "vin" : "share") eq $net} {
            stub $c $r [bus_y $r]
            reach_bus $r $c
        } else {
            stub $c $r [bus_y [expr {$r + 1}]]
            reach_bus [expr {$r + 1}] $c
        }
    }
}

# Array edges, at the dummy ring's MIM
set mim_left [expr {$column_0 - $unit_max / 2.0 - 2.2 - $dummy_depth}]
set mim_right [expr {[slot_x [expr {$columns - 1}]] + $unit_max / 2.0 + 2.2 + $dummy_depth}]
set mim_bottom [expr {$row_0 - $unit_max / 2.0 - $channel - $dummy_depth}]
set mim_top [expr {[slot_y [expr {$rows - 1}]] + $unit_max / 2.0 + $channel + $dummy_depth}]

# Frame of bottom plates, 3.6 um outside the dummy MIM, vss
set frame_right [expr {$mim_right + $frame}]
set frame_top [expr {$mim_top + $frame}]
set inner [expr {$dummy_depth + $plate_margin}]
paint_box metal5 $frame_left $frame_bottom [expr {$mim_left + $inner}] $frame_top
paint_box metal5 [expr {$mim_right - $inner}] $frame_bottom $frame_right $frame_top
paint_box metal5 $frame_left $frame_bottom $frame_right [expr {$mim_bottom + $inner}]
paint_box metal5 $frame_left [expr {$mim_top - $inner}] $frame_right $frame_top

# Row strips of bottom plates
set half_plate [expr {$unit_max / 2.0 + $plate_margin}]
for {set r 0} {$r < $rows} {incr r} {
    paint_box metal5 $frame_left [expr {[slot_y $r] - $half_plate}] $frame_right [expr {[slot_y $r] + $half_plate}]
}

# Dummy ring, both plates on vss
# Each dummy's top plate reaches the frame through an outward stub and one TopVia1.
proc dummy_plate {name w l x y direction} {
    global stub_width
    plate_at $name $w $l $x $y
    set half [expr {$stub_width / 2.0}]
    switch $direction {
        left {
            set reach [expr {$w / 2.0 + 2.6}]
            paint_box metal6 [expr {$x - $reach}] [expr {$y - $half}] $x [expr {$y + $half}]
            via_square via5 [expr {$x - $reach + 0.6}] [expr {$y - 0.5}] 0.1
        }
        right {
            set reach [expr {$w / 2.0 + 2.6}]
            paint_box metal6 $x [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
            via_square via5 [expr {$x + $reach - 1.6}] [expr {$y - 0.5}] 0.1
        }
        down {
            set reach [expr {$l / 2.0 + 2.6}]
            paint_box metal6 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] $y
            via_square via5 [expr {$x - 0.5}] [expr {$y - $reach + 0.6}] 0.1
        }
        up {
            set reach [expr {$l / 2.0 + 2.6}]
            paint_box metal6 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $reach}]
            via_square via5 [expr {$x - 0.5}] [expr {$y + $reach - 1.6}] 0.1
        }
    }
}
set dummy_left [expr {$mim_left + $dummy_depth / 2.0}]
set dummy_right [expr {$mim_right - $dummy_depth / 2.0}]
set dummy_bottom [expr {$mim_bottom + $dummy_depth / 2.0}]
set dummy_top [expr {$mim_top - $dummy_depth / 2.0}]
# bottom and top rows, corners included
for {set c -1} {$c <= $columns} {incr c} {
    if {$c < 0} {
        set x $dummy_left
        set w $dummy_depth
    } elseif {$c == $columns} {
        set x $dummy_right
        set w $dummy_depth
    } else {
        set x [slot_x $c]
        set w $unit_dummy
    }
    dummy_plate dummy_bottom_[expr {$c + 1}] $w $dummy_depth $x $dummy_bottom down
    dummy_plate dummy_top_[expr {$c + 1}] $w $dummy_depth $x $dummy_top up
}
# left and right columns
for {set r 0} {$r < $rows} {incr r} {
    dummy_plate dummy_left_[expr {$r + 1}] $dummy_depth $unit_dummy $dummy_left [slot_y $r] left
    dummy_plate dummy_right_[expr {$r + 1}] $dummy_depth $unit_dummy $dummy_right [slot_y $r] right
}

# Spines, mirrored: vin 1 um left of the frame, share 1 um right of it
set spine_width 2.0
set vin_spine [expr {$frame_left - 1.0 - $spine_width}]
set share_spine [expr {$frame_right + 1.0}]

# Buses
# vin buses run from the vin spine to the far edge of the dummy column, share buses mirror them;
# a bus in an outer channel ends at its last stub.
for {set k 0} {$k <= $rows} {incr k} {
    set y [bus_y $k]
    set outer [expr {$k == 0 || $k == $rows}]
    if {$k % 2 == 0} {
        set end [expr {$outer ? $bus_far($k) : $mim_right}]
        paint_box metal6 $vin_spine $y $end [expr {$y + $bus_width}]
        set x $vin_spine
    } else {
        set end [expr {$outer ? $bus_far($k) : $mim_left}]
        paint_box metal6 $end $y [expr {$share_spine + $spine_width}] [expr {$y + $bus_width}]
        set x $share_spine
    }
    # TopVia1 onto a Metal5 island, Via4 onto the spine
    paint_box metal5 $x $y [expr {$x + $spine_width}] [expr {$y + $bus_width}]
    via_square via5 [expr {$x + 0.5}] [expr {$y + 0.5}] 0.1
    paint_box metal4 $x $y [expr {$x + $spine_width}] [expr {$y + $bus_width}]
    via_square via4 [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Switches
# NMOS w=1.9u l=0.45u and PMOS w=3.8u l=0.4u, one finger each, their bottoms level, each NMOS beside
# its PMOS complement with 2 um of well gap. Column 0 is the left terminal, column 1 the right.
# The row is centred under the array.
set well_gap 2.0
set switch_y 0.0
set pairs {
    {reset dac_reset dac_resetb vin vl}
    {transfer p2 p2b vin share}
    {low p1_low p1_lowb share vl}
    {high p1_high p1_highb share vh}
}
set row_width 0.0
# row width, for centring
foreach pair $pairs {
    set row_width [expr {$row_width + 2 * (0.77 + 2.62 + $well_gap) + 0.5}]
}
set x [snap [expr {([slot_x 0] + [slot_x [expr {$columns - 1}]]) / 2.0 - $row_width / 2.0 + 0.77}]]
set switches {}
foreach pair $pairs {
    lassign $pair name gate gate_b left right
    set n [place_device n_$name sg13_hv_nmos 1.9 0.45 1 $x $switch_y]
    set x [snap [expr {[device_right $n] + $well_gap + 0.77}]]
    set p [place_device p_$name sg13_hv_pmos 3.8 0.4 1 $x $switch_y]
    set x [snap [expr {[device_right $p] + $well_gap + 0.77}]]
    lappend switches [list $n $gate $left $right vss] [list $p $gate_b $left $right vdd]
}

# Tracks, Metal3, 1 um tall
set track_y(share) -2.0
set track_y(vin) -3.5
set track_y(vl) -5.0
set track_y(vh) -6.5
set track_y(vdd) -8.0
set track_y(vss) -9.5
set first [lindex [lindex $switches 0] 0]
set last [lindex [lindex $switches end] 0]
set row_left [expr {[dict get $first x] - 1.0}]
set row_right [expr {[column_x $last 1] + 1.0}]
paint_box metal3 $vin_spine $track_y(vin) $row_right [expr {$track_y(vin) + 1.0}]
paint_box metal3 $row_left $track_y(share) [expr {$share_spine + $spine_width}] [expr {$track_y(share) + 1.0}]
paint_box metal3 $frame_left $track_y(vss) $row_right [expr {$track_y(vss) + 1.0}]
foreach net {vl vh vdd} {
    paint_box metal3 $row_left $track_y($net) $row_right [expr {$track_y($net) + 1.0}]
}

# Metal2 riser from a point down to a track, Via2 at the track
proc riser {x top net} {
    global track_y
    set y $track_y($net)
    paint_box metal2 [expr {$x - 0.15}] [expr {$y + 0.2}] [expr {$x + 0.15}] $top
    paint_box via2 [expr {$x - 0.1}] [expr {$y + 0.2}] [expr {$x + 0.1}] [expr {$y + 0.8}]
}

# Columns and rings to their tracks, gate lines
# A ring is tied through a Metal1 pad on its left side, 0.7 um out, with Via1 to a riser.
foreach switch $switches {
    lassign $switch device gate left right ring
    set y [dict get $device y]
    set top [expr {$y + [dict get $device w] + 0.4}]
    foreach k {0 1} net [list $left $right] {
        set cx [column_x $device $k]
        paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.9}] [expr {$cx + 0.1}] $top
        riser $cx [expr {$top + 0.05}] $net
    }
    set rx [dict get $device x]
    paint_box metal1 [expr {$rx - 0.7}] [expr {$y + 0.3}] [expr {$rx + 0.08}] [expr {$y + 1.3}]
    paint_box via1 [expr {$rx - 0.5}] [expr {$y + 0.5}] [expr {$rx - 0.3}] [expr {$y + 1.1}]
    riser [expr {$rx - 0.4}] [expr {$y + 1.2}] $ring
    # gate line in the top cell, for the port label
    paint_box metal2 [expr {[column_x $device 0] - 0.1}] [gate_low $device] \
        [expr {[column_x $device 1] + 0.1}] [gate_high $device]
}

# Spines from the top bus of each net down to its track
foreach net {vin share} x [list $vin_spine $share_spine] {
    set top [expr {$net eq "vin" ? $rows - $rows % 2 : $rows - 1 + $rows % 2}]
    paint_box metal4 $x $track_y($net) [expr {$x + $spine_width}] [expr {[bus_y $top] + $bus_width}]
    paint_box via3 [expr {$x + 0.2}] [expr {$track_y($net) + 0.2}] [expr {$x + $spine_width - 0.2}] [expr {$track_y($net) + 0.8}]
}

# vss: bottom of the frame down to its track
set x [expr {$frame_left + 0.5}]
paint_box metal4 $x [expr {min($track_y(vss), $frame_bottom)}] [expr {$x + 2.0}] \
    [expr {max($track_y(vss) + 1.0, $frame_bottom + 2.0)}]
paint_box via4 [expr {$x + 0.2}] [expr {$frame_bottom + 0.2}] [expr {$x + 1.8}] [expr {$frame_bottom + 1.8}]
paint_box via3 [expr {$x + 0.2}] [expr {$track_y(vss) + 0.2}] [expr {$x + 1.8}] [expr {$track_y(vss) + 0.8}]

# Ports
foreach switch $switches {
    lassign $switch device gate
    port_label $gate metal2 [expr {([column_x $device 0] + [column_x $device 1]) / 2.0}] \
        [expr {([gate_low $device] + [gate_high $device]) / 2.0}]
}
foreach net {vh vl vin vdd vss} {
    port_label $net metal3 [expr {$row_left + 0.5}] [expr {$track_y($net) + 0.5}]
}

# Port order as in circuits/dac.spice
set index 1
foreach name {vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
puts "dac: box [box values]"
gds write $layout_dir/dac.gds
puts "dac: wrote $layout_dir/dac.gds"
quit -noprompt
