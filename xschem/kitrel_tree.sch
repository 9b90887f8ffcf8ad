v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_tree.sch  ---  one stage of the resampling clock tree} 120 -220 0 0 0.4 0.4 {}
C {ipin.sym} 120 360 0 0 {name=p1 lab=CKI}
C {ipin.sym} 120 0 0 0 {name=p2 lab=CKBI}
C {opin.sym} 620 0 0 0 {name=p3 lab=CKO}
C {opin.sym} 620 360 0 0 {name=p4 lab=CKBO}
C {iopin.sym} 120 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} 120 480 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong pull-up: fast rise, high crossing} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down: slow fall} 430 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong pull-up: fast rise, high crossing} 430 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down: slow fall} 430 410 0 0 0.2 0.2 {}
N 280 -60 240 -60 {lab=CKBI}
N 240 -60 240 60 {lab=CKBI}
N 240 60 280 60 {lab=CKBI}
N 320 -30 320 30 {lab=CKO}
N 320 -90 320 -120 {lab=VDD}
N 320 -60 410 -60 {lab=VDD}
N 410 -60 410 -120 {lab=VDD}
N 320 90 320 120 {lab=VSS}
N 320 60 410 60 {lab=VSS}
N 410 60 410 120 {lab=VSS}
N 120 -120 410 -120 {lab=VDD}
N 200 120 410 120 {lab=VSS}
N 280 300 240 300 {lab=CKI}
N 240 300 240 420 {lab=CKI}
N 240 420 280 420 {lab=CKI}
N 320 330 320 390 {lab=CKBO}
N 320 270 320 240 {lab=VDD}
N 320 300 410 300 {lab=VDD}
N 410 300 410 240 {lab=VDD}
N 320 450 320 480 {lab=VSS}
N 320 420 410 420 {lab=VSS}
N 410 420 410 480 {lab=VSS}
N 200 240 410 240 {lab=VDD}
N 120 480 410 480 {lab=VSS}
N 120 0 240 0 {lab=CKBI}
N 320 0 620 0 {lab=CKO}
N 120 360 240 360 {lab=CKI}
N 320 360 620 360 {lab=CKBO}
C {lab_pin.sym} 200 120 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 200 240 0 0 {name=l2 lab=VDD}
