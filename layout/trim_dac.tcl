# Trim DAC layout

source [file join [file dirname [info script]] devices.tcl]

load trim_dac -silent
box values 0 0 0 0

# Floor plan, bottom to top:
#   resistor   24 segments under the array, their top ones under the channel
#   channel    Metal3 tracks: unit_gate, reference_drain, reference_gate, vdd, iout; Metal1 vss rail
#   bottom row Xsink, Xreference with Xpass, the balance pair, the six switches
#   unit array 16 rows of 4 units between short dummies, 65 um wide
#   compensation capacitor (MIM between Metal5 and TopMetal1) over the resistor, the channel and
#   the balance source
#
# Matching
# All 64 unit-geometry devices (0.5 um by 12 um) sit in one array of single-finger units, each in
# the kit generator's guard ring, the rings of neighbours overlapping so that every unit sees the
# same surroundings. The array is point-symmetric about its centre: a unit at row r, column c has
# its twin of the same group at row 15 - r, column 3 - c, so a linear gradient of threshold or of
# oxide thickness across the array shifts each group's current by the same share, and the binary
# ratios hold. Groups 1 to 4 and the diode have their centroid on the array's centre. Group 0 has
# one unit, which cannot sit on the centre of an even array: it is one of the four middle units,
# and its twin is the half unit's upper device. The half unit's two devices sit side by side in
# row 7, next to the centre. The diode and group 4 have one unit in every row, each in every column
# four times, so the reference current averages the array as the groups do, and every group has
# as many units in the outer columns as in the inner ones (group 1 has its two in the outer).
# Each row ends in a dummy with every terminal on vss, so that the outer units have a neighbour
# like the inner ones. The dummies are 4 um long, not 12: a unit sees only the near edge of its
# neighbour, the shared ring and the source column, and a whole unit at each end would make the
# array 81 um wide.
#
# Rows, bottom (0) to top (15), columns left to right:
#   D diode, 4 to 0 groups, B balance feed, L and U the half unit's lower and upper device
set rows {
    {D 3 B 4}
    {3 D 4 B}
    {4 B 2 D}
    {B 4 D 2}
    {D B 3 4}
    {1 D 4 B}
    {B 4 D 3}
    {4 L U D}
    {D 0 B 4}
    {3 D 4 B}
    {B 4 D 1}
    {4 3 B D}
    {2 D 4 B}
    {D 2 B 4}
    {B 4 D 3}
    {4 B 3 D}
}
set row_count [llength $rows]
set columns 4
set net_of(4) group4
set net_of(3) group3
set net_of(2) group2
set net_of(1) group1
set net_of(0) group0
set net_of(B) balance_gate
set net_of(U) group_half

# Unit geometry
set unit_w 0.5
set unit_l 12
# Ring to ring, so that neighbouring guard rings overlap exactly
set unit_pitch 13.4
set dummy_l 4
set dummy_pitch [expr {1.02 + $dummy_l + 0.38}]
# Rows are 2.8 um apart, so that their thick-oxide layers overlap (TGO.e asks 0.86 um otherwise)
# and four Metal3 tracks fit below each row.
set row_pitch 2.8
set track_pitch 0.54
set pad_low 0.8
set pad_high 1.0
set gate_line_low 1.225
set gate_line_high 1.515

# Small vias and pads
proc via_at {via cx cy} {
    paint_box $via [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
}

# Via1 on a column, with its Metal2 pad
proc column_pad {x y} {
    global pad_low pad_high
    paint_box via1 [expr {$x - 0.1}] [expr {$y + $pad_low}] [expr {$x + 0.1}] [expr {$y + $pad_high}]
    paint_box metal2 [expr {$x - 0.15}] [expr {$y + $pad_low}] [expr {$x + 0.15}] [expr {$y + $pad_high}]
}

# Metal2 stub from a column pad down to a Metal3 track
# The stub reaches at least 0.5 um below the pad's top, for Metal2's least area (M2.d).
proc stub_down {x y track_y} {
    global pad_high
    column_pad $x $y
    set low [expr {min($track_y - 0.15, $y + $pad_high - 0.5)}]
    paint_box metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$y + $pad_high}]
    via_at via2 $x $track_y
}

# Metal3 track
proc track3 {x1 x2 track_y {half 0.15}} {
    paint_box metal3 $x1 [expr {$track_y - $half}] $x2 [expr {$track_y + $half}]
}

# Metal3 pad between Via2 and Via3, 0.4 um square for Metal3's least area (M3.d)
proc pad3 {x y} {
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Gate strip down to a Metal3 track through a Metal4 stub
proc gate_stub {x device track_y} {
    set low [gate_low $device]
    set high [gate_high $device]
    set cy [expr {($low + $high) / 2.0}]
    via_at via2 $x $cy
    pad3 $x $cy
    via_at via3 $x $cy
    paint_box metal4 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$cy + 0.15}]
    via_at via3 $x $track_y
}

# Bottom row and channel
set bottom_y -10.0
set channel(unit_gate) [expr {$bottom_y - 1.2}]
set channel(reference_drain) [expr {$bottom_y - 2.1}]
set channel(reference_gate) [expr {$bottom_y - 3.0}]
set channel(vdd) [expr {$bottom_y - 3.9}]
set channel(iout) [expr {$bottom_y - 4.8}]
set channel_half 0.2
set rail_low [expr {$bottom_y - 0.9}]
set rail_high [expr {$bottom_y - 0.6}]

# Switches, rings overlapping, under the array's right end
# The Metal4 spine of each group net lands on its switch's drain.
set switch_x 47.5
set switch_pitch 1.85
set switch_nets {group4 group3 group2 group1 group0 group_half}
set switch_ports {sink4 sink3 sink2 sink1 sink0 half}
foreach net $switch_nets {
    set index [lsearch $switch_nets $net]
    set spine_x($net) [expr {$switch_x + $index * $switch_pitch + 0.51 + 0.45 + 0.38}]
}
# Balance pair, the spine lands on its gate line
set balance_x 26.0
set spine_x(balance_gate) [expr {$balance_x + 9.4 + 8.1}]
# unit_gate spine, Metal3 over the left dummies
set gate_spine -3.0

# Unit array
set array_top 0
for {set r 0} {$r < $row_count} {incr r} {
    set y [expr {$r * $row_pitch}]
    set row [lindex $rows $r]
    set track_index 0
    array unset row_track
    array unset track_left
    array unset track_right
    # Row tracks in order of first use, left to right
    foreach symbol $row {
        if {[info exists net_of($symbol)] && ![info exists row_track($net_of($symbol))]} {
            set row_track($net_of($symbol)) [expr {$y - 0.9 + $track_index * $track_pitch}]
            incr track_index
        }
    }
    dummy dummy_${r}_left $unit_w $dummy_l [expr {-$dummy_pitch}] $y sg13_hv_nmos
    dummy dummy_${r}_right $unit_w $dummy_l [expr {$columns * $unit_pitch}] $y sg13_hv_nmos
    for {set c 0} {$c < $columns} {incr c} {
        set symbol [lindex $row $c]
        set x [expr {$c * $unit_pitch}]
        set device [place_device unit_${r}_${c} sg13_hv_nmos $unit_w $unit_l 1 $x $y]
        set source [column_x $device 0]
        set drain [column_x $device 1]
        switch -- $symbol {
            D {
                # Diode: drain up to the gate line
                tie_well_left $device
                column_pad $drain $y
                paint_box metal2 [expr {$drain - 0.15}] [expr {$y + $pad_low}] [expr {$drain + 0.15}] [expr {$y + $gate_line_high}]
            }
            L {
                # Half unit, lower device: drain to the upper device's source
                tie_well_left $device
                column_pad $drain $y
                set middle_left $drain
            }
            U {
                # Half unit, upper device: source from the lower device, not on the ring
                column_pad $source $y
                paint_box metal2 [expr {$middle_left - 0.15}] [expr {$y + $pad_low}] [expr {$source + 0.15}] [expr {$y + $pad_high}]
                stub_down $drain $y $row_track(group_half)
                if {![info exists track_left(group_half)]} {set track_left(group_half) $drain}
                set track_right(group_half) $drain
            }
            default {
                set net $net_of($symbol)
                tie_well_left $device
                stub_down $drain $y $row_track($net)
                if {![info exists track_left($net)]} {set track_left($net) $drain}
                set track_right($net) $drain
            }
        }
    }
    # Row tracks to their spines
    # A spine may lie between a row's units, so each track spans its units and its spine.
    foreach net [array names row_track] {
        set low [expr {min($track_left($net), $spine_x($net)) - 0.15}]
        set high [expr {max($track_right($net) + 0.15, $spine_x($net) + 0.2)}]
        track3 $low $high $row_track($net)
        via_at via3 $spine_x($net) $row_track($net)
    }
    # Gate line across the row, to the unit_gate spine over the left dummy
    paint_box metal2 $gate_spine [expr {$y + $gate_line_low}] [expr {($columns - 1) * $unit_pitch + 12.89}] [expr {$y + $gate_line_high}]
    via_at via2 [expr {$gate_spine + 0.3}] [expr {$y + ($gate_line_low + $gate_line_high) / 2.0}]
    set array_top [expr {$y + 2.0}]
}
set top_track [expr {($row_count - 1) * $row_pitch + 0.9}]

# Rows' rings to vss at the left, down to the rail
paint_box metal1 [expr {-$dummy_pitch - 0.08}] $rail_low [expr {-$dummy_pitch + 0.08}] $array_top
# unit_gate spine, down to its channel track
paint_box metal3 $gate_spine [expr {$channel(unit_gate) - $channel_half}] [expr {$gate_spine + 0.6}] [expr {($row_count - 1) * $row_pitch + 1.6}]

# Group spines (Metal4) from the switch drains up to the top row's tracks
for {set index 0} {$index < 6} {incr index} {
    set x [expr {$switch_x + $index * $switch_pitch}]
    set net [lindex $switch_nets $index]
    set switch [place_device switch_$index sg13_hv_nmos 1 0.45 1 $x $bottom_y]
    set drain [column_x $switch 1]
    set source [column_x $switch 0]
    # Drain: pad, stub down below the ring, then Via2 and Via3 to the spine
    column_pad $drain $bottom_y
    paint_box metal2 [expr {$drain - 0.15}] [expr {$bottom_y - 0.45}] [expr {$drain + 0.15}] [expr {$bottom_y + $pad_high}]
    via_at via2 $drain [expr {$bottom_y - 0.3}]
    via_at via3 $drain [expr {$bottom_y - 0.3}]
    pad3 $drain [expr {$bottom_y - 0.3}]
    paint_box metal4 [expr {$drain - 0.2}] [expr {$bottom_y - 0.45}] [expr {$drain + 0.2}] [expr {$top_track + 0.2}]
    # Source on iout
    stub_down $source $bottom_y $channel(iout)
    # Gate tab up, the port
    set tab_x [expr {$x + 0.77}]
    paint_box metal2 [expr {$tab_x - 0.15}] [gate_low $switch] [expr {$tab_x + 0.15}] [expr {$bottom_y + 3.5}]
    set switch_tab($index) $tab_x
}
# Switch rings to the vss rail
paint_box metal1 $switch_x $rail_low [expr {$switch_x + 0.6}] $bottom_y

# Balance pair: source then diode, rings overlapping, both on vdd
set balance_source [place_device balance_source sg13_hv_pmos 4 8 1 $balance_x $bottom_y]
set balance_diode [place_device balance_diode sg13_hv_pmos 4 8 1 [expr {$balance_x + 9.4}] $bottom_y]
tie_well_left $balance_source
tie_well_left $balance_diode
stub_down [column_x $balance_source 0] $bottom_y $channel(vdd)
stub_down [column_x $balance_source 1] $bottom_y $channel(iout)
# Diode: drain up to the gate line, which takes both gates
set drain [column_x $balance_diode 1]
column_pad $drain $bottom_y
paint_box metal2 [expr {$drain - 0.15}] [expr {$bottom_y + $pad_low}] [expr {$drain + 0.15}] [gate_high $balance_diode]
paint_box metal2 [column_x $balance_source 0] [gate_low $balance_source] $drain [gate_high $balance_source]
# Balance spine onto the gate line
set cy [expr {([gate_low $balance_diode] + [gate_high $balance_diode]) / 2.0}]
set x $spine_x(balance_gate)
via_at via2 $x $cy
via_at via3 $x $cy
pad3 $x $cy
paint_box metal4 [expr {$x - 0.2}] [expr {$cy - 0.15}] [expr {$x + 0.2}] [expr {$top_track + 0.2}]

# Generator: Xsink, then Xreference and Xpass with their rings overlapping
# Xsink's ring lies on the rows' vss strip at the array's left edge.
set sink_x [expr {-$dummy_pitch}]
set sink [place_device sink sg13_hv_nmos 2.4 12 1 $sink_x $bottom_y]
tie_well_left $sink
stub_down [column_x $sink 1] $bottom_y $channel(reference_drain)
paint_box metal1 $sink_x $rail_low [expr {$sink_x + 0.6}] $bottom_y
paint_box metal2 [column_x $sink 0] [gate_low $sink] [column_x $sink 1] [gate_high $sink]

set reference_x [expr {$sink_x + 13.4 + 2.6}]
set pass_x [expr {$reference_x + 3.4}]
set reference [place_device reference sg13_hv_pmos 4 2 1 $reference_x $bottom_y]
set pass [place_device pass sg13_hv_pmos 4 1 1 $pass_x $bottom_y]
tie_well_left $reference
stub_down [column_x $reference 0] $bottom_y $channel(vdd)
stub_down [column_x $reference 1] $bottom_y $channel(reference_drain)
gate_stub [expr {$reference_x + 1.7}] $reference $channel(reference_gate)
stub_down [column_x $pass 0] $bottom_y $channel(reference_gate)
stub_down [column_x $pass 1] $bottom_y $channel(unit_gate)
gate_stub [expr {$pass_x + 1.2}] $pass $channel(reference_drain)

# Resistor, 24 straight segments in series, under the channel
# The segments lie side by side along the array in one guard ring (vss), the kit cell turned a
# quarter turn; Metal1 joins their ends alternately at the right and the left, so both terminals
# are at the left end: segment 0 on reference_gate, segment 23 on vdd. The ring's top edge sits
# 1 um under the bottom row's n-wells, and the channel's Metal3 tracks pass over the top segments.
# An even count keeps both terminals at the left.
set segments 24
set segment_pitch 0.98
set resistor_x [expr {-$dummy_pitch - 0.6}]
set resistor_y [expr {-12.79 - 0.81 - ($segments - 1) * $segment_pitch}]
# Segment length
# The kit's model gives each segment two contact heads of 70 Ohm (rzspec over w) besides its
# body of 507.8 Ohm/um at tt. The schematic's one resistor of 1450 um has one pair of heads; 24
# segments have 23 pairs more, 3220 Ohm, the body of 6.34 um. So each segment is
# (1450 - 6.34) / 24 = 60.15 um long, the same resistance at tt. The corners scale the body and not
# the heads, so at ss_cold and ff_hot the drawn resistor is off by the heads' 0.4% share times the
# body's own corner shift.
set segment_l 60.15
box [um $resistor_x] [um $resistor_y] [um $resistor_x] [um $resistor_y]
# No vias on the segment ends: the generator's Metal2 pads there are under Metal2's least area.
magic::gencell sg13g2::rppd resistor w 0.5 l $segment_l nx $segments bar 0 snake 0 guard 1 vias 0
select cell resistor
rotate 90
# Turned about its lower-left corner, which stays put: segment k at resistor_y + 0.81 + 0.98 k.
set body_left [expr {$resistor_x + 0.99}]
set body_right [expr {$body_left + $segment_l}]
proc segment_y {k} {
    global resistor_y segment_pitch
    return [expr {$resistor_y + 0.81 + $k * $segment_pitch}]
}
for {set k 0} {$k < $segments - 1} {incr k} {
    set y1 [expr {[segment_y $k] - 0.23}]
    set y2 [expr {[segment_y [expr {$k + 1}]] + 0.23}]
    if {$k % 2 == 0} {
        paint_box metal1 [expr {$body_right + 0.095}] $y1 [expr {$body_right + 0.385}] $y2
    } else {
        paint_box metal1 [expr {$body_left - 0.385}] $y1 [expr {$body_left - 0.095}] $y2
    }
}

# Terminals down and up to their channel tracks
# Segment 23, the top one, lies under the channel and drops straight onto vdd; segment 0's riser
# starts 1.5 um further right, clear of segment 23's.
set terminal_x [expr {$body_left - 0.24}]
set resistor_gate [expr {$terminal_x + 1.5}]
set resistor_vdd $terminal_x
foreach k [list 0 [expr {$segments - 1}]] {
    set y [segment_y $k]
    paint_box metal1 [expr {$body_left - 0.45}] [expr {$y - 0.23}] [expr {$body_left - 0.05}] [expr {$y + 0.23}]
    via_at via1 $terminal_x $y
}
set y [segment_y 0]
paint_box metal2 [expr {$terminal_x - 0.15}] [expr {$y - 0.15}] [expr {$resistor_gate + 0.15}] [expr {$y + 0.15}]
paint_box metal2 [expr {$resistor_gate - 0.15}] [expr {$y - 0.15}] [expr {$resistor_gate + 0.15}] [expr {$channel(reference_gate) + 0.15}]
via_at via2 $resistor_gate $channel(reference_gate)
set y [segment_y [expr {$segments - 1}]]
paint_box metal2 [expr {$resistor_vdd - 0.15}] [expr {$channel(vdd) - 0.15}] [expr {$resistor_vdd + 0.15}] [expr {$y + 0.15}]
via_at via2 $resistor_vdd $channel(vdd)

# vss rail, Metal1, under the bottom row from the resistor to the switches
paint_box metal1 [expr {$resistor_x - 0.08}] $rail_low [expr {$switch_x + 6 * $switch_pitch}] $rail_high
# Resistor ring up to the rail
set ring_top [expr {$resistor_y + 0.81 + ($segments - 1) * $segment_pitch + 0.73}]
paint_box metal1 [expr {$resistor_x - 0.08}] $ring_top [expr {$resistor_x + 0.52}] $rail_high

# Compensation capacitor, under the array right of Xpass
# Metal5 bottom plate on vdd, TopMetal1 top plate on reference_drain (top plate first in the
# schematic). No guard ring: 'guard 1' makes it a cap_rfcmim. It lies over the resistor, the
# channel and the balance source, clear of every Metal4 stub and spine, and stays off the unit
# array.
set cap_w 15
set plate_margin 0.6
set plate_left [expr {$pass_x + 4.6}]
set plate_bottom -18.0
box [um $plate_left] [um $plate_bottom] [um $plate_left] [um $plate_bottom]
magic::gencell sg13g2::cap_cmim compensation w $cap_w l $cap_w
set mim_left [expr {$plate_left + $plate_margin}]
set plate_island [expr {$plate_left - 1.9}]

# Channel tracks
set left_of(unit_gate) $gate_spine
set right_of(unit_gate) [expr {[column_x $pass 1] + 0.15}]
set left_of(reference_drain) [expr {[column_x $sink 1] - 0.15}]
set right_of(reference_drain) [expr {$plate_island + 1.0}]
set left_of(reference_gate) [expr {$resistor_gate - 0.15}]
set right_of(reference_gate) [expr {[column_x $pass 0] + 0.15}]
set left_of(vdd) [expr {$resistor_vdd - 0.15}]
set right_of(vdd) [expr {[column_x $balance_source 0] + 0.15}]
set left_of(iout) [expr {[column_x $balance_source 1] - 0.15}]
set right_of(iout) [expr {$switch_x + 5 * $switch_pitch + 0.51 + 0.15}]
foreach net {unit_gate reference_drain reference_gate vdd iout} {
    track3 $left_of($net) $right_of($net) $channel($net) $channel_half
}

# Bottom plate down to the vdd track, which ends at the balance source
set x [expr {$plate_left + 4.0}]
via_square via3 $x [expr {$channel(vdd) - 0.5}]
via_square via4 $x [expr {$channel(vdd) - 0.5}]

# Top plate to the reference_drain track, left of the bottom plate
# TopMetal1 is at least 1.64 um wide (TM1.a); TopVia1 takes the 0.1 um inset.
set x $plate_island
set y [expr {$channel(reference_drain) - 0.5}]
via_square via3 $x $y
paint_box metal4 $x $y [expr {$x + 1.0}] [expr {$y + 3.0}]
via_square via4 $x [expr {$y + 2.0}]
paint_box metal5 $x [expr {$y + 2.0}] [expr {$x + 1.0}] [expr {$y + 4.0}]
via_square via5 $x [expr {$y + 3.0}] 0.1
set centre_y [expr {$y + 3.5}]
paint_box metal6 [expr {$x + 0.5 - 0.82}] [expr {$centre_y - 0.82}] [expr {$mim_left + 1.0}] [expr {$centre_y + 0.82}]

# Ports
foreach index {0 1 2 3 4 5} {
    port_label [lindex $switch_ports $index] metal2 $switch_tab($index) [expr {$bottom_y + 3.3}]
}
port_label iout metal3 [expr {$left_of(iout) + 0.5}] $channel(iout)
port_label vbn metal2 [expr {[column_x $sink 0] + 1.0}] [expr {([gate_low $sink] + [gate_high $sink]) / 2.0}]
port_label vdd metal3 [expr {$left_of(vdd) + 0.5}] $channel(vdd)
port_label vss metal1 [expr {$resistor_x + 1.0}] [expr {($rail_low + $rail_high) / 2.0}]

# Port order as in circuits/trim_dac.spice
set index 1
foreach name {sink4 sink3 sink2 sink1 sink0 half iout vbn vdd vss} {
    port $name index $index
    incr index
}

# Output
select top cell
puts "trim_dac: box [box values]"
gds write $layout_dir/trim_dac.gds
puts "trim_dac: wrote $layout_dir/trim_dac.gds"

# EXTBlock over the resistor
# Magic writes rppd without its EXTBlock (111/0), and LVS then finds no resistor. The kit's
# Magic rule is the resistor's poly, body and heads, grown by 0.18 um, its gaps closed; KLayout
# adds it to the resistor's cell in the GDS.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = (db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(body))).merged()
        grown = region.sized(int(0.18 / layout.dbu)).sized(int(0.155 / layout.dbu)).sized(-int(0.155 / layout.dbu))
        cell.shapes(extblock).insert(grown)
        print(f"trim_dac: EXTBlock over {cell.name}, {grown.area() * layout.dbu ** 2:.1f} um2")
layout.write(sys.argv[1])
}
exec build/venv/bin/python -c $extblock $layout_dir/trim_dac.gds >@ stdout 2>@ stderr
quit -noprompt
