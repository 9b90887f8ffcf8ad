# ------------------------------------------------------------------------------
# kitrel_row.tcl  ---  switching row and channel assembly, Magic script
# ------------------------------------------------------------------------------
# Every output goes into the current directory. The device sizes are read from
# the cell netlist named by CORE_NETLIST, and the array and its channel are
# loaded from the .mag files in ARRAY_DIR.

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Lengths in um. A switching cell is drawn for sub-DAC A with its lower left
# corner at the origin. B(k) is the same cell mirrored about the slot centre,
# which swaps the two clock strips.

set slots        32
set slot_pitch   10.0
set slot_first   6
set cells_total  19
set cell_height  26.6

set ck_x         3.0
set ckb_x        7.0
set strip_half   0.2
set drain_x      0.7
set line_half    0.3

set band_low     7.2
set band_high    23.8
set tail_first   1.0
set tail_pitch   1.4

set column_cascode 1.2
set column_pass    3.45
set column_plus    4.6
set column_minus   5.75
set column_trickle 8.8
set tail_right     7.99

# buses, bottom and top edge in cell coordinates
set bus(VSS)     {0.3 0.8}
set bus(VBN)     {2.9 3.4}
set bus(VCAS)    {6.1 6.6}
set bus(VDD)     {7.7 9.7}
set bus(OUTN)    {19.2 21.1}
set bus(OUTP)    {21.4 23.3}
set bus_nets     {VSS VBN VCAS VDD OUTN OUTP}

# joining straps at both row ends, one per bus net
set strap_width  1.4
set strap_pitch  2.4
set strap_left   44.0
set strap_right  [expr {$slots * $slot_pitch - $strap_left - $strap_width}]

# array and channel above the row
set array_x      75.0
set array_gap    1.0

set row_height   [expr {2 * $cell_height}]

snap internal

proc units {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# met1 landing of a via1 at (x, y)
proc pad1 {x y} { rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generators always draw at the origin, so each device is drawn once into
# a scratch cell, placed as an instance and flattened into the cell in place.
# A device with its gate contact on top has the top of its diffusion at y,
# one with the contact below has the bottom there.

proc device {model w l x y side} {
    global scratch scratch_count drawing
    set key "$model $w $l $side"
    set here $drawing
    if {![info exists scratch($key)]} {
        set name kitrel_scratch[array size scratch]
        load $name
        set top [expr {$side eq "top"}]
        set parameters [magic::gencell_defaults $model sky130 \
            [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]]
        box values 0 0 0 0
        sky130::${model}_draw $parameters
        set scratch($key) $name
        load $here
    }
    if {$side eq "top"} {
        set origin [expr {$y - $w / 2.0 + 0.155}]
    } else {
        set origin [expr {$y + $w / 2.0 - 0.155}]
    }
    box values 0 0 0 0
    getcell $scratch($key) child 0 0 parent [units $x] [units $origin]
    set instance device[incr scratch_count]
    identify $instance
    flatten -doinplace $instance
}

# Edges of a device's source and drain strips and of its gate contact, from
# the generator's fixed overlaps
proc strip_left  {x l} { return [list [expr {$x - $l / 2.0 - 0.26}] [expr {$x - $l / 2.0 - 0.03}]] }
proc strip_right {x l} { return [list [expr {$x + $l / 2.0 + 0.03}] [expr {$x + $l / 2.0 + 0.26}]] }
proc gate_half   {l}   { return [expr {max($l / 2.0 - 0.02, 0.145)}] }

set scratch_count 0

# ------------------------------------------------------------------------------
# Cell netlists
# ------------------------------------------------------------------------------

proc read_netlist {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set cell ""
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cell $name; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cell ""; continue }
        if {$cell eq "" || ![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match sky130_fd_pr__* $model]} continue
        regexp {\sW=([0-9.]+)} $line -> w
        regexp {\sL=([0-9.]+)} $line -> l
        regexp {\snf=([0-9]+)} $line -> nf
        set inst [string toupper [string range [lindex $words 0] 1 end]]
        dict set result $cell $inst [list $model $w $l $nf [lrange $words 1 4]]
    }
    return $result
}

set netlist [read_netlist $env(CORE_NETLIST)]

# Sizes of one cell as an array of model, W and L by device name. The layout
# has a fixed place for each device, so a netlist that does not fit stops
# the run.
proc sizes {cell} {
    global netlist
    upvar size size
    array unset size
    if {![dict exists $netlist $cell]} { error "no subcircuit $cell in the netlist" }
    dict for {name info} [dict get $netlist $cell] {
        lassign $info model w l nf
        if {$nf != 1} { error "$cell $name has nf=$nf, drawn with one finger only" }
        set size($name) [list $model $w $l]
    }
}

proc expect {cell name model wmax lvalue} {
    upvar size size
    if {![info exists size($name)]} { error "$cell has no device $name" }
    lassign $size($name) m w l
    if {$m ne $model || $w > $wmax || ($lvalue ne "" && abs($l - $lvalue) > 1e-6)} {
        error "$cell $name ($m W=$w L=$l) does not fit its place"
    }
}

# ------------------------------------------------------------------------------
# Taps and via stacks
# ------------------------------------------------------------------------------
# Tap strips reach the cell edge, so the strips of stacked cells merge.

proc tap {y1 y2 inner} {
    global slot_pitch
    rect psd    0      $y1 $slot_pitch $y2
    rect psc    0.2    [expr {$inner - 0.085}] [expr {$slot_pitch - 0.2}] [expr {$inner + 0.085}]
    rect locali 0      [expr {$inner - 0.085}] $slot_pitch [expr {$inner + 0.085}]
    rect mcon   0.3    [expr {$inner - 0.085}] [expr {$slot_pitch - 0.3}] [expr {$inner + 0.085}]
}

# ground stack from the bottom tap to the VSS bus
proc ground_stack {x} {
    rect metal2 [expr {$x - 0.19}] 0.03 [expr {$x + 0.19}] 0.85
    via1 $x 0.205
    via2 $x 0.62
}

proc clock_strips {height} {
    global ck_x ckb_x strip_half
    foreach x [list $ck_x $ckb_x] {
        rect metal2 [expr {$x - $strip_half}] 0 [expr {$x + $strip_half}] $height
    }
}

# ------------------------------------------------------------------------------
# Switching cell
# ------------------------------------------------------------------------------
# Upper band, gate contacts on top: MP, MSP and MSN, with their
# diffusion tops at band_high. Lower band, contacts below: MC and MD,
# from band_low. C joins along the bottom of the band and S both above and
# below the data pair. The trickle stack sits below the band, MTC at the right
# and MTS0 to MTSn in rows from the top down, joined end to end.

proc switch_cell {cell} {
    global slot_pitch cell_height band_low band_high tail_first tail_pitch tail_right
    global column_cascode column_pass column_plus column_minus column_trickle
    global ck_x ckb_x drain_x bus bus_nets ports drawing
    sizes $cell
    expect $cell MC   sky130_fd_pr__nfet_01v8     16.0 0.5
    expect $cell MTC  sky130_fd_pr__nfet_01v8      0.5 0.5
    foreach name {MP MD MSP MSN} { expect $cell $name sky130_fd_pr__nfet_01v8_lvt 8.0 0.15 }
    set tails 0
    while {[info exists size(MTS$tails)]} {
        expect $cell MTS$tails sky130_fd_pr__nfet_01v8 0.5 [lindex $size(MTS0) 2]
        incr tails
    }
    if {$tails < 1 || $tails > 4} { error "$cell has $tails trickle devices, room for 1 to 4" }
    if {[array size size] != 6 + $tails} { error "$cell has devices without a place" }

    load $cell
    set drawing $cell
    set ports {A VCAS CKP CKD DP DN OUTP OUTN VBN VDD VSS}
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set nmos sky130_fd_pr__nfet_01v8
    lassign $size(MC) - w_cascode
    lassign $size(MP) - w_pass
    lassign $size(MSP) - w_switch
    lassign $size(MTC) - w_trickle
    lassign $size(MTS0) - w_tail l_tail

    # taps
    tap 0 0.41 0.205
    rect metal1 0 0 $slot_pitch 0.38
    tap [expr {$cell_height - 0.41}] $cell_height [expr {$cell_height - 0.205}]
    rect metal1 0 [expr {$cell_height - 0.38}] $slot_pitch $cell_height

    # devices
    device $nmos {*}[lrange $size(MC) 1 2] $column_cascode $band_low bottom
    device $lvt $w_pass 0.15 $column_pass $band_high top
    device $lvt [lindex $size(MD) 1] 0.15 $column_pass $band_low bottom
    device $lvt $w_switch 0.15 $column_plus $band_high top
    device $lvt [lindex $size(MSN) 1] 0.15 $column_minus $band_high top
    set row_top [expr {$tail_first + 3 * $tail_pitch}]
    device $nmos $w_trickle 0.5 $column_trickle [expr {$row_top + $w_trickle}] top
    set tail_x [expr {$tail_right - 0.29 - $l_tail / 2.0}]
    for {set j 0} {$j < $tails} {incr j} {
        set y [expr {$tail_first + (3 - $j) * $tail_pitch}]
        device $nmos $w_tail $l_tail $tail_x [expr {$y + $w_tail}] top
    }

    # node C
    lassign [strip_right $column_cascode 0.5] c1 c2
    lassign [strip_left $column_pass 0.15] p1 p2
    rect metal1 $p1 $band_low $p2 $band_high
    rect metal1 $c1 $band_low $p2 [expr {$band_low + 0.3}]

    # node S
    lassign [strip_right $column_pass 0.15] s1 s2
    lassign [strip_left $column_plus 0.15] l1 l2
    lassign [strip_left $column_minus 0.15] m1 m2
    rect metal1 $s1 [expr {$band_high - 0.3}] $l2 $band_high
    set bridge [expr {$band_high - $w_switch - 0.9}]
    rect metal1 $l1 $bridge $l2 $band_high
    rect metal1 $m1 $bridge $m2 $band_high
    rect metal1 $l1 $bridge 9.45 [expr {$bridge + 0.3}]
    rect metal1 9.2 $row_top 9.45 [expr {$bridge + 0.3}]

    # CKP gates to their strip
    set y [expr {$band_high + 0.355}]
    set x1 [expr {$ck_x - 0.16}]
    rect metal1 $x1 [expr {$band_high + 0.16}] [expr {$column_pass + 0.145}] [expr {$band_high + 0.55}]
    via1 $ck_x $y

    # CKD gates to their strip
    set y [expr {$band_low - 0.355}]
    set x1 [expr {$column_pass - 0.145}]
    rect metal1 $x1 [expr {$band_low - 0.55}] [expr {$ckb_x + 0.16}] [expr {$band_low - 0.16}]
    via1 $ckb_x $y
    clock_strips $cell_height

    # drain A up to its met4 pad
    set x $drain_x
    set y [expr {$band_low + 0.3}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [lindex [strip_left $column_cascode 0.5] 1] [expr {$y + 0.16}]
    via1 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$band_low + 3.9}]
    via2 $x [expr {$band_low + 3.6}]
    rect metal3 [expr {$x - 0.3}] [expr {$band_low + 3.0}] [expr {$x + 0.3}] [expr {$band_low + 4.2}]
    via3 $x [expr {$band_low + 3.3}]
    pin A metal4 [expr {$x - 0.3}] [expr {$band_low + 3.0}] [expr {$x + 0.3}] [expr {$band_low + 3.6}]

    # VCAS from the cascode gate and the trickle gate
    set y [expr {$band_low - 0.36}]
    rect metal1 [expr {$column_cascode - 0.16}] [expr {$band_low - 0.52}] \
        [expr {$column_cascode + 0.16}] [expr {$band_low - 0.16}]
    via1 $column_cascode $y
    rect metal2 [expr {$column_cascode - 0.19}] [expr {$band_low - 1.01}] \
        [expr {$column_cascode + 0.19}] [expr {$band_low - 0.2}]
    via2 $column_cascode [expr {$band_low - 0.82}]
    set pad [expr {$row_top + $w_trickle}]
    rect metal1 [expr {$column_trickle - 0.16}] [expr {$pad + 0.16}] [expr {$column_trickle + 0.16}] [expr {$pad + 0.49}]
    via1 $column_trickle [expr {$pad + 0.33}]
    rect metal2 [expr {$column_trickle - 0.19}] [expr {$pad + 0.14}] \
        [expr {$column_trickle + 0.19}] [expr {[lindex $bus(VCAS) 0] + 0.45}]
    via2 $column_trickle [expr {[lindex $bus(VCAS) 0] + 0.25}]

    # trickle stack: MTC to MTS0, then end to end, the last to the tap
    lassign [strip_left $column_trickle 0.5] t1 t2
    lassign [strip_right $tail_x $l_tail] r1 r2
    rect metal1 $r1 $row_top $t2 [expr {$row_top + $w_tail}]
    set left  [list [expr {$tail_x - $l_tail / 2.0 - 0.42}] [expr {$tail_x - $l_tail / 2.0 - 0.14}]]
    set right [list [expr {$tail_x + $l_tail / 2.0 + 0.14}] [expr {$tail_x + $l_tail / 2.0 + 0.42}]]
    for {set j 0} {$j < $tails} {incr j} {
        set side $right
        if {$j % 2 == 0} { set side $left }
        set y [expr {$tail_first + (3 - $j) * $tail_pitch}]
        if {$j == $tails - 1} {
            set bottom 0.2
        } else {
            set bottom [expr {$y - $tail_pitch}]
        }
        rect metal1 {*}[lindex $side 0] $bottom {*}[lindex $side 1] [expr {$y + $w_tail}]
    }

    # VBN: gate contacts of the stack joined at its centre, then to the bus
    set last [expr {$tail_first + (4 - $tails) * $tail_pitch + $w_tail}]
    set pad [expr {$row_top + $w_tail}]
    rect metal1 [expr {$tail_x - 0.15}] [expr {$last + 0.16}] [expr {$tail_x + 0.15}] [expr {$pad + 0.39}]
    set x 5.0
    set reach [expr {max($tail_x - [gate_half $l_tail] + 0.1, $x + 0.16)}]
    rect metal1 [expr {$x - 0.16}] [expr {$pad + 0.16}] $reach [expr {$pad + 0.39}]
    rect metal1 [expr {$x - 0.16}] [expr {$pad + 0.16}] [expr {$x + 0.16}] [expr {$pad + 0.49}]
    via1 $x [expr {$pad + 0.33}]
    rect metal2 [expr {$x - 0.19}] [expr {[lindex $bus(VBN) 0] + 0.05}] [expr {$x + 0.19}] [expr {$pad + 0.52}]
    via2 $x [expr {[lindex $bus(VBN) 0] + 0.25}]

    # VDD from the dump device
    lassign [strip_right $column_pass 0.15] d1 d2
    set x [expr {($d1 + $d2) / 2}]
    set y [expr {$band_low + 0.25}]
    pad1 $x $y
    via1 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {[lindex $bus(VDD) 0] + 0.5}]
    via2 $x [expr {[lindex $bus(VDD) 0] + 0.25}]

    # outputs
    foreach {column net} [list $column_plus OUTP $column_minus OUTN] {
        lassign [strip_right $column 0.15] d1 d2
        set x [expr {($d1 + $d2) / 2}]
        set y [expr {$band_high - 0.25}]
        pad1 $x $y
        via1 $x $y
        set v [expr {[lindex $bus($net) 1] - 0.3}]
        rect metal2 [expr {$x - 0.19}] [expr {$v - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.17}]
        via2 $x $v
    }

    # data gates up to met4 pads
    foreach {column net} [list $column_plus DP $column_minus DN] {
        set x $column
        set y [expr {$band_high + 0.38}]
        rect metal1 [expr {$x - 0.16}] [expr {$band_high + 0.16}] [expr {$x + 0.16}] [expr {$band_high + 0.54}]
        via1 $x $y
        rect metal2 [expr {$x - 0.19}] [expr {$band_high + 0.2}] [expr {$x + 0.19}] [expr {$band_high + 1.35}]
        via2 $x [expr {$band_high + 1.14}]
        rect metal3 [expr {$x - 0.3}] [expr {$band_high + 0.75}] [expr {$x + 0.3}] [expr {$band_high + 2.2}]
        via3 $x [expr {$band_high + 1.86}]
        pin $net metal4 [expr {$x - 0.4}] [expr {$band_high + 1.5}] [expr {$x + 0.4}] [expr {$band_high + 2.3}]
    }

    # buses and ground
    ground_stack 5.0
    foreach net $bus_nets {
        pin $net metal3 0 [lindex $bus($net) 0] $slot_pitch [lindex $bus($net) 1]
    }
    pin CKP metal2 [expr {$ck_x - 0.2}] 0 [expr {$ck_x + 0.2}] 0.6
    pin CKD metal2 [expr {$ckb_x - 0.2}] 0 [expr {$ckb_x + 0.2}] 0.6
    save $cell
}

# ------------------------------------------------------------------------------
# Edge leaf load
# ------------------------------------------------------------------------------
# Two gates on VSS, one on each clock strip, so an edge leaf drives the same
# charge as a leaf with a cell pair.

proc load_cell {} {
    global slot_pitch ck_x ckb_x bus ports drawing
    set cell kitrel_leafload
    sizes $cell
    expect $cell MK sky130_fd_pr__nfet_01v8_lvt 10.0 0.15
    expect $cell MB sky130_fd_pr__nfet_01v8_lvt 10.0 0.15
    if {[array size size] != 2} { error "$cell has devices without a place" }
    load $cell
    set drawing $cell
    set ports {CK CKB VSS}
    tap 0 0.41 0.205
    rect metal1 0 0 $slot_pitch 0.38
    set bottom 1.2
    foreach {name x strip} [list MK 2.0 $ck_x MB 8.0 $ckb_x] {
        lassign $size($name) model w l
        device $model $w $l $x [expr {$bottom + $w}] top
        foreach edge [list [strip_left $x $l] [strip_right $x $l]] {
            rect metal1 [lindex $edge 0] 0.2 [lindex $edge 1] [expr {$bottom + $w}]
        }
        set top [expr {$bottom + $w}]
        rect metal1 [expr {min($x, $strip) - 0.16}] [expr {$top + 0.16}] \
            [expr {max($x, $strip) + 0.16}] [expr {$top + 0.55}]
        via1 $strip [expr {$top + 0.355}]
        rect metal2 [expr {$strip - 0.2}] 0 [expr {$strip + 0.2}] [expr {$top + 0.6}]
    }
    ground_stack 5.0
    pin VSS metal3 0 [lindex $bus(VSS) 0] $slot_pitch [lindex $bus(VSS) 1]
    pin CK  metal2 [expr {$ck_x - 0.2}] 0 [expr {$ck_x + 0.2}] 0.6
    pin CKB metal2 [expr {$ckb_x - 0.2}] 0 [expr {$ckb_x + 0.2}] 0.6
    save $cell
}

foreach weight {16 8 4 2 1} { switch_cell kitrel_switch$weight }
load_cell

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------
# Cell k of both sub-DACs sits in slot k + 6, A below and B above. The drain
# lines run up on met4 to the row's top edge, and the buses of both cell rows
# are joined by met4 straps beyond the outermost cells.

proc weight {k} {
    if {$k >= 4} { return 16 }
    return [expr {1 << $k}]
}

set ports {}
foreach prefix {AA AB DPA DNA DPB DNB} {
    for {set k [expr {$cells_total - 1}]} {$k >= 0} {incr k -1} { lappend ports $prefix$k }
}
for {set s 0} {$s < $slots} {incr s} { lappend ports ck$s }
for {set s 0} {$s < $slots} {incr s} { lappend ports ckb$s }
lappend ports OUTP OUTN VCAS VBN VDD VSS

load kitrel_row
for {set s 0} {$s < $slots} {incr s} {
    set x [expr {$s * $slot_pitch}]
    set k [expr {$s - $slot_first}]
    box values 0 0 0 0
    if {$k < 0 || $k >= $cells_total} {
        getcell kitrel_leafload child 0 0 parent [units $x] 0
    } else {
        set cell kitrel_switch[weight $k]
        getcell $cell child 0 0 parent [units $x] 0
        box values 0 0 0 0
        getcell $cell h child 0 0 parent [units [expr {$x + $slot_pitch}]] [units $cell_height]

        # drain lines
        set a [expr {$x + $drain_x}]
        set b [expr {$x + $slot_pitch - $drain_x}]
        rect metal4 [expr {$a - $line_half}] [expr {$band_low + 3.0}] [expr {$a + $line_half}] $row_height
        rect metal4 [expr {$b - $line_half}] [expr {$cell_height + $band_low + 3.0}] \
            [expr {$b + $line_half}] $row_height
        pin AA$k metal4 [expr {$a - $line_half}] [expr {$row_height - 0.6}] [expr {$a + $line_half}] $row_height
        pin AB$k metal4 [expr {$b - $line_half}] [expr {$row_height - 0.6}] [expr {$b + $line_half}] $row_height
        set drain_lines(AA$k) $a
        set drain_lines(AB$k) $b

        # data pads
        set y1 [expr {$band_high + 1.5}]
        set y2 [expr {$band_high + 2.3}]
        foreach {net column} [list DPA $column_plus DNA $column_minus] {
            set data_pad($net$k) [list [expr {$x + $column - 0.4}] $y1 [expr {$x + $column + 0.4}] $y2]
            pin $net$k metal4 {*}$data_pad($net$k)
        }
        set y1 [expr {$y1 + $cell_height}]
        set y2 [expr {$y2 + $cell_height}]
        foreach {net column} [list DPB $column_plus DNB $column_minus] {
            set c [expr {$x + $slot_pitch - $column}]
            set data_pad($net$k) [list [expr {$c - 0.4}] $y1 [expr {$c + 0.4}] $y2]
            pin $net$k metal4 {*}$data_pad($net$k)
        }
    }
    pin ck$s  metal2 [expr {$x + $ck_x - $strip_half}]  0 [expr {$x + $ck_x + $strip_half}]  0.6
    pin ckb$s metal2 [expr {$x + $ckb_x - $strip_half}] 0 [expr {$x + $ckb_x + $strip_half}] 0.6
}

# Bus extensions and joining straps. The extensions overlap the outermost
# cells, because paint that only abuts a subcell is not joined to it.
set cells_left  [expr {$slot_first * $slot_pitch}]
set cells_right [expr {($slot_first + $cells_total) * $slot_pitch}]
set n 0
foreach net $bus_nets {
    set left  [expr {$strap_left + $n * $strap_pitch}]
    set right [expr {$strap_right - $n * $strap_pitch}]
    foreach offset [list 0 $cell_height] {
        lassign $bus($net) y1 y2
        set y1 [expr {$y1 + $offset}]
        set y2 [expr {$y2 + $offset}]
        rect metal3 $left $y1 [expr {$cells_left + 0.5}] $y2
        rect metal3 [expr {$cells_right - 0.5}] $y1 [expr {$right + $strap_width}] $y2
        foreach x [list $left $right] {
            for {set v [expr {$x + 0.35}]} {$v < $x + $strap_width - 0.3} {set v [expr {$v + 0.7}]} {
                via3 $v [expr {($y1 + $y2) / 2}]
            }
        }
    }
    lassign $bus($net) y1 y2
    set y2 [expr {$y2 + $cell_height}]
    rect metal4 $right $y1 [expr {$right + $strap_width}] $y2
    pin $net metal4 $left $y1 [expr {$left + $strap_width}] $y2
    incr n
}
save kitrel_row

# ------------------------------------------------------------------------------
# Array, channel and row
# ------------------------------------------------------------------------------
# The array and its channel cell share an origin. The met4 drain lines of the
# channel meet the row's lines at its top edge. VBN runs up from the row's
# left strap to the array's left gate strap, and VSS from the right strap to
# the array's bottom source bus, both on met4 and clear of the channel.

# pins of kitrel_array in its own coordinates
set array_vbn {-1.4 43.3 -0.4 44.3}
set array_vss {0.3 32.0 169.7 36.0}

set array_y [expr {$row_height + $array_gap}]
set ports {}
foreach prefix {DPA DNA DPB DNB} {
    for {set k [expr {$cells_total - 1}]} {$k >= 0} {incr k -1} { lappend ports $prefix$k }
}
for {set s 0} {$s < $slots} {incr s} { lappend ports ck$s }
for {set s 0} {$s < $slots} {incr s} { lappend ports ckb$s }
lappend ports OUTP OUTN VCAS VBN VDD VSS

load kitrel_rowchannel
box values 0 0 0 0
getcell kitrel_row child 0 0 parent 0 0
addpath $env(ARRAY_DIR)
foreach cell {kitrel_array kitrel_channel} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [units $array_x] [units $array_y]
}

# VBN
lassign $array_vbn x1 y1 x2 y2
set x1 [expr {$x1 + $array_x}]
set x2 [expr {$x2 + $array_x}]
set y1 [expr {$y1 + $array_y}]
set y2 [expr {$y2 + $array_y}]
set strap [expr {$strap_left + [lsearch -exact $bus_nets VBN] * $strap_pitch}]
set top [expr {$cell_height + [lindex $bus(VBN) 1]}]
rect metal4 $strap [expr {$top - 0.5}] [expr {$strap + $strap_width}] $y2
rect metal4 $strap $y1 $x2 $y2
via3 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]

# VSS
lassign $array_vss x1 y1 x2 y2
set x2 [expr {$x2 + $array_x}]
set y1 [expr {$y1 + $array_y + 0.5}]
set y2 [expr {$y2 + $array_y - 0.5}]
set strap [expr {$strap_right - [lsearch -exact $bus_nets VSS] * $strap_pitch}]
set top [expr {$cell_height + [lindex $bus(VSS) 1]}]
rect metal4 $strap [expr {$top - 0.5}] [expr {$strap + $strap_width}] $y2
rect metal4 [expr {$x2 - 5.0}] $y1 [expr {$strap + $strap_width}] $y2

# ports of the assembly
for {set s 0} {$s < $slots} {incr s} {
    set x [expr {$s * $slot_pitch}]
    pin ck$s  metal2 [expr {$x + $ck_x - $strip_half}]  0 [expr {$x + $ck_x + $strip_half}]  0.6
    pin ckb$s metal2 [expr {$x + $ckb_x - $strip_half}] 0 [expr {$x + $ckb_x + $strip_half}] 0.6
}
foreach name [array names data_pad] {
    pin $name metal4 {*}$data_pad($name)
}
set n 0
foreach net $bus_nets {
    set left [expr {$strap_left + $n * $strap_pitch}]
    lassign $bus($net) y1 y2
    pin $net metal4 $left $y1 [expr {$left + $strap_width}] $y2
    incr n
}

# drain net names, not ports
foreach net [array names drain_lines] {
    set x $drain_lines($net)
    rect metal4 [expr {$x - $line_half}] [expr {$row_height - 0.6}] [expr {$x + $line_half}] $row_height
    label $net c metal4
}
save kitrel_rowchannel

# Magic's hierarchical extraction leaves the VSS of the mirrored B cells, the
# cells' substrate node, unjoined to their neighbours and to the straps, so the
# row and the assembly are extracted from flattened copies.
foreach cell {kitrel_row kitrel_rowchannel} {
    load $cell
    flatten -dotoplabels ${cell}_flat
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc size_of {cell} {
    load $cell
    select top cell
    set bbox [box values]
    return [format "%.2f x %.2f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
        [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
}

set cells {kitrel_switch16 kitrel_switch8 kitrel_switch4 kitrel_switch2 kitrel_switch1
           kitrel_leafload}
writeall force {*}$cells kitrel_row kitrel_rowchannel

# Each cell alone, the flattened row whole, and the assembly for the
# interactions of row, channel and array, which make array checks alone.
drc euclidean on
drc style drc(full)
set errors 0
set drc_log [open kitrel_row_drc.txt w]
foreach cell [concat $cells kitrel_row_flat kitrel_rowchannel] {
    load $cell
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts $drc_log "$cell  [llength $boxes]  $why"
        foreach area [lrange $boxes 0 4] {
            puts $drc_log "    [lmap value $area {expr {$value / 200.0}}]"
        }
    }
    puts $drc_log "$cell  $count errors"
    incr errors $count
}
close $drc_log

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
foreach cell [concat $cells kitrel_row_flat kitrel_rowchannel_flat] {
    load $cell
    extract all
    ext2spice -o [string map {_flat {}} $cell].spice
}
load kitrel_row
gds write kitrel_row.gds
load kitrel_rowchannel
gds write kitrel_rowchannel.gds

# drain net capacitance, everything on the net from the array to the cell
ext2spice default
ext2spice hierarchy off
ext2spice cthresh 0
load kitrel_rowchannel_flat
ext2spice -o kitrel_rowchannel_c.spice
set file [open kitrel_rowchannel_c.spice]
foreach line [split [read $file] \n] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([apf]?)} $line -> a b value unit]} continue
    set value [expr {$value * [dict get {a 1e-18 p 1e-12 f 1e-15 {} 1.0} $unit]}]
    foreach node [list $a $b] {
        if {[regexp {^A[AB][0-9]+$} $node]} {
            set drain_c($node) [expr {[info exists drain_c($node)] ? $drain_c($node) + $value : $value}]
        }
    }
}
close $file
set worst ""
foreach net [array names drain_c] {
    if {$worst eq "" || $drain_c($net) > $drain_c($worst)} { set worst $net }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set report [open kitrel_row_report.txt w]
puts $report "Pins of kitrel_row (um, x1 y1 x2 y2)"
for {set s 0} {$s < $slots} {incr s} {
    set x [expr {$s * $slot_pitch}]
    puts $report [format "%-8s met2  %7.2f %6.2f %7.2f %6.2f" ck$s \
        [expr {$x + $ck_x - $strip_half}] 0 [expr {$x + $ck_x + $strip_half}] 0.6]
    puts $report [format "%-8s met2  %7.2f %6.2f %7.2f %6.2f" ckb$s \
        [expr {$x + $ckb_x - $strip_half}] 0 [expr {$x + $ckb_x + $strip_half}] 0.6]
}
for {set k 0} {$k < $cells_total} {incr k} {
    foreach net [list AA$k AB$k] {
        set x $drain_lines($net)
        puts $report [format "%-8s met4  %7.2f %6.2f %7.2f %6.2f" $net [expr {$x - $line_half}] \
            [expr {$row_height - 0.6}] [expr {$x + $line_half}] $row_height]
    }
    foreach net [list DPA$k DNA$k DPB$k DNB$k] {
        puts $report [format "%-8s met4  %7.2f %6.2f %7.2f %6.2f" $net {*}$data_pad($net)]
    }
}
set n 0
foreach net $bus_nets {
    set left [expr {$strap_left + $n * $strap_pitch}]
    foreach offset [list 0 $cell_height] {
        lassign $bus($net) y1 y2
        puts $report [format "%-8s met3  %7.2f %6.2f %7.2f %6.2f  bus" $net $left \
            [expr {$y1 + $offset}] [expr {$strap_right - $n * $strap_pitch + $strap_width}] \
            [expr {$y2 + $offset}]]
    }
    lassign $bus($net) y1 y2
    puts $report [format "%-8s met4  %7.2f %6.2f %7.2f %6.2f  strap" $net $left $y1 \
        [expr {$left + $strap_width}] [expr {$y2 + $cell_height}]]
    incr n
}
puts $report ""
puts $report "Size of kitrel_row          [size_of kitrel_row] um"
puts $report "Size with array and channel [size_of kitrel_rowchannel] um"
puts $report [format "Largest drain load          %s, %.1f fF extracted" $worst [expr {$drain_c($worst) * 1e15}]]
puts $report "DRC errors                  $errors"
close $report
puts "kitrel_row: DRC errors $errors"
quit -noprompt
