# ------------------------------------------------------------------------------
# kitrel_clocktree.tcl  ---  resampling clock tree, Magic script
# ------------------------------------------------------------------------------
# Every output (cells, netlist, GDS, reports) goes into the current directory.

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Lengths in um. A stage has its origin at the middle of its bottom edge. CK
# nets run in the lane 2 um left of a stage's centre and CKB nets 2 um right,
# inputs below the devices and outputs above them.

set leaves         32
set leaf_pitch     10.0
set lane           2.0
set lane_width     0.4
set stage_width    10.0
set stage_height   7.7
set channel        2.0
set trunk_width    0.5
set trunk_ck       0.6
set trunk_ckb      1.4
set top_margin     1.0
set pin_height     0.5
set strap_width    2.0
set strap_gap      1.0

# supply grid over the rows, rail-relative stripes and slot-pitch stacks
set vss_stripe     {-0.8 2.4}
set vdd_stripe     {5.2 8.3}
set stack_offset   5.0
set stack_half     1.2
set vss_feeds      {44.7 275.3}
set vdd_feeds      {51.9 268.1}
set feed_width     4.0
set via4_offset    0.9

# stage interior
set inverter_x     2.9
set drain_offset   0.22
set nfet_y         1.3
set pfet_y         4.7
set input_ck_y     2.15
set input_ckb_y    2.75
set output_y       6.43
set contact_offset 0.45
set vss_rail       {0.0 0.48}
set vdd_rail       {7.0 7.48}
set well_bottom    2.5

set levels         5
set row_pitch      [expr {$stage_height + $channel}]
set tree_top       [expr {$channel + ($levels - 1) * $row_pitch + $stage_height + $top_margin}]
set tree_right     [expr {$leaves * $leaf_pitch}]
set vdd_strap      [list [expr {-$strap_gap - $strap_width}] [expr {-$strap_gap}]]
set vss_strap      [list [expr {$tree_right + $strap_gap}] [expr {$tree_right + $strap_gap + $strap_width}]]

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

proc stage_pin {name number layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $layer
    port make $number
}

# met2 line of lane width from y1 to y2
proc lane_line {x y1 y2} {
    global lane_width
    set half [expr {$lane_width / 2}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Paints a generated device at the origin and moves it into place. A move
# erases whatever the device covers on its way, so every device is drawn
# before the wiring and moves north along the empty centre line first.
proc device {name parameters x y} {
    box values 0 0 0 0
    sky130::${name}_draw $parameters
    box values -200 -500 200 500
    select area
    move n [units $y]
    move e [units $x]
    select clear
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------
# Inverter one drives CKO from CKBI on the left, inverter two drives CKBO from
# CKI on the right, each with its drain towards the centre. The gate poly runs
# straight from the nfet to the pfet, with its contact on the source side, so
# the two input bars on met1 cross only li and poly.

set nfet [magic::gencell_defaults sky130_fd_pr__nfet_01v8 sky130 \
    {w 0.84 l 0.15 nf 1 m 1 guard 0 topc 0 botc 0}]
set pfet [magic::gencell_defaults sky130_fd_pr__pfet_01v8 sky130 \
    {w 3 l 0.15 nf 1 m 1 guard 0 topc 0 botc 0}]

load kitrel_tree
foreach side {-1 1} {
    device sky130_fd_pr__nfet_01v8 $nfet [expr {$side * $inverter_x}] $nfet_y
    device sky130_fd_pr__pfet_01v8 $pfet [expr {$side * $inverter_x}] $pfet_y
}

set half_stage [expr {$stage_width / 2}]
set nfet_top    [expr {$nfet_y + 0.42}]
set pfet_bottom [expr {$pfet_y - 1.5}]
set pfet_top    [expr {$pfet_y + 1.5}]

# rails and taps
lassign $vss_rail low high
rect metal1 -$half_stage $low $half_stage $high
rect psd    -4.7 [expr {$low + 0.035}] 4.7 [expr {$high - 0.035}]
rect psc    -4.5 [expr {$low + 0.155}] 4.5 [expr {$high - 0.155}]
rect locali -4.7 [expr {$low + 0.155}] 4.7 [expr {$high - 0.155}]
rect mcon   -4.4 [expr {$low + 0.155}] 4.4 [expr {$high - 0.155}]
lassign $vdd_rail low high
rect metal1 -$half_stage $low $half_stage $high
rect nsd    -4.7 [expr {$low + 0.035}] 4.7 [expr {$high - 0.035}]
rect nsc    -4.5 [expr {$low + 0.155}] 4.5 [expr {$high - 0.155}]
rect locali -4.7 [expr {$low + 0.155}] 4.7 [expr {$high - 0.155}]
rect mcon   -4.4 [expr {$low + 0.155}] 4.4 [expr {$high - 0.155}]
rect nwell  -$half_stage $well_bottom $half_stage $stage_height

foreach side {-1 1} input_y [list $input_ckb_y $input_ck_y] {
    set gate   [expr {$side * $inverter_x}]
    set drain  [expr {$gate - $side * $drain_offset}]
    set source [expr {$gate + $side * $drain_offset}]
    set target [expr {$side * $lane}]

    # sources to the rails
    rect metal1 [expr {$source - 0.115}] [lindex $vss_rail 1] [expr {$source + 0.115}] $nfet_top
    rect metal1 [expr {$source - 0.115}] $pfet_bottom [expr {$source + 0.115}] [lindex $vdd_rail 0]

    # drains joined on li, out to the lane above the pfet
    rect locali [expr {$drain - 0.085}] [expr {$nfet_top - 0.1}] [expr {$drain + 0.085}] [expr {$pfet_bottom + 0.1}]
    rect metal1 [expr {$drain - 0.115}] $pfet_top [expr {$drain + 0.115}] [expr {$output_y + 0.16}]
    rect metal1 [expr {min($drain - 0.115, $target - 0.16)}] [expr {$output_y - 0.16}] \
                [expr {max($drain + 0.115, $target + 0.16)}] [expr {$output_y + 0.16}]
    via1_at $target $output_y
    lane_line $target [expr {$output_y - 0.215}] $stage_height

    # gate poly across the gap, contact on the source side
    set contact [expr {$gate + $side * $contact_offset}]
    rect poly [expr {$gate - 0.075}] [expr {$nfet_top + 0.08}] [expr {$gate + 0.075}] [expr {$pfet_bottom - 0.08}]
    rect poly [expr {min($gate - 0.075, $contact - 0.165)}] [expr {$input_y - 0.135}] \
              [expr {max($gate + 0.075, $contact + 0.165)}] [expr {$input_y + 0.135}]
    rect pc     [expr {$contact - 0.085}] [expr {$input_y - 0.085}] [expr {$contact + 0.085}] [expr {$input_y + 0.085}]
    rect locali [expr {$contact - 0.085}] [expr {$input_y - 0.165}] [expr {$contact + 0.085}] [expr {$input_y + 0.165}]
    rect mcon   [expr {$contact - 0.085}] [expr {$input_y - 0.085}] [expr {$contact + 0.085}] [expr {$input_y + 0.085}]
    rect metal1 [expr {$contact - 0.145}] [expr {$input_y - 0.175}] [expr {$contact + 0.145}] [expr {$input_y + 0.175}]

    # input bar from the opposite lane
    set source_lane [expr {-$side * $lane}]
    rect metal1 [expr {min($source_lane, $contact) - 0.16}] [expr {$input_y - 0.145}] \
                [expr {max($source_lane, $contact) + 0.16}] [expr {$input_y + 0.145}]
    via1_at $source_lane $input_y
    lane_line $source_lane 0 [expr {$input_y + 0.215}]
}

stage_pin CKI  1 metal2 [expr {-$lane - 0.2}] 0 [expr {-$lane + 0.2}] 0.4
stage_pin CKBI 2 metal2 [expr {$lane - 0.2}] 0 [expr {$lane + 0.2}] 0.4
stage_pin CKO  3 metal2 [expr {-$lane - 0.2}] [expr {$stage_height - 0.4}] [expr {-$lane + 0.2}] $stage_height
stage_pin CKBO 4 metal2 [expr {$lane - 0.2}] [expr {$stage_height - 0.4}] [expr {$lane + 0.2}] $stage_height
stage_pin VDD  5 metal1 -$half_stage [lindex $vdd_rail 0] -4.0 [lindex $vdd_rail 1]
stage_pin VSS  6 metal1 -$half_stage [lindex $vss_rail 0] -4.0 [lindex $vss_rail 1]
save kitrel_tree

# ------------------------------------------------------------------------------
# Tree
# ------------------------------------------------------------------------------
# Row 0 holds the two level-1 stages and row 4 the 32 leaf stages. Every stage
# sits at the midpoint of the leaves it drives. A wire reaches each child by the
# same path: up on met2 to its met3 trunk in the channel above the row, along
# half the child spacing, and up on met2 into the child.

set ports {RCK RCKB}
for {set k 0} {$k < $leaves} {incr k} { lappend ports ck$k ckb$k }
lappend ports VDD VSS

load kitrel_clocktree

proc row_bottom {row} {
    global channel row_pitch
    return [expr {$channel + $row * $row_pitch}]
}

proc stage_x {row index} {
    global leaves leaf_pitch levels
    set span [expr {$leaves >> ($row + 1)}]
    return [expr {($index + 0.5) * $span * $leaf_pitch}]
}

set stages 0
for {set row 0} {$row < $levels} {incr row} {
    set count [expr {2 << $row}]
    set y [row_bottom $row]
    for {set index 0} {$index < $count} {incr index} {
        box values 0 0 0 0
        getcell kitrel_tree child 0 0 parent [units [stage_x $row $index]] [units $y]
        if {$row == $levels - 1} {
            identify leaf$index
        } else {
            identify level[expr {$row + 1}]_$index
        }
        incr stages
    }
}

# A trunk joins a parent's lane to its two children's lanes. The parent lane
# rises from y_from, and the children's lanes start at y_to.
proc trunk {x_parent offset y_from y_trunk y_to spacing} {
    global trunk_width
    set half [expr {$trunk_width / 2}]
    set x [expr {$x_parent + $offset}]
    lane_line $x $y_from [expr {$y_trunk + 0.225}]
    via2_at $x $y_trunk
    set left  [expr {$x - $spacing}]
    set right [expr {$x + $spacing}]
    rect metal3 [expr {$left - $half}] [expr {$y_trunk - $half}] [expr {$right + $half}] [expr {$y_trunk + $half}]
    foreach child [list $left $right] {
        via2_at $child $y_trunk
        lane_line $child [expr {$y_trunk - 0.225}] $y_to
    }
}

# root, from the pins at the bottom edge
set root_x [expr {$tree_right / 2}]
set root_spacing [expr {[stage_x 0 1] - $root_x}]
trunk $root_x -$lane 0 $trunk_ck  [row_bottom 0] $root_spacing
trunk $root_x  $lane 0 $trunk_ckb [row_bottom 0] $root_spacing
set wire(0) [expr {[row_bottom 0] + $root_spacing}]

# levels 1 to 4
for {set row 0} {$row < $levels - 1} {incr row} {
    set top [expr {[row_bottom $row] + $stage_height}]
    set next [row_bottom [expr {$row + 1}]]
    set spacing [expr {([stage_x [expr {$row + 1}] 1] - [stage_x [expr {$row + 1}] 0]) / 2}]
    for {set index 0} {$index < (2 << $row)} {incr index} {
        set x [stage_x $row $index]
        trunk $x -$lane $top [expr {$top + $trunk_ck}]  $next $spacing
        trunk $x  $lane $top [expr {$top + $trunk_ckb}] $next $spacing
    }
    set wire([expr {$row + 1}]) [expr {$next - $top + $spacing}]
}

# leaf lanes to the top edge
set leaf_top [expr {[row_bottom [expr {$levels - 1}]] + $stage_height}]
set leaf_pins {}
for {set k 0} {$k < $leaves} {incr k} {
    set x [stage_x [expr {$levels - 1}] $k]
    foreach net [list ck$k ckb$k] offset [list -$lane $lane] {
        set pin_x [expr {$x + $offset}]
        lane_line $pin_x $leaf_top $tree_top
        pin $net metal2 [expr {$pin_x - 0.2}] [expr {$tree_top - $pin_height}] [expr {$pin_x + 0.2}] $tree_top
        lappend leaf_pins [list $net $pin_x]
    }
}
set wire($levels) [expr {$tree_top - $leaf_top}]

# root pins
foreach net {RCK RCKB} offset [list -$lane $lane] {
    set x [expr {$root_x + $offset}]
    pin $net metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $pin_height
}

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------
# Every row carries full-width rails on met1, tied to a met2 strap at each
# side (VDD on the left, VSS on the right).

lassign $vdd_strap vdd_left vdd_right
lassign $vss_strap vss_left vss_right
rect metal2 $vdd_left 0 $vdd_right $tree_top
rect metal2 $vss_left 0 $vss_right $tree_top
for {set row 0} {$row < $levels} {incr row} {
    set y [row_bottom $row]
    set vdd_low  [expr {$y + [lindex $vdd_rail 0]}]
    set vdd_high [expr {$y + [lindex $vdd_rail 1]}]
    set vss_low  [expr {$y + [lindex $vss_rail 0]}]
    set vss_high [expr {$y + [lindex $vss_rail 1]}]
    rect metal1 $vdd_left $vdd_low $tree_right $vdd_high
    rect metal1 0 $vss_low $vss_right $vss_high
    rect via1 [expr {$vdd_left + 0.15}] [expr {$vdd_low + 0.11}] [expr {$vdd_right - 0.15}] [expr {$vdd_high - 0.11}]
    rect via1 [expr {$vss_left + 0.15}] [expr {$vss_low + 0.11}] [expr {$vss_right - 0.15}] [expr {$vss_high - 0.11}]
}

# The rails alone drop tens of mV along the row at each clock edge, so every
# row also carries met4 stripes tied to its rails at each slot. Vertical met5
# feeds join the stripes near both ends, under the row's supply straps.
proc rail_stack {x low high} {
    global stack_half
    set mid [expr {($low + $high) / 2}]
    set x1 [expr {$x - $stack_half}]
    set x2 [expr {$x + $stack_half}]
    rect metal2 $x1 $low $x2 $high
    rect metal3 $x1 $low $x2 $high
    rect via1 [expr {$x1 + 0.1}] [expr {$mid - 0.13}] [expr {$x - 0.1}] [expr {$mid + 0.13}]
    rect via2 [expr {$x + 0.1}] [expr {$mid - 0.14}] [expr {$x2 - 0.1}] [expr {$mid + 0.14}]
    rect via3 [expr {$x + 0.1}] [expr {$mid - 0.16}] [expr {$x2 - 0.1}] [expr {$mid + 0.16}]
}

proc via4_at {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

set grid_bottom [expr {[row_bottom 0] + [lindex $vss_stripe 0]}]
set grid_top    [expr {[row_bottom [expr {$levels - 1}]] + [lindex $vdd_stripe 1]}]
for {set row 0} {$row < $levels} {incr row} {
    set y [row_bottom $row]
    foreach rail [list $vss_rail $vdd_rail] stripe [list $vss_stripe $vdd_stripe] \
            feeds [list $vss_feeds $vdd_feeds] {
        lassign $rail low high
        lassign $stripe stripe_low stripe_high
        rect metal4 0 [expr {$y + $stripe_low}] $tree_right [expr {$y + $stripe_high}]
        for {set s 0} {$s < $leaves} {incr s} {
            rail_stack [expr {$s * $leaf_pitch + $stack_offset}] [expr {$y + $low}] [expr {$y + $high}]
        }
        set middle [expr {$y + ($stripe_low + $stripe_high) / 2}]
        foreach x $feeds {
            via4_at [expr {$x - $via4_offset}] $middle
            via4_at [expr {$x + $via4_offset}] $middle
        }
    }
}
foreach x [concat $vss_feeds $vdd_feeds] {
    set half [expr {$feed_width / 2}]
    rect metal5 [expr {$x - $half}] $grid_bottom [expr {$x + $half}] $grid_top
}

pin VDD metal2 $vdd_left 0 $vdd_right $tree_top
pin VSS metal2 $vss_left 0 $vss_right $tree_top

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

select top cell
set bbox [box values]
set left   [expr {[lindex $bbox 0] / 200.0}]
set bottom [expr {[lindex $bbox 1] / 200.0}]
set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
writeall force kitrel_tree kitrel_clocktree

# The stage is checked on its own and the tree for the interactions, since the
# tree's error list leaves out what lies wholly inside a subcell.
drc euclidean on
drc style drc(full)
set errors 0
set drc_log [open kitrel_clocktree_drc.txt w]
foreach cell {kitrel_tree kitrel_clocktree} {
    load $cell
    select top cell
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts $drc_log "$cell  [llength $boxes]  $why"
        foreach area $boxes { puts $drc_log "    [lmap value $area {expr {$value / 200.0}}]" }
    }
}
close $drc_log

load kitrel_clocktree
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o kitrel_clocktree.spice
gds write kitrel_clocktree.gds

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set report [open kitrel_clocktree_report.txt w]
puts $report "Wire per level, lane to lane (um): vertical run plus half the child spacing"
puts $report [format "  %-8s %7.2f" root $wire(0)]
for {set level 1} {$level < $levels} {incr level} {
    puts $report [format "  %-8s %7.2f" "level $level" $wire($level)]
}
puts $report [format "  %-8s %7.2f" "leaf pin" $wire($levels)]
puts $report "\nLeaf pins, met2 [format %.1f $lane_width] um wide, top edge at y = [format %.2f $tree_top]"
foreach item $leaf_pins {
    lassign $item net x
    puts $report [format "  %-6s x = %7.2f" $net $x]
}
puts $report "\nRoot pins at y = 0: RCK x = [format %.2f [expr {$root_x - $lane}]], RCKB x = [format %.2f [expr {$root_x + $lane}]]"
puts $report "VDD strap      x = [format %.2f $vdd_left] to [format %.2f $vdd_right], y = 0 to [format %.2f $tree_top]"
puts $report "VSS strap      x = [format %.2f $vss_left] to [format %.2f $vss_right], y = 0 to [format %.2f $tree_top]"
puts $report "Supply grid    met4 stripes, rows 0 to [expr {$levels - 1}], stacks at x = 10k + [format %.1f $stack_offset]"
puts $report [format "  %-12s y = %5.2f to %5.2f above the row bottom" "VSS stripe" {*}$vss_stripe]
puts $report [format "  %-12s y = %5.2f to %5.2f above the row bottom" "VDD stripe" {*}$vdd_stripe]
puts $report "  VSS feeds    met5 at x = [join $vss_feeds {, }], [format %.1f $feed_width] um wide, y = [format %.2f $grid_bottom] to [format %.2f $grid_top]"
puts $report "  VDD feeds    met5 at x = [join $vdd_feeds {, }], [format %.1f $feed_width] um wide, y = [format %.2f $grid_bottom] to [format %.2f $grid_top]"
puts $report "\nStages          $stages"
puts $report "Size            [format %.2f $width] x [format %.2f $height] um, lower left at ([format %.2f $left], [format %.2f $bottom])"
puts $report "DRC errors      $errors"
close $report

puts "kitrel_clocktree: $stages stages, [format %.2f $width] x [format %.2f $height] um, DRC errors $errors"
quit -noprompt
