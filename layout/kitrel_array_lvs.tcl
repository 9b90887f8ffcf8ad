# ------------------------------------------------------------------------------
# kitrel_array_lvs.tcl  ---  netgen LVS of the unit array
# ------------------------------------------------------------------------------
# Run from the output directory with PDK_ROOT set:
#   netgen -batch source kitrel_array_lvs.tcl

set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set layout    [readnet spice kitrel_array.spice]
set reference [readnet spice kitrel_array_ref.spice]

# The dummy ring has every terminal on VSS and is not in the reference. netgen
# keeps such devices unless told to drop them, and only after both netlists
# are read, because the device class must exist first.
foreach netlist [list $layout $reference] {
    ignore shorted "$netlist sky130_fd_pr__nfet_01v8"
}

lvs "$layout kitrel_array" "$reference kitrel_array" $setup kitrel_array_lvs.txt
