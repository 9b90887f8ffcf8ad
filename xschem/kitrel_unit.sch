v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_unit.sch  ---  one unit current source} 160 -200 0 0 0.4 0.4 {}
C {iopin.sym} 480 -100 0 0 {name=p1 lab=D}
C {iopin.sym} 160 0 0 1 {name=p2 lab=G}
C {iopin.sym} 480 100 0 0 {name=p3 lab=S}
C {iopin.sym} 480 0 0 0 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=2 L=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x 3.2 um: 10 uA at Vov 0.3 V, 6.4 um2 for 1 % sigma(I)/I} 180 130 0 0 0.2 0.2 {}
N 320 -30 320 -100 {lab=D}
N 320 -100 480 -100 {lab=D}
N 160 0 280 0 {lab=G}
N 320 30 320 100 {lab=S}
N 320 100 480 100 {lab=S}
N 320 0 480 0 {lab=B}
