v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kitrel_latch.sch  ---  data flip-flop, mute and low-crossing driver} 0 -880 0 0 0.4 0.4 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=D}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=CK}
C {ipin.sym} 860 -480 0 0 {name=p3 lab=MUTE}
C {ipin.sym} 460 -480 0 0 {name=p4 lab=BEN}
C {ipin.sym} 40 720 0 0 {name=p5 lab=MV}
C {opin.sym} 1100 -200 0 0 {name=p6 lab=Q}
C {opin.sym} 2480 10 0 0 {name=p7 lab=DP}
C {opin.sym} 2480 570 0 0 {name=p8 lab=DN}
C {iopin.sym} 40 -760 0 1 {name=p9 lab=VDD}
C {iopin.sym} 40 -720 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -530 0 0 {name=MPCK W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local clock inverter, minimum} 160 -631 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -430 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {local clock inverter, minimum} 160 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 1 0 {name=MNTM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master input, open while CK low} 160 -176 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 3 0 {name=MPTM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master input, open while CK low} 160 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -50 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master, minimum} 400 -151 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master, minimum} 400 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPMF1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master keeper NOR: clears M1
while BEN low} 100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPMF2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master keeper NOR} 150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNMF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master keeper NOR} -40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 500 0 0 {name=MNMF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master keeper NOR} 150 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 1 0 {name=MNTMF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper closes while CK high} 260 264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 3 0 {name=MPTMF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper closes while CK high} 260 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 1 0 {name=MNTS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave input, open while CK high} 640 -176 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 3 0 {name=MPTS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave input, open while CK high} 640 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -50 0 0 {name=MPS W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave output, also drives sub-DAC
B} 880 -162 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 50 0 0 {name=MNS W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave output, also drives sub-DAC
B} 880 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=MPSF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave keeper NAND: clears Q while
BEN low} 480 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 340 0 0 {name=MPSF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave keeper NAND} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MNSF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave keeper NAND} 630 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 550 0 0 {name=MNSF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave keeper NAND} 630 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 1 0 {name=MNTSF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper closes while CK low} 800 264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 540 3 0 {name=MPTSF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper closes while CK low} 800 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -530 0 0 {name=MPMU W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mute inverter, minimum} 960 -631 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -430 0 0 {name=MNMU W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mute inverter, minimum} 960 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 1 0 {name=MNTQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes delayed Q while MUTE low} 1660 -176 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 3 0 {name=MPTQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes delayed Q while MUTE low} 1660 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 1 0 {name=MNTV W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the mute value while MUTE
high} 1660 233 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 3 0 {name=MPTV W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the mute value while MUTE
high} 1660 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -50 0 0 {name=MPY W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {complement for the driver} 1900 -151 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 50 0 0 {name=MNY W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {complement for the driver} 1900 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -120 0 0 {name=MPP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR pull-up: slow rise for a
low crossing} 2280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -40 0 0 {name=MPP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {waits for DN low} 2330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 60 0 0 {name=MNP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast fall, drives a
16-unit data gate} 2140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 60 0 0 {name=MNP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR second input} 2330 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 440 0 0 {name=MPN1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR pull-up: slow rise for a
low crossing} 2280 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 520 0 0 {name=MPN2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {waits for DP low} 2330 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 620 0 0 {name=MNN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast fall, drives a
16-unit data gate} 2140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 620 0 0 {name=MNN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR second input} 2330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -530 0 0 {name=MPBE W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear inverter, minimum: static
while awake} 560 -642 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -430 0 0 {name=MNBE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clear inverter, minimum: static
while awake} 560 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=MPD1 W=1.2 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {data delay, about 0.3 ns at tt:
the drawn tree's pass edge comes
late, and this keeps hold; pfet
wide for equal edges} 1160 -184 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MND1 W=0.42 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {data delay, long L} 1160 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -50 0 0 {name=MPD2 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores the edge, L=0.3 loads the
long-L stage} 1420 -162 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 50 0 0 {name=MND2 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {restores the edge} 1420 125 0 0 0.2 0.2 {}
N 40 -760 120 -760 {lab=VDD}
N 40 -720 120 -720 {lab=VSS}
N 220 -530 220 -560 {lab=VDD}
N 220 -430 220 -400 {lab=VSS}
N 220 -560 220 -590 {lab=VDD}
N 220 -400 220 -370 {lab=VSS}
N 180 -530 160 -530 {lab=CK}
N 160 -530 160 -430 {lab=CK}
N 160 -430 180 -430 {lab=CK}
N 220 -500 220 -460 {lab=CKN}
N 60 -480 160 -480 {lab=CK}
N 220 -480 300 -480 {lab=CKN}
N 170 -80 170 80 {lab=D}
N 230 -80 230 80 {lab=M1}
N 200 -120 200 -140 {lab=CKN}
N 200 120 200 140 {lab=CK}
N 40 0 170 0 {lab=D}
N 460 -50 460 -80 {lab=VDD}
N 460 50 460 80 {lab=VSS}
N 460 -80 460 -110 {lab=VDD}
N 460 80 460 110 {lab=VSS}
N 420 -50 400 -50 {lab=M1}
N 400 -50 400 50 {lab=M1}
N 400 50 420 50 {lab=M1}
N 460 -20 460 20 {lab=M2}
N 230 0 400 0 {lab=M1}
N 650 -80 650 80 {lab=M2}
N 710 -80 710 80 {lab=S1}
N 680 -120 680 -140 {lab=CK}
N 680 120 680 140 {lab=CKN}
N 460 0 650 0 {lab=M2}
N 940 -50 940 -80 {lab=VDD}
N 940 50 940 80 {lab=VSS}
N 940 -80 940 -110 {lab=VDD}
N 940 80 940 110 {lab=VSS}
N 900 -50 880 -50 {lab=S1}
N 880 -50 880 50 {lab=S1}
N 880 50 900 50 {lab=S1}
N 940 -20 940 20 {lab=Q}
N 710 0 880 0 {lab=S1}
N 940 0 1160 0 {lab=Q}
N 1040 0 1040 -200 {lab=Q}
N 1040 -200 1100 -200 {lab=Q}
N 20 320 20 290 {lab=VDD}
N 20 290 20 260 {lab=VDD}
N 20 350 20 370 {lab=XMF}
N 20 400 100 400 {lab=VDD}
N 20 430 20 470 {lab=M3}
N 20 450 180 450 {lab=M3}
N 180 450 180 470 {lab=M3}
N 20 500 20 530 {lab=VSS}
N 20 530 20 570 {lab=VSS}
N 180 500 180 530 {lab=VSS}
N 180 530 180 570 {lab=VSS}
N -20 320 -80 320 {lab=BENB}
N -80 320 -80 500 {lab=BENB}
N -80 500 -20 500 {lab=BENB}
N -80 410 -120 410 {lab=BENB}
N 270 360 270 520 {lab=M3}
N 330 360 330 520 {lab=M1}
N 300 320 300 300 {lab=CK}
N 300 560 300 580 {lab=CKN}
N 180 450 270 450 {lab=M3}
N 330 360 330 0 {lab=M1}
N 540 340 540 310 {lab=VDD}
N 540 310 540 280 {lab=VDD}
N 700 340 700 310 {lab=VDD}
N 700 310 700 280 {lab=VDD}
N 540 370 540 430 {lab=S2}
N 540 400 700 400 {lab=S2}
N 700 400 700 370 {lab=S2}
N 540 490 540 520 {lab=XSF}
N 540 460 620 460 {lab=VSS}
N 540 550 540 580 {lab=VSS}
N 540 580 540 610 {lab=VSS}
N 500 340 460 340 {lab=BEN}
N 460 340 460 460 {lab=BEN}
N 460 460 500 460 {lab=BEN}
N 460 400 420 400 {lab=BEN}
N 810 360 810 520 {lab=S2}
N 870 360 870 520 {lab=S1}
N 840 320 840 300 {lab=CKN}
N 840 560 840 580 {lab=CK}
N 700 400 810 400 {lab=S2}
N 870 360 870 0 {lab=S1}
N 1020 -530 1020 -560 {lab=VDD}
N 1020 -430 1020 -400 {lab=VSS}
N 1020 -560 1020 -590 {lab=VDD}
N 1020 -400 1020 -370 {lab=VSS}
N 980 -530 960 -530 {lab=MUTE}
N 960 -530 960 -430 {lab=MUTE}
N 960 -430 980 -430 {lab=MUTE}
N 1020 -500 1020 -460 {lab=MUTEN}
N 860 -480 960 -480 {lab=MUTE}
N 1020 -480 1100 -480 {lab=MUTEN}
N 1670 -80 1670 80 {lab=QD}
N 1730 -80 1730 80 {lab=Y}
N 1700 -120 1700 -140 {lab=MUTEN}
N 1700 120 1700 140 {lab=MUTE}
N 1670 340 1670 500 {lab=MV}
N 1730 340 1730 500 {lab=Y}
N 1700 300 1700 280 {lab=MUTE}
N 1700 540 1700 560 {lab=MUTEN}
N 40 720 1620 720 {lab=MV}
N 1620 720 1620 420 {lab=MV}
N 1620 420 1670 420 {lab=MV}
N 1730 80 1730 340 {lab=Y}
N 1730 500 2100 500 {lab=Y}
N 1960 -50 1960 -80 {lab=VDD}
N 1960 50 1960 80 {lab=VSS}
N 1960 -80 1960 -110 {lab=VDD}
N 1960 80 1960 110 {lab=VSS}
N 1920 -50 1900 -50 {lab=Y}
N 1900 -50 1900 50 {lab=Y}
N 1900 50 1920 50 {lab=Y}
N 1960 -20 1960 20 {lab=YN}
N 1730 0 1900 0 {lab=Y}
N 2200 -120 2200 -150 {lab=VDD}
N 2200 -150 2200 -180 {lab=VDD}
N 2200 -90 2200 -70 {lab=XP}
N 2200 -40 2280 -40 {lab=VDD}
N 2200 -10 2200 30 {lab=DP}
N 2200 10 2360 10 {lab=DP}
N 2360 10 2360 30 {lab=DP}
N 2200 60 2200 90 {lab=VSS}
N 2200 90 2200 130 {lab=VSS}
N 2360 60 2360 90 {lab=VSS}
N 2360 90 2360 130 {lab=VSS}
N 2160 -120 2100 -120 {lab=YN}
N 2100 -120 2100 60 {lab=YN}
N 2100 60 2160 60 {lab=YN}
N 1960 0 2100 0 {lab=YN}
N 2360 10 2480 10 {lab=DP}
N 2200 440 2200 410 {lab=VDD}
N 2200 410 2200 380 {lab=VDD}
N 2200 470 2200 490 {lab=XN}
N 2200 520 2280 520 {lab=VDD}
N 2200 550 2200 590 {lab=DN}
N 2200 570 2360 570 {lab=DN}
N 2360 570 2360 590 {lab=DN}
N 2200 620 2200 650 {lab=VSS}
N 2200 650 2200 690 {lab=VSS}
N 2360 620 2360 650 {lab=VSS}
N 2360 650 2360 690 {lab=VSS}
N 2160 440 2100 440 {lab=Y}
N 2100 440 2100 620 {lab=Y}
N 2100 620 2160 620 {lab=Y}
N 2360 570 2480 570 {lab=DN}
N 620 -530 620 -560 {lab=VDD}
N 620 -430 620 -400 {lab=VSS}
N 620 -560 620 -590 {lab=VDD}
N 620 -400 620 -370 {lab=VSS}
N 580 -530 560 -530 {lab=BEN}
N 560 -530 560 -430 {lab=BEN}
N 560 -430 580 -430 {lab=BEN}
N 620 -500 620 -460 {lab=BENB}
N 460 -480 560 -480 {lab=BEN}
N 620 -480 700 -480 {lab=BENB}
N 1220 -50 1220 -80 {lab=VDD}
N 1220 50 1220 80 {lab=VSS}
N 1220 -80 1220 -110 {lab=VDD}
N 1220 80 1220 110 {lab=VSS}
N 1180 -50 1160 -50 {lab=Q}
N 1160 -50 1160 50 {lab=Q}
N 1160 50 1180 50 {lab=Q}
N 1220 -20 1220 20 {lab=QD1}
N 1480 -50 1480 -80 {lab=VDD}
N 1480 50 1480 80 {lab=VSS}
N 1480 -80 1480 -110 {lab=VDD}
N 1480 80 1480 110 {lab=VSS}
N 1440 -50 1420 -50 {lab=QD1}
N 1420 -50 1420 50 {lab=QD1}
N 1420 50 1440 50 {lab=QD1}
N 1480 -20 1480 20 {lab=QD}
N 1220 0 1420 0 {lab=QD1}
N 1480 0 1670 0 {lab=QD}
C {lab_pin.sym} 120 -760 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -720 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -590 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 300 -480 0 1 {name=l5 lab=CKN}
C {lab_wire.sym} 200 -80 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 200 80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -140 0 1 {name=l8 lab=CKN}
C {lab_pin.sym} 200 140 0 1 {name=l9 lab=CK}
C {lab_pin.sym} 460 -110 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 460 110 0 0 {name=l11 lab=VSS}
C {lab_wire.sym} 280 0 0 0 {name=l12 lab=M1}
C {lab_wire.sym} 680 -80 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 680 80 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 680 -140 0 1 {name=l15 lab=CK}
C {lab_pin.sym} 680 140 0 1 {name=l16 lab=CKN}
C {lab_wire.sym} 560 0 0 0 {name=l17 lab=M2}
C {lab_pin.sym} 940 -110 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 940 110 0 0 {name=l19 lab=VSS}
C {lab_wire.sym} 780 0 0 0 {name=l20 lab=S1}
C {lab_pin.sym} 20 260 0 0 {name=l21 lab=VDD}
C {lab_wire.sym} 20 360 0 0 {name=l22 lab=XMF}
C {lab_pin.sym} 100 400 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 570 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 180 570 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=M2}
C {lab_pin.sym} 140 500 0 0 {name=l27 lab=M2}
C {lab_pin.sym} -120 410 0 0 {name=l28 lab=BENB}
C {lab_wire.sym} 300 360 0 0 {name=l29 lab=VSS}
C {lab_wire.sym} 300 520 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 300 300 0 1 {name=l31 lab=CK}
C {lab_pin.sym} 300 580 0 1 {name=l32 lab=CKN}
C {lab_wire.sym} 230 450 0 0 {name=l33 lab=M3}
C {lab_pin.sym} 540 280 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 700 280 0 0 {name=l35 lab=VDD}
C {lab_wire.sym} 540 505 0 0 {name=l36 lab=XSF}
C {lab_pin.sym} 620 460 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 540 610 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 660 340 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 500 550 0 0 {name=l40 lab=Q}
C {lab_pin.sym} 420 400 0 0 {name=l41 lab=BEN}
C {lab_wire.sym} 840 360 0 0 {name=l42 lab=VSS}
C {lab_wire.sym} 840 520 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 840 300 0 1 {name=l44 lab=CKN}
C {lab_pin.sym} 840 580 0 1 {name=l45 lab=CK}
C {lab_wire.sym} 760 400 0 0 {name=l46 lab=S2}
C {lab_pin.sym} 1020 -590 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 -370 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1100 -480 0 1 {name=l49 lab=MUTEN}
C {lab_wire.sym} 1700 -80 0 0 {name=l50 lab=VSS}
C {lab_wire.sym} 1700 80 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1700 -140 0 1 {name=l52 lab=MUTEN}
C {lab_pin.sym} 1700 140 0 1 {name=l53 lab=MUTE}
C {lab_wire.sym} 1700 340 0 0 {name=l54 lab=VSS}
C {lab_wire.sym} 1700 500 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1700 280 0 1 {name=l56 lab=MUTE}
C {lab_pin.sym} 1700 560 0 1 {name=l57 lab=MUTEN}
C {lab_pin.sym} 1960 -110 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1960 110 0 0 {name=l59 lab=VSS}
C {lab_wire.sym} 1800 0 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 2200 -180 0 0 {name=l61 lab=VDD}
C {lab_wire.sym} 2200 -80 0 0 {name=l62 lab=XP}
C {lab_pin.sym} 2280 -40 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2200 130 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2360 130 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2160 -40 0 0 {name=l66 lab=DN}
C {lab_pin.sym} 2320 60 0 0 {name=l67 lab=DN}
C {lab_wire.sym} 2040 0 0 0 {name=l68 lab=YN}
C {lab_pin.sym} 2200 380 0 0 {name=l69 lab=VDD}
C {lab_wire.sym} 2200 480 0 0 {name=l70 lab=XN}
C {lab_pin.sym} 2280 520 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2200 690 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2360 690 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2160 520 0 0 {name=l74 lab=DP}
C {lab_pin.sym} 2320 620 0 0 {name=l75 lab=DP}
C {lab_pin.sym} 620 -590 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 700 -480 0 1 {name=l78 lab=BENB}
C {lab_pin.sym} 1220 -110 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 110 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1480 -110 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 110 0 0 {name=l82 lab=VSS}
C {lab_wire.sym} 1320 0 0 0 {name=l83 lab=QD1}
C {lab_wire.sym} 1580 0 0 0 {name=l84 lab=QD}
