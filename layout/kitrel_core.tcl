# ------------------------------------------------------------------------------
# kitrel_core.tcl  ---  core assembly, tree under row and array
# ------------------------------------------------------------------------------
# Every output goes into the current directory. The row with its array and
# channel is read from ROW_DIR, the tree from TREE_DIR and the array cells from
# ARRAY_DIR. Pin places come from the row's report.

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Lengths in um, in the tree's coordinates. The row's bottom edge meets the
# tree's top edge, where the leaf pins of both sit at 10k + 3 and 10k + 7.

set slots        32
set slot_pitch   10.0
set tree_top     49.5
set strip_half   0.2
set root_ck      158.0
set root_ckb     162.0
set cell_height  26.6

# tree rails and the row straps they join
set tree_vdd     {-3.0 -1.0}
set tree_vss     {321.0 323.0}
set vdd_strap    {51.2 52.6}
set vss_strap    {274.6 276.0}
set vdd_join     {36.8 38.3}
set vss_join     {20.0 22.0}

# tree supply grid and the row straps above it, left and right
set grid_vdd_straps {{51.2 52.6} {267.4 268.8}}
set grid_vss_straps {{44.0 45.4} {274.6 276.0}}
set grid_vdd_reach  {-1.5 8.2}
set grid_vss_via    2.7

snap internal

proc units {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc name_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# met2 up to met4 at a point, pads wide enough for each via
proc stack24 {x y} {
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# in the order of the kitrel_core subcircuit

set ports {VBN VCAS RCK RCKB}
foreach prefix {DPA DNA DPB DNB} {
    for {set k 18} {$k >= 0} {incr k -1} { lappend ports $prefix$k }
}
lappend ports OUTP OUTN VDD VSS

# pins of the row, in the row's coordinates
set file [open $env(ROW_DIR)/kitrel_row_report.txt]
foreach line [split [read $file] \n] {
    if {[regexp {^(\S+)\s+met([234])\s+([0-9.-]+)\s+([0-9.-]+)\s+([0-9.-]+)\s+([0-9.-]+)\s*(\S*)} \
            $line -> name layer x1 y1 x2 y2 kind]} {
        set row_pin($name,$kind) [list metal$layer $x1 $y1 $x2 $y2]
    }
}
close $file
foreach name {DPA0 DNB18 AA11 AB18 ck6 VSS VDD} kind {{} {} {} {} {} strap strap} {
    if {![info exists row_pin($name,$kind)]} { error "row report has no pin $name" }
}

# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

addpath $env(ARRAY_DIR)
addpath $env(ROW_DIR)
addpath $env(TREE_DIR)
load kitrel_core
box values 0 0 0 0
getcell kitrel_clocktree child 0 0 parent 0 0
box values 0 0 0 0
getcell kitrel_rowchannel child 0 0 parent 0 [units $tree_top]

# leaf joints, overlapping both pins
for {set s 0} {$s < $slots} {incr s} {
    foreach offset {3.0 7.0} {
        set x [expr {$s * $slot_pitch + $offset}]
        rect metal2 [expr {$x - $strip_half}] [expr {$tree_top - 0.5}] \
            [expr {$x + $strip_half}] [expr {$tree_top + 0.6}]
    }
}

# VDD: tree rail up beside the row, then on met5 to the row's VDD strap,
# because the VBN strap up to the array blocks met4
lassign $tree_vdd x1 x2
lassign $vdd_join y1 y2
set y1 [expr {$y1 + $tree_top}]
set y2 [expr {$y2 + $tree_top}]
set ym [expr {($y1 + $y2) / 2}]
set xm [expr {($x1 + $x2) / 2}]
rect metal2 $x1 [expr {$tree_top - 1.0}] $x2 $y2
stack24 $xm $ym
lassign $vdd_strap sx1 sx2
set sm [expr {($sx1 + $sx2) / 2}]
rect metal4 $sx1 [expr {$tree_top + 36.0}] $sx2 $y2
foreach x [list $xm $sm] {
    rect metal4 [expr {$x - 0.7}] [expr {$ym - 0.7}] [expr {$x + 0.7}] [expr {$ym + 0.7}]
    rect via4   [expr {$x - 0.59}] [expr {$ym - 0.59}] [expr {$x + 0.59}] [expr {$ym + 0.59}]
}
rect metal5 [expr {$xm - 0.8}] [expr {$ym - 0.8}] [expr {$sm + 0.8}] [expr {$ym + 0.8}]

# VSS: tree rail up beside the row and across the edge leaves on met4
lassign $tree_vss x1 x2
lassign $vss_join y1 y2
set y1 [expr {$y1 + $tree_top}]
set y2 [expr {$y2 + $tree_top}]
set ym [expr {($y1 + $y2) / 2}]
set xm [expr {($x1 + $x2) / 2}]
rect metal2 $x1 [expr {$tree_top - 1.0}] $x2 $y2
stack24 $xm $ym
lassign $vss_strap sx1 sx2
rect metal4 $sx1 $y1 [expr {$xm + 0.5}] $y2

# Grid: the row's VDD straps reach down on met4 onto the tree's top VDD
# stripe. The VSS feeds rise on met5 instead, to a via4 on each row VSS strap,
# because met4 there would short that stripe.
lassign $grid_vdd_reach low high
foreach strap $grid_vdd_straps {
    lassign $strap sx1 sx2
    rect metal4 $sx1 [expr {$tree_top + $low}] $sx2 [expr {$tree_top + $high}]
}
set ym [expr {$tree_top + $grid_vss_via}]
foreach strap $grid_vss_straps {
    lassign $strap sx1 sx2
    set sm [expr {($sx1 + $sx2) / 2}]
    rect metal4 [expr {$sm - 0.7}] [expr {$ym - 0.7}] [expr {$sm + 0.7}] [expr {$ym + 0.7}]
    rect via4   [expr {$sm - 0.59}] [expr {$ym - 0.59}] [expr {$sm + 0.59}] [expr {$ym + 0.59}]
    rect metal5 [expr {$sm - 0.8}] [expr {$tree_top + $low}] [expr {$sm + 0.8}] [expr {$ym + 0.8}]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# Every port, and every inner net that a bench probes, is labelled in this
# cell, so a probe still finds its net when LVS does not match.

pin RCK  metal2 [expr {$root_ck - $strip_half}]  0 [expr {$root_ck + $strip_half}]  0.5
pin RCKB metal2 [expr {$root_ckb - $strip_half}] 0 [expr {$root_ckb + $strip_half}] 0.5

foreach name $ports {
    if {[info exists row_pin($name,)]} {
        lassign $row_pin($name,) layer x1 y1 x2 y2
    } elseif {[info exists row_pin($name,strap)]} {
        lassign $row_pin($name,strap) layer x1 y1 x2 y2
        set y2 [expr {$y1 + 1.0}]
    } else {
        continue
    }
    pin $name $layer $x1 [expr {$y1 + $tree_top}] $x2 [expr {$y2 + $tree_top}]
}

for {set s 6} {$s <= 24} {incr s} {
    foreach {net offset} [list ck$s 3.0 ckb$s 7.0] {
        set x [expr {$s * $slot_pitch + $offset}]
        name_label $net metal2 [expr {$x - $strip_half}] [expr {$tree_top - 0.5}] \
            [expr {$x + $strip_half}] [expr {$tree_top + 0.6}]
    }
}
foreach k {11 18} {
    foreach side {A B} {
        lassign $row_pin(A$side$k,) layer x1 y1 x2 y2
        name_label [string tolower a$side$k] $layer $x1 [expr {$y1 + $tree_top}] \
            $x2 [expr {$y2 + $tree_top}]
    }
}

# nodes c and s of cells 11 and 18, in the switching cell's coordinates; B's
# cell is A's mirrored about the slot centre and set one cell higher
set node(c) {3.115 15.0 3.345 15.5}
set node(s) {3.555 23.5 3.785 23.8}
foreach k {11 18} {
    set slot_x [expr {($k + 6) * $slot_pitch}]
    foreach net {c s} {
        lassign $node($net) x1 y1 x2 y2
        name_label xsa${k}_$net metal1 [expr {$slot_x + $x1}] [expr {$tree_top + $y1}] \
            [expr {$slot_x + $x2}] [expr {$tree_top + $y2}]
        name_label xsb${k}_$net metal1 [expr {$slot_x + $slot_pitch - $x2}] \
            [expr {$tree_top + $cell_height + $y1}] [expr {$slot_x + $slot_pitch - $x1}] \
            [expr {$tree_top + $cell_height + $y2}]
    }
}
save kitrel_core

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
# The row's mirrored B cells extract correctly only when flat, so the checks
# and the netlist use a flattened copy.

flatten -dotoplabels kitrel_core_flat
load kitrel_core_flat
select top cell
set bbox [box values]
set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]

drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors 0
set drc_log [open kitrel_core_drc.txt w]
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts $drc_log "[llength $boxes]  $why"
    foreach area [lrange $boxes 0 4] {
        puts $drc_log "    [lmap value $area {expr {$value / 200.0}}]"
    }
}
close $drc_log

extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o kitrel_core.spice

load kitrel_core
gds write kitrel_core.gds

set report [open kitrel_core_report.txt w]
puts $report "Size            [format %.2f $width] x [format %.2f $height] um"
puts $report "DRC errors      $errors"
close $report
puts "kitrel_core: [format %.2f $width] x [format %.2f $height] um, DRC errors $errors"
quit -noprompt
