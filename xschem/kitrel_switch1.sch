v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_switch1.sch  ---  switching cell of one unit} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VCAS}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=CKP}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=CKD}
C {iopin.sym} 0 -220 0 0 {name=p5 lab=DP}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=DN}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=OUTP}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=OUTN}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=VBN}
C {iopin.sym} 0 -120 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 -100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=C}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {cascode: 1 um a unit, Vdsat near 0.2 V} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MP W=7.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=S}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=CKP}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=C}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
T {pass: 7.4 um, like the 16-unit cell, trimmed for its leaf timing} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MD W=7.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l10 lab=CKD}
C {lab_pin.sym} 1320 30 0 0 {name=l11 lab=C}
C {lab_pin.sym} 1320 0 0 0 {name=l12 lab=VSS}
T {dump: as the pass device, so C holds its level} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MSP W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=DP}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=S}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VSS}
T {data: 0.5 um a unit, lvt for headroom} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MSN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=S}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
T {data: 0.5 um a unit, lvt for headroom} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTC W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=S}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=VCAS}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=T}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=VSS}
T {trickle cut: off with VCAS in power-down} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MTS0 W=0.42 L=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l25 lab=T}
C {lab_pin.sym} 1280 200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1320 230 0 0 {name=l27 lab=T1}
C {lab_pin.sym} 1320 200 0 0 {name=l28 lab=VSS}
T {trickle: about 2.5 % of one unit, in a stack of 4} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MTS1 W=0.42 L=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l29 lab=T1}
C {lab_pin.sym} 1780 200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1820 230 0 0 {name=l31 lab=T2}
C {lab_pin.sym} 1820 200 0 0 {name=l32 lab=VSS}
T {trickle: about 2.5 % of one unit, in a stack of 4} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MTS2 W=0.42 L=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=T2}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=T3}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
T {trickle: about 2.5 % of one unit, in a stack of 4} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MTS3 W=0.42 L=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l37 lab=T3}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 820 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=VSS}
T {trickle: about 2.5 % of one unit, in a stack of 4} 860 440 0 0 0.2 0.2 {}
