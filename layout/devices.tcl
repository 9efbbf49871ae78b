# Device placement and wiring

# Helpers that every block's layout script sources: the kit generator's measured geometry,
# device placement, and the tracks and vias that wire columns by hand.

# Output folder, build/layout unless LAYOUT_DIR names another
set layout_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set layout_dir $env(LAYOUT_DIR)}
file mkdir $layout_dir

# Generator geometry
# Measured on the kit's generator for hv devices with the guard ring 0.47 um from the core
# (set_y_to_guard), relative to the origin where the device is placed, which is the ring's
# lower-left centre line: column centres at 0.51 + k (l + 0.38), column ends, gate strip and
# ring edges above the finger width w, and the n-well edges.
# The generator's own ring distance (0.22 um) leaves the hv gate 0.25 um from the tap, short
# of the 0.40 um pSD enclosure, and KLayout flags it at some origins; 0.47 um clears it.
set guard_distance 0.47
set first_column 0.51
set column_extra 0.38
set column_half 0.13
set column_low 0.72
set column_high 0.58
set gate_m1_low 0.765
set gate_m2_low 0.725
set gate_m2_high 1.015
set ring_inner 0.08
set ring_inner_top 1.41
set well_grow 0.77
set well_right 1.28
set well_top 2.26

# Track sizes
set track_height 1.0
set via_width 0.2
set spine_width 1.0

proc um {value} {return [format "%.3fum" $value]}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Device placement
# Returns a dict with the origin and sizes, from which columns and edges follow.
proc place_device {name type w l nf x y {viagate 100}} {
    global guard_distance
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 topc 1 botc 0 \
        conn_gates 1 full_metal 1 viasrc 0 viadrn 0 viagate $viagate set_y_to_guard $guard_distance
    return [dict create x $x y $y w $w l $l nf $nf]
}

proc column_x {device k} {
    global first_column column_extra
    return [expr {[dict get $device x] + $first_column + $k * ([dict get $device l] + $column_extra)}]
}

proc device_right {device} {
    global well_right
    return [expr {[column_x $device [dict get $device nf]] + $well_right}]
}

proc device_left {device} {
    global well_grow
    return [expr {[dict get $device x] - $well_grow}]
}

proc device_top {device} {
    global well_top
    return [expr {[dict get $device y] + [dict get $device w] + $well_top}]
}

# Via1 from a column to a track
proc column_via {device k track_y} {
    global via_width track_height
    set cx [column_x $device $k]
    set half [expr {$via_width / 2.0}]
    paint_box via1 [expr {$cx - $half}] [expr {$track_y + 0.1}] [expr {$cx + $half}] [expr {$track_y + $track_height - 0.1}]
}

# Columns of one parity to a track
# parity 0 takes columns 0, 2, 4 ..., parity 1 takes 1, 3, 5 ...
proc columns_to_track {device parity track_y} {
    for {set k $parity} {$k <= [dict get $device nf]} {incr k 2} {
        column_via $device $k $track_y
    }
}

# Horizontal Metal2 track
proc track {x1 x2 track_y} {
    global track_height
    paint_box metal2 $x1 $track_y $x2 [expr {$track_y + $track_height}]
}

# Via2 where a track meets a spine
proc spine_via {spine_x track_y} {
    global spine_width track_height
    paint_box via2 [expr {$spine_x + 0.2}] [expr {$track_y + 0.2}] \
        [expr {$spine_x + $spine_width - 0.2}] [expr {$track_y + $track_height - 0.2}]
}

# Via in one 1 um square
# TopVia1 takes an inset of 0.1 um: Magic draws its 0.42 um cut 0.1 um inside the painted
# square, so the 0.6 um square of the lower vias would hold no cut at all.
proc via_square {via x y {inset 0.2}} {
    paint_box $via [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + 1.0 - $inset}] [expr {$y + 1.0 - $inset}]
}

# Well tie to column 0
# Metal1 across the gap between the guard ring and the first source column.
proc tie_well_left {device} {
    global ring_inner first_column column_half column_low column_high
    set x [dict get $device x]
    set y [dict get $device y]
    paint_box metal1 [expr {$x + $ring_inner}] [expr {$y + $column_low}] \
        [expr {$x + $first_column - $column_half}] [expr {$y + [dict get $device w] + $column_high}]
}

# Well tie to the last column
proc tie_well_right {device} {
    global column_half column_low column_high
    set cx [column_x $device [dict get $device nf]]
    set y [dict get $device y]
    paint_box metal1 [expr {$cx + $column_half}] [expr {$y + $column_low}] \
        [expr {$cx + 0.43}] [expr {$y + [dict get $device w] + $column_high}]
}

# Sources to a track, and the well to its source
proc source_and_well {device track_y} {
    columns_to_track $device 0 $track_y
    tie_well_left $device
    tie_well_right $device
}

# Dummy, every terminal on its ring
# The gate strip is joined to the ring above it, and both columns to the ring at the sides.
proc dummy {name w l x y {type sg13_hv_pmos}} {
    global gate_m1_low ring_inner_top
    set device [place_device $name $type $w $l 1 $x $y 0]
    tie_well_left $device
    tie_well_right $device
    paint_box metal1 [expr {[column_x $device 0] - 0.08}] [expr {$y + $w + $gate_m1_low}] \
        [expr {[column_x $device 1] + 0.08}] [expr {$y + $w + $ring_inner_top}]
    return $device
}

# Gate strip (Metal2) of a device
proc gate_low {device} {
    global gate_m2_low
    return [expr {[dict get $device y] + [dict get $device w] + $gate_m2_low}]
}
proc gate_high {device} {
    global gate_m2_high
    return [expr {[dict get $device y] + [dict get $device w] + $gate_m2_high}]
}

# Metal3 jumper from a gate strip down to a track
proc gate_to_track {device track_y} {
    global track_height
    set cx [expr {([column_x $device 0] + [column_x $device 1]) / 2.0}]
    set low [gate_low $device]
    set high [gate_high $device]
    paint_box via2 [expr {$cx - 0.3}] [expr {$low + 0.045}] [expr {$cx + 0.3}] [expr {$high - 0.045}]
    paint_box metal3 [expr {$cx - 0.3}] $track_y [expr {$cx + 0.3}] $high
    paint_box via2 [expr {$cx - 0.3}] [expr {$track_y + 0.2}] [expr {$cx + 0.3}] [expr {$track_y + $track_height - 0.2}]
}

# Track extents, grown by each jumper
proc extend_track {channel part net x} {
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

# Port labels on metal
proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
