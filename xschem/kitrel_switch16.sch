v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_switch16.sch  ---  switching cell of 16 units} 340 -500 0 0 0.4 0.4 {}
C {iopin.sym} 360 140 0 1 {name=p1 lab=A}
C {iopin.sym} 360 40 0 1 {name=p2 lab=VCAS}
C {ipin.sym} 360 -120 0 0 {name=p3 lab=CKP}
C {ipin.sym} 1160 -120 0 1 {name=p4 lab=CKD}
C {ipin.sym} 360 -260 0 0 {name=p5 lab=DP}
C {ipin.sym} 1160 -260 0 1 {name=p6 lab=DN}
C {iopin.sym} 1160 -400 0 0 {name=p7 lab=OUTP}
C {iopin.sym} 1160 -360 0 0 {name=p8 lab=OUTN}
C {iopin.sym} 360 280 0 1 {name=p9 lab=VBN}
C {iopin.sym} 1160 -200 0 0 {name=p10 lab=VDD}
C {iopin.sym} 360 340 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MC W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: 1 um a unit, Vdsat near
0.2 V} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -120 0 0 {name=MP W=7.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pass: 0.45 um a unit, triode; 7.2
um so its leaf falls with the
light cells} 380 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -120 0 1 {name=MD W=7.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {dump: as the pass device, so C
holds its level} 990 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -260 0 0 {name=MSP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {data: 0.5 um a unit, lvt for
headroom} 380 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -260 0 1 {name=MSN W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {data: 0.5 um a unit, lvt for
headroom} 890 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 40 0 0 {name=MTC W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trickle cut: off with VCAS in power-down} 1170 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 140 0 0 {name=MTS0 W=0.42 L=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trickle: about 2.5 % of 16 units} 1170 130 0 0 0.2 0.2 {}
N 620 -290 620 -400 {lab=OUTP}
N 620 -400 1160 -400 {lab=OUTP}
N 820 -290 820 -360 {lab=OUTN}
N 820 -360 1160 -360 {lab=OUTN}
N 360 -260 580 -260 {lab=DP}
N 860 -260 1160 -260 {lab=DN}
N 620 -260 820 -260 {lab=VSS}
N 620 -230 620 -200 {lab=S}
N 620 -200 820 -200 {lab=S}
N 820 -200 820 -230 {lab=S}
N 720 -200 720 -150 {lab=S}
N 360 -120 680 -120 {lab=CKP}
N 960 -120 1160 -120 {lab=CKD}
N 920 -150 920 -200 {lab=VDD}
N 920 -200 1160 -200 {lab=VDD}
N 720 -120 920 -120 {lab=VSS}
N 720 -90 720 -60 {lab=C}
N 720 -60 920 -60 {lab=C}
N 920 -60 920 -90 {lab=C}
N 720 -60 720 10 {lab=C}
N 360 40 680 40 {lab=VCAS}
N 720 70 720 140 {lab=A}
N 720 140 360 140 {lab=A}
N 720 40 800 40 {lab=VSS}
N 1040 0 1040 10 {lab=S}
N 1000 40 960 40 {lab=VCAS}
N 1040 70 1040 110 {lab=T}
N 1000 140 960 140 {lab=VBN}
N 1040 140 1140 140 {lab=VSS}
N 1040 40 1140 40 {lab=VSS}
N 960 140 960 280 {lab=VBN}
N 960 280 360 280 {lab=VBN}
N 1040 170 1040 340 {lab=VSS}
N 1140 40 1140 340 {lab=VSS}
N 360 340 1140 340 {lab=VSS}
C {lab_wire.sym} 740 -260 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 680 -200 0 0 {name=l2 lab=S}
C {lab_wire.sym} 830 -120 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 780 -60 0 0 {name=l4 lab=C}
C {lab_pin.sym} 800 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1040 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 960 40 0 0 {name=l7 lab=VCAS}
C {lab_wire.sym} 1040 90 0 0 {name=l8 lab=T}
