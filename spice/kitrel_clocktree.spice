* ------------------------------------------------------------------------------
* kitrel_clocktree.spice  ---  resampling clock tree as drawn, for LVS
* ------------------------------------------------------------------------------
* kitrel_tree comes from its schematic netlist, which is read ahead of this file.
* The branches follow kitrel_core's tree without its wire estimates, under names
* of their own so that both files can be read together.

.subckt kitrel_clockbranch4 CKI CKBI CK0 CKB0 CK1 CKB1 VDD VSS
xs  CKI CKBI ck ckb VDD VSS kitrel_tree
xl0 ck ckb CK0 CKB0 VDD VSS kitrel_tree
xl1 ck ckb CK1 CKB1 VDD VSS kitrel_tree
.ends

.subckt kitrel_clockbranch3 CKI CKBI CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 VDD VSS
xs  CKI CKBI ck ckb VDD VSS kitrel_tree
xb0 ck ckb CK0 CKB0 CK1 CKB1 VDD VSS kitrel_clockbranch4
xb1 ck ckb CK2 CKB2 CK3 CKB3 VDD VSS kitrel_clockbranch4
.ends

.subckt kitrel_clockbranch2 CKI CKBI CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 CK4 CKB4 CK5 CKB5 CK6
+ CKB6 CK7 CKB7 VDD VSS
xs  CKI CKBI ck ckb VDD VSS kitrel_tree
xb0 ck ckb CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 VDD VSS kitrel_clockbranch3
xb1 ck ckb CK4 CKB4 CK5 CKB5 CK6 CKB6 CK7 CKB7 VDD VSS kitrel_clockbranch3
.ends

.subckt kitrel_clockbranch1 CKI CKBI CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 CK4 CKB4 CK5 CKB5 CK6
+ CKB6 CK7 CKB7 CK8 CKB8 CK9 CKB9 CK10 CKB10 CK11 CKB11 CK12 CKB12 CK13 CKB13 CK14 CKB14 CK15
+ CKB15 VDD VSS
xs  CKI CKBI ck ckb VDD VSS kitrel_tree
xb0 ck ckb CK0 CKB0 CK1 CKB1 CK2 CKB2 CK3 CKB3 CK4 CKB4 CK5 CKB5 CK6 CKB6 CK7 CKB7 VDD VSS
+ kitrel_clockbranch2
xb1 ck ckb CK8 CKB8 CK9 CKB9 CK10 CKB10 CK11 CKB11 CK12 CKB12 CK13 CKB13 CK14 CKB14 CK15 CKB15
+ VDD VSS kitrel_clockbranch2
.ends

.subckt kitrel_clocktree RCK RCKB ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6
+ ck7 ckb7 ck8 ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15
+ ck16 ckb16 ck17 ckb17 ck18 ckb18 ck19 ckb19 ck20 ckb20 ck21 ckb21 ck22 ckb22 ck23 ckb23 ck24
+ ckb24 ck25 ckb25 ck26 ckb26 ck27 ckb27 ck28 ckb28 ck29 ckb29 ck30 ckb30 ck31 ckb31 VDD VSS
xt0 RCK RCKB ck0 ckb0 ck1 ckb1 ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8
+ ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 VDD VSS
+ kitrel_clockbranch1
xt1 RCK RCKB ck16 ckb16 ck17 ckb17 ck18 ckb18 ck19 ckb19 ck20 ckb20 ck21 ckb21 ck22 ckb22 ck23
+ ckb23 ck24 ckb24 ck25 ckb25 ck26 ckb26 ck27 ckb27 ck28 ckb28 ck29 ckb29 ck30 ckb30 ck31 ckb31
+ VDD VSS kitrel_clockbranch1
.ends
