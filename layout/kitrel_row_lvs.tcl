# ------------------------------------------------------------------------------
# kitrel_row_lvs.tcl  ---  netgen LVS of the switching row
# ------------------------------------------------------------------------------
# Run from the output directory with PDK_ROOT set:
#   netgen -batch source kitrel_row_lvs.tcl

set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Layout netlist, its subcircuit and the reference subcircuit. The row and the
# assembly are extracted from flattened copies.
set checks {
    kitrel_switch16   kitrel_switch16        kitrel_switch16
    kitrel_switch8    kitrel_switch8         kitrel_switch8
    kitrel_switch4    kitrel_switch4         kitrel_switch4
    kitrel_switch2    kitrel_switch2         kitrel_switch2
    kitrel_switch1    kitrel_switch1         kitrel_switch1
    kitrel_leafload   kitrel_leafload        kitrel_leafload
    kitrel_row        kitrel_row_flat        kitrel_row
    kitrel_rowchannel kitrel_rowchannel_flat kitrel_rowchannel
}

foreach {name cell reference_cell} $checks {
    set layout    [readnet spice $name.spice]
    set reference [readnet spice kitrel_row_ref.spice]

    # The array's dummy ring has every terminal on VSS and is not in the
    # reference. Only the thin-oxide class is dropped, so the edge-leaf loads,
    # whose drains and sources sit on VSS, are compared.
    if {$name eq "kitrel_rowchannel"} {
        foreach netlist [list $layout $reference] {
            ignore shorted "$netlist sky130_fd_pr__nfet_01v8"
        }
    }
    lvs "$layout $cell" "$reference $reference_cell" $setup ${name}_lvs.txt
    reinitialize
}
