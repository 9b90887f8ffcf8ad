# ------------------------------------------------------------------------------
# kitrel_clocktree_lvs.tcl  ---  netgen LVS of the clock tree
# ------------------------------------------------------------------------------
# Run from the output directory with PDK_ROOT set:
#   netgen -batch source kitrel_clocktree_lvs.tcl

set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set layout    [readnet spice kitrel_clocktree.spice]
set reference [readnet spice kitrel_clocktree_ref.spice]

lvs "$layout kitrel_clocktree" "$reference kitrel_clocktree" $setup kitrel_clocktree_lvs.txt
