# Follower core layout

source [file join [file dirname [info script]] devices.tcl]

load follower -silent
box values 0 0 0 0

# Pair row, ABBA between dummies
# Left to right: dummy, outer half, inner half, inner half, outer half, dummy, 2 um of well gap apart.
proc pair_row {outer inner y} {
    global rows_left well_grow well_gap pair_w pair_l half_nf
    set x [expr {$rows_left + $well_grow}]
    set devices {}
    foreach name [list dummy_${outer}_left ${outer}_left ${inner}_left ${inner}_right ${outer}_right dummy_${outer}_right] {
        if {[string match dummy_* $name]} {
            set device [dummy $name $pair_w $pair_l $x $y]
        } else {
            set device [place_device $name sg13_hv_pmos $pair_w $pair_l $half_nf $x $y]
        }
        lappend devices $device
        set x [expr {[device_right $device] + $well_gap + $well_grow}]
    }
    return $devices
}

# Floor plan, bottom to top, with the nets that leave a row on Metal3 spines at the left:
#   row 1  dummy M1 M2 M2 M1 dummy, then Nc   (ABBA, each half in its own n-well on node a)
#   row 2  dummy M3 M4 M4 M3 dummy, then Pa Po   (M4 wells on b, M3 wells on fo, Pa and Po in one VDD well)
#   over Nc, Pa and Po  the kick capacitor on node c (MIM between Metal5 and TopMetal1)
# Inside a row, horizontal Metal2 tracks pick up the source and drain columns through Via1.
# Nc and Pa with Po sit at the ends of the pair rows, so the rows are about equally long.

# Sizes (circuits/follower.spice)
# Each pair device is two halves of ng=4 with 15 um fingers; Pa, Po and Nc keep the
# schematic's fingers, which are those of the bias diodes (6 um wide).
set pair_w 15
set pair_l 4
set half_nf 4
set well_gap 2.0
set pa_w 6
set pa_nf 10
set po_w 6
set po_nf 5
set nc_w 6
set nc_l 12
set nc_nf 5

# Spines
# x of each Metal3 spine, left of the rows; tracks run left to them.
set spine_pitch 2.0
set spine(a) 0.0
set spine(b) [expr {$spine(a) + $spine_pitch}]
set spine(c) [expr {$spine(b) + $spine_pitch}]
set spine(fo) [expr {$spine(c) + $spine_pitch}]
set spine(vss) [expr {$spine(fo) + $spine_pitch}]
set rows_left [expr {$spine(vss) + $spine_width + 3.0}]

# Row 1: M1 and M2, ABBA
set y1 0.0
lassign [pair_row m1 m2 $y1] row1_dummy_left m1_left m2_left m2_right m1_right row1_dummy_right
set row_right [device_right $row1_dummy_right]

# Row 1: Nc in the substrate, its own tap ring
set x [expr {$row_right + $well_gap + $well_grow}]
set nc [place_device nc sg13_hv_nmos $nc_w $nc_l $nc_nf $x $y1]
set nc_right [expr {[column_x $nc $nc_nf] + 0.5}]

# Row 1 tracks: c, vss, a, b
# c and vss are the lowest, within Nc's 6 um fingers.
set track1(c) [expr {$y1 + 2.0}]
set track1(vss) [expr {$y1 + 5.0}]
set track1(a) [expr {$y1 + 8.0}]
set track1(b) [expr {$y1 + 11.0}]
foreach net {a b} {
    track $spine(a) $row_right $track1($net)
    spine_via $spine($net) $track1($net)
}
foreach net {vss c} {
    track $spine(a) $nc_right $track1($net)
    spine_via $spine($net) $track1($net)
}

# Row 1 sources and wells on a
foreach device [list $m1_left $m2_left $m2_right $m1_right] {source_and_well $device $track1(a)}
foreach device [list $row1_dummy_left $row1_dummy_right] {
    columns_to_track $device 0 $track1(a)
}

# Row 1 drains: M1 to vss, M2 to b
foreach device [list $m1_left $m1_right] {columns_to_track $device 1 $track1(vss)}
foreach device [list $m2_left $m2_right] {columns_to_track $device 1 $track1(b)}

# Nc: source and tap ring on vss, drain on c
# Five fingers end on a drain column, so only column 0 meets the ring.
columns_to_track $nc 0 $track1(vss)
tie_well_left $nc
columns_to_track $nc 1 $track1(c)

# Row 1 gates: M2 diode to b, M1 to the vin bus, vbn on Nc
foreach device [list $m2_left $m2_right] {gate_to_track $device $track1(b)}
set vin_bus [expr {$y1 + $pair_w + 2.0}]
track $spine(a) [expr {[column_x $m1_right 1] + 0.3}] $vin_bus
foreach device [list $m1_left $m1_right] {
    set cx [column_x $device 1]
    paint_box metal2 [expr {$cx - 0.3}] [gate_low $device] [expr {$cx + 0.3}] [expr {$vin_bus + 0.5}]
}
paint_box metal2 [expr {[column_x $nc 0] - 0.1}] [gate_low $nc] [expr {[column_x $nc $nc_nf] + 0.1}] [gate_high $nc]

# Row 2: M3 and M4, ABBA, above the row-1 wells
set y2 [expr {[device_top $m1_left] + $well_gap + $well_grow}]
lassign [pair_row m3 m4 $y2] row2_dummy_left m3_left m4_left m4_right m3_right row2_dummy_right

# Row 2: Pa and Po in one VDD well, their tops level so one line takes both gates
set x [expr {$row_right + $well_gap + $well_grow}]
set pa [place_device pa sg13_hv_pmos $pa_w 4 $pa_nf $x $y2]
set x [expr {[device_right $pa] + $well_grow + 0.5}]
set po [place_device po sg13_hv_pmos $po_w 4 $po_nf $x [expr {$y2 + $pa_w - $po_w}]]
paint_box nwell [device_left $pa] [expr {$y2 - $well_grow}] [device_right $po] [device_top $po]
set po_right [expr {[column_x $po $po_nf] + 0.5}]

# Row 2 tracks: a, fo, b, c, vss, vdd
# Track a, which only Pa takes, is the lowest and ends at Pa's last drain column, short of Po.
# Pa and Po are 6 um tall, so their vdd track lies within their fingers, right of the pair row
# where b ends.
set track2(a) [expr {$y2 + 1.0}]
set track2(fo) [expr {$y2 + 3.1}]
set track2(b) [expr {$y2 + 5.8}]
set track2(c) [expr {$y2 + 8.2}]
set track2(vss) [expr {$y2 + 10.6}]
set track2(vdd) [expr {$y2 + 5.2}]
foreach net {b c vss} {
    track $spine(a) $row_right $track2($net)
    spine_via $spine($net) $track2($net)
}
track $spine(a) [expr {[column_x $pa [expr {$pa_nf - 1}]] + 0.5}] $track2(a)
spine_via $spine(a) $track2(a)
track $spine(a) $po_right $track2(fo)
spine_via $spine(fo) $track2(fo)
track [expr {[column_x $pa 0] - 0.5}] $po_right $track2(vdd)

# Row 2 sources and wells: M3 on fo, M4 on b
foreach device [list $m3_left $m3_right] {source_and_well $device $track2(fo)}
foreach device [list $m4_left $m4_right] {source_and_well $device $track2(b)}
foreach device [list $row2_dummy_left $row2_dummy_right] {
    columns_to_track $device 0 $track2(fo)
}

# Row 2 drains: M3 to vss, M4 to c
foreach device [list $m3_left $m3_right] {columns_to_track $device 1 $track2(vss)}
foreach device [list $m4_left $m4_right] {columns_to_track $device 1 $track2(c)}

# Pa and Po: sources and the well on vdd, drains on a and fo
# Po's five fingers end on a drain column, so its well ties at column 0, beside Pa.
foreach device [list $pa $po] {columns_to_track $device 0 $track2(vdd)}
tie_well_left $pa
tie_well_left $po
columns_to_track $pa 1 $track2(a)
columns_to_track $po 1 $track2(fo)

# Row 2 gates: M3 and M4 on c, vbp across Pa and Po
set low [gate_low $m3_left]
set high [gate_high $m3_left]
paint_box metal2 $spine(a) $low [column_x $m3_right $half_nf] $high
paint_box via2 [expr {$spine(c) + 0.2}] [expr {$low + 0.045}] [expr {$spine(c) + $spine_width - 0.2}] [expr {$high - 0.045}]
paint_box metal2 [column_x $pa 0] [gate_low $pa] [column_x $po $po_nf] [gate_high $pa]

# Spines
set top [expr {$high + 0.5}]
foreach net {a b c fo vss} {
    paint_box metal3 $spine($net) $y1 [expr {$spine($net) + $spine_width}] $top
}

# Kick capacitor on node c
# The MIM lies over Nc, Pa and Po, clear of the matched pairs, so it takes no area of its own.
# Its Metal5 bottom plate is vss and TopMetal1 top plate c, as in the schematic (top plate first).
# The generator's box is the bottom plate, 0.6 um around the MIM (MIM.c), and lands with its
# lower-left corner on the box set here. No guard ring: 'guard 1' makes it a cap_rfcmim.
set kick_w 26
set plate_margin 0.6
set plate_left [expr {$row_right + 2.1}]
set plate_bottom [expr {$track1(vss) - $plate_margin}]
box [um $plate_left] [um $plate_bottom] [um $plate_left] [um $plate_bottom]
magic::gencell sg13g2::cap_cmim kick w $kick_w l $kick_w
set mim_left [expr {$plate_left + $plate_margin}]

# Bottom plate to the vss track over Nc
set x [expr {([column_x $nc 0] + [column_x $nc 1]) / 2.0}]
set y $track1(vss)
paint_box metal3 $x $y [expr {$x + 2.0}] [expr {$y + 1.0}]
paint_box metal4 [expr {$x + 1.0}] $y [expr {$x + 3.0}] [expr {$y + 1.0}]
via_square via2 $x $y
via_square via3 [expr {$x + 1.0}] $y
via_square via4 [expr {$x + 2.0}] $y

# Top plate to the c track, left of the bottom plate
# The stack climbs from the row-1 c track in the gap between the pair row and Nc to a Metal5
# island 0.9 um from the bottom plate, and a TopMetal1 strip runs from there to the top plate.
set x [expr {$row_right + 0.2}]
set y $track1(c)
paint_box metal3 $x $y [expr {$x + 1.0}] [expr {$y + 3.0}]
paint_box metal4 $x [expr {$y + 2.0}] [expr {$x + 1.0}] [expr {$y + 5.0}]
paint_box metal5 $x [expr {$y + 4.0}] [expr {$x + 1.0}] [expr {$y + 6.0}]
via_square via2 $x $y
via_square via3 $x [expr {$y + 2.0}]
via_square via4 $x [expr {$y + 4.0}]
via_square via5 $x [expr {$y + 5.0}] 0.1
# TopMetal1 is at least 1.64 um wide (TM1.a).
set centre_y [expr {$y + 5.5}]
paint_box metal6 [expr {$x + 0.5 - 0.82}] [expr {$centre_y - 0.82}] [expr {$mim_left + 1.0}] [expr {$centre_y + 0.82}]

set half [expr {$track_height / 2.0}]
port_label vin metal2 [expr {$spine(a) + 1.0}] [expr {$vin_bus + $half}]
port_label fo metal3 [expr {$spine(fo) + 0.5}] [expr {$top - 1.0}]
port_label b metal3 [expr {$spine(b) + 0.5}] [expr {$top - 1.0}]
port_label vbp metal2 [expr {[column_x $pa 0] + 1.0}] [expr {([gate_low $pa] + [gate_high $pa]) / 2.0}]
port_label vbn metal2 [expr {[column_x $nc 0] + 1.0}] [expr {([gate_low $nc] + [gate_high $nc]) / 2.0}]
port_label vdd metal2 [expr {[column_x $pa 0] + 0.5}] [expr {$track2(vdd) + $half}]
port_label vss metal3 [expr {$spine(vss) + 0.5}] [expr {$top - 1.0}]

# Port order as in circuits/follower.spice
set index 1
foreach name {vin fo b vbp vbn vdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
puts "follower: box [box values]"
gds write $layout_dir/follower.gds
puts "follower: wrote $layout_dir/follower.gds"
quit -noprompt
