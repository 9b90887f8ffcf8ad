v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_latch.sch  ---  data flip-flop, mute and low-crossing driver} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=D}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=CK}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=MUTE}
C {iopin.sym} 0 -250 0 0 {name=p10 lab=BEN}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=MV}
C {iopin.sym} 0 -220 0 0 {name=p5 lab=Q}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=DP}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=DN}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 lab=CKN}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {local clock inverter, minimum} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=CKN}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
T {local clock inverter, minimum} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNTM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l9 lab=M1}
C {lab_pin.sym} 1280 0 0 0 {name=l10 lab=CKN}
C {lab_pin.sym} 1320 30 0 0 {name=l11 lab=D}
C {lab_pin.sym} 1320 0 0 0 {name=l12 lab=VSS}
T {master input, open while CK low} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPTM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l13 lab=M1}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 lab=D}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VDD}
T {master input, open while CK low} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=M2}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=M1}
C {lab_pin.sym} 320 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VDD}
T {master, minimum} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=M2}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=M1}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=VSS}
T {master, minimum} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPMF1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l25 lab=XMF}
C {lab_pin.sym} 1280 200 0 0 {name=l26 lab=BENB}
C {lab_pin.sym} 1320 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1320 200 0 0 {name=l28 lab=VDD}
T {master keeper NOR: clears M1 while BEN low} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPMF2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l29 lab=M3}
C {lab_pin.sym} 1780 200 0 0 {name=l30 lab=M2}
C {lab_pin.sym} 1820 170 0 0 {name=l31 lab=XMF}
C {lab_pin.sym} 1820 200 0 0 {name=l32 lab=VDD}
T {master keeper NOR} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNMF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=M3}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=BENB}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
T {master keeper NOR} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNMF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l37 lab=M3}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=M2}
C {lab_pin.sym} 820 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=VSS}
T {master keeper NOR} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNTMF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l41 lab=M1}
C {lab_pin.sym} 1280 400 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1320 430 0 0 {name=l43 lab=M3}
C {lab_pin.sym} 1320 400 0 0 {name=l44 lab=VSS}
T {keeper closes while CK high} 1360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPTMF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l45 lab=M1}
C {lab_pin.sym} 1780 400 0 0 {name=l46 lab=CKN}
C {lab_pin.sym} 1820 370 0 0 {name=l47 lab=M3}
C {lab_pin.sym} 1820 400 0 0 {name=l48 lab=VDD}
T {keeper closes while CK high} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNTS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l49 lab=S1}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 320 630 0 0 {name=l51 lab=M2}
C {lab_pin.sym} 320 600 0 0 {name=l52 lab=VSS}
T {slave input, open while CK high} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPTS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=CKN}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=M2}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=VDD}
T {slave input, open while CK high} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPS W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1280 600 0 0 {name=l58 lab=S1}
C {lab_pin.sym} 1320 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1320 600 0 0 {name=l60 lab=VDD}
T {slave output, also drives sub-DAC B} 1360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNS W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 1780 600 0 0 {name=l62 lab=S1}
C {lab_pin.sym} 1820 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l64 lab=VSS}
T {slave output, also drives sub-DAC B} 1860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPSF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l65 lab=S2}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=BEN}
C {lab_pin.sym} 320 770 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 320 800 0 0 {name=l68 lab=VDD}
T {slave keeper NAND: clears Q while BEN low} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPSF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l69 lab=S2}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 820 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l72 lab=VDD}
T {slave keeper NAND} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNSF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l73 lab=S2}
C {lab_pin.sym} 1280 800 0 0 {name=l74 lab=BEN}
C {lab_pin.sym} 1320 830 0 0 {name=l75 lab=XSF}
C {lab_pin.sym} 1320 800 0 0 {name=l76 lab=VSS}
T {slave keeper NAND} 1360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MNSF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l77 lab=XSF}
C {lab_pin.sym} 1780 800 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1820 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l80 lab=VSS}
T {slave keeper NAND} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNTSF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l81 lab=S1}
C {lab_pin.sym} 280 1000 0 0 {name=l82 lab=CKN}
C {lab_pin.sym} 320 1030 0 0 {name=l83 lab=S2}
C {lab_pin.sym} 320 1000 0 0 {name=l84 lab=VSS}
T {keeper closes while CK low} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPTSF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l85 lab=S1}
C {lab_pin.sym} 780 1000 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 820 970 0 0 {name=l87 lab=S2}
C {lab_pin.sym} 820 1000 0 0 {name=l88 lab=VDD}
T {keeper closes while CK low} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPMU W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l89 lab=MUTEN}
C {lab_pin.sym} 1280 1000 0 0 {name=l90 lab=MUTE}
C {lab_pin.sym} 1320 970 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1320 1000 0 0 {name=l92 lab=VDD}
T {mute inverter, minimum} 1360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNMU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l93 lab=MUTEN}
C {lab_pin.sym} 1780 1000 0 0 {name=l94 lab=MUTE}
C {lab_pin.sym} 1820 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l96 lab=VSS}
T {mute inverter, minimum} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNTQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l97 lab=Y}
C {lab_pin.sym} 280 1200 0 0 {name=l98 lab=MUTEN}
C {lab_pin.sym} 320 1230 0 0 {name=l99 lab=QD}
C {lab_pin.sym} 320 1200 0 0 {name=l100 lab=VSS}
T {passes delayed Q while MUTE low} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPTQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l101 lab=Y}
C {lab_pin.sym} 780 1200 0 0 {name=l102 lab=MUTE}
C {lab_pin.sym} 820 1170 0 0 {name=l103 lab=QD}
C {lab_pin.sym} 820 1200 0 0 {name=l104 lab=VDD}
T {passes delayed Q while MUTE low} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNTV W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l105 lab=Y}
C {lab_pin.sym} 1280 1200 0 0 {name=l106 lab=MUTE}
C {lab_pin.sym} 1320 1230 0 0 {name=l107 lab=MV}
C {lab_pin.sym} 1320 1200 0 0 {name=l108 lab=VSS}
T {passes the mute value while MUTE high} 1360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPTV W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l109 lab=Y}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 lab=MUTEN}
C {lab_pin.sym} 1820 1170 0 0 {name=l111 lab=MV}
C {lab_pin.sym} 1820 1200 0 0 {name=l112 lab=VDD}
T {passes the mute value while MUTE high} 1860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPY W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 0 {name=l113 lab=YN}
C {lab_pin.sym} 280 1400 0 0 {name=l114 lab=Y}
C {lab_pin.sym} 320 1370 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 320 1400 0 0 {name=l116 lab=VDD}
T {complement for the driver} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNY W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l117 lab=YN}
C {lab_pin.sym} 780 1400 0 0 {name=l118 lab=Y}
C {lab_pin.sym} 820 1430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 820 1400 0 0 {name=l120 lab=VSS}
T {complement for the driver} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MPP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l121 lab=XP}
C {lab_pin.sym} 1280 1400 0 0 {name=l122 lab=YN}
C {lab_pin.sym} 1320 1370 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1320 1400 0 0 {name=l124 lab=VDD}
T {NOR pull-up: slow rise for a low crossing} 1360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MPP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l125 lab=DP}
C {lab_pin.sym} 1780 1400 0 0 {name=l126 lab=DN}
C {lab_pin.sym} 1820 1370 0 0 {name=l127 lab=XP}
C {lab_pin.sym} 1820 1400 0 0 {name=l128 lab=VDD}
T {waits for DN low} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MNP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l129 lab=DP}
C {lab_pin.sym} 280 1600 0 0 {name=l130 lab=YN}
C {lab_pin.sym} 320 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 320 1600 0 0 {name=l132 lab=VSS}
T {fast fall, drives a 16-unit data gate} 360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l133 lab=DP}
C {lab_pin.sym} 780 1600 0 0 {name=l134 lab=DN}
C {lab_pin.sym} 820 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l136 lab=VSS}
T {NOR second input} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MPN1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1630 0 0 {name=l137 lab=XN}
C {lab_pin.sym} 1280 1600 0 0 {name=l138 lab=Y}
C {lab_pin.sym} 1320 1570 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1320 1600 0 0 {name=l140 lab=VDD}
T {NOR pull-up: slow rise for a low crossing} 1360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPN2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l141 lab=DN}
C {lab_pin.sym} 1780 1600 0 0 {name=l142 lab=DP}
C {lab_pin.sym} 1820 1570 0 0 {name=l143 lab=XN}
C {lab_pin.sym} 1820 1600 0 0 {name=l144 lab=VDD}
T {waits for DP low} 1860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l145 lab=DN}
C {lab_pin.sym} 280 1800 0 0 {name=l146 lab=Y}
C {lab_pin.sym} 320 1830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 320 1800 0 0 {name=l148 lab=VSS}
T {fast fall, drives a 16-unit data gate} 360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l149 lab=DN}
C {lab_pin.sym} 780 1800 0 0 {name=l150 lab=DP}
C {lab_pin.sym} 820 1830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=l152 lab=VSS}
T {NOR second input} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2000 0 0 {name=MPBE W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 0 {name=l153 lab=BENB}
C {lab_pin.sym} 1280 2000 0 0 {name=l154 lab=BEN}
C {lab_pin.sym} 1320 1970 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1320 2000 0 0 {name=l156 lab=VDD}
T {clear inverter, minimum: static while awake} 1360 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MNBE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l157 lab=BENB}
C {lab_pin.sym} 1780 2000 0 0 {name=l158 lab=BEN}
C {lab_pin.sym} 1820 2030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 2000 0 0 {name=l160 lab=VSS}
T {clear inverter, minimum: static while awake} 1860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MPD1 W=1.2 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2230 0 0 {name=l161 lab=QD1}
C {lab_pin.sym} 280 2200 0 0 {name=l162 lab=Q}
C {lab_pin.sym} 320 2170 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 320 2200 0 0 {name=l164 lab=VDD}
T {data delay, about 0.3 ns at tt: the drawn tree's pass edge comes late, and this keeps hold; pfet wide for equal edges} 360 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MND1 W=0.42 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l165 lab=QD1}
C {lab_pin.sym} 780 2200 0 0 {name=l166 lab=Q}
C {lab_pin.sym} 820 2230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 820 2200 0 0 {name=l168 lab=VSS}
T {data delay, long L} 860 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=MPD2 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2230 0 0 {name=l169 lab=QD}
C {lab_pin.sym} 1280 2200 0 0 {name=l170 lab=QD1}
C {lab_pin.sym} 1320 2170 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1320 2200 0 0 {name=l172 lab=VDD}
T {restores the edge, L=0.3 loads the long-L stage} 1360 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MND2 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l173 lab=QD}
C {lab_pin.sym} 1780 2200 0 0 {name=l174 lab=QD1}
C {lab_pin.sym} 1820 2230 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1820 2200 0 0 {name=l176 lab=VSS}
T {restores the edge} 1860 2240 0 0 0.2 0.2 {}
