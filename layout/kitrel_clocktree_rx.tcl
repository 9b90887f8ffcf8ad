# ------------------------------------------------------------------------------
# kitrel_clocktree_rx.tcl  ---  clock tree extraction with resistance, Magic script
# ------------------------------------------------------------------------------
# Runs in a directory below the one that holds kitrel_clocktree.mag, and writes
# its netlists and report there.

addpath ..
load kitrel_clocktree

# extresist works on one cell's nets, so the tree is flattened first
flatten kitrel_clocktree_rc
load kitrel_clocktree_rc
select top cell

extract do local
extract all

# ------------------------------------------------------------------------------
# Capacitance only
# ------------------------------------------------------------------------------

ext2spice lvs
ext2spice cthresh 0
ext2spice -o kitrel_clocktree_c.spice

# ------------------------------------------------------------------------------
# Resistance and capacitance
# ------------------------------------------------------------------------------

ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o kitrel_clocktree_rc.spice

# ------------------------------------------------------------------------------
# Net capacitance
# ------------------------------------------------------------------------------
# Total of every capacitor on a net, to ground and to its neighbours, from the
# capacitance-only netlist. A tree net takes its name from a stage port, either
# its driver's output or one of its children's inputs, which gives its level.

set netlist [open kitrel_clocktree_c.spice]
while {[gets $netlist line] >= 0} {
    if {![regexp {^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$} $line -> first second value]} continue
    foreach net [list $first $second] {
        if {![info exists total($net)]} { set total($net) 0.0 }
        set total($net) [expr {$total($net) + $value}]
    }
}
close $netlist

proc net_level {net} {
    if {[regexp {^RCK(B?)$} $net -> bar]} { return [list 0 [string tolower $bar]] }
    if {[regexp {^ck(b?)[0-9]+$} $net -> bar]} { return [list 5 $bar] }
    if {![regexp {^(leaf|level([1-4]))[_0-9]*\.CK(B?)(I|O)$} $net -> kind level bar direction]} { return {} }
    if {$kind eq "leaf"} { set level 5 }
    if {$direction eq "I"} { incr level -1 }
    return [list $level [string tolower $bar]]
}

foreach net [array names total] {
    set key [net_level $net]
    if {$key eq ""} continue
    lassign $key level bar
    lappend values($level,$bar) $total($net)
}

set names {root "level 1" "level 2" "level 3" "level 4" leaf}
set report [open kitrel_clocktree_rx_report.txt w]
puts $report "Net capacitance in fF by driving level, wiring only (to ground and neighbours)"
puts $report [format "  %-8s %5s %7s %7s   %5s %7s %7s" level "CK" min max "CKB" min max]
for {set level 0} {$level <= 5} {incr level} {
    set line [format "  %-8s" [lindex $names $level]]
    foreach bar {"" b} {
        set list [lsort -real $values($level,$bar)]
        append line [format " %5d %7.2f %7.2f  " [llength $list] [lindex $list 0] [lindex $list end]]
    }
    puts $report $line
}
puts $report "\nLeaf nets"
for {set k 0} {$k < 32} {incr k} {
    puts $report [format "  %-6s %6.2f   %-6s %6.2f" ck$k $total(ck$k) ckb$k $total(ckb$k)]
}
close $report
quit -noprompt
