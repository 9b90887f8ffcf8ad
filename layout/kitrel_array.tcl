# ------------------------------------------------------------------------------
# kitrel_array.tcl  ---  unit current-source array, Magic script
# ------------------------------------------------------------------------------
# Every output (cells, netlist, GDS, reports) goes into the current directory.

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Lengths in um. Tile coordinates have the unit's device centre at the origin.

set columns      32
set rows         16
set pitch_x      5.0
set pitch_y      3.6
set tracks_max   5
set track_pitch  0.8
set track_width  0.3
set join_pitch   0.8
set join_width   0.4
set bus_height   4.0
set strap_width  4.4
set unit_current 10e-6
set met4_sheet   0.047

set track_first  -0.6
set channel_y    1.0
set nets_total   38
set bus_bottom   [expr {$channel_y + $nets_total * $join_pitch + 0.6}]
set array_y      [expr {$bus_bottom + $bus_height + 0.4}]
set array_top    [expr {$array_y + ($rows + 2) * $pitch_y}]
set bus_top      [expr {$array_top + 0.4}]
set array_right  [expr {($columns + 2) * $pitch_x}]

snap internal

proc units {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc tile_centre {column row} {
    global pitch_x pitch_y array_y
    return [list [expr {($column + 0.5) * $pitch_x}] [expr {$array_y + $row * $pitch_y + 1.95}]]
}

proc track_x {column track} {
    global track_first track_pitch
    lassign [tile_centre $column 0] x
    return [expr {$x + $track_first + $track_pitch * $track}]
}

# ------------------------------------------------------------------------------
# Unit device
# ------------------------------------------------------------------------------
# The generator paints straight into each tile, so the device shares its cell
# with a tap. A generated device cell of its own fails the latchup rule (LU.2)
# when checked alone. The generator's guard ring is turned off because the tap
# rows of abutted tiles take its place.

set device [magic::gencell_defaults sky130_fd_pr__nfet_01v8 sky130 \
    {w 2 l 3.2 nf 1 m 1 guard 0 topc 1 botc 0}]

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------
# Source on the left, drain on the right, gate contact on top. The drain jog on
# met1 crosses every track position, and a via1 drawn in the array picks the
# track. A dummy ties gate and drain to its source and tap with met1 and has no
# gate stack, so the VBN row line passes over it unconnected.

proc tile {name kind} {
    global device
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw $device

    # tap row
    rect psd    -2.5   -1.91  2.5   -1.50
    rect psc    -2.3   -1.79  2.3   -1.62
    rect locali -2.5   -1.79  2.5   -1.62
    rect mcon   -2.2   -1.79  2.2   -1.62
    rect metal1 -2.5   -1.85  2.5   -1.56

    # source to tap and up to met4
    rect metal1 -1.86  -1.60 -1.63  -1.155
    rect metal1 -1.905 -0.98 -1.585 -0.66
    rect via1   -1.875 -0.95 -1.615 -0.69
    rect metal2 -1.93  -0.995 -1.56 -0.295
    rect via2   -1.885 -0.62 -1.605 -0.34
    rect metal3 -1.935 -0.66 -1.555  0.08
    rect via3   -1.905 -0.27 -1.585  0.05
    rect metal4 -2.2   -0.5  -1.3    0.3

    # drain jog
    rect metal1 -0.78   0.25  2.78   0.57

    if {$kind eq "unit"} {
        rect metal1 -1.43  1.005 -1.11  1.34
        rect via1   -1.40  1.05  -1.14  1.31
        rect metal2 -1.455 1.02  -1.085 1.725
        rect via2   -1.41  1.40  -1.13  1.68
        rect metal3 -1.60  1.35  -0.94  1.85
    } else {
        rect metal1 -1.86  0.70  -1.40  1.235
        rect metal1  1.63 -1.60   1.86 -1.155
    }
    save $name
}

tile kitrel_array_unit  unit
tile kitrel_array_dummy dummy

# ------------------------------------------------------------------------------
# Cell assignment
# ------------------------------------------------------------------------------
# Columns run A B B A, so column c and its mirror 31 - c belong to the same
# sub-DAC. A slot is the top half of one column with the bottom half of its
# mirror. Each sub-DAC's column pairs are taken from the centre outwards, two
# slots a pair, and A(k) sits in the pair next to B(k). The first slot holds
# the binary group, with the one-unit cell beside the centre and the spare
# unit at its mirror position.

set pairs {A {15 12 11 8 7 4 3 0} B {14 13 10 9 6 5 2 1}}
set upper {0 1 2 2 3 3 3 3}
set lower {spare 1 2 2 3 3 3 3}

foreach {dac lefts} $pairs {
    set slot 0
    foreach left $lefts {
        set right [expr {$columns - 1 - $left}]
        foreach {top bottom} [list $left $right $right $left] {
            for {set n 0} {$n < 8} {incr n} {
                set up   [expr {$rows / 2 + $n}]
                set down [expr {$rows / 2 - 1 - $n}]
                if {$slot == 0} {
                    set unit($top,$up)     A$dac[lindex $upper $n]
                    set unit($bottom,$down) A$dac[lindex $lower $n]
                } else {
                    set unit($top,$up)     A$dac[expr {$slot + 3}]
                    set unit($bottom,$down) A$dac[expr {$slot + 3}]
                }
            }
            incr slot
        }
    }
}

# Tracks of a column in order of first use from the top. A column with two
# nets takes the outer positions, which cuts their mutual coupling to a third.
for {set c 0} {$c < $columns} {incr c} {
    set tracks($c) {}
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        if {[lsearch -exact $tracks($c) $unit($c,$r)] < 0} {
            lappend tracks($c) $unit($c,$r)
        }
    }
    set step [expr {($tracks_max - 1) / ([llength $tracks($c)] - 1)}]
    foreach net $tracks($c) {
        set position($c,$net) [expr {$step * [lsearch -exact $tracks($c) $net]}]
    }
}

# port order of the reference subcircuit
set ports {}
foreach dac {A B} {
    for {set k 18} {$k >= 0} {incr k -1} { lappend ports A$dac$k }
}
lappend ports VBN VSS

# drain nets, in channel order from the bottom, so the widest joins sit nearest
# the array
set nets {}
for {set k 0} {$k <= 18} {incr k} { lappend nets AA$k AB$k }

set report [open kitrel_array_report.txt w]
puts $report "Unit map, top row first (column 0 at the left)"
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set line [format "%2d " $r]
    for {set c 0} {$c < $columns} {incr c} {
        append line [format " %-6s" [string range $unit($c,$r) 1 end]]
    }
    puts $report $line
}
puts $report "\nTrack positions (0 to 4, left to right) and nets of each column"
for {set c 0} {$c < $columns} {incr c} {
    set line [format "%2d " $c]
    foreach net $tracks($c) { append line [format "  %d %-7s" $position($c,$net) $net] }
    puts $report $line
}
puts $report "\nUnits and centroid offset from the array centre (columns, rows)"
foreach net [concat $nets AAspare ABspare] {
    set count 0; set sx 0.0; set sy 0.0
    foreach key [array names unit] {
        if {$unit($key) ne $net} continue
        lassign [split $key ,] c r
        incr count
        set sx [expr {$sx + $c - ($columns - 1) / 2.0}]
        set sy [expr {$sy + $r - ($rows - 1) / 2.0}]
    }
    puts $report [format "%-8s %2d  %6.2f %6.2f" $net $count [expr {$sx / $count}] [expr {$sy / $count}]]
}

# ------------------------------------------------------------------------------
# Array of tiles
# ------------------------------------------------------------------------------
# Tile columns 0 and 33 and tile rows 0 and 17 are the dummy ring, so unit
# (c, r) sits in tile (c + 1, r + 1).

load kitrel_array
for {set i 0} {$i < $columns + 2} {incr i} {
    for {set j 0} {$j < $rows + 2} {incr j} {
        set kind kitrel_array_unit
        if {$i == 0 || $j == 0 || $i == $columns + 1 || $j == $rows + 1} {
            set kind kitrel_array_dummy
        }
        lassign [tile_centre $i $j] x y
        box values 0 0 0 0
        getcell $kind child 0 0 parent [units $x] [units $y]
    }
}

# ------------------------------------------------------------------------------
# Drain tracks
# ------------------------------------------------------------------------------
# A spare's track stops at the bottom bus and is tied to VSS there, as the
# spare unit is in kitrel_core. Every other track ends just below its net's
# channel track.

set tracks_top [expr {$array_y + ($rows + 1) * $pitch_y}]
set spare_y    [expr {$bus_bottom + 1.3}]
set half       [expr {$track_width / 2}]

proc join_y {net} {
    global nets channel_y join_pitch
    return [expr {$channel_y + [lsearch -exact $nets $net] * $join_pitch}]
}

for {set c 0} {$c < $columns} {incr c} {
    foreach net $tracks($c) {
        set x [track_x [expr {$c + 1}] $position($c,$net)]
        lappend xtrack($net) $x
        if {[string match *spare $net]} {
            rect metal2 [expr {$x - $half}] [expr {$spare_y - 0.1}] [expr {$x + $half}] $tracks_top
            rect via2   [expr {$x - 0.14}] $spare_y [expr {$x + 0.14}] [expr {$spare_y + 0.28}]
            rect metal3 [expr {$x - 0.3}] [expr {$spare_y - 0.1}] [expr {$x + 0.3}] [expr {$spare_y + 0.9}]
            rect via3   [expr {$x - 0.16}] [expr {$spare_y + 0.5}] [expr {$x + 0.16}] [expr {$spare_y + 0.82}]
        } else {
            rect metal2 [expr {$x - $half}] [expr {[join_y $net] - 0.05}] [expr {$x + $half}] $tracks_top
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set x [track_x [expr {$c + 1}] $position($c,$unit($c,$r))]
        lassign [tile_centre [expr {$c + 1}] [expr {$r + 1}]] cx y
        rect via1 [expr {$x - 0.13}] [expr {$y + 0.28}] [expr {$x + 0.13}] [expr {$y + 0.54}]
    }
}

# ------------------------------------------------------------------------------
# Joins below the array
# ------------------------------------------------------------------------------
# One met3 strip a drain net joins the net's two halves for LVS of the array
# alone. The routing channel takes the same tracks over later.

set n 0
foreach net $nets {
    set y  [expr {$channel_y + $n * $join_pitch}]
    set xs [lsort -real $xtrack($net)]
    # the one-unit cells have a single track
    if {[llength $xs] < 2} { incr n; continue }
    rect metal3 [expr {[lindex $xs 0] - 0.2}] $y [expr {[lindex $xs end] + 0.2}] [expr {$y + $join_width}]
    foreach x $xs {
        rect via2 [expr {$x - 0.14}] [expr {$y + 0.06}] [expr {$x + 0.14}] [expr {$y + 0.34}]
    }
    incr n
}

# drain pins in column order, at the foot of each track
for {set c 0} {$c < $columns} {incr c} {
    foreach net $tracks($c) {
        if {[string match *spare $net]} continue
        set x [track_x [expr {$c + 1}] $position($c,$net)]
        set y [expr {[join_y $net] - 0.05}]
        pin $net metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.6}]
    }
}

# ------------------------------------------------------------------------------
# Routing channel
# ------------------------------------------------------------------------------
# kitrel_channel shares the array's origin. It runs each net's channel track
# (the join above, or a new strip for a one-column net) on to the met4 drain
# line of its switching cell and drops it to the switching row, which lies
# row_gap below the array's origin. The row has a 10 um slot pitch, holds
# cell k in slot k + 6 and is centred under the array, so slot 0 starts
# row_offset left of the array's origin. A(k) takes its line drain_line from
# the slot's left edge and B(k) as far from its right edge.
#
# AA17 is the longest drain net: 297 um of met2 track and met3 join in the
# array, 30 um of channel track and met4 drop, and 47 um of met4 line and via
# stack in the row, about 375 um in all. Extracted with the row (make row), it
# carries 88 fF of wiring capacitance, as does AA18, against the 20 fF that
# the core netlist estimates for every drain net.

set row_offset   75.0
set row_gap      1.0
set slot_pitch   10.0
set slot_first   6
set drain_line   0.7
set line_half    0.3

proc drain_x {net} {
    global row_offset slot_pitch slot_first drain_line
    set k    [string range $net 2 end]
    set left [expr {($k + $slot_first) * $slot_pitch - $row_offset}]
    if {[string index $net 1] eq "A"} { return [expr {$left + $drain_line}] }
    return [expr {$left + $slot_pitch - $drain_line}]
}

load kitrel_channel
foreach net $nets {
    set y  [join_y $net]
    set xs [lsort -real $xtrack($net)]
    set x  [drain_x $net]
    set x1 [expr {min([lindex $xs 0] - 0.2, $x - 0.3)}]
    set x2 [expr {max([lindex $xs end] + 0.2, $x + 0.3)}]
    rect metal3 $x1 $y $x2 [expr {$y + $join_width}]
    if {[llength $xs] < 2} {
        set t [lindex $xs 0]
        rect metal2 [expr {$t - $half}] [expr {$y - 0.05}] [expr {$t + $half}] [expr {$y + 0.45}]
        rect via2   [expr {$t - 0.14}] [expr {$y + 0.06}] [expr {$t + 0.14}] [expr {$y + 0.34}]
    }
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.04}] [expr {$x + 0.16}] [expr {$y + 0.36}]
    rect metal4 [expr {$x - $line_half}] [expr {-$row_gap}] [expr {$x + $line_half}] [expr {$y + $join_width}]
    pin $net metal4 [expr {$x - $line_half}] [expr {-$row_gap}] [expr {$x + $line_half}] [expr {0.6 - $row_gap}]
    set channel_length($net) [expr {$x2 - $x1 + $y + $join_width + $row_gap}]
}
load kitrel_array

# ------------------------------------------------------------------------------
# Gate mesh
# ------------------------------------------------------------------------------
# One met3 line a unit row over the gate stacks, joined by straps outside the
# ring at both sides.

set vbn_left  [list -1.4 -0.4]
set vbn_right [list [expr {$array_right + 0.4}] [expr {$array_right + 1.4}]]
for {set j 1} {$j <= $rows} {incr j} {
    lassign [tile_centre 0 $j] x y
    rect metal3 [lindex $vbn_left 0] [expr {$y + 1.35}] [lindex $vbn_right 1] [expr {$y + 1.85}]
}
lassign [tile_centre 0 1] x gate_low
lassign [tile_centre 0 $rows] x gate_high
foreach strap [list $vbn_left $vbn_right] {
    rect metal3 [lindex $strap 0] [expr {$gate_low + 1.35}] [lindex $strap 1] [expr {$gate_high + 1.85}]
    pin VBN metal3 [lindex $strap 0] [expr {$gate_low + 1.35}] [lindex $strap 1] [expr {$gate_low + 2.35}]
}

# ------------------------------------------------------------------------------
# Source mesh
# ------------------------------------------------------------------------------
# A met4 strap over every tile column lands on the via3 of each source stack,
# and the met1 tap rows join the sources across. Buses at the top and bottom
# edges feed the straps, so every column sees the same drop profile.

set strap_half [expr {$strap_width / 2}]
for {set i 0} {$i < $columns + 2} {incr i} {
    lassign [tile_centre $i 0] x
    rect metal4 [expr {$x - $strap_half}] $bus_bottom [expr {$x + $strap_half}] [expr {$bus_top + $bus_height}]
}
set bus_left  [expr {$pitch_x / 2 - $strap_half}]
set bus_right [expr {$array_right - $bus_left}]
foreach y [list $bus_bottom $bus_top] {
    rect metal4 $bus_left $y $bus_right [expr {$y + $bus_height}]
    pin VSS metal4 $bus_left $y $bus_right [expr {$y + $bus_height}]
}

# Drop at the middle of one strap fed from both ends, with 10 uA leaving at
# each unit row (the dummy rows carry none) and the met1 tap rows ignored.
# A met4 strap of 0.047 ohm/sq and 4.4 um over 66 um is 0.7 ohm end to end and
# drops 16 uV, so the 0.1 mV budget would allow straps down to about 0.7 um.
# The figure holds only if the chip's VSS grid holds both buses along their
# whole length. Fed from their ends alone, the buses would bow by about 0.6 mV.
set ohm_per_um [expr {$met4_sheet / $strap_width}]
set current    [expr {$rows / 2 * $unit_current}]
set y          [expr {$bus_bottom + $bus_height}]
set drop       0.0
for {set r 0} {$r < $rows / 2} {incr r} {
    lassign [tile_centre 1 [expr {$r + 1}]] x tap_y
    set drop    [expr {$drop + $current * $ohm_per_um * ($tap_y - $y)}]
    set current [expr {$current - $unit_current}]
    set y       $tap_y
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

select top cell
set bbox [box values]
set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
writeall force kitrel_array_unit kitrel_array_dummy kitrel_array kitrel_channel

# Each cell is checked on its own and the array for the interactions, since
# the array's error list leaves out what lies wholly inside a subcell.
drc euclidean on
drc style drc(full)
set errors 0
set drc_log [open kitrel_array_drc.txt w]
foreach cell [list kitrel_array_unit kitrel_array_dummy kitrel_channel kitrel_array] {
    load $cell
    select top cell
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts $drc_log "$cell  [llength $boxes]  $why"
    }
}
close $drc_log

extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o kitrel_array.spice
gds write kitrel_array.gds

# longest drain net, tracks down to its join plus the join
set longest 0.0
foreach net $nets {
    set xs [lsort -real $xtrack($net)]
    set y  [expr {$channel_y + [lsearch -exact $nets $net] * $join_pitch}]
    set length [expr {[llength $xs] * ($tracks_top - $y) + [lindex $xs end] - [lindex $xs 0]}]
    if {$length > $longest} { set longest $length; set longest_net $net }
    set routed [expr {[llength $xs] * ($tracks_top - $y) + $channel_length($net)}]
    if {![info exists longest_routed] || $routed > $longest_routed} {
        set longest_routed $routed
        set longest_routed_net $net
    }
}

puts $report "\nSize            [format %.2f $width] x [format %.2f $height] um"
puts $report "Source drop     [format %.1f [expr {$drop * 1e6}]] uV at the centre of a column"
puts $report "Drain track     [format %.1f [expr {$tracks_top}]] um from the top unit row to the pins"
puts $report "Longest net     $longest_net, [format %.1f $longest] um of track and join"
puts $report "To the row      $longest_routed_net, [format %.1f $longest_routed] um with the channel"
puts $report "DRC errors      $errors"
close $report

puts "kitrel_array: [format %.2f $width] x [format %.2f $height] um, source drop [format %.1f [expr {$drop * 1e6}]] uV, DRC errors $errors"
quit -noprompt
