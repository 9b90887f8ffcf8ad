# ------------------------------------------------------------------------------
# kitrel_core_lvs.tcl  ---  netgen LVS of the drawn core
# ------------------------------------------------------------------------------
# Run from the output directory with PDK_ROOT set:
#   netgen -batch source kitrel_core_lvs.tcl

set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set layout    [readnet spice kitrel_core.spice]
set reference [readnet spice kitrel_core_ref.spice]

# The array's dummy ring has every terminal on VSS and is not in the
# reference. Only the thin-oxide class is dropped, so the edge-leaf loads,
# whose drains and sources sit on VSS, are compared.
foreach netlist [list $layout $reference] {
    ignore shorted "$netlist sky130_fd_pr__nfet_01v8"
}

lvs "$layout kitrel_core_flat" "$reference kitrel_core" $setup kitrel_core_lvs.txt
