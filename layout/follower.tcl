# Follower core layout

source [file join [file dirname [info script]] devices.tcl]

load follower -silent
box values 0 0 0 0

# Floor plan, bottom to top, in one column with the nets on Metal3 spines at the left:
#   row 1  dummy M1 M2 dummy   (wells on a)
#   row 2  dummy M2 M1 dummy   (wells on a)
#   row 3  dummy M3 M4 dummy   (M3 wells on fo, M4 wells on b)
#   row 4  dummy M4 M3 dummy
#   row 5  Nc                  (substrate, its own tap ring)
#   row 6  Pa                  (one VDD well with Po)
#   row 7  Po
#   over rows 5 to 7  the kick capacitor on node c (MIM between Metal5 and TopMetal1)
# Rows 1 and 2 hold M1 and M2 as a cross-coupled quad, common-centroid, each half in its own
# n-well; rows 3 and 4 hold M3 and M4 the same way. Inside a row, horizontal Metal2 tracks pick up
# the source and drain columns through Via1.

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
set spine_pitch 2.0
set spine(a) 0.0
set spine(b) [expr {$spine(a) + $spine_pitch}]
set spine(c) [expr {$spine(b) + $spine_pitch}]
set spine(fo) [expr {$spine(c) + $spine_pitch}]
set spine(vss) [expr {$spine(fo) + $spine_pitch}]
set rows_left [expr {$spine(vss) + $spine_width + 3.0}]

# Track from a spine to x, with its Via2
proc spine_track {net x track_y} {
    global spine spine_low spine_high track_height
    track $spine($net) $x $track_y
    spine_via $spine($net) $track_y
    set top [expr {$track_y + $track_height}]
    if {![info exists spine_low($net)] || $track_y < $spine_low($net)} {set spine_low($net) $track_y}
    if {![info exists spine_high($net)] || $top > $spine_high($net)} {set spine_high($net) $top}
}

# Pair row between dummies
# Left to right: dummy, first half, second half, dummy, 2 um of well gap apart.
proc pair_row {first second y} {
    global rows_left well_grow well_gap pair_w pair_l half_nf
    set x [expr {$rows_left + $well_grow}]
    set devices {}
    foreach name [list dummy_${first} $first $second dummy_${second}] {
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

# Next row, a well gap above a device
proc row_above {device} {
    global well_gap well_grow
    return [expr {[device_top $device] + $well_gap + $well_grow}]
}

# Pair row tracks, relative to the row
# a lies in the rows of M1 and M2, c in those of M3 and M4.
set pair_track(fo) 2.0
set pair_track(vss) 5.0
set pair_track(a) 8.0
set pair_track(c) 8.0
set pair_track(b) 11.0

# Rows 1 and 2: M1 and M2, each half in its own well on a
# Each row's M1 gates rise to a vin bus above the row; a Metal3 link right of the rows joins the
# two buses.
set y 0.0
set vin_buses {}
foreach {first second} {m1_lower m2_lower m2_upper m1_upper} {
    set row [pair_row $first $second $y]
    lassign $row dummy_left first_half second_half dummy_right
    set row_right [device_right $dummy_right]
    if {[string match m1* $first]} {
        set m1 $first_half
        set m2 $second_half
    } else {
        set m1 $second_half
        set m2 $first_half
    }
    foreach net {vss a b} {spine_track $net $row_right [expr {$y + $pair_track($net)}]}
    # sources, wells and dummies on a
    foreach device [list $m1 $m2] {source_and_well $device [expr {$y + $pair_track(a)}]}
    foreach device [list $dummy_left $dummy_right] {columns_to_track $device 0 [expr {$y + $pair_track(a)}]}
    # M1 drains to vss, M2 drains and gates to b
    columns_to_track $m1 1 [expr {$y + $pair_track(vss)}]
    columns_to_track $m2 1 [expr {$y + $pair_track(b)}]
    gate_to_track $m2 [expr {$y + $pair_track(b)}]
    # M1 gate to the vin bus
    set vin_bus [expr {$y + $pair_w + 2.0}]
    set cx [column_x $m1 1]
    track [expr {$cx - 0.3}] [expr {$row_right + 1.5}] $vin_bus
    paint_box metal2 [expr {$cx - 0.3}] [gate_low $m1] [expr {$cx + 0.3}] [expr {$vin_bus + 0.5}]
    lappend vin_buses $vin_bus
    set y [row_above $first_half]
}
set link_x [expr {$row_right + 0.5}]
lassign $vin_buses vin_low vin_high
paint_box metal3 $link_x $vin_low [expr {$link_x + 1.0}] [expr {$vin_high + $track_height}]
foreach bus_y $vin_buses {spine_via $link_x $bus_y}

# Rows 3 and 4: M3 and M4, M3 wells on fo, M4 wells on b
# The gate strips of each row share one Metal2 line to the c spine.
foreach {first second} {m3_lower m4_lower m4_upper m3_upper} {
    set row [pair_row $first $second $y]
    lassign $row dummy_left first_half second_half dummy_right
    if {[string match m3* $first]} {
        set m3 $first_half
        set m4 $second_half
    } else {
        set m3 $second_half
        set m4 $first_half
    }
    foreach net {fo vss c b} {spine_track $net $row_right [expr {$y + $pair_track($net)}]}
    # sources and wells: M3 on fo, M4 on b, dummies on fo
    source_and_well $m3 [expr {$y + $pair_track(fo)}]
    source_and_well $m4 [expr {$y + $pair_track(b)}]
    foreach device [list $dummy_left $dummy_right] {columns_to_track $device 0 [expr {$y + $pair_track(fo)}]}
    # drains: M3 to vss, M4 to c
    columns_to_track $m3 1 [expr {$y + $pair_track(vss)}]
    columns_to_track $m4 1 [expr {$y + $pair_track(c)}]
    # gates on c
    set low [gate_low $m3]
    set high [gate_high $m3]
    paint_box metal2 $spine(c) $low [column_x $second_half $half_nf] $high
    paint_box via2 [expr {$spine(c) + 0.2}] [expr {$low + 0.045}] [expr {$spine(c) + $spine_width - 0.2}] [expr {$high - 0.045}]
    set spine_high(c) [expr {max($spine_high(c), $high)}]
    set y [row_above $first_half]
}
set pair_top [device_top $first_half]

# Row 5: Nc, source and tap ring on vss, drain on c
# Five fingers end on a drain column, so only column 0 meets the ring.
set x [expr {$rows_left + $well_grow}]
set nc [place_device nc sg13_hv_nmos $nc_w $nc_l $nc_nf $x $y]
set nc_right [expr {[column_x $nc $nc_nf] + 0.5}]
set nc_track(c) [expr {$y + 2.0}]
set nc_track(vss) [expr {$y + 5.0}]
foreach net {c vss} {spine_track $net $nc_right $nc_track($net)}
columns_to_track $nc 0 $nc_track(vss)
tie_well_left $nc
columns_to_track $nc 1 $nc_track(c)
paint_box metal2 [expr {[column_x $nc 0] - 0.1}] [gate_low $nc] [expr {[column_x $nc $nc_nf] + 0.1}] [gate_high $nc]

# Rows 6 and 7: Pa below Po in one VDD well
# The rings of both sit on vdd, so they may lie closer than two wells of different nets.
set pa [place_device pa sg13_hv_pmos $pa_w 4 $pa_nf $x [row_above $nc]]
set po [place_device po sg13_hv_pmos $po_w 4 $po_nf $x [expr {[device_top $pa] + $well_grow + 0.5}]]
paint_box nwell [device_left $pa] [expr {[dict get $pa y] - $well_grow}] [device_right $pa] [device_top $po]

# Pa and Po tracks: drain low, vdd high
foreach {device net} [list $pa a $po fo] {
    set device_y [dict get $device y]
    set nf [dict get $device nf]
    set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
    set drain_y [expr {$device_y + 1.0}]
    set vdd_y($net) [expr {$device_y + 4.0}]
    spine_track $net [expr {[column_x $device $last_drain] + 0.5}] $drain_y
    columns_to_track $device 1 $drain_y
    columns_to_track $device 0 $vdd_y($net)
    tie_well_left $device
}

# Po to Pa: vdd and vbp links right of Po
# Po's vdd track and gate line run on to two Metal3 links down to Pa's vdd track and gate line.
set vdd_link [expr {[device_right $po] + 1.0}]
set vbp_link [expr {$vdd_link + 2.5}]
track [expr {[column_x $pa 0] - 0.5}] [expr {[column_x $pa $pa_nf] + 0.5}] $vdd_y(a)
track [expr {[column_x $po 0] - 0.5}] [expr {$vdd_link + 1.0}] $vdd_y(fo)
paint_box metal3 $vdd_link $vdd_y(a) [expr {$vdd_link + 1.0}] [expr {$vdd_y(fo) + $track_height}]
foreach link_y [list $vdd_y(a) $vdd_y(fo)] {spine_via $vdd_link $link_y}
paint_box metal2 [expr {[column_x $pa 0] - 0.1}] [gate_low $pa] [expr {[column_x $pa $pa_nf] + 0.1}] [gate_high $pa]
paint_box metal2 [expr {[column_x $po 0] - 0.1}] [gate_low $po] [expr {$vbp_link + 1.0}] [gate_high $po]
paint_box metal3 $vbp_link [gate_low $pa] [expr {$vbp_link + 1.0}] [gate_high $po]
foreach device [list $pa $po] {
    paint_box via2 [expr {$vbp_link + 0.2}] [expr {[gate_low $device] + 0.045}] \
        [expr {$vbp_link + 0.8}] [expr {[gate_high $device] - 0.045}]
}

# Spines
foreach net {a b c fo vss} {
    paint_box metal3 $spine($net) $spine_low($net) [expr {$spine($net) + $spine_width}] $spine_high($net)
}

# Kick capacitor on node c
# The MIM lies over Nc, Pa and Po, clear of the matched pairs, so it takes no area of its own.
# Its Metal5 bottom plate is vss and TopMetal1 top plate c, as in the schematic (top plate first).
# The generator's box is the bottom plate, 0.6 um around the MIM (MIM.c), and lands with its
# lower-left corner on the box set here. No guard ring: 'guard 1' makes it a cap_rfcmim.
set kick_w 26
set plate_margin 0.6
set plate_side [expr {$kick_w + 2.0 * $plate_margin}]
set plate_left [expr {[device_right $nc] - $plate_side}]
set plate_bottom [expr {[dict get $nc y] - $well_grow}]
box [um $plate_left] [um $plate_bottom] [um $plate_left] [um $plate_bottom]
magic::gencell sg13g2::cap_cmim kick w $kick_w l $kick_w
set mim_left [expr {$plate_left + $plate_margin}]

# Bottom plate to Nc's vss track
set x [expr {$plate_left + 1.0}]
set y $nc_track(vss)
paint_box metal3 $x $y [expr {$x + 2.0}] [expr {$y + 1.0}]
paint_box metal4 [expr {$x + 1.0}] $y [expr {$x + 3.0}] [expr {$y + 1.0}]
via_square via2 $x $y
via_square via3 [expr {$x + 1.0}] $y
via_square via4 [expr {$x + 2.0}] $y

# Top plate to Nc's c track, left of the bottom plate
# The stack climbs from the c track to a Metal5 island 0.9 um from the bottom plate, and a
# TopMetal1 strip runs from there to the top plate.
set x [expr {$plate_left - 1.9}]
set y $nc_track(c)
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

# Ports
set half [expr {$track_height / 2.0}]
port_label vin metal2 [expr {$link_x - 1.0}] [expr {$vin_low + $half}]
foreach net {fo b vss} {
    port_label $net metal3 [expr {$spine($net) + 0.5}] [expr {$spine_high($net) - 1.0}]
}
port_label vbp metal2 [expr {[column_x $pa 0] + 1.0}] [expr {([gate_low $pa] + [gate_high $pa]) / 2.0}]
port_label vbn metal2 [expr {[column_x $nc 0] + 1.0}] [expr {([gate_low $nc] + [gate_high $nc]) / 2.0}]
port_label vdd metal2 [expr {[column_x $pa 0] + 0.5}] [expr {$vdd_y(a) + $half}]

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
