v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_tree.sch  ---  one stage of the resampling clock tree} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=CKI}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=CKBI}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=CKO}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=CKBO}
C {iopin.sym} 0 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 lab=CKO}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=CKBI}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {strong pull-up: fast rise, high crossing} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=CKO}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=CKBI}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
T {weak pull-down: slow fall} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l9 lab=CKBO}
C {lab_pin.sym} 1280 0 0 0 {name=l10 lab=CKI}
C {lab_pin.sym} 1320 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l12 lab=VDD}
T {strong pull-up: fast rise, high crossing} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=CKBO}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=CKI}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VSS}
T {weak pull-down: slow fall} 1860 40 0 0 0.2 0.2 {}
