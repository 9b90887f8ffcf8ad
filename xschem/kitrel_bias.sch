v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -1910 1800 -1910 {}
T {kitrel_bias.sch --- wide-swing bias with active line drive} -200 -1900 0 0 0.5 0.5 {}
L 4 -200 -1860 1800 -1860 {}
C {iopin.sym} -150 -1760 0 0 {name=p1 lab=IREF}
C {ipin.sym} -150 -1720 0 0 {name=p2 lab=BEN}
C {opin.sym} -150 -1680 0 0 {name=p3 lab=VBN}
C {opin.sym} -150 -1640 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -150 -1600 0 0 {name=p5 lab=VDD}
C {iopin.sym} -150 -1560 0 0 {name=p6 lab=VSS}
T {IREF is the reference node. The 20 uA reference flows into the diode pair.} 0 -1770 0 0 0.25 0.25 {}
T {Reference} -200 -1480 0 0 0.5 0.5 {}
L 4 -200 -1445 1300 -1445 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1300 0 0 {name=Mref1 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -1300 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -1270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -1300 0 1 {name=l4 lab=VSS}
T {one unit of the 20 uA
reference pair} -60 -1250 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1300 0 0 {name=Mref2 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1330 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 380 -1300 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 420 -1270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -1300 0 1 {name=l8 lab=VSS}
T {second unit, its own
instance} 340 -1250 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1300 0 0 {name=Mcopy1 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1330 0 1 {name=l9 lab=COPY}
C {lab_pin.sym} 780 -1300 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 820 -1270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -1300 0 1 {name=l12 lab=VSS}
T {copy of the reference
pair, 20 uA} 740 -1250 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1300 0 0 {name=Mcopy2 L=3.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1330 0 1 {name=l13 lab=COPY}
C {lab_pin.sym} 1180 -1300 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 1220 -1270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -1300 0 1 {name=l16 lab=VSS}
T {second unit of the copy} 1140 -1250 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1300 0 0 {name=Mcopycut L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1330 0 1 {name=l17 lab=PBIAS}
C {lab_pin.sym} 1580 -1300 0 0 {name=l18 lab=BEN}
C {lab_pin.sym} 1620 -1270 0 1 {name=l19 lab=COPY}
C {lab_pin.sym} 1620 -1300 0 1 {name=l20 lab=VSS}
T {cuts the copy in
power-down} 1540 -1250 0 0 0.2 0.2 {layer=8}
T {Pfet gate line} -200 -1080 0 0 0.5 0.5 {}
L 4 -200 -1045 1300 -1045 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=Mpdiode1 L=0.7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -870 0 1 {name=l21 lab=PBIAS}
C {lab_pin.sym} -20 -900 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 20 -930 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -900 0 1 {name=l24 lab=VDD}
T {10 uA. L=0.7 holds the feed
error to 1 to 5 % and still
lets PBIAS settle fast} -60 -850 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=Mpdiode2 L=0.7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -870 0 1 {name=l25 lab=PBIAS}
C {lab_pin.sym} 380 -900 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 420 -930 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -900 0 1 {name=l28 lab=VDD}
T {second half of the
20 uA diode} 340 -850 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=Mpoff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -870 0 1 {name=l29 lab=PBIAS}
C {lab_pin.sym} 780 -900 0 0 {name=l30 lab=BEN}
C {lab_pin.sym} 820 -930 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -900 0 1 {name=l32 lab=VDD}
T {parks PBIAS at VDD
in power-down} 740 -850 0 0 0.2 0.2 {layer=8}
T {Line drive} -200 -680 0 0 0.5 0.5 {}
L 4 -200 -645 1300 -645 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Mfeed1 L=0.7 W=4 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l33 lab=DIODE}
C {lab_pin.sym} -20 -500 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 20 -530 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l36 lab=VDD}
T {15 pfet units, half of
the 300 uA feed} -60 -450 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Mfeed2 L=0.7 W=4 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l37 lab=DIODE}
C {lab_pin.sym} 380 -500 0 0 {name=l38 lab=PBIAS}
C {lab_pin.sym} 420 -530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 -500 0 1 {name=l40 lab=VDD}
T {other half of the feed} 340 -450 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=Mline1 L=3.2 W=2 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l41 lab=DIODE}
C {lab_pin.sym} 780 -500 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 820 -470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 -500 0 1 {name=l44 lab=VSS}
T {15 units at the unit
density, half the line diode} 740 -450 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=Mline2 L=3.2 W=2 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l45 lab=DIODE}
C {lab_pin.sym} 1180 -500 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1220 -470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -500 0 1 {name=l48 lab=VSS}
T {k = 15 keeps the line time
constant under 20 ns, 20.5 ns at
k = 13 at 85 C with slow nfets} 1140 -450 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -500 0 0 {name=Mlinecut L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 1580 -500 0 0 {name=l50 lab=LINE_EN}
C {lab_pin.sym} 1620 -470 0 1 {name=l51 lab=DIODE}
C {lab_pin.sym} 1620 -500 0 1 {name=l52 lab=VSS}
T {lvt, so it still conducts
at ss_cold near 0.94 V} 1540 -450 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=Mjoin L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} -20 -250 0 0 {name=l54 lab=LINE_EN_B}
C {lab_pin.sym} 20 -220 0 1 {name=l55 lab=IREF}
C {lab_pin.sym} 20 -250 0 1 {name=l56 lab=VSS}
T {holds the line on IREF
in power-down} -60 -200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=Cline model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 400 -220 0 1 {name=l58 lab=LINE_EN_B}
T {27.5 x 27.5 um, 1.5 pF: VDD across it
cancels most of the 2.1 pC kick} 340 -200 0 0 0.2 0.2 {layer=8}
T {The unit gates already decouple the line with 19 pF.
A larger capacitor would only slow the recovery.} 340 -150 0 0 0.2 0.2 {layer=8}
T {Feed and line diode are multiplied devices. Their one mismatch draw
is scaled by the whole area, which suits a ratio device.} 800 -250 0 0 0.25 0.25 {}
T {Cascode bias} -200 -30 0 0 0.5 0.5 {}
L 4 -200 5 1300 5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mcasfeed1 L=0.7 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l59 lab=VCAS}
C {lab_pin.sym} -20 150 0 0 {name=l60 lab=PBIAS}
C {lab_pin.sym} 20 120 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 20 150 0 1 {name=l62 lab=VDD}
T {6 pfet units, half of the
110 uA that slews 2.5 pF
of cascode gates} -60 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=Mcasfeed2 L=0.7 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l63 lab=VCAS}
C {lab_pin.sym} 380 150 0 0 {name=l64 lab=PBIAS}
C {lab_pin.sym} 420 120 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 420 150 0 1 {name=l66 lab=VDD}
T {other half} 340 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=Mreplica L=0.5 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l67 lab=VCAS}
C {lab_pin.sym} 780 150 0 0 {name=l68 lab=VCAS}
C {lab_pin.sym} 820 180 0 1 {name=l69 lab=REPLICA}
C {lab_pin.sym} 820 150 0 1 {name=l70 lab=VSS}
T {10 uA/um at L=0.5, as in
the cell cascodes} 740 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mtriode L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l71 lab=REPLICA}
C {lab_pin.sym} 1180 150 0 0 {name=l72 lab=VCAS}
C {lab_pin.sym} 1220 180 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l74 lab=VSS}
T {triode. L=0.5 tracks the unit
Vdsat: drain 0.42 V (ss_cold)
to 0.52 V (ff_hot)} 1140 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=Mcasoff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l75 lab=VCAS}
C {lab_pin.sym} 1580 150 0 0 {name=l76 lab=BENB}
C {lab_pin.sym} 1620 180 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l78 lab=VSS}
T {pulls VCAS to VSS
in power-down} 1540 200 0 0 0.2 0.2 {layer=8}
T {Enables} -200 370 0 0 0.5 0.5 {}
L 4 -200 405 1300 405 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Mbenp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l79 lab=BENB}
C {lab_pin.sym} -20 550 0 0 {name=l80 lab=BEN}
C {lab_pin.sym} 20 520 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l82 lab=VDD}
T {BEN inverter} -60 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=Mbenn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l83 lab=BENB}
C {lab_pin.sym} 380 550 0 0 {name=l84 lab=BEN}
C {lab_pin.sym} 420 580 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 420 550 0 1 {name=l86 lab=VSS}
T {BEN inverter} 340 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=Mdetectp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 580 0 1 {name=l87 lab=LINE_EN_B}
C {lab_pin.sym} 780 550 0 0 {name=l88 lab=VCAS}
C {lab_pin.sym} 820 520 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 820 550 0 1 {name=l90 lab=VDD}
T {weak, recharges Cline
in power-down} 740 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=Mdetectn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l91 lab=LINE_EN_B}
C {lab_pin.sym} 1180 550 0 0 {name=l92 lab=VCAS}
C {lab_pin.sym} 1220 580 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l94 lab=VSS}
T {discharges Cline as
VCAS rises} 1140 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1600 550 0 0 {name=Menablep1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 580 0 1 {name=l95 lab=LINE_EN_MID}
C {lab_pin.sym} 1580 550 0 0 {name=l96 lab=LINE_EN_B}
C {lab_pin.sym} 1620 520 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1620 550 0 1 {name=l98 lab=VDD}
T {line enable NOR} 1540 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2000 550 0 0 {name=Menablep2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 580 0 1 {name=l99 lab=LINE_EN}
C {lab_pin.sym} 1980 550 0 0 {name=l100 lab=BENB}
C {lab_pin.sym} 2020 520 0 1 {name=l101 lab=LINE_EN_MID}
C {lab_pin.sym} 2020 550 0 1 {name=l102 lab=VDD}
T {line enable NOR} 1940 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=Menablen1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l103 lab=LINE_EN}
C {lab_pin.sym} 2380 550 0 0 {name=l104 lab=LINE_EN_B}
C {lab_pin.sym} 2420 580 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2420 550 0 1 {name=l106 lab=VSS}
T {line enable NOR} 2340 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=Menablen2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 520 0 1 {name=l107 lab=LINE_EN}
C {lab_pin.sym} 2780 550 0 0 {name=l108 lab=BENB}
C {lab_pin.sym} 2820 580 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2820 550 0 1 {name=l110 lab=VSS}
T {drops LINE_EN as soon
as BEN falls} 2740 600 0 0 0.2 0.2 {layer=8}
T {LINE_EN follows VCAS, so the line diode joins the line once its feed is up.
Cline steps from VDD to VSS at the same moment and takes back most of the
channel charge that the unit drains release as the cascodes turn on.
At power-down the line diode leaves at once, and the line joins IREF only
after Cline has recharged, which cancels the opposite kick.} -200 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mcancelup L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l111 lab=LINE_EN_B}
C {lab_pin.sym} 780 800 0 0 {name=l112 lab=BEN}
C {lab_pin.sym} 820 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=l114 lab=VDD}
T {raises Cline with BEN, so its charge
meets the drain charge at power-down} 740 850 0 0 0.2 0.2 {layer=8}
