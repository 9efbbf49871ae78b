# Level shifter layout

source [file join [file dirname [info script]] rows.tcl]

# Drawn one-output shifter, placed as it is
place_subcell level_shift_single level_shift

# Floor plan
# The one-output shifter's leak device makes it 90 um tall, with room above its rows and plates
# beside the leak. The complement stage fills that room from just above the subcell's plates
# (free_bottom, from its pins file), which keeps mid short, and the block keeps the subcell's box:
#   channel 1  columns and rings: midb, vss, vdd, outb
#   row 1      XNmid, XPmid, XNoutb, XPoutb
#   channel 2  gates: mid, midb
#   plate      XCoutb over row 1
# mid, vss and vdd rise on the subcell's own spines, drawn higher; midb and outb have spines of
# their own right of them.
lassign $cell_box cell_left cell_bottom cell_right cell_top
set rows_left 6.0
foreach net {mid vss vdd} {set spine($net) [lindex $pin($net) 0]}
set spine(midb) [expr {$cell_right + 0.4}]
set spine(outb) [expr {$spine(midb) + 1.0}]

set channel_gates(1) {}
set channel_columns(1) {midb vss vdd outb}
set channel_gates(2) {mid . midb}
set channel_columns(2) {}

# Channel 1, then row 1
set channel_top [lay_channel 1 $free_bottom]
set row_channel 1
set row_y [expr {$channel_top + 1.3}]
set row_top $row_y
set cursor [expr {$rows_left + $well_grow}]
set n_mid [put n_mid sg13_hv_nmos 1 0.45 1]
set p_mid [put p_mid sg13_hv_pmos 2 0.4 1]
set n_outb [put n_outb sg13_hv_nmos 4 0.45 1]
set p_outb [put p_outb sg13_hv_pmos 8 0.4 1]
if {$cursor > [lindex $pin(mid) 0]} {error "complement stage reaches the subcell's spines"}

foreach {device rail drain input} [list $n_mid vss midb mid $p_mid vdd midb mid \
        $n_outb vss outb midb $p_outb vdd outb midb] {
    tie_well_left $device
    column_down $device 0 $rail
    column_down $device 1 $drain
    gate_up $device $input
}

# Channel 2 and the tracks
set channel_top [lay_channel 2 [expr {$row_top + 0.4}]]
draw_gates 2
if {$channel_top > $cell_top} {error "complement stage above the subcell's box"}
draw_tracks

# Subcell spines drawn up to the new tracks
foreach net {mid vss vdd} {
    set spine_low($net) [lindex $pin($net) 1]
}

# Plate XCoutb (outb over vdd), over row 1
set plate_x [expr {[dict get $n_outb x] + 1.0}]
set plate_y [expr {$row_y + 3.2}]
lassign [plate outb_plate 4 $plate_x $plate_y] bottom top
spine_link vdd [lindex $bottom 0] [expr {[lindex $bottom 1] + 0.2}]
spine_link outb [expr {[lindex $top 0] + 1.0}] [expr {[lindex $top 1] + 0.2}]
draw_spines

# Ports: the subcell's pins, covered in the top cell, and the new outb
foreach net {in inb dvdd} {
    lassign $pin($net) x1 y1 x2 y2
    paint_box metal2 $x1 $y1 $x2 $y2
    port_label $net metal2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
foreach net {out vdd vss} {
    lassign $pin($net) x1 y1 x2 y2
    paint_box metal3 $x1 $y1 $x2 [expr {$y1 + 1.0}]
    port_label $net metal3 [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.5}]
}
port_label outb metal3 [expr {$spine(outb) + 0.3}] [expr {$spine_low(outb) + 0.3}]

# Port order as in circuits/level_shift.spice
set index 1
foreach name {in inb out outb vdd dvdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
set file [open $layout_dir/level_shift.pins.tcl w]
foreach net {in inb dvdd out vdd vss} {puts $file [list set pin($net) $pin($net)]}
puts $file [list set pin(vdd) [list $spine(vdd) $spine_low(vdd) [expr {$spine(vdd) + $spine_wide}] $spine_high(vdd)]]
puts $file [list set pin(vss) [list $spine(vss) $spine_low(vss) [expr {$spine(vss) + $spine_wide}] $spine_high(vss)]]
puts $file [list set pin(outb) [list $spine(outb) $spine_low(outb) [expr {$spine(outb) + $spine_wide}] $spine_high(outb)]]
puts $file [list set cell_box [box values]]
close $file
puts "level_shift: box [box values]"
gds write $layout_dir/level_shift.gds
puts "level_shift: wrote $layout_dir/level_shift.gds"
quit -noprompt
