# Line switch layout

source [file join [file dirname [info script]] rows.tcl]

load line_switch -silent
box values 0 0 0 0

# Floor plan, bottom to top:
#   channel 1  columns and rings: vss, fo, out, vdd
#   row 1      XNpass (4 fingers of 4 um), XPpass (4 fingers of 6 um)
#   channel 2  gates: drive, driveb
# Even columns of both devices are fo and odd columns out, so each finger conducts between a fo and
# an out column. Every net lies in one channel and needs no spine.

set channel_gates(1) {}
set channel_columns(1) {vss fo out vdd}
set channel_gates(2) {drive driveb}
set channel_columns(2) {}
set rows_left 0.0

# Channel 1, then row 1
set channel_top [lay_channel 1 0.0]
set row_channel 1
set row_y [expr {$channel_top + 1.3}]
set row_top $row_y
set cursor [expr {$rows_left + $well_grow}]
set pass_n [put pass_n sg13_hv_nmos 4 0.45 4]
set pass_p [put pass_p sg13_hv_pmos 6 0.4 4]

# Columns: even on fo, odd on out; rings on their rails
foreach {device ring gate} [list $pass_n vss drive $pass_p vdd driveb] {
    for {set k 0} {$k <= 4} {incr k} {
        column_down $device $k [expr {$k % 2 ? "out" : "fo"}]
    }
    ring_down $device $ring
    gate_up $device $gate 1
}

# Channel 2 and the tracks
set channel_top [lay_channel 2 [expr {$row_top + 0.4}]]
draw_gates 2
draw_tracks

# Ports at the left end of each track
foreach {key net} {1,column,vss vss 1,column,fo fo 1,column,out out 1,column,vdd vdd 2,gate,drive drive 2,gate,driveb driveb} {
    lassign $tracks($key) low high
    port_label $net metal2 [expr {$low + 0.1}] [expr {$track_y($key) + 0.3}]
}

# Port order as in circuits/line_switch.spice
set index 1
foreach name {fo out drive driveb vdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
puts "line_switch: box [box values]"
gds write $layout_dir/line_switch.gds
puts "line_switch: wrote $layout_dir/line_switch.gds"
quit -noprompt
