# One-output level shifter layout

source [file join [file dirname [info script]] rows.tcl]

load level_shift_single -silent
box values 0 0 0 0

# Floor plan, bottom to top, right of the leak device XPleak:
#   channel 1  row 1 columns: vss, mid, out, nodeb, node
#   row 1      XNhold, XNtrue | axis | XNcomp, XNnode, spine mid, XNout
#   channel 2  row 1 gates: nodeb, inb, node, in, mid; row 2 columns: nodeb, node, mid, vdd, out
#   row 2      XPtrue | axis | XPcomp, XPnode, spine mid, XPout
#   channel 3  latch gates, just above XPnode: node, nodeb
#   channel 4  XPout's gate, above XPout: mid
#   plates     XCrise above the nodeb spine, XCout beside it, on Metal4 links to their spines
# XPleak's gate is 80 um long, more than the block may be wide, so it stands upright at the left
# edge and sets the block's height; the rows and plates fill the height beside it.
# node and nodeb stay within the latch: the buffers sit next to the pair, XNhold at the outer edge
# of the true side, and the latch gates take a channel of their own under the top of XPout, so the
# node spine reaches from channel 1 to channel 3 only. Every latch track has an empty slot or a
# quiet net on each side.

# Matching
# The latch is mirrored about one vertical axis: XNtrue and XPtrue on the left, XNcomp and XPcomp
# at the mirrored places on the right, sources at the outer edge and drains at the inner edge, and
# nodeb and node on two spines placed mirror-wise at the axis. Both latch nodes then carry the same
# device and wiring capacitance from the pair, so the latch flips at the same pull-down current
# either way and the rise and fall delays agree. XPleak and XNhold, which set the power-up state,
# are the schematic's own asymmetry and sit outside the pair.

# Channel nets, bottom to top
# The slow edge is node rising through the weak XPcomp, so no track beside node's falls while it
# rises (nodeb, inb, mid).
set channel_gates(1) {}
set channel_columns(1) {vss mid . out . nodeb . node}
set channel_gates(2) {nodeb . inb . node . in mid}
set channel_columns(2) {nodeb node mid vdd out}
set channel_gates(3) {node . nodeb}
set channel_columns(3) {}
set channel_gates(4) {mid}
set channel_columns(4) {}

# Leak device geometry
# The kit's generator puts its gate contact strip 0.145 um from the drain pads of a 0.15 um wide
# finger (M1.b asks 0.18 um), so XPleak is drawn without gate contacts, 1 um inside its ring, and
# the gate gets one poly contact of its own halfway up. Offsets from the origin, measured on the
# generator after the quarter turn: channel x 1.22 to 1.37, poly x 1.04 to 1.55, drain pads
# x 1.215 to 1.375 at y 0.38 (bottom) and 80.82 (top), ring Metal1 right side x 2.51 to 2.67,
# ring top y 81.38 to 81.54, n-well x -0.77 to 3.36.
set leak_w 0.15
set leak_l 80
set leak_guard 1.0
set leak_x 0.77
set leak_well_right [expr {$leak_x + 3.36}]
set rows_left [expr {$leak_well_right + 2.0}]

# Channel 1, then row 1
set channel_top [lay_channel 1 0.0]
set row_channel 1
set row_y [expr {$channel_top + 1.3}]
set row_top $row_y
set y1 $row_y
set cursor [expr {$rows_left + $well_grow}]

# Axis
# The widest twin is XPtrue (l = 2 um); the axis spines sit 1 um right of its well, 1.4 um apart.
# The NMOS pair is narrower and sits closer in, its drains 0.5 um outside the spines.
set pair_x [expr {$cursor + 3.4 + 2 * $well_grow + $device_gap}]
set axis_left [expr {$pair_x + 0.51 + 2.38 + 1.28 + 1.0}]
set spine(nodeb) $axis_left
set spine(node) [expr {$axis_left + 2.0}]
set axis [expr {$axis_left + 1.3}]
set true_x [expr {$axis - 1.8 - 1.34}]
set extras_left [expr {2.0 * $axis - $pair_x + $well_grow + $device_gap + $well_grow}]

# Row 1: hold device at the true side's outer edge, pull-downs mirrored, then the buffers' NMOS
set cursor [expr {$true_x - 3.4 - 2 * $well_grow - $device_gap}]
set n_hold [put n_hold sg13_hv_nmos 0.5 2 1]
set cursor $true_x
set n_true [put n_true sg13_hv_nmos 4 0.45 1]
set n_comp [put_mirror n_comp sg13_hv_nmos 4 0.45 1 $n_true]
set cursor [expr {2.0 * $axis - $true_x + $well_grow + $device_gap + $well_grow}]
set n_node [put n_node sg13_hv_nmos 1 0.45 1]

# mid spine between the latch's buffers and the output buffer, in both rows
set spine(mid) [expr {max([device_right $n_node], $extras_left + 2.57) + 0.6}]
set out_left [expr {$spine(mid) + 0.6 + $device_gap + $well_grow}]
set cursor $out_left
set n_out [put n_out sg13_hv_nmos 4 0.45 1]
set row1_right $cursor

tie_well_left $n_true
column_down $n_true 0 vss
column_down $n_true 1 nodeb
gate_up $n_true in
tie_well_right $n_comp
column_down $n_comp 1 vss
column_down $n_comp 0 node
gate_up $n_comp inb
foreach {device drain input} [list $n_hold node nodeb $n_node mid node $n_out out mid] {
    tie_well_left $device
    column_down $device 0 vss
    column_down $device 1 $drain
    gate_up $device $input
}

# Channel 2, then row 2: pull-ups, mirrored, then the buffers' PMOS
set y2 [next_row 2]
set cursor $pair_x
set p_true [put p_true sg13_hv_pmos 0.5 2 1]
set p_comp [put_mirror p_comp sg13_hv_pmos 0.5 2 1 $p_true]
set cursor $extras_left
set p_node [put p_node sg13_hv_pmos 2 0.4 1]
tie_well_left $p_true
column_down $p_true 0 vdd
column_down $p_true 1 nodeb
gate_up $p_true node
tie_well_right $p_comp
column_down $p_comp 1 vdd
column_down $p_comp 0 node
gate_up $p_comp nodeb
tie_well_left $p_node
column_down $p_node 0 vdd
column_down $p_node 1 mid
gate_up $p_node node

# Channel 3, the latch gates, over the pair and XPnode only
set channel_top [lay_channel 3 [expr {$row_top + 0.4}]]
draw_gates 3

# XPout, its gate on channel 4 above it
set cursor $out_left
set p_out [put p_out sg13_hv_pmos 8 0.4 1]
set row2_right $cursor
tie_well_left $p_out
column_down $p_out 0 vdd
column_down $p_out 1 out
gate_up $p_out mid
set channel_top [lay_channel 4 [expr {max($row_top, $channel_top) + 0.4}]]
draw_gates 4

# Right spines, the ports that level_shift reaches
set right_left [expr {max($row1_right, $row2_right) - $well_grow}]
set index 0
foreach net {out vss vdd} {
    set spine($net) [expr {$right_left + $index * 1.0}]
    incr index
}

# Leak device, upright
# Placed at the row-1 baseline; the quarter turn keeps the lower-left corner of its box.
box [um $leak_x] [um $y1] [um $leak_x] [um $y1]
magic::gencell sg13g2::sg13_hv_pmos leak w $leak_w l $leak_l nf 1 guard 1 topc 0 botc 0 \
    conn_gates 0 full_metal 1 viasrc 0 viadrn 0 viagate 0 set_y_to_guard $leak_guard
select cell leak
clockwise 90
select clear
set lx $leak_x
set ly $y1

# Leak drain (bottom pad) to the nodeb track of channel 1
paint_box metal1 [expr {$lx + 1.15}] [expr {$ly + 0.30}] [expr {$lx + 1.44}] [expr {$ly + 0.78}]
paint_box via1 [expr {$lx + 1.195}] [expr {$ly + 0.44}] [expr {$lx + 1.395}] [expr {$ly + 0.64}]
paint_box metal2 [expr {$lx + 1.145}] $track_y(1,column,nodeb) [expr {$lx + 1.445}] [expr {$ly + 0.70}]
set tracks(1,column,nodeb) [list [expr {$lx + 1.445}] [expr {$lx + 1.445}]]

# Leak source (top pad) to its ring, which is vdd
paint_box metal1 [expr {$lx + 1.215}] [expr {$ly + 80.82}] [expr {$lx + 1.375}] [expr {$ly + 81.45}]

# Tracks
draw_tracks

# Leak gate: one poly contact halfway up, Metal2 out to the dvdd port
set gate_y [expr {$ly + 40.0}]
paint_box poly [expr {$lx + 1.40}] [expr {$gate_y - 0.1}] [expr {$lx + 1.78}] [expr {$gate_y + 0.7}]
paint_box pc [expr {$lx + 1.44}] $gate_y [expr {$lx + 1.74}] [expr {$gate_y + 0.6}]
paint_box metal1 [expr {$lx + 1.44}] $gate_y [expr {$lx + 1.80}] [expr {$gate_y + 0.6}]
paint_box via1 [expr {$lx + 1.52}] [expr {$gate_y + 0.2}] [expr {$lx + 1.72}] [expr {$gate_y + 0.4}]
set dvdd_box [list [expr {$lx + 1.47}] [expr {$gate_y + 0.05}] [expr {$leak_well_right + 1.0}] [expr {$gate_y + 0.55}]]
paint_box metal2 {*}$dvdd_box

# Leak ring to the vdd spine, Metal2 over channel 4
set vdd_y [expr {$channel_top + 1.0}]
paint_box metal1 [expr {$lx + 2.51}] $vdd_y [expr {$lx + 2.94}] [expr {$vdd_y + 0.6}]
paint_box via1 [expr {$lx + 2.64}] [expr {$vdd_y + 0.2}] [expr {$lx + 2.84}] [expr {$vdd_y + 0.4}]
paint_box metal2 [expr {$lx + 2.59}] $vdd_y [expr {$spine(vdd) + $spine_wide}] [expr {$vdd_y + 0.6}]
paint_box via2 [expr {$spine(vdd) + 0.2}] [expr {$vdd_y + 0.2}] [expr {$spine(vdd) + 0.4}] [expr {$vdd_y + 0.4}]
set spine_high(vdd) [expr {$vdd_y + 0.6}]

# Plates
# XCrise (nodeb over vdd) sits over the latch with its top-plate pad at the top of the nodeb spine,
# so nodeb reaches it with no wire of its own; its bottom plate, Metal5 at vdd, is 3 um above the
# latch's Metal3. XCout (out over vss) sits above the rows, right of it, its links clear of XCrise's.
set rise_y [expr {$track_y(3,gate,nodeb) + 2.9 - 0.2}]
set rise_x [expr {$spine(nodeb) - 2.1}]
lassign [plate rise_plate 4 $rise_x $rise_y] bottom top
spine_link vdd [lindex $bottom 0] [expr {[lindex $bottom 1] + 0.2}]
spine_link nodeb [lindex $top 0] [expr {[lindex $top 1] + 0.2}]
set out_x [expr {$rise_x + 4.0 + 4.5}]
set out_y [expr {$vdd_y + 4.5}]
lassign [plate out_plate 3 $out_x $out_y] bottom top
spine_link vss [lindex $bottom 0] [expr {[lindex $bottom 1] + 0.2}]
spine_link out [expr {[lindex $top 0] + 1.0}] [expr {[lindex $top 1] + 0.2}]
draw_spines

# Ports
foreach net {in inb} {
    lassign $tracks(2,gate,$net) low high
    set pin_box($net) [list [expr {$low - 0.15}] $track_y(2,gate,$net) [expr {$low + 0.45}] [expr {$track_y(2,gate,$net) + $track_tall}]]
    port_label $net metal2 [expr {$low + 0.15}] [expr {$track_y(2,gate,$net) + 0.3}]
}
port_label dvdd metal2 [expr {[lindex $dvdd_box 2] - 0.3}] [expr {$gate_y + 0.3}]
foreach net {out mid vdd vss} {
    port_label $net metal3 [expr {$spine($net) + 0.3}] [expr {$spine_low($net) + 0.3}]
}

# Port order as in circuits/level_shift_single.spice
set index 1
foreach name {in inb out mid vdd dvdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell

# Pin rectangles for level_shift
proc write_pins {block nets} {
    global layout_dir spine spine_low spine_high spine_wide
    set file [open $layout_dir/$block.pins.tcl w]
    foreach net $nets {
        puts $file [list set pin($net) [list $spine($net) $spine_low($net) [expr {$spine($net) + $spine_wide}] $spine_high($net)]]
    }
    close $file
}

# Pins and box for level_shift
write_pins level_shift_single {out mid vdd vss}
set file [open $layout_dir/level_shift_single.pins.tcl a]
foreach net {in inb} {puts $file [list set pin($net) $pin_box($net)]}
puts $file [list set pin(dvdd) $dvdd_box]
puts $file [list set cell_box [box values]]
puts $file [list set free_bottom [expr {$out_y + 3.6 + 1.0}]]
close $file
puts "level_shift_single: axis at x = [format %.2f $axis] um, rows at y = [format {%.2f %.2f} $y1 $y2] um"
puts "level_shift_single: box [box values]"
gds write $layout_dir/level_shift_single.gds
puts "level_shift_single: wrote $layout_dir/level_shift_single.gds"
quit -noprompt
