* ------------------------------------------------------------------------------
* kitrel_core.spice  ---  unit arrays, switching cells and resampling tree
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit groups
* ------------------------------------------------------------------------------
* Every unit is its own instance, so each draws its own mismatch. The ring of
* dummies around the array is drawn with every terminal on VSS and is left out
* here, because LVS drops shorted dummies.

.subckt kitrel_units16 D G VSS
xu0  D G VSS VSS kitrel_unit
xu1  D G VSS VSS kitrel_unit
xu2  D G VSS VSS kitrel_unit
xu3  D G VSS VSS kitrel_unit
xu4  D G VSS VSS kitrel_unit
xu5  D G VSS VSS kitrel_unit
xu6  D G VSS VSS kitrel_unit
xu7  D G VSS VSS kitrel_unit
xu8  D G VSS VSS kitrel_unit
xu9  D G VSS VSS kitrel_unit
xu10 D G VSS VSS kitrel_unit
xu11 D G VSS VSS kitrel_unit
xu12 D G VSS VSS kitrel_unit
xu13 D G VSS VSS kitrel_unit
xu14 D G VSS VSS kitrel_unit
xu15 D G VSS VSS kitrel_unit
.ends

.subckt kitrel_units8 D G VSS
xu0  D G VSS VSS kitrel_unit
xu1  D G VSS VSS kitrel_unit
xu2  D G VSS VSS kitrel_unit
xu3  D G VSS VSS kitrel_unit
xu4  D G VSS VSS kitrel_unit
xu5  D G VSS VSS kitrel_unit
xu6  D G VSS VSS kitrel_unit
xu7  D G VSS VSS kitrel_unit
.ends

.subckt kitrel_units4 D G VSS
xu0  D G VSS VSS kitrel_unit
xu1  D G VSS VSS kitrel_unit
xu2  D G VSS VSS kitrel_unit
xu3  D G VSS VSS kitrel_unit
.ends

.subckt kitrel_units2 D G VSS
xu0  D G VSS VSS kitrel_unit
xu1  D G VSS VSS kitrel_unit
.ends


* ------------------------------------------------------------------------------
* Resampling tree
* ------------------------------------------------------------------------------
* Five levels of kitrel_tree stages from RCK and RCKB to 32 leaves. The benches
* simulate the drawn core's extracted netlist, so this netlist holds no wire
* estimates.

.subckt kitrel_branch4 CKI CKBI CK0 CKB0 CK1 CKB1 VDD VSS
xs CKI CKBI ck ckb VDD VSS kitrel_tree
xl0 ck ckb CK0 CKB0 VDD VSS kitrel_tree
xl1 ck ckb CK1 CKB1 VDD VSS kitrel_tree
.ends

.subckt kitrel_branch3 CKI CKBI CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 VDD VSS
xs CKI CKBI ck ckb VDD VSS kitrel_tree
xb0 ck ckb CK0 CKB0 CK1 CKB1 VDD VSS kitrel_branch4
xb1 ck ckb CK2 CKB2 CK3 CKB3 VDD VSS kitrel_branch4
.ends

.subckt kitrel_branch2 CKI CKBI CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 CK4 CKB4 CK5 CKB5 CK6 CKB6 CK7 CKB7 VDD VSS
xs CKI CKBI ck ckb VDD VSS kitrel_tree
xb0 ck ckb CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 VDD VSS kitrel_branch3
xb1 ck ckb CK4 CKB4 CK5 CKB5 CK6 CKB6 CK7 CKB7 VDD VSS kitrel_branch3
.ends

.subckt kitrel_branch1 CKI CKBI CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 CK4 CKB4 CK5 CKB5 CK6 CKB6 CK7 CKB7 CK8 CKB8 CK9 CKB9 CK10 CKB10 CK11 CKB11 CK12 CKB12 CK13 CKB13 CK14 CKB14 CK15 CKB15 VDD VSS
xs CKI CKBI ck ckb VDD VSS kitrel_tree
xb0 ck ckb CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 CK4 CKB4 CK5 CKB5 CK6 CKB6 CK7 CKB7 VDD VSS kitrel_branch2
xb1 ck ckb CK8 CKB8 CK9 CKB9 CK10 CKB10 CK11 CKB11 CK12 CKB12 CK13 CKB13 CK14 CKB14 CK15 CKB15 VDD VSS kitrel_branch2
.ends

* edge leaf: gate load of one cell pair
* A gate on VSS inverts over more of the swing than the pair's devices, whose
* source sits near 0.9 V, so 8.8 um on VSS carries the charge per edge of the
* 2 x 7.2 um of a 16-unit pair (9.75 um for 16 um).
.subckt kitrel_leafload CK CKB VSS
xmk VSS CK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.8 nf=1 ad=2.55 as=2.55 pd=18.18 ps=18.18 nrd=0.033 nrs=0.033 sa=0 sb=0 sd=0
xmb VSS CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.8 nf=1 ad=2.55 as=2.55 pd=18.18 ps=18.18 nrd=0.033 nrs=0.033 sa=0 sb=0 sd=0
.ends

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt kitrel_core VBN VCAS RCK RCKB DPA18 DPA17 DPA16 DPA15 DPA14 DPA13 DPA12 DPA11 DPA10 DPA9
+ DPA8 DPA7 DPA6 DPA5 DPA4 DPA3 DPA2 DPA1 DPA0 DNA18 DNA17 DNA16 DNA15 DNA14 DNA13 DNA12 DNA11
+ DNA10 DNA9 DNA8 DNA7 DNA6 DNA5 DNA4 DNA3 DNA2 DNA1 DNA0 DPB18 DPB17 DPB16 DPB15 DPB14 DPB13
+ DPB12 DPB11 DPB10 DPB9 DPB8 DPB7 DPB6 DPB5 DPB4 DPB3 DPB2 DPB1 DPB0 DNB18 DNB17 DNB16 DNB15
+ DNB14 DNB13 DNB12 DNB11 DNB10 DNB9 DNB8 DNB7 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 OUTP OUTN VDD
+ VSS

* tree, leaves 0 to 31
xt0 RCK RCKB ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 VDD VSS kitrel_branch1
xt1 RCK RCKB ck16 ckb16 ck17 ckb17 ck18 ckb18 ck19 ckb19 ck20 ckb20 ck21 ckb21 ck22 ckb22 ck23 ckb23 ck24 ckb24 ck25 ckb25 ck26 ckb26 ck27 ckb27 ck28 ckb28 ck29 ckb29 ck30 ckb30 ck31 ckb31 VDD VSS kitrel_branch1

* dummy leaves at both edges
xdl0 ck0 ckb0 VSS kitrel_leafload
xdl1 ck1 ckb1 VSS kitrel_leafload
xdl2 ck2 ckb2 VSS kitrel_leafload
xdl3 ck3 ckb3 VSS kitrel_leafload
xdl4 ck4 ckb4 VSS kitrel_leafload
xdl5 ck5 ckb5 VSS kitrel_leafload
xdl25 ck25 ckb25 VSS kitrel_leafload
xdl26 ck26 ckb26 VSS kitrel_leafload
xdl27 ck27 ckb27 VSS kitrel_leafload
xdl28 ck28 ckb28 VSS kitrel_leafload
xdl29 ck29 ckb29 VSS kitrel_leafload
xdl30 ck30 ckb30 VSS kitrel_leafload
xdl31 ck31 ckb31 VSS kitrel_leafload

* switching cells: A passes on CK, B on CKB; cell k sits at leaf k+6
xsa18 aa18 VCAS ck24 ckb24 DPA18 DNA18 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb18 ab18 VCAS ckb24 ck24 DPB18 DNB18 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa17 aa17 VCAS ck23 ckb23 DPA17 DNA17 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb17 ab17 VCAS ckb23 ck23 DPB17 DNB17 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa16 aa16 VCAS ck22 ckb22 DPA16 DNA16 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb16 ab16 VCAS ckb22 ck22 DPB16 DNB16 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa15 aa15 VCAS ck21 ckb21 DPA15 DNA15 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb15 ab15 VCAS ckb21 ck21 DPB15 DNB15 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa14 aa14 VCAS ck20 ckb20 DPA14 DNA14 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb14 ab14 VCAS ckb20 ck20 DPB14 DNB14 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa13 aa13 VCAS ck19 ckb19 DPA13 DNA13 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb13 ab13 VCAS ckb19 ck19 DPB13 DNB13 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa12 aa12 VCAS ck18 ckb18 DPA12 DNA12 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb12 ab12 VCAS ckb18 ck18 DPB12 DNB12 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa11 aa11 VCAS ck17 ckb17 DPA11 DNA11 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb11 ab11 VCAS ckb17 ck17 DPB11 DNB11 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa10 aa10 VCAS ck16 ckb16 DPA10 DNA10 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb10 ab10 VCAS ckb16 ck16 DPB10 DNB10 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa9  aa9  VCAS ck15 ckb15 DPA9 DNA9 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb9  ab9  VCAS ckb15 ck15 DPB9 DNB9 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa8  aa8  VCAS ck14 ckb14 DPA8 DNA8 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb8  ab8  VCAS ckb14 ck14 DPB8 DNB8 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa7  aa7  VCAS ck13 ckb13 DPA7 DNA7 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb7  ab7  VCAS ckb13 ck13 DPB7 DNB7 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa6  aa6  VCAS ck12 ckb12 DPA6 DNA6 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb6  ab6  VCAS ckb12 ck12 DPB6 DNB6 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa5  aa5  VCAS ck11 ckb11 DPA5 DNA5 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb5  ab5  VCAS ckb11 ck11 DPB5 DNB5 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa4  aa4  VCAS ck10 ckb10 DPA4 DNA4 OUTP OUTN VBN VDD VSS kitrel_switch16
xsb4  ab4  VCAS ckb10 ck10 DPB4 DNB4 OUTP OUTN VBN VDD VSS kitrel_switch16
xsa3  aa3  VCAS ck9 ckb9 DPA3 DNA3 OUTP OUTN VBN VDD VSS kitrel_switch8
xsb3  ab3  VCAS ckb9 ck9 DPB3 DNB3 OUTP OUTN VBN VDD VSS kitrel_switch8
xsa2  aa2  VCAS ck8 ckb8 DPA2 DNA2 OUTP OUTN VBN VDD VSS kitrel_switch4
xsb2  ab2  VCAS ckb8 ck8 DPB2 DNB2 OUTP OUTN VBN VDD VSS kitrel_switch4
xsa1  aa1  VCAS ck7 ckb7 DPA1 DNA1 OUTP OUTN VBN VDD VSS kitrel_switch2
xsb1  ab1  VCAS ckb7 ck7 DPB1 DNB1 OUTP OUTN VBN VDD VSS kitrel_switch2
xsa0  aa0  VCAS ck6 ckb6 DPA0 DNA0 OUTP OUTN VBN VDD VSS kitrel_switch1
xsb0  ab0  VCAS ckb6 ck6 DPB0 DNB0 OUTP OUTN VBN VDD VSS kitrel_switch1

* unit groups on the drain lines
xua18 aa18 VBN VSS kitrel_units16
xub18 ab18 VBN VSS kitrel_units16
xua17 aa17 VBN VSS kitrel_units16
xub17 ab17 VBN VSS kitrel_units16
xua16 aa16 VBN VSS kitrel_units16
xub16 ab16 VBN VSS kitrel_units16
xua15 aa15 VBN VSS kitrel_units16
xub15 ab15 VBN VSS kitrel_units16
xua14 aa14 VBN VSS kitrel_units16
xub14 ab14 VBN VSS kitrel_units16
xua13 aa13 VBN VSS kitrel_units16
xub13 ab13 VBN VSS kitrel_units16
xua12 aa12 VBN VSS kitrel_units16
xub12 ab12 VBN VSS kitrel_units16
xua11 aa11 VBN VSS kitrel_units16
xub11 ab11 VBN VSS kitrel_units16
xua10 aa10 VBN VSS kitrel_units16
xub10 ab10 VBN VSS kitrel_units16
xua9  aa9  VBN VSS kitrel_units16
xub9  ab9  VBN VSS kitrel_units16
xua8  aa8  VBN VSS kitrel_units16
xub8  ab8  VBN VSS kitrel_units16
xua7  aa7  VBN VSS kitrel_units16
xub7  ab7  VBN VSS kitrel_units16
xua6  aa6  VBN VSS kitrel_units16
xub6  ab6  VBN VSS kitrel_units16
xua5  aa5  VBN VSS kitrel_units16
xub5  ab5  VBN VSS kitrel_units16
xua4  aa4  VBN VSS kitrel_units16
xub4  ab4  VBN VSS kitrel_units16
xua3  aa3  VBN VSS kitrel_units8
xub3  ab3  VBN VSS kitrel_units8
xua2  aa2  VBN VSS kitrel_units4
xub2  ab2  VBN VSS kitrel_units4
xua1  aa1  VBN VSS kitrel_units2
xub1  ab1  VBN VSS kitrel_units2
xua0  aa0  VBN VSS VSS kitrel_unit
xub0  ab0  VBN VSS VSS kitrel_unit

* one spare unit a side, on the line with its drain grounded
xspa VSS VBN VSS VSS kitrel_unit
xspb VSS VBN VSS VSS kitrel_unit
.ends
