* ------------------------------------------------------------------------------
* kitrel_row.spice  ---  switching row and channel as drawn, for LVS
* ------------------------------------------------------------------------------
* The switching cells, kitrel_leafload and the unit array come from the core
* and array netlists, which are read ahead of this file.

.subckt kitrel_row AA18 AA17 AA16 AA15 AA14 AA13 AA12 AA11 AA10 AA9 AA8 AA7 AA6 AA5 AA4 AA3 AA2
+ AA1 AA0 AB18 AB17 AB16 AB15 AB14 AB13 AB12 AB11 AB10 AB9 AB8 AB7 AB6 AB5 AB4 AB3 AB2 AB1 AB0
+ DPA18 DPA17 DPA16 DPA15 DPA14 DPA13 DPA12 DPA11 DPA10 DPA9 DPA8 DPA7 DPA6 DPA5 DPA4 DPA3 DPA2
+ DPA1 DPA0 DNA18 DNA17 DNA16 DNA15 DNA14 DNA13 DNA12 DNA11 DNA10 DNA9 DNA8 DNA7 DNA6 DNA5 DNA4
+ DNA3 DNA2 DNA1 DNA0 DPB18 DPB17 DPB16 DPB15 DPB14 DPB13 DPB12 DPB11 DPB10 DPB9 DPB8 DPB7 DPB6
+ DPB5 DPB4 DPB3 DPB2 DPB1 DPB0 DNB18 DNB17 DNB16 DNB15 DNB14 DNB13 DNB12 DNB11 DNB10 DNB9 DNB8
+ DNB7 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12
+ ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31
+ ckb0 ckb1 ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 ckb9 ckb10 ckb11 ckb12 ckb13 ckb14 ckb15 ckb16
+ ckb17 ckb18 ckb19 ckb20 ckb21 ckb22 ckb23 ckb24 ckb25 ckb26 ckb27 ckb28 ckb29 ckb30 ckb31 OUTP
+ OUTN VCAS VBN VDD VSS

* edge leaves
xdl0  ck0 ckb0 VSS kitrel_leafload
xdl1  ck1 ckb1 VSS kitrel_leafload
xdl2  ck2 ckb2 VSS kitrel_leafload
xdl3  ck3 ckb3 VSS kitrel_leafload
xdl4  ck4 ckb4 VSS kitrel_leafload
xdl5  ck5 ckb5 VSS kitrel_leafload
xdl25 ck25 ckb25 VSS kitrel_leafload
xdl26 ck26 ckb26 VSS kitrel_leafload
xdl27 ck27 ckb27 VSS kitrel_leafload
xdl28 ck28 ckb28 VSS kitrel_leafload
xdl29 ck29 ckb29 VSS kitrel_leafload
xdl30 ck30 ckb30 VSS kitrel_leafload
xdl31 ck31 ckb31 VSS kitrel_leafload

* switching cells, cell k in slot k + 6
xsa18 AA18 VCAS ck24 ckb24 DPA18 DNA18 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb18 AB18 VCAS ckb24 ck24 DPB18 DNB18 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa17 AA17 VCAS ck23 ckb23 DPA17 DNA17 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb17 AB17 VCAS ckb23 ck23 DPB17 DNB17 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa16 AA16 VCAS ck22 ckb22 DPA16 DNA16 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb16 AB16 VCAS ckb22 ck22 DPB16 DNB16 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa15 AA15 VCAS ck21 ckb21 DPA15 DNA15 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb15 AB15 VCAS ckb21 ck21 DPB15 DNB15 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa14 AA14 VCAS ck20 ckb20 DPA14 DNA14 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb14 AB14 VCAS ckb20 ck20 DPB14 DNB14 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa13 AA13 VCAS ck19 ckb19 DPA13 DNA13 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb13 AB13 VCAS ckb19 ck19 DPB13 DNB13 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa12 AA12 VCAS ck18 ckb18 DPA12 DNA12 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb12 AB12 VCAS ckb18 ck18 DPB12 DNB12 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa11 AA11 VCAS ck17 ckb17 DPA11 DNA11 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb11 AB11 VCAS ckb17 ck17 DPB11 DNB11 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa10 AA10 VCAS ck16 ckb16 DPA10 DNA10 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb10 AB10 VCAS ckb16 ck16 DPB10 DNB10 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa9  AA9 VCAS ck15 ckb15 DPA9 DNA9 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb9  AB9 VCAS ckb15 ck15 DPB9 DNB9 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa8  AA8 VCAS ck14 ckb14 DPA8 DNA8 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb8  AB8 VCAS ckb14 ck14 DPB8 DNB8 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa7  AA7 VCAS ck13 ckb13 DPA7 DNA7 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb7  AB7 VCAS ckb13 ck13 DPB7 DNB7 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa6  AA6 VCAS ck12 ckb12 DPA6 DNA6 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb6  AB6 VCAS ckb12 ck12 DPB6 DNB6 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa5  AA5 VCAS ck11 ckb11 DPA5 DNA5 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb5  AB5 VCAS ckb11 ck11 DPB5 DNB5 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa4  AA4 VCAS ck10 ckb10 DPA4 DNA4 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb4  AB4 VCAS ckb10 ck10 DPB4 DNB4 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa3  AA3 VCAS ck9 ckb9 DPA3 DNA3 OUTP OUTN VBN VDD VSS kitrel_switch8
xsb3  AB3 VCAS ckb9 ck9 DPB3 DNB3 OUTP OUTN VBN VDD VSS kitrel_switch8
xsa2  AA2 VCAS ck8 ckb8 DPA2 DNA2 OUTP OUTN VBN VDD VSS kitrel_switch4
xsb2  AB2 VCAS ckb8 ck8 DPB2 DNB2 OUTP OUTN VBN VDD VSS kitrel_switch4
xsa1  AA1 VCAS ck7 ckb7 DPA1 DNA1 OUTP OUTN VBN VDD VSS kitrel_switch2
xsb1  AB1 VCAS ckb7 ck7 DPB1 DNB1 OUTP OUTN VBN VDD VSS kitrel_switch2
xsa0  AA0 VCAS ck6 ckb6 DPA0 DNA0 OUTP OUTN VBN VDD VSS kitrel_switch1
xsb0  AB0 VCAS ckb6 ck6 DPB0 DNB0 OUTP OUTN VBN VDD VSS kitrel_switch1
.ends

.subckt kitrel_rowchannel DPA18 DPA17 DPA16 DPA15 DPA14 DPA13 DPA12 DPA11 DPA10 DPA9 DPA8 DPA7
+ DPA6 DPA5 DPA4 DPA3 DPA2 DPA1 DPA0 DNA18 DNA17 DNA16 DNA15 DNA14 DNA13 DNA12 DNA11 DNA10 DNA9
+ DNA8 DNA7 DNA6 DNA5 DNA4 DNA3 DNA2 DNA1 DNA0 DPB18 DPB17 DPB16 DPB15 DPB14 DPB13 DPB12 DPB11
+ DPB10 DPB9 DPB8 DPB7 DPB6 DPB5 DPB4 DPB3 DPB2 DPB1 DPB0 DNB18 DNB17 DNB16 DNB15 DNB14 DNB13
+ DNB12 DNB11 DNB10 DNB9 DNB8 DNB7 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 ck0 ck1 ck2 ck3 ck4 ck5
+ ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24
+ ck25 ck26 ck27 ck28 ck29 ck30 ck31 ckb0 ckb1 ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 ckb9 ckb10
+ ckb11 ckb12 ckb13 ckb14 ckb15 ckb16 ckb17 ckb18 ckb19 ckb20 ckb21 ckb22 ckb23 ckb24 ckb25
+ ckb26 ckb27 ckb28 ckb29 ckb30 ckb31 OUTP OUTN VCAS VBN VDD VSS

xrow AA18 AA17 AA16 AA15 AA14 AA13 AA12 AA11 AA10 AA9 AA8 AA7 AA6 AA5 AA4 AA3 AA2 AA1 AA0 AB18
+ AB17 AB16 AB15 AB14 AB13 AB12 AB11 AB10 AB9 AB8 AB7 AB6 AB5 AB4 AB3 AB2 AB1 AB0 DPA18 DPA17
+ DPA16 DPA15 DPA14 DPA13 DPA12 DPA11 DPA10 DPA9 DPA8 DPA7 DPA6 DPA5 DPA4 DPA3 DPA2 DPA1 DPA0
+ DNA18 DNA17 DNA16 DNA15 DNA14 DNA13 DNA12 DNA11 DNA10 DNA9 DNA8 DNA7 DNA6 DNA5 DNA4 DNA3 DNA2
+ DNA1 DNA0 DPB18 DPB17 DPB16 DPB15 DPB14 DPB13 DPB12 DPB11 DPB10 DPB9 DPB8 DPB7 DPB6 DPB5 DPB4
+ DPB3 DPB2 DPB1 DPB0 DNB18 DNB17 DNB16 DNB15 DNB14 DNB13 DNB12 DNB11 DNB10 DNB9 DNB8 DNB7 DNB6
+ DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14
+ ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 ckb0 ckb1
+ ckb2 ckb3 ckb4 ckb5 ckb6 ckb7 ckb8 ckb9 ckb10 ckb11 ckb12 ckb13 ckb14 ckb15 ckb16 ckb17 ckb18
+ ckb19 ckb20 ckb21 ckb22 ckb23 ckb24 ckb25 ckb26 ckb27 ckb28 ckb29 ckb30 ckb31 OUTP OUTN VCAS
+ VBN VDD VSS kitrel_row
xarray AA18 AA17 AA16 AA15 AA14 AA13 AA12 AA11 AA10 AA9 AA8 AA7 AA6 AA5 AA4 AA3 AA2 AA1 AA0 AB18
+ AB17 AB16 AB15 AB14 AB13 AB12 AB11 AB10 AB9 AB8 AB7 AB6 AB5 AB4 AB3 AB2 AB1 AB0 VBN VSS
+ kitrel_array
.ends
