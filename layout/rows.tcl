# Rows, channels and spines

# Wiring helpers of the shifters and switches, on top of devices.tcl. Devices sit in rows; under
# each row a channel of horizontal Metal2 tracks takes its source and drain columns, and the gate
# tracks of the row below lie in the lower part of the same channel. A net in more than one channel
# runs on a vertical Metal3 spine. Metal4 links reach MIM plates and the spines of a subcell.

source [file join [file dirname [info script]] devices.tcl]

set track_tall 0.6
set track_pitch 1.0
set jumper_half 0.15
set spine_wide 0.6
set device_gap 2.0
set pending_gates {}

# Drawn subcell, placed as it is at the origin of a new parent cell
# Read-only keeps the subcell's GDS exactly as its own script wrote it. Its pins file sets pin(NET),
# cell_box and free_bottom at global level.
proc place_subcell {child parent} {
    global layout_dir
    gds readonly true
    gds read $layout_dir/$child.gds
    gds readonly false
    uplevel #0 [list source $layout_dir/$child.pins.tcl]
    load $parent -silent
    box 0um 0um 0um 0um
    getcell $child
    box values 0 0 0 0
}

# Channel layout
# Returns the top of the channel's last track; sets track_y(CHANNEL,gate|column,NET). A "." is an
# empty slot, which keeps two nets that switch against each other apart. A column net that is also
# a gate net of the channel shares its track.
proc lay_channel {channel base} {
    global channel_gates channel_columns track_y track_pitch
    set y $base
    foreach net $channel_gates($channel) {
        if {$net ne "."} {set track_y($channel,gate,$net) $y}
        set y [expr {$y + $track_pitch}]
    }
    if {[llength $channel_gates($channel)] > 0} {set y [expr {$y + 0.4}]}
    foreach net $channel_columns($channel) {
        if {[info exists track_y($channel,gate,$net)]} {
            set track_y($channel,column,$net) $track_y($channel,gate,$net)
            continue
        }
        if {$net ne "."} {set track_y($channel,column,$net) $y}
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.6}]
}

# Column down to its track
proc column_down {device k net} {
    global row_channel track_y jumper_half
    set cx [column_x $device $k]
    set y [dict get $device y]
    paint_box via1 [expr {$cx - 0.1}] [expr {$y + 0.79}] [expr {$cx + 0.1}] [expr {$y + 0.99}]
    paint_box metal2 [expr {$cx - $jumper_half}] [expr {$y - 0.9}] [expr {$cx + $jumper_half}] [expr {$y + 0.99}]
    drop_to_track $cx [expr {$y - 0.9}] $track_y($row_channel,column,$net)
    extend_track $row_channel column $net $cx
}

# Ring down to its track, through a Metal1 pad outside the ring's left or right side
proc ring_down {device net {side left}} {
    global row_channel track_y jumper_half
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
    drop_to_track $cx [expr {$y - 0.9}] $track_y($row_channel,column,$net)
    extend_track $row_channel column $net $cx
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
        extend_track $channel gate $net $gx
    }
    set pending_gates {}
}

# Row placement, left to right from the cursor
proc put {name type w l nf} {
    global cursor row_y row_top device_gap well_grow
    set device [place_device $name $type $w $l $nf $cursor $row_y]
    set cursor [expr {[device_right $device] + $device_gap + $well_grow}]
    set top [expr {$row_y + $w + 1.57}]
    if {$top > $row_top} {set row_top $top}
    return $device
}

# Ring width, centre line to centre line
proc ring_width {l nf} {
    return [expr {1.02 + $nf * ($l + 0.38)}]
}

# Mirrored twin about the axis
proc put_mirror {name type w l nf twin} {
    global row_y row_top axis
    set x [expr {2.0 * $axis - [dict get $twin x] - [ring_width $l $nf]}]
    set device [place_device $name $type $w $l $nf $x $row_y]
    set top [expr {$row_y + $w + 1.57}]
    if {$top > $row_top} {set row_top $top}
    return $device
}

# Next channel and the row above it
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

# Tracks and spines
# A track runs from its farthest jumper to its spine; spine(NET) holds each spine's x. Returns
# nothing; sets spine_low(NET) and spine_high(NET) and tracks(KEY) as {low high}.
proc draw_tracks {} {
    global reach_low reach_high spine tracks track_y track_tall spine_wide spine_low spine_high
    foreach key [array names reach_low] {
        lassign [split $key ,] channel part net
        set low $reach_low($key)
        set high $reach_high($key)
        if {[info exists spine($net)]} {
            set low [expr {min($low, $spine($net))}]
            set high [expr {max($high, $spine($net) + $spine_wide)}]
        }
        if {[info exists tracks($key)]} {
            lassign $tracks($key) given_low given_high
            set low [expr {min($low, $given_low)}]
            set high [expr {max($high, $given_high)}]
        }
        set tracks($key) [list $low $high]
        lappend channels_of($net) $channel,$part
    }
    foreach net [array names channels_of] {
        if {[llength $channels_of($net)] > 1 && ![info exists spine($net)]} {
            error "net $net spans $channels_of($net) with no spine"
        }
    }
    foreach key [array names tracks] {
        lassign [split $key ,] channel part net
        lassign $tracks($key) low high
        set ty $track_y($key)
        paint_box metal2 [expr {$low - 0.15}] $ty [expr {$high + 0.15}] [expr {$ty + $track_tall}]
        if {[info exists spine($net)]} {
            paint_box via2 [expr {$spine($net) + 0.2}] [expr {$ty + 0.2}] [expr {$spine($net) + 0.4}] [expr {$ty + 0.4}]
            foreach y [list $ty [expr {$ty + $track_tall}]] {
                if {![info exists spine_low($net)] || $y < $spine_low($net)} {set spine_low($net) $y}
                if {![info exists spine_high($net)] || $y > $spine_high($net)} {set spine_high($net) $y}
            }
        }
    }
    foreach net [array names spine] {
        if {![info exists spine_low($net)]} {error "spine $net meets no track"}
    }
}

# Spines, from their lowest track to their highest or to a given top
proc draw_spines {} {
    global spine spine_low spine_high spine_wide
    foreach net [array names spine] {
        paint_box metal3 $spine($net) $spine_low($net) [expr {$spine($net) + $spine_wide}] $spine_high($net)
    }
}

# Metal4 link from a spine at height y to x, with Via3 at the spine
proc spine_link {net x y} {
    global spine spine_wide spine_high
    set sx $spine($net)
    if {$y + 0.6 > $spine_high($net)} {set spine_high($net) [expr {$y + 0.6}]}
    paint_box via3 [expr {$sx + 0.2}] [expr {$y + 0.2}] [expr {$sx + 0.4}] [expr {$y + 0.4}]
    paint_box metal4 [expr {min($sx, $x)}] $y [expr {max($sx + $spine_wide, $x)}] [expr {$y + 0.6}]
}

# MIM plate with its lower-left bottom-plate corner at x y
# Bottom plate (Metal5) through a tab left of it and Via4 to a Metal4 pad, clear of the MIM; top
# plate (TopMetal1) through a 1.64 um strip and TopVia1 down to a Metal5 island 0.9 um under the
# bottom plate, then Via4 to a Metal4 pad. Returns the two Metal4 pads' lower-left corners, bottom
# plate first.
proc plate {name side x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    # bottom plate
    set tab_x [expr {$x - 1.0}]
    paint_box metal5 $tab_x $y [expr {$x + 0.6}] [expr {$y + 1.0}]
    paint_box metal4 $tab_x $y $x [expr {$y + 1.0}]
    via_square via4 $tab_x $y
    # top plate, island under the middle of the plate
    set centre [expr {$x + 0.6 + $side / 2.0}]
    set island_x [expr {$centre - 0.5}]
    set island_y [expr {$y - 0.9 - 2.0}]
    paint_box metal5 $island_x $island_y [expr {$island_x + 1.0}] [expr {$island_y + 2.0}]
    via_square via5 $island_x [expr {$island_y + 1.0}] 0.1
    paint_box metal6 [expr {$centre - 0.82}] [expr {$island_y + 0.68}] [expr {$centre + 0.82}] [expr {$y + 0.6 + $side / 2.0}]
    paint_box metal4 $island_x $island_y [expr {$island_x + 1.0}] [expr {$island_y + 1.0}]
    via_square via4 $island_x $island_y
    return [list [list $tab_x $y] [list $island_x $island_y]]
}
