* ------------------------------------------------------------------------------
* kitrel_array.spice  ---  unit source array as drawn, for LVS
* ------------------------------------------------------------------------------
* The unit groups and kitrel_unit come from the core netlist, which is read
* ahead of this file. The ring of dummies has every terminal on VSS and is left
* out, as in the core, so the LVS run tells netgen to drop shorted devices.

.subckt kitrel_array AA18 AA17 AA16 AA15 AA14 AA13 AA12 AA11 AA10 AA9 AA8 AA7 AA6 AA5 AA4
+ AA3 AA2 AA1 AA0 AB18 AB17 AB16 AB15 AB14 AB13 AB12 AB11 AB10 AB9 AB8 AB7 AB6 AB5 AB4 AB3
+ AB2 AB1 AB0 VBN VSS

* thermometer cells
xua18 AA18  VBN VSS kitrel_units16
xub18 AB18  VBN VSS kitrel_units16
xua17 AA17  VBN VSS kitrel_units16
xub17 AB17  VBN VSS kitrel_units16
xua16 AA16  VBN VSS kitrel_units16
xub16 AB16  VBN VSS kitrel_units16
xua15 AA15  VBN VSS kitrel_units16
xub15 AB15  VBN VSS kitrel_units16
xua14 AA14  VBN VSS kitrel_units16
xub14 AB14  VBN VSS kitrel_units16
xua13 AA13  VBN VSS kitrel_units16
xub13 AB13  VBN VSS kitrel_units16
xua12 AA12  VBN VSS kitrel_units16
xub12 AB12  VBN VSS kitrel_units16
xua11 AA11  VBN VSS kitrel_units16
xub11 AB11  VBN VSS kitrel_units16
xua10 AA10  VBN VSS kitrel_units16
xub10 AB10  VBN VSS kitrel_units16
xua9  AA9   VBN VSS kitrel_units16
xub9  AB9   VBN VSS kitrel_units16
xua8  AA8   VBN VSS kitrel_units16
xub8  AB8   VBN VSS kitrel_units16
xua7  AA7   VBN VSS kitrel_units16
xub7  AB7   VBN VSS kitrel_units16
xua6  AA6   VBN VSS kitrel_units16
xub6  AB6   VBN VSS kitrel_units16
xua5  AA5   VBN VSS kitrel_units16
xub5  AB5   VBN VSS kitrel_units16
xua4  AA4   VBN VSS kitrel_units16
xub4  AB4   VBN VSS kitrel_units16

* binary cells
xua3  AA3   VBN VSS kitrel_units8
xub3  AB3   VBN VSS kitrel_units8
xua2  AA2   VBN VSS kitrel_units4
xub2  AB2   VBN VSS kitrel_units4
xua1  AA1   VBN VSS kitrel_units2
xub1  AB1   VBN VSS kitrel_units2
xua0  AA0   VBN VSS VSS kitrel_unit
xub0  AB0   VBN VSS VSS kitrel_unit

* spares, drain on VSS
xspa  VSS   VBN VSS VSS kitrel_unit
xspb  VSS   VBN VSS VSS kitrel_unit
.ends
