# Comparator layout

source [file join [file dirname [info script]] devices.tcl]

load comparator -silent
box values 0 0 0 0

# Floor plan, bottom to top, at most 80 um wide, channel N below row N and channel 7 on top:
# row 1 input pair and input gates, row 2 loads, row 3 tail bias, row 4 latch PMOS and clock
# gate PMOS, row 5 latch NMOS and clock gate NMOS, row 6 set-reset latch and output stage.
#
# Matching:
# - The pair is common-centroid: each device two halves of two fingers, ABBA in one vdd well
#   between dummies, so a linear gradient cancels between Pp and Pn and every outer finger has
#   the same neighbour; the halves mirror each other, so junctions and wiring match too.
# - The loads are common-centroid: 18 segments each, ABBA nine times between dummy segments.
# - The latch is mirrored about one vertical axis, device for device, with its own nets on axis
#   spines in mirrored order, because its asymmetry reaches the input divided only by the
#   preamplifier gain.
#
# Wiring by hand: columns drop through Via1, a Metal2 stub and a Metal3 jumper to Metal2 tracks
# in the channel below their row; gates rise on Metal3 jumpers to the channel above; tracks
# reach Metal3 spines at the left edge or at the latch axis.

# Sizes (circuits/comparator.spice)
set pair_w 20
set pair_l 1.5
set segment_l 15
set load_segments 18

# Ring centre lines 1.5 um apart in one well, 3.54 um between wells or device types
set near 1.5
set apart 3.54

# Left spines
set left_nets {vss outp vdd outn en gatep tail gaten enb clk clockb pbias result resultb}
foreach net $left_nets {set spine($net) [lsearch $left_nets $net]}
set rows_left [expr {[llength $left_nets] + 2.0}]

# Channel lanes: the gates of the row below, then the columns of the row above
# Twins have twin neighbours: a lane "p/n" holds two nets apart, here mostly a twin pair across
# the axis, and twins on lanes of their own sit palindromically between rails or static lines
# (NET#2 is a second rail lane). With outn beside gatep and deciden beside clockb, a first cut
# decided high at -2 mV.
set lanes(1) {{} {vdd gatep outp/inp tail outn/inn gaten vss}}
set lanes(2) {{enb gatep en gaten vss} {vdd outp vss outn vdd#2}}
set lanes(3) {{} {vdd tail pbias sink vss}}
set lanes(4) {{vbn pbias en enb} {vdd setb/resetb decidep/deciden sidep/siden latchtail clockb}}
set lanes(5) {{clk en vdd decidep outp clockb outn deciden vss#2} {vss setb/resetb/stack sidep/siden decidep/deciden latchtail clockb}}
set lanes(6) {{clk en enb vdd decidep clockb deciden vss} {vdd result resultb enb out dvdd holda/holdb vss}}
set lanes(7) {{setb resetb result resultb en enb} {}}

# Vertical strip centred on x
proc strip {layer x half y1 y2} {paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}

# Channel: sets track_y(CHANNEL,gate|column,NET), opens the rails' tracks and returns the top
proc lay_channel {channel base} {
    global lanes track_y
    set y $base
    foreach part {gate column} list $lanes($channel) {
        foreach lane $list {
            foreach net [split $lane /] {set track_y($channel,$part,$net) $y}
            if {[regsub {#.*} $lane {}] in {vdd vss}} {reach $channel,$part,$lane 0}
            set y [expr {$y + 1.0}]
        }
        if {$part eq "gate" && $list ne ""} {set y [expr {$y + 0.4}]}
    }
    return [expr {$y - 0.4}]
}

# Track extents, grown by each jumper
proc reach {key x} {
    global tracks
    if {![info exists tracks($key)]} {set tracks($key) [list $x $x]}
    lassign $tracks($key) low high
    set tracks($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Metal3 jumper between a Via2 at y1 and a Via2 on a track at ty
proc jumper {x y1 ty key} {
    strip via2 $x 0.1 [expr {$y1 + 0.05}] [expr {$y1 + 0.25}]
    strip metal3 $x 0.15 [expr {min($y1, $ty + 0.15)}] [expr {max($y1 + 0.3, $ty + 0.45)}]
    strip via2 $x 0.1 [expr {$ty + 0.2}] [expr {$ty + 0.4}]
    reach $key $x
}

# Column or ring side down to a track: Via1 on it, a Metal2 stub below the ring, a jumper
proc drop {x y via_y net {cap 0}} {
    global row_channel track_y
    strip via1 $x 0.1 $via_y [expr {$via_y + 0.2}]
    strip metal2 $x 0.15 [expr {$y - 0.9}] [expr {$via_y + 0.2 + $cap}]
    jumper $x [expr {$y - 0.9}] $track_y($row_channel,column,$net) $row_channel,column,$net
}
proc column_down {device k net} {
    drop [column_x $device $k] [dict get $device y] [expr {[dict get $device y] + 0.79}] $net
}

# Ring down from a Metal1 pad beside the ring's left or right side
proc ring_down {device net {side left}} {
    set y [dict get $device y]
    set x [expr {$side eq "left" ? [dict get $device x] - 0.15 : [column_x $device [dict get $device nf]] + 0.66}]
    strip metal1 [expr {$x + ($side eq "left" ? 0.015 : -0.015)}] 0.215 [expr {$y + 0.3}] [expr {$y + 0.7}]
    drop $x $y [expr {$y + 0.4}] $net 0.05
}

# Gate up, drawn once the channel above is laid; the Via2 sits between columns k and k + 1
proc draw_gates {channel} {
    global pending_gates track_y
    foreach request $pending_gates {
        lassign $request device net k
        set x [expr {([column_x $device $k] + [column_x $device [expr {$k + 1}]]) / 2.0}]
        set top [expr {[dict get $device y] + [dict get $device w] + 0.72}]
        jumper $x $top $track_y($channel,gate,$net) $channel,gate,$net
    }
    set pending_gates {}
}

proc ring_width {l nf} {return [expr {1.02 + $nf * ($l + 0.38)}]}

# Device placed a gap right of the last ring, or mirrored about the axis from a twin, wired by
# its column nets, its gate net and its ring: left, right or both tied to the edge columns, or
# NET or "NET right" for a pad down to a track
proc device {name type w l nf place columns gate ring {k 0}} {
    global cursor row_y row_top axis pending_gates
    set x [expr {[string is double $place] ? $cursor + $place : 2.0 * $axis - [dict get $place x] - [ring_width $l $nf]}]
    set device [place_device $name $type $w $l $nf $x $row_y]
    set cursor [expr {max($cursor, $x + [ring_width $l $nf])}]
    set row_top [expr {max($row_top, $row_y + $w + 1.57)}]
    foreach net $columns column [lsearch -all $columns *] {column_down $device $column $net}
    if {$ring in {left both}} {tie_well_left $device}
    if {$ring in {right both}} {tie_well_right $device}
    if {$ring ni {left right both}} {ring_down $device {*}$ring}
    lappend pending_gates [list $device $gate $k]
    return $device
}

# Next channel and the row above it
proc next_row {channel} {
    global row_channel row_y row_top cursor rows_left well_grow near
    set row_y [expr {[lay_channel $channel [expr {$row_top + 0.4}]] + 1.3}]
    draw_gates [set row_channel $channel]
    set row_top $row_y
    set cursor [expr {$rows_left + $well_grow - $near}]
    return $row_y
}

set pending_gates {}
set row_top -1.3
set rows [list [next_row 1]]

# Row 1: the pair, ABBA between dummies, in one well; sources at both edges of each half
set x [expr {$cursor + $near}]
set dummy_left [dummy dummy_left $pair_w $pair_l $x $row_y]
ring_down $dummy_left vdd
set cursor [expr {$x + [ring_width $pair_l 1]}]
foreach {name drain gate k ring} {pair_p_left outp gatep 0 vdd pair_n_left outn gaten 0 vdd
        pair_n_right outn gaten 1 {vdd right} pair_p_right outp gatep 1 {vdd right}} {
    device $name sg13_hv_pmos $pair_w $pair_l 2 $near [list tail $drain tail] $gate $ring $k
}
set x [expr {$cursor + $near}]
ring_down [dummy dummy_right $pair_w $pair_l $x $row_y] vdd right
set cursor [expr {$x + [ring_width $pair_l 1]}]
paint_box nwell $rows_left [expr {$row_y - $well_grow}] [expr {$cursor + $well_grow}] [expr {$row_y + $pair_w + $well_top}]

# Row 1: input gates and parks, the inn side mirroring the inp side
device park_p sg13_hv_nmos 0.5 0.45 1 $apart {vss gatep} enb left
device gate_p_n sg13_hv_nmos 1 0.45 1 $near {inp gatep} en vss
device gate_p_p sg13_hv_pmos 1 0.4 1 $apart {inp gatep} enb vdd
device gate_n_p sg13_hv_pmos 1 0.4 1 $near {gaten inn} enb {vdd right}
device gate_n_n sg13_hv_nmos 1 0.45 1 $apart {gaten inn} en {vss right}
device park_n sg13_hv_nmos 0.5 0.45 1 $near {gaten vss} enb right

# Row 2: the loads
# A (outp) and B (outn) alternate ABBA between dummy segments 0 and 37. Each chain starts and
# ends at the bottom; joins alternate top and bottom, on Metal2 between neighbours and on Metal3
# over the other load's two segments.
lappend rows [next_row 2]
# The generator's Metal2 pads lie 0.005 to 0.375 um above each end of the body's 0.43 um heads,
# under Metal2's least area, so each gets 0.5 um of width.
set count [expr {2 * $load_segments + 2}]
set pad(bottom) [expr {$row_y + 0.005}]
set pad(top) [expr {$row_y + $segment_l + 0.485}]
for {set i 0} {$i < $count} {incr i} {
    set centre($i) [expr {$rows_left + 1.25 + 1.5 * $i}]
    box [um [expr {$centre($i) - 0.25}]] [um $row_y] [um [expr {$centre($i) - 0.25}]] [um $row_y]
    magic::gencell sg13g2::rppd segment_$i w 0.5 l $segment_l bar 0 guard 0
    foreach end {top bottom} {strip metal2 $centre($i) 0.25 $pad($end) [expr {$pad($end) + 0.37}]}
}
set row_top [expr {$row_y + $segment_l + 0.86}]
set pins [list 0 vss [expr {$count - 1}] vss]
for {set base 1} {$base < $count - 1} {incr base 4} {
    lappend chain(outp) $base [expr {$base + 3}]
    lappend chain(outn) [expr {$base + 1}] [expr {$base + 2}]
}
foreach net {outp outn} {
    set n 0
    foreach i [lrange $chain($net) 0 end-1] j [lrange $chain($net) 1 end] {
        set low $pad([expr {[incr n] % 2 ? "top" : "bottom"}])
        if {$j - $i == 1} {
            paint_box metal2 $centre($i) $low $centre($j) [expr {$low + 0.37}]
        } else {
            foreach x [list $centre($i) $centre($j)] {strip via2 $x 0.1 [expr {$low + 0.085}] [expr {$low + 0.285}]}
            paint_box metal3 [expr {$centre($i) - 0.15}] $low [expr {$centre($j) + 0.15}] [expr {$low + 0.37}]
        }
    }
    lappend pins [lindex $chain($net) 0] $net [lindex $chain($net) end] vss
}

# Dummy segments: both pins on vss through a Metal2 strap on the outer side
foreach i [list 0 [expr {$count - 1}]] side {-0.75 0.75} {
    set outer [expr {$centre($i) + $side}]
    foreach end {top bottom} {
        paint_box metal2 [expr {min($centre($i), $outer) - 0.15}] $pad($end) [expr {max($centre($i), $outer) + 0.15}] [expr {$pad($end) + 0.37}]
    }
    strip metal2 $outer 0.15 $pad(bottom) [expr {$pad(top) + 0.37}]
}
foreach {i net} $pins {jumper $centre($i) $row_y $track_y(2,column,$net) 2,column,$net}

# EXTBlock over the loads
# Magic writes rppd without its EXTBlock (111/0), so the script writes a GDS cell holding one
# EXTBlock rectangle, 0.18 um around the poly as the kit's rule grows it, and reads it back
# read-only, which keeps its layer in the output.
proc gds_record {type data} {
    if {[string length $data] % 2} {append data \0}
    binary format Sua*a* [expr {[string length $data] + 4}] [binary format H4 $type] $data
}
set left [expr {$centre(0) - 0.43}]
set bottom [expr {$row_y - 0.18}]
set w [expr {round(($centre([expr {$count - 1}]) + 0.43 - $left) * 1000)}]
set h [expr {round(($row_top + 0.18 - $bottom) * 1000)}]
set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
set stream [gds_record 0002 [binary format S 600]][gds_record 0102 $stamp][gds_record 0206 EXTBLOCK]
append stream [gds_record 0305 [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a51]]
append stream [gds_record 0502 $stamp] [gds_record 0606 load_extblock] [gds_record 0800 ""]
append stream [gds_record 0d02 [binary format S 111]] [gds_record 0e02 [binary format S 0]]
append stream [gds_record 1003 [binary format I10 [list 0 0 $w 0 $w $h 0 $h 0 0]]]
append stream [gds_record 1100 ""] [gds_record 0700 ""] [gds_record 0400 ""]
set file [open [set cover_path [file normalize $layout_dir/comparator_extblock.gds]] wb]
puts -nonewline $file $stream
close $file
gds readonly true
gds read $cover_path
gds readonly false
load comparator
box [um $left] [um $bottom] [um $left] [um $bottom]
getcell load_extblock

# Row 3: tail mirror with the diode between its copies, bias park; switch, sink, tail park
lappend rows [next_row 3]
device tail_a sg13_hv_pmos 4 2 2 $near {vdd tail} pbias both
device diode sg13_hv_pmos 4 2 2 $near {vdd pbias} pbias both
device tail_b sg13_hv_pmos 4 2 2 $near {vdd tail} pbias both
device park_bias sg13_hv_pmos 0.5 0.4 1 $near {vdd pbias} en left
device switch sg13_hv_nmos 2 0.45 1 $apart {sink pbias} en vss
device sink sg13_hv_nmos 6 6 2 $near {vss sink} vbn both
device park_tail sg13_hv_nmos 0.5 0.45 1 $near {vss tail} enb left

# Row 4: latch PMOS, p side from the left edge, axis spines, then the n side mirrored
lappend rows [next_row 4]
set set_invert_p [device set_invert_p sg13_hv_pmos 1 0.4 1 $near {vdd setb} decidep left]
set cross_p [device cross_p sg13_hv_pmos 4 0.8 1 $near {sidep decidep} deciden vdd]
set input_p [device input_p sg13_hv_pmos 4 1 4 $near {latchtail sidep latchtail sidep latchtail} outp vdd 1]
set clock_p [device clock_p sg13_hv_pmos 4 0.4 1 $near {vdd latchtail} clockb left]
set axis_left [expr {$cursor + $well_grow + 2.0}]
foreach net {setb decidep sidep latchtail siden deciden resetb} {
    set spine($net) $axis_left
    set axis_left [expr {$axis_left + 1.0}]
}
set axis [expr {$spine(latchtail) + 0.3}]
device clock_n sg13_hv_pmos 4 0.4 1 $clock_p {latchtail vdd} clockb right
device input_n sg13_hv_pmos 4 1 4 $input_p {latchtail siden latchtail siden latchtail} outn {vdd right} 2
device cross_n sg13_hv_pmos 4 0.8 1 $cross_p {deciden siden} decidep {vdd right}
device reset_invert_p sg13_hv_pmos 1 0.4 1 $set_invert_p {resetb vdd} deciden right

# Row 4: clock gate PMOS
device nand_clock_p sg13_hv_pmos 1 0.4 1 $near {vdd clockb} clk left
device nand_enable_p sg13_hv_pmos 1 0.4 1 $near {vdd clockb} en left

# Row 5: latch NMOS, mirrored about the same axis, sources and rings on vss
lappend rows [next_row 5]
foreach {name w l gate drain} {set_invert_n 0.5 0.45 decidep setb reset_decide_p 0.5 0.45 clockb decidep
        reset_side_p 0.5 0.45 clockb sidep cross_nmos_p 2 1 deciden decidep} {
    set placed($name) [device $name sg13_hv_nmos $w $l 1 $near [list vss $drain] $gate left]
}
if {$cursor + $well_grow + 2.0 > $spine(setb)} {error "latch NMOS overlaps the axis spines"}
foreach {name w l gate drain p} {cross_nmos_n 2 1 decidep deciden cross_nmos_p reset_side_n 0.5 0.45 clockb siden
        reset_side_p reset_decide_n 0.5 0.45 clockb deciden reset_decide_p reset_invert_n 0.5 0.45 deciden resetb set_invert_n} {
    device $name sg13_hv_nmos $w $l 1 $placed($p) [list $drain vss] $gate right
}

# Row 5: clock gate NMOS and latch park
device nand_enable_n sg13_hv_nmos 1 0.45 1 $near {stack clockb} en vss
device nand_clock_n sg13_hv_nmos 1 0.45 1 $near {vss stack} clk left
device park_latch sg13_hv_nmos 0.5 0.45 1 $near {vss latchtail} enb left

# Row 6: set-reset latch PMOS and enable inverter PMOS, left of the axis spines
lappend rows [next_row 6]
foreach {name drain gate} {hold_a1_p result setb hold_a2_p result resultb hold_b1_p resultb resetb
        hold_b2_p resultb result enable_p enb en} {
    device $name sg13_hv_pmos 1 0.4 1 $near [list vdd $drain] $gate left
}
if {$cursor + $well_grow > $spine(setb)} {error "row 6 PMOS overlap the axis spines"}

# Row 6: output PMOS on its dvdd well right of the axis spines, then the NMOS
# setb and resetb pass row 6 on their axis spines to reach channel 7.
set cursor [expr {$spine(resetb) + 2.6 + $well_grow - $near}]
device out_p sg13_hv_pmos 4 0.4 1 $near {dvdd out} resultb left
set place $apart
foreach {name w columns gate ring} {hold_a1_n 1 {holda result} setb vss hold_a2_n 1 {vss holda} resultb left
        clear 2 {vss result} enb left hold_b2_n 1 {holdb resultb} result vss hold_b1_n 1 {vss holdb} resetb left
        enable_n 0.5 {vss enb} en left out_n 1 {vss out} resultb left} {
    device $name sg13_hv_nmos $w 0.45 1 $place $columns $gate $ring
    set place $near
}
lay_channel 7 [expr {$row_top + 0.4}]
draw_gates 7

# Tracks run to their net's spine
foreach key [array names tracks] {
    set net [regsub {#.*} [lindex [split $key ,] 2] {}]
    if {[info exists spine($net)]} {reach $key $spine($net); reach $key [expr {$spine($net) + 0.6}]}
}

# Latch twins span mirror images of each other, latchtail its own; outp and outn span alike
foreach {p n} {setb resetb decidep deciden sidep siden} {
    foreach key [array names tracks "*,$p"] {
        set twin [string map [list $p $n] $key]
        if {![info exists tracks($twin)]} {continue}
        lassign $tracks($twin) n_low n_high
        reach $key [expr {2.0 * $axis - $n_low}]
        reach $key [expr {2.0 * $axis - $n_high}]
        set tracks($twin) [lreverse [lmap x $tracks($key) {expr {2.0 * $axis - $x}}]]
    }
}
foreach key [array names tracks "*,latchtail"] {
    foreach x $tracks($key) {reach $key [expr {2.0 * $axis - $x}]}
}
foreach key [array names tracks "*,outp"] {
    set twin [string map {outp outn} $key]
    foreach x $tracks($twin) {reach $key $x}
    set tracks($twin) $tracks($key)
}

# Rails reach the right edge; out, vbn and dvdd run to the left edge for their ports
set right [tcl::mathfunc::max {*}[lmap key [array names tracks] {lindex $tracks($key) 1}]]
foreach key [array names tracks] {
    set net [regsub {#.*} [lindex [split $key ,] 2] {}]
    if {$net in {vdd vss}} {set tracks($key) [list $spine($net) [expr {$right + 0.6}]]}
    if {$net in {out vbn dvdd}} {lset tracks($key) 0 0.15}
}

# Nets that share a lane stay 0.6 um apart; nets in more than one channel need a spine
foreach key [array names tracks] {
    lassign [split $key ,] channel part net
    lappend channels_of([regsub {#.*} $net {}]) $channel
    lassign $tracks($key) low high
    foreach other [array names tracks "$channel,$part,*"] {
        lassign $tracks($other) other_low other_high
        if {$other ne $key && $track_y($other) == $track_y($key) && $low < $other_high + 0.9 && $other_low < $high + 0.9} {
            error "lane clash: $key and $other"
        }
    }
}
foreach net [array names channels_of] {
    if {[llength [lsort -unique $channels_of($net)]] > 1 && ![info exists spine($net)]} {error "net $net has no spine"}
}

# Tracks and spines
foreach key [array names tracks] {
    set net [regsub {#.*} [lindex [split $key ,] 2] {}]
    lassign $tracks($key) low high
    set y $track_y($key)
    paint_box metal2 [expr {$low - 0.15}] $y [expr {$high + 0.15}] [expr {$y + 0.6}]
    if {[info exists spine($net)]} {
        strip via2 [expr {$spine($net) + 0.3}] 0.1 [expr {$y + 0.2}] [expr {$y + 0.4}]
        lappend spine_rows($net) $y
    }
}
foreach net [array names spine_rows] {
    set spine_top($net) [expr {[tcl::mathfunc::max {*}$spine_rows($net)] + 0.6}]
    paint_box metal3 $spine($net) [tcl::mathfunc::min {*}$spine_rows($net)] [expr {$spine($net) + 0.6}] $spine_top($net)
}

# Ports: inp and inn at the right end of their tracks, clk, en, vdd and vss atop their spines,
# out, vbn and dvdd at the left edge
foreach net {inp inn} {port_label $net metal2 [expr {[lindex $tracks(1,column,$net) 1] - 0.3}] [expr {$track_y(1,column,$net) + 0.3}]}
foreach net {clk en vdd vss} {port_label $net metal3 [expr {$spine($net) + 0.3}] [expr {$spine_top($net) - 0.1}]}
foreach net {out vbn dvdd} {port_label $net metal2 0.3 [expr {$track_y([lindex [array names tracks "*,$net"] 0]) + 0.3}]}

# Inner nets that the offset bench probes keep their names
foreach net {outp outn tail pbias gatep gaten latchtail sidep decidep result} {
    set key [lindex [array names tracks "*,$net"] 0]
    set x [expr {[lindex $tracks($key) 0] + 0.75}]
    box [um $x] [um [expr {$track_y($key) + 0.3}]] [um $x] [um [expr {$track_y($key) + 0.3}]]
    label $net c metal2
}

# Port order as in circuits/comparator.spice
foreach name {inp inn clk en out vbn vdd dvdd vss} index {1 2 3 4 5 6 7 8 9} {port $name index $index}

# Output
select top cell
puts "comparator: latch axis at x = [format %.2f $axis] um, rows at y = [lmap y $rows {format %.2f $y}] um"
puts "comparator: box [box values]"
gds write $layout_dir/comparator.gds
puts "comparator: wrote $layout_dir/comparator.gds"
quit -noprompt
