# Share switch layout

source [file join [file dirname [info script]] rows.tcl]

# Drawn level shifter, placed as it is
place_subcell level_shift share_switch

# Floor plan
#   level_shift at the left, its spines at its right edge
#   spines     vss, vdd, gate, gateb, on Metal4 links to the shifter's spines
#   channel 1  columns and rings: vss, out, share, vdd
#   row 1      XNpass, XPpass
#   channel 2  gates: gate, gateb
# The links reach the shifter's spines at heights where the shifter has no Metal4.
lassign $cell_box cell_left cell_bottom cell_right cell_top
set index 0
foreach net {vss vdd gate gateb} {
    set spine($net) [expr {$cell_right + 0.8 + $index * 1.0}]
    incr index
}
set rows_left [expr {$spine(gateb) + 2.0}]

set channel_gates(1) {}
set channel_columns(1) {vss out share vdd}
set channel_gates(2) {gate gateb}
set channel_columns(2) {}

# Channel 1, then row 1
set channel_top [lay_channel 1 28.0]
set row_channel 1
set row_y [expr {$channel_top + 1.3}]
set row_top $row_y
set cursor [expr {$rows_left + $well_grow}]
set pass_n [put pass_n sg13_hv_nmos 3 0.45 1]
set pass_p [put pass_p sg13_hv_pmos 4.5 0.4 1]
foreach {device ring gate} [list $pass_n vss gate $pass_p vdd gateb] {
    column_down $device 0 out
    column_down $device 1 share
    ring_down $device $ring
    gate_up $device $gate
}

# Channel 2 and the tracks
set channel_top [lay_channel 2 [expr {$row_top + 0.4}]]
draw_gates 2
draw_tracks

# Links to the shifter: vss, vdd and gate (its out) low, gateb (its outb) at the bottom of its spine
proc shifter_link {net pin_box y} {
    global spine spine_low spine_high spine_wide
    lassign $pin_box x1 y1 x2 y2
    if {$y < $y1 || $y + 0.6 > $y2} {error "link $net at $y misses the shifter's spine"}
    if {$y < $spine_low($net)} {set spine_low($net) $y}
    spine_link $net $x1 $y
    paint_box via3 [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x1 + 0.4}] [expr {$y + 0.4}]
}
shifter_link vss $pin(vss) 30.0
shifter_link vdd $pin(vdd) 31.2
shifter_link gate $pin(out) 32.4
shifter_link gateb $pin(outb) [expr {[lindex $pin(outb) 1] + 0.3}]
draw_spines

# Ports
foreach net {phase phaseb dvdd} from {in inb dvdd} {
    lassign $pin($from) x1 y1 x2 y2
    paint_box metal2 $x1 $y1 $x2 $y2
    port_label $net metal2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
foreach {key net} {1,column,out out 1,column,share share 1,column,vss vss 1,column,vdd vdd} {
    lassign $tracks($key) low high
    port_label $net metal2 [expr {$high - 0.1}] [expr {$track_y($key) + 0.3}]
}

# Gate nets that the benches probe keep their names
foreach net {gate gateb} {
    box [um [expr {$spine($net) + 0.3}]] [um [expr {$spine_low($net) + 0.3}]] [um [expr {$spine($net) + 0.3}]] [um [expr {$spine_low($net) + 0.3}]]
    label $net c metal3
}

# Port order as in circuits/share_switch.spice
set index 1
foreach name {out share phase phaseb vdd dvdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
puts "share_switch: box [box values]"
gds write $layout_dir/share_switch.gds
puts "share_switch: wrote $layout_dir/share_switch.gds"
quit -noprompt
